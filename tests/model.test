#==============================================================================
# model.test    Model figures, block-run curves and INL
#==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools model.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases model]
set root [file normalize [file join [file dirname [info script]] ..]]

# S*B plus a bow of height bow at zero field, over +-40 mT in 41 points
proc sweep {sensitivity bow {fields {}}} {
    if {$fields eq ""} {
        for {set i 0} {$i <= 40} {incr i} {
            lappend fields [expr {-0.04 + 0.002 * $i}]
        }
    }
    set points {}
    foreach field $fields {
        lappend points [list $field [expr {$sensitivity * $field + $bow * (1 - ($field / 0.04) ** 2)}]]
    }
    return $points
}

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

#------------------------------------------------------------------------------
# INL
#------------------------------------------------------------------------------

test inl_linear {an exactly linear sweep has no INL} -body {
    close_to [lindex [model::inl [sweep 11.2 0]] 0] 0.0 1e-9
} -result 1

test inl_bow {a bow of 448 uV on 448 mV full scale is 0.1 % at zero field} -body {
    lassign [model::inl [sweep 11.2 448e-6]] inl field
    list [close_to $inl 0.1] [close_to $field 0.0]
} -result {1 1}

test inl_gain {twice the gain halves the INL of the same bow} -body {
    set low [lindex [model::inl [sweep 11.2 448e-6]] 0]
    set high [lindex [model::inl [sweep 22.4 448e-6]] 0]
    close_to [expr {$low / $high}] 2.0
} -result 1

test inl_offset {an offset moves no point off the line} -body {
    set points {}
    foreach point [sweep 11.2 448e-6] {
        lappend points [list [lindex $point 0] [expr {[lindex $point 1] + 0.01}]]
    }
    close_to [lindex [model::inl $points] 0] 0.1
} -result 1

# Two kinks of 200 uV and 100 uV on a line of 10 V/T, listed in both orders.
test inl_worst_first {the larger deviation is found when it comes first} -body {
    set points {{-0.04 -0.4} {-0.02 -0.1998} {0.0 0.0} {0.02 0.2001} {0.04 0.4}}
    lassign [model::inl $points] inl field
    list [close_to $inl 0.05] $field
} -result {1 -0.02}

test inl_worst_last {the larger deviation is found when it comes last} -body {
    set points {{0.04 0.4} {0.02 0.2002} {0.0 0.0} {-0.02 -0.1999} {-0.04 -0.4}}
    lassign [model::inl $points] inl field
    list [close_to $inl 0.05] $field
} -result {1 0.02}

# A bow of -448 uV at zero field and +224 uV at +-20 mT on 448 mV full scale.
test deviations_sign {each deviation keeps its sign, in field order} -body {
    set points {{0.04 0.448} {0.02 0.224224} {0.0 -0.000448} {-0.02 -0.223776} {-0.04 -0.448}}
    set result {}
    foreach point [model::deviations $points] {
        lassign $point field deviation
        lappend result $field [format %.3f $deviation]
    }
    set result
} -result {-0.04 0.000 -0.02 0.050 0.0 -0.100 0.02 0.050 0.04 0.000}

test inl_sign {an output that falls with the field fails} -body {
    model::inl [sweep -11.2 0]
} -returnCodes error -result {output does not rise with the field}

test inl_short {two points are no sweep} -body {
    model::inl {{-0.04 -0.4} {0.04 0.4}}
} -returnCodes error -result {INL needs three points or more}

#------------------------------------------------------------------------------
# Sensitivity
#------------------------------------------------------------------------------

test sensitivity_end_points {sensitivity is the slope through the end points} -body {
    close_to [model::sensitivity [sweep 11.2 448e-6]] 11.2
} -result 1

test sensitivity_error_known {0.5 % apart} -body {
    close_to [model::sensitivity_error 11.556 11.5] [expr {100 * 0.056 / 11.5}]
} -result 1

test sensitivity_error_double {twice the chain is 100 % off} -body {
    list [model::sensitivity_error 23.0 11.5] [model::sensitivity_error 11.5 23.0]
} -result {100.0 50.0}

test sensitivity_error_zero {a chain of zero sensitivity fails} -body {
    model::sensitivity_error 11.2 0
} -returnCodes error -result {chain sensitivity is zero}

#------------------------------------------------------------------------------
# Block-run outputs
#------------------------------------------------------------------------------

test curve_known {a curve of gain 1e5 is read in volts, output rising} -body {
    set points [model::read_curve [file join $cases curve_linear.txt]]
    lassign [lindex $points 0] out in
    list [llength $points] [close_to $out -0.3] [close_to $in -3e-6 1e-15]
} -result {25 1 1}

test curve_missing {a curve that was not written fails} -body {
    model::read_curve [file join $cases nothing.txt]
} -returnCodes error -match glob -result {curve */nothing.txt is missing}

test curve_garbled {a word that is no number fails} -body {
    model::read_curve [file join $cases curve_garbled.txt]
} -returnCodes error -match glob -result {*'1.2.3' is no number}

test curve_lost {points of a servo that lost its operating point fail} -body {
    model::read_curve [file join $cases curve_lost.txt]
} -returnCodes error -match glob -result {curve */curve_lost.txt does not rise at the output *}

test curve_short {a sweep cut short fails} -body {
    model::read_curve [file join $cases curve_short.txt]
} -returnCodes error -match glob -result {*has 3 points, fewer than 20}

test units_known {unit counts of the averager capacitors} -body {
    set channel [open [file join $cases averager_units.txt] r]
    set text [read $channel]
    close $channel
    model::units $text xcsp xcip
} -result {4 64}

test units_missing {a capacitor that is not there fails} -body {
    model::units "xcsp a b cap MF=4\n" xcsp xcip
} -returnCodes error -result {capacitor xcip has no MF count}

#------------------------------------------------------------------------------
# Model output and parameters
#------------------------------------------------------------------------------

test points_known {model lines are read in field order} -body {
    set channel [open [file join $cases model_output.txt] r]
    set points [model::read_points [read $channel] 3]
    close $channel
    list [lindex $points 0 0] [lindex $points 2 1]
} -result {-4.000000000e-02 4.480000000000e-01}

test points_count {a sweep with points missing fails} -body {
    set channel [open [file join $cases model_output.txt] r]
    set text [read $channel]
    close $channel
    model::read_points $text 41
} -returnCodes error -result {model gave 3 points, not 41}

test points_garbled {a point whose output is no number fails} -body {
    set channel [open [file join $cases model_output_garbled.txt] r]
    set text [read $channel]
    close $channel
    model::read_points $text 3
} -returnCodes error -match glob -result {model line * is garbled}

test parameters_text {values and curves are written as the model reads them} -body {
    model::parameter_text {core_fc_hz 125e3} {ota_avg {{-0.6 -5e-5} {0.6 5e-5}}}
} -result "core_fc_hz           1.250000000000e+05\ncurve ota_avg 2\n-6.000000000000e-01 -5.000000000000e-05\n6.000000000000e-01 5.000000000000e-05\n"

test parameters_garbled {a parameter that is no number fails} -body {
    model::parameter_text {core_fc_hz {}} {}
} -returnCodes error -result {parameter core_fc_hz is no number: ''}

#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

test chain_body {every include is inlined, without the rig's copies of the drawn blocks} -body {
    set body [model::chain_body $root]
    list [string match {*.subckt ccia *} $body] [string match {*.subckt averager *} $body] \
        [string match {*.subckt hall_plate *} $body] \
        [string match {*ROOT/build/cosim/sequencer_cosim.so*} $body] [string match {*$ROOT*} $body]
} -result {0 0 1 1 0}

test inline_missing {an include that is not there fails} -body {
    model::inline [file join $cases nothing.spice] $root
} -returnCodes error -match glob -result {include */nothing.spice is missing}

test deck_root {the deck replaces its title and sets the project folder} -body {
    model::deck "model plate" h.spice n.spice "old title\n.include ROOT/bench/x.spice" /project
} -result "model plate\n.include h.spice\n.include n.spice\n.include /project/bench/x.spice\n"

cleanupTests
