#==============================================================================
# draw.tcl    Drawing procedures shared by the layout scripts
#==============================================================================

# The sourcing script sets sizes (model, width, length and fingers by key),
# rank (track order in a channel), track_pitch, riser_pitch and device_gap.

#------------------------------------------------------------------------------
# Shapes and vias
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

# metal3 down to metal1, where a track passes under the array's buses
proc stack_down {x y} {
    via2 $x $y
    via1 $x $y x
    centred metal3 $x $y 0.56 0.46
}

# Plates that meet a gap's middle, where only a via stack clears the MIM
# spacing, leave on a metal1 track
proc jog_out {x gap line x_end} {
    stack_down $x $gap
    vline metal1 $x $gap $line 0.4
    hline metal1 $x $x_end $line 0.4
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

# A device is a dict: cell, bbox, and terminals {x y side kind net ...},
# where side "up" goes to the channel above the row and "down" to the one
# below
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

# transmission gate: the NMOS key with N, its PMOS with P
proc tg {key a b en en_b} {
    set n [string map {P N} $key]
    set p [string map {N P} $key]
    return [list [mos $n [list s $a d $b g $en b vss]] \
                 [mos $p [list s $a d $b g $en_b b vdd]]]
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

# MIM capacitor in a device row: top plate up, bottom plate down
proc mim {key top bottom} {
    lassign [dict get $::sizes $key] model width length
    set cell [generate $model w $width l $length]
    set rects [cell_rects $cell]
    set capm [lindex [dict get $rects mimcap] 0]
    lassign [bounds $rects] - plate_bottom - plate_top
    set x [expr {[lindex $capm 0] + 2.0}]
    set terms [list [list $x 0 up mim_top $top [lindex $capm 3] $plate_top] \
                    [list $x 0 down mim_bottom $bottom $plate_bottom]]
    return [dict create cell $cell bbox [bounds $rects] terms $terms]
}

#------------------------------------------------------------------------------
# MIM array units
#------------------------------------------------------------------------------

# The unit keeps the generator's plates and loses its bottom-plate tab, so
# the top-plate strap can run along a row. The dummy keeps the tab and
# shorts it to its top plate. Returns the x offset that centres the plate.
proc mim_units {key} {
    lassign [dict get $::sizes $key] model width length
    set unit_gen [generate $model w $width l $length]
    set unit_rects [cell_rects $unit_gen]
    set capm [lindex [dict get $unit_rects mimcap] 0]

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
    return [expr {-[centre_x $capm]}]
}

#------------------------------------------------------------------------------
# Top cell and MIM array frame
#------------------------------------------------------------------------------

# Starts the top cell in an empty cells folder, because cells of an earlier
# run would be loaded and drawn over. Returns the build folder.
proc open_top {name argv} {
    set build_dir [file normalize [lindex $argv end]]
    file delete -force $build_dir/cells
    file mkdir $build_dir/cells
    cd $build_dir/cells
    drc off
    snap internal
    load $name -force
    box values 0 0 0 0
    return $build_dir
}

# The array has a dummy ring around array_cols by 2 rows_per_side + 1
# units; its frame is kept in globals for the unit procedures.
proc array_frame {name unit_key} {
    set ::unit_offset [mim_units $unit_key]
    load $name
    set ::centre_row [expr {$::rows_per_side + 1}]
    set ::last_row [expr {2 * $::rows_per_side + 2}]
    set ::last_col [expr {$::array_cols + 1}]
    set ::array_x0 0.0
    set ::array_y0 [expr {$::last_row * $::pitch_y}]
}

proc unit_x {col} { return [expr {$::array_x0 + $col * $::pitch_x}] }
proc unit_y {row} { return [expr {$::array_y0 - $row * $::pitch_y}] }
proc put_unit {cell col row} {
    place $cell [expr {[unit_x $col] + $::unit_offset}] [unit_y $row]
}

# Side of each row off the centre row: first where its distance is in
# above (rows above) or below (rows below), second otherwise
proc row_sides {above below first second} {
    set sides [dict create]
    for {set k 1} {$k <= $::rows_per_side} {incr k} {
        dict set sides [expr {$::centre_row - $k}] [expr {$k in $above ? $first : $second}]
        dict set sides [expr {$::centre_row + $k}] [expr {$k in $below ? $first : $second}]
    }
    return $sides
}

proc dummy_ring {} {
    for {set col 0} {$col <= $::last_col} {incr col} {
        foreach row [list 0 $::last_row] {
            put_unit mim_dummy $col $row
            if {$col < $::last_col} {
                rect metal3 [expr {[unit_x $col] + 4.0}] [expr {[unit_y $row] - $::plate_half}] \
                    [expr {[unit_x [expr {$col + 1}]] - $::plate_half + 0.1}] \
                    [expr {[unit_y $row] + $::plate_half}]
            }
        }
    }
    for {set row 1} {$row < $::last_row} {incr row} {
        foreach col [list 0 $::last_col] {
            put_unit mim_dummy $col $row
            via2 [expr {[unit_x $col] + 3.1}] [unit_y $row]
        }
    }
    foreach col [list 0 $::last_col] {
        via2 [expr {[unit_x $col] + 3.1}] [unit_y 0]
        via2 [expr {[unit_x $col] + 3.1}] [unit_y $::last_row]
        vline metal2 [expr {[unit_x $col] + 3.1}] [unit_y $::last_row] [unit_y 0] 0.28
    }
}

# The dummy ring to vss: stubs from the bottom row into the first channel
proc ring_stubs {} {
    set bottom [expr {[unit_y $::last_row] - $::plate_half}]
    set stubs {}
    foreach col [list 2 [expr {$::last_col - 2}]] {
        set x [expr {[unit_x $col] + 3.4}]
        vline metal3 $x [expr {$bottom + 0.5}] [expr {$bottom - 0.6}] 0.5
        lappend stubs [list $x [expr {$bottom - 0.4}] down array vss]
    }
    return $stubs
}

proc write_top {name build_dir} {
    select top cell
    puts "$name: [box width] x [box height] internal units"
    save $name
    gds write $build_dir/$name.gds
}

#------------------------------------------------------------------------------
# Device rows, channels and risers
#------------------------------------------------------------------------------

# Nets in rank order, then the rest by name. A "-" in rank is an empty
# track between the nets on either side of it.
proc net_order {nets} {
    set ordered {}
    foreach net $::rank {
        if {$net eq "-"} {
            if {[llength $ordered] && [lindex $ordered end] ne "-"} { lappend ordered - }
        } elseif {$net in $nets} {
            lappend ordered $net
        }
    }
    if {[lindex $ordered end] eq "-"} { set ordered [lrange $ordered 0 end-1] }
    foreach net [lsort $nets] { if {$net ni $ordered} { lappend ordered $net } }
    return $ordered
}

# Nets of each channel, {upper lower}: channel c lies above row c, and
# channel 0 also takes the stubs that come down from the array
proc channel_nets {device_rows array_stubs} {
    set row_count [llength $device_rows]
    set channels {}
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
        lappend channels [list [net_order [lsort -unique $upper]] [net_order [lsort -unique $lower]]]
    }
    return $channels
}

# A riser for every net on more than one track, inward from the outer
# risers x_left and x_right; a guarded net has a shield slot on each side.
# Returns riser_x, the span left for rows and the shields {x net}.
proc assign_risers {channels riser_x x_left x_right left_nets right_nets {guarded {}}} {
    set track_count [dict create]
    foreach channel $channels {
        foreach net [concat {*}$channel] {
            if {$net ne "-"} { dict incr track_count $net }
        }
    }
    set shields {}
    set left 0
    set right 0
    dict for {net count} $track_count {
        if {[dict exists $riser_x $net] || $count < 2} { continue }
        set slots [expr {$net in $guarded ? 2 : 1}]
        if {$net in $left_nets || ($net ni $right_nets && $left <= $right)} {
            incr left $slots
            set x [expr {$x_left + $left * $::riser_pitch}]
            incr left [expr {$slots - 1}]
        } else {
            incr right $slots
            set x [expr {$x_right - $right * $::riser_pitch}]
            incr right [expr {$slots - 1}]
        }
        dict set riser_x $net $x
        if {$slots == 2} {
            lappend shields [list [expr {$x - $::riser_pitch}] $net] \
                            [list [expr {$x + $::riser_pitch}] $net]
        }
    }
    set rows_x0 [expr {$x_left + ($left + 1) * $::riser_pitch + 0.5}]
    set rows_x1 [expr {$x_right - ($right + 1) * $::riser_pitch - 0.5}]
    return [list $riser_x $rows_x0 $rows_x1 $shields]
}

proc draw_terminal {t x0 y0} {
    lassign $t x y side kind net e1 e2
    set x [expr {$x + $x0}]
    set y [expr {$y + $y0}]
    switch $kind {
        mos - res { via1 $x $y y }
        gate {
            hline metal1 [expr {$e1 + $x0}] [expr {$e2 + $x0}] $y 0.26
            via1 $x $y x
        }
        body { via1 $x $y x }
        array { via2 $x $y }
        mim_top {
            set y [expr {$e2 + $y0 + 1.7}]
            vline metal4 $x [expr {$e1 + $y0 - 1.0}] $y 0.6
            via3 $x $y
            via2 $x $y
            centred metal3 $x $y 0.56 0.46
        }
        mim_bottom {
            set y [expr {$e1 + $y0 - 0.35}]
            vline metal3 $x [expr {$e1 + $y0 + 0.5}] [expr {$e1 + $y0 - 0.6}] 0.6
            via2 $x $y
        }
    }
    return [list $x $y $side $net]
}

proc is_cap_row {row} {
    foreach device $row {
        if {[string match *mim* [dict get $device cell]]} { return 1 }
    }
    return 0
}

# Rows are placed from y_top downwards, each below its channel. A stub
# runs on metal2 from a terminal to its net's metal3 track, and a track
# with a riser meets it through via3. Returns the tracks {net y x1 x2}.
proc draw_rows {device_rows channels array_stubs y_top riser_x rows_x0 rows_x1} {
    set row_count [llength $device_rows]
    set tracks {}
    set y_cursor $y_top
    set placed_stubs [lmap t $array_stubs { draw_terminal $t 0 0 }]
    for {set c 0} {$c <= $row_count} {incr c} {
        lassign [lindex $channels $c] upper lower
        set channel_tracks [dict create]
        set y $y_cursor
        foreach net $upper {
            set y [expr {$y - $::track_pitch}]
            dict set channel_tracks down,$net $y
        }
        foreach net $lower {
            set y [expr {$y - $::track_pitch}]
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
                set x [expr {$x0 + $bx2 + $::device_gap}]
                set row_bottom [expr {min($row_bottom, $y0 + $by1)}]
            }
            if {$x - $::device_gap > $rows_x1} { error "row $c runs into the risers ([format %.1f [expr {$x - $::device_gap}]] against [format %.1f $rows_x1], rows from [format %.1f $rows_x0])" }
            set y_cursor [expr {$row_bottom - ([is_cap_row $row] ? 2.2 : 1.2)}]
        }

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
    return $tracks
}

# Each riser on metal4 from its lowest track to its highest, or to its
# top in riser_top, where it meets the array
proc draw_risers {riser_x riser_top tracks} {
    dict for {net rx} $riser_x {
        set ys [lmap t $tracks { if {[lindex $t 0] ne $net} continue; lindex $t 1 }]
        if {[dict exists $riser_top $net]} { lappend ys [dict get $riser_top $net] }
        vline metal4 $rx [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.3}] 0.6
    }
}

# A shield on metal4 beside a guarded riser, a little longer than it, tied
# to the first supply track that crosses it
proc draw_shields {shields tracks ties} {
    foreach shield $shields {
        lassign $shield x net
        set ys [lmap t $tracks { if {[lindex $t 0] ne $net} continue; lindex $t 1 }]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
        set tie ""
        foreach t $tracks {
            lassign $t tie_net ty tx1 tx2
            if {$tie_net in $ties && $ty > $y1 && $ty < $y2
                    && $x >= $tx1 - 0.3 && $x <= $tx2 + 0.3} {
                set tie $ty
                break
            }
        }
        if {$tie eq ""} { error "the shield of $net at x = $x crosses no supply track" }
        vline metal4 $x $y1 $y2 0.6
        via3 $x $tie
    }
}

# A port label on the riser of its net, or at the left end of its track
proc port_label {net index riser_x tracks} {
    if {[dict exists $riser_x $net]} {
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
