#==============================================================================
# plots.tcl    Draws the datasheet plots through ImageMagick
#==============================================================================
# This script generated doc/transfer.png, doc/inl.png, doc/noise.png,
# doc/state_change.png and doc/loop_drift.png. Run by `make plots` and `make
# loop-curves`, which gather the data files.
#
#   tclsh doc/plots.tcl KIND PNG TITLE DATA ?DATA?
#
# KIND is transfer, inl, noise, state_change or drift. DATA holds columns of
# numbers, as the model bench prints them and as ngspice's wrdata writes;
# the noise plot takes the output noise and the field gain, and the state
# change its window in microseconds.

source [file join [file dirname [info script]] .. tools model.tcl]

namespace eval plot {
    variable width  560
    variable height 340
    variable left   78
    variable right  20
    variable top    34
    variable bottom 52
}

#------------------------------------------------------------------------------
# Data
#------------------------------------------------------------------------------

# Rows of numbers from a text file; lines that are not all numbers are
# skipped, and a file with no such row is an error.
proc plot::rows {path columns} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < [llength $columns]} continue
        set row {}
        foreach column $columns {
            set value [lindex $fields $column]
            if {![string is double -strict $value]} { set row {}; break }
            lappend row $value
        }
        if {[llength $row]} { lappend rows $row }
    }
    if {![llength $rows]} { error "$path: no rows of numbers" }
    return $rows
}

#------------------------------------------------------------------------------
# Axes
#------------------------------------------------------------------------------

# A step of 1, 2 or 5 times a power of ten that cuts the span into about
# five parts
proc plot::step {low high} {
    set span [expr {$high - $low}]
    if {$span <= 0} { set span [expr {abs($high) > 0 ? abs($high) : 1.0}] }
    set raw [expr {$span / 5.0}]
    set decade [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        if {$factor * $decade >= $raw} { return [expr {$factor * $decade}] }
    }
}

proc plot::range {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set step [step $low $high]
    return [list [expr {floor($low / $step) * $step}] \
                 [expr {ceil($high / $step) * $step}] $step]
}

# 10, 100, 1k, 10k and so on
proc plot::decade {exponent} {
    set prefixes {"" k M G}
    set prefix [lindex $prefixes [expr {$exponent / 3}]]
    return "[expr {int(pow(10, $exponent % 3))}]$prefix"
}

proc plot::label {value step} {
    set digits [expr {max(0, -int(floor(log10($step))))}]
    return [format "%.${digits}f" $value]
}

#------------------------------------------------------------------------------
# Chart
#------------------------------------------------------------------------------

# points: list of {x y}; logx draws a decade axis
proc plot::chart {png title xlabel ylabel points {logx 0} {second {}}} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom

    set xs {}
    set ys {}
    foreach point $points {
        lassign $point x y
        lappend xs [expr {$logx ? log10($x) : $x}]
        lappend ys $y
    }
    if {$logx} {
        set xlow [expr {floor([tcl::mathfunc::min {*}$xs])}]
        set xhigh [expr {ceil([tcl::mathfunc::max {*}$xs])}]
        set xstep 1.0
    } else {
        lassign [range $xs] xlow xhigh xstep
    }
    set xs2 {}
    set ys2 {}
    foreach point $second {
        lassign $point x y
        lappend xs2 $x
        lappend ys2 $y
    }
    lassign [range [concat $ys $ys2]] ylow yhigh ystep

    set plotw [expr {$width - $left - $right}]
    set ploth [expr {$height - $top - $bottom}]
    set tox [list apply {{x low high left plotw} {
        expr {$left + ($x - $low) / ($high - $low) * $plotw}}} ]
    set toy [list apply {{y low high top ploth} {
        expr {$top + ($high - $y) / ($high - $low) * $ploth}}} ]

    set draw {}
    lappend draw "font DejaVu-Sans" "font-size 12" "stroke-width 1"

    # grid and tick labels
    lappend draw "stroke #d0d0d0" "fill none"
    for {set x $xlow} {$x <= $xhigh + $xstep / 2} {set x [expr {$x + $xstep}]} {
        set px [{*}$tox $x $xlow $xhigh $left $plotw]
        lappend draw [format "line %.1f %d %.1f %d" $px $top $px [expr {$top + $ploth}]]
        if {$logx} {
            set text [decade [expr {round($x)}]]
        } else {
            set text [label $x $xstep]
        }
        lappend draw "stroke none" "fill black" \
            [format "text %.1f %d '%s'" [expr {$px - 4 * [string length $text]}] \
                 [expr {$top + $ploth + 16}] $text] "stroke #d0d0d0" "fill none"
    }
    for {set y $ylow} {$y <= $yhigh + $ystep / 2} {set y [expr {$y + $ystep}]} {
        set py [{*}$toy $y $ylow $yhigh $top $ploth]
        lappend draw [format "line %d %.1f %d %.1f" $left $py [expr {$left + $plotw}] $py]
        set text [label $y $ystep]
        lappend draw "stroke none" "fill black" \
            [format "text %d %.1f '%s'" [expr {$left - 8 - 7 * [string length $text]}] \
                 [expr {$py + 4}] $text] "stroke #d0d0d0" "fill none"
    }

    # frame, curve and titles
    lappend draw "stroke black" "fill none" \
        "rectangle $left $top [expr {$left + $plotw}] [expr {$top + $ploth}]"
    set polyline {}
    foreach x $xs y $ys {
        lappend polyline [format "%.1f,%.1f" [{*}$tox $x $xlow $xhigh $left $plotw] \
                              [{*}$toy $y $ylow $yhigh $top $ploth]]
    }
    lappend draw "stroke #1f5fbf" "stroke-width 2" "polyline [join $polyline { }]"
    if {[llength $second]} {
        set polyline {}
        foreach x $xs2 y $ys2 {
            lappend polyline [format "%.1f,%.1f" [{*}$tox $x $xlow $xhigh $left $plotw] \
                                  [{*}$toy $y $ylow $yhigh $top $ploth]]
        }
        lappend draw "stroke #bf3f1f" "polyline [join $polyline { }]"
    }
    lappend draw "stroke none" "fill black" "font-size 13" \
        "text $left 22 '$title'" \
        [format "text %d %d '%s'" [expr {$left + $plotw / 2 - 3 * [string length $xlabel]}] \
             [expr {$height - 12}] $xlabel] \
        "translate 16 [expr {$top + $ploth / 2 + 3 * [string length $ylabel]}] rotate -90" \
        "text 0 0 '$ylabel'"

    # ImageMagick's policy here refuses a draw file, so the primitives go on
    # the command line, with its percent escapes doubled
    exec magick -size ${width}x${height} xc:white \
        -draw [string map {% %%} [join $draw \n]] $png
}

#------------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------------

proc plot::main {kind png title data args} {
    switch -- $kind {
        transfer {
            # "point FIELD mT OUTPUT V" lines of the model bench
            chart $png $title "Field (mT)" "Output (V)" [rows $data {1 3}]
        }
        inl {
            # deviation from the line through the end points, in % of the
            # 40 mT full scale
            set deviations [model::deviations [rows $data {1 3}]]
            chart $png $title "Field (mT)" "Deviation (% FS)" $deviations
        }
        noise {
            # wrdata of the output noise and of the field gain, one file each
            set gains [rows [lindex $args 0] {0 1}]
            set points {}
            foreach row [rows $data {0 1}] {
                lassign $row frequency density
                lappend points [list $frequency \
                    [expr {1e6 * $density / [interpolate $gains $frequency]}]]
            }
            chart $png $title "Frequency (Hz)" "Noise (uT/rtHz)" $points 1
        }
        state_change {
            # time (s) and differential core output (V), in a window (us)
            lassign $args from to
            set points {}
            foreach row [rows $data {0 1}] {
                lassign $row time value
                set time [expr {1e6 * $time}]
                if {$time < $from || $time > $to} continue
                lappend points [list $time [expr {1e3 * $value}]]
            }
            chart $png $title "Time (us)" "Core output (mV)" $points
        }
        drift {
            # "CODE TEMP DRIFT" lines of tools/loop_curves.tcl, code 0 in
            # blue and code 4 in red
            set series [dict create 0 {} 4 {}]
            foreach row [rows $data {0 1 2}] {
                lassign $row code temp drift
                dict lappend series [expr {int($code)}] [list $temp $drift]
            }
            chart $png $title "Temperature (C)" "Drift against 27 C (%)" \
                [dict get $series 0] 0 [dict get $series 4]
        }
        default { error "unknown plot $kind" }
    }
}

# linear interpolation in rows sorted by x
proc plot::interpolate {rows x} {
    set previous {}
    foreach row $rows {
        lassign $row rx ry
        if {$rx >= $x} {
            if {![llength $previous]} { return $ry }
            lassign $previous px py
            return [expr {$py + ($ry - $py) * ($x - $px) / ($rx - $px)}]
        }
        set previous $row
    }
    return [lindex $rows end 1]
}

if {[info script] eq $argv0} {
    plot::main {*}$argv
}
