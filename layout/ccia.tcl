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

source [file join [file dirname [file normalize [info script]]] draw.tcl]

#------------------------------------------------------------------------------
# MIM array
#------------------------------------------------------------------------------

set build_dir [open_top ccia $argv]
array_frame ccia UNIT

# side of each row: a (vga, sense_p) or b (vgb, sense_n)
set row_side [row_sides $rows_a_above $rows_a_below a b]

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

dummy_ring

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

set array_bottom [expr {[unit_y $last_row] - $plate_half}]
set array_stubs [ring_stubs]

#------------------------------------------------------------------------------
# Device rows
#------------------------------------------------------------------------------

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
        [mim CC miller_p core_p] [mim CC miller_p core_p] \
        [mim CC miller_p core_p] [mim CC miller_p core_p]] \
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
    [list [mim CC miller_n core_n] [mim CC miller_n core_n] \
          [mim CC miller_n core_n] [mim CC miller_n core_n]]]

load ccia

#------------------------------------------------------------------------------
# Channels and risers
#------------------------------------------------------------------------------

# Track order in a channel, top to bottom. Virtual grounds and outputs
# never share a channel, because their rows are far apart.
set rank {vga vgb tail pra prb vcm bra brb bra_bottom brb_bottom vss vdd}

set riser_x [dict create vga $x_vga vgb $x_vgb core_p $x_core_p core_n $x_core_n \
    bra $x_bra brb $x_brb bra_bottom $x_bra_bottom brb_bottom $x_brb_bottom]
set left_nets  {vss ibias vcm reset reset_b bridge2 bridge2_b foldp sink_p tail vbn vbnc}
set right_nets {vdd pra prb bridge1 bridge1_b foldn sink_n vbpc gatep gaten miller_p miller_n}
set channels [channel_nets $device_rows $array_stubs]
lassign [assign_risers $channels $riser_x $x_vga $x_vgb $left_nets $right_nets] \
    riser_x rows_x0 rows_x1

#------------------------------------------------------------------------------
# Placement and wiring
#------------------------------------------------------------------------------

set tracks [draw_rows $device_rows $channels $array_stubs [expr {$array_bottom - 1.6}] \
    $riser_x $rows_x0 $rows_x1]
draw_risers $riser_x $riser_top $tracks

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
        box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
        label $net c metal3
        port make $index
    } else {
        port_label $net $index $riser_x $tracks
    }
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

write_top ccia $build_dir
quit -noprompt
