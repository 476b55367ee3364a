#==============================================================================
# ccia.tcl    Layout of the core ccia in Magic
#==============================================================================

#------------------------------------------------------------------------------
# Device sizes
#------------------------------------------------------------------------------

# Model, total width, length and fingers as in the schematic (um), or the
# number of resistors side by side. The input pair is drawn as two halves
# of each device in a cross-quad.
set sizes {
    M1    {pfet_01v8_lvt  480    0.5   96}
    M2    {pfet_01v8_lvt  480    0.5   96}
    MDUM  {pfet_01v8_lvt   10    0.5    2}
    MT    {pfet_01v8_lvt   64    1     16}
    MTS   {pfet_01v8_lvt   32    1      8}
    MB1   {pfet_01v8_lvt    8    1      2}
    MB2   {pfet_01v8_lvt   16    1      4}
    MB4   {pfet_01v8_lvt    8    1      2}
    MB7   {pfet_01v8_lvt   16    1      2}
    MB3   {nfet_01v8       16    1      2}
    MB5   {nfet_01v8        2    2      1}
    MB6   {nfet_01v8        8    1      1}
    MS1   {nfet_01v8       56    1      7}
    MS2   {nfet_01v8       56    1      7}
    MC1   {nfet_01v8        8    1      1}
    MC2   {nfet_01v8        8    1      1}
    MPC1  {pfet_01v8_lvt   16    1      2}
    MPC2  {pfet_01v8_lvt   16    1      2}
    ML1   {pfet_01v8_lvt    8    1      2}
    ML2   {pfet_01v8_lvt    8    1      2}
    MO1   {pfet_01v8_lvt   20    1      5}
    MO3   {pfet_01v8_lvt   20    1      5}
    MO2   {nfet_01v8       10    1      2}
    MO4   {nfet_01v8       10    1      2}
    MF1   {pfet_01v8_lvt    8    1      2}
    MF2   {pfet_01v8_lvt    8    1      2}
    MF3   {pfet_01v8_lvt   20    1      4}
    MF4   {pfet_01v8_lvt   20    1      4}
    MF5   {pfet_01v8_lvt   20    1      4}
    MF6   {pfet_01v8_lvt   20    1      4}
    MF7   {nfet_01v8_lvt   32    2      8}
    MF8   {nfet_01v8_lvt   32    2      8}
    MF9   {pfet_01v8_lvt    8    1      2}
    SWN   {nfet_01v8        0.42 0.15   1}
    SWP   {pfet_01v8        0.42 0.15   1}
    CHN   {nfet_01v8        2    0.15   1}
    CHP   {pfet_01v8        4    0.15   1}
    PSR   {pfet_01v8        0.42 1      1}
    RS    {res_high_po_0p35 0.35 20.55  7}
    RB3   {res_high_po_0p35 0.35 20.55  2}
    RB5   {res_high_po_0p35 0.35 20.55  1}
    RB6   {res_high_po_0p35 0.35 20.55  1}
    RB7   {res_high_po_0p35 0.35 31.3   1}
    RZ    {res_high_po_0p35 0.35 4.4    1}
    CC    {cap_mim_m3_1    23.5  23.5   1}
    UNIT  {cap_mim_m3_1     5     5     1}
}

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------

set pitch_x       8.2
set pitch_y       8.2
set plate_half    2.7
set array_cols    20
set rows_per_side 10
set track_pitch   0.7
set riser_pitch   1.1
set device_gap    1.5
set outer_gap     5.0

# Rows of the vga side above and below the centre row, counted from it.
# Twenty columns by ten rows a side give the 200 input units. The two sets
# have equal sums, so both sides share their centroid, and the rows next to
# the centre row are one of each side for the feedback links.
set rows_a_above {1 4 6 7 9}
set rows_a_below {2 3 5 8 9}

# Cells of an earlier run would be loaded and drawn over, so start empty
set build_dir [file normalize [lindex $argv end]]
file delete -force $build_dir/cells
file mkdir $build_dir/cells
cd $build_dir/cells

#------------------------------------------------------------------------------
# Drawing helpers
#------------------------------------------------------------------------------

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# via1 with both metals extended along y, so fingers 0.44 um apart can
# each take one
proc via1 {x y {along y}} {
    centred via1 $x $y 0.26 0.26
    if {$along eq "y"} {
        centred metal1 $x $y 0.26 0.36
    } else {
        centred metal1 $x $y 0.36 0.26
    }
    centred metal2 $x $y 0.26 0.36
}

proc via2 {x y} {
    centred via2   $x $y 0.28 0.28
    centred metal2 $x $y 0.28 0.38
    centred metal3 $x $y 0.38 0.33
}

proc via3 {x y} {
    centred via3   $x $y 0.32 0.32
    centred metal4 $x $y 0.33 0.33
    centred metal3 $x $y 0.42 0.32
}

proc hline {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [u $x] [u $y]
}

#------------------------------------------------------------------------------
# Generated cells and their terminals
#------------------------------------------------------------------------------

# Rectangles of a generated cell by layer, in um, read back from its .mag
proc cell_rects {cell} {
    load $cell
    save $cell
    set rects [dict create]
    set layer ""
    set in [open $cell.mag]
    foreach line [split [read $in] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $in
    return $rects
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer in {checkpaint labels properties}} { continue }
        foreach r $list {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

proc centre_x {r} { return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}] }
proc centre_y {r} { return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}] }

# Body contact on the top side of the guard ring, at its left end, where
# it stays clear of the gate stub
proc guard_top {rects} {
    set best {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {![dict exists $rects $layer]} { continue }
        foreach r [dict get $rects $layer] {
            if {$best eq "" || [lindex $r 1] > [lindex $best 1]} { set best $r }
        }
    }
    set y [centre_y $best]
    set x [lindex $best 0]
    foreach r [dict get $rects metal1] {
        if {[lindex $r 1] < $y && [lindex $r 3] > $y} { set x [expr {min($x, [lindex $r 0])}] }
    }
    return [list [expr {$x + 0.18}] $y]
}

proc generate {device args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
}

# A device is a dict: cell, bbox, and terminals {x y side kind net}, where
# side "up" goes to the channel above the row and "down" to the one below
proc mos {key netmap {fingers 0}} {
    lassign [dict get $::sizes $key] model width length nf
    if {$fingers} {
        set width [expr {$width * $fingers / $nf}]
        set nf $fingers
    }
    set finger_w [expr {$width / double($nf)}]
    set cell [generate $model w $finger_w l $length nf $nf topc 1 botc 0 \
        viagt 100 viagb 0 viagl 0 viagr 0]
    set rects [cell_rects $cell]
    set terms {}

    set diffc [expr {[string match n* $model] ? "ndiffc" : "pdiffc"}]
    set columns [lsort -real -index 0 [dict get $rects $diffc]]
    set index 0
    foreach r $columns {
        set net [dict get $netmap [expr {$index % 2 ? "d" : "s"}]]
        lappend terms [list [centre_x $r] [expr {[lindex $r 1] + 0.12}] down mos $net]
        incr index
    }

    set gates [lsort -real -index 0 [dict get $rects polycont]]
    set gy [centre_y [lindex $gates 0]]
    set gx1 [expr {[lindex $gates 0 0] - 0.06}]
    set gx2 [expr {[lindex $gates end 2] + 0.06}]
    lappend terms [list [centre_x [lindex $gates 0]] $gy up gate [dict get $netmap g] $gx1 $gx2]

    lassign [guard_top $rects] bx by
    lappend terms [list $bx $by up body [dict get $netmap b]]
    return [dict create cell $cell bbox [bounds $rects] terms $terms]
}

proc resistor {key top bottom} {
    lassign [dict get $::sizes $key] model width length nx
    set cell [generate $model l $length nx $nx viagt 100]
    set rects [cell_rects $cell]
    set terms {}
    foreach r [dict get $rects xpolycontact] {
        if {[centre_y $r] > 0} {
            lappend terms [list [centre_x $r] [centre_y $r] up res $top]
        } else {
            lappend terms [list [centre_x $r] [centre_y $r] down res $bottom]
        }
    }
    lassign [guard_top $rects] bx by
    lappend terms [list $bx $by up body vss]
    return [dict create cell $cell bbox [bounds $rects] terms $terms]
}

proc miller {top bottom} {
    lassign [dict get $::sizes CC] model width length
    set cell [generate $model w $width l $length]
    set rects [cell_rects $cell]
    set capm [lindex [dict get $rects mimcap] 0]
    set x [expr {[lindex $capm 0] + 2.0}]
    set terms [list [list $x 0 up mim_top $top] [list $x 0 down mim_bottom $bottom]]
    return [dict create cell $cell bbox [bounds $rects] terms $terms]
}

#------------------------------------------------------------------------------
# Top cell
#------------------------------------------------------------------------------

drc off
snap internal
load ccia -force
box values 0 0 0 0

#------------------------------------------------------------------------------
# MIM array
#------------------------------------------------------------------------------

# The unit keeps the generator's plates and loses its bottom-plate tab, so
# the top-plate strap can run along a row. The dummy keeps the tab and
# shorts it to its top plate.
lassign [dict get $sizes UNIT] model width length
set unit_gen [generate $model w $width l $length]
set unit_rects [cell_rects $unit_gen]
set capm [lindex [dict get $unit_rects mimcap] 0]
set unit_offset [expr {-[centre_x $capm]}]

load $unit_gen
flatten mim_unit
load mim_unit
box values [u 1.97] [u -3] [u 3.5] [u 3]
erase metal3
erase metal4
erase via3
load $unit_gen
flatten mim_dummy
load mim_dummy
rect metal4 1.5 -0.5 2.98 0.5
load ccia

set centre_row [expr {$rows_per_side + 1}]
set last_row [expr {2 * $rows_per_side + 2}]
set last_col [expr {$array_cols + 1}]
set array_x0 0.0
set array_y0 [expr {$last_row * $pitch_y}]

proc unit_x {col} { return [expr {$::array_x0 + $col * $::pitch_x}] }
proc unit_y {row} { return [expr {$::array_y0 - $row * $::pitch_y}] }
proc put_unit {cell col row} {
    place $cell [expr {[unit_x $col] + $::unit_offset}] [unit_y $row]
}

# side of each row: a (vga, sense_p) or b (vgb, sense_n)
set row_side [dict create]
for {set k 1} {$k <= $rows_per_side} {incr k} {
    dict set row_side [expr {$centre_row - $k}] [expr {$k in $rows_a_above ? "a" : "b"}]
    dict set row_side [expr {$centre_row + $k}] [expr {$k in $rows_a_below ? "a" : "b"}]
}

set x_sense_p [expr {$array_x0 - 4.2}]
set x_vga     [expr {$x_sense_p - 1.2}]
set x_sense_n [expr {[unit_x $last_col] + 5.0}]
set x_vgb     [expr {$x_sense_n + 1.2}]
set x_brb     [expr {$x_vga - $outer_gap}]
set x_core_p  [expr {$x_vga - 2 * $outer_gap}]
set x_bra     [expr {$x_vgb + $outer_gap}]
set x_core_n  [expr {$x_vgb + 2 * $outer_gap}]
set x_brb_bottom [expr {$x_vga - 3 * $outer_gap}]
set x_bra_bottom [expr {$x_vgb + 3 * $outer_gap}]

# dummy ring
for {set col 0} {$col <= $last_col} {incr col} {
    foreach row [list 0 $last_row] {
        put_unit mim_dummy $col $row
        if {$col < $last_col} {
            rect metal3 [expr {[unit_x $col] + 4.0}] [expr {[unit_y $row] - $plate_half}] \
                [expr {[unit_x [expr {$col + 1}]] - $plate_half + 0.1}] [expr {[unit_y $row] + $plate_half}]
        }
    }
}
for {set row 1} {$row < $last_row} {incr row} {
    foreach col [list 0 $last_col] {
        put_unit mim_dummy $col $row
        via2 [expr {[unit_x $col] + 3.1}] [unit_y $row]
    }
}
foreach col [list 0 $last_col] {
    via2 [expr {[unit_x $col] + 3.1}] [unit_y 0]
    via2 [expr {[unit_x $col] + 3.1}] [unit_y $last_row]
    vline metal2 [expr {[unit_x $col] + 3.1}] [unit_y $last_row] [unit_y 0] 0.28
}

# input capacitor rows: plates joined above and below the strap
set escape_top 0
set escape_bottom 1e9
foreach {side x_sense x_vg end_col} [list a $x_sense_p $x_vga 1 b $x_sense_n $x_vgb $array_cols] {
    dict for {row row_net} $row_side {
        if {$row_net ne $side} { continue }
        set y [unit_y $row]
        for {set col 1} {$col <= $array_cols} {incr col} {
            put_unit mim_unit $col $row
            if {$col < $array_cols} {
                set x1 [expr {[unit_x $col] + $plate_half - 0.1}]
                set x2 [expr {[unit_x [expr {$col + 1}]] - $plate_half + 0.1}]
                rect metal3 $x1 [expr {$y + 1.5}] $x2 [expr {$y + $plate_half}]
                rect metal3 $x1 [expr {$y - $plate_half}] $x2 [expr {$y - 1.5}]
            }
        }
        hline metal4 [unit_x 1] [unit_x $array_cols] $y 0.8

        # escape through the gap away from the centre row
        set dir [expr {$row < $centre_row ? 1 : -1}]
        set gap_y [expr {$y + $dir * $pitch_y / 2.0}]
        set x_end [unit_x $end_col]
        set jog [expr {$side eq "a" ? -1.2 : 1.2}]
        vline metal3 [expr {$x_end + $jog}] $y $gap_y 0.6
        vline metal4 [expr {$x_end + $jog}] $y $gap_y 0.6
        hline metal3 [expr {$x_end + $jog}] $x_sense $gap_y 0.4
        hline metal4 [expr {$x_end + $jog}] $x_vg $gap_y 0.5
        set escape_top [expr {max($escape_top, $gap_y)}]
        set escape_bottom [expr {min($escape_bottom, $gap_y)}]
    }
}
vline metal3 $x_sense_p [expr {$escape_bottom - 0.25}] [expr {$escape_top + 0.25}] 0.5
vline metal3 $x_sense_n [expr {$escape_bottom - 0.25}] [expr {$escape_top + 0.25}] 0.5
set array_top_vg [expr {$escape_top + 0.25}]

# centre row: feedback units in the middle, bridge units beside them
set y [unit_y $centre_row]
set col_cf_b [expr {$array_cols / 2}]
set col_cf_a [expr {$col_cf_b + 1}]
set col_br_b [expr {$col_cf_b - 1}]
set col_br_a [expr {$col_cf_a + 1}]
for {set col 1} {$col <= $array_cols} {incr col} {
    if {$col in [list $col_cf_a $col_cf_b $col_br_a $col_br_b]} {
        put_unit mim_unit $col $centre_row
    } else {
        put_unit mim_dummy $col $centre_row
    }
}
for {set col 0} {$col < $last_col} {incr col} {
    if {$col >= $col_br_b - 1 && $col <= $col_br_a} { continue }
    set x1 [expr {[unit_x $col] + $plate_half - 0.1}]
    set x2 [expr {[unit_x [expr {$col + 1}]] - $plate_half + 0.1}]
    rect metal3 $x1 [expr {$y - $plate_half}] $x2 [expr {$y + $plate_half}]
}
set gap_up   [expr {$y + $pitch_y / 2.0}]
set gap_down [expr {$y - $pitch_y / 2.0}]

# feedback top plates join the neighbouring row of their own side
vline metal4 [unit_x $col_cf_a] $y [unit_y [expr {$centre_row - 1}]] 0.8
vline metal4 [unit_x $col_cf_b] $y [unit_y [expr {$centre_row + 1}]] 0.8

# Feedback bottom plates and bridge top plates leave on metal1, which keeps
# the outputs far from the virtual-ground metal and passes under the buses.
proc stack_down {x y} {
    via2 $x $y
    via1 $x $y x
    centred metal3 $x $y 0.56 0.46
}
set x [expr {[unit_x $col_cf_a] + 1.5}]
vline metal3 $x [expr {$y - 2.0}] $gap_down 0.6
stack_down $x $gap_down
hline metal1 $x $x_core_n $gap_down 0.4
set x [expr {[unit_x $col_cf_b] - 1.5}]
vline metal3 $x [expr {$y + 2.0}] $gap_up 0.6
stack_down $x $gap_up
hline metal1 $x $x_core_p $gap_up 0.4

# Bridge units: top and bottom plates meet the gap's middle, where only a
# via stack clears the MiM spacing, and leave on two metal1 tracks
proc jog_out {x gap line x_end} {
    stack_down $x $gap
    vline metal1 $x $gap $line 0.4
    hline metal1 $x $x_end $line 0.4
}
set bridge_top_a    [expr {$gap_up + 0.6}]
set bridge_bottom_a [expr {$gap_up - 0.6}]
set bridge_top_b    [expr {$gap_down - 0.6}]
set bridge_bottom_b [expr {$gap_down + 0.6}]
set x [expr {[unit_x $col_br_a] + 1.0}]
vline metal4 $x $y $gap_up 0.6
via3 $x $gap_up
jog_out $x $gap_up $bridge_top_a $x_bra
set x [expr {[unit_x $col_br_a] - 1.5}]
vline metal3 $x [expr {$y + 2.0}] $gap_up 0.6
jog_out $x $gap_up $bridge_bottom_a $x_bra_bottom
set x [expr {[unit_x $col_br_b] - 1.0}]
vline metal4 $x $y $gap_down 0.6
via3 $x $gap_down
jog_out $x $gap_down $bridge_top_b $x_brb
set x [expr {[unit_x $col_br_b] + 1.5}]
vline metal3 $x [expr {$y - 2.0}] $gap_down 0.6
jog_out $x $gap_down $bridge_bottom_b $x_brb_bottom

# outer risers start at the centre row
set riser_top [dict create vga $array_top_vg vgb $array_top_vg \
    core_n $gap_down core_p $gap_up bra $bridge_top_a brb $bridge_top_b \
    bra_bottom $bridge_bottom_a brb_bottom $bridge_bottom_b]
foreach {x y} [list $x_core_n $gap_down $x_core_p $gap_up $x_bra $bridge_top_a \
        $x_brb $bridge_top_b $x_bra_bottom $bridge_bottom_a $x_brb_bottom $bridge_bottom_b] {
    stack_down $x $y
    via3 $x $y
}

# Dummy ring to vss: stubs from the bottom row into the first channel
set array_bottom [expr {[unit_y $last_row] - $plate_half}]
set array_stubs {}
foreach col [list 2 [expr {$last_col - 2}]] {
    set x [expr {[unit_x $col] + 3.4}]
    vline metal3 $x [expr {$array_bottom + 0.5}] [expr {$array_bottom - 0.6}] 0.5
    lappend array_stubs [list $x [expr {$array_bottom - 0.4}] down array vss]
}

#------------------------------------------------------------------------------
# Device rows
#------------------------------------------------------------------------------

proc tg {key a b en en_b} {
    set n [string map {P N} $key]
    set p [string map {N P} $key]
    return [list [mos $n [list s $a d $b g $en b vss]] \
                 [mos $p [list s $a d $b g $en_b b vdd]]]
}

set dummy [list s vdd d vdd g vdd b vdd]
set device_rows [list \
    [concat \
        [list [mos MDUM $dummy] \
              [mos M1 {s tail d foldp g vga b vdd} 48] \
              [mos M2 {s tail d foldn g vgb b vdd} 48] \
              [mos MDUM $dummy] \
              [mos PSR {s pra d vga g pra b pra}]] \
        [tg SWN vga vcm reset reset_b] \
        [tg SWN bra vga bridge1 bridge1_b] \
        [tg SWN bra vcm bridge2 bridge2_b]] \
    [concat \
        [list [mos MDUM $dummy] \
              [mos M2 {s tail d foldn g vgb b vdd} 48] \
              [mos M1 {s tail d foldp g vga b vdd} 48] \
              [mos MDUM $dummy] \
              [mos PSR {s prb d vgb g prb b prb}]] \
        [tg SWN vgb vcm reset reset_b] \
        [tg SWN brb vgb bridge1 bridge1_b] \
        [tg SWN brb vcm bridge2 bridge2_b]] \
    [list \
        [mos MT  {s vdd d tail g ibias b vdd}] \
        [mos MTS {s vdd d tail g cmp b vdd}] \
        [mos MS1 {s sink_p d foldp g vbn b vss}] \
        [mos MC1 {s foldp d gatep g vbnc b vss}] \
        [mos MB3 {s sink_reference d vbn g vbn b vss}] \
        [mos MB5 {s cascode_n_reference d vbnc g vbnc b vss}] \
        [mos MB6 {s sink_replica d vbpc g vbn b vss}] \
        [mos MC2 {s foldn d gaten g vbnc b vss}] \
        [mos MS2 {s sink_n d foldn g vbn b vss}]] \
    [list \
        [resistor RS sink_p vss] \
        [resistor RB3 sink_reference vss] \
        [resistor RB5 cascode_n_reference vss] \
        [resistor RB6 sink_replica vss] \
        [resistor RB7 cascode_p_reference vdd] \
        [resistor RZ miller_p gatep] \
        [resistor RZ miller_n gaten] \
        [resistor RS sink_n vss] \
        [miller miller_p core_p] [miller miller_p core_p] \
        [miller miller_p core_p] [miller miller_p core_p]] \
    [list \
        [mos MO1  {s vdd d core_p g ibias b vdd}] \
        [mos MB1  {s vdd d ibias g ibias b vdd}] \
        [mos MB2  {s vdd d vbn g ibias b vdd}] \
        [mos MB4  {s vdd d vbnc g ibias b vdd}] \
        [mos MF1  {s vdd d cmfb_a g ibias b vdd}] \
        [mos MB7  {s cascode_p_reference d vbpc g vbpc b vdd}] \
        [mos MF9  {s vdd d cmp g cmp b vdd}] \
        [mos ML1  {s vdd d loadp g cmp b vdd}] \
        [mos MPC1 {s loadp d gatep g vbpc b vdd}] \
        [mos MPC2 {s loadn d gaten g vbpc b vdd}] \
        [mos ML2  {s vdd d loadn g cmp b vdd}] \
        [mos MF2  {s vdd d cmfb_b g ibias b vdd}] \
        [mos MO3  {s vdd d core_n g ibias b vdd}]] \
    [list \
        [mos MO2 {s vss d core_p g gatep b vss}] \
        [mos MF3 {s cmfb_a d vss g core_p b cmfb_a}] \
        [mos MF4 {s cmfb_a d cmy g vcm b cmfb_a}] \
        [mos MF7 {s vss d cmy g cmy b vss}] \
        [mos MF8 {s vss d cmp g cmy b vss}] \
        [mos MF6 {s cmfb_b d cmy g vcm b cmfb_b}] \
        [mos MF5 {s cmfb_b d vss g core_n b cmfb_b}] \
        [mos MO4 {s vss d core_n g gaten b vss}]] \
    [concat \
        [list [mos PSR {s pra d core_n g pra b pra}]] \
        [tg SWN core_n bra_bottom bridge1 bridge1_b] \
        [tg SWN bra_bottom vcm bridge2 bridge2_b] \
        [tg SWN core_p core_n reset reset_b] \
        [tg CHN core_p outp chop_s chop_s_b] \
        [tg CHN core_n outn chop_s chop_s_b] \
        [tg CHN core_p outn chop_x chop_x_b] \
        [tg CHN core_n outp chop_x chop_x_b] \
        [tg SWN brb_bottom vcm bridge2 bridge2_b] \
        [tg SWN core_p brb_bottom bridge1 bridge1_b] \
        [list [mos PSR {s prb d core_p g prb b prb}]]] \
    [list [miller miller_n core_n] [miller miller_n core_n] \
          [miller miller_n core_n] [miller miller_n core_n]]]

load ccia

#------------------------------------------------------------------------------
# Channels and risers
#------------------------------------------------------------------------------

# Track order in a channel, top to bottom. Virtual grounds and outputs
# never share a channel, because their rows are far apart.
set rank {vga vgb tail pra prb vcm bra brb bra_bottom brb_bottom vss vdd}

proc net_order {nets} {
    set ordered {}
    foreach net $::rank { if {$net in $nets} { lappend ordered $net } }
    foreach net [lsort $nets] { if {$net ni $ordered} { lappend ordered $net } }
    return $ordered
}

set row_count [llength $device_rows]
set channel_nets {}
for {set c 0} {$c <= $row_count} {incr c} {
    set upper {}
    set lower {}
    if {$c == 0} {
        foreach t $array_stubs { lappend upper [lindex $t 4] }
    } else {
        foreach device [lindex $device_rows [expr {$c - 1}]] {
            foreach t [dict get $device terms] {
                if {[lindex $t 2] eq "down"} { lappend upper [lindex $t 4] }
            }
        }
    }
    if {$c < $row_count} {
        foreach device [lindex $device_rows $c] {
            foreach t [dict get $device terms] {
                if {[lindex $t 2] eq "up"} { lappend lower [lindex $t 4] }
            }
        }
    }
    lappend channel_nets [list [net_order [lsort -unique $upper]] [net_order [lsort -unique $lower]]]
}

# risers: every net on more than one track, and the array's nets
set track_count [dict create]
foreach channel $channel_nets {
    foreach net [concat {*}$channel] { dict incr track_count $net }
}
set riser_x [dict create vga $x_vga vgb $x_vgb core_p $x_core_p core_n $x_core_n \
    bra $x_bra brb $x_brb bra_bottom $x_bra_bottom brb_bottom $x_brb_bottom]
set left_nets  {vss ibias vcm reset reset_b bridge2 bridge2_b foldp sink_p tail vbn vbnc}
set right_nets {vdd pra prb bridge1 bridge1_b foldn sink_n vbpc gatep gaten miller_p miller_n}
set left 0
set right 0
dict for {net count} $track_count {
    if {[dict exists $riser_x $net] || $count < 2} { continue }
    if {$net in $left_nets || ($net ni $right_nets && $left <= $right)} {
        incr left
        dict set riser_x $net [expr {$x_vga + $left * $riser_pitch}]
    } else {
        incr right
        dict set riser_x $net [expr {$x_vgb - $right * $riser_pitch}]
    }
}
set rows_x0 [expr {$x_vga + ($left + 1) * $riser_pitch + 0.5}]
set rows_x1 [expr {$x_vgb - ($right + 1) * $riser_pitch - 0.5}]

#------------------------------------------------------------------------------
# Placement and wiring
#------------------------------------------------------------------------------

proc draw_terminal {t x0 y0} {
    lassign $t x y side kind net gx1 gx2
    set x [expr {$x + $x0}]
    set y [expr {$y + $y0}]
    switch $kind {
        mos - res { via1 $x $y y }
        gate {
            hline metal1 [expr {$gx1 + $x0}] [expr {$gx2 + $x0}] $y 0.26
            via1 $x $y x
        }
        body { via1 $x $y x }
        array { via2 $x $y }
        mim_top {
            set y [expr {$::plate_top + $y0 + 1.7}]
            vline metal4 $x [expr {$::capm_top + $y0 - 1.0}] $y 0.6
            via3 $x $y
            via2 $x $y
            centred metal3 $x $y 0.56 0.46
        }
        mim_bottom {
            set y [expr {$::plate_bottom + $y0 - 0.35}]
            vline metal3 $x [expr {$::plate_bottom + $y0 + 0.5}] \
                [expr {$::plate_bottom + $y0 - 0.6}] 0.6
            via2 $x $y
        }
    }
    return [list $x $y $side $net]
}

set miller_rects [cell_rects [dict get [lindex $device_rows end 0] cell]]
lassign [bounds $miller_rects] - plate_bottom - plate_top
set capm_top [lindex [dict get $miller_rects mimcap] 0 3]
load ccia

proc is_cap_row {row} {
    foreach device $row {
        if {[string match *mim* [dict get $device cell]]} { return 1 }
    }
    return 0
}

set tracks {}
set y_cursor [expr {$array_bottom - 1.6}]
set placed_stubs [lmap t $array_stubs { draw_terminal $t 0 0 }]
for {set c 0} {$c <= $row_count} {incr c} {
    lassign [lindex $channel_nets $c] upper lower
    set channel_tracks [dict create]
    set y $y_cursor
    foreach net $upper {
        set y [expr {$y - $track_pitch}]
        dict set channel_tracks down,$net $y
    }
    foreach net $lower {
        set y [expr {$y - $track_pitch}]
        dict set channel_tracks up,$net $y
    }
    set stubs $placed_stubs
    set placed_stubs {}

    if {$c < $row_count} {
        set row [lindex $device_rows $c]
        set margin [expr {[is_cap_row $row] ? 3.2 : 1.2}]
        set row_top [expr {$y - $margin}]
        set x $rows_x0
        set row_bottom $row_top
        foreach device $row {
            lassign [dict get $device bbox] bx1 by1 bx2 by2
            set x0 [expr {$x - $bx1}]
            set y0 [expr {$row_top - $by2}]
            place [dict get $device cell] $x0 $y0
            foreach t [dict get $device terms] {
                set s [draw_terminal $t $x0 $y0]
                if {[lindex $s 2] eq "up"} {
                    lappend stubs $s
                } else {
                    lappend placed_stubs $s
                }
            }
            set x [expr {$x0 + $bx2 + $device_gap}]
            set row_bottom [expr {min($row_bottom, $y0 + $by1)}]
        }
        if {$x - $device_gap > $rows_x1} { error "row $c runs into the risers" }
        set y_cursor [expr {$row_bottom - ([is_cap_row $row] ? 2.2 : 1.2)}]
    }

    # stubs and tracks of this channel
    set spans [dict create]
    foreach s $stubs {
        lassign $s sx sy side net
        set ty [dict get $channel_tracks $side,$net]
        vline metal2 $sx $sy $ty 0.28
        via2 $sx $ty
        dict lappend spans $side,$net $sx
    }
    dict for {key xs} $spans {
        set net [lindex [split $key ,] 1]
        set ty [dict get $channel_tracks $key]
        if {[dict exists $riser_x $net]} {
            set rx [dict get $riser_x $net]
            lappend xs $rx
            via3 $rx $ty
        }
        hline metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $ty 0.4
        lappend tracks [list $net $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}

# risers
dict for {net rx} $riser_x {
    set ys [lmap t $tracks { if {[lindex $t 0] ne $net} continue; lindex $t 1 }]
    if {[dict exists $riser_top $net]} { lappend ys [dict get $riser_top $net] }
    vline metal4 $rx [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.6
}

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

set ports {sense_p sense_n outp outn chop_s chop_s_b chop_x chop_x_b reset reset_b
           bridge1 bridge1_b bridge2 bridge2_b ibias vcm vdd vss}
set index 0
foreach net $ports {
    incr index
    if {$net eq "sense_p" || $net eq "sense_n"} {
        set x [expr {$net eq "sense_p" ? $x_sense_p : $x_sense_n}]
        set y [unit_y $centre_row]
        set layer metal3
    } elseif {[dict exists $riser_x $net]} {
        set x [dict get $riser_x $net]
        set y [lindex [lsearch -inline -index 0 $tracks $net] 1]
        set layer metal4
    } else {
        set track [lsearch -inline -index 0 $tracks $net]
        set x [lindex $track 2]
        set y [lindex $track 1]
        set layer metal3
    }
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

select top cell
puts "ccia: [box width] x [box height] internal units"
save ccia
gds write $build_dir/ccia.gds
quit -noprompt
