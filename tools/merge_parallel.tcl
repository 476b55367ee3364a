#==============================================================================
# merge_parallel.tcl    Parallel MOSFET fingers of an extraction, merged
#==============================================================================
# Magic writes every finger as a device of its own. Fingers with the same
# model, gate, bulk, channel size and drain-source pair become one instance
# with m and mult set to their count: m multiplies the device, and the kit's
# models scale mismatch with 1/sqrt(l*w*mult), so the merged device draws
# the mismatch of the summed area. Drain and source areas are averaged over
# the fingers after each finger is turned to the merged device's direction.

namespace eval merge {
    variable mosfet {^sky130_fd_pr__[np]fet_}
}

proc merge::parameters {words} {
    set found [dict create]
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
            error "unreadable parameter '$word'"
        }
        if {![string is double -strict $value]} {
            error "parameter $name has no numeric value '$value'"
        }
        dict set found [string tolower $name] $value
    }
    foreach name {w l ad as pd ps} {
        if {![dict exists $found $name]} {
            error "device has no $name"
        }
    }
    return $found
}

# One X line of a MOSFET: name, terminals, model and parameters.
proc merge::device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6} {
        error "short device line '$line'"
    }
    lassign $words name drain gate source bulk model
    return [dict create name $name drain $drain gate $gate source $source \
                bulk $bulk model $model \
                parameters [parameters [lrange $words 6 end]]]
}

proc merge::key {device} {
    set pair [lsort [list [dict get $device drain] [dict get $device source]]]
    set parameters [dict get $device parameters]
    return [list [dict get $device model] [dict get $device gate] \
                [dict get $device bulk] {*}$pair \
                [dict get $parameters w] [dict get $parameters l]]
}

proc merge::format_device {fingers} {
    set first [lindex $fingers 0]
    set drain [dict get $first drain]
    set count [llength $fingers]
    foreach name {ad as pd ps} { set sum($name) 0.0 }

    # areas on the merged device's drain and source nets
    foreach finger $fingers {
        set parameters [dict get $finger parameters]
        if {[dict get $finger drain] eq $drain} {
            set sides {ad as pd ps}
        } else {
            set sides {as ad ps pd}
        }
        foreach name {ad as pd ps} side $sides {
            set sum($name) [expr {$sum($name) + [dict get $parameters $side]}]
        }
    }

    set parameters [dict get $first parameters]
    set line [format "%s %s %s %s %s %s" [dict get $first name] $drain \
                  [dict get $first gate] [dict get $first source] \
                  [dict get $first bulk] [dict get $first model]]
    foreach name {ad pd as ps} {
        append line [format " %s=%.6g" $name [expr {$sum($name) / $count}]]
    }
    append line [format " w=%s l=%s mult=%d m=%d" [dict get $parameters w] \
                     [dict get $parameters l] $count $count]
    return $line
}

# The netlist text with parallel fingers merged; every other line is kept.
proc merge::netlist {text} {
    variable mosfet
    set lines {}
    set groups [dict create]
    set inside 0
    set ended 0
    foreach line [split $text \n] {
        set first [string index $line 0]
        switch -- [string toupper $first] {
            "" - "*" {
                lappend lines [list text $line]
            }
            "." {
                if {[regexp -nocase {^\.subckt\s} $line]} {
                    set inside 1
                } elseif {[regexp -nocase {^\.ends(\s|$)} $line]} {
                    set ended 1
                }
                lappend lines [list text $line]
            }
            "C" {
                lappend lines [list text $line]
            }
            "X" {
                set model [lindex [regexp -all -inline {\S+} $line] 5]
                if {![regexp $mosfet $model]} {
                    lappend lines [list text $line]
                    continue
                }
                set device [device $line]
                set key [key $device]
                if {![dict exists $groups $key]} {
                    lappend lines [list group $key]
                }
                dict lappend groups $key $device
            }
            default {
                error "unexpected line '$line'"
            }
        }
    }
    if {!$inside || !$ended} {
        error "no whole .subckt in the netlist"
    }
    if {[dict size $groups] == 0} {
        error "no MOSFET in the netlist"
    }

    set out {}
    foreach entry $lines {
        lassign $entry kind value
        if {$kind eq "text"} {
            lappend out $value
        } else {
            lappend out [format_device [dict get $groups $value]]
        }
    }
    return [join $out \n]
}

proc merge::convert {source target} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set merged [netlist $text]
    set channel [open $target.new w]
    puts -nonewline $channel "* parallel fingers merged by tools/merge_parallel.tcl\n$merged"
    close $channel
    file rename -force $target.new $target
}

if {[info exists argv0] && [::file tail $argv0] eq "merge_parallel.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/merge_parallel.tcl EXTRACTED MERGED"
        exit 2
    }
    if {[catch {merge::convert {*}$argv} message]} {
        puts stderr "merge_parallel: $message"
        exit 1
    }
}
