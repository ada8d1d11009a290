# lna_bias layout: writes $env(LAYOUT_DIR)/lna_bias.gds from the rows in lna_bias_params.tcl
source [file join [file dirname [info script]] lna_bias_params.tcl]
source [file join [file dirname [info script]] draw.tcl]
snap internal
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# Every item of a row brings each of its terminals to a point on metal2 (metal4 for a MIM's
# plates), from which a vertical line rises into the channel above the row. There each net has
# one metal3 track. Channels are joined on metal4, by a short line across one row or by a spine
# right of the rows.

set track_pitch 0.8
set spine_pitch 0.8

# parsing
set kinds {}
set items {}
foreach line [split $rows "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    if {[lindex $line 0] eq "row"} {
        if {[lindex $line 1] ni {passive n p}} { error "unknown row kind: $line" }
        lappend kinds [lindex $line 1]
        lappend items {}
        continue
    }
    if {[lindex $line 0] ni {mos dummy res mim}} { error "unparsed line: $line" }
    if {![llength $kinds]} { error "an item before the first row: $line" }
    lset items end [concat [lindex $items end] [list $line]]
}

# strip pitch as the generator draws it; a single finger has no min_effl rounding
proc strip_pitch {l nf} { expr {$nf == 1 ? $l + 0.29 : [finger_pitch $l]} }

proc cell_name {args} { string map {. p} [join $args _] }

# transistor cell: heads at both ends of every finger, metal1 on every strip
proc mos_cell {model w l nf} {
    set cell [cell_name $model $w $l $nf]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        draw $cell sky130_fd_pr__$model [list w $w l $l nf $nf guard 0 min_allc 0 topc 1 botc 1 viagate 0]
    }
    return $cell
}

proc res_cell {w l} {
    set cell [cell_name res $w $l]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        set device [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w]
        draw $cell sky130_fd_pr__res_high_po_$device [list w $w l $l guard 0]
    }
    return $cell
}

proc mim_cell {w l} {
    set cell [cell_name mim $w $l]
    if {[lsearch [cellname list allcells] $cell] < 0} {
        draw $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]
    }
    return $cell
}

proc put {cell x y} {
    load lna_bias -silent
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc via1_pad {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

# Widths and half heights of the items in a row's flow, for placement.
proc item_size {item} {
    switch [lindex $item 0] {
        mos - dummy {
            lassign $item kind model w l
            set nf [expr {$kind eq "mos" ? [llength $item] - 6 : [lindex $item 4]}]
            set edge [expr {$nf * [strip_pitch $l $nf] / 2.}]
            return [list [expr {$edge + 0.145}] [expr {$edge + 0.66}] [expr {$w / 2.}]]
        }
        res {
            lassign $item kind w l
            return [list [expr {$w / 2. + 0.3}] [expr {$w / 2. + 0.9}] [expr {$l / 2. + 2.28}]]
        }
    }
}

# A transistor group at (x, y). The bottom heads are joined by poly, li and metal1 into the gate
# bar, which leaves on metal2 right of the last strip. The top heads are joined by poly and li
# only, because heads 0.15 um apart break the poly and li spacing. Each strip's metal1 rises over
# the top heads to a via pad, staggered between neighbours so that strips 0.44 um apart still
# clear each other. Returns the terminals.
proc draw_mos {x y model w l gate strips} {
    set nf [expr {[llength $strips] - 1}]
    set pitch [strip_pitch $l $nf]
    set edge [expr {$nf * $pitch / 2.}]
    set hw [expr {$w / 2.}]
    set p [string match pfet* $model]
    put [mos_cell $model $w $l $nf] $x $y

    set head [expr {max($l / 2., 0.165)}]
    set first [expr {$x - $edge + $pitch / 2. - $head}]
    set last [expr {$x + $edge - $pitch / 2. + $head}]
    set shift [expr {$p ? 0.045 : 0}]
    set bar [expr {$y - $hw - 0.275 - $shift}]
    set cap [expr {$y + $hw + 0.275 + $shift}]
    foreach bar_y [list $bar $cap] {
        rect poly $first [expr {$bar_y - 0.165}] $last [expr {$bar_y + 0.165}]
        rect li $first [expr {$bar_y - 0.085}] $last [expr {$bar_y + 0.085}]
    }
    for {set f 0} {$f < $nf} {incr f} {
        square mcon [expr {$x - $edge + ($f + 0.5) * $pitch}] $bar 0.17
    }
    set gate_x [expr {$x + $edge + 0.5}]
    rect m1 $first [expr {$bar - 0.115}] $gate_x [expr {$bar + 0.115}]
    via1_pad $gate_x $bar
    set terminals [list [list $gate $gate_x $bar m2]]

    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x - $edge + $k * $pitch}]
        set pad [expr {$y + $hw + 0.45 + ($k % 2) * 0.5}]
        rect m1 [expr {$sx - 0.115}] [expr {$y + $hw - 0.2}] [expr {$sx + 0.115}] $pad
        via1_pad $sx $pad
        lappend terminals [list [lindex $strips $k] $sx $pad m2]
    }
    return $terminals
}

# A resistor unit at (x, y). The upper head takes its via in the middle, and the lower head jogs
# right into the gap before the next unit, where its line rises past the body.
proc draw_res {x y w l upper lower} {
    put [res_cell $w $l] $x $y
    set head [expr {$l / 2. + 1.0}]
    via1_pad $x [expr {$y + $head}]
    set gap_x [expr {$x + $w / 2. + 0.6}]
    hline m1 [expr {$y - $head}] $x $gap_x 0.32
    via1_pad $gap_x [expr {$y - $head}]
    return [list [list $upper $x [expr {$y + $head}] m2] [list $lower $gap_x [expr {$y - $head}] m2]]
}

# A MIM at (x, y): the top plate leaves on metal4 left of the middle, and the bottom plate on the
# generator's metal4 strip at its east edge.
proc draw_mim {x y w l top bottom} {
    put [mim_cell $w $l] $x $y
    set top_x [expr {$x - 0.73}]
    set bottom_x [expr {$x + $w / 2. + 0.67}]
    return [list [list $top $top_x [expr {$y + $l / 2. - 0.5}] m4] [list $bottom $bottom_x [expr {$y + $l / 2.}] m4]]
}

# Terminal nets of an item, in the order that its draw procedure returns them
proc item_nets {item rail} {
    switch [lindex $item 0] {
        mos { return [concat [lindex $item 4] [lrange $item 5 end]] }
        dummy { return [lrepeat [expr {[lindex $item 4] + 2}] $rail] }
        res { return [lrange $item 3 4] }
        mim { return [lrange $item 3 4] }
    }
}

# Neighbouring resistor heads on one net are joined on metal1, and only the first of them rises
# to the channel. Returns {dropped joins}: the terminal indices left out, and each join as
# {item side}.
proc row_joins {row rail} {
    set dropped {}
    set joins {}
    set index 0
    for {set k 0} {$k < [llength $row]} {incr k} {
        set item [lindex $row $k]
        set next [lindex $row $k+1]
        if {[lindex $item 0] eq "res" && [lindex $next 0] eq "res"} {
            foreach side {upper lower} offset {0 1} {
                if {[lindex $item 3+$offset] eq [lindex $next 3+$offset]} {
                    lappend dropped [expr {$index + 2 + $offset}]
                    lappend joins [list $k $side]
                }
            }
        }
        incr index [llength [item_nets $item $rail]]
    }
    return [list $dropped $joins]
}

proc row_rail {kind} { expr {$kind eq "p" ? "vdd" : "vss"} }

# A net with one terminal in the whole block joins nothing, like the nodes inside a series stack,
# so it gets no track.
set count {}
foreach kind $kinds row $items {
    set rail [row_rail $kind]
    set nets {}
    foreach item $row { set nets [concat $nets [item_nets $item $rail]] }
    set dropped [lindex [row_joins $row $rail] 0]
    for {set k 0} {$k < [llength $nets]} {incr k} {
        if {$k ni $dropped} { dict incr count [lindex $nets $k] }
    }
    if {$kind ne "passive"} { dict incr count $rail }
}
proc routed {net} {
    global count pins_down pins_up
    expr {[dict get $count $net] > 1 || $net in $pins_down || $net in $pins_up}
}

load lna_bias -silent

# rows and their channels, from the bottom
set row_bottom 0
set right 0
set terminals {}
set channels {}
set with_mims {}
for {set r 0} {$r < [llength $kinds]} {incr r} {
    set kind [lindex $kinds $r]
    set row [lindex $items $r]
    set rail [row_rail $kind]

    # A MIM stands over its row, clear of both channels, so it takes no place in the row.
    set over [lsearch -all -inline -index 0 $row mim]
    set row [lsearch -all -inline -not -index 0 $row mim]
    lappend with_mims [llength $over]

    # height
    set half 0
    foreach item $row { set half [expr {max($half, [lindex [item_size $item] 2])}] }
    set below [expr {$kind eq "passive" ? $half : $half + 1.3}]
    set above [expr {$kind eq "passive" ? $half : $half + 2.05}]
    set y [expr {$row_bottom + $below}]

    # items, left to right
    set cursor 2.0
    set row_terminals {}
    set units {}
    set places {}
    foreach item $row {
        lassign [item_size $item] left right_edge
        set x [expr {$cursor + $left}]
        lappend places $x
        switch [lindex $item 0] {
            mos {
                lassign $item _ model w l gate
                set found [draw_mos $x $y $model $w $l $gate [lrange $item 5 end]]
            }
            dummy {
                lassign $item _ model w l nf
                set found [draw_mos $x $y $model $w $l $rail [lrepeat [expr {$nf + 1}] $rail]]
            }
            res {
                lassign $item _ w l upper lower body
                set found [draw_res $x $y $w $l $upper $lower]
                lappend units [list $x $w $l $upper $lower $body]
            }
        }
        if {[lmap terminal $found {lindex $terminal 0}] ne [item_nets $item $rail]} { error "terminals out of order: $item" }
        set row_terminals [concat $row_terminals $found]
        set cursor [expr {$x + $right_edge + 0.5}]
    }
    set row_right [expr {$cursor - 0.5}]

    # capm keeps 1.34 um from the tracks on either side
    set cursor 2.0
    set over_y [expr {$y + ($above - $below) / 2. + 0.2}]
    foreach item $over {
        lassign $item _ w l top bottom
        if {$l / 2. + 0.2 > ($below + $above - 0.48) / 2.} { error "a MIM taller than its row: $item" }
        set x [expr {$cursor + $w / 2. + 0.93}]
        set row_terminals [concat $row_terminals [draw_mim $x $over_y $w $l $top $bottom]]
        set cursor [expr {$x + $w / 2. + 0.93 + 2.0}]
    }
    if {$cursor - 2.0 > $row_right} { error "the MIMs over row $r are wider than it" }

    # resistor heads joined
    lassign [row_joins $row $rail] dropped joins
    foreach join $joins {
        lassign $join k side
        set l [lindex $row $k 2]
        set head_y [expr {$side eq "upper" ? $y + $l / 2. + 1.0 : $y - $l / 2. - 1.0}]
        hline m1 $head_y [lindex $places $k] [lindex $places $k+1] 0.5
    }

    # Units with their body on vdd stand in one n-well, tied through a lower head on vdd.
    set well {}
    foreach unit $units {
        lassign $unit x w l upper lower body
        if {$body eq "vss"} { continue }
        if {$body ne "vdd"} { error "resistor body must be vss or vdd" }
        set head_bottom [expr {$y - $l / 2. - 2.1}]
        rect nwell [expr {$x - $w / 2. - 1.1}] [expr {$head_bottom - 2.0}] [expr {$x + $w / 2. + 1.1}] [expr {$y + $l / 2. + 2.9}]
        ring_side [expr {$x - $w / 2. - 0.9}] [expr {$head_bottom - 1.5}] [expr {$x + $w / 2. + 0.9}] [expr {$head_bottom - 0.9}] nsd
        if {$lower eq "vdd"} {
            vline m1 $x [expr {$head_bottom - 1.2}] [expr {$head_bottom + 0.5}] 0.6
            lappend well tied
        } else {
            lappend well open
        }
    }
    if {[llength $well] && "tied" ni $well} { error "an n-well of resistors with no tie" }

    # taps above and below a transistor row, joined at its left end, and its n-well
    if {$kind ne "passive"} {
        set tap_low [expr {$y - $half - 1.3}]
        set tap_high [expr {$y + $half + 1.45}]
        set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
        ring_side 0.6 $tap_low [expr {$row_right + 0.6}] [expr {$tap_low + 0.6}] $diffusion
        ring_side 0.6 $tap_high [expr {$row_right + 0.6}] [expr {$tap_high + 0.6}] $diffusion
        vline m1 0.9 $tap_low [expr {$tap_high + 0.6}] 0.6
        via1_pad 0.9 [expr {$tap_high + 0.3}]
        lappend row_terminals [list $rail 0.9 [expr {$tap_high + 0.3}] m2]
        if {$kind eq "p"} {
            rect nwell 0 [expr {$tap_low - 0.4}] [expr {$row_right + 1.2}] [expr {$tap_high + 1.0}]
        }
        set row_right [expr {$row_right + 1.2}]
    }
    set right [expr {max($right, $row_right)}]

    set kept {}
    for {set k 0} {$k < [llength $row_terminals]} {incr k} {
        set terminal [lindex $row_terminals $k]
        if {$k ni $dropped && [routed [lindex $terminal 0]]} { lappend kept $terminal }
    }
    lappend terminals $kept

    # channel: one track per net, in order of the net's leftmost terminal
    set row_bottom [expr {$y + $above + 0.9}]
    set nets {}
    foreach terminal [lsort -real -index 1 $kept] {
        set net [lindex $terminal 0]
        if {$net ni $nets} { lappend nets $net }
    }
    set track_y {}
    set k 0
    foreach net $nets {
        dict set track_y $net [expr {$row_bottom + 0.4 + $k * $track_pitch}]
        incr k
    }
    lappend channels $track_y
    set row_bottom [expr {$row_bottom + 0.4 + max(0, [llength $nets] - 1) * $track_pitch + 0.9}]
}

# Which channels each net reaches. A net in two neighbouring channels crosses the row between
# them on a short metal4 line of its own, at its leftmost terminal in the upper row or the first
# free place right of it, unless either row holds a MIM. Pins and every other net that reaches
# more than one channel run to a spine.
set reach {}
for {set r 0} {$r < [llength $channels]} {incr r} {
    foreach net [dict keys [lindex $channels $r]] { dict lappend reach $net $r }
}
foreach pin [concat $pins_down $pins_up] {
    if {![dict exists $reach $pin]} { error "pin $pin reaches no channel" }
}
set local {}
set taken {}
foreach net [lsort [dict keys $reach]] {
    set rows_of [dict get $reach $net]
    if {[llength $rows_of] != 2 || $net in $pins_down || $net in $pins_up} { continue }
    lassign $rows_of low high
    if {$high != $low + 1 || [lindex $with_mims $low] || [lindex $with_mims $high]} { continue }
    set x [tcl::mathfunc::min {*}[lmap terminal [lindex $terminals $high] {
        expr {[lindex $terminal 0] eq $net ? [lindex $terminal 1] : 1e9}
    }]]
    while {[llength [lmap used [dict get [dict merge [dict create $high {}] $taken] $high] {
        if {abs($used - $x) < $spine_pitch} { set used } else { continue }
    }]]} {
        set x [expr {$x + $spine_pitch}]
    }
    dict lappend taken $high $x
    dict set local $net [list $x $low $high]
}
set spined {}
foreach net [lsort [dict keys $reach]] {
    if {[dict exists $local $net]} { continue }
    if {[llength [dict get $reach $net]] > 1 || $net in $pins_down || $net in $pins_up} { lappend spined $net }
}

# Spines whose spans do not overlap share a slot, the lowest free one.
set span {}
for {set r 0} {$r < [llength $channels]} {incr r} {
    dict for {net ty} [lindex $channels $r] {
        if {$net ni $spined} { continue }
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] bottom_y top_y
            dict set span $net [list [expr {min($bottom_y, $ty)}] [expr {max($top_y, $ty)}]]
        } else {
            dict set span $net [list $ty $ty]
        }
    }
}
set slot_top {}
set spine_x {}
foreach net [lsort -real -index 1 [lmap net $spined {list $net [lindex [dict get $span $net] 0]}]] {
    set net [lindex $net 0]
    lassign [dict get $span $net] bottom_y top_y
    set slot 0
    while {$slot < [llength $slot_top] && [lindex $slot_top $slot] > $bottom_y - 2.0} { incr slot }
    if {$slot == [llength $slot_top]} { lappend slot_top $top_y } else { lset slot_top $slot $top_y }
    dict set spine_x $net [expr {$right + 1.0 + $slot * $spine_pitch}]
}

# rising lines, tracks and spines
for {set r 0} {$r < [llength $channels]} {incr r} {
    set track_y [lindex $channels $r]
    set ends {}
    foreach terminal [lindex $terminals $r] {
        lassign $terminal net x y layer
        set ty [dict get $track_y $net]
        if {$layer eq "m2"} {
            vline m2 $x $y [expr {$ty + 0.225}] 0.28
            square via2 $x $ty 0.28
            square m3 $x $ty 0.4
        } else {
            vline m4 $x $y [expr {$ty + 0.22}] 0.6
            stack $x $ty m3 m4
        }
        if {[dict exists $ends $net]} {
            lassign [dict get $ends $net] low high
            dict set ends $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set ends $net [list $x $x]
        }
    }
    dict for {net ends_x} $ends {
        lassign $ends_x low high
        set ty [dict get $track_y $net]
        if {[dict exists $local $net]} {
            set lx [lindex [dict get $local $net] 0]
            set low [expr {min($low, $lx)}]
            set high [expr {max($high, $lx)}]
            stack $lx $ty m3 m4
        }
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            set high $sx
            stack $sx $ty m3 m4
        }
        # metal3 needs 0.24 um2
        hline m3 $ty [expr {$low - 0.2}] [expr {max($high, $low + 0.4) + 0.2}] 0.4
    }
}
dict for {net sx} $spine_x {
    lassign [dict get $span $net] bottom_y top_y
    vline m4 $sx [expr {$bottom_y - 0.5}] [expr {$top_y + 0.5}] 0.44
}
dict for {net place} $local {
    lassign $place x low high
    vline m4 $x [dict get [lindex $channels $low] $net] [dict get [lindex $channels $high] $net] 0.44
}

# pins
foreach pin $pins_down {
    pin $pin m4 [dict get $spine_x $pin] [lindex [dict get $span $pin] 0]
}
foreach pin $pins_up {
    pin $pin m4 [dict get $spine_x $pin] [lindex [dict get $span $pin] 1]
}

select top cell
set box [box values]
puts "lna_bias: [format %.2f [expr {([lindex $box 2] - [lindex $box 0]) / 200.}]] x [format %.2f [expr {([lindex $box 3] - [lindex $box 1]) / 200.}]] um"
file mkdir $out
gds write $out/lna_bias.gds
quit -noprompt
