# lna_core layout: writes $env(LAYOUT_DIR)/lna_core.gds from the sizes in lna_core_params.tcl
source [file join [file dirname [info script]] lna_core_params.tcl]
source [file join [file dirname [info script]] draw.tcl]
snap internal
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# Two lines that swap tracks on the axis. The net on the upper track at the left takes the lower
# track at the right, and the other net jumps over it on the next metal, so that both nets are
# mirror images and equally long.
proc cross {layer jump y_up y_low w x_up x_low a} {
    set s [expr {$w/2. + 0.55}]
    hline $layer $y_up -$x_up [expr {-$a + $w/2.}] $w
    vline $layer -$a $y_low $y_up $w
    hline $layer $y_low [expr {-$a - $w/2.}] $x_low $w
    hline $layer $y_low -$x_low [expr {-$a - $s}] $w
    hline $jump $y_low [expr {-$a - $s}] [expr {$a + $w/2.}] $w
    vline $jump $a $y_low $y_up $w
    hline $layer $y_up $a $x_up $w
    stack [expr {-$a - $s}] $y_low $layer $jump
    stack $a $y_up $layer $jump
}

# pair unit
# Each finger is contacted at both ends by a poly bar, which the generator only does
# for L under 0.26 when min_allc is lifted; the bars then merge the contact heads.
if {$pair_fingers % $pair_units} { error "pair_fingers must be a multiple of pair_units" }
set nf [expr {$pair_fingers / $pair_units}]

set pitch [finger_pitch $finger_l]
set hw [expr {$finger_w / 2.}]

proc pair_cell {cell fingers} {
    global finger_w finger_l pitch hw
    draw $cell sky130_fd_pr__nfet_01v8 [list w $finger_w l $finger_l nf $fingers guard 0 min_allc 0 viasrc -45 viadrn +45]
    set edge [expr {$fingers * $pitch / 2.}]
    set bar [expr {($fingers - 1) * $pitch / 2. + 0.165}]
    foreach side {1 -1} {
        rect poly -$bar [expr {$side * ($hw + 0.11)}] $bar [expr {$side * ($hw + 0.44)}]
        box values -${bar}um [expr {min($side*($hw + 0.16), $side*($hw + 0.19))}]um ${bar}um [expr {max($side*($hw + 0.16), $side*($hw + 0.19))}]um
        erase li
        rect li -$bar [expr {$side * ($hw + 0.19)}] $bar [expr {$side * ($hw + 0.39)}]
        rect m1 [expr {-$edge - 0.76}] [expr {$side * ($hw + 0.16)}] [expr {$edge + 0.76}] [expr {$side * ($hw + 0.39)}]
        rect m1 [expr {$side * ($edge + 0.44)}] [expr {-$hw - 0.39}] [expr {$side * ($edge + 0.76)}] [expr {$hw + 0.39}]
    }

    # Drains take their contacts to metal on the upper half of the finger and sources on the lower
    # half, so that no drain metal runs beside source metal.
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {($k - $fingers / 2.) * $pitch}]
        set side [expr {$k % 2 ? 1 : -1}]
        rect m1 [expr {$x - 0.16}] [expr {$side * 0.15}] [expr {$x + 0.16}] [expr {$side * ($hw - 0.06)}]
        rect m2 [expr {$x - 0.16}] [expr {$side * 0.15}] [expr {$x + 0.16}] [expr {$side * ($hw - 0.06)}]
        rect via1 [expr {$x - 0.13}] [expr {$side * 0.21}] [expr {$x + 0.13}] [expr {$side * ($hw - 0.12)}]
    }
    return $edge
}

set edge [pair_cell pair_unit $nf]
set dummy_edge [pair_cell pair_dummy $pair_dummy_fingers]
rect m1 [expr {-$dummy_edge - 0.76}] [expr {-$hw - 0.39}] [expr {$dummy_edge + 0.76}] [expr {$hw + 0.39}]

# load unit
set rl_device [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $rl_w]
draw rl_unit sky130_fd_pr__res_high_po_$rl_device [list w $rl_w l $rl_l guard 0]
set rl_half [expr {($rl_l - 0.16) / 2. + 2.16}]
set rl_pad [expr {($rl_l - 0.16) / 2. + 2.1}]

# MIM units; the generator puts the bottom plate's via3 on the east side
foreach {cell w l} [list cf_unit $cf_w $cf_l cp_unit $cp_w $cp_l] {
    draw $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    select top cell
    set plate($cell) [expr {[lindex [box values] 2] / 200.}]
    set offset($cell) [expr {-$plate($cell) + 0.2 + $w / 2.}]
}

load lna_core -silent

# Floorplan, from the bottom: source and gate lines, the lower pair row, the drain lines, the upper
# pair row (upside down), its source and gate lines, the Cf array, the load rows, the vdd bus and
# the CP array. The drains meet between the two rows and rise beside the axis into the Cf array,
# whose upper units feed the loads.

# Pair rows, a cross-quad of unit pairs: p takes the lower left and the upper right. Each row's
# drains face the channel between the rows, so no drain line passes over another net's units.
if {$pair_units % 2} { error "pair_units must be even" }
set unit_pitch [expr {2 * ($edge + 0.76) + 0.4}]
set gap 4.0
set columns [expr {$pair_units / 2}]
set units [expr {2 * $columns}]
set bar [expr {$hw + 0.39}]
set drain_low [expr {$bar + 0.7}]
set drain_up [expr {$drain_low + 2.0}]
set row_top [expr {$drain_up + 0.7 + $bar}]
for {set row 0} {$row < 2} {incr row} {
    for {set i 0} {$i < $units} {incr i} {
        set j [expr {$i < $columns ? $columns - 1 - $i : $i - $columns}]
        set sign [expr {$i < $columns ? -1 : 1}]
        set x($row,$i) [expr {$sign * ($gap / 2. + $unit_pitch / 2. + $j * $unit_pitch)}]
        set net($row,$i) [expr {($sign < 0) == ($row == 0) ? "p" : "n"}]
        place pair_unit $x($row,$i) [expr {$row * $row_top}] $row
    }
}
set dummy_x [expr {$gap / 2. + $columns * $unit_pitch + $dummy_edge + 0.76}]
foreach sign {-1 1} {
    place pair_dummy [expr {$sign * $dummy_x}] 0
    place pair_dummy [expr {$sign * $dummy_x}] $row_top 1
}
set row_x [expr {$dummy_x + $dummy_edge + 0.76}]
set unit_span [expr {$gap / 2. + $columns * $unit_pitch - 0.2}]

# track heights
set gate_up [expr {-$bar - 0.45}]
set gate_low [expr {$gate_up - 0.9}]
set source_up [expr {$gate_low - 1.6}]
set source_low [expr {$source_up - 1.8}]
set gate_top [expr {$row_top + $bar + 0.45}]
set source_top [expr {$gate_top + 1.3}]

# The upper row's gates come down past the row ends to gate_low, and the source spines
# (metal3) stand outside them.
set gate_side [expr {$row_x + 0.4}]
set spine_source_in [expr {$row_x + 1.5}]
set spine_source_out [expr {$spine_source_in + 2.0}]
set ring_x [expr {$spine_source_out + 2.0}]

# tracks of the lower row's nets on the left half; the right half mirrors p into n
array set source_y [list n $source_up p $source_low]
array set gate_y [list p $gate_up n $gate_low]
proc other {side} { expr {$side eq "p" ? "n" : "p"} }
proc track {table side x} {
    upvar #0 $table y
    return $y([expr {$x < 0 ? $side : [other $side]}])
}

# drains swap tracks on the axis, and each rises there at drain_a, p on the right
set drain_a 1.6
cross m4 m3 $drain_up $drain_low 0.3 $unit_span $unit_span $drain_a
cross m1 m2 $gate_up $gate_low 0.3 $unit_span $gate_side 0.6
cross m3 m4 $source_up $source_low 0.8 [expr {$spine_source_in + 0.5}] [expr {$spine_source_out + 0.5}] 0.9

# pair drains to the channel, sources and gates away from it
for {set row 0} {$row < 2} {incr row} {
    set y0 [expr {$row * $row_top}]
    set r [expr {$row ? -1 : 1}]
    for {set i 0} {$i < $units} {incr i} {
        set dir [expr {$x($row,$i) < 0 ? -1 : 1}]
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x($row,$i) + $dir * ($k - $nf / 2.) * $pitch}]
            if {$k % 2} {
                set y [expr {$row ? $drain_up : $drain_low}]
                vline m2 $sx [expr {$y0 + $r * 0.15}] $y 0.32
                stack $sx $y m2 m4
            } elseif {$row} {
                vline m2 $sx [expr {$y0 + 0.15}] $source_top 0.32
                stack $sx $source_top m2 m4
            } else {
                set y [track source_y $net($row,$i) $x($row,$i)]
                vline m2 $sx -0.15 $y 0.32
                stack $sx $y m2 m3
            }
        }
        set gx [expr {$x($row,$i) + $dir * ($edge + 0.6)}]
        if {$row} {
            vline m1 $gx [expr {$y0 + $bar}] $gate_top 0.32
        } else {
            set y [track gate_y $net($row,$i) $x($row,$i)]
            stack $gx [expr {-$hw - 0.275}] m1 m2
            vline m2 $gx $y [expr {-$hw - 0.275}] 0.3
            stack $gx $y m1 m2
        }
    }
}

# upper row: gates down past the row ends, sources out to the inner spines
foreach sign {-1 1} {
    set gx [expr {$sign * $gate_side}]
    hline m1 $gate_top [expr {$sign * ($gap / 2. + 0.2)}] $gx 0.3
    stack $gx $gate_top m1 m2
    vline m2 $gx $gate_low $gate_top 0.3
    stack $gx $gate_low m1 m2
    hline m4 $source_top [expr {$sign * ($gap / 2. + 0.2)}] [expr {$sign * $spine_source_in}] 0.8
    stack [expr {$sign * $spine_source_in}] $source_top m3 m4
}

# gate pins leave on the axis
set bottom [expr {$source_low - 2.0}]
vline m1 -0.6 [expr {$gate_low - 0.9}] $gate_low 0.3
stack -0.6 [expr {$gate_low - 0.9}] m1 m2
vline m2 -0.6 [expr {$bottom - 0.8}] [expr {$gate_low - 0.9}] 0.3
vline m2 0.6 [expr {$bottom - 0.8}] $gate_low 0.3

# MIM array: two rows, each unit's plates join the line on its side of the gap
proc mim_array {cell w l base gap centre} {
    global plate offset
    set half [expr {$l / 2. + 0.2}]
    set inner [expr {$w / 2. + $centre}]
    set outer [expr {$inner + $w + 3.2}]
    set rows [list $base [expr {$base + 2 * $half + $gap}]]
    foreach row $rows {
        foreach cx [list -$inner $inner -$outer $outer] {
            place $cell [expr {$cx - ($cx < 0 ? -1 : 1) * $offset($cell)}] $row
        }
    }
    return [list $inner $outer [expr {$outer + $w / 2. + 1.86}] {*}$rows]
}

# top plate strip from a unit at (cx, row) to height y
proc top_strip {cx row y l} {
    vline m4 $cx [expr {$row + ($y > $row ? 1 : -1) * ($l / 2. - 0.4)}] $y 0.6
}

# dummy MIM: the top plate is tied to the bottom plate's via3
proc short_mim {cell cx row l} {
    global plate offset
    set sign [expr {$cx < 0 ? -1 : 1}]
    set pad_x [expr {$cx - $sign * $offset($cell) + $sign * ($plate($cell) - 0.26)}]
    rect m4 $cx [expr {$row - $l / 2. + 0.4}] $pad_x [expr {$row + $l / 2. - 0.4}]
}

# Cf: top plates to the drains, bottom plates to the sources. The inner columns stand 2.6 um off
# the axis to keep the drain risers away from the plates.
set cf_half [expr {$cf_l / 2. + 0.2}]
set cf_base [expr {$source_top + 1.8 + $cf_l / 2.}]
lassign [mim_array cf_unit $cf_w $cf_l $cf_base 5.0 2.6] cf_in cf_out cf_edge cf_low cf_up
set b_low [expr {$cf_low + $cf_half + 0.3}]
set b_up [expr {$cf_up - $cf_half - 0.3}]
foreach sign {-1 1} {
    set cx [expr {$sign * $cf_in}]
    set bx [expr {$cx - $sign * ($cf_w / 2. - 0.5)}]
    rect m3 [expr {$bx - 0.4}] [expr {$cf_up - $cf_half}] [expr {$bx + 0.4}] [expr {$b_up - 0.3}]
    rect m3 [expr {$bx - 0.4}] [expr {$cf_low + $cf_half}] [expr {$bx + 0.4}] [expr {$b_low + 0.3}]
    stack $bx $b_up m2 m3
    stack $bx $b_low m2 m3
    hline m2 $b_up $bx [expr {$sign * $spine_source_out}] 0.3
    hline m2 $b_low $bx [expr {$sign * $spine_source_in}] 0.3
    stack [expr {$sign * $spine_source_out}] $b_up m2 m3
    stack [expr {$sign * $spine_source_in}] $b_low m2 m3
    foreach row [list $cf_low $cf_up] {
        set dx [expr {$sign * $cf_out}]
        short_mim cf_unit $dx $row $cf_l
        set sx [expr {$sign * ($cf_edge + 0.3)}]
        rect m3 $dx [expr {$row - 0.3}] $sx [expr {$row + 0.3}]
        stack $sx $row m1 m3
        hline m1 $row $sx [expr {$sign * $ring_x}] 0.6
    }
}

# Drain risers on the axis. Each reaches its lower Cf unit below the array and its upper unit
# in the gap, where n jumps under p on metal3. The jump sits mid-gap because metal3 must keep
# 1.34 um from the MIM plates.
set riser_low [expr {$source_top + 1.0}]
set capm_top [expr {$cf_low + $cf_l / 2.}]
set cross_p [expr {$capm_top + 2.7}]
set cross_n [expr {$cross_p + 0.8}]
set load_y [expr {$cf_up + $cf_l / 2. + 1.8}]
foreach {sign y} [list 1 $cross_p -1 $cross_n] {
    set ax [expr {$sign * $drain_a}]
    set cx [expr {$sign * $cf_in}]
    hline m4 $riser_low $ax $cx 0.3
    top_strip $cx $cf_low $riser_low $cf_l
    hline m4 $y [expr {$ax + $sign * 0.15}] [expr {-$cx}] 0.3
    top_strip [expr {-$cx}] $cf_up $y $cf_l
    top_strip [expr {-$cx}] $cf_up $load_y $cf_l
}
vline m4 $drain_a $drain_up [expr {$cross_p + 0.15}] 0.3
vline m4 -$drain_a $drain_up [expr {$cross_p - 0.8}] 0.3
vline m3 -$drain_a [expr {$cross_p - 0.8}] [expr {$cross_p + 0.8}] 0.3
stack -$drain_a [expr {$cross_p - 0.8}] m3 m4
stack -$drain_a $cross_n m3 m4

# load rows: the p chain starts on the left of the bottom row and changes column every row
set rl_x [expr {$rl_w / 2. + 0.9}]
set rl_dummy_x [expr {$rl_x + $rl_w + 1.2}]
set rl_pitch [expr {2 * $rl_half + 2.4}]
set rl_base [expr {$load_y + 0.6 + $rl_pad}]
for {set k 0} {$k < $rl_units} {incr k} {
    set row_y($k) [expr {$rl_base + $k * $rl_pitch}]
    foreach ux [list -$rl_x $rl_x -$rl_dummy_x $rl_dummy_x] { place rl_unit $ux $row_y($k) }
    foreach ux [list -$rl_dummy_x $rl_dummy_x] {
        rect m1 [expr {$ux - $rl_w / 2.}] [expr {$row_y($k) - $rl_pad}] [expr {$ux + $rl_w / 2.}] [expr {$row_y($k) + $rl_pad}]
        hline m1 $row_y($k) $ux [expr {$ux < 0 ? -$ring_x : $ring_x}] 0.6
    }
    if {$k > 0} {
        set low [expr {$row_y([expr {$k - 1}]) + $rl_pad + 0.75}]
        cross m1 m2 [expr {$low + 1.0}] $low 0.3 [expr {$rl_x + 0.5}] [expr {$rl_x + 0.5}] 0.6
        foreach ux [list -$rl_x $rl_x] {
            vline m1 $ux [expr {$row_y([expr {$k - 1}]) + $rl_pad - 0.1}] $low 1.0
            vline m1 $ux [expr {$low + 1.0}] [expr {$row_y($k) - $rl_pad + 0.1}] 1.0
        }
    }
}

# loads to the upper Cf units
foreach sign {-1 1} {
    set ux [expr {$sign * $rl_x}]
    hline m4 $load_y [expr {$sign * $cf_in}] $ux 0.3
    stack $ux $load_y m1 m4
    vline m1 $ux $load_y [expr {$rl_base - $rl_pad + 0.1}] 1.0
}

# vdd bus over the top row
set top_pad [expr {$row_y([expr {$rl_units - 1}]) + $rl_pad}]
set vdd_y [expr {$top_pad + 0.4}]
rect m1 [expr {-$rl_x - 0.5}] [expr {$top_pad - 0.1}] [expr {$rl_x + 0.5}] [expr {$vdd_y + 0.3}]
hline m2 $vdd_y [expr {-$ring_x - 0.6}] [expr {$ring_x + 0.6}] 0.8
foreach ux [list -$rl_x $rl_x] { stack $ux $vdd_y m1 m2 }

# CP: top plates to the sources, bottom plates on one vss plate
set cp_base [expr {$vdd_y + 0.6 + $cp_l / 2. + 0.2}]
lassign [mim_array cp_unit $cp_w $cp_l $cp_base 2.0 1.0] cp_in cp_out cp_edge cp_low cp_up
set cp_half [expr {$cp_l / 2. + 0.2}]
set top [expr {$cp_up + $cp_half + 1.2}]
set p_low [expr {$cp_low + $cp_half + 0.5}]
set p_up [expr {$cp_up - $cp_half - 0.5}]
rect m3 -$cp_edge [expr {$cp_low - $cp_half}] $cp_edge $top
foreach sign {-1 1} {
    set cx [expr {$sign * $cp_in}]
    top_strip $cx $cp_up $p_up $cp_l
    top_strip $cx $cp_low $p_low $cp_l
    hline m4 $p_up $cx [expr {$sign * $spine_source_out}] 0.4
    hline m4 $p_low $cx [expr {$sign * $spine_source_in}] 0.4
    stack [expr {$sign * $spine_source_out}] $p_up m3 m4
    stack [expr {$sign * $spine_source_in}] $p_low m3 m4
    foreach row [list $cp_low $cp_up] { short_mim cp_unit [expr {$sign * $cp_out}] $row $cp_l }
}
for {set vx [expr {-$cp_edge + 0.5}]} {$vx < $cp_edge - 0.4} {set vx [expr {$vx + 1.5}]} {
    stack $vx $top m1 m3
}

# source spines
foreach sign {-1 1} {
    vline m3 [expr {$sign * $spine_source_in}] [expr {$source_up - 0.4}] [expr {$p_low + 0.3}] 1.0
    vline m3 [expr {$sign * $spine_source_out}] [expr {$bottom - 0.8}] [expr {$p_up + 0.3}] 1.0
}

# pair dummies to the ring
foreach sign {-1 1} {
    foreach y [list 0 $row_top] { hline m1 $y [expr {$sign * $dummy_x}] [expr {$sign * $ring_x}] 0.6 }
}

# Guard ring. A tap row between the drain tracks keeps the upper row within 15 um of a tap (LU.2)
# and screens dp from dn.
set tap_y [expr {($drain_low + $drain_up) / 2.}]
foreach sign {-1 1} {
    lassign [lsort -real [list [expr {$sign * ($drain_a + 1.0)}] [expr {$sign * $dummy_x}]]] x1 x2
    ring_side $x1 [expr {$tap_y - 0.3}] $x2 [expr {$tap_y + 0.3}]
    vline m1 [expr {$sign * $dummy_x}] 0 $row_top 0.6
}

ring $ring_x $bottom $top

# pins
set edge_x [expr {$ring_x + 0.6}]
foreach {name sign} {dp -1 dn 1} { pin $name m4 [expr {$sign * $cf_in}] $load_y }
pin inp m3 -$spine_source_out [expr {$bottom - 0.65}]
pin inn m3 $spine_source_out [expr {$bottom - 0.65}]
pin gp m2 -0.6 [expr {$bottom - 0.65}]
pin gn m2 0.6 [expr {$bottom - 0.65}]
pin vdd m2 [expr {-$edge_x + 0.15}] $vdd_y
pin vss m1 [expr {-$ring_x}] [expr {($bottom + $top) / 2.}]

select top cell
puts "lna_core: [format %.2f [expr {2 * $edge_x}]] x [format %.2f [expr {$top - $bottom + 1.4}]] um"
file mkdir $out
gds write $out/lna_core.gds
quit -noprompt
