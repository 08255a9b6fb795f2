# Bandgap core layout

# Start an empty top cell
drc off
snap internal
load bgr_core
set vias {}

# Round to the 5 nm grid
proc snapped {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Set the cursor box in microns
proc at {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

# Wires given by their centre line and width
proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# Contacts get their landing pads now and their cuts at the end, after every wire
proc contact {kind x y} {
    switch $kind {
        mcon { set pads {locali metal1}; set pad 0.185 }
        via1 { set pads {metal1 metal2}; set pad 0.2 }
        via2 { set pads {metal2 metal3}; set pad 0.25 }
        via3 { set pads {metal3 metal4}; set pad 0.3 }
    }
    foreach layer $pads {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    lappend ::vias [list $kind $x $y]
}

proc cut_contacts {} {
    array set size {mcon 0.085 via1 0.13 via2 0.14 via3 0.16}
    foreach item $::vias {
        lassign $item kind x y
        set half $size($kind)
        rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Place a kit device with its generator; the box corner sets its origin
proc device {cell name x y args} {
    at $x $y $x $y
    magic::gencell sky130::$cell $name {*}$args
}

# Label a port on a metal shape that reaches the block edge
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}


# ---------------------------------------------------------------------------
# Resistor array: four rows of one res_high_po unit (w 1.41, l 7.5), 134 columns
# ---------------------------------------------------------------------------

set pitch 1.89
set columns 134
array set rowy {T 52.0 C 68.0 B 84.0 A 100.0}
set rail_left -1.2
set rail_right 253.9

proc colx {c} { return [expr {$c * $::pitch}] }
proc padx {c} { return [expr {$c * $::pitch + 0.705}] }
proc pady {row side} {
    if {$side eq "bottom"} { return [expr {$::rowy($row) + 1.08}] }
    return [expr {$::rowy($row) + 10.58}]
}
proc padspan {row side} {
    set y $::rowy($row)
    if {$side eq "bottom"} { return [list [expr {$y + 0.03}] [expr {$y + 2.135}]] }
    return [list [expr {$y + 9.525}] [expr {$y + 11.63}]]
}
proc opposite {side} { if {$side eq "top"} { return bottom } ; return top }

# Join the head pads of columns c1..c2 on one side
proc strip {row side c1 c2} {
    lassign [padspan $row $side] y1 y2
    if {$c1 > $c2} { lassign [list $c2 $c1] c1 c2 }
    rect metal1 [expr {[colx $c1] + 0.05}] $y1 [expr {[colx $c2] + 1.36}] $y2
}

# Bridge two units of a series chain: next to each other, over one unit in
# metal 1 outside the heads, or over one unit in metal 2 on the heads
proc bridge {style row side c1 c2} {
    set y $::rowy($row)
    switch $style {
        adjacent { strip $row $side $c1 $c2 }
        outer {
            if {$side eq "bottom"} {
                set inner [expr {$y + 0.5}]; set bar [expr {$y - 0.8}]
            } else {
                set inner [expr {$y + 11.1}]; set bar [expr {$y + 12.46}]
            }
            foreach c [list $c1 $c2] { vwire metal1 [padx $c] $inner $bar 0.4 }
            hwire metal1 $bar [padx $c1] [padx $c2] 0.4
        }
        over {
            set yp [pady $row $side]
            contact via1 [padx $c1] $yp
            contact via1 [padx $c2] $yp
            hwire metal2 $yp [padx $c1] [padx $c2] 0.4
        }
    }
}

# Series chain through the listed columns, entered on the given side of the first
proc chain {style row cols entry} {
    set side [opposite $entry]
    for {set i 0} {$i < [llength $cols] - 1} {incr i} {
        bridge $style $row $side [lindex $cols $i] [lindex $cols [expr {$i + 1}]]
        set side [opposite $side]
    }
    return $side
}

# Quarter sections of four parallel units from column first; node j of count+1
# sits on side0 for even j
proc sections {row first count side0} {
    for {set j 0} {$j <= $count} {incr j} {
        set side [expr {$j % 2 == 0 ? $side0 : [opposite $side0]}]
        set c1 [expr {max($first, $first + 4 * ($j - 1))}]
        set c2 [expr {min($first + 4 * $count - 1, $first + 4 * $j + 3)}]
        strip $row $side $c1 $c2
    }
}
proc section_side {j side0} { return [expr {$j % 2 == 0 ? $side0 : [opposite $side0]}] }

# Short dummy units to the edge rail, both heads
proc dummies {row c1 c2 edge {top_to {}}} {
    set rail [expr {$edge eq "left" ? $::rail_left : $::rail_right}]
    foreach side {top bottom} {
        set from $c1; set to $c2
        if {$side eq "top" && $top_to ne ""} {
            if {$edge eq "left"} { set to $top_to } else { set from $top_to }
        }
        strip $row $side $from $to
        lassign [padspan $row $side] y1 y2
        if {$edge eq "left"} {
            rect metal1 [expr {$rail - 0.3}] $y1 [expr {[colx $from] + 0.1}] $y2
        } else {
            rect metal1 [expr {[colx $to] + 1.3}] $y1 [expr {$rail + 0.3}] $y2
        }
    }
}

proc range {a b {step 1}} {
    set out {}
    if {$step > 0} {
        for {set i $a} {$i <= $b} {incr i $step} { lappend out $i }
    } else {
        for {set i $a} {$i >= $b} {incr i $step} { lappend out $i }
    }
    return $out
}

# Draw the four rows
foreach row {T C B A} {
    device sky130_fd_pr__res_high_po_1p41 res_$row 0 $rowy($row) \
        w 1.41 l 7.5 nx $columns guard 0
}

# Edge rails for the dummies
rect metal1 [expr {$rail_left - 0.3}] [expr {$rowy(T) + 0.03}] [expr {$rail_left + 0.3}] [expr {$rowy(A) + 11.63}]
rect metal1 [expr {$rail_right - 0.3}] 0.0 [expr {$rail_right + 0.3}] 157.63

# Row T: Rout in 33 quarter sections from rout_base (col 1, bottom) to rout_top (col 132, top)
dummies T 0 0 left
dummies T 133 133 right
sections T 1 33 bottom

# Row C: second halves of R2a (even columns) and R2b (odd columns), ending on VSS at the right
dummies C 0 14 left
dummies C 119 133 right 117
chain outer C [range 16 118 2] top
chain over C [range 15 117 2] top

# Row B: first halves of R2a and R2b, entered at the right from va and vb
dummies B 0 13 left
dummies B 120 133 right
chain outer B [range 118 14 -2] top
chain over B [range 119 15 -2] top

# Row A: Rout base (VSS to rout_base), R1 base units and R1 quarter sections up to vb
dummies A 0 16 left 17
dummies A 117 133 right
chain adjacent A [range 17 63] top
chain adjacent A [range 64 72] bottom
sections A 73 11 top
strip A top 72 76

# Jumpers from row B down to row C at the left end
set yb $rowy(B)
vwire metal1 [padx 14] [expr {$yb + 0.5}] [expr {$yb - 2.25}] 0.4
hwire metal1 [expr {$yb - 2.25}] [padx 14] [padx 16] 0.4
vwire metal1 [padx 16] [expr {$yb - 2.25}] [expr {$rowy(C) + 11.1}] 0.4
contact via1 [padx 15] [pady B bottom]
contact via1 [padx 15] [pady C top]
vwire metal2 [padx 15] [pady B bottom] [pady C top]


# ---------------------------------------------------------------------------
# Transmission gates and trees
# ---------------------------------------------------------------------------

# One gate at column x: nfet (origin yn) above pfet; a on the left strips, b on the right
proc tgate {name x yn} {
    set nx [expr {$x - 0.57}]
    set yp [expr {$yn - 6.31}]
    device sky130_fd_pr__nfet_01v8_lvt ${name}_n $nx $yn w 4 l 1 nf 1 botc 0
    device sky130_fd_pr__pfet_01v8_lvt ${name}_p $nx $yp w 4 l 0.35 nf 1 topc 0
    rect metal1 [expr {$x - 0.115}] [expr {$yn - 1.475}] [expr {$x + 0.115}] [expr {$yn + 0.475}]
    rect metal1 [expr {$x + 1.175}] [expr {$yn - 0.65}] [expr {$x + 1.405}] [expr {$yn + 0.475}]
    rect metal1 [expr {$x + 0.525}] [expr {$yn - 1.475}] [expr {$x + 0.755}] [expr {$yn - 0.35}]
    rect metal1 [expr {$x + 0.525}] [expr {$yn - 0.65}] [expr {$x + 1.405}] [expr {$yn - 0.35}]
    contact via1 $x [expr {$yn + 2.475}]
    contact via1 [expr {$x + 1.29}] [expr {$yn + 2.475}]
    rect metal1 [expr {$x + 0.495}] [expr {$yn + 4.635}] [expr {$x + 0.795}] [expr {$yn + 6.1}]
    contact via1 [expr {$x + 0.645}] [expr {$yn + 5.9}]
    rect metal1 [expr {$x + 0.17}] [expr {$yp - 1.0}] [expr {$x + 0.47}] [expr {$yp + 0.63}]
    rect metal1 [expr {$x - 1.27}] [expr {$yp - 1.0}] [expr {$x + 0.47}] [expr {$yp - 0.7}]
    contact via1 [expr {$x - 1.07}] [expr {$yp - 0.85}]
}

# Terminal points of a gate at column x
proc tg_a {x yn} { return [list $x [expr {$yn + 2.475}]] }
proc tg_b {x yn} { return [list [expr {$x + 1.29}] [expr {$yn + 2.475}]] }
proc tg_ng {x yn} { return [list [expr {$x + 0.645}] [expr {$yn + 5.9}]] }
proc tg_pg {x yn} { return [list [expr {$x - 1.07}] [expr {$yn - 7.16}]] }

# Drop a metal 2 line from a terminal to a metal 3 track and record the track's extent
proc to_track {point track} {
    upvar #0 track_y track_y track_x track_x
    lassign $point x y
    vwire metal2 $x $y $track_y($track)
    contact via2 $x $track_y($track)
    lappend track_x($track) $x
}

# Binary tree of gates: leaves at xs on row yn0, inner levels on row yn1 in
# in-order slots; node tracks are named node_L_i, the output track out
proc tree {prefix xs bits yn0 yn1 out} {
    upvar #0 track_y track_y track_x track_x
    set levels [llength $bits]
    set nleaves [llength $xs]

    # Leaf row: level 0
    for {set k 0} {$k < $nleaves} {incr k} {
        set x [lindex $xs $k]
        tgate ${prefix}_0_$k $x $yn0
        set bit [lindex $bits 0]
        lassign [expr {$k % 2 == 0 ? {_n _b} : {_b _n}}] ng pg
        to_track [tg_ng $x $yn0] $bit$ng/n0
        to_track [tg_pg $x $yn0] $bit$pg/p0
        to_track [tg_b $x $yn0] node_1_[expr {$k / 2}]
    }

    # Inner row: slot s holds level L = 1 + trailing ones of s
    for {set s 0} {$s < $nleaves - 1} {incr s} {
        set level 1
        set t $s
        while {$t % 2 == 1} { incr level; set t [expr {$t / 2}] }
        if {$level >= $levels} { continue }
        set index [expr {$s >> $level}]
        set x [lindex $xs $s]
        tgate ${prefix}_${level}_$index $x $yn1
        set bit [lindex $bits $level]
        lassign [expr {$index % 2 == 0 ? {_n _b} : {_b _n}}] ng pg
        to_track [tg_ng $x $yn1] $bit$ng/n1
        to_track [tg_pg $x $yn1] $bit$pg/p1
        to_track [tg_a $x $yn1] node_${level}_$index
        if {$level == $levels - 1} {
            to_track [tg_b $x $yn1] $out
        } else {
            to_track [tg_b $x $yn1] node_[expr {$level + 1}]_[expr {$index / 2}]
        }
    }
}

# Paint every recorded track between its outermost drops
proc draw_tracks {} {
    upvar #0 track_y track_y track_x track_x
    foreach name [array names track_x] {
        set xs [lsort -real $track_x($name)]
        hwire metal3 $track_y($name) [lindex $xs 0] [lindex $xs end] 0.4
    }
}

# Body rails of a gate row in local interconnect, merged with the guard rings
proc tree_rails {x1 x2 yn} {
    set yp [expr {$yn - 6.31}]
    rect locali $x1 [expr {$yn + 5.175}] $x2 [expr {$yn + 5.6}]
    rect locali $x1 [expr {$yp - 0.5}] $x2 [expr {$yp + 0.085}]
}

# Bit buffer: two inverters stacked, each nfet left of pfet; VSS on the left
# strip, VDD on the right strip, bit_n then bit_b
proc inverter {name bx by} {
    device sky130_fd_pr__nfet_01v8 ${name}_n $bx $by w 0.42 l 0.15 nf 1
    device sky130_fd_pr__pfet_01v8 ${name}_p [expr {$bx + 2.58}] $by w 0.84 l 0.15 nf 1
    set ym [expr {$by + 1.0}]
    # Source of the nfet to the VSS line, tying its ring
    rect metal1 [expr {$bx - 0.95}] [expr {$ym - 0.15}] [expr {$bx + 0.685}] [expr {$ym + 0.15}]
    contact mcon $bx $ym
    # Drains joined
    rect metal1 [expr {$bx + 0.895}] [expr {$ym - 0.15}] [expr {$bx + 3.265}] [expr {$ym + 0.15}]
    # Source of the pfet to the VDD line, tying its ring
    rect metal1 [expr {$bx + 3.475}] [expr {$ym - 0.15}] [expr {$bx + 4.95}] [expr {$ym + 0.15}]
    contact mcon [expr {$bx + 4.16}] $ym
    # Gates joined above both devices
    rect metal1 [expr {$bx + 0.645}] [expr {$by + 1.365}] [expr {$bx + 0.935}] [expr {$by + 3.2}]
    rect metal1 [expr {$bx + 3.225}] [expr {$by + 1.875}] [expr {$bx + 3.515}] [expr {$by + 3.2}]
    rect metal1 [expr {$bx + 0.645}] [expr {$by + 2.9}] [expr {$bx + 3.515}] [expr {$by + 3.2}]
}

# A bit buffer at (bx, by); returns the input point and both output rows
proc buffer {name bx by} {
    inverter ${name}_1 $bx $by
    inverter ${name}_2 $bx [expr {$by + 3.0}]
    # First output up to the second input, with a metal 3 drop for bit_n
    contact via1 [expr {$bx + 2.0}] [expr {$by + 1.0}]
    vwire metal2 [expr {$bx + 2.0}] [expr {$by + 1.0}] [expr {$by + 6.05}]
    contact via1 [expr {$bx + 2.0}] [expr {$by + 6.05}]
    contact via2 [expr {$bx + 2.0}] [expr {$by + 2.0}]
    # Second output for bit_b
    contact via1 [expr {$bx + 2.6}] [expr {$by + 4.0}]
    vwire metal2 [expr {$bx + 2.6}] [expr {$by + 4.0}] [expr {$by + 4.9}]
    contact via2 [expr {$bx + 2.6}] [expr {$by + 4.9}]
    # Input
    contact via1 [expr {$bx + 1.0}] [expr {$by + 3.05}]
    return [list [list [expr {$bx + 1.0}] [expr {$by + 3.05}]] \
                 [list [expr {$bx + 2.0}] [expr {$by + 2.0}]] \
                 [list [expr {$bx + 2.6}] [expr {$by + 4.9}]]]
}

# Power lines of a buffer column
proc buffer_power {bx y1 y2} {
    vwire metal1 [expr {$bx - 0.8}] $y1 $y2 0.4
    vwire metal1 [expr {$bx + 4.8}] $y1 $y2 0.4
}

# Buffer output to its signal line, in metal 3
proc feed {point x_signal track} {
    upvar #0 track_x track_x
    lassign $point x y
    hwire metal3 $y $x $x_signal 0.4
    contact via2 $x_signal $y
}

# Vertical signal line of one bit polarity through its tracks
proc signal_line {x tracks} {
    upvar #0 track_y track_y track_x track_x
    set ys {}
    foreach track $tracks {
        lappend ys $track_y($track)
        contact via2 $x $track_y($track)
        lappend track_x($track) $x
    }
    set ys [lsort -real $ys]
    vwire metal2 $x [lindex $ys 0] [lindex $ys end]
    return [list [lindex $ys 0] [lindex $ys end]]
}


# ---------------------------------------------------------------------------
# Output tree below row T: 32 leaves on the Rout taps, five bits, out to vref
# ---------------------------------------------------------------------------

set out_bits {half code0 code1 code2 code3}
set yn0 43.0
set yn1 20.1
set leaf_x {}
for {set k 0} {$k < 32} {incr k} { lappend leaf_x [padx [expr {4 * $k + 4}]] }

# Track heights
set track_y(half_n/n0) 50.5
set track_y(half_b/n0) 49.7
set track_y(half_b/p0) 35.09
set track_y(half_n/p0) 34.29
set y 32.29
foreach bit {code0 code1 code2 code3} {
    foreach pol {_n _b} { set track_y($bit$pol/n1) $y; set y [expr {$y - 0.8}] }
}
set y 12.19
foreach bit {code0 code1 code2 code3} {
    foreach pol {_n _b} { set track_y($bit$pol/p1) $y; set y [expr {$y - 0.8}] }
}
for {set i 0} {$i < 16} {incr i} { set track_y(node_1_$i) 33.29 }
for {set i 0} {$i < 8} {incr i} { set track_y(node_2_$i) 5.79 }
for {set i 0} {$i < 4} {incr i} { set track_y(node_3_$i) 4.99 }
for {set i 0} {$i < 2} {incr i} { set track_y(node_4_$i) 4.19 }
set track_y(vref) 3.39

tree out $leaf_x $out_bits $yn0 $yn1 vref
tree_rails 2.8 [expr {[lindex $leaf_x end] + 2.2}] $yn0
tree_rails 2.8 [expr {[lindex $leaf_x end] + 2.2}] $yn1

# Taps from row T down to the leaves
for {set j 1} {$j <= 32} {incr j} {
    set side [section_side $j bottom]
    set x [padx [expr {4 * $j}]]
    contact via1 $x [pady T $side]
    vwire metal2 $x [pady T $side] [expr {$yn0 + 2.475}]
}

# Signal lines at the left end and the buffers that drive them
set signal_x 5.5
set buffer_at {half {-14.0 38.0} code0 {-14.0 10.7} code1 {-14.0 16.7} code2 {-27.0 12.2} code3 {-27.0 18.2}}
set input_x {half -17.6 code0 -16.0 code1 -16.8 code2 -29.0 code3 -29.8}
foreach bit $out_bits {
    set row [expr {$bit eq "half" ? 0 : 1}]
    lassign [dict get $buffer_at $bit] bx by
    lassign [buffer buf_$bit $bx $by] input out_n out_b
    foreach pol {_n _b} point [list $out_n $out_b] {
        signal_line $signal_x [list $bit$pol/n$row $bit$pol/p$row]
        feed $point $signal_x $bit$pol
        set signal_x [expr {$signal_x - 0.8}]
    }
    # Input down to the bottom edge
    lassign $input x y
    set xi [dict get $input_x $bit]
    hwire metal2 $y $x $xi
    vwire metal2 $xi $y 0.3
    pin $bit metal2 [expr {$xi - 0.15}] 0.0 [expr {$xi + 0.15}] 0.6
}
buffer_power -14.0 0.65 51.2
buffer_power -27.0 0.65 51.2

# vref down to the bottom edge
set xv [lindex $leaf_x 15]
vwire metal2 $xv $track_y(vref) 0.3
contact via2 $xv $track_y(vref)
lappend track_x(vref) $xv
pin vref metal2 [expr {$xv - 0.15}] 0.0 [expr {$xv + 0.15}] 0.6

# Tree supplies: VSS down to the bottom bus, VDD up and across to the left bus
vwire metal1 3.0 0.65 [expr {$yn0 + 5.4}] 0.4
contact mcon 3.0 [expr {$yn0 + 5.4}]
contact mcon 3.0 [expr {$yn1 + 5.4}]
vwire metal1 4.0 [expr {$yn1 - 6.5}] 51.2 0.4
contact mcon 4.0 [expr {$yn0 - 6.5}]
contact mcon 4.0 [expr {$yn1 - 6.5}]
hwire metal1 51.2 4.0 -33.0 0.4


# ---------------------------------------------------------------------------
# TC tree above row A: 8 leaves on the R1 taps, three bits, out to vt
# ---------------------------------------------------------------------------

set ya $rowy(A)
set tc_bits {tc0 tc1 tc2}
set tn0 121.26
set tn1 140.96
set tc_x {}
for {set k 0} {$k < 8} {incr k} { lappend tc_x [padx [expr {88 + 4 * $k}]] }

set track_y(tc0_b/p0) 112.6
set track_y(tc0_n/p0) 113.4
set track_y(tc0_n/n0) 127.9
set track_y(tc0_b/n0) 128.7
for {set i 0} {$i < 4} {incr i} { set track_y(tcnode_1_$i) 129.7 }
set y 130.7
foreach bit {tc1 tc2} {
    foreach pol {_n _b} { set track_y($bit$pol/p1) $y; set y [expr {$y + 0.8}] }
}
set y 147.6
foreach bit {tc1 tc2} {
    foreach pol {_n _b} { set track_y($bit$pol/n1) $y; set y [expr {$y + 0.8}] }
}
for {set i 0} {$i < 2} {incr i} { set track_y(tcnode_2_$i) 151.0 }
set track_y(vt) 151.8

# The TC tree shares the tree procedure with its own node names
proc tc_tree {} {
    upvar #0 tc_x xs tc_bits bits tn0 yn0 tn1 yn1 track_y track_y track_x track_x
    set levels 3
    for {set k 0} {$k < 8} {incr k} {
        set x [lindex $xs $k]
        tgate tc_0_$k $x $yn0
        lassign [expr {$k % 2 == 0 ? {_n _b} : {_b _n}}] ng pg
        to_track [tg_ng $x $yn0] tc0$ng/n0
        to_track [tg_pg $x $yn0] tc0$pg/p0
        to_track [tg_b $x $yn0] tcnode_1_[expr {$k / 2}]
    }
    for {set s 0} {$s < 7} {incr s} {
        set level 1
        set t $s
        while {$t % 2 == 1} { incr level; set t [expr {$t / 2}] }
        if {$level >= $levels} { continue }
        set index [expr {$s >> $level}]
        set x [lindex $xs $s]
        tgate tc_${level}_$index $x $yn1
        set bit [lindex $bits $level]
        lassign [expr {$index % 2 == 0 ? {_n _b} : {_b _n}}] ng pg
        to_track [tg_ng $x $yn1] $bit$ng/n1
        to_track [tg_pg $x $yn1] $bit$pg/p1
        to_track [tg_a $x $yn1] tcnode_${level}_$index
        if {$level == $levels - 1} {
            to_track [tg_b $x $yn1] vt
        } else {
            to_track [tg_b $x $yn1] tcnode_[expr {$level + 1}]_[expr {$index / 2}]
        }
    }
}
tc_tree
set tc_right [expr {[lindex $tc_x end] + 2.2}]
tree_rails [expr {[lindex $tc_x 0] - 2.0}] 224.1 $tn0
tree_rails [expr {[lindex $tc_x 0] - 2.0}] 224.1 $tn1

# Taps from row A up to the leaves: R1 nodes 4 to 11 of the quarter sections
for {set q 4} {$q <= 11} {incr q} {
    set side [section_side $q top]
    set x [padx [expr {72 + 4 * $q}]]
    contact via1 $x [pady A $side]
    vwire metal2 $x [pady A $side] [expr {$tn0 + 2.475}]
}

# Supplies at the right end: VSS down to the dummy strip of row A, VDD up to the mirror rail
vwire metal1 222.8 [expr {$ya + 10.5}] [expr {$tn1 + 5.4}] 0.4
contact mcon 222.8 [expr {$tn0 + 5.4}]
contact mcon 222.8 [expr {$tn1 + 5.4}]
vwire metal1 223.8 [expr {$tn0 - 6.5}] 172.0 0.4
contact mcon 223.8 [expr {$tn0 - 6.5}]
contact mcon 223.8 [expr {$tn1 - 6.5}]

# Signal lines and buffers at the right end
set signal_x 224.8
set tc_buffer_y {tc0 116.5 tc1 134.5 tc2 140.5}
foreach bit $tc_bits {
    set row [expr {$bit eq "tc0" ? 0 : 1}]
    lassign [buffer buf_$bit 230.5 [dict get $tc_buffer_y $bit]] input out_n out_b
    foreach pol {_n _b} point [list $out_n $out_b] {
        signal_line $signal_x [list $bit$pol/n$row $bit$pol/p$row]
        feed $point $signal_x $bit$pol
        set signal_x [expr {$signal_x + 0.8}]
    }
    lassign $input x y
    set xe 383.04
    hwire metal2 $y $x $xe
    pin $bit metal2 [expr {$xe - 0.6}] [expr {$y - 0.15}] $xe [expr {$y + 0.15}]
}
buffer_power 230.5 [expr {$ya + 10.5}] 146.5
vwire metal1 235.3 146.5 172.0 0.4

draw_tracks
