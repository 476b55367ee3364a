#==============================================================================
# plate.test    Spinning the plate model cancels its offset
#==============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools figures.tcl]

# The deck runs in a scratch folder with the mismatch switch as given.
proc spin {mismatch} {
    set folder [file join $::root build tests plate$mismatch]
    file mkdir $folder
    foreach name {plate_spin.spice hall_plate.spice} {
        set text [read [set channel [open [file join $::root bench $name]]]]
        close $channel
        regsub {(?n)^\.param MC_MM_SWITCH=\d} $text ".param MC_MM_SWITCH=$mismatch" text
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b plate_spin.spice 2>@1} output]
    cd $here
    if {$failed} {
        error "ngspice failed: $output"
    }
    return [figures::parse $output]
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

test hall {14 mV/T with the same sign in all eight states} -body {
    lassign [figures::require [spin 0] hall_min_mv_per_t hall_max_mv_per_t] low high
    list [near $low 14 0.01] [near $high 14 0.01]
} -result {1 1}

test raw_offset {state 0 reads the 5 mT raw offset} -body {
    lassign [figures::require [spin 0] offset_state0_mt] raw
    near [expr {abs($raw)}] 5 0.05
} -result 1

test spun {eight states cancel the offset} -body {
    lassign [figures::require [spin 0] offset_spun_mt] spun
    near $spun 0 1e-6
} -result 1

test spun_mismatch {eight states cancel a mismatched plate too} -body {
    lassign [figures::require [spin 1] offset_state0_mt offset_spun_mt] raw spun
    list [expr {abs(abs($raw) - 5) > 0.01}] [near $spun 0 1e-6]
} -result {1 1}

cleanupTests
