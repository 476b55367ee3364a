#==============================================================================
# numerics.tcl    Chain figures at two tolerances, compared
#==============================================================================

namespace eval numerics {
    # agreement the chain must keep when reltol is tightened tenfold
    variable sensitivity_pct 0.1
    variable offset_mt       0.02
}

# Figures of one bench line of `signoff sim` ("chain tt: name=value, ...").
proc numerics::parse {text bench} {
    foreach line [split $text \n] {
        if {![regexp "^$bench \\S+: (.*)\$" $line -> list]} continue
        set found [dict create]
        foreach pair [split $list ,] {
            # a measure repeated in a loop is printed as its range
            if {[regexp {^\s*\w+=\S+\.\.\S+( and \d+ more)?\s*$} $pair]} continue
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                error "unreadable figure '$pair'"
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "figure $name has no numeric value '$value'"
            }
            dict set found $name $value
        }
        return $found
    }
    error "no $bench figures in the printout"
}

proc numerics::figure {found name} {
    if {![dict exists $found $name]} {
        error "figure $name was not printed"
    }
    dict get $found $name
}

# Differences of sensitivity (%) and offset (mT), and whether both agree.
proc numerics::compare {default tight} {
    variable sensitivity_pct
    variable offset_mt
    set s0 [figure $default sensitivity_v_per_t]
    set s1 [figure $tight sensitivity_v_per_t]
    if {$s0 <= 0 || $s1 <= 0} {
        error "sensitivity out of range: $s0, $s1"
    }
    set ds [expr {100.0 * abs($s1 - $s0) / $s0}]
    set doff [expr {abs([figure $tight offset_mt] - [figure $default offset_mt])}]
    set agree [expr {$ds <= $sensitivity_pct && $doff <= $offset_mt}]
    return [dict create sensitivity_diff_pct $ds offset_diff_mt $doff agree $agree]
}

proc numerics::load {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "numerics.tcl"} {
    if {[catch {
        lassign $argv default tight
        set result [numerics::compare [numerics::parse [numerics::load $default] chain] \
                        [numerics::parse [numerics::load $tight] chain]]
    } message]} {
        puts stderr "numerics: $message"
        exit 1
    }
    puts [format "numerics: sensitivity differs by %.4f %% (at most %.2f), offset by %.4f mT (at most %.2f)" \
              [dict get $result sensitivity_diff_pct] $numerics::sensitivity_pct \
              [dict get $result offset_diff_mt] $numerics::offset_mt]
    if {![dict get $result agree]} {
        puts "numerics: FAIL, the tolerances set a figure"
        exit 1
    }
    puts "numerics: agree"
}
