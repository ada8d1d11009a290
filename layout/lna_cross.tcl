# lna_cross layout: writes $env(LAYOUT_DIR)/lna_cross.gds from the sizes in lna_cross_params.tcl
source [file join [file dirname [info script]] lna_cross_params.tcl]
source [file join [file dirname [info script]] draw.tcl]
snap internal
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# A contact filling a rectangle of both metals; Magic cuts it into an array.
proc contact {cut x1 y1 x2 y2} {
    lassign [dict get {via1 {m1 m2 0.06} via2 {m2 m3 0.06} via3 {m3 m4 0.06} via4 {m4 m5 0.12}} $cut] low high inset
    rect $low $x1 $y1 $x2 $y2
    rect $high $x1 $y1 $x2 $y2
    rect $cut [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

# Cc unit; the generator puts the bottom plate's via3 on the east side, which place turns outward.
# Its top plate contact leaves the west 10 percent free, because a via4 over mimcc would erase
# the mimcc there.
draw cc_unit sky130_fd_pr__cap_mim_m3_1 [list w $cc_w l $cc_l ccov -90]
select top cell
set plate [expr {[lindex [box values] 2] / 200.}]
set offset [expr {-$plate + 0.2 + $cc_w / 2.}]

# gate bias resistor unit and bypass switch; the switch's gate is contacted at the bottom only
set rg_device [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $rg_w]
draw rg_unit sky130_fd_pr__res_high_po_$rg_device [list w $rg_w l $rg_l guard 0]
draw switch sky130_fd_pr__nfet_01v8_lvt [list w $switch_w l $switch_l nf 1 guard 0 topc 0]

load lna_cross -silent

# Cc array
# Two columns of four units, a cross-quad of unit pairs. Cc1 (gp to inn) takes the upper right
# and lower left pairs, Cc2 (gn to inp) the others, and a pair shares both plates. The upper
# pairs' bottom plates join the source spine on their own side and the lower pairs' cross the
# axis in the channel between the pairs. The top plates cross there too, and again above the
# array on the way to the gate pins.
if {$cc_units != 4} { error "the array is drawn for four units a side" }
set column_gap 2.6
set pair_gap 1.6
set channel 6.0
set cx [expr {$column_gap + $cc_w / 2.}]
set unit_pitch [expr {$cc_l + $pair_gap}]
set upper_low [expr {$channel / 2.}]
set lower_high [expr {-$channel / 2.}]
set rows [list \
    [expr {$upper_low + $cc_l / 2. + $unit_pitch}] [expr {$upper_low + $cc_l / 2.}] \
    [expr {$lower_high - $cc_l / 2.}] [expr {$lower_high - $cc_l / 2. - $unit_pitch}]]
foreach row $rows {
    foreach sign {-1 1} { place cc_unit [expr {$sign * $cx - $sign * $offset}] $row }
}
set capm_top [expr {[lindex $rows 0] + $cc_l / 2.}]
set capm_bottom [expr {[lindex $rows 3] - $cc_l / 2.}]

# extent of a unit's bottom plate and top plate, from the capm edge toward the axis and outward
set plate_in [expr {$column_gap - 0.2}]
set plate_out [expr {$cx + $cc_w / 2. + 1.66}]
set top_in [expr {$column_gap + 0.195}]
set top_half [expr {$cc_l / 2. - 0.195}]

# bottom plates of a pair joined across the gap
foreach sign {-1 1} {
    foreach y [list [expr {$upper_low + $cc_l + 0.2}] [expr {$lower_high - $cc_l - 0.2}]] {
        rect m3 [expr {$sign * $plate_in}] $y [expr {$sign * $plate_out}] [expr {$y + ($y > 0 ? 1 : -1) * ($pair_gap - 0.4)}]
    }
}

# source spines beside the upper pairs, up to the pins
set spine_x 28.14
set spine_w 2.0
set top_ring [expr {$capm_top + 5.4}]
set pin_end [expr {$top_ring + 0.8}]
foreach sign {-1 1} {
    vline m3 [expr {$sign * $spine_x}] [expr {$upper_low + 0.2}] $pin_end $spine_w
}
foreach sign {-1 1} {
    rect m3 [expr {$sign * ($plate_out - 0.1)}] [expr {$upper_low + 0.2}] [expr {$sign * $spine_x}] [expr {$capm_top + 0.2}]
}

# Source cross in the channel. The inp side (upper left to lower right) stays on metal3 and the
# inn side (lower left to upper right) jumps under it on metal2. Metal3 keeps 1.34 um from the
# capm of the pairs on the other source (capm.11), which sets the channel's height, and near a
# capm it only continues the plate's own edges.
set track_w 2.0
set riser_w 1.6
set cross_a 1.2
set track_low [expr {$lower_high + 1.4 + $track_w / 2.}]
set track_up [expr {$track_low + $track_w + 0.6}]
set low_bottom [expr {$track_low - $track_w / 2.}]
set low_top [expr {$track_low + $track_w / 2.}]
set up_bottom [expr {$track_up - $track_w / 2.}]
set up_top [expr {$upper_low + 0.2}]
set riser_in [expr {$cross_a - $riser_w / 2.}]
set riser_out [expr {$cross_a + $riser_w / 2.}]
rect m3 -$plate_out $up_bottom -$riser_in $up_top
rect m3 -$riser_out $low_bottom -$riser_in $up_top
rect m3 -$riser_out $low_bottom $plate_out $low_top
rect m3 $plate_in [expr {$lower_high - 0.2}] $plate_out $track_low
rect m3 -$plate_out [expr {$lower_high - 0.2}] -$plate_in $low_top

# The inn jump is metal2 as tall as the lower plate's edge allows, and its riser is twice the
# metal3 riser's width, because metal2 has nearly three times the sheet resistance of metal3.
# Its via2 arrays stop short of the capm edges (capm.8).
set jump_bottom [expr {$lower_high - 0.2}]
set jump_riser_out [expr {$riser_in + 2 * $riser_w}]
contact via2 [expr {-$plate_in - $track_w}] [expr {$lower_high + 0.2}] -$plate_in $low_top
rect m2 [expr {-$plate_in - $track_w}] $jump_bottom $jump_riser_out $low_top
rect m2 $riser_in $low_top $jump_riser_out $up_top
contact via2 $riser_in $up_bottom $plate_in $up_top
rect m3 $riser_in $up_bottom $plate_out $up_top

# metal4 over the free strip of every top plate, and across the gap inside a pair
set strip_out [expr {$column_gap + 2.4}]
set top_out [expr {$cx + $cc_w / 2. - 0.195}]
foreach sign {-1 1} {
    foreach row $rows {
        rect m4 [expr {$sign * $top_in}] [expr {$row - $top_half}] [expr {$sign * $strip_out}] [expr {$row + $top_half}]
    }
    foreach {upper lower} $rows {
        rect m4 [expr {$sign * $top_in}] [expr {$lower + $top_half - 0.5}] [expr {$sign * $top_out}] [expr {$upper - $top_half + 0.5}]
    }
}

# Gate crossings. gn runs on metal4 from a strip beside the axis, and gp jumps over it on
# metal5 from via4s on the free strips. Each crossing is a single square where the two meet,
# because a gate-to-gate capacitance subtracts from the cross-coupling on both sides.
set strip_in 1.4
set strip_w 1.6
set jump_in 3.3
set jump_out [expr {$jump_in + $strip_w}]
set gate_strip [expr {$strip_in + $strip_w}]

# middle crossing: gn from the upper left pair to the lower right, gp from the upper right to
# the lower left
set gn_low [expr {$lower_high + 0.7}]
set gp_y 0.2
set plate_edge [expr {$upper_low + 0.195}]
rect m4 -$gate_strip $gn_low -$strip_in [expr {$plate_edge + 1.0}]
rect m4 -$gate_strip $gn_low $gate_strip [expr {$gn_low + $strip_w}]
rect m4 $strip_in [expr {-$plate_edge - 1.0}] $gate_strip [expr {$gn_low + $strip_w}]
set landing 8.0
contact via4 $jump_in [expr {$plate_edge + 0.2}] $jump_out [expr {$plate_edge + $landing}]
contact via4 -$jump_out [expr {-$plate_edge - $landing}] -$jump_in [expr {-$plate_edge - 0.2}]
rect m5 $jump_in $gp_y $jump_out [expr {$plate_edge + $landing}]
rect m5 -$jump_out $gp_y $jump_out [expr {$gp_y + $strip_w}]
rect m5 -$jump_out [expr {-$plate_edge - $landing}] -$jump_in [expr {$gp_y + $strip_w}]

# Top crossing to the pins: gn on metal4 from the upper left pair, gp on metal5 from the upper
# right. Both step down to metal2 side by side in stacks 3.6 um wide at the pins. The gn line
# stays 1.6 um wide where the gp line passes over it and widens only above, to keep the
# gate-to-gate square as small as in the array.
set top_plate [expr {$capm_top - 0.195}]
set gn_run [expr {$capm_top + 0.2}]
set gp_run [expr {$capm_top + 1.6}]
set pin_in 0.15
set pin_out [expr {$pin_in + $strip_w}]
set pin_wide [expr {$pin_in + 3.6}]
set stack_low [expr {$gp_run + $strip_w + 0.3}]
rect m4 -$gate_strip [expr {$top_plate - 1.0}] -$strip_in [expr {$gn_run + 1.0}]
rect m4 -$gate_strip $gn_run $pin_out [expr {$gn_run + 1.0}]
rect m4 $pin_in $gn_run $pin_out $pin_end
contact via3 $pin_in $stack_low $pin_wide $pin_end
contact via2 $pin_in $stack_low $pin_wide $pin_end
contact via4 $jump_in [expr {$top_plate - $landing}] $jump_out $top_plate
rect m5 $jump_in [expr {$top_plate - $landing}] $jump_out [expr {$gp_run + $strip_w}]
rect m5 -$pin_wide $gp_run $jump_out [expr {$gp_run + $strip_w}]
rect m5 -$pin_wide $gp_run -$pin_in $pin_end
contact via4 -$pin_wide $stack_low -$pin_in $pin_end
contact via3 -$pin_wide $stack_low -$pin_in $pin_end
contact via2 -$pin_wide $stack_low -$pin_in $pin_end

# lower pairs down to the bias row
set bias_top [expr {$capm_bottom - 2.5}]
set bottom_plate [expr {$capm_bottom + 0.195}]
foreach sign {-1 1} {
    rect m4 [expr {$sign * $gate_strip}] [expr {$bias_top - 0.4}] [expr {$sign * $strip_in}] [expr {$bottom_plate + 1.0}]
}

# Bias row under the array, the p side on the left: the bypass switch, then the two resistor
# units joined at their bottom heads. gp, vbcg and hold run on metal2 and drop on metal1.
set gate_line [expr {$bias_top - 0.2}]
set vbcg_line [expr {$gate_line - 1.4}]
set rg_head [expr {$rg_l / 2. + 0.9975}]
set rg_y [expr {$vbcg_line - 0.6 - $rg_l / 2. - 2.05}]
set switch_y [expr {$rg_y + 2.0}]
set hold_line [expr {$rg_y - $rg_l / 2. - 3.05}]
set bottom_ring [expr {$hold_line - 1.5}]
set switch_x 3.0
set rg_a 5.0
set rg_b 7.0
set ring_x 30.0
set edge_x [expr {$ring_x + 0.6}]
hline m2 $vbcg_line -$edge_x [expr {$rg_b + 0.2}] 0.4
hline m2 $hold_line -$edge_x [expr {$switch_x + 0.2}] 0.4
foreach sign {-1 1} {
    contact via3 [expr {$sign * $gate_strip}] [expr {$gate_line - 0.2}] [expr {$sign * $strip_in}] [expr {$bias_top + 0.3}]
    contact via2 [expr {$sign * $gate_strip}] [expr {$gate_line - 0.2}] [expr {$sign * $strip_in}] [expr {$bias_top + 0.3}]
    hline m2 $gate_line [expr {$sign * $strip_in}] [expr {$sign * ($rg_a + 0.2)}] 0.4

    set ax [expr {$sign * $rg_a}]
    set bx [expr {$sign * $rg_b}]
    place rg_unit $ax $rg_y
    place rg_unit $bx $rg_y
    vline m1 $ax [expr {$rg_y + $rg_head}] $gate_line 0.26
    stack $ax $gate_line m1 m2
    vline m1 $bx [expr {$rg_y + $rg_head}] $vbcg_line 0.26
    stack $bx $vbcg_line m1 m2
    hline m1 [expr {$rg_y - $rg_head}] $ax $bx 0.26

    # switch: drain on the column toward the axis
    set sx [expr {$sign * $switch_x}]
    place switch $sx $switch_y
    set drain_x [expr {$sx - $sign * 0.22}]
    set source_x [expr {$sx + $sign * 0.22}]
    vline m1 $drain_x [expr {$switch_y + 1.0}] $gate_line 0.23
    stack $drain_x $gate_line m1 m2
    set source_via [expr {$source_x + $sign * 0.25}]
    vline m1 $source_x [expr {$switch_y + 1.0}] [expr {$vbcg_line + 0.19}] 0.23
    hline m1 $vbcg_line $source_x $source_via 0.38
    stack $source_via $vbcg_line m1 m2
    vline m1 $sx [expr {$switch_y - 1.1}] $hold_line 0.26
    stack $sx $hold_line m1 m2
}

# guard ring
ring $ring_x $bottom_ring $top_ring
set r [expr {$ring_x + 0.3}]

# pins
set pin_y [expr {$top_ring + 0.65}]
pin inp m3 -$spine_x $pin_y
pin inn m3 $spine_x $pin_y
pin gp m2 -0.6 $pin_y
pin gn m2 0.6 $pin_y
pin vbcg m2 [expr {-$edge_x + 0.15}] $vbcg_line
pin hold m2 [expr {-$edge_x + 0.15}] $hold_line
pin vss m1 -$ring_x [expr {($bottom_ring + $top_ring) / 2.}]

select top cell
puts "lna_cross: [format %.2f [expr {2 * $r}]] x [format %.2f [expr {$pin_end - $bottom_ring + 0.3}]] um"
file mkdir $out
gds write $out/lna_cross.gds
quit -noprompt
