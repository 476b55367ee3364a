#==============================================================================
# loop_margin.tcl    Loop gain and margins from a double injection
#==============================================================================
# The deck writes, for each switch state and mode, the voltage return ratio
# tv of a series voltage injection and the return current iret of a shunt
# current injection of 1 A at the same break. Middlebrook's combination of
# the two removes the loading at the break.

# Switch states by mode. The common-mode loop sees only the two states of
# the CMFB capacitors: open (hold, transfer) and across the sensing
# capacitors (sample, dump).
namespace eval loop_margin {
    variable states {dm {hold sample transfer dump} cm {hold sample}}
}

#------------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
#------------------------------------------------------------------------------

proc loop_margin::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loop_margin::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop_margin::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

#------------------------------------------------------------------------------
# Probe file
#------------------------------------------------------------------------------

# wrdata of tv and iret: f, re, im for each. Returns {f tv iret} rows.
proc loop_margin::read_probe {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 6} {
            error "$path: unreadable line '$line'"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "$path: unreadable line '$line'"
            }
        }
        lassign $words f tr ti f2 ir ii
        if {$f != $f2} {
            error "$path: the two vectors differ in frequency at $f Hz"
        }
        if {[llength $rows] > 0 && $f <= [lindex $rows end 0]} {
            error "$path: frequencies do not rise at $f Hz"
        }
        lappend rows [list $f [list $tr $ti] [list $ir $ii]]
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two points"
    }
    return $rows
}

#------------------------------------------------------------------------------
# Loop gain
#------------------------------------------------------------------------------

# Ti = -iret/(1 + iret), then T = (Tv Ti - 1)/(Tv + Ti + 2)
proc loop_margin::loop_gain {tv iret} {
    set ti [div [mul {-1.0 0.0} $iret] [add {1.0 0.0} $iret]]
    div [add [mul $tv $ti] {-1.0 0.0}] [add [add $tv $ti] {2.0 0.0}]
}

# Unity-gain frequency, phase margin and gain margin of {f tv iret} rows.
# The loop gain must start above 1 with the phase of a negative feedback,
# between that of an integrator and a little lead, and its phase is
# unwrapped from there. The first fall through 1 is the crossover.
proc loop_margin::margins {rows} {
    set points {}
    set previous {}
    foreach row $rows {
        lassign $row f tv iret
        lassign [loop_gain $tv $iret] re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0.0} {
            error "loop gain is zero at $f Hz"
        }
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        set previous $phase
        lappend points [list [expr {log10($f)}] [expr {20.0 * log10($magnitude)}] $phase]
    }
    lassign [lindex $points 0] x0 db0 phase0
    if {$db0 <= 0.0} {
        error "loop gain is below 1 at the first point"
    }
    if {$phase0 < -135.0 || $phase0 > 45.0} {
        error "loop gain starts with a phase of [format %.1f $phase0] degrees, not a negative feedback"
    }

    set ugf {}
    set pm {}
    set gm {}
    foreach point [lrange $points 1 end] {
        lassign $point x1 db1 phase1
        if {$ugf eq "" && $db0 > 0.0 && $db1 <= 0.0} {
            set t [expr {$db0 / ($db0 - $db1)}]
            set ugf [expr {10.0 ** ($x0 + $t * ($x1 - $x0))}]
            set pm [expr {180.0 + $phase0 + $t * ($phase1 - $phase0)}]
        }
        if {$gm eq "" && $phase0 > -180.0 && $phase1 <= -180.0} {
            set t [expr {($phase0 + 180.0) / ($phase0 - $phase1)}]
            set gm [expr {-($db0 + $t * ($db1 - $db0))}]
        }
        lassign $point x0 db0 phase0
    }
    if {$ugf eq ""} {
        error "loop gain does not fall through 1 below [format %.3g [expr {10.0 ** $x0}]] Hz"
    }
    dict create ugf_hz $ugf pm_deg $pm gm_db $gm
}

#------------------------------------------------------------------------------
# Figures of a run folder
#------------------------------------------------------------------------------

# Each state's margins by mode, then the worst of each mode.
proc loop_margin::figures {folder} {
    variable states
    set lines {}
    dict for {mode configurations} $states {
        set worst {}
        foreach configuration $configurations {
            set result [margins [read_probe [file join $folder loop_${configuration}_$mode.txt]]]
            set pm [dict get $result pm_deg]
            lappend lines [format "pm_%s_%s_deg = %.2f" $mode $configuration $pm]
            lappend lines [format "ugf_%s_%s_mhz = %.3f" $mode $configuration \
                [expr {[dict get $result ugf_hz] / 1e6}]]
            if {[dict get $result gm_db] ne ""} {
                lappend lines [format "gm_%s_%s_db = %.2f" $mode $configuration \
                    [dict get $result gm_db]]
            }
            if {$worst eq "" || $pm < $worst} {
                set worst $pm
            }
        }
        lappend lines [format "pm_%s_deg = %.2f" $mode $worst]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "loop_margin.tcl"} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh tools/loop_margin.tcl ?FOLDER?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "loop_margin: no folder given and SIGNOFF_DIR unset"
        exit 2
    }
    if {[catch {loop_margin::figures $folder} lines]} {
        puts stderr "loop_margin: $lines"
        exit 1
    }
    puts [join $lines \n]
}
