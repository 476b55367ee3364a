#==============================================================================
# cpu_split.test    CPU time by bench from the timed ngspice log
#==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools cpu_split.tcl]

set log [join {
    "300.5 1.5 310.0 /clone/build/signoff/pudspin/spec/chain/tt"
    "100.0 0.0 101.0 /clone/build/signoff/pudspin/spec/offset/tt_sample_1"
    "200.0 0.0 205.0 /clone/build/signoff/pudspin/spec/offset/tt_sample_2"
    "40.0 2.0 45.0 /tmp/copy/faults/ptat_pair_four/build/signoff/pudspin/spec/plate_drift/tt"
} \n]

test known_sum {user and system add up, by bench} -body {
    lassign [cpu_split::summary [cpu_split::parse $log]] groups total
    list [dict get $groups offset] [dict get $groups chain] $total
} -result {{300.0 2} {302.0 1} 644.0}

test fault_named {a fault's copy is its own group} -body {
    cpu_split::group /tmp/copy/faults/ptat_pair_four/build/signoff/pudspin/spec/plate_drift/tt
} -result {fault ptat_pair_four plate_drift}

test largest_first {the table lists the largest first, in either input order} -body {
    set reversed [join [lreverse [split $log \n]] \n]
    set first {}
    foreach text [list $log $reversed] {
        lassign [cpu_split::summary [cpu_split::parse $text]] groups total
        lappend first [lindex [cpu_split::table $groups $total] 1 0]
    }
    set first
} -result {chain chain}

test garbled {a line that is not four fields fails} -body {
    cpu_split::parse "300.5 1.5 /clone/spec/chain/tt"
} -returnCodes error -result {unparsed line '300.5 1.5 /clone/spec/chain/tt'}

test not_number {a time that is no number fails} -body {
    cpu_split::parse "3x0.5 1.5 2.0 /clone/spec/chain/tt"
} -returnCodes error -match glob -result {unparsed line *}

test empty {an empty log fails} -body {
    cpu_split::parse "\n"
} -returnCodes error -result {no run in the log}

cleanupTests
