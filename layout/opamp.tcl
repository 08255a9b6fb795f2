# Op-amp layout

source [file join [file dirname [info script]] draw.tcl]
begin_cell opamp

if {[catch {

# Floorplan
set y_bias 8.5
set y_pair 25.0
set y_load 42.0
set y_plate 70.0
set y_bar 88.2
set y_top [expr {$y_bar + 0.5}]
set x_vss 1.0
set x_vdd 3.6
set x_out 100.3
set x_pins 134.0
set x_rz 135.5

# Source or drain strip tied to the ring beside it, with contacts down the ring
proc strap {xs xr yc h} {
    set x1 [expr {min($xs - 0.115, $xr - 0.145)}]
    set x2 [expr {max($xs + 0.115, $xr + 0.145)}]
    rect metal1 $x1 [expr {$yc - $h}] $x2 [expr {$yc + $h}]
    for {set y [expr {$yc - $h + 0.2}]} {$y <= $yc + $h - 0.2 + 1e-6} {set y [expr {$y + 0.5}]} {
        contact mcon $xr [snapped $y]
    }
}

# Via1 on a strip and a metal 2 bus through the listed points
proc bus2 {y xs {width 0.3}} {
    foreach x $xs { contact via1 $x $y }
    set xs [lsort -real $xs]
    hwire metal2 $y [lindex $xs 0] [lindex $xs end] $width
}

# Label an inner net on a small box
proc tag {name layer x y} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}


# Supply rails down the left side
rect metal1 [expr {$x_vss - 1.0}] 0.0 [expr {$x_vss + 1.0}] $y_top
rect metal2 [expr {$x_vdd - 1.0}] 0.0 [expr {$x_vdd + 1.0}] $y_top
pin VSS metal1 left 0.0 [expr {$y_bias - 1.0}] 2.0 [expr {$y_bias + 1.0}]
pin VDD metal2 left 0.0 [expr {$y_load - 1.0}] 4.6 [expr {$y_load + 1.0}]


# Bias row: XMB and XMT share a ring, XM6 beside them
puts "opamp: bias row"
set x_mb 8.0
set x_mt 11.43
set x_m6 31.795
set y_ib [expr {$y_bias + 8.0}]
device sky130_fd_pr__nfet_01v8 xmb $x_mb $y_bias {1.715 2.785} w 4 l 2 nf 1
device sky130_fd_pr__nfet_01v8 xmt $x_mt $y_bias {1.715 2.785} w 4 l 2 nf 1
device sky130_fd_pr__nfet_01v8 xm6 $x_m6 $y_bias {17.15 7.285} w 13 l 8 nf 4

# Sources to the rings, rings to the VSS rail
rect metal1 0.0 [expr {$y_bias - 1.5}] [expr {$x_mb - 1.03}] [expr {$y_bias + 1.5}]
strap [expr {$x_mb - 1.145}] [expr {$x_mb - 1.715}] $y_bias 1.5
strap [expr {$x_mt - 1.145}] [expr {$x_mt - 1.715}] $y_bias 1.5
strap [expr {$x_m6 - 16.58}] [expr {$x_m6 - 17.15}] $y_bias 1.5
strap [expr {$x_m6 + 16.58}] [expr {$x_m6 + 17.15}] $y_bias 1.5
rect metal1 [expr {$x_mt + 1.57}] [expr {$y_bias - 1.5}] [expr {$x_m6 - 17.0}] [expr {$y_bias + 1.5}]
foreach y {-1.3 -0.8 -0.3 0.2 0.7 1.2} { contact mcon [expr {$x_mt + 1.715}] [expr {$y_bias + $y}] }
bus2 [expr {$y_bias - 3.0}] [list [expr {$x_m6 - 16.58}] $x_m6 [expr {$x_m6 + 16.58}]]

# Gates to the ib bus, XMB drain on its gate
foreach x [list $x_mb $x_mt] {
    vwire metal1 $x [expr {$y_bias + 2.275}] $y_ib 0.4
}
rect metal1 [expr {$x_mb + 0.9}] [expr {$y_bias + 1.9}] [expr {$x_mb + 1.26}] [expr {$y_bias + 2.39}]
rect metal1 [expr {$x_m6 - 16.415}] [expr {$y_bias + 6.66}] [expr {$x_m6 + 16.415}] [expr {$y_bias + 6.89}]
foreach dx {-12.435 -4.145 4.145 12.435} {
    vwire metal1 [expr {$x_m6 + $dx}] [expr {$y_bias + 6.775}] $y_ib 0.4
}
hwire metal1 $y_ib $x_mb 51.0 0.4
contact via1 51.0 $y_ib
hwire metal2 $y_ib 51.0 $x_pins 0.3
contact via2 $x_pins $y_ib
pin ib metal3 right [expr {$x_pins - 0.2}] [expr {$y_ib - 0.2}] [expr {$x_pins + 0.2}] [expr {$y_ib + 0.2}]

# XM6 drains to the out line
set y_sink_out [expr {$y_bias + 3.0}]
bus2 $y_sink_out [list [expr {$x_m6 - 8.29}] [expr {$x_m6 + 8.29}]]
hwire metal2 $y_sink_out [expr {$x_m6 + 8.29}] $x_out 0.3
contact via2 $x_out $y_sink_out
pin out metal3 right $x_out [expr {$y_sink_out - 0.2}] [expr {$x_out + 1.0}] [expr {$y_sink_out + 0.2}]

# Tail from XMT drain up to the pair
set x_tail [expr {$x_mt + 1.145}]
set y_tail [expr {$y_pair - 3.0}]
contact via1 $x_tail $y_bias
vwire metal2 $x_tail $y_bias $y_tail 0.3


# Input pair: dummy, XM1, XM2, XM2, XM1, dummy, each unit two fingers
puts "opamp: input pair"
set pair_cells {dummy a b b a dummy}
set pair_gates {VSS inn inp inp inn VSS}
set pair_x {12.135 19.71 29.43 39.15 48.87 56.445}
array set finger {dummy 10 a 10 b 10}
set y_inn [expr {$y_pair + 6.8}]
set y_inp [expr {$y_pair - 6.8}]
set y_n1d_pair [expr {$y_pair + 1.5}]
set y_n1_pair [expr {$y_pair - 1.5}]
set sources {}
set gate_x(inn) {}
set gate_x(inp) {}
foreach kind $pair_cells net $pair_gates x $pair_x {
    set half [expr {$finger($kind) / 2.0}]
    if {$kind eq "dummy"} {
        device sky130_fd_pr__nfet_01v8_lvt pair_d[llength $sources] $x $y_pair \
            [list 2.715 [expr {$half + 0.785}]] w $finger($kind) l 4 nf 1
        strap [expr {$x - 2.145}] [expr {$x - 2.715}] $y_pair 3.0
        strap [expr {$x + 2.145}] [expr {$x + 2.715}] $y_pair 3.0
        set edge 1.98
    } else {
        device sky130_fd_pr__nfet_01v8_lvt pair_$kind[llength $sources] $x $y_pair \
            [list 4.86 [expr {$half + 0.785}]] w $finger($kind) l 4 nf 2
        lappend sources [expr {$x - 4.29}] [expr {$x + 4.29}]
        set y_drain [expr {$kind eq "a" ? $y_n1d_pair : $y_n1_pair}]
        contact via1 $x $y_drain
        lappend drains($kind) $x
        set edge 4.125
    }

    # Gate contacts joined on the side of the gate's bus
    set inner [expr {$half + 0.16}]
    set outer [expr {$half + 0.39}]
    switch $net {
        VSS {
            rect metal1 [expr {$x + 1.9}] [expr {$y_pair + $half - 0.1}] [expr {$x + 2.26}] [expr {$y_pair + $outer}]
        }
        inn {
            rect metal1 [expr {$x - $edge}] [expr {$y_pair + $inner}] [expr {$x + $edge}] [expr {$y_pair + $outer}]
            vwire metal1 $x [expr {$y_pair + $outer}] $y_inn 0.4
            lappend gate_x(inn) $x
        }
        inp {
            rect metal1 [expr {$x - $edge}] [expr {$y_pair - $outer}] [expr {$x + $edge}] [expr {$y_pair - $inner}]
            vwire metal1 $x [expr {$y_pair - $outer}] $y_inp 0.4
            lappend gate_x(inp) $x
        }
    }
}

# Left dummy ring to the VSS rail
rect metal1 0.0 [expr {$y_pair - 1.5}] [expr {[lindex $pair_x 0] - 2.03}] [expr {$y_pair + 1.5}]

# Shared tail, drains on their own buses
bus2 $y_tail [concat $x_tail $sources]
bus2 [expr {$y_pair + 3.0}] $sources
bus2 $y_n1d_pair $drains(a)
bus2 $y_n1_pair $drains(b)
tag tail metal2 [lindex $sources 0] $y_tail
tag n1d metal2 [lindex $drains(a) 0] $y_n1d_pair
tag n1 metal2 [lindex $drains(b) 0] $y_n1_pair

# Input buses out to the right edge
foreach net {inn inp} y [list $y_inn $y_inp] {
    set xs [lsort -real $gate_x($net)]
    hwire metal1 $y [lindex $xs 0] 61.5 0.4
    contact via1 61.5 $y
    hwire metal2 $y 61.5 $x_pins 0.3
    contact via2 $x_pins $y
    pin $net metal3 right [expr {$x_pins - 0.2}] [expr {$y - 0.2}] [expr {$x_pins + 0.2}] [expr {$y + 0.2}]
}


# Load row: dummy, XM3, XM4, XM4, XM3, dummy, then XM5 and the hold device
puts "opamp: load row"
set load_cells {dummy a b b a dummy}
set load_x {10.715 20.145 29.575 39.005 48.435 57.865}
set load_source {both left left right right both}
set y_n1d_load [expr {$y_load + 1.0}]
set y_n1_load [expr {$y_load - 1.0}]
set y_gate_load [expr {$y_load + 3.6}]
set index 0
set load_gates {}
set load_drains(a) {}
set load_drains(b) {}
foreach kind $load_cells x $load_x side $load_source {
    device sky130_fd_pr__pfet_01v8_lvt load_$index $x $y_load {4.715 2.83} w 4 l 8 nf 1
    incr index
    if {$side in {left both}} { strap [expr {$x - 4.145}] [expr {$x - 4.715}] $y_load 1.5 }
    if {$side in {right both}} { strap [expr {$x + 4.145}] [expr {$x + 4.715}] $y_load 1.5 }
    if {$kind eq "dummy"} {
        rect metal1 [expr {$x + 3.9}] [expr {$y_load + 1.9}] [expr {$x + 4.26}] [expr {$y_load + 2.435}]
        continue
    }
    set xd [expr {$side eq "left" ? $x + 4.145 : $x - 4.145}]
    contact via1 $xd [expr {$kind eq "a" ? $y_n1d_load : $y_n1_load}]
    lappend load_drains($kind) $xd
    vwire metal1 $x [expr {$y_load + 2.32}] $y_gate_load 0.4
    lappend load_gates $x
}
hwire metal1 $y_gate_load [lindex $load_gates 0] [lindex $load_gates end] 0.4
hwire metal2 $y_n1d_load {*}[lsort -real $load_drains(a)] 0.3
hwire metal2 $y_n1_load {*}[lsort -real $load_drains(b)] 0.3

# Load ring to the VDD rail
rect metal1 3.0 [expr {$y_load - 1.5}] [expr {[lindex $load_x 0] - 4.03}] [expr {$y_load + 1.5}]
foreach y {-1.0 0.0 1.0} { contact via1 $x_vdd [expr {$y_load + $y}] }

# XM5: four fingers of 16 um, sources at both ends and the middle
set x_m5 81.73
set y_n1_gate [expr {$y_load + 9.8}]
device sky130_fd_pr__pfet_01v8_lvt xm5 $x_m5 $y_load {17.15 8.83} w 16 l 8 nf 4
strap [expr {$x_m5 - 16.58}] [expr {$x_m5 - 17.15}] $y_load 1.5
strap [expr {$x_m5 + 16.58}] [expr {$x_m5 + 17.15}] $y_load 1.5
rect metal1 [expr {[lindex $load_x end] + 3.9}] [expr {$y_load - 1.5}] [expr {$x_m5 - 16.45}] [expr {$y_load + 1.5}]
bus2 [expr {$y_load - 5.0}] [list [expr {$x_m5 - 16.58}] $x_m5 [expr {$x_m5 + 16.58}]]
set y_source_out [expr {$y_load + 5.0}]
bus2 $y_source_out [list [expr {$x_m5 - 8.29}] [expr {$x_m5 + 8.29}]]
hwire metal2 $y_source_out [expr {$x_m5 + 8.29}] $x_out 0.3
contact via2 $x_out $y_source_out
rect metal1 [expr {$x_m5 - 16.415}] [expr {$y_load + 8.205}] [expr {$x_m5 + 16.415}] [expr {$y_load + 8.435}]
foreach dx {-12.435 -4.145 4.145 12.435} {
    vwire metal1 [expr {$x_m5 + $dx}] [expr {$y_load + 8.32}] $y_n1_gate 0.4
}

# Hold device: source to its ring, drain up to n1, gate down to run
set x_mh 102.715
device sky130_fd_pr__pfet_01v8 xmh $x_mh $y_load {1.215 1.04} w 0.42 l 1 nf 1
rect metal1 [expr {$x_m5 + 17.0}] [expr {$y_load - 0.2}] [expr {$x_mh - 0.53}] [expr {$y_load + 0.2}]
contact mcon [expr {$x_mh - 1.215}] $y_load
set x_hold_drain [expr {$x_mh + 0.645}]
contact via1 $x_hold_drain $y_load
vwire metal2 $x_hold_drain $y_load $y_n1_gate 0.3
contact via1 $x_hold_drain $y_n1_gate
set y_run [expr {$y_load - 2.0}]
vwire metal1 $x_mh [expr {$y_load - 0.53}] $y_run 0.3
contact via1 $x_mh $y_run
hwire metal2 $y_run $x_mh $x_pins 0.3
contact via2 $x_pins $y_run
pin run metal3 right [expr {$x_pins - 0.2}] [expr {$y_run - 0.2}] [expr {$x_pins + 0.2}] [expr {$y_run + 0.2}]

# n1 gate bus from the pair to XM5 and the hold drain
set x_n1 34.29
set x_n1d 31.0
hwire metal1 $y_n1_gate $x_n1 $x_hold_drain 0.4

# n1d: pair drains, load drains and load gates
contact via2 $x_n1d $y_n1d_pair
contact via2 $x_n1d $y_n1d_load
vwire metal3 $x_n1d $y_n1d_pair [expr {$y_gate_load + 0.35}] 0.4
drop31 $x_n1d $y_gate_load

# n1: pair drains, load drains, XM5 gates and the plates
contact via2 $x_n1 $y_n1_pair
contact via2 $x_n1 $y_n1_load
drop31 $x_n1 $y_n1_gate
vwire metal3 $x_n1 $y_n1_pair [expr {$y_plate - 10.0}] 0.4

# out: sink and source drains up to RZ
set y_out_top 52.5
vwire metal3 $x_out $y_sink_out $y_out_top 0.4
contact via2 $x_out $y_out_top
hwire metal2 $y_out_top $x_out $x_rz 0.3


# Miller plates in one row, bottom plates on n1 and top plates on nz
puts "opamp: Miller plates"
set plate_x0 21.93
set plate_dx 31.86
for {set i 0} {$i < 4} {incr i} {
    set cx [expr {$plate_x0 + $plate_dx * $i}]
    device sky130_fd_pr__cap_mim_m3_1 cc_$i $cx $y_plate {15.93 15.2} w 30 l 30
    rect metal4 [expr {$cx - 12.0}] [expr {$y_plate + 13.5}] [expr {$cx + 10.0}] [expr {$y_bar + 0.5}]
}
hwire metal4 $y_bar [expr {$plate_x0 - 12.0}] [expr {$x_rz + 0.25}] 1.0
contact via3 $x_rz $y_bar

# Zero resistor at the end of the plate row, out at the bottom and nz at the top
device sky130_fd_pr__res_high_po_1p41 rz $x_rz $y_plate {0.705 16.43} w 1.41 l 28.7 guard 0
set y_head [expr {$y_plate - 15.35}]
vwire metal2 $x_rz $y_out_top $y_head 0.3
contact via1 $x_rz $y_head
set y_head [expr {$y_plate + 15.35}]
drop31 $x_rz $y_head
vwire metal3 $x_rz [expr {$y_head + 0.35}] $y_bar 0.4
tag nz metal3 $x_rz [expr {$y_bar - 1.0}]

finish_cell

} message]} {
    fail_cell $message
}
quit -noprompt
