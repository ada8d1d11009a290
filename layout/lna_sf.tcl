# lna_sf layout: writes $env(LAYOUT_DIR)/lna_sf.gds from the sizes in lna_sf_params.tcl
source [file join [file dirname [info script]] lna_sf_params.tcl]
source [file join [file dirname [info script]] draw.tcl]
snap internal
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# Row unit: every finger is contacted at both ends, which the generator only does for L under
# 0.26 when min_allc is lifted. The heads are joined by li and metal1 straps, and the side straps
# close a metal1 gate ring. Drains (odd strips) take their contacts on the upper half of the finger
# and sources on the lower half. Returns the half width of the diffusion's contacted strips.
#
# Given a tap height, the unit is drawn for the follower, whose gate capacitance to the supplies
# loads the core's drain. The heads are trimmed apart instead of being joined by a poly bar, the
# ring is left open on the inner side, and each drain keeps li only on its upper half and metal
# only as a pad at the tap height, under the vdd track.
proc finger_cell {cell device fingers w l {tap ""}} {
    set pitch [finger_pitch $l]
    set hw [expr {$w / 2.}]
    draw $cell $device [list w $w l $l nf $fingers guard 0 min_allc 0 viasrc -45 viadrn +45]
    set edge [expr {$fingers * $pitch / 2.}]
    set bar [expr {($fingers - 1) * $pitch / 2. + max($l, 0.185) / 2. + 0.0725}]
    set light [expr {$tap ne ""}]
    set strap_end [expr {$light ? $bar : $edge + 0.76}]

    # gate heads and straps
    foreach side {1 -1} {
        set y1 [expr {min($side * ($hw + 0.11), $side * ($hw + 0.44))}]
        set y2 [expr {max($side * ($hw + 0.11), $side * ($hw + 0.44))}]
        if {$light} {
            # The generator's heads are 0.33 wide and 0.15 apart. Trimmed to 0.27 they keep
            # poly.2 and still enclose the licon.
            for {set k 0} {$k <= $fingers} {incr k} {
                set x [expr {($k - $fingers / 2.) * $pitch}]
                box values [expr {$x - $pitch / 2. + 0.135}]um ${y1}um [expr {$x + $pitch / 2. - 0.135}]um ${y2}um
                erase poly
            }
        } else {
            rect poly -$bar $y1 $bar $y2
        }
        box values -${bar}um [expr {min($side*($hw + 0.16), $side*($hw + 0.19))}]um ${bar}um [expr {max($side*($hw + 0.16), $side*($hw + 0.19))}]um
        erase li
        rect li -$bar [expr {$side * ($hw + 0.19)}] $bar [expr {$side * ($hw + 0.39)}]
        rect m1 -$strap_end [expr {$side * ($hw + 0.16)}] [expr {$edge + 0.76}] [expr {$side * ($hw + 0.39)}]
        if {!$light || $side > 0} {
            rect m1 [expr {$side * ($edge + 0.44)}] [expr {-$hw - 0.39}] [expr {$side * ($edge + 0.76)}] [expr {$hw + 0.39}]
        }
    }

    # strip metal
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {($k - $fingers / 2.) * $pitch}]
        set side [expr {$k % 2 ? 1 : -1}]
        rect m1 [expr {$x - 0.16}] [expr {$side * 0.15}] [expr {$x + 0.16}] [expr {$side * ($hw - 0.06)}]
        rect m2 [expr {$x - 0.16}] [expr {$side * 0.15}] [expr {$x + 0.16}] [expr {$side * ($hw - 0.06)}]
        rect via1 [expr {$x - 0.13}] [expr {$side * 0.21}] [expr {$x + 0.13}] [expr {$side * ($hw - 0.12)}]
    }

    # light drains
    if {$light} {
        for {set k 1} {$k < $fingers} {incr k 2} {
            set x [expr {($k - $fingers / 2.) * $pitch}]
            foreach {y1 y2} [list -0.06 [expr {$tap - 0.2}] [expr {$tap + 0.2}] $hw] {
                box values [expr {$x - 0.17}]um ${y1}um [expr {$x + 0.17}]um ${y2}um
                erase m1,m2,via1
            }
            # a bare li end below the last licon keeps li.5
            box values [expr {$x - 0.1}]um [expr {-$hw - 0.03}]um [expr {$x + 0.1}]um -0.05um
            erase li
            rect li [expr {$x - 0.085}] -0.15 [expr {$x + 0.085}] -0.05
        }
    }
    return $edge
}

# dummy unit: every terminal on one metal1 plate
proc dummy_cell {cell device fingers w l} {
    set edge [finger_cell $cell $device $fingers $w $l]
    set hw [expr {$w / 2.}]
    rect m1 [expr {-$edge - 0.76}] [expr {-$hw - 0.39}] [expr {$edge + 0.76}] [expr {$hw + 0.39}]
    return $edge
}

# Strip lines of a unit whose centre is at (x, y). The strip of each parity leaves its contact
# half in a metal2 line to its own metal3 track, at the given height and width.
proc strips {x y fingers l up_odd y_odd w_odd y_even w_even} {
    set pitch [finger_pitch $l]
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$x + ($k - $fingers / 2.) * $pitch}]
        set odd [expr {$k % 2}]
        set half [expr {$odd == $up_odd ? 1 : -1}]
        set track [expr {$odd ? $y_odd : $y_even}]
        vline m2 $sx [expr {$y + $half * 0.3}] $track [expr {$odd ? $w_odd : $w_even}]
        stack $sx $track m2 m3
    }
}

# cells
if {$sink_fingers % $sink_rows} { error "sink_fingers must be a multiple of sink_rows" }
set sink_unit [expr {$sink_fingers / $sink_rows}]
set tap_f [expr {$follower_w / 4. + 0.05}]
set edge_f [finger_cell follower_unit sky130_fd_pr__nfet_01v8_lvt $follower_fingers $follower_w $follower_l $tap_f]
set edge_fd [dummy_cell follower_dummy sky130_fd_pr__nfet_01v8_lvt $follower_dummy_fingers $follower_w $follower_l]
set edge_s [finger_cell sink_unit sky130_fd_pr__nfet_01v8 $sink_unit $sink_w $sink_l]
set edge_sd [dummy_cell sink_dummy sky130_fd_pr__nfet_01v8 $sink_dummy_fingers $sink_w $sink_l]
set pitch_f [finger_pitch $follower_l]
set pitch_s [finger_pitch $sink_l]

if {$rb_units % 2 == 0} { error "rb_units must be odd, so that the chain ends at the top" }
set rb_unit_l [expr {$rb_l / $rb_units}]
draw rb_unit sky130_fd_pr__res_high_po_0p35 [list w $rb_w l $rb_unit_l guard 0]
set rs_device [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $rs_w]
draw rs_unit sky130_fd_pr__res_high_po_$rs_device [list w $rs_w l $rs_l guard 0]

# The generator puts the bottom plate's via3 on the east side; flipped on the left half, it
# faces outward on both.
draw cc_unit sky130_fd_pr__cap_mim_m3_1 [list w $cc_w l $cc_l]
select top cell
set cc_plate [expr {[lindex [box values] 2] / 200.}]
set cc_half [expr {[lindex [box values] 3] / 200.}]
set cc_shift [expr {$cc_plate - 0.2 - $cc_w / 2.}]

load lna_sf -silent

# Floorplan, from the bottom: the coupling MIMs over the drain pins with the bias resistors
# outside them, the follower row with its vdd track over the drains and its output track above,
# the sink rows and their tracks, and the degeneration row under the output pins. The p half is
# on the left.
set hw_f [expr {$follower_w / 2.}]
set hw_s [expr {$sink_w / 2.}]
set span_f [expr {$edge_f + 0.76}]
set span_s [expr {$edge_s + 0.76}]
set column [expr {0.5 + $span_f}]
if {$column < 0.5 + $span_s} { error "the sink rows are wider than the follower row" }
set bar_f [expr {$hw_f + 0.39}]
set bar_s [expr {$hw_s + 0.39}]

# heights: MIM centre at 0
# The gate's via stacks keep their metal3 pads 1.34 um from the MIM (capm.11).
set gate_y [expr {$cc_half + 1.55}]
set follower_y [expr {$gate_y + 1.5}]
set vdd_pin_y [expr {$follower_y + $bar_f + 0.6}]
set vdd_y [expr {$follower_y + $tap_f}]
set out_y(0) [expr {$vdd_pin_y + 1.0}]
set step [expr {$bar_s + 0.6}]
if {$sink_rows % 2} { error "sink_rows must be even" }
for {set row 0} {$row < $sink_rows} {incr row} {
    set below [expr {$row % 2 ? $sp_y([expr {$row / 2}]) : $out_y([expr {$row / 2}])}]
    set sink_y($row) [expr {$below + $step}]
    if {$row % 2} {
        set out_y([expr {($row + 1) / 2}]) [expr {$sink_y($row) + $step}]
    } else {
        set sp_y([expr {$row / 2}]) [expr {$sink_y($row) + $step}]
    }
}
set out_top $out_y([expr {$sink_rows / 2}])

# columns
set out_x 1.0
set sink_dummy_x [expr {$column + $span_s + 0.2 + $edge_sd + 0.76}]
set sp_x [expr {$sink_dummy_x + $edge_sd + 0.76 + 0.6}]
set follower_dummy_x [expr {$column + $span_f + 0.2 + $edge_fd + 0.76}]
# The MIM is centred on the follower row unless that brings its capm within 1.1 um of the
# axis, where the two halves' bottom plates would meet. A larger MIM then grows outward.
set cc_column [expr {max($column, 1.1 + $cc_w / 2.)}]
set cc_edge [expr {$cc_column + $cc_shift + $cc_plate}]
set rb_pitch 1.2
set rb_inner [expr {$cc_edge + 0.8}]
set rs_pitch [expr {$rs_w + 1.2}]
set rs_count [expr {$rs_units + 2}]
set rs_outer [expr {2.0 + $rs_count * $rs_pitch - 1.2}]
set ring_x [expr {max($rs_outer, $rb_inner + ($rb_units - 1) * $rb_pitch + 0.635) + 0.9}]

# bias resistor heights: the array's top is level with the MIM's
set rb_head [expr {$rb_unit_l / 2. + 1.0}]
set rb_y [expr {$cc_half - $rb_unit_l / 2. - 2.08}]
# A MIM taller than the bias array sets the bottom instead, to keep the drain pin's via3 below it.
set bottom [expr {min($rb_y - $rb_unit_l / 2. - 2.28 - 0.65, -$cc_half - 1.5)}]

# degeneration heights
set rs_head [expr {$rs_l / 2. + 1.0}]
set rs_y [expr {$out_top + 4.3}]
set top [expr {$rs_y + $rs_l / 2. + 2.28 + 0.65}]

foreach sign {-1 1} {
    set c [expr {$sign * $column}]

    # coupling MIM, and the drain stub to the pin straight below
    place cc_unit [expr {$sign * ($cc_column + $cc_shift)}] 0
    set pin_x [expr {$sign * 5.7}]
    vline m3 $pin_x [expr {$bottom - 0.65}] [expr {-$cc_half + 0.3}] 0.3
    stack $pin_x [expr {$bottom - 0.65}] m3 m4
    square m4 $pin_x [expr {$bottom - 0.65}] 0.5

    # gate: top plate up to the follower's lower gate bar
    foreach dx {-4 0 4} {
        set gx [expr {$c + $dx}]
        vline m4 $gx [expr {$cc_half - 0.7}] [expr {$gate_y + 0.22}] 0.6
        stack $gx $gate_y m1 m4
        vline m1 $gx [expr {$gate_y - 0.19}] [expr {$follower_y - $hw_f - 0.2}] 0.38
    }

    # follower row: drains straight up to the vdd track, sources to the first output track
    place follower_unit $c $follower_y
    place follower_dummy [expr {$sign * $follower_dummy_x}] $follower_y
    for {set k 0} {$k <= $follower_fingers} {incr k} {
        set sx [expr {$c + ($k - $follower_fingers / 2.) * $pitch_f}]
        if {$k % 2} {
            square via2 $sx $vdd_y 0.28
        } else {
            vline m2 $sx [expr {$follower_y - 0.3}] $out_y(0) 0.26
            stack $sx $out_y(0) m2 m3
        }
    }
    hline m2 $out_y(0) [expr {$c - $sign * $edge_f}] [expr {$c + $sign * $edge_f}] 0.4
    hline m1 $follower_y [expr {$sign * $follower_dummy_x}] [expr {$sign * $ring_x}] 0.6

    # sink rows: drains and sources leave on opposite sides, and each track serves two rows
    for {set row 0} {$row < $sink_rows} {incr row} {
        set y $sink_y($row)
        set flipped [expr {$row % 2 == 0}]
        set drain_y [expr {$flipped ? $out_y([expr {$row / 2}]) : $out_y([expr {($row + 1) / 2}])}]
        set source_y $sp_y([expr {$row / 2}])
        place sink_unit $c $y $flipped
        place sink_dummy [expr {$sign * $sink_dummy_x}] $y
        strips $c $y $sink_unit $sink_l [expr {!$flipped}] $drain_y 0.32 $source_y 0.32
        hline m1 $y [expr {$sign * $sink_dummy_x}] [expr {$sign * $ring_x}] 0.6
    }

    # sink gates joined on the inner side
    set gate_x [expr {$sign * ($column - $edge_s - 0.6)}]
    vline m1 $gate_x [expr {$sink_y(0) - $bar_s}] [expr {$sink_y([expr {$sink_rows - 1}]) + $bar_s}] 0.32

    # output tracks to the spine on the axis side, and up to the pin
    for {set k 0} {$k <= $sink_rows / 2} {incr k} {
        set reach [expr {$k ? $column + $edge_s - $pitch_s : $column + $edge_f}]
        hline m3 $out_y($k) [expr {$sign * $out_x}] [expr {$sign * ($reach + 0.2)}] 0.6
        stack [expr {$sign * $out_x}] $out_y($k) m3 m4
    }
    vline m4 [expr {$sign * $out_x}] [expr {$out_y(0) - 0.22}] [expr {$top + 0.8}] 0.4

    # source tracks to the spine on the outer side, and up to the degeneration
    set rs_bottom [expr {$rs_y - $rs_head}]
    for {set k 0} {$k < $sink_rows / 2} {incr k} {
        hline m3 $sp_y($k) [expr {$sign * ($column - $edge_s - 0.2)}] [expr {$sign * $sp_x}] 0.6
        stack [expr {$sign * $sp_x}] $sp_y($k) m3 m4
    }
    vline m4 [expr {$sign * $sp_x}] [expr {$sp_y(0) - 0.22}] [expr {$rs_bottom + 0.22}] 0.6
    stack [expr {$sign * $sp_x}] $rs_bottom m1 m4

    # degeneration row, a dummy at each end; the active units' lower heads join the source
    # spine and every upper head joins vss
    for {set k 0} {$k < $rs_count} {incr k} {
        set ux [expr {$sign * (2.0 + $rs_w / 2. + $k * $rs_pitch)}]
        place rs_unit $ux $rs_y
        if {$k == 0 || $k == $rs_count - 1} {
            rect m1 [expr {$ux - $rs_w / 2.}] [expr {$rs_y - $rs_head}] [expr {$ux + $rs_w / 2.}] [expr {$rs_y + $rs_head}]
        }
    }
    hline m1 $rs_bottom [expr {$sign * (2.0 + $rs_pitch)}] [expr {$sign * $sp_x}] 0.8

    # gate bias chain: the outer unit's lower head takes vbsf, the inner unit's upper head the gate
    for {set k 0} {$k < $rb_units} {incr k} {
        set rb_x($k) [expr {$sign * ($rb_inner + ($rb_units - 1 - $k) * $rb_pitch)}]
        place rb_unit $rb_x($k) $rb_y
    }
    for {set k 0} {$k < $rb_units - 1} {incr k} {
        set hy [expr {$rb_y + ($k % 2 ? -1 : 1) * $rb_head}]
        hline m1 $hy $rb_x($k) $rb_x([expr {$k + 1}]) 0.3
    }
    set last $rb_x([expr {$rb_units - 1}])
    set gate_side_x [expr {$sign * ($column + $edge_f + 0.6)}]
    hline m1 [expr {$rb_y + $rb_head}] $last $gate_side_x 0.3
    vline m1 $gate_side_x [expr {$rb_y + $rb_head - 0.15}] [expr {$follower_y - $hw_f - 0.2}] 0.32
    stack $rb_x(0) [expr {$rb_y - $rb_head}] m1 m2
}

# vss over the degeneration's upper heads, ring to ring
hline m1 [expr {$rs_y + $rs_head}] -$ring_x $ring_x 0.8

# supply and bias lines from the left edge
# The vdd track runs over the follower drains, so no vdd metal crosses the gate straps, and it
# jogs up at the edge to the pin.
set edge_x [expr {$ring_x + 0.6}]
hline m3 $vdd_y [expr {-$edge_x + 0.3}] [expr {$column + $edge_f - $pitch_f + 0.2}] 0.6
vline m3 [expr {-$edge_x + 0.3}] [expr {$vdd_y - 0.3}] [expr {$vdd_pin_y + 0.3}] 0.6
hline m3 $vdd_pin_y -$edge_x [expr {-$edge_x + 0.6}] 0.6
hline m2 [expr {$rb_y - $rb_head}] -$edge_x [expr {$rb_inner + ($rb_units - 1) * $rb_pitch}] 0.3
set vnsf_y $sink_y(1)
set gate_x [expr {$column - $edge_s - 0.6}]
hline m3 $vnsf_y -$edge_x -$gate_x 0.3
stack -$gate_x $vnsf_y m1 m3
hline m2 $vnsf_y -$gate_x $gate_x 0.3
stack $gate_x $vnsf_y m1 m2

# guard ring, and a tap column on the axis that keeps the inner fingers near a tap (LU.2)
ring $ring_x $bottom $top
ring_side -0.3 [expr {$bottom + 0.3}] 0.3 [expr {$top - 0.3}]

# pins
foreach {name sign} {dp -1 dn 1} { pin $name m4 [expr {$sign * 5.7}] [expr {$bottom - 0.65}] }
foreach {name sign} {outp -1 outn 1} { pin $name m4 [expr {$sign * $out_x}] [expr {$top + 0.65}] }
pin vbsf m2 [expr {-$edge_x + 0.15}] [expr {$rb_y - $rb_head}]
pin vnsf m3 [expr {-$edge_x + 0.15}] $vnsf_y
pin vdd m3 [expr {-$edge_x + 0.15}] $vdd_pin_y
pin vss m1 -$ring_x [expr {($bottom + $top) / 2.}]

select top cell
puts "lna_sf: [format %.2f [expr {2 * $edge_x}]] x [format %.2f [expr {$top - $bottom + 1.6}]] um"
file mkdir $out
gds write $out/lna_sf.gds
quit -noprompt
