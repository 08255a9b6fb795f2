# Bias current reference layout

source [file join [file dirname [info script]] draw.tcl]
begin_cell ibias

if {[catch {

# Device kinds: kit cell, generator arguments, half box, strip offset,
# strip span in y, gate contact row y and its half length, all from the origin
array set kinds {
    pmir   {sky130_fd_pr__pfet_01v8_lvt {w 8 l 16 nf 1 topc 0} 8.715 4.655 8.145 -3.82 4.18 -4.14 7.98}
    nmir   {sky130_fd_pr__nfet_01v8 {w 20 l 4 nf 1 botc 0} 2.715 10.63 2.145 -10.155 9.845 10.12 1.98}
    ncas   {sky130_fd_pr__nfet_01v8_lvt {w 20 l 1 nf 1 botc 0} 1.215 10.63 0.645 -10.155 9.845 10.12 0.48}
    nsense {sky130_fd_pr__nfet_01v8 {w 5 l 4 nf 1 topc 0} 2.715 3.13 2.145 -2.345 2.655 -2.62 1.98}
    ninj   {sky130_fd_pr__nfet_01v8 {w 0.42 l 4 nf 1 topc 0} 2.715 0.84 2.145 -0.055 0.365 -0.33 1.98}
    nsmall {sky130_fd_pr__nfet_01v8 {w 0.42 l 0.5 nf 1 topc 0} 0.965 0.84 0.395 -0.055 0.365 -0.33 0.23}
    psmall {sky130_fd_pr__pfet_01v8 {w 0.84 l 0.5 nf 1 topc 0} 0.965 1.075 0.395 -0.24 0.6 -0.56 0.23}
    pullup {sky130_fd_pr__pfet_01v8 {w 0.42 l 20 nf 1 topc 0} 10.715 0.865 10.145 -0.03 0.39 -0.35 9.98}
}

# Place a transistor with its origin at (x, y)
proc fet {name kind x y} {
    lassign $::kinds($kind) cell params hx hy
    set ::fets($name) [list $kind $x $y]
    device $cell $name $x $y [list $hx $hy] {*}$params
}

proc geometry {name} {
    lassign $::fets($name) kind x y
    lassign $::kinds($kind) cell params hx hy xs sy1 sy2 gy gx
    return [list $x $y $hx $hy $xs [expr {$y + $sy1}] [expr {$y + $sy2}] [expr {$y + $gy}] $gx]
}

# Centre of the left (-1) or right (+1) source/drain strip
proc strip {name side} {
    lassign [geometry $name] x y hx hy xs y1 y2
    return [list [expr {$x + $side * $xs}] [expr {($y1 + $y2) / 2.0}]]
}

# Strip extended to the top or bottom ring edge, where the rail runs
proc tie {name side edge} {
    lassign [geometry $name] x y hx hy xs y1 y2
    set xc [expr {$x + $side * $xs}]
    if {$edge eq "top"} {
        rect metal1 [expr {$xc - 0.115}] [expr {$y2 - 0.1}] [expr {$xc + 0.115}] [expr {$y + $hy}]
    } else {
        rect metal1 [expr {$xc - 0.115}] [expr {$y - $hy}] [expr {$xc + 0.115}] [expr {$y1 + 0.1}]
    }
}

# Strip led out sideways in metal 1 across the ring to a via; returns the via
proc escape {name side} {
    lassign [strip $name $side] xc yc
    set xv [expr {$xc + $side * 1.2}]
    hwire metal1 $yc $xc $xv 0.3
    contact via1 $xv $yc
    return [list $xv $yc]
}

# Gate row led down in metal 1 across the ring to a via below the device
proc gate_down {name} {
    lassign [geometry $name] x y hx hy xs y1 y2 gy
    set yv [expr {$y - $hy - 0.7}]
    vwire metal1 $x $gy $yv 0.3
    contact via1 $x $yv
    return [list $x $yv]
}

# Dummy gate joined to one of its strips
proc gate_tie {name side} {
    lassign [geometry $name] x y hx hy xs y1 y2 gy gx
    set xc [expr {$x + $side * $xs}]
    set xg [expr {$x + $side * ($gx - 0.1)}]
    if {$gy > $y} {
        rect metal1 $xg [expr {$y2 - 0.2}] [expr {$xc + $side * 0.115}] [expr {$gy + 0.115}]
    } else {
        rect metal1 $xg [expr {$gy - 0.115}] [expr {$xc + $side * 0.115}] [expr {$y1 + 0.2}]
    }
}

# Metal 1 rail on a ring edge, with contacts to the ring from x1 to x2
proc ring_rail {y x1 x2 c1 c2 {width 0.4}} {
    hwire metal1 $y $x1 $x2 $width
    for {set xc $c1} {$xc <= $c2} {set xc [expr {$xc + 1.0}]} {
        contact mcon [snapped $xc] $y
    }
}

# Metal 2 drop from (x, y) to a metal 3 track at y_track
proc drop {x y y_track} {
    vwire metal2 $x $y $y_track 0.3
    contact via2 $x $y_track
}

proc label_on {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}


# Floorplan
set x_vdd 0.75
set x_vss 2.75
set y_nmos 11.83
set y_rail_vss 1.2
set y_nres 6.0
set y_vgp_bus 17.0
array set track {TEST_EN 23.6 vgp 24.4 vgn 25.2 cmp_gate 26.0}
set y_small_top 36.0
set y_idle 37.0
set y_enp 38.42
set y_pullup 40.84
set pullup_pitch 1.73
set y_pmos 67.555
set x_res 57.43
set y_res 32.2
set x_mim 82.0
set y_mim 18.2
set x_drop_vgp 49.44
set x_drop_vgn 50.6
set x_test_en 5.0


# NMOS row: Xmn2 units about Xmn1 (2 2 1 2 2), dummies at both ends, then the comparator copy
puts "ibias: nmos row"
set order {dn1 mn2a mn2b mn1 mn2c mn2d dn2 mcmp}
set x 6.0
foreach name $order {
    fet $name nmir $x $y_nmos
    set x [expr {$x + 5.43}]
}
fet mcas ncas 49.44 $y_nmos

# Sources and dummies to the VSS rail under the row
foreach item {{dn1 -1} {dn1 1} {mn1 -1} {dn2 -1} {dn2 1} {mcmp -1}} {
    tie {*}$item bottom
}
gate_tie dn1 1
gate_tie dn2 1
ring_rail $y_rail_vss $x_vss [expr {$x_res + 5.43}] 3.8 46.3
foreach x {48.7 49.7} { contact mcon $x $y_rail_vss }

# Gates of Xmn1 and the units on one bar, Xmn1's drain up to it
lassign [geometry mn2a] x0 y hx hy xs y1 y2 y_gate gx
lassign [geometry mn2d] x1
hwire metal1 $y_gate [expr {$x0 - $gx + 0.115}] [expr {$x1 + $gx - 0.115}] 0.23
lassign [strip mn1 1] x_mn1_drain
vwire metal1 $x_mn1_drain [expr {$y2 - 0.2}] $y_gate 0.23

# Unit sources to nres and drains to vgp, both in metal 2 across the row
foreach name {mn2a mn2b mn2c mn2d} {
    contact via1 [lindex [strip $name -1] 0] $y_nres
    contact via1 [lindex [strip $name 1] 0] $y_vgp_bus
}
hwire metal2 $y_nres [lindex [strip mn2a -1] 0] 51.3 0.3
hwire metal2 $y_vgp_bus [lindex [strip mn2a 1] 0] [lindex [strip mn2d 1] 0] 0.3
set x_vgp_up [lindex [strip mn2b 1] 0]
drop $x_vgp_up $y_vgp_bus $track(vgp)
set x_vgn_up 22.245
contact via1 $x_vgn_up $y_gate
drop $x_vgn_up $y_gate $track(vgn)

# Comparator copy: drain into the cascode's source, gate up to cmp_gate
lassign [strip mcmp 1] xa
lassign [strip mcas -1] xb
hwire metal1 $y_nmos $xa $xb 0.3
lassign [geometry mcmp] x_mcmp
contact via1 $x_mcmp $y_gate
drop $x_mcmp $y_gate $track(cmp_gate)
contact via1 $x_drop_vgp $y_gate
drop $x_drop_vgp $y_gate $track(vgp)

# Cascode drain down to the ib_cmp pin
lassign [strip mcas 1] x_ib_cmp
drop31 $x_ib_cmp 4.0
pin ib_cmp metal3 bottom [expr {$x_ib_cmp - 0.2}] 3.0 [expr {$x_ib_cmp + 0.2}] 4.35


# Source string: four res_high_po units between dummy columns
puts "ibias: source string"
device sky130_fd_pr__res_high_po_1p41 rs $x_res $y_res {5.43 29.78} w 1.41 l 55.4 nx 6 guard 0
proc column {c} { return [expr {$::x_res + ($c - 2.5) * 1.89}] }
set y_head_top [expr {$y_res + 28.73}]
set y_head_bottom [expr {$y_res - 28.73}]
proc heads {y c1 c2} {
    rect metal1 [expr {[column $c1] - 0.655}] [expr {$y - 1.02}] [expr {[column $c2] + 0.655}] [expr {$y + 1.02}]
}
heads $y_head_bottom 1 2
heads $y_head_top 2 3
heads $y_head_bottom 3 4
heads $y_head_top 4 5

# Dummy heads shorted in metal 2 and tied to the VSS rail
foreach c {0 5} {
    set xc [column $c]
    contact via1 $xc $y_head_top
    contact via1 $xc $y_head_bottom
    vwire metal2 $xc $y_head_bottom $y_head_top 0.3
    rect metal1 [expr {$xc - 0.655}] $y_rail_vss [expr {$xc + 0.655}] [expr {$y_head_bottom - 0.9}]
}

# nres over the dummy column in metal 3, then up to the top of the string
set xc [column 1]
contact via2 51.3 $y_nres
hwire metal3 $y_nres 51.3 $xc 0.3
contact via2 $xc $y_nres
vwire metal2 $xc $y_nres $y_head_top 0.3
contact via1 $xc $y_head_top
label_on nres metal2 30.0 $y_nres


# Small devices: start-up sense and injector, test gating
puts "ibias: start-up and gating"
fet su_sense nsense 7.0 [expr {$y_small_top - 3.13}]
foreach name {su_inject en_n xpass clamp} kind {ninj nsmall nsmall nsmall} x {14.23 19.71 23.84 27.97} {
    fet $name $kind $x [expr {$y_small_top - 0.84}]
}
foreach name {su_sense su_inject en_n clamp} {
    tie $name -1 top
}
ring_rail $y_small_top $x_vss 37.1 4.8 9.0
ring_rail $y_small_top $x_vss 37.1 12.0 16.0 0.4
foreach x {19.71 23.84 27.97} { contact mcon $x $y_small_top }

# Sense gate on vgn, its drain on idle
lassign [gate_down su_sense] x y
drop $x $y $track(vgn)
lassign [escape su_sense 1] x_idle y
vwire metal2 $x_idle $y $y_idle 0.3
contact via2 $x_idle $y_idle

# Injector: gate on idle, drain pulls vgp
lassign [gate_down su_inject] x_gate y_gate
hwire metal2 $y_gate $x_idle $x_gate 0.3
lassign [escape su_inject 1] x y
drop $x $y $track(vgp)

# Inverter for en_b; its pfet's well overlaps the pull-up well, its ring kept apart
fet en_p psmall 19.71 $y_enp
lassign [geometry en_p] x y hx hy
tie en_p -1 top
lassign [strip en_p -1] x_source
contact mcon $x_source [expr {$y + $hy}]

# Its ring is not the pull-up's, so the source goes up to the VDD rail in metal 2
set y_source [expr {$y + $hy - 0.25}]
set y_rail [expr {$y_pullup + 2 * $pullup_pitch + 0.865}]
contact via1 $x_source $y_source
vwire metal2 $x_source $y_source $y_rail 0.3
contact via1 $x_source $y_rail
lassign [gate_down en_p] x y_top
lassign [gate_down en_n] x y
vwire metal2 $x $y_top $y 0.3
drop $x $y $track(TEST_EN)
lassign [escape en_p 1] x_en_b y_top
lassign [escape en_n 1] x y
set y_en_b 34.32
vwire metal2 $x_en_b $y_top $y_en_b 0.3
contact via2 $x_en_b $y_en_b

# Pass gate from vgn to cmp_gate, clamp on en_b
lassign [gate_down xpass] x y
drop $x $y $track(TEST_EN)
lassign [escape xpass -1] x y
vwire metal2 $x $y $track(vgn) 0.3
lassign [escape xpass 1] x_cmp y_cmp
lassign [escape clamp 1] x y
hwire metal2 $y $x_cmp $x 0.3
drop $x $y $track(cmp_gate)
lassign [gate_down clamp] x y
vwire metal2 $x $y $y_en_b 0.3
contact via2 $x $y_en_b
hwire metal3 $y_en_b $x_en_b $x 0.3

# Tracks above the nmos row
hwire metal3 $track(TEST_EN) $x_test_en 23.84 0.3
hwire metal3 $track(vgp) 17.575 63.8 0.3
hwire metal3 $track(vgn) 7.0 $x_drop_vgn 0.3
hwire metal3 $track(cmp_gate) 29.565 $x_mcmp 0.3
label_on vgp metal3 30.0 $track(vgp)
label_on vgn metal3 30.0 $track(vgn)
vwire metal3 $x_test_en 1.0 $track(TEST_EN) 0.4
pin TEST_EN metal3 bottom [expr {$x_test_en - 0.2}] 0.8 [expr {$x_test_en + 0.2}] 1.5


# Start-up pull-up: six long pfets in series, three rows of two
puts "ibias: pull-up chain"
set x_left 15.5
set x_right 36.93
set rows {{su_pu1 su_pu2} {su_pu4 su_pu3} {su_pu5 su_pu6}}
for {set row 0} {$row < 3} {incr row} {
    set y [expr {$y_pullup + (2 - $row) * $pullup_pitch}]
    fet [lindex $rows $row 0] pullup $x_left $y
    fet [lindex $rows $row 1] pullup $x_right $y
    lassign [strip [lindex $rows $row 0] 1] xa ys
    lassign [strip [lindex $rows $row 1] -1] xb
    hwire metal1 $ys $xa $xb 0.23

    # Gates on VSS
    foreach x [list $x_left $x_right] {
        contact via1 $x [expr {$y - 0.35}]
    }
}

# Turns between rows at the outer ends
proc turn {upper lower side} {
    lassign [strip $upper $side] x1 y1
    lassign [strip $lower $side] x2 y2
    set xj [expr {$x1 + $side * 0.2}]
    hwire metal1 $y1 $x1 $xj 0.23
    hwire metal1 $y2 $x2 $xj 0.23
    vwire metal1 $xj $y1 $y2 0.3
}
turn su_pu2 su_pu3 1
turn su_pu4 su_pu5 -1

set y_top [expr {$y_pullup + 2 * $pullup_pitch + 0.865}]
tie su_pu1 -1 top
ring_rail $y_top $x_vdd 47.645 5.8 47.0
contact via1 $x_vdd $y_top
foreach x [list $x_left $x_right] {
    vwire metal2 $x [expr {$y_pullup - 0.35}] [expr {$y_pullup + 2 * $pullup_pitch - 0.35}] 0.3
    vwire metal1 $x [expr {$y_pullup - 0.35}] $y_small_top 0.3
}

# idle from the chain's end to the start-up devices
lassign [escape su_pu6 1] x y
vwire metal2 $x $y $y_idle 0.3
contact via2 $x $y_idle
hwire metal3 $y_idle $x_idle $x 0.3
label_on idle metal3 30.0 $y_idle


# PMOS mirror row: dummy, Xmop, Xmp1, Xmp2, Xmsu, dummy
puts "ibias: pmos row"
set order {dp1 mop mp1 mp2 msu dp2}
set x 12.715
foreach name $order {
    fet $name pmir $x $y_pmos
    set x [expr {$x + 17.43}]
}
set y_top [expr {$y_pmos + 4.655}]
foreach name $order { tie $name -1 top }
tie dp1 1 top
tie dp2 1 top
gate_tie dp1 -1
gate_tie dp2 1
ring_rail $y_top $x_vdd 108.58 4.5 108.0
contact via1 $x_vdd $y_top

# Gates on one bar, Xmp2's drain down to it
lassign [geometry mop] x0 y hx hy xs y1 y2 y_gate gx
lassign [geometry msu] x1
hwire metal1 $y_gate [expr {$x0 - $gx + 0.115}] [expr {$x1 + $gx - 0.115}] 0.23
lassign [strip mp2 1] x
vwire metal1 $x $y_gate [expr {$y1 + 0.2}] 0.23
contact via1 $x_drop_vgp $y_gate
vwire metal2 $x_drop_vgp $y_gate $track(vgp) 0.3

# Xmp1's drain to vgn
lassign [strip mp1 1] x y
contact via1 $x $y
hwire metal2 $y $x_drop_vgn $x 0.3
drop $x_drop_vgn $y $track(vgn)

# Output pins
foreach name {mop msu} net {ib_op ib_su} {
    lassign [strip $name 1] x
    drop31 $x 69.5
    pin $net metal3 top [expr {$x - 0.2}] 69.85 [expr {$x + 0.2}] 70.5
}


# Gate plate XCgp: bottom plate on VDD, top plate to vgp
puts "ibias: gate plate"
device sky130_fd_pr__cap_mim_m3_1 cgp $x_mim $y_mim {15.93 15.2} w 30 l 30
rect metal4 63.55 [expr {$track(vgp) - 0.4}] [expr {$x_mim - 15.2}] [expr {$track(vgp) + 0.4}]
contact via3 63.8 $track(vgp)
set x_plate [expr {$x_mim + 15.0}]
vwire metal3 $x_plate [expr {$y_mim + 14.0}] [expr {$y_pmos + 4.655 + 0.7}] 0.4
drop31 $x_plate [expr {$y_pmos + 4.655 + 0.35}]


# Supply lines on the left edge
vwire metal2 $x_vdd $y_rail_vss [expr {$y_pmos + 4.655}] 1.5
vwire metal1 $x_vss $y_rail_vss $y_small_top 1.5
pin VDD metal2 left 0.0 50.0 1.5 52.0
pin VSS metal1 left 2.0 10.0 3.5 12.0

finish_cell

} message]} {
    fail_cell $message
}
quit -noprompt
