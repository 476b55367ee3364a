#==============================================================================
# noise_estimate.test    Dynamic-range estimate from the noise deck
#==============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools noise_estimate.tcl]
set cases [file join $here cases noise]

# One-pole white spectrum, density at the core output, 20 points a decade
proc one_pole {density corner {start 10.0} {stop 1e8}} {
    set points {}
    for {set k 0} {$start * 10 ** ($k / 20.0) <= $stop * 1.0001} {incr k} {
        set f [expr {$start * 10 ** ($k / 20.0)}]
        lappend points [list $f [expr {$density / sqrt(1.0 + ($f / $corner) ** 2)}]]
    }
    return $points
}

# Band-pass gain curve: flat at peak, one pole at corner
proc gain_curve {peak corner} {
    set points {}
    foreach point [one_pole $peak $corner] {
        lappend points $point
    }
    return $points
}

proc totals {total args} {
    dict create onoise_total $total {*}$args
}

# expected DR for a white per-sample rms (V) and gain, no kT/C at 1 nK
proc expected_db {rms gain} {
    expr {20 * log10(0.04 / sqrt(2) / ($rms / $gain / 8))}
}

#------------------------------------------------------------------------------
# Integration and gain
#------------------------------------------------------------------------------

test one_pole {white one-pole spectrum integrates to density squared times pi/2 fc} -body {
    set area [noise_estimate::integrate [one_pole 1e-6 100e3]]
    expr {abs($area / (1e-12 * acos(-1) / 2 * 100e3) - 1) < 0.005}
} -result 1

test known {known front noise, referred by 2.8 V/T and averaged over 64} -body {
    set spectrum [one_pole 1e-6 100e3]
    set rms [expr {sqrt([noise_estimate::integrate $spectrum])}]
    set result [noise_estimate::estimate $spectrum [gain_curve 2.8 100e3] [totals 0] [totals 0] 1e-9]
    expr {abs([dict get $result dynamic_range_db] - [expected_db $rms 2.8]) < 0.01}
} -result 1

test double {twice the noise costs 6 dB} -body {
    set one [dict get [noise_estimate::estimate [one_pole 1e-6 100e3] [gain_curve 2.8 100e3] \
                           [totals 0] [totals 0] 1e-9] dynamic_range_db]
    set two [dict get [noise_estimate::estimate [one_pole 2e-6 100e3] [gain_curve 2.8 100e3] \
                           [totals 0] [totals 0] 1e-9] dynamic_range_db]
    format %.2f [expr {$one - $two}]
} -result 6.02

test settled_gain {the flat-band gain refers the noise, not the gain at 31.25 kHz} -body {
    # one pole at 100 kHz: 4.7 % down at the chop frequency
    set curve [gain_curve 2.8 100e3]
    set spectrum [one_pole 1e-6 100e3]
    set rms [expr {sqrt([noise_estimate::integrate $spectrum])}]
    set result [noise_estimate::estimate $spectrum $curve [totals 0] [totals 0] 1e-9]
    # referred by 2.672 V/T at 31.25 kHz, the figure would read 0.40 dB low
    list [format %.2f [dict get $result settled_gain_v_per_t]] \
        [expr {abs([dict get $result dynamic_range_db] - [expected_db $rms 2.8]) < 0.01}]
} -result {2.80 1}

test low_peak {a peak near 100 Hz from the DC hold is not the settled gain} -body {
    set curve {}
    foreach point [gain_curve 2.8 100e3] {
        lassign $point f g
        lappend curve [list $f [expr {$f > 50 && $f < 200 ? 3.4 : $g}]]
    }
    format %.2f [noise_estimate::settled_gain $curve]
} -result 2.80

test short_curve {a gain curve that stops below 2 kHz fails} -body {
    noise_estimate::settled_gain {{10 2.8} {1000 2.8}}
} -returnCodes error -result {gain curve does not reach 2000.0 Hz}

test band_start {a band that starts at half the chop frequency fails} -body {
    noise_estimate::estimate [one_pole 1e-6 100e3 15.625e3] [gain_curve 2.8 100e3] [totals 0] [totals 0] 378
} -returnCodes error -match glob -result {noise band starts at 15625.0 Hz*}

test low_band_counts {white noise below 15.625 kHz is part of each sample} -body {
    set full [noise_estimate::integrate [one_pole 1e-6 100e3]]
    set cut [noise_estimate::integrate [one_pole 1e-6 100e3 15.625e3]]
    format %.2f [expr {10 * log10($full / $cut)}]
} -result 0.45

test ktc {kT/C of 212 fF at 378 K, both phases, referred by the settled gain} -body {
    set result [noise_estimate::estimate [one_pole 1e-12 100e3] [gain_curve 2.8 100e3] [totals 0] [totals 0] 378]
    format %.1f [dict get $result sample_ktc_ut]
} -result [format %.1f [expr {1e6 * sqrt(4 * 1.380649e-23 * 378 / 212e-15) / 2.8}]]

#------------------------------------------------------------------------------
# Contributors
#------------------------------------------------------------------------------

test flicker {flicker parts leave the white sum} -body {
    set found [noise_estimate::read_contributors [file join $cases contributors_ok.txt]]
    lassign [noise_estimate::split_contributors $found] flicker rows
    format %.3g $flicker
} -result 9e-10

test order_plate_first {the larger white contributor heads the table} -body {
    set found [noise_estimate::read_contributors [file join $cases contributors_ok.txt]]
    lassign [noise_estimate::split_contributors $found] flicker rows
    lmap row $rows {lindex $row 0}
} -result {r.xplate.r1 m.xdut.xccia.xota.xm1.msky130_fd_pr__pfet_01v8_lvt}

test order_swapped {the order follows the values, not the file} -body {
    set found [totals 1e-4 onoise_total_r.a 1e-5 onoise_total_r.a_1overf 0 \
                   onoise_total_r.b 3e-5 onoise_total_r.b_1overf 0]
    lassign [noise_estimate::split_contributors $found] flicker rows
    set first [lindex $rows 0 0]
    set found [totals 1e-4 onoise_total_r.b 1e-5 onoise_total_r.b_1overf 0 \
                   onoise_total_r.a 3e-5 onoise_total_r.a_1overf 0]
    lassign [noise_estimate::split_contributors $found] flicker rows
    list $first [lindex $rows 0 0]
} -result {r.b r.a}

test all_flicker {a spectrum that is all flicker leaves nothing and fails} -body {
    set spectrum [one_pole 1e-6 100e3]
    set area [noise_estimate::integrate $spectrum]
    noise_estimate::estimate $spectrum [gain_curve 2.8 100e3] \
        [totals 1 onoise_total.m.x1 1 onoise_total.m.x1.1overf [expr {1.01 * sqrt($area)}]] \
        [totals 0] 300
} -returnCodes error -match glob -result {no white noise left*}

test flicker_high {flicker above half the chop frequency adds to each sample} -body {
    # spectrum 1 uV/rtHz one pole, of which flicker is 0.6 of the rms over the
    # whole band and 0.3 above 15.625 kHz: white 0.8, sample 0.8544
    set spectrum [one_pole 1e-6 100e3]
    set rms [expr {sqrt([noise_estimate::integrate $spectrum])}]
    set low [totals 1 onoise_total.m.x1 1 onoise_total.m.x1.1overf [expr {0.6 * $rms}]]
    set high [totals 1 onoise_total.m.x1 1 onoise_total.m.x1.1overf [expr {0.3 * $rms}]]
    set result [noise_estimate::estimate $spectrum [gain_curve 2.8 100e3] $low $high 1e-9]
    format %.4f [expr {1e-6 * [dict get $result sample_front_ut] * [dict get $result settled_gain_v_per_t] / $rms}]
} -result 0.8544

test flicker_high_larger {more flicker above the band than in it fails} -body {
    set spectrum [one_pole 1e-6 100e3]
    set rms [expr {sqrt([noise_estimate::integrate $spectrum])}]
    set low [totals 1 onoise_total.m.x1 1 onoise_total.m.x1.1overf [expr {0.3 * $rms}]]
    set high [totals 1 onoise_total.m.x1 1 onoise_total.m.x1.1overf [expr {0.6 * $rms}]]
    noise_estimate::estimate $spectrum [gain_curve 2.8 100e3] $low $high 300
} -returnCodes error -match glob -result {flicker above half the chop frequency exceeds*}

test block_names {devices fall into their blocks} -body {
    lmap device {m.xdut.xccia.xota.xm1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xccia.xra.xm1.m
                 r.xplate.r01 m.xdut.xd_chop_s.xm5.m m.xdut.xd12.xm1.m m.xdut.xspin.xsn6.xm1.m} {
        noise_estimate::block_of $device
    }
} -result {xccia.xota xccia xplate drivers drivers xspin}

test block_sums {block sums add variances, larger block first in either order} -body {
    set rows {{r.xplate.r01 1e-8 0} {m.xdut.xccia.xota.xm1.m 2e-8 1e-8} {r.xplate.r12 1e-8 0}}
    set first [noise_estimate::blocks $rows]
    set second [noise_estimate::blocks [lreverse $rows]]
    list [lmap row $first {lindex $row 0}] [lmap row $second {lindex $row 0}] \
        [format %.1e [lindex $first 1 1]]
} -result {{xccia.xota xplate} {xccia.xota xplate} 2.0e-08}

#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

test missing_file {a missing file fails} -body {
    noise_estimate::read_columns [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {missing file*}

test garbled_columns {a garbled gain file fails} -body {
    noise_estimate::read_columns [file join $cases gain_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line*}

test garbled_contributors {a contributor with no number fails} -body {
    noise_estimate::read_contributors [file join $cases contributors_garbled.txt]
} -returnCodes error -match glob -result {*no numeric value*}

test reads_gain {a good gain file reads as two points} -body {
    llength [noise_estimate::read_columns [file join $cases gain_ok.txt]]
} -result 2

test zero_gain {a dead gain path fails} -body {
    noise_estimate::estimate [one_pole 1e-6 100e3] [list {10 0} {1e4 0}] [totals 0] [totals 0] 300
} -returnCodes error -result {gain curve is zero}

cleanupTests
