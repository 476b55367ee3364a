#==============================================================================
# figures.test    Reading figures from simulator output
#==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools figures.tcl]

test known {values and names are read as printed} -body {
    set found [figures::parse "Doing analysis\nhall_min = 1.400000e+01\n  offset_mt = -4.99956e+00\n"]
    figures::require $found offset_mt hall_min
} -result {-4.99956e+00 1.400000e+01}

test last {a figure printed twice keeps its last value} -body {
    figures::require [figures::parse "a = 1\na = 2\n"] a
} -result 2

test garbled {a value that is no number fails} -body {
    figures::parse "gain = 1.2.3\n"
} -returnCodes error -result {figure gain has no numeric value: '1.2.3'}

test missing {a figure that was not printed fails} -body {
    figures::require [figures::parse "a = 1\n"] a b
} -returnCodes error -result {figure b was not printed}

test not_finite {nan and inf are no figures} -body {
    list [catch {figures::parse "a = nan\n"}] [catch {figures::parse "a = -inf\n"}]
} -result {1 1}

test empty {empty output has no figures} -body {
    figures::require [figures::parse ""] a
} -returnCodes error -result {figure a was not printed}

cleanupTests
