#==============================================================================
# loop_curves.test    Plate current by code and drift from plate_drift runs
#==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools loop_curves.tcl]

proc line {code temp plate plate_27 drift} {
    return "plate_drift tt code=$code temp=$temp: hall_pos=0.00058, plate_current_ua=$plate, plate_ripple_pct=0.01, drift_pct=$drift, plate_current_27_ua=$plate_27"
}

test slope_known {a 1.45 % rise over 145 K is 100 ppm/K, from lines in any order} -body {
    set text [join [list [line 1 105.0 101.0 100.0 0.1] "row plate_drift, met" \
                      [line 1 -40.0 99.55 100.0 -0.1]] \n]
    format %.1f [loop_curves::slope [loop_curves::parse $text] 1]
} -result 100.0

test slope_sign {a falling current gives a negative slope} -body {
    set text [join [list [line 0 -40.0 101.0 100.0 0] [line 0 105.0 99.55 100.0 0]] \n]
    format %.1f [loop_curves::slope [loop_curves::parse $text] 0]
} -result -100.0

test sorted {rows come sorted by code, then temperature} -body {
    set text [join [list [line 4 105.0 1 1 0.2] [line 0 -40.0 1 1 0.1] [line 4 -40.0 1 1 -0.3]] \n]
    lmap row [loop_curves::parse $text] {lrange $row 0 1}
} -result {{0 -40.0} {4 -40.0} {4 105.0}}

test missing_end {a code without its 105 C run fails} -body {
    loop_curves::slope [loop_curves::parse [line 2 -40.0 99.0 100.0 0]] 2
} -returnCodes error -result {code 2 lacks a run at -40 C or 105 C}

test garbled {a figure that is no number fails} -body {
    loop_curves::parse [line 2 -40.0 nan 100.0 0]
} -returnCodes error -match glob -result {no plate_current_ua in *}

test empty {a log without figure lines fails} -body {
    loop_curves::parse "ngspice: error\n"
} -returnCodes error -result {no plate_drift figure line at tt}

test command_table {the command prints a row a code and writes codes 0 and 4 with 27 C} -body {
    set here [file dirname [file normalize [info script]]]
    set data [file join [tcltest::temporaryDirectory] loop_drift.txt]
    set output [exec tclsh [file join $here .. tools loop_curves.tcl] \
                    [file join $here cases loop_curves runs.txt] $data]
    set channel [open $data r]
    set points [split [string trim [read $channel]] \n]
    close $channel
    file delete $data
    list [regexp -all -inline {\S+} [lindex [split $output \n] 2]] [llength $points] [lindex $points 2]
} -result {{1 99.300 100.000 100.800 103.4} 6 {0 27.0 0.0}}

cleanupTests
