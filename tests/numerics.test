#==============================================================================
# numerics.test    Chain figures at two tolerances
#==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools numerics.tcl]

proc line {sensitivity offset} {
    return "row function_typical, met\nchain tt: tv1=0.001154, sensitivity_v_per_t=$sensitivity, offset_mt=$offset, power_mw=0.87\n"
}

test agree {equal runs agree} -body {
    dict get [numerics::compare [numerics::parse [line 11.226 0.005] chain] \
                  [numerics::parse [line 11.226 0.005] chain]] agree
} -result 1

test sensitivity_known {0.2 % apart is caught, in both orders} -body {
    set a [numerics::parse [line 11.226 0.005] chain]
    set b [numerics::parse [line 11.2485 0.005] chain]
    list [format %.3f [dict get [numerics::compare $a $b] sensitivity_diff_pct]] \
        [dict get [numerics::compare $a $b] agree] [dict get [numerics::compare $b $a] agree]
} -result {0.200 0 0}

test offset_sign {an offset of swapped sign is caught} -body {
    set a [numerics::parse [line 11.226 0.015] chain]
    set b [numerics::parse [line 11.226 -0.015] chain]
    list [format %.3f [dict get [numerics::compare $a $b] offset_diff_mt]] \
        [dict get [numerics::compare $a $b] agree]
} -result {0.030 0}

test within {0.05 % and 0.01 mT agree} -body {
    dict get [numerics::compare [numerics::parse [line 11.226 0.005] chain] \
                  [numerics::parse [line 11.2316 0.015] chain]] agree
} -result 1

test missing_line {a printout with no chain line fails} -body {
    numerics::parse "row sensitivity, not measured\n" chain
} -returnCodes error -result {no chain figures in the printout}

test missing_figure {a chain line with no offset fails} -body {
    numerics::compare [numerics::parse "chain tt: sensitivity_v_per_t=11.2\n" chain] \
        [numerics::parse [line 11.2 0] chain]
} -returnCodes error -result {figure offset_mt was not printed}

test range {a repeated measure's range is passed over, the rest read} -body {
    set found [numerics::parse "chain tt: va=-0.395..-0.064467 and 2 more, sensitivity_v_per_t=11.5, offset_mt=0.003\n" chain]
    list [dict exists $found va] [dict get $found sensitivity_v_per_t]
} -result {0 11.5}

test garbled {a figure with no number fails} -body {
    numerics::parse "chain tt: sensitivity_v_per_t=nan, offset_mt=0\n" chain
} -returnCodes error -match glob -result {*no numeric value*}

test reads_file {a printout file reads back its figures} -body {
    set text [numerics::load [file join [file dirname [file normalize [info script]]] cases numerics default_run.txt]]
    dict get [numerics::parse $text chain] sensitivity_v_per_t
} -result 11.502

test missing_file {a missing printout fails} -body {
    numerics::load /nonexistent/numerics.log
} -returnCodes error -match glob -result {missing file*}

cleanupTests
