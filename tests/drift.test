#==============================================================================
# drift.test    Chain sensitivity drift against 27 C
#==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools drift.tcl]

test read_known {the figure line gives its sensitivity} -body {
    drift::sensitivity "row function_real_plate, met\nchain_real tt temp=105.0: tv1=0.001154, sensitivity_v_per_t=11.3451, plate_current_ua=101.2\n"
} -result 11.3451

test percent_sign {a lower hot sensitivity drifts negative, and the other way round} -body {
    list [format %.3f [drift::percent 11.2 11.3]] [format %.3f [drift::percent 11.3 11.2]]
} -result {-0.885 0.893}

test missing_figure {a figure line without a sensitivity fails} -body {
    drift::sensitivity "chain_real tt: tv1=0.001154, power_mw=0.96\n"
} -returnCodes error -match glob -result {no sensitivity in *}

test no_line {a printout with no figure line fails} -body {
    drift::sensitivity "ngspice: error\n"
} -returnCodes error -result {0 chain_real figure lines, one expected}

test garbled {a sensitivity that is no number fails} -body {
    drift::sensitivity "chain_real tt: sensitivity_v_per_t=nan\n"
} -returnCodes error -match glob -result {no sensitivity in *}

test zero_reference {a zero reference fails} -body {
    drift::percent 11.2 0
} -returnCodes error -match glob -result {sensitivities must be positive*}

cleanupTests
