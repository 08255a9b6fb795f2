# keiro-vref macro top

source [file join [file dirname [info script]] draw.tcl]
set flow_gds [file normalize build/flow/results/sky130hd/trim_ctrl/base/6_final.gds]
begin_cell keiro_vref_macro

if {[catch {

# Read every block as written, so that its GDS goes out unchanged
gds readonly true
foreach block {bgr_core ibias opamp bgr_startup comparator} {
    gds read $block.gds
}
gds read $flow_gds

# Read the bounding box of a child cell in microns
proc child_box {child} {
    load $child
    select top cell
    set values [lmap value [box values] {expr {$value / double($::per_um)}}]
    select clear
    load $::cell
    return $values
}

# Place a child with its lower left corner at x y, mirrored left to right if asked
proc place {child x y {mirror 0}} {
    set box [child_box $child]
    set ::size($child) [list [expr {[lindex $box 2] - [lindex $box 0]}] [expr {[lindex $box 3] - [lindex $box 1]}]]
    set ::mirrored($child) $mirror
    if {$mirror} {
        set ::shift($child) [list [expr {$x + [lindex $box 2]}] [expr {$y - [lindex $box 1]}]]
    } else {
        set ::shift($child) [list [expr {$x - [lindex $box 0]}] [expr {$y - [lindex $box 1]}]]
    }
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    if {$mirror} { getcell $child h } else { getcell $child }
    set ::left($child) $x
    set ::bottom($child) $y
    set ::right($child) [expr {$x + [lindex $::size($child) 0]}]
    set ::top($child) [expr {$y + [lindex $::size($child) 1]}]
}

# Read a port of a child in the top's coordinates
proc port_box {child name} {
    load $child
    select top cell
    select clear
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load $::cell
    lassign $::shift($child) dx dy
    set scale [expr {double($::per_um)}]
    set y1 [expr {$y1 / $scale + $dy}]
    set y2 [expr {$y2 / $scale + $dy}]
    if {[info exists ::mirrored($child)] && $::mirrored($child)} {
        return [list [expr {$dx - $x2 / $scale}] $y1 [expr {$dx - $x1 / $scale}] $y2]
    }
    return [list [expr {$x1 / $scale + $dx}] $y1 [expr {$x2 / $scale + $dx}] $y2]
}

proc port_x {child name} {
    lassign [port_box $child $name] x1 y1 x2 y2
    return [snapped [expr {($x1 + $x2) / 2.0}]]
}

proc port_y {child name} {
    lassign [port_box $child $name] x1 y1 x2 y2
    return [snapped [expr {($y1 + $y2) / 2.0}]]
}

# Draw a metal 3 stub from a side pin and return the landing point for via3
# The routed logic's own wires stop short of its pin shapes, so a stub into the
# logic runs over the whole pin shape to meet them.
proc side_stub {child name side {reach 0.6}} {
    set y [port_y $child $name]
    lassign [port_box $child $name] x1 y1 x2 y2
    if {$child eq "trim_ctrl"} {
        set width 0.3
        set inner [expr {$side eq "right" ? $x1 + 0.15 : $x2 - 0.15}]
    } else {
        set width 0.4
        set inner [expr {$side eq "right" ? $::right($child) : $::left($child)}]
    }
    if {$side eq "right"} {
        set x [expr {$::right($child) + $reach}]
    } else {
        set x [expr {$::left($child) - $reach}]
    }
    hwire metal3 $y $inner $x $width
    return [list $x $y]
}

# Top of a bottom pin of the logic
proc pin_top {name} { return [expr {[lindex [port_box trim_ctrl $name] 3] - 0.1}] }

# Manhattan route, verticals in metal 3 and horizontals in metal 4
# A via3 lands on every bend and on each end that a horizontal reaches;
# an end marked none gets no via.
proc route {points {start auto} {end auto}} {
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 == $x2} {
            vwire metal3 $x1 $y1 $y2 0.4
            set kind($i) v
        } else {
            hwire metal4 $y1 $x1 $x2 0.4
            set kind($i) h
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set x [lindex $points [expr {2 * $i}]]
        set y [lindex $points [expr {2 * $i + 1}]]
        if {$i == 0} {
            set via [expr {$start eq "auto" ? $kind(0) eq "h" : $start eq "via"}]
        } elseif {$i == $count - 1} {
            set via [expr {$end eq "auto" ? $kind([expr {$i - 1}]) eq "h" : $end eq "via"}]
        } else {
            set via [expr {$kind([expr {$i - 1}]) ne $kind($i)}]
        }
        if {$via} { contact via3 $x $y }
    }
}

# Grid of via1 cuts over a supply junction
proc via1_grid {x1 y1 x2 y2} {
    for {set x [expr {$x1 + 0.3}]} {$x <= $x2 - 0.29} {set x [expr {$x + 0.6}]} {
        for {set y [expr {$y1 + 0.3}]} {$y <= $y2 - 0.29} {set y [expr {$y + 0.6}]} {
            contact via1 [snapped $x] [snapped $y]
        }
    }
}

# Antenna diode centred at x y, its cathode lifted to metal 2 by via1
set diode_count 0
proc diode {x y} {
    incr ::diode_count
    device sky130_fd_pr__diode_pw2nd_05v5 antenna$::diode_count $x $y {0.65 0.65} w 0.45 l 0.45
}

# Left column, logic under the bias block
set column_x 10.0
place trim_ctrl $column_x 14.0
place ibias $column_x [expr {$top(trim_ctrl) + 10.0}]

# Channel left of the comparator, risers of the code bits and half to the core
set k_x [expr {$right(ibias) + 3.0}]
set track(test_en) $k_x
set track(ib_cmp) [expr {$k_x + 2.0}]
set track(cmp) [expr {$k_x + 4.0}]
foreach net {code0 code1 code2 code3 half} offset {6.5 8.5 10.5 12.5 14.5} {
    set rise($net) [expr {$k_x + $offset}]
}

# Comparator with its cclk level with the logic's strobe
set compare_box [child_box comparator]
set shift(comparator) {0 0}
set compare_cclk_offset [port_y comparator cclk]
set strobe_y [port_y trim_ctrl strobe]
place comparator [snapped [expr {$k_x + 18.0}]] [snapped [expr {$strobe_y - ($compare_cclk_offset - [lindex $compare_box 1])}]]

# Channel right of the comparator: VREF, a VSS shield, then the loop and bias nets
set x_vref_pin [snapped [expr {$right(comparator) + 3.0}]]
set x_shield_vref [expr {$x_vref_pin + 1.75}]
foreach net {vg va vt run ib_op ib_su} offset {3.5 5.5 7.5 9.5 11.5 13.5} {
    set drop($net) [expr {$x_vref_pin + $offset}]
}

# Op-amp with the start-up above it, both mirrored so that their pins face the comparator
place opamp [expr {$x_vref_pin + 16.5}] 10.0 1
place bgr_startup $left(opamp) [expr {$top(opamp) + 6.0}] 1

# Core on top, right aligned, with its pin channel on its left
set width [expr {$right(opamp) + 10.0}]
set core_box [child_box bgr_core]
set core_x [snapped [expr {$width - 8.0 - ([lindex $core_box 2] - [lindex $core_box 0])}]]
set channel_x [expr {$core_x - 42.0}]
set track(vg) $channel_x
set track(va) [expr {$channel_x + 2.5}]
set track(vt) [expr {$channel_x + 10.0}]
set x_shield_code [expr {$channel_x + 13.0}]
foreach net {code0 code1 code2 code3 half} offset {16 18 20 22 24} {
    set track($net) [expr {$channel_x + $offset}]
}
foreach net {tc0 tc1 tc2} offset {26 28 30} {
    set track($net) [expr {$channel_x + $offset}]
}
set trunk_vss [expr {$channel_x + 33.0}]
set trunk_vdd [expr {$channel_x + 36.0}]

# Gap between the band and the core, bias runs lowest and the loop nets above a VSS shield
set band_top [expr {max($top(ibias), $top(comparator), $top(bgr_startup))}]
set gap(ib_op) [expr {$band_top + 1.5}]
set gap(ib_su) [expr {$band_top + 2.6}]
foreach net {code0 code1 code2 code3 half} offset {3.7 4.8 5.9 7.0 8.1} {
    set gap($net) [expr {$band_top + $offset}]
}
set gap(shield) [expr {$band_top + 9.4}]
foreach net {vg va vt} offset {10.7 11.8 12.9} {
    set gap($net) [expr {$band_top + $offset}]
}
place bgr_core $core_x [snapped [expr {$band_top + 14.8}]]
set height [expr {$top(bgr_core) + 9.0}]
puts "keiro_vref: blocks placed, [format %.2f $width] x [format %.2f $height] um"

# Supply ring, VSS outside, verticals in metal 2 and horizontals in metal 1
rect metal2 0 0 2 $height
rect metal2 [expr {$width - 2}] 0 $width $height
rect metal1 0 0 $width 2
rect metal1 0 [expr {$height - 2}] $width $height
rect metal2 3 3 5 [expr {$height - 3}]
rect metal2 [expr {$width - 5}] 3 [expr {$width - 3}] [expr {$height - 3}]
rect metal1 3 3 [expr {$width - 3}] 5
rect metal1 3 [expr {$height - 5}] [expr {$width - 3}] [expr {$height - 3}]
foreach x [list 0 [expr {$width - 2}]] {
    foreach y [list 0 [expr {$height - 2}]] { via1_grid $x $y [expr {$x + 2}] [expr {$y + 2}] }
}
foreach x [list 3 [expr {$width - 5}]] {
    foreach y [list 3 [expr {$height - 5}]] { via1_grid $x $y [expr {$x + 2}] [expr {$y + 2}] }
}

# Core straps and trunks up to the top of the ring
lassign [port_box bgr_core VSS] x1 y1 x2 y2
rect metal2 $trunk_vss $y1 [expr {$trunk_vss + 2}] $height
via1_grid $trunk_vss [expr {$height - 2}] [expr {$trunk_vss + 2}] $height
rect metal1 $trunk_vss $y1 $core_x $y2
via1_grid $trunk_vss $y1 [expr {$trunk_vss + 2}] $y2
lassign [port_box bgr_core VDD] x1 y1 x2 y2
rect metal2 $trunk_vdd $y1 [expr {$trunk_vdd + 2}] [expr {$height - 3}]
via1_grid $trunk_vdd [expr {$height - 5}] [expr {$trunk_vdd + 2}] [expr {$height - 3}]
rect metal2 $trunk_vdd $y1 $core_x $y2

# Strap the bias block to the left ring
lassign [port_box ibias VSS] x1 y1 x2 y2
rect metal1 0 $y1 $left(ibias) $y2
via1_grid 0 $y1 2 $y2
lassign [port_box ibias VDD] x1 y1 x2 y2
rect metal2 3 $y1 $left(ibias) $y2

# Strap the op-amp and the start-up to the right ring
set ring_vss [expr {$width - 2}]
set ring_vdd [expr {$width - 3}]
foreach block {opamp bgr_startup} {
    lassign [port_box $block VSS] x1 y1 x2 y2
    rect metal1 $x1 $y1 $width $y2
    via1_grid $ring_vss $y1 $width $y2
}
lassign [port_box opamp VDD] x1 y1 x2 y2
rect metal2 $x1 $y1 $ring_vdd $y2
lassign [port_box bgr_startup VDD] x1 y1 x2 y2
set x [expr {$width - 8.5}]
rect metal1 $x1 $y1 [expr {$x + 2}] $y2
via1_grid $x $y1 [expr {$x + 2}] $y2
rect metal2 $x $y1 $ring_vdd $y2

# Strap the logic's lowest rails; its own stripes join the rest
set rail_vss [expr {$bottom(trim_ctrl) + 5.44}]
set rail_vdd [expr {$bottom(trim_ctrl) + 8.16}]
set rail_start [expr {$left(trim_ctrl) + 5.5}]
hwire metal1 $rail_vss 0 $rail_start 0.48
contact via1 1.0 $rail_vss
hwire metal2 $rail_vdd 3 8.5 0.48
contact via1 4.0 $rail_vdd
contact via1 8.0 $rail_vdd
hwire metal1 $rail_vdd 8.0 $rail_start 0.48

# Strap the comparator down to the bottom ring
lassign [port_box comparator VSS] x1 y1 x2 y2
set strap_y [expr {$bottom(comparator) - 5.5}]
rect metal1 $x1 $strap_y $x2 $bottom(comparator)
via1_grid $x1 $strap_y $x2 [expr {$strap_y + 2}]
rect metal2 $x1 0 $x2 [expr {$strap_y + 2}]
via1_grid $x1 0 $x2 2
lassign [port_box comparator VDD] x1 y1 x2 y2
rect metal2 $x1 3 $x2 $bottom(comparator)
via1_grid $x1 3 $x2 5

# Bias currents up through the gap and down the right channel
set x [port_x ibias ib_su]
set x_startup [port_x bgr_startup ib_su]
set y [expr {($top(opamp) + $bottom(bgr_startup)) / 2.0}]
route [list $x $top(ibias) $x $gap(ib_su) $drop(ib_su) $gap(ib_su) $drop(ib_su) $y \
           $x_startup $y $x_startup $bottom(bgr_startup)] none none
set x [port_x ibias ib_op]
lassign [side_stub opamp ib left] x_end y_end
route [list $x $top(ibias) $x $gap(ib_op) $drop(ib_op) $gap(ib_op) $drop(ib_op) $y_end $x_end $y_end] none
set y_test_en [expr {$top(trim_ctrl) + 4.0}]
set y_ib_cmp [expr {$top(trim_ctrl) + 6.0}]
set x [port_x ibias ib_cmp]
lassign [side_stub comparator ib_cmp left] x_end y_end
route [list $x $bottom(ibias) $x $y_ib_cmp $track(ib_cmp) $y_ib_cmp $track(ib_cmp) $y_end $x_end $y_end] none

# Loop nets from the core's left edge, over the shield and down the right channel
lassign [side_stub opamp out left] x_end y_end
lassign [side_stub bgr_core vg left] x y
route [list $x $y $track(vg) $y $track(vg) $gap(vg) $drop(vg) $gap(vg) $drop(vg) $y_end $x_end $y_end]
lassign [side_stub bgr_startup vg left 1.4] x y
route [list $x $y $drop(vg) $y]

lassign [side_stub opamp inn left] x_end y_end
lassign [side_stub bgr_core va left] x y
route [list $x $y $track(va) $y $track(va) $gap(va) $drop(va) $gap(va) $drop(va) $y_end $x_end $y_end]
lassign [side_stub bgr_startup va left] x y
route [list $x $y $drop(va) $y]

lassign [side_stub bgr_startup run left] x y
lassign [side_stub opamp run left] x_end y_end
route [list $x $y $drop(run) $y $drop(run) $y_end $x_end $y_end]

# vt leaves the core's top in metal 2 and comes down the core's channel
set x [port_x bgr_core vt]
set y_vt [expr {$top(bgr_core) + 2.2}]
vwire metal2 $x $top(bgr_core) [expr {$top(bgr_core) + 0.6}] 0.3
contact via2 $x [expr {$top(bgr_core) + 0.6}]
lassign [side_stub opamp inp left] x_end y_end
route [list $x [expr {$top(bgr_core) + 0.6}] $x $y_vt $track(vt) $y_vt $track(vt) $gap(vt) \
           $drop(vt) $gap(vt) $drop(vt) $y_end $x_end $y_end] none

# VREF drops from the core onto the comparator and leaves at the bottom
set x [port_x bgr_core vref]
set x_compare [port_x comparator VREF]
if {$x_compare <= $x || $x_compare >= $x_vref_pin} { error "comparator VREF at $x_compare is off the VREF run" }
set y_vref [expr {$top(comparator) + 4.0}]
vwire metal2 $x $bottom(bgr_core) [expr {$bottom(bgr_core) - 0.6}] 0.3
contact via2 $x [expr {$bottom(bgr_core) - 0.6}]
route [list $x [expr {$bottom(bgr_core) - 0.6}] $x $y_vref $x_vref_pin $y_vref $x_vref_pin 0.0] none none
route [list $x_compare $y_vref $x_compare $top(comparator)] via none
pin VREF metal3 bottom [expr {$x_vref_pin - 0.2}] 0.0 [expr {$x_vref_pin + 0.2}] 1.0

# Shield VREF from the loop nets in the right channel
vwire metal3 $x_shield_vref 1.0 [expr {$y_vref - 1.0}] 0.4
drop31 $x_shield_vref 1.0

# VTEST runs straight down to the bottom edge
set x [port_x comparator VTEST]
route [list $x $bottom(comparator) $x 0.0] none none
pin VTEST metal3 bottom [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 1.0

# TEST_EN to the logic, the bias block and the comparator
hwire metal3 $y_test_en 0 6.5 0.4
pin TEST_EN metal3 left 0 [expr {$y_test_en - 0.2}] 1.0 [expr {$y_test_en + 0.2}]
lassign [side_stub comparator TEST_EN left] x_end y_end
route [list 6.5 $y_test_en $track(test_en) $y_test_en $track(test_en) $y_end $x_end $y_end]
set x [port_x ibias TEST_EN]
route [list $x $y_test_en $x $bottom(ibias)] via none
lassign [side_stub trim_ctrl test_en right] x_end y_end
route [list 80.0 $y_test_en 80.0 $y_end $x_end $y_end] via
diode $x [expr {$y_test_en + 1.6}]
drop31 $x [expr {$y_test_en + 1.95}]
set y [snapped [expr {($y_test_en + [port_y comparator TEST_EN]) / 2.0}]]
diode $track(test_en) $y
drop31 $track(test_en) [expr {$y + 0.35}]
diode 80.0 28.0
drop31 80.0 28.35

# Strobe and comparator decision
lassign [side_stub trim_ctrl strobe right] x y
lassign [side_stub comparator cclk left 1.4] x_end y_end
if {abs($y - $y_end) > 0.001} { error "cclk at $y_end is not level with the strobe at $y" }
route [list $x $y $x_end $y]
set x [port_x trim_ctrl cmp]
lassign [side_stub comparator cmp left] x_end y_end
vwire metal2 $x [pin_top cmp] 12.5 0.2
contact via2 $x 12.5
route [list $x 12.5 $x 8.0 $track(cmp) 8.0 $track(cmp) $y_end $x_end $y_end] none

# Code bits and half up the comparator's left channel, under the shield and into the core
foreach net {code0 code2 code3 half} logic_net {code[0] code[2] code[3] half} {
    lassign [side_stub trim_ctrl $logic_net right] x y
    lassign [side_stub bgr_core $net left] x_end y_end
    route [list $x $y $rise($net) $y $rise($net) $gap($net) $track($net) $gap($net) \
               $track($net) $y_end $x_end $y_end]
    set y_logic($net) $y
}
set y_logic(code1) 9.5
set x [port_x trim_ctrl code\[1\]]
vwire metal2 $x [pin_top code\[1\]] 11.0 0.2
contact via2 $x 11.0
lassign [side_stub bgr_core code1 left] x_end y_end
route [list $x 11.0 $x 9.5 $rise(code1) 9.5 $rise(code1) $gap(code1) $track(code1) $gap(code1) \
           $track(code1) $y_end $x_end $y_end] none
foreach bit {0 1 2 3} {
    set x $rise(code$bit)
    vwire metal3 $x 0 $y_logic(code$bit) 0.4
    pin CODE$bit metal3 bottom [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 1.0
}

# Shield the code bits from the loop nets, across the gap and up the core's channel
# The shield is tied to VSS on the left ring through metal 3 and metal 2.
hwire metal4 $gap(shield) 1.0 [expr {$rise(half) + 1.0}] 0.4
contact via3 1.0 $gap(shield)
vwire metal3 1.0 $gap(shield) [expr {$gap(shield) - 0.8}] 0.4
contact via2 1.0 [expr {$gap(shield) - 0.8}]
set y [expr {[port_y bgr_core half] + 3.0}]
vwire metal3 $x_shield_code $gap(shield) $y 0.4
contact via3 $x_shield_code $gap(shield)

# Output trim inputs to the bottom edge
set x [port_x trim_ctrl otrim\[1\]]
vwire metal2 $x [pin_top otrim\[1\]] 13.0 0.2
vwire metal2 $x 0 13.0 0.4
pin OTRIM1 metal2 bottom [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 1.0
diode $x 7.0
contact via1 $x 7.0
foreach bit {0 2 3} x {85.0 87.5 90.0} y_diode {20.0 24.0 16.0} {
    lassign [side_stub trim_ctrl otrim\[$bit\] right] x_start y_start
    route [list $x_start $y_start $x $y_start $x 0.0] auto none
    pin OTRIM$bit metal3 bottom [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 1.0
    diode $x $y_diode
    drop31 $x [expr {$y_diode + 0.35}]
}

# Clock, start and done at the logic's own edges
set x [port_x trim_ctrl clk]
vwire metal2 $x [pin_top clk] 13.0 0.2
vwire metal2 $x 0 13.0 0.4
pin CLK metal2 bottom [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] 1.0
diode $x 8.0
contact via1 $x 8.0
foreach net {START DONE} logic_net {start done} {
    set y [port_y trim_ctrl $logic_net]
    hwire metal3 $y 0 [expr {[lindex [port_box trim_ctrl $logic_net] 2] - 0.15}] 0.3
    pin $net metal3 left 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
}
set y [port_y trim_ctrl start]
diode 7.5 [expr {$y - 0.7}]
drop31 7.5 [expr {$y - 0.35}]

# TC trim inputs from the top edge
# Each diode sits on the metal 3 stub at the core's edge. The core's own long
# metal 3 stripe is etched before metal 4 joins the track, so a diode on the
# track would not yet protect the tree's gates.
foreach bit {0 1 2} {
    set x $track(tc$bit)
    lassign [side_stub bgr_core tc$bit left] x_end y_end
    route [list $x $height $x $y_end $x_end $y_end] none
    pin TCTRIM$bit metal3 top [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
    set x_diode [expr {$core_x - 2.0}]
    hwire metal3 $y_end $x_diode $x_end 0.4
    diode $x_diode [expr {$y_end - 0.7}]
    drop31 $x_diode [expr {$y_end - 0.35}]
}

# Supply pins, VSS on the outer ring and VDD through it at the bottom
pin VSS metal2 left 0 [expr {$height / 2.0 - 5.0}] 2 [expr {$height / 2.0 + 5.0}]
rect metal2 110 0 112 5
via1_grid 110 3 112 5
pin VDD metal2 bottom 110 0 112 5

finish_cell

# Keep the file named after the script; the cell is named after the LVS subcircuit
file rename -force $cell.gds keiro_vref.gds
puts "$cell: renamed to [pwd]/keiro_vref.gds"

# Write the abstract for placement
lef write keiro_vref.lef -hide
puts "$cell: wrote [pwd]/keiro_vref.lef"

# Check antenna ratios on the extracted top
# The antenna check reads the extraction from the working folder, so both run in
# a folder of their own. A violation leaves a feedback entry.
file mkdir keiro_vref_extract
cd keiro_vref_extract
select top cell
extract all
set before [feedback count]
antennacheck
set violations [expr {[feedback count] - $before}]
cd ..

# Move a failed macro aside, so that make and signoff never take it as built
if {$violations > 0} {
    file rename -force keiro_vref.gds keiro_vref_antenna.gds
    file rename -force keiro_vref.lef keiro_vref_antenna.lef
    error "$violations antenna violations, layout moved to [pwd]/keiro_vref_antenna.gds"
}
puts "$cell: antenna check passed"

} message]} { fail_cell $message }

quit -noprompt
