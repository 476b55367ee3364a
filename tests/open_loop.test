#==============================================================================
# open_loop.test    Cut amplifier outputs in a copied cell netlist
#==============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools open_loop.tcl]

set channel [open [file join $here cases open_loop cell.spice] r]
set cell [read $channel]
close $channel

test cut_known {the drains move to the new net, the cap stays, the ports grow} -body {
    set copy [open_loop::cut $cell cell_open {amp out} {{XM1 0 out amp} {XM2 0 out amp}}]
    list [lindex [split $copy \n] 0] [lindex [split $copy \n] 1] [lindex [split $copy \n] 2] \
        [lindex [split $copy \n] 3]
} -result {{.subckt cell_open in out vdd vss amp out} {XM1 amp in vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1} {XM2 amp bias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1} {XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1}}

test second_node {a cut names its node by position, here the cap's second} -body {
    set copy [open_loop::cut $cell c2 {} {{XC1 1 vss gnd2}}]
    lindex [split $copy \n] 3
} -result {XC1 out gnd2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1}

test wrong_node {a cut whose node is not the one named fails} -body {
    open_loop::cut $cell c {} {{XM1 1 out amp}}
} -returnCodes error -result {XM1: node 1 is 'in', not 'out'}

test missing_element {a cut of an element that is not there fails} -body {
    open_loop::cut $cell c {} {{XM9 0 out amp}}
} -returnCodes error -result {no element XM9 in the netlist}

test no_subckt {a text with no subcircuit fails} -body {
    open_loop::cut "XM1 a b c d nfet\n" c {} {}
} -returnCodes error -result {no .subckt in the netlist}

cleanupTests
