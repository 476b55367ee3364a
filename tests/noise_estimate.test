#==============================================================================
# noise_estimate.test    Dynamic-range estimate from the noise deck
#==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools noise_estimate.tcl]

proc printout {onoise gain kelvin} {
    figures::parse "kelvin = $kelvin\ngain_v_per_t = $gain\nonoise_total_v = $onoise\n"
}

# 8 uT a sample at the core output gain, no kT/C worth counting at 1 nK
test known {front noise alone, averaged over 64 samples} -body {
    set result [noise_estimate::estimate [printout 22.4e-6 2.8 1e-9]]
    format %.3f [dict get $result dynamic_range_db]
} -result [format %.3f [expr {20 * log10(0.04 / sqrt(2) / 1e-6)}]]

test double {twice the noise costs 6 dB} -body {
    set one [dict get [noise_estimate::estimate [printout 22.4e-6 2.8 1e-9]] dynamic_range_db]
    set two [dict get [noise_estimate::estimate [printout 44.8e-6 2.8 1e-9]] dynamic_range_db]
    format %.1f [expr {$one - $two}]
} -result 6.0

test ktc {kT/C of 212 fF at 378 K, both phases, referred by 2.8 V/T} -body {
    set result [noise_estimate::estimate [printout 0 2.8 378]]
    format %.1f [dict get $result sample_ktc_ut]
} -result [format %.1f [expr {1e6 * sqrt(4 * 1.380649e-23 * 378 / 212e-15) / 2.8}]]

test gain {a higher gain lowers the field-referred noise} -body {
    set low [dict get [noise_estimate::estimate [printout 22.4e-6 1.4 300]] noise_averaged_ut]
    set high [dict get [noise_estimate::estimate [printout 22.4e-6 2.8 300]] noise_averaged_ut]
    expr {$low > 1.9 * $high}
} -result 1

test missing {a missing figure fails} -body {
    noise_estimate::estimate [figures::parse "kelvin = 300\ngain_v_per_t = 2.8\n"]
} -returnCodes error -result {figure onoise_total_v was not printed}

test zero_gain {a dead gain path fails} -body {
    noise_estimate::estimate [printout 22.4e-6 0 300]
} -returnCodes error -match glob -result {noise figures out of range*}

test garbled {a garbled printout fails} -body {
    noise_estimate::estimate [figures::parse "kelvin = 300\ngain_v_per_t = nan\nonoise_total_v = 1e-6\n"]
} -returnCodes error -match glob -result {*no numeric value*}

cleanupTests
