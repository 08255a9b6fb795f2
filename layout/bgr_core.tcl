# Bandgap core layout

source [file join [file dirname [info script]] draw.tcl]
begin_cell bgr_core

if {[catch {

# Floorplan
set pitch 1.89
set columns 134
array set rowy {T 0.0 C 14.0 B 28.0 A 42.0}
set x_vss_left -5.89
set x_vdd_left -4.89
set x_vss_right 253.5
set y_strap_vss 107.0
set y_strap_vdd 109.0
array set bus_y {va 103.5 vb 104.3 rout_top 105.1}

# Resistor array: four rows of one res_high_po unit (w 1.41, l 7.5)
proc colx {c} { return [expr {$c * $::pitch}] }
proc heady {row side} {
    return [expr {$::rowy($row) + ($side eq "top" ? 4.75 : -4.75)}]
}
proc opposite {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }

# Join the heads of columns c1..c2 on one side in metal 1
proc strip {row side c1 c2} {
    if {$c1 > $c2} { lassign [list $c2 $c1] c1 c2 }
    set y [heady $row $side]
    rect metal1 [expr {[colx $c1] - 0.655}] [expr {$y - 1.05}] [expr {[colx $c2] + 0.655}] [expr {$y + 1.05}]
}

# Series chain through the listed columns, entered on one side of the first.
# Neighbours join in metal 1, longer hops in metal 2 on their own track.
proc chain {row cols entry {track 0}} {
    set side [opposite $entry]
    for {set i 0} {$i < [llength $cols] - 1} {incr i} {
        set c1 [lindex $cols $i]
        set c2 [lindex $cols [expr {$i + 1}]]
        if {abs($c2 - $c1) == 1} {
            strip $row $side $c1 $c2
        } else {
            set y [expr {[heady $row $side] + ($track ? 0.5 : -0.5)}]
            contact via1 [colx $c1] $y
            contact via1 [colx $c2] $y
            hwire metal2 $y [colx $c1] [colx $c2] 0.32
        }
        set side [opposite $side]
    }
    return $side
}

# Quarter sections of four parallel units from column first.
# Node j spans sections j-1 and j, on side0 for even j.
proc section_side {j side0} { return [expr {$j % 2 == 0 ? $side0 : [opposite $side0]}] }
proc sections {row first count side0} {
    for {set j 0} {$j <= $count} {incr j} {
        set c1 [expr {max($first, $first + 4 * ($j - 1))}]
        set c2 [expr {min($first + 4 * $count - 1, $first + 4 * $j + 3)}]
        strip $row [section_side $j $side0] $c1 $c2
    }
}

# Dummy units with both heads on the VSS rail at that end of the row
proc dummies {row c1 c2 edge {top_from {}}} {
    foreach side {top bottom} {
        set from $c1
        set to $c2
        if {$side eq "top" && $top_from ne ""} {
            if {$edge eq "left"} { set to $top_from } else { set from $top_from }
        }
        strip $row $side $from $to
        set y [heady $row $side]
        if {$edge eq "left"} {
            rect metal1 [expr {$::x_vss_left - 0.5}] [expr {$y - 1.05}] [colx $from] [expr {$y + 1.05}]
        } else {
            rect metal1 [colx $to] [expr {$y - 1.05}] [expr {$::x_vss_right + 0.5}] [expr {$y + 1.05}]
        }
    }
}

# Place the four rows
puts "bgr_core: resistor array"
foreach row {T C B A} {
    device sky130_fd_pr__res_high_po_1p41 res_$row 0 $rowy($row) {0.705 5.83} \
        w 1.41 l 7.5 nx $columns guard 0
}

# Row T: Rout in 33 quarter sections, rout_base at the left, rout_top at the right
dummies T 0 0 left
dummies T 133 133 right
sections T 1 33 bottom

# Row B: R2a (odd columns) and R2b (even columns) enter at the right from va and vb
dummies B 0 13 left
dummies B 120 133 right
chain B [range 119 15 -2] top 0
chain B [range 118 14 -2] top 1

# Row C: both strings continue to the right and end on VSS
dummies C 0 14 left
dummies C 119 133 right 117
chain C [range 15 117 2] top 0
chain C [range 16 118 2] top 1

# Row B to row C: R2a straight down in metal 2, R2b across in metal 1
contact via1 [colx 15] [heady B bottom]
contact via1 [colx 15] [heady C top]
vwire metal2 [colx 15] [heady B bottom] [heady C top] 0.32
set y_jump [expr {($rowy(B) + $rowy(C)) / 2.0}]
vwire metal1 [colx 14] [heady B bottom] $y_jump 0.4
hwire metal1 $y_jump [colx 14] [colx 16] 0.4
vwire metal1 [colx 16] $y_jump [heady C top] 0.4

# Row A: Rout base from VSS, R1 base from q2e and R1 quarter sections up to vb
dummies A 0 16 left 17
dummies A 117 133 right
chain A [range 17 63] top
chain A [range 64 72] top
strip A bottom 72 76
sections A 73 11 bottom

# rout_base from row A down to node 0 of row T, in metal 3 over the array
set x63 [colx 63]
drop31 $x63 [heady A bottom]
vwire metal3 $x63 [expr {[heady A bottom] + 0.35}] $rowy(T) 0.4
hwire metal3 $rowy(T) [colx 2] $x63 0.4
vwire metal3 [colx 2] $rowy(T) [expr {[heady T bottom] + 0.35}] 0.4
drop31 [colx 2] [heady T bottom]

# VSS rails at both ends of the array
vwire metal1 $x_vss_right -92.4 $y_strap_vss 1.0


# Transmission-gate trees
# A row of gates has its junction at y0 and its input on side f (-1 above,
# +1 below); d is the distance from y0 toward the input.
proc ypos {y0 f d} { return [expr {$y0 - $f * $d}] }

# Gate contact rows of the nfet and the pfet of a pair: each keeps only the row
# on its side away from the pair's junction
proc contact_rows {f} {
    if {$f < 0} {
        return [list {topc 1 botc 0} {topc 0 botc 1}]
    }
    return [list {topc 0 botc 1} {topc 1 botc 0}]
}

proc tgate {name x0 y0 f} {
    lassign [contact_rows $f] n_c p_c
    device sky130_fd_pr__nfet_01v8_lvt ${name}_n $x0 [ypos $y0 $f 3.45] {1.215 2.63} \
        w 4 l 1 nf 1 {*}$n_c
    device sky130_fd_pr__pfet_01v8_lvt ${name}_p $x0 [ypos $y0 $f -3.45] {0.89 2.655} \
        w 4 l 0.35 nf 1 {*}$p_c
    foreach sign {-1 1} {
        set x1 [expr {$x0 + $sign * 0.76}]
        set x2 [expr {$x0 + $sign * 0.205}]
        rect metal1 $x1 [ypos $y0 $f -1.5] $x2 [ypos $y0 $f 1.5]
        contact via1 [expr {$x0 + $sign * 0.55}] $y0
        contact mcon [expr {$x0 + $sign * 0.5}] [ypos $y0 $f 6.08]
        contact mcon [expr {$x0 + $sign * 0.3}] [ypos $y0 $f -6.105]
    }
    contact via1 $x0 [ypos $y0 $f 5.57]
    contact via1 $x0 [ypos $y0 $f -5.59]
}

# Inverter with its nfet on the input side; gate on a metal 1 loop at x - 0.9,
# output on the drain strip at x + 0.22
proc inverter {name x y0 f} {
    lassign [contact_rows $f] n_c p_c
    device sky130_fd_pr__nfet_01v8 ${name}_n $x [ypos $y0 $f 5.24] {0.79 0.84} \
        w 0.42 l 0.15 nf 1 {*}$n_c
    device sky130_fd_pr__pfet_01v8 ${name}_p $x [ypos $y0 $f -5.03] {0.79 1.075} \
        w 0.84 l 0.15 nf 1 {*}$p_c

    # Gates joined around the source side
    rect metal1 [expr {$x - 1.05}] [ypos $y0 $f 5.455] [expr {$x + 0.145}] [ypos $y0 $f 5.685]
    rect metal1 [expr {$x - 1.05}] [ypos $y0 $f -5.705] [expr {$x + 0.145}] [ypos $y0 $f -5.475]
    rect metal1 [expr {$x - 1.05}] [ypos $y0 $f -5.705] [expr {$x - 0.75}] [ypos $y0 $f 5.685]

    # Drains joined
    rect metal1 [expr {$x + 0.105}] [ypos $y0 $f -4.6] [expr {$x + 0.335}] [ypos $y0 $f 5.0]

    # Sources to their rings in local interconnect
    rect locali [expr {$x - 0.875}] [ypos $y0 $f 5.0] [expr {$x - 0.135}] [ypos $y0 $f 5.17]
    rect locali [expr {$x - 0.875}] [ypos $y0 $f -5.0] [expr {$x - 0.135}] [ypos $y0 $f -4.7]
    contact mcon $x [ypos $y0 $f 6.08]
    contact mcon $x [ypos $y0 $f -6.105]
}

# Supply rails, select tracks and the bit buffer of one tree row.
# Left of x_ref: VSS (m1) and VDD (m2) lines, the two inverters, sel_b and sel_n lines.
proc tree_row {y0 f x_ref x_right bit} {
    set x_sn [expr {$x_ref - 3.0}]
    set x_sb [expr {$x_ref - 3.8}]
    set x_inv2 [expr {$x_ref - 6.8}]
    set x_inv1 [expr {$x_ref - 10.3}]
    set x_vdd [expr {$x_ref - 13.0}]
    set x_vss [expr {$x_ref - 14.0}]

    # Body rails
    set y [ypos $y0 $f 6.115]
    rect metal1 [expr {$x_vss - 0.5}] [expr {$y - 0.185}] $x_right [expr {$y + 0.185}]
    set y [ypos $y0 $f -6.145]
    rect metal1 [expr {$x_vdd - 0.25}] [expr {$y - 0.185}] $x_right [expr {$y + 0.185}]
    contact via1 $x_vdd $y

    # Select lines join the nfet and pfet tracks of each polarity
    foreach x [list $x_sn $x_sb] d1 {7.8 7.0} d2 {-7.0 -7.8} {
        contact via2 $x [ypos $y0 $f $d1]
        contact via2 $x [ypos $y0 $f $d2]
        vwire metal2 $x [ypos $y0 $f $d1] [ypos $y0 $f $d2] 0.4
    }
    foreach d {7.8 -7.0} { hwire metal3 [ypos $y0 $f $d] $x_sn $x_right 0.3 }
    foreach d {7.0 -7.8} { hwire metal3 [ypos $y0 $f $d] $x_sb $x_right 0.3 }

    # Bit buffer: bit to bit_n to bit_b
    inverter buf_${bit}_1 $x_inv1 $y0 $f
    inverter buf_${bit}_2 $x_inv2 $y0 $f
    rect metal1 [expr {$x_inv1 + 0.105}] [expr {$y0 - 0.15}] [expr {$x_inv2 - 0.75}] [expr {$y0 + 0.15}]
    foreach x [list $x_inv1 $x_inv2] d {2.0 -2.0} target [list $x_sn $x_sb] {
        set y [ypos $y0 $f $d]
        contact via1 [expr {$x + 0.22}] $y
        contact via2 [expr {$x + 0.82}] $y
        hwire metal2 $y [expr {$x + 0.22}] [expr {$x + 0.82}] 0.32
        hwire metal3 $y [expr {$x + 0.82}] $target 0.3
        contact via2 $target $y
    }

    # Input from the block edge
    contact via1 [expr {$x_inv1 - 0.9}] $y0
    contact via2 [expr {$x_inv1 - 1.6}] $y0
    hwire metal2 $y0 [expr {$x_inv1 - 1.6}] [expr {$x_inv1 - 0.9}] 0.32
    hwire metal3 $y0 [expr {$x_inv1 - 1.6}] [expr {$x_inv1 - 3.0}] 0.3
    pin $bit metal3 left [expr {$x_inv1 - 3.0}] [expr {$y0 - 0.15}] [expr {$x_inv1 - 1.6}] [expr {$y0 + 0.15}]
    return [list $x_vss $x_vdd]
}

# Binary tree of mux2 levels, one row of gates per level. xs holds the leaf
# gate centres; the a line of each leaf ends at y0 of the first row.
# Returns the x span of the last join.
proc tree {prefix xs bits y_first f} {
    set level_xs $xs
    set y0 $y_first
    set x_ref [lindex $xs 0]
    set x_right [expr {[lindex $xs end] + 1.3}]
    set supplies {}
    for {set level 0} {$level < [llength $bits]} {incr level} {
        set bit [lindex $bits $level]
        lappend supplies [tree_row $y0 $f $x_ref $x_right $bit]
        set next {}
        for {set i 0} {$i < [llength $level_xs]} {incr i} {
            set x0 [lindex $level_xs $i]
            tgate ${prefix}_${level}_$i $x0 $y0 $f

            # Gates: the first of a pair passes on sel_n, the second on sel_b
            set dn [expr {$i % 2 == 0 ? 7.8 : 7.0}]
            set dp [expr {$i % 2 == 0 ? -7.8 : -7.0}]
            vwire metal2 $x0 [ypos $y0 $f 5.57] [ypos $y0 $f $dn]
            contact via2 $x0 [ypos $y0 $f $dn]
            vwire metal2 $x0 [ypos $y0 $f -5.59] [ypos $y0 $f $dp]
            contact via2 $x0 [ypos $y0 $f $dp]

            # Input from the join of the level before
            if {$level > 0} {
                vwire metal2 [expr {$x0 - 0.55}] $y0 [ypos $y0 $f 8.6]
                contact via2 [expr {$x0 - 0.55}] [ypos $y0 $f 8.6]
            }

            # Output down to this level's join
            vwire metal2 [expr {$x0 + 0.55}] $y0 [ypos $y0 $f -8.6]
            contact via2 [expr {$x0 + 0.55}] [ypos $y0 $f -8.6]
            if {$i % 2 == 1} {
                set x_left [expr {[lindex $level_xs [expr {$i - 1}]] + 0.55}]
                hwire metal3 [ypos $y0 $f -8.6] $x_left [expr {$x0 + 0.55}] 0.3
                lappend next [snapped [expr {($x_left + $x0 + 0.55) / 2.0}]]
            }
        }
        set last_join [list [lindex $level_xs 0] [lindex $level_xs end] [ypos $y0 $f -8.6]]
        set level_xs $next
        set y0 [ypos $y0 $f -17.2]
    }
    return [list $last_join $supplies]
}


# Output tree below row T: 32 leaves on the Rout taps, out to vref
puts "bgr_core: output tree"
set leaf_x {}
for {set j 1} {$j <= 32} {incr j} {
    set c [expr {4 * $j}]
    set y [heady T [section_side $j bottom]]
    contact via1 [colx $c] $y
    vwire metal2 [colx $c] $y -15.0
    lappend leaf_x [snapped [expr {[colx $c] + 0.55}]]
}
lassign [tree out $leaf_x {half code0 code1 code2 code3} -15.0 -1] join supplies
lassign $join x1 x2 y
set x_vref [snapped [expr {($x1 + $x2) / 2.0 + 0.55}]]
contact via2 $x_vref $y
vwire metal2 $x_vref $y [expr {$y - 1.0}]
pin vref metal2 bottom [expr {$x_vref - 0.15}] [expr {$y - 1.0}] [expr {$x_vref + 0.15}] $y

# Left supply lines run the full height
vwire metal1 $x_vss_left -93.0 $y_strap_vss 1.0
vwire metal2 $x_vdd_left -93.0 $y_strap_vdd 1.0
pin VSS metal1 left [expr {$x_vss_left - 0.5}] 10.0 $x_vss_left 12.0
hwire metal2 30.0 $x_vss_left $x_vdd_left 1.0
pin VDD metal2 left [expr {$x_vss_left - 0.5}] 29.5 $x_vdd_left 30.5

# Output tree VSS rails also reach the right line
for {set level 0} {$level < 5} {incr level} {
    set y [ypos [expr {-15.0 - 17.2 * $level}] -1 6.115]
    rect metal1 [lindex $leaf_x end] [expr {$y - 0.185}] $x_vss_right [expr {$y + 0.185}]
}


# TC tree above row A: 8 leaves on the R1 taps, out to vt
puts "bgr_core: TC tree"
set tc_x {}
for {set j 4} {$j <= 11} {incr j} {
    set c [expr {72 + 4 * $j}]
    set y [heady A [section_side $j bottom]]
    contact via1 [colx $c] $y
    vwire metal2 [colx $c] $y 59.0
    lappend tc_x [snapped [expr {[colx $c] + 0.55}]]
}
lassign [tree tc $tc_x {tc0 tc1 tc2} 59.0 1] join supplies
lassign $join x1 x2 y
set x_vt [snapped [expr {($x1 + $x2) / 2.0 + 0.55}]]
contact via2 $x_vt $y
vwire metal2 $x_vt $y [expr {$y_strap_vdd + 1.0}]
pin vt metal2 top [expr {$x_vt - 0.15}] $y_strap_vdd [expr {$x_vt + 0.15}] [expr {$y_strap_vdd + 1.0}]

# TC supplies up to the straps
lassign [lindex $supplies 0] x_vss x_vdd
vwire metal1 $x_vss [ypos 59.0 1 6.115] $y_strap_vss 1.0
vwire metal2 $x_vdd [ypos 59.0 1 -6.145] $y_strap_vdd 1.0
contact via1 $x_vdd $y_strap_vdd
hwire metal1 $y_strap_vss $x_vss_left $x_vss_right 1.0
hwire metal1 $y_strap_vdd $x_vdd_left $x_vdd 1.0
contact via1 $x_vdd_left $y_strap_vdd

# R1 end (vb) across to the vb line of row B
set y [expr {[heady A top] + 0.5}]
hwire metal2 $y [colx 116] [colx 118] 0.32


# Strings to the top buses: va and vb from row B, rout_top from row T
foreach net {va vb rout_top} c {119 118 131} row {B B T} {
    set y [heady $row top]
    contact via1 [colx $c] $y
    vwire metal2 [colx $c] $y $bus_y($net) 0.32
    contact via2 [colx $c] $bus_y($net)
}


# Mirror row: dummy, M1 M1C M2 M2C M3 M3C, mirrored, dummy, about one centre
puts "bgr_core: mirror"
set ym 80.0
set main_half 5.715
set casc_half 1.215
set order {D M1 M1C M2 M2C M3 M3C M3C M3 M2C M2 M1C M1 D}
set output(M1C) va
set output(M2C) vb
set output(M3C) rout_top
set x 2.0
set index 0
set gates {}
foreach part $order {
    set casc [string match *C $part]
    set half [expr {$casc ? $casc_half : $main_half}]
    set c [expr {$x + $half}]
    set x [expr {$x + 2 * $half}]
    set s [expr {$index < [llength $order] / 2 ? 1 : -1}]
    incr index
    if {$casc} {
        device sky130_fd_pr__pfet_01v8_lvt mirror_$index $c $ym {1.215 8.33} w 15 l 1 nf 1
        set xd [expr {$c + $s * 0.645}]
        contact via1 $xd [expr {$ym + 6.0}]
        vwire metal2 $xd [expr {$ym + 6.0}] $bus_y($output($part)) 0.32
        contact via2 $xd $bus_y($output($part))
        lappend drains($output($part)) $xd
        lappend gates $c
        continue
    }
    device sky130_fd_pr__pfet_01v8 mirror_$index $c $ym {5.715 8.33} w 15 l 10 nf 1
    set strap_sides [expr {$part eq "D" ? {-1 1} : [list [expr {-$s}]]}]
    foreach side $strap_sides {
        rect locali [expr {$c + $side * 5.06}] [expr {$ym - 7.0}] [expr {$c + $side * 5.8}] [expr {$ym + 7.0}]
    }
    if {$part eq "D"} {
        rect metal1 [expr {$c - 1.0}] [expr {$ym + 7.705}] [expr {$c + 1.0}] [expr {$ym + 8.475}]
        continue
    }

    # Drain across the shared ring to the cascode's source
    set cc [expr {$c + $s * ($main_half + $casc_half)}]
    rect metal1 [expr {$c + $s * 5.03}] [expr {$ym - 6.0}] [expr {$cc - $s * 0.53}] [expr {$ym + 6.0}]
    lappend junctions($part) [expr {$c + $s * $main_half}]
    lappend gates $c
}

# Both halves of each mirror device share one source node under the row
foreach part {M1 M2 M3} y_bus [list [expr {$ym - 10.3}] [expr {$ym - 11.1}] [expr {$ym - 11.9}]] {
    foreach xj $junctions($part) {
        contact via1 $xj [expr {$ym - 4.0}]
        vwire metal2 $xj [expr {$ym - 4.0}] $y_bus 0.32
        contact via2 $xj $y_bus
    }
    hwire metal3 $y_bus {*}$junctions($part) 0.3
}
set mirror_right $x

# Gates to the vg bus below the row
set y_vg [expr {$ym - 9.5}]
foreach c $gates {
    contact via1 $c [expr {$ym - 7.82}]
    vwire metal2 $c [expr {$ym - 7.82}] $y_vg 0.32
    contact via2 $c $y_vg
}
hwire metal3 $y_vg 0.0 $mirror_right 0.4
pin vg metal3 left 0.0 [expr {$y_vg - 0.2}] 1.0 [expr {$y_vg + 0.2}]

# VDD rails on the ring edges, tied to the left VDD line
foreach sign {1 -1} {
    set y [expr {$ym + $sign * 8.33}]
    rect metal1 [expr {$x_vdd_left - 0.25}] [expr {$y - 0.145}] $mirror_right [expr {$y + 0.145}]
    contact via1 $x_vdd_left $y
    for {set xm 4.0} {$xm < $mirror_right - 1.0} {set xm [expr {$xm + 2.0}]} {
        contact mcon $xm $y
    }
}


# PNP array: Q1 in the centre, eight Q2 around it
puts "bgr_core: pnp array"
set xp 111.17
set yp 60.0
at $xp $yp $xp $yp
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 pnp nx 3 ny 3
proc emitter {i j} {
    return [list [expr {$::xp + 6.44 * $i + 3.35}] [expr {$::yp + 6.44 * $j + 3.35}]]
}

# Base rings to the collector rings (both VSS)
for {set i 0} {$i < 3} {incr i} {
    for {set j 0} {$j < 3} {incr j} {
        lassign [emitter $i $j] ex ey
        rect locali [expr {$ex - 3.05}] [expr {$ey - 0.15}] [expr {$ex - 2.15}] [expr {$ey + 0.15}]
        if {$i != 1 || $j != 1} { contact via1 $ex $ey }
    }
}

# Q2 emitters in an open ring, so that va leaves between (1,2) and (2,2)
foreach link {{0 0 1 0} {1 0 2 0} {2 0 2 1} {2 1 2 2} {0 0 0 1} {0 1 0 2} {0 2 1 2}} {
    lassign $link i1 j1 i2 j2
    lassign [emitter $i1 $j1] x1 y1
    lassign [emitter $i2 $j2] x2 y2
    rect metal2 [expr {min($x1, $x2) - 0.5}] [expr {min($y1, $y2) - 0.5}] \
        [expr {max($x1, $x2) + 0.5}] [expr {max($y1, $y2) + 0.5}]
}
lassign [emitter 1 0] qx qy
vwire metal2 $qx $qy [heady A top] 0.5
contact via1 $qx [heady A top]

# Collector ring to the VSS rail of the second TC row
set x_ring [expr {$xp + 12.88 + 6.32}]
set y [ypos 76.2 1 6.115]
contact mcon $x_ring $y
hwire metal1 $y $x_ring [lindex [lindex $supplies 0] 0] 0.37

# va from Q1 up to its bus
lassign [emitter 1 1] ex ey
set x_mid [expr {$ex + 3.22}]
contact via1 $ex $ey
hwire metal2 $ey $ex $x_mid 1.0
vwire metal2 $x_mid $ey $bus_y(va) 0.5
contact via2 $x_mid $bus_y(va)
lappend drains(va) $x_mid


# Output buses from the mirror to the strings
foreach net {va vb rout_top} c {119 118 131} {
    set xs [lsort -real $drains($net)]
    hwire metal3 $bus_y($net) [lindex $xs 0] [colx $c] 0.3
}
hwire metal3 $bus_y(va) 0.0 [lindex [lsort -real $drains(va)] 0] 0.3
hwire metal3 $bus_y(vb) 0.0 [lindex [lsort -real $drains(vb)] 0] 0.3
pin va metal3 left 0.0 [expr {$bus_y(va) - 0.15}] 1.0 [expr {$bus_y(va) + 0.15}]
pin vb metal3 left 0.0 [expr {$bus_y(vb) - 0.15}] 1.0 [expr {$bus_y(vb) + 0.15}]


# String-top filter: 24 MIM plates beside the array, two rows of them below its bottom edge
puts "bgr_core: MIM plates"
set mim_x0 270.68
set mim_y0 3.28
set mim_dx 29.36
set mim_dy 28.34
for {set i 0} {$i < 4} {incr i} {
    set cx [expr {$mim_x0 + $mim_dx * $i}]
    for {set j -2} {$j < 4} {incr j} {
        set cy [expr {$mim_y0 + $mim_dy * $j}]
        device sky130_fd_pr__cap_mim_m3_1 mim_${i}_$j $cx $cy {14.68 13.95} w 27.5 l 27.5
        if {$j < 3} {
            set cn [expr {$cy + $mim_dy}]
            rect metal4 [expr {$cx - 10.0}] [expr {$cy + 13.5}] [expr {$cx + 10.0}] [expr {$cn - 13.5}]
            rect metal3 [expr {$cx - 14.68}] [expr {$cy + 13.9}] [expr {$cx + 14.68}] [expr {$cn - 13.9}]
        } else {
            rect metal4 [expr {$cx - 12.0}] [expr {$cy + 13.5}] [expr {$cx + 10.0}] [expr {$bus_y(rout_top) + 0.5}]
        }
    }
}

# Top plates to rout_top over a bar above the array, bottom plates to VSS.
# The bar sits on the rout_top bus, well clear of the plates' metal 3 (capm.11).
set mim_left [expr {$mim_x0 - 14.68}]
hwire metal4 $bus_y(rout_top) $mim_left [expr {$mim_x0 + 3 * $mim_dx + 10.0}] 1.0
contact via3 [expr {$mim_left + 2.0}] $bus_y(rout_top)
hwire metal3 $bus_y(rout_top) [colx 131] [expr {$mim_left + 2.0}] 0.3
set y [expr {$mim_y0 + $mim_dy}]
hwire metal3 $y [expr {$x_vss_right + 1.1}] [expr {$mim_left + 0.5}] 0.4
contact via2 [expr {$x_vss_right + 1.1}] $y
contact via1 $x_vss_right $y
hwire metal2 $y $x_vss_right [expr {$x_vss_right + 1.1}] 0.4

finish_cell

} message]} {
    fail_cell $message
}
quit -noprompt
