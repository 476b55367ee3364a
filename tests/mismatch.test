#==============================================================================
# mismatch.test    Mismatch kept on chosen devices
#==============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools mismatch_only.tcl]

proc part {} {
    set channel [open [file join $::here cases mismatch switches.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# mult of each X line, in order
proc mults {text} {
    lmap line [lsearch -all -inline -regexp [split $text \n] {^X}] {
        if {[regexp {mult=(\S+)} $line -> value]} { set value } else { list none }
    }
}

# known answers
test one_pair {both devices of the listed switch keep their mismatch} -body {
    mults [mismatch::netlist [part] {tap,vgp}]
} -result {none none 1e12 1e12 1e12}

test either_order {a pair matches in either order} -body {
    mults [mismatch::netlist [part] {vgp,tap}]
} -result {none none 1e12 1e12 1e12}

test two_pairs {a merged device keeps its own mult} -body {
    mults [mismatch::netlist [part] {tap,vcm ia_p,tap}]
} -result {1e12 1e12 none 4 1e12}

test except {except leaves the listed pairs without mismatch} -body {
    mults [mismatch::netlist [part] {tap,vgp} 1]
} -result {1e12 1e12 none 4 none}

test capacitor {a MIM unit is chosen by its plates} -body {
    mults [mismatch::netlist [part] {tan,vgp}]
} -result {1e12 1e12 1e12 1e12 none}

test rest_kept {every other line is kept as it was} -body {
    set lines [split [mismatch::netlist [part] {tap,vgp}] \n]
    list [lindex $lines 0] [lindex $lines 1] [lsearch -inline $lines C0*] [lindex $lines end-1]
} -result [list {* switches.spice    Part of an averager extraction} \
    {.subckt part tap tan vgp vcm ia_p vss vdd s2 s2_b s1e s1e_b} {C0 tap vss 1.5f} {.ends part}]

# refused inputs
test garbled_pair {a pair without a comma fails} -body {
    mismatch::netlist [part] {tapvgp}
} -returnCodes error -result {pair 'tapvgp' is not two nets joined by a comma}

test unknown_pair {a pair that names no device fails} -body {
    mismatch::netlist [part] {tap,vgn}
} -returnCodes error -result {no device between tap and vgn}

test no_devices {a netlist with no device fails} -body {
    mismatch::netlist "* empty\n.subckt part a b\nC0 a b 1f\n.ends part" {a,b}
} -returnCodes error -result {no MOSFET or MIM capacitor in the netlist}

test missing_file {a netlist that is not there fails} -body {
    mismatch::convert [file join $here cases mismatch nothing.spice] [file join [temporaryDirectory] out.spice] {tap,vgp} 0
} -returnCodes error -match glob -result {couldn't open *nothing.spice*}

cleanupTests
