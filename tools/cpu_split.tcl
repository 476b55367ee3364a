#==============================================================================
# cpu_split.tcl    CPU time of a sign-off run by bench
#==============================================================================

namespace eval cpu_split {}

# Lines of "user system wall folder" from tools/timed/ngspice. Returns a
# list of {cpu folder}.
proc cpu_split::parse {text} {
    set records {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) (\S+) (\S+) (/\S*)$} $line -> user system wall folder]
            || ![string is double -strict $user] || ![string is double -strict $system]
            || ![string is double -strict $wall]} {
            error "unparsed line '$line'"
        }
        lappend records [list [expr {$user + $system}] $folder]
    }
    if {[llength $records] == 0} {
        error "no run in the log"
    }
    return $records
}

# The group of a run folder: the bench of a sign-off run, the bench of a
# fault's copy with the fault's name, or else the folder's last two names.
proc cpu_split::group {folder} {
    set parts [file split $folder]
    set spec [lsearch -exact $parts spec]
    if {$spec >= 0 && $spec + 1 < [llength $parts]} {
        set bench [lindex $parts $spec+1]
        set fault [lsearch -regexp $parts {^faults?$}]
        if {$fault >= 0 && $fault + 1 < [llength $parts]} {
            return "fault [lindex $parts $fault+1] $bench"
        }
        return $bench
    }
    return [join [lrange $parts end-1 end] /]
}

# Dict of group to {cpu runs}, and the total CPU time.
proc cpu_split::summary {records} {
    set groups [dict create]
    set total 0.0
    foreach record $records {
        lassign $record cpu folder
        set name [group $folder]
        lassign [expr {[dict exists $groups $name] ? [dict get $groups $name] : {0.0 0}}] sum runs
        dict set groups $name [list [expr {$sum + $cpu}] [incr runs]]
        set total [expr {$total + $cpu}]
    }
    return [list $groups $total]
}

# Table lines, largest CPU time first
proc cpu_split::table {groups total} {
    set rows {}
    dict for {name value} $groups {
        lappend rows [list $name {*}$value]
    }
    set lines [list [format "%-40s %10s %6s %6s" group CPU-s runs share]]
    foreach row [lsort -real -decreasing -index 1 $rows] {
        lassign $row name cpu runs
        lappend lines [format "%-40s %10.1f %6d %5.1f%%" $name $cpu $runs [expr {100.0 * $cpu / $total}]]
    }
    lappend lines [format "%-40s %10.1f" total $total]
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "cpu_split.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tools/cpu_split.tcl LOG"
        exit 2
    }
    if {[catch {
        set channel [open [lindex $argv 0] r]
        set text [read $channel]
        close $channel
        lassign [cpu_split::summary [cpu_split::parse $text]] groups total
        puts [join [cpu_split::table $groups $total] \n]
    } message]} {
        puts stderr "cpu_split: $message"
        exit 1
    }
}
