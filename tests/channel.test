#==============================================================================
# channel.test    Argument checks of the bench launcher
#==============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tools channel.tcl]

test typical {tt maps to the typical corner} -body {
    channel::command chain tt 1.8 27 0.04
} -result {signoff sim signoff/pudspin.toml chain --corner tt --at vdd=1.8 --at temp=27 --at bfield=0.04}

test slow {ss maps to the slow corner with its own supply and temperature} -body {
    lrange [channel::command chain ss 1.62 -40 -0.04] 4 end
} -result {--corner slow_cold --at vdd=1.62 --at temp=-40 --at bfield=-0.04}

test fast {ff maps to the fast corner} -body {
    lindex [channel::command noise ff 1.98 105] 5
} -result fast_hot

test no_field {a bench without a field takes no bfield} -body {
    llength [channel::command noise tt 1.8 27]
} -result 10

test wrong_corner {a corner of no kit stops} -body {
    channel::command chain nokit 1.8 27 0.04
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test bad_field {a field that is no number stops} -body {
    channel::command chain tt 1.8 27 40mT
} -returnCodes error -result {BFIELD must be a number, not '40mT'}

test bad_supply {an empty supply stops} -body {
    channel::command chain tt "" 27 0.04
} -returnCodes error -result {VDD must be a number, not ''}

cleanupTests
