#==============================================================================
# mismatch_only.tcl    Mismatch kept on chosen devices of a netlist
#==============================================================================
# The kit's MOSFET and MIM models divide their mismatch by
# sqrt(l*w*mult), and mult enters nothing else (m sizes the device), so a
# device given mult=1e12 keeps its size and loses its mismatch. A device is
# chosen by the pair of nets on its channel or plates, in either order.
# Each sample keeps its draws, because every device still draws.

namespace eval mismatch {
    variable off 1e12
}

# "a,b" to a sorted pair; anything else is refused
proc mismatch::pair {text} {
    set nets [split $text ,]
    if {[llength $nets] != 2 || "" in $nets} {
        error "pair '$text' is not two nets joined by a comma"
    }
    return [lsort $nets]
}

# Terminal pair of one X line, or {} for a line of another model
proc mismatch::terminals {words} {
    if {[regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
        return [lsort [list [lindex $words 1] [lindex $words 3]]]
    }
    if {[regexp {^sky130_fd_pr__cap_mim_} [lindex $words 3]]} {
        return [lsort [list [lindex $words 1] [lindex $words 2]]]
    }
    return {}
}

proc mismatch::set_mult {words value} {
    set out {}
    set found 0
    foreach word $words {
        if {[regexp -nocase {^mult=} $word]} {
            lappend out "mult=$value"
            set found 1
        } else {
            lappend out $word
        }
    }
    if {!$found} { lappend out "mult=$value" }
    return [join $out " "]
}

# The netlist with mismatch left on the devices of the listed pairs, or
# with except set, on every device but those
proc mismatch::netlist {text pairs {except 0}} {
    variable off
    set wanted [lmap entry $pairs { pair $entry }]
    set used [dict create]
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^X} $line]} {
            lappend lines $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [terminals $words]
        if {$key eq ""} {
            lappend lines $line
            continue
        }
        incr count
        set listed [expr {$key in $wanted}]
        if {$listed} { dict set used $key 1 }
        if {$listed != $except} {
            lappend lines $line
        } else {
            lappend lines [set_mult $words $off]
        }
    }
    if {$count == 0} {
        error "no MOSFET or MIM capacitor in the netlist"
    }
    foreach key $wanted {
        if {![dict exists $used $key]} {
            error "no device between [join $key { and }]"
        }
    }
    return [join $lines \n]
}

proc mismatch::convert {source target pairs except} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set result [netlist $text $pairs $except]
    set channel [open $target.new w]
    puts -nonewline $channel "* mismatch kept on chosen devices by tools/mismatch_only.tcl\n$result"
    close $channel
    file rename -force $target.new $target
}

if {[info exists argv0] && [::file tail $argv0] eq "mismatch_only.tcl"} {
    set except 0
    if {[lindex $argv 0] eq "-except"} {
        set except 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tools/mismatch_only.tcl ?-except? NETLIST OUT NET,NET ..."
        exit 2
    }
    if {[catch {mismatch::convert [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end] $except} message]} {
        puts stderr "mismatch_only: $message"
        exit 1
    }
}
