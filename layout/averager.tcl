#==============================================================================
# averager.tcl    Layout of the averager in Magic
#==============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

#------------------------------------------------------------------------------
# Device sizes
#------------------------------------------------------------------------------

# Model, total width, length and fingers as in the schematics (um), or the
# number of resistors side by side. The input pair is drawn as two halves
# of each device in a cross-quad.
set sizes {
    M0    {nfet_01v8       12    1      6}
    M1    {nfet_01v8_lvt   40    1      8}
    M2    {nfet_01v8_lvt   40    1      8}
    MDUM  {nfet_01v8_lvt   10    1      2}
    M3    {pfet_01v8       40    1      5}
    M4    {pfet_01v8       40    1      5}
    M5    {pfet_01v8       32    2      8}
    M6    {pfet_01v8       32    2      8}
    M7    {nfet_01v8       16    2      4}
    M8    {nfet_01v8       16    2      4}
    M9    {nfet_01v8        4    1      2}
    M10   {nfet_01v8        4    1      2}
    MB1   {pfet_01v8       64    1      8}
    MB2   {pfet_01v8       32    1      4}
    MB3   {nfet_01v8        8    1      4}
    MB4   {pfet_01v8        8    1      1}
    MB5   {nfet_01v8        8    2      2}
    MB6   {nfet_01v8        2    1      1}
    MB7   {pfet_01v8       16    2      4}
    RB    {res_high_po_0p35 0.35 50     1}
    MDN   {nfet_01v8_lvt    2    0.15   1}
    MDP   {pfet_01v8_lvt    4    0.35   1}
    TSN   {nfet_01v8_lvt    0.42 0.15   1}
    TSP   {pfet_01v8_lvt    0.42 0.35   1}
    CHN   {nfet_01v8_lvt    2    0.15   1}
    CHP   {pfet_01v8_lvt    1    0.35   1}
    UNIT  {cap_mim_m3_1     5     5     1}
}

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------

set pitch_x       8.2
set pitch_y       8.2
set plate_half    2.7
set array_cols    13
set rows_per_side 5
set track_pitch   0.7
set riser_pitch   1.1
set device_gap    1.5
set outer_pitch   1.2
set outer_gap     3.3

# Ci rows of each side above and below the centre row, counted from it.
# Thirteen columns by five rows give a side's 65 units. The two sides'
# sets each sum to the same above as below, so every side has its centroid
# on the centre row, and full rows put it on the middle column.
set rows_p_above {1 5}
set rows_p_below {1 2 3}
set rows_n_above {2 3 4}
set rows_n_below {4 5}
set ci_units     65

# The centre row holds Cs, two pairs a side placed symmetrically about the
# middle column, so Cs of each side shares its centroid with Ci of that
# side. The middle unit and the row's ends are dummies.
set cs_pairs {p {5 6} p {8 9} n {3 4} n {10 11}}

#------------------------------------------------------------------------------
# MIM array
#------------------------------------------------------------------------------

set build_dir [open_top averager $argv]
array_frame averager UNIT

# side of each Ci row
set row_side [row_sides $rows_p_above $rows_p_below p n]

# Outer risers, nearest the array first. Only the virtual grounds leave
# the array on metal4, so every other escape passes under them. A Cs top
# plate must never run beside its bottom plate, whose coupling would add
# to Cs alone, so the Ci output plate runs between them.
set x_vgp [expr {$array_x0 - 4.2 - $outer_gap}]
set x_tap [expr {$x_vgp - $outer_pitch}]
set x_yp  [expr {$x_vgp - 2 * $outer_pitch}]
set x_sap [expr {$x_vgp - 3 * $outer_pitch}]
set x_vgn [expr {[unit_x $last_col] + 5.0 + $outer_gap}]
set x_tan [expr {$x_vgn + $outer_pitch}]
set x_yn  [expr {$x_vgn + 2 * $outer_pitch}]
set x_san [expr {$x_vgn + 3 * $outer_pitch}]

dummy_ring

# bottom plates of neighbouring units, joined above and below the strap
proc join_plates {col row} {
    set y [unit_y $row]
    set x1 [expr {[unit_x $col] + $::plate_half - 0.1}]
    set x2 [expr {[unit_x [expr {$col + 1}]] - $::plate_half + 0.1}]
    rect metal3 $x1 [expr {$y + 1.5}] $x2 [expr {$y + $::plate_half}]
    rect metal3 $x1 [expr {$y - $::plate_half}] $x2 [expr {$y - 1.5}]
}

# dummy to its right-hand neighbour, over the whole plate
proc join_dummies {col row} {
    set y [unit_y $row]
    set x1 [expr {[unit_x $col] + $::plate_half - 0.1}]
    set x2 [expr {[unit_x [expr {$col + 1}]] - $::plate_half + 0.1}]
    rect metal3 $x1 [expr {$y - $::plate_half}] $x2 [expr {$y + $::plate_half}]
}

# Ci rows, each filled from its side's end and escaping there through the
# gap away from the centre row: the bottom plate on metal3 to its riser,
# the top plate on metal4 to the virtual ground. Sites left over are
# dummies joined to the ring.
set escape_top [dict create p 0 n 0]
foreach {side x_vg x_y} [list p $x_vgp $x_yp n $x_vgn $x_yn] {
    set left $ci_units
    dict for {row row_net} $row_side {
        if {$row_net ne $side} { continue }
        set y [unit_y $row]
        set count [expr {min($left, $array_cols)}]
        set left [expr {$left - $count}]
        if {$side eq "p"} {
            set first 1
            set last $count
            set end_col 1
        } else {
            set first [expr {$array_cols + 1 - $count}]
            set last $array_cols
            set end_col $array_cols
        }
        for {set col 1} {$col <= $array_cols} {incr col} {
            if {$col >= $first && $col <= $last} {
                put_unit mim_unit $col $row
                if {$col < $last} { join_plates $col $row }
            } else {
                put_unit mim_dummy $col $row
            }
        }
        for {set col 0} {$col <= $array_cols} {incr col} {
            if {$col < $first - 1 || $col > $last} {
                join_dummies $col $row
            }
        }
        if {$count == 0} { continue }
        hline metal4 [unit_x $first] [unit_x $last] $y 0.8

        set dir [expr {$row < $centre_row ? 1 : -1}]
        set gap_y [expr {$y + $dir * $pitch_y / 2.0}]
        set x_end [unit_x $end_col]
        set jog [expr {$side eq "p" ? -1.2 : 1.2}]
        vline metal3 [expr {$x_end + $jog}] $y $gap_y 0.6
        vline metal4 [expr {$x_end + $jog}] $y $gap_y 0.6
        hline metal3 [expr {$x_end + $jog}] $x_y $gap_y 0.4
        hline metal4 [expr {$x_end + $jog}] $x_vg $gap_y 0.5
        via3 $x_y $gap_y
        dict set escape_top $side [expr {max([dict get $escape_top $side], $gap_y)}]
    }
    if {$left > 0} { error "$left Ci units of side $side have no site" }
}

# centre row: Cs pairs, dummies elsewhere
set y [unit_y $centre_row]
set cs_cols [concat {*}[lmap {side pair} $cs_pairs { set pair }]]
for {set col 1} {$col <= $array_cols} {incr col} {
    put_unit [expr {$col in $cs_cols ? "mim_unit" : "mim_dummy"}] $col $centre_row
}
foreach col [list 0 1 [expr {$array_cols - 1}] $array_cols] {
    join_dummies $col $centre_row
}
set gap_up   [expr {$y + $pitch_y / 2.0}]
set gap_down [expr {$y - $pitch_y / 2.0}]

# Each pair's top plate rises to the gap above and its bottom plate drops
# to the gap below, both at the pair's outer unit, and each net runs on its
# own metal1 track to its riser: p tracks outside the gap's middle, n
# tracks inside it.
set track [dict create tap [expr {$gap_up + 0.6}] tan [expr {$gap_up - 0.6}] \
    sap [expr {$gap_down - 0.6}] san [expr {$gap_down + 0.6}]]
set x_riser [dict create tap $x_tap tan $x_tan sap $x_sap san $x_san]
set middle [expr {($array_cols + 1) / 2}]
foreach {side pair} $cs_pairs {
    lassign $pair a b
    join_plates $a $centre_row
    hline metal4 [unit_x $a] [unit_x $b] $y 0.8
    set outer [expr {$a < $middle ? $a : $b}]
    set out [expr {$a < $middle ? -1 : 1}]

    set x [expr {[unit_x $outer] - $out * 1.0}]
    vline metal4 $x $y $gap_up 0.6
    via3 $x $gap_up
    jog_out $x $gap_up [dict get $track ta$side] [dict get $x_riser ta$side]

    set x [expr {[unit_x $outer] + $out * 1.5}]
    vline metal3 $x [expr {$y - 2.0}] $gap_down 0.6
    jog_out $x $gap_down [dict get $track sa$side] [dict get $x_riser sa$side]
}
dict for {net x} $x_riser {
    stack_down $x [dict get $track $net]
    via3 $x [dict get $track $net]
}

# The middle dummy goes to the ring through the gap below and a metal2
# line down the column gap, clear of the Cs stacks.
set x [expr {[unit_x $middle] + 4.1}]
vline metal3 [unit_x $middle] [expr {$y - 2.0}] $gap_down 0.6
hline metal3 [unit_x $middle] $x $gap_down 0.4
via2 $x $gap_down
vline metal2 $x [unit_y $last_row] $gap_down 0.28
via2 $x [unit_y $last_row]

set riser_top [dict create \
    vgp [expr {[dict get $escape_top p] + 0.25}] yp [expr {[dict get $escape_top p] + 0.25}] \
    vgn [expr {[dict get $escape_top n] + 0.25}] yn [expr {[dict get $escape_top n] + 0.25}] \
    tap [dict get $track tap] tan [dict get $track tan] \
    sap [dict get $track sap] san [dict get $track san]]

set array_bottom [expr {[unit_y $last_row] - $plate_half}]
set array_stubs [ring_stubs]

#------------------------------------------------------------------------------
# Device rows
#------------------------------------------------------------------------------

set dummy {s vss d vss g vss b vss}
set device_rows [list \
    [concat \
        [tg MDN inp sap s1 s1_b] \
        [tg TSN tap vcm s1e s1e_b] \
        [list [mos TSN {s tap d vgp g s2 b vss}]] \
        [tg TSN tap tan s1ed s1ed_b] \
        [tg MDN sap san s2 s2_b] \
        [list [mos TSN {s tan d vgn g s2 b vss}]] \
        [tg TSN tan vcm s1e s1e_b] \
        [tg MDN inn san s1 s1_b]] \
    [concat \
        [tg MDN outp vgp dump dump_b] \
        [tg CHN vgp ia_p achop_s achop_s_b] \
        [tg CHN vgp ia_n achop_x achop_x_b] \
        [tg CHN vgn ia_p achop_x achop_x_b] \
        [tg CHN vgn ia_n achop_s achop_s_b] \
        [tg MDN outn vgn dump dump_b]] \
    [list \
        [mos MDUM $dummy] \
        [mos M1 {s tail d fold_n g ia_p b vss} 4] \
        [mos M2 {s tail d fold_p g ia_n b vss} 4] \
        [mos MDUM $dummy] \
        [mos M0 {s vss d tail g vbn b vss}] \
        [mos MB4 {s vdd d vbnc g ibias b vdd}]] \
    [list \
        [mos MDUM $dummy] \
        [mos M2 {s tail d fold_p g ia_n b vss} 4] \
        [mos M1 {s tail d fold_n g ia_p b vss} 4] \
        [mos MDUM $dummy] \
        [mos MB3 {s vss d vbn g vbn b vss}] \
        [mos MB6 {s vss d vbpc g vbn b vss}]] \
    [list \
        [mos M3  {s vdd d fold_p g ibias b vdd}] \
        [mos M5  {s fold_p d oa_p g vbpc b vdd}] \
        [mos MB1 {s vdd d ibias g ibias b vdd}] \
        [mos M6  {s fold_n d oa_n g vbpc b vdd}] \
        [mos M4  {s vdd d fold_n g ibias b vdd}]] \
    [list \
        [mos M9  {s vss d sink_p g vctrl b vss}] \
        [mos M7  {s sink_p d oa_p g vbnc b vss}] \
        [mos MB5 {s nbc d vbnc g vbnc b vss}] \
        [mos M8  {s sink_n d oa_n g vbnc b vss}] \
        [mos M10 {s vss d sink_n g vctrl b vss}] \
        [mos MB7 {s pbc d vbpc g vbpc b vdd}] \
        [mos MB2 {s vdd d vbn g ibias b vdd}]] \
    [list \
        [resistor RB nbc nb1] [resistor RB nb2 nb1] \
        [resistor RB nb2 nb3] [resistor RB vss nb3] \
        [resistor RB vdd pb1] [resistor RB pb2 pb1] \
        [resistor RB pb2 pb3] [resistor RB pbc pb3]] \
    [list \
        [mim UNIT vctrl oa_p] [mim UNIT vctrl oa_p] \
        [mim UNIT cap_ctrl_p cap_out_p] [mim UNIT cap_ctrl_p cap_out_p] \
        [mim UNIT cap_ctrl_n cap_out_n] [mim UNIT cap_ctrl_n cap_out_n] \
        [mim UNIT vctrl oa_n] [mim UNIT vctrl oa_n]] \
    [concat \
        [tg TSN oa_p cap_out_p s1 s1_b] \
        [tg TSN vcm cap_out_p s2 s2_b] \
        [list [mos TSN {s vctrl d cap_ctrl_p g s1 b vss}] \
              [mos TSN {s vbn d cap_ctrl_p g s2 b vss}] \
              [mos TSN {s vbn d cap_ctrl_n g s2 b vss}] \
              [mos TSN {s vctrl d cap_ctrl_n g s1 b vss}]] \
        [tg TSN vcm cap_out_n s2 s2_b] \
        [tg TSN oa_n cap_out_n s1 s1_b]] \
    [concat \
        [tg MDN oa_n outp achop_s achop_s_b] \
        [tg MDN oa_p outp achop_x achop_x_b] \
        [tg MDN yp outp hold hold_b] \
        [tg MDN yp vcm dump dump_b] \
        [tg MDN yn vcm dump dump_b] \
        [tg MDN yn outn hold hold_b] \
        [tg MDN oa_n outn achop_x achop_x_b] \
        [tg MDN oa_p outn achop_s achop_s_b]]]

load averager

#------------------------------------------------------------------------------
# Channels, risers and wiring
#------------------------------------------------------------------------------

# Track order in a channel, top to bottom. An empty track parts the
# outputs from the virtual grounds, the OTA inputs lie between the two
# supplies, away from the bias lines that the CMFB kicks at every
# transfer, and vcm parts the Cs top plates from their bottom plates.
set rank {vss outp outn - vgp vgn ia_p ia_n vdd tap tan vcm sap san inp inn}

# The OTA inputs take a charge from every line that couples to them, and a
# clock edge on an output reaches Ci through the hold switch, so the risers
# of both run between grounded shields. The first slot beside the outer
# risers stays free.
set guarded {ia_p ia_n oa_p oa_n outp outn}

set riser_x [dict create vgp $x_vgp yp $x_yp tap $x_tap sap $x_sap \
    vgn $x_vgn yn $x_yn tan $x_tan san $x_san]
# Both OTA inputs rise on the side of the input pair, so their tracks
# cross the same stubs.
set left_nets  {vss ibias vcm s1e s1e_b s2 s2_b achop_s achop_s_b dump dump_b inp
                ia_p ia_n fold_p oa_p outp sink_p vbn vctrl}
set right_nets {vdd s1ed s1ed_b s1 s1_b achop_x achop_x_b hold hold_b inn
                fold_n oa_n outn sink_n vbnc vbpc tail}
set channels [channel_nets $device_rows $array_stubs]
lassign [assign_risers $channels $riser_x [expr {$x_vgp + $riser_pitch}] \
    [expr {$x_vgn - $riser_pitch}] $left_nets $right_nets $guarded] \
    riser_x rows_x0 rows_x1 shields

set tracks [draw_rows $device_rows $channels $array_stubs [expr {$array_bottom - 1.6}] \
    $riser_x $rows_x0 $rows_x1]
draw_risers $riser_x $riser_top $tracks
draw_shields $shields $tracks {vss vdd}

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

set ports {inp inn outp outn s1e s1e_b s1ed s1ed_b s1 s1_b s2 s2_b achop_s achop_s_b
           achop_x achop_x_b dump dump_b hold hold_b ibias vcm vdd vss}
set index 0
foreach net $ports {
    incr index
    port_label $net $index $riser_x $tracks
}

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

write_top averager $build_dir
quit -noprompt
