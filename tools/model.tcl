#==============================================================================
# model.tcl    Block-run figures, model parameters and INL
#==============================================================================

source [file join [file dirname [info script]] figures.tcl]

namespace eval model {
    variable least_points 20
}

#------------------------------------------------------------------------------
# Block-run outputs
#------------------------------------------------------------------------------

# The whole text of a file; what names the file in the error.
proc model::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A transfer curve written by wrdata: "x output x input" a line, the input
# in microvolts. Returns {output input} pairs in volts, output rising.
proc model::read_curve {path} {
    variable least_points
    set text [read_text $path curve]

    set points {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "curve $path: line '$line' is not four numbers"
        }
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "curve $path: '$word' is no number"
            }
        }
        lassign $words - output - input
        lappend points [list $output [expr {1e-6 * $input}]]
    }
    if {[llength $points] < $least_points} {
        error "curve $path has [llength $points] points, fewer than $least_points"
    }
    set points [lsort -real -index 0 $points]
    # A servo that lost its operating point leaves a point off the curve,
    # whose input then falls out of step with its neighbours.
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 0] == [lindex $points $i-1 0]} {
            error "curve $path repeats the output [lindex $points $i 0]"
        }
        if {[lindex $points $i 1] <= [lindex $points $i-1 1]} {
            error "curve $path does not rise at the output [lindex $points $i 0]"
        }
    }
    return $points
}

# Capacitor units (MF) of the named instances in one subcircuit text.
proc model::units {text args} {
    set found {}
    foreach name $args {
        if {![regexp -line -nocase "^$name\\s.*\\mMF=(\\d+)" $text -> count]} {
            error "capacitor $name has no MF count"
        }
        lappend found $count
    }
    return $found
}

#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

# values: a dict of name and number; curves: a dict of name and point list
proc model::parameter_text {values curves} {
    set lines {}
    dict for {name number} $values {
        if {![string is double -strict $number]} {
            error "parameter $name is no number: '$number'"
        }
        lappend lines [format "%-20s %.12e" $name $number]
    }
    dict for {name points} $curves {
        lappend lines "curve $name [llength $points]"
        foreach point $points {
            lappend lines [format "%.12e %.12e" {*}$point]
        }
    }
    return "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Model output
#------------------------------------------------------------------------------

# The "point field_t = F vout_v = V" lines of the model, as {field vout}
# pairs in field order; count points are required.
proc model::read_points {text count} {
    set points {}
    foreach line [split $text \n] {
        if {![string match "point *" $line]} {
            continue
        }
        if {![regexp {^point field_t = (\S+) vout_v = (\S+)\s*$} $line -> field vout]
            || ![string is double -strict $field] || ![string is double -strict $vout]
            || [regexp -nocase {nan|inf} "$field $vout"]} {
            error "model line '$line' is garbled"
        }
        lappend points [list $field $vout]
    }
    if {[llength $points] != $count} {
        error "model gave [llength $points] points, not $count"
    }
    return [lsort -real -index 0 $points]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

# Signed deviation of each point from the line through the end points, in
# percent of the full-scale output (half the end-point span), as
# {field deviation} pairs in field order.
proc model::deviations {points} {
    if {[llength $points] < 3} {
        error "INL needs three points or more"
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] field_low vout_low
    lassign [lindex $points end] field_high vout_high
    set full_scale [expr {($vout_high - $vout_low) / 2.0}]
    if {$full_scale <= 0} {
        error "output does not rise with the field"
    }
    set slope [expr {($vout_high - $vout_low) / ($field_high - $field_low)}]

    set deviations {}
    foreach point $points {
        lassign $point field vout
        lappend deviations [list $field \
            [expr {100.0 * ($vout - $vout_low - $slope * ($field - $field_low)) / $full_scale}]]
    }
    return $deviations
}

# Largest deviation from the line through the end points, in percent of the
# full-scale output, with the field where it falls.
proc model::inl {points} {
    set worst 0.0
    set worst_field {}
    foreach point [model::deviations $points] {
        lassign $point field deviation
        if {$worst_field eq {} || abs($deviation) > $worst} {
            set worst [expr {abs($deviation)}]
            set worst_field $field
        }
    }
    return [list $worst $worst_field]
}

# Sensitivity of the end points, V/T
proc model::sensitivity {points} {
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] field_low vout_low
    lassign [lindex $points end] field_high vout_high
    return [expr {($vout_high - $vout_low) / ($field_high - $field_low)}]
}

proc model::sensitivity_error {model chain} {
    if {$chain == 0} {
        error "chain sensitivity is zero"
    }
    return [expr {100.0 * abs($model - $chain) / abs($chain)}]
}

#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

# A run deck: title, corner header, cell netlist, then the bench body with
# ROOT set to the project folder. The body's own title line is dropped.
proc model::deck {title header netlist body root} {
    set lines [lrange [split $body \n] 1 end]
    set body [string map [list ROOT/ $root/] [join $lines \n]]
    return "$title\n.include $header\n.include $netlist\n$body\n"
}

# The model's chain deck with every project include inlined, because ROOT
# must be set inside the included files too (the sequencer's d_cosim
# library). The rig's copy of the core is left out, because the netlist
# supplies the extracted core.
proc model::chain_body {root} {
    return [inline [file join $root model chain.spice] $root]
}

# The drawn blocks come from signoff's netlist, so the rig's copies of
# their schematics are left out.
proc model::inline {path root} {
    set text [read_text $path include]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> name]} {
            if {$name ni {spice/ccia.spice spice/averager.spice}} {
                lappend lines [inline [file join $root $name] $root]
            }
            continue
        }
        lappend lines [string map [list {$ROOT/} ROOT/] $line]
    }
    return [join $lines \n]
}
