#==============================================================================
# merge.test    Parallel fingers of an extraction, merged
#==============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools merge_parallel.tcl]

proc fingers {} {
    set channel [open [file join $::here cases merge fingers.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc devices {text} {
    lsearch -all -inline -regexp [split $text \n] {^X}
}

# known answer
test fingers_merged {three fingers, two of a mirror and two lone devices} -body {
    devices [merge::netlist [fingers]]
} -result [list \
    "X0 out gate mid vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4.33333 w=1 l=0.15 mult=3 m=3" \
    "X3 vdd bias out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.87 ps=6.435 w=4 l=1 mult=2 m=2" \
    "X5 vdd bias out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2 mult=1 m=1" \
    "X6 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15 mult=1 m=1" \
    "X7 out vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5"]

test reversed_finger_first {a reversed finger first turns the merged device} -body {
    set text [fingers]
    set x0 [lindex [devices $text] 0]
    set x1 [lindex [devices $text] 1]
    set text [string map [list $x0 $x1 $x1 $x0] $text]
    lindex [devices [merge::netlist $text]] 0
} -result "X1 mid gate out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.33333 as=0.3 ps=2.6 w=1 l=0.15 mult=3 m=3"

test wiring_kept {capacitors and the subcircuit lines are kept} -body {
    set merged [split [merge::netlist [fingers]] \n]
    list [llength [lsearch -all -regexp $merged {^C}]] [lindex $merged 1] \
        [lsearch -inline -regexp $merged {^\.ends}]
} -result {2 {.subckt cell in out gate bias vdd vss} {.ends cell}}

# garbled input
test no_width {a finger without w fails} -body {
    merge::netlist [string map {" w=0.42 " " "} [fingers]]
} -returnCodes error -result {device has no w}

test text_value {a parameter that is no number fails} -body {
    merge::netlist [string map {"ad=0.1218" "ad=big"} [fingers]]
} -returnCodes error -result {parameter ad has no numeric value 'big'}

test unknown_element {an element the merge does not know fails} -body {
    merge::netlist [string map {"C1 gate" "R1 gate"} [fingers]]
} -returnCodes error -result {unexpected line 'R1 gate vss 2.25e-16'}

test cut_off {a netlist cut off before .ends fails} -body {
    merge::netlist [string map {".ends cell" ""} [fingers]]
} -returnCodes error -result {no whole .subckt in the netlist}

test no_mosfet {a netlist with no MOSFET fails} -body {
    merge::netlist ".subckt cell a b\nC0 a b 1e-15\n.ends cell\n"
} -returnCodes error -result {no MOSFET in the netlist}

test missing_file {a missing extraction fails and writes nothing} -setup {
    set target [makeFile {} merged.spice]
    file delete $target
} -body {
    list [catch {merge::convert [file join $here cases merge none.spice] $target}] \
        [file exists $target]
} -result {1 0}

test file_written {the merged netlist is written with its generator line} -setup {
    set target [makeFile {} merged.spice]
} -body {
    merge::convert [file join $here cases merge fingers.spice] $target
    set channel [open $target]
    set first [gets $channel]
    close $channel
    set first
} -cleanup {
    removeFile merged.spice
} -result {* parallel fingers merged by tools/merge_parallel.tcl}

cleanupTests
