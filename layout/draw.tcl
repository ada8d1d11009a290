# Drawing helpers shared by the block scripts, in um

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
proc hline {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w/2.}] $x2 [expr {$y + $w/2.}] }
proc vline {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.}] $y1 [expr {$x + $w/2.}] $y2 }
proc square {layer x y s} { rect $layer [expr {$x - $s/2.}] [expr {$y - $s/2.}] [expr {$x + $s/2.}] [expr {$y + $s/2.}] }

# single-cut via stack between two metals, pads first and then the cuts
proc stack {x y from to} {
    set metals {m1 m2 m3 m4}
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    if {$i > $j} { lassign [list $j $i] i j }
    for {set k $i} {$k < $j} {incr k} {
        set size [lindex {0.26 0.28 0.32} $k]
        square [lindex $metals $k] $x $y [expr {$size + 0.12}]
        square [lindex $metals $k+1] $x $y [expr {$size + 0.12}]
    }
    # a lone metal3 pad between via2 and via3 is under the minimum area
    if {$i <= 1 && $j >= 3} { square m3 $x $y 0.5 }
    for {set k $i} {$k < $j} {incr k} {
        square [lindex {via1 via2 via3} $k] $x $y [lindex {0.26 0.28 0.32} $k]
    }
}

# place a cell with its origin at (x, y), flipped left to right on the left half and upside
# down if asked
proc place {cell x y {upside_down 0}} {
    set flip [expr {$x < 0 ? ($upside_down ? "180" : "h") : ($upside_down ? "v" : "")}]
    getcell $cell {*}$flip child 0 0 parent ${x}um ${y}um
}

# a kit device drawn by its generator into a cell of its own
proc draw {cell device parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $parameters]
}

# finger pitch as the generator draws it, with min_effl and the grid rounding
proc finger_pitch {l} { expr {2 * ceil((max($l, 0.185) / 2. + 0.29) * 200) / 200. - 0.29} }

# tap strip, li and metal1 over it: the substrate's (psd), or an n-well's (nsd)
proc ring_side {x1 y1 x2 y2 {diffusion psd}} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}]
    set along [expr {$x2 - $x1 > $y2 - $y1 ? {0.5 0.215} : {0.215 0.5}}]
    lassign $along dx dy
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    }
}

# guard ring of 0.6 um strips centred on x = -ring_x and ring_x, y = bottom and top
proc ring {ring_x bottom top} {
    set r [expr {$ring_x + 0.3}]
    ring_side -$r [expr {$bottom - 0.3}] $r [expr {$bottom + 0.3}]
    ring_side -$r [expr {$top - 0.3}] $r [expr {$top + 0.3}]
    ring_side -$r [expr {$bottom - 0.3}] -[expr {$ring_x - 0.3}] [expr {$top + 0.3}]
    ring_side [expr {$ring_x - 0.3}] [expr {$bottom - 0.3}] $r [expr {$top + 0.3}]
}

# pin: a labelled square on metal in the top cell
proc pin {name layer x y} {
    square $layer $x $y 0.3
    label $name c $layer
    port make
}
