#==============================================================================
# loop_margin.test    Loop gain and margins from a double injection
#==============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools loop_margin.tcl]

#------------------------------------------------------------------------------
# Known loops
#------------------------------------------------------------------------------

# An integrator with a pole at its own crossover fc: T = fu/(j f)/(1 + j f/fc)
# with fu = sqrt(2) fc falls through 1 at fc with exactly 45 degrees of margin.
proc known_loop {fc f} {
    set fu [expr {sqrt(2.0) * $fc}]
    loop_margin::div [list $fu 0.0] [loop_margin::mul [list 0.0 $f] [list 1.0 [expr {$f / $fc}]]]
}

# Probe readings of loop t with the source impedance over the load impedance
# at the break a: Tv = T (1 + a) + a, Ti = T (1 + 1/a) + 1/a and
# iret = -Ti/(1 + Ti).
proc probe_rows {loop a_of} {
    set rows {}
    for {set k 0} {$k <= 160} {incr k} {
        set f [expr {10.0 ** (1.0 + $k / 20.0)}]
        set t [{*}$loop $f]
        set a [{*}$a_of $f]
        set tv [loop_margin::add [loop_margin::mul $t [loop_margin::add {1.0 0.0} $a]] $a]
        set ti [loop_margin::div [loop_margin::add $tv {1.0 0.0}] $a]
        set ti [loop_margin::add $ti {-1.0 0.0}]
        set iret [loop_margin::div [loop_margin::mul {-1.0 0.0} $ti] [loop_margin::add {1.0 0.0} $ti]]
        lappend rows [list $f $tv $iret]
    }
    return $rows
}

# 1 kOhm driving 1 pF at the break, and 10 kOhm, a heavy load near 10 MHz
proc rc_load {f} {
    list 0.0 [expr {2.0 * acos(-1) * $f * 1e3 * 1e-12}]
}

proc rc_heavy {f} {
    list 0.0 [expr {2.0 * acos(-1) * $f * 1e4 * 1e-12}]
}

proc write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        lassign $row f tv iret
        puts $channel [format "%.8e %.8e %.8e %.8e %.8e %.8e" $f {*}$tv $f {*}$iret]
    }
    close $channel
}

test known_margin {45 degrees at 10 MHz through a loaded break} -body {
    set result [loop_margin::margins [probe_rows {known_loop 10e6} rc_heavy]]
    list [expr {abs([dict get $result pm_deg] - 45.0) < 0.2}] \
        [expr {abs([dict get $result ugf_hz] / 10e6 - 1.0) < 0.005}]
} -result {1 1}

test voltage_alone_differs {the voltage injection alone reads another margin} -body {
    set rows [probe_rows {known_loop 10e6} rc_heavy]
    set alone {}
    foreach row $rows {
        lassign $row f tv
        # an iret that makes Ti infinite leaves T = Tv
        lappend alone [list $f $tv {-1.0 1e-30}]
    }
    set result [loop_margin::margins $alone]
    expr {abs([dict get $result pm_deg] - 45.0) > 5.0}
} -result 1

test double_gain {twice the loop gain moves the crossover up and the margin down} -body {
    set result [loop_margin::margins [probe_rows {apply {{f} {
        loop_margin::mul {2.0 0.0} [known_loop 10e6 $f]}}} rc_load]]
    list [expr {[dict get $result ugf_hz] > 15e6}] [expr {[dict get $result pm_deg] < 35.0}]
} -result {1 1}

test combination_exact {T from the two readings equals the loop} -body {
    set t [known_loop 10e6 3e6]
    set a [rc_load 3e6]
    set row [lindex [probe_rows [list apply [list f [list return $t]]] [list apply [list f [list return $a]]]] 0]
    set back [loop_margin::loop_gain [lindex $row 1] [lindex $row 2]]
    expr {hypot([lindex $back 0] - [lindex $t 0], [lindex $back 1] - [lindex $t 1]) < 1e-9 * hypot(
        [lindex $t 0], [lindex $t 1])}
} -result 1

test gain_margin {a third pole gives a gain margin at 180 degrees} -body {
    # three equal poles at 1 MHz with a gain of 4: phase -180 at sqrt(3) MHz,
    # where |T| = 4/8, a margin of 6.02 dB
    set result [loop_margin::margins [probe_rows {apply {{f} {
        set p [list 1.0 [expr {$f / 1e6}]]
        loop_margin::div {4.0 0.0} [loop_margin::mul $p [loop_margin::mul $p $p]]}}} rc_load]]
    expr {abs([dict get $result gm_db] - 20.0 * log10(2.0)) < 0.05}
} -result 1

test swapped_sign {a probe of swapped sign reads a positive feedback and fails} -body {
    loop_margin::margins [probe_rows {apply {{f} {
        loop_margin::mul {-1.0 0.0} [known_loop 10e6 $f]}}} rc_load]
} -returnCodes error -result {loop gain starts with a phase of 90.0 degrees, not a negative feedback}

test no_crossover {a loop that stays above 1 fails} -body {
    loop_margin::margins [probe_rows {apply {{f} {list 1e3 0.0}}} rc_load]
} -returnCodes error -match glob -result {loop gain does not fall through 1 below *}

test starts_below_one {a loop below 1 at the first point fails} -body {
    loop_margin::margins [probe_rows {apply {{f} {list 0.5 0.0}}} rc_load]
} -returnCodes error -result {loop gain is below 1 at the first point}

#------------------------------------------------------------------------------
# Files and the worst of the states
#------------------------------------------------------------------------------

# Every state and mode at 60 degrees but one at 45 (fc = 10 MHz, one more
# pole at 10 MHz with a sqrt(2) gain; or at 17.32 MHz with fu = 11.55 MHz
# for 60 degrees)
proc write_folder {folder low_state low_mode} {
    dict for {mode states} $loop_margin::states {
        foreach state $states {
            if {$state eq $low_state && $mode eq $low_mode} {
                set loop {known_loop}
                set pole 10e6
            } else {
                set loop {apply {{f} {
                    set fc 10e6
                    set fp [expr {$fc * sqrt(3.0)}]
                    set fu [expr {$fc * sqrt(1.0 + 1.0 / 3.0)}]
                    loop_margin::div [list $fu 0.0] \
                        [loop_margin::mul [list 0.0 $f] [list 1.0 [expr {$f / $fp}]]]}}}
                set pole {}
            }
            write_rows [file join $folder loop_${state}_$mode.txt] \
                [probe_rows [concat $loop $pole] rc_load]
        }
    }
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "no $name"
}

test worst_first {the worst state comes first in the list} -body {
    set folder [makeDirectory worst_first]
    write_folder $folder hold dm
    set lines [loop_margin::figures $folder]
    lmap name {pm_dm_deg pm_dm_hold_deg pm_dm_dump_deg pm_cm_deg} {
        format %.0f [figure $lines $name]
    }
} -result {45 45 60 60}

test worst_last {the worst state comes last in the list} -body {
    set folder [makeDirectory worst_last]
    write_folder $folder sample cm
    set lines [loop_margin::figures $folder]
    lmap name {pm_dm_deg pm_cm_deg pm_cm_sample_deg ugf_cm_sample_mhz} {
        format %.0f [figure $lines $name]
    }
} -result {60 45 45 10}

test missing_file {a state with no file fails} -body {
    set folder [makeDirectory missing]
    write_folder $folder hold dm
    file delete [file join $folder loop_transfer_dm.txt]
    loop_margin::figures $folder
} -returnCodes error -match glob -result {missing file */loop_transfer_dm.txt}

test garbled_line {a line without its six numbers fails} -body {
    loop_margin::read_probe [file join $here cases loop_margin garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt: unreadable line '1.0e+02 2.0e+03 nan 1.0e+02 -1.0e+00 0.0e+00'}

test frequency_mismatch {the two vectors on different frequencies fail} -body {
    loop_margin::read_probe [file join $here cases loop_margin mismatch.txt]
} -returnCodes error -match glob -result {*mismatch.txt: the two vectors differ in frequency at 1.0e+01 Hz}

test command_folder {the command prints the figures of a folder} -body {
    set folder [makeDirectory command]
    write_folder $folder sample dm
    set lines [split [exec tclsh [file join $here .. tools loop_margin.tcl] $folder] \n]
    format %.0f [figure $lines pm_dm_deg]
} -result 45

test command_fails {the command fails on a folder with no files} -body {
    exec tclsh [file join $here .. tools loop_margin.tcl] [file join [makeDirectory none] absent]
} -returnCodes error -match glob -result {loop_margin: missing file *}

cleanupTests
