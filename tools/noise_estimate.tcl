#==============================================================================
# noise_estimate.tcl    Dynamic range of one averaged output, estimated
#==============================================================================

source [file join [file dirname [info script]] figures.tcl]

namespace eval noise_estimate {
    variable boltzmann  1.380649e-23
    variable samples    64
    # Cs, four MIM units of 53 fF a side
    variable cs         212e-15
    variable full_scale 0.04
    # white noise below the 62.5 kHz sample rate is sampled too
    variable band_start_max_hz 100.0
    variable table_rows 10
    variable flat_hz    2000.0
}

#------------------------------------------------------------------------------
# Files written by the deck
#------------------------------------------------------------------------------

# Two-column wrdata file as a list of {x y} pairs, in file order.
proc noise_estimate::read_columns {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set points {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2
            || ![string is double -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 1]]} {
            error "$path: unreadable line '$line'"
        }
        lappend points $words
    }
    if {[llength $points] < 2} {
        error "$path: fewer than two points"
    }
    return $points
}

# Integrated output noise of every contributor, from ngspice's noise2 plot.
proc noise_estimate::read_contributors {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: unreadable line '$line'"
        }
        if {![string match onoise_total* $name]} continue
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path: $name has no numeric value '$value'"
        }
        dict set found $name $value
    }
    if {![dict exists $found onoise_total]} {
        error "$path: no onoise_total"
    }
    return $found
}

#------------------------------------------------------------------------------
# Estimate
#------------------------------------------------------------------------------

# Mean-square integral of a density spectrum {frequency density} over its
# band, trapezoids on the squared density.
proc noise_estimate::integrate {spectrum} {
    set total 0.0
    lassign [lindex $spectrum 0] f0 d0
    foreach point [lrange $spectrum 1 end] {
        lassign $point f1 d1
        if {$f1 <= $f0} {
            error "spectrum frequencies do not rise at $f1 Hz"
        }
        set total [expr {$total + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($f1 - $f0)}]
        set f0 $f1
        set d0 $d1
    }
    return $total
}

# Settled gain from field to core output: the flat band at 2 kHz, a decade
# from both corners. The value at the chop frequency lacks the settling,
# and the static deck's DC hold of the virtual grounds can peak near 100 Hz.
proc noise_estimate::settled_gain {curve} {
    variable flat_hz
    lassign [lindex $curve 0] f0 g0
    foreach point [lrange $curve 1 end] {
        lassign $point f1 g1
        if {$f0 <= $flat_hz && $f1 >= $flat_hz} {
            set gain [expr {$g0 + ($g1 - $g0) * ($flat_hz - $f0) / ($f1 - $f0)}]
            if {$gain <= 0} {
                error "gain curve is zero"
            }
            return $gain
        }
        set f0 $f1
        set g0 $g1
    }
    error "gain curve does not reach $flat_hz Hz"
}

# Flicker part of each contributor, and the white part by difference.
proc noise_estimate::split_contributors {contributors} {
    set flicker_total 0.0
    set rows {}
    dict for {name value} $contributors {
        if {![regexp {^onoise_total[._](.+)[._]1overf$} $name -> device]} continue
        set flicker_total [expr {$flicker_total + $value * $value}]
        foreach whole [list "onoise_total.$device" "onoise_total_$device"] {
            if {[dict exists $contributors $whole]} {
                set sum [dict get $contributors $whole]
                lappend rows [list $device [expr {max(0.0, $sum * $sum - $value * $value)}] \
                                  [expr {$value * $value}]]
            }
        }
    }
    return [list $flicker_total [lsort -real -decreasing -index 1 $rows]]
}

# Contributor rows {device white flicker} by the sum of both, larger first
proc noise_estimate::compare_rows {a b} {
    set left [expr {[lindex $a 1] + [lindex $a 2]}]
    set right [expr {[lindex $b 1] + [lindex $b 2]}]
    expr {$left < $right ? -1 : ($left > $right ? 1 : 0)}
}

# Rows summed by block: the OTA apart from the rest of the core, the
# drivers as one
proc noise_estimate::block_of {device} {
    set path [lrange [split $device .] 1 end]
    if {[lindex $path 0] ne "xdut"} {
        return [lindex $path 0]
    }
    set block [lindex $path 1]
    if {$block eq "xccia" && [lindex $path 2] eq "xota"} {
        return xccia.xota
    }
    if {[regexp {^x[di]_?\w*$} $block]} {
        return drivers
    }
    return $block
}

proc noise_estimate::blocks {rows} {
    set sums [dict create]
    foreach row $rows {
        lassign $row device white flicker
        set block [block_of $device]
        if {![dict exists $sums $block]} {
            dict set sums $block [list 0.0 0.0]
        }
        lassign [dict get $sums $block] w f
        dict set sums $block [list [expr {$w + $white}] [expr {$f + $flicker}]]
    }
    set result {}
    dict for {block pair} $sums {
        lappend result [list $block {*}$pair]
    }
    return [lsort -decreasing -command compare_rows $result]
}

proc noise_estimate::estimate {spectrum curve contributors high kelvin} {
    variable boltzmann
    variable samples
    variable cs
    variable full_scale
    variable band_start_max_hz
    set start [lindex $spectrum 0 0]
    if {$start > $band_start_max_hz} {
        error "noise band starts at $start Hz, above $band_start_max_hz Hz, so white noise below it is lost"
    }
    if {$kelvin <= 0} {
        error "temperature out of range: $kelvin K"
    }
    set gain [settled_gain $curve]
    set total [integrate $spectrum]
    lassign [split_contributors $contributors] flicker rows
    set white [expr {$total - $flicker}]
    if {$white <= 0} {
        error "no white noise left after the flicker part: total $total, flicker $flicker"
    }
    lassign [split_contributors $high] flicker_high rows_high
    if {$flicker_high > $flicker * 1.001} {
        error "flicker above half the chop frequency exceeds the whole band's"
    }
    set front [expr {sqrt($white + $flicker_high) / $gain}]
    set flicker_of [dict create]
    foreach row $rows_high {
        dict set flicker_of [lindex $row 0] [lindex $row 2]
    }
    set merged {}
    foreach row $rows {
        set device [lindex $row 0]
        set upper [expr {[dict exists $flicker_of $device] ? [dict get $flicker_of $device] : 0.0}]
        lappend merged [list $device [lindex $row 1] $upper]
    }
    set rows [lsort -real -decreasing -command compare_rows $merged]
    # both phases, both sides
    set ktc [expr {sqrt(4.0 * $boltzmann * $kelvin / $cs) / $gain}]
    set averaged [expr {hypot($front, $ktc) / sqrt($samples)}]
    set range [expr {20.0 * log10($full_scale / sqrt(2.0) / $averaged)}]
    return [dict create settled_gain_v_per_t $gain sample_front_ut [expr {1e6 * $front}] \
                sample_ktc_ut [expr {1e6 * $ktc}] noise_averaged_ut [expr {1e6 * $averaged}] \
                dynamic_range_db $range rows $rows white $white flicker_high $flicker_high]
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

# Largest white contributors, each as its share of the white variance, its
# own white rms a sample and its flicker rms above half the chop frequency,
# referred to the field.
proc noise_estimate::table {result} {
    variable table_rows
    set gain [dict get $result settled_gain_v_per_t]
    set white [dict get $result white]
    set flicker [dict get $result flicker_high]
    set variance [expr {$white + $flicker}]
    set rows [dict get $result rows]
    set lines {}
    foreach {title list} [list block [lrange [blocks $rows] 0 7] device [lrange $rows 0 [expr {$table_rows - 1}]]] {
        lappend lines [format "%-60s %8s %12s %12s" $title share white_ut flicker_ut]
        foreach row $list {
            lassign $row name white_part flicker_part
            lappend lines [format "%-60s %7.1f%% %12.3f %12.3f" $name \
                               [expr {100.0 * ($white_part + $flicker_part) / $variance}] \
                               [expr {1e6 * sqrt($white_part) / $gain}] \
                               [expr {1e6 * sqrt($flicker_part) / $gain}]]
        }
    }
    lappend lines [format "%-60s %7.1f%% %12.3f %12.3f" "all, a sample" 100.0 \
                       [expr {1e6 * sqrt($white) / $gain}] [expr {1e6 * sqrt($flicker) / $gain}]]
    return [join $lines \n]
}

proc noise_estimate::main {folder} {
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    lassign [figures::require [figures::parse $text] kelvin] kelvin
    set result [estimate [read_columns [file join $folder noise_spectrum.txt]] \
                    [read_columns [file join $folder noise_gain.txt]] \
                    [read_contributors [file join $folder noise_contributors.txt]] \
                    [read_contributors [file join $folder noise_contributors_high.txt]] $kelvin]
    puts "estimate: .noise of one static phase, white from 10 Hz and flicker from 15.625 kHz, sampled, averaged over 64, plus kT/C"
    puts [table $result]
    foreach name {settled_gain_v_per_t sample_front_ut sample_ktc_ut noise_averaged_ut dynamic_range_db} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "noise_estimate.tcl"} {
    if {[catch {noise_estimate::main $env(SIGNOFF_DIR)} message]} {
        puts stderr "noise_estimate: $message"
        exit 1
    }
}
