# Comparator layout

source [file join [file dirname [info script]] draw.tcl]
begin_cell comparator

if {[catch {

# Track pitch in the channels and the gap between device slots
set pitch 0.8
set slot_gap 1.0
set risers {}

# Channel tracks, bottom to top; a net's trunk spans every riser and spine on it
proc channel {name base nets} {
    set ::channel_nets($name) $nets
    set y [expr {$base + 0.5}]
    foreach net $nets {
        set ::track($name,$net) $y
        set y [expr {$y + $::pitch}]
    }
    return [expr {$y + 0.1}]
}

proc track_y {chan net} {
    if {![info exists ::track($chan,$net)]} {
        error "net $net has no track in channel $chan"
    }
    return $::track($chan,$net)
}

# Metal 3 riser from a via 2 at (x, y) to the net's track, drawn once every channel is placed
proc riser {net chan x y} {
    lappend ::pending [list $net $chan $x $y]
}

proc draw_riser {net chan x y} {
    set yt [track_y $chan $net]
    set b [expr {min($y, $yt)}]
    set t [expr {max($y, $yt)}]
    contact via2 $x $y
    vwire metal3 $x $y $yt 0.3

    # A close neighbour on the same net shares its via, joined in metal 3
    set shared 0
    foreach other $::risers {
        lassign $other net2 x2 b2 t2
        if {$net2 ne $net || abs($x2 - $x) >= 0.75 || $b > $t2 || $b2 > $t} { continue }
        set lo [expr {max($b, $b2) - 0.2}]
        set hi [expr {min($t, $t2) + 0.2}]
        rect metal3 [expr {min($x, $x2) - 0.15}] $lo [expr {max($x, $x2) + 0.15}] $hi
        set shared 1
    }
    lappend ::risers [list $net $x $b $t]
    if {!$shared} {
        lappend ::trunk_x($chan,$net) $x
        contact via2 $x $yt
    }
}

# MOS device on a row line: diffusion centred at yc, gate toward the signal
# channel (up for nfets, down for pfets) and body toward the supply side.
# Terminal a takes the even stripes and leaves on the left, b the odd ones on the right.
proc mos {kind name cell w l nf xc yc a adir b bdir g body up down} {
    set p [expr {$l + 0.29}]
    set hx [expr {$nf * $p / 2.0 + 0.57}]
    set x0 [expr {$xc + $hx}]
    if {$kind eq "n"} {
        set s 1
        set hy [expr {$w / 2.0 + 0.63}]
        set y0 [expr {$yc + 0.155}]
        device $cell $name $x0 $y0 [list $hx $hy] w $w l $l nf $nf topc 1 botc 0 viagb 100
        set gate_off 0.375
        set gate_contact 0.275
        set body_off 0.475
    } else {
        set s -1
        set hy [expr {$w / 2.0 + 0.655}]
        set y0 [expr {$yc - 0.18}]
        device $cell $name $x0 $y0 [list $hx $hy] w $w l $l nf $nf topc 0 botc 1 viagt 100
        set gate_off 0.42
        set gate_contact 0.32
        set body_off 0.475
    }
    set chan(u) $up
    set chan(d) $down

    # Stripes and their bars
    if {$nf == 1 && $l >= 0.3} {
        set ya $yc
        set yb $yc
    } else {
        set ya [expr {$yc + $w / 4.0}]
        set yb [expr {$yc - $w / 4.0}]
    }
    set xa [expr {$x0 - $hx - 0.5}]
    set xb [expr {$x0 + $hx + 0.5}]
    set last_a $xa
    set first_b $xb
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$x0 - $nf * $p / 2.0 + $k * $p}]
        if {$k % 2 == 0} {
            contact via1 $xk $ya
            set last_a $xk
        } else {
            contact via1 $xk $yb
            if {$first_b == $xb} { set first_b $xk }
        }
    }
    hwire metal2 $ya $xa $last_a 0.32
    hwire metal2 $yb $first_b $xb 0.32
    riser $a $chan($adir) $xa $ya
    riser $b $chan($bdir) $xb $yb

    # Gate fingers joined, then up (or down) to the signal channel
    set yg [expr {$yc + $s * ($w / 2.0 + $gate_contact)}]
    if {$nf > 1} {
        set xg [expr {($nf - 1) * $p / 2.0 + 0.1}]
        rect metal1 [expr {$x0 - $xg}] [expr {$yg - 0.115}] [expr {$x0 + $xg}] [expr {$yg + 0.115}]
    }
    set yv [expr {$yc + $s * ($w / 2.0 + $gate_off)}]
    set ys [expr {$yc + $s * ($w / 2.0 + 1.45)}]
    contact via1 $x0 $yv
    vwire metal2 $x0 $yv $ys 0.32
    riser $g [expr {$s > 0 ? $up : $down}] $x0 $ys

    # Body ring to its supply
    set yr [expr {$yc - $s * ($w / 2.0 + $body_off)}]
    set ys [expr {$yc - $s * ($w / 2.0 + 1.25)}]
    contact via1 $x0 $yr
    vwire metal2 $x0 $yr $ys 0.32
    riser $body [expr {$s > 0 ? $down : $up}] $x0 $ys
    return [expr {$x0 + $hx + 0.7 + $::slot_gap / 2.0}]
}

# Row of devices from x, each {name cell w l nf a adir b bdir g}; "gap D" skips D um
proc row {kind x yc body up down devices} {
    foreach item $devices {
        if {[lindex $item 0] eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        lassign $item name cell w l nf a adir b bdir g own_body
        if {$own_body eq ""} { set own_body $body }
        set ::device_x($name) $x
        set x [mos $kind $name sky130_fd_pr__$cell $w $l $nf [expr {$x + 0.7 + $::slot_gap / 2.0}] \
            $yc $a $adir $b $bdir $g $own_body $up $down]
    }
    return $x
}

# Row extents above and below the row line
proc n_extent {w} { return [list [expr {$w / 2.0 + 1.8}] [expr {$w / 2.0 + 1.6}]] }
proc p_extent {w} { return [list [expr {$w / 2.0 + 1.6}] [expr {$w / 2.0 + 1.8}]] }


# Device rows start right of the left spines
set x_left 6.5


# Clocked section
puts "comparator: clocked section"
set y [channel a_supply 4.4 {VSS}]
set yc_na [expr {$y + 4.0 + 1.6 + 0.3}]
set x_end_na [row n $x_left $yc_na VSS a_mid a_supply {
    {ck1_n nfet_01v8 1 0.15 1 VSS d clk_b u cclk}
    {ck2_n nfet_01v8 2 0.15 1 VSS d clk u clk_b}
    {out_pd nfet_01v8 1 0.5 1 VSS d cmp u en_b}
    {out_n nfet_01v8 1 0.15 1 VSS d cmp u q_b}
    {sa_n_ref nfet_01v8 2 0.5 1 sa_ref u x_ref u sa_test}
    {sa_in_ref nfet_01v8 8 1 1 x_ref u sa_tail u pre_ref}
    {sa_tail nfet_01v8 0.5 4 1 VSS d sa_tail u clk}
    {sa_in_test nfet_01v8 8 1 1 sa_tail u x_test u pre_test}
    {sa_n_test nfet_01v8 2 0.5 1 x_test u sa_test u sa_ref}
    {set_n nfet_01v8 1 0.15 1 VSS d set u sa_test}
    {qb_n1 nfet_01v8 1 0.15 1 VSS d q_b u set}
    {qb_n2 nfet_01v8 1 0.15 1 VSS d q_b u q}
    {q_n2 nfet_01v8 1 0.15 1 VSS d q u q_b}
    {q_n1 nfet_01v8 1 0.15 1 VSS d q u rst}
    {rst_n nfet_01v8 1 0.15 1 VSS d rst u sa_ref}
}]
set y [expr {$yc_na + 4.0 + 1.8 + 0.3}]
set y [channel a_mid $y {pre_ref pre_test en_b sa_tail x_ref x_test q q_b cmp cclk clk_b rst sa_test sa_ref set clk q_mid qb_mid}]
set yc_pa [expr {$y + 2.0 + 1.8 + 0.3}]
set x_end_pa [row p $x_left $yc_pa vsw a_supply2 a_mid {
    {ck1_p pfet_01v8 2 0.15 1 vsw u clk_b d cclk}
    {ck2_p pfet_01v8 4 0.15 1 vsw u clk d clk_b}
    {out_p pfet_01v8 2 0.15 1 vsw u cmp d q_b}
    {sa_rst_ref pfet_01v8 1 0.15 1 vsw u sa_ref d clk}
    {sa_p_ref pfet_01v8 2 0.5 1 vsw u sa_ref d sa_test}
    {sa_rst_xref pfet_01v8 1 0.15 1 vsw u x_ref d clk}
    {sa_rst_tail pfet_01v8 1 0.15 1 vsw u sa_tail d clk}
    {gap 1.2}
    {sa_rst_xtest pfet_01v8 1 0.15 1 x_test d vsw u clk}
    {sa_p_test pfet_01v8 2 0.5 1 sa_test d vsw u sa_ref}
    {sa_rst_test pfet_01v8 1 0.15 1 sa_test d vsw u clk}
    {set_p pfet_01v8 2 0.15 1 vsw u set d sa_test}
    {qb_p1 pfet_01v8 4 0.15 1 vsw u qb_mid d set}
    {qb_p2 pfet_01v8 4 0.15 1 qb_mid d q_b d q}
    {gap 0.4}
    {q_p2 pfet_01v8 4 0.15 1 q d q_mid d q_b}
    {q_p1 pfet_01v8 4 0.15 1 q_mid d vsw u rst}
    {rst_p pfet_01v8 2 0.15 1 rst d vsw u sa_ref}
}]
set x_end_a [expr {max($x_end_na, $x_end_pa)}]
set y_ring_top [expr {$yc_pa + 2.0 + 1.8 + 0.2}]
set y [channel a_supply2 [expr {$y_ring_top + 0.4}] {vsw VSS tail}]
puts "comparator: clocked section ends at x $x_end_a"


# Analog section
puts "comparator: analog section"
set yc_nb [expr {$y + 18.75 + 1.6 + 0.3}]
set x_end_b [row n $x_left $yc_nb VSS b_mid a_supply2 {
    {ndiode nfet_01v8_lvt 10 2 4 VSS d nbias u nbias}
    {tail1 nfet_01v8_lvt 10 2 4 VSS d tail d nbias}
    {tail2 nfet_01v8_lvt 10 2 4 VSS d tail d nbias}
    {pa_ref_a nfet_01v8_lvt 37.5 2 4 tail d pre_ref u in_ref}
    {pa_test_a nfet_01v8_lvt 37.5 2 4 tail d pre_test u in_test}
    {pa_test_b nfet_01v8_lvt 37.5 2 4 tail d pre_test u in_test}
    {pa_ref_b nfet_01v8_lvt 37.5 2 4 tail d pre_ref u in_ref}
    {en_n nfet_01v8 1 0.5 1 VSS d en_b u TEST_EN}
    {vsw_pd nfet_01v8 1 0.5 1 VSS d vsw u en_b}
    {gap 1.6}
    {tg_ref_n nfet_01v8_lvt 2 0.5 1 VREF u in_ref u TEST_EN}
    {sh_ref nfet_01v8_lvt 2 0.5 1 in_ref u VSS d en_b}
    {gap 1.6}
    {tg_test_n nfet_01v8_lvt 2 0.5 1 VTEST u in_test u TEST_EN}
    {sh_test nfet_01v8_lvt 2 0.5 1 in_test u VSS d en_b}
}]
set x_mux_shield [expr {$device_x(tg_test_n) - 0.8}]
set y [expr {$yc_nb + 18.75 + 1.8 + 0.3}]
set y [channel b_mid $y {VTEST VSS nbias ib_cmp pre_ref pre_test in_ref in_test TEST_EN en_b vsw VREF}]
set yc_pb [expr {$y + 2.5 + 1.8 + 0.3}]
row p $x_left $yc_pb vsw b_top b_mid {
    {b_diode pfet_01v8_lvt 4 2 1 vsw u ib_cmp d ib_cmp}
    {b_mirror pfet_01v8_lvt 4 2 1 vsw u nbias d ib_cmp}
}
set x_vref [expr {$device_x(tg_ref_n) - 0.8}]

# Mux pfets straight above their nfets, so that both halves are the same drawing
set x [expr {$device_x(tg_ref_n) - 10.75}]
set x_half [expr {$device_x(tg_test_n) - $device_x(tg_ref_n) - 4.18}]
row p $x $yc_pb VDD b_top b_mid [list \
    {en_p pfet_01v8 2 0.5 1 VDD u en_b d TEST_EN} \
    {head pfet_01v8 5 0.35 2 VDD u vsw u en_b} \
    {gap 1.6} \
    {tg_ref_p pfet_01v8_lvt 2 0.35 1 VREF d in_ref d en_b} \
    [list gap $x_half] \
    {tg_test_p pfet_01v8_lvt 2 0.35 1 VTEST d in_test d en_b}]
foreach half {ref test} {
    if {abs($device_x(tg_${half}_p) - $device_x(tg_${half}_n)) > 0.01} {
        error "mux pfet tg_${half}_p is not above its nfet"
    }
}
set y_devices_top [expr {$yc_pb + 2.5 + 1.6 + 0.3}]


# Columns right of the devices: VTEST with its shields, then the MIM and resistor feeds
set x_shield_left [expr {$x_end_b + 0.2}]
set x_vtest [expr {$x_end_b + 1.0}]
set x_shield_right [expr {$x_end_b + 1.8}]
set x_spine(pre_ref) [expr {$x_end_b + 2.8}]
set x_spine(pre_test) [expr {$x_end_b + 3.6}]
set x_spine(vsw) [expr {$x_end_b + 4.4}]
set x_island [expr {$x_end_b + 6.2}]
set x_mim [expr {$x_island + 10.6}]


# MIM column: four header plates, then the two preamp load plates
puts "comparator: MIM plates"
set mim_pitch 17.0
set y_mim0 13.2
set mim_nets {vsw vsw vsw vsw pre_test pre_ref}
for {set i 0} {$i < 6} {incr i} {
    set ym [expr {$y_mim0 + $i * $mim_pitch}]
    device sky130_fd_pr__cap_mim_m3_1 mim_$i $x_mim $ym {8.93 8.2} w 16 l 16

    # Top plate out to an island on the left
    rect metal4 [expr {$x_island - 0.25}] [expr {$ym - 0.5}] [expr {$x_mim - 8.0}] [expr {$ym + 0.5}]
    contact via3 $x_island $ym
    hwire metal3 $ym [expr {$x_island - 0.7}] $x_island 0.5
    set net [lindex $mim_nets $i]
    contact via2 [expr {$x_island - 0.7}] $ym
    hwire metal2 $ym $x_spine($net) [expr {$x_island - 0.7}] 0.32
    lappend spine_y($net) $ym

    # Bottom plates joined into one VSS column
    if {$i < 5} {
        rect metal3 [expr {$x_mim - 8.93}] [expr {$ym + 8.0}] [expr {$x_mim + 8.93}] [expr {$ym + $mim_pitch - 7.9}]
    }
}
set y_mim_top [expr {$y_mim0 + 5 * $mim_pitch + 8.2}]
rect metal3 [expr {$x_mim - 8.93}] 0.6 [expr {$x_mim - 6.93}] [expr {$y_mim0 - 8.0}]
drop31 [expr {$x_mim - 7.93}] 0.9


# Resistor array: dummy, then ref (odd) and test (even) columns interleaved, dummy
puts "comparator: preamp loads"
set res_pitch 0.83
set x_res [expr {$x_mim + 8.93 + 2.0 + 7.23}]
set y_res [expr {max(50.7, $y_devices_top - 46.0)}]
device sky130_fd_pr__res_high_po_0p35 loads $x_res $y_res {7.23 45.68} w 0.35 l 87.2 nx 18 guard 0
proc res_x {c} { return [expr {$::x_res - 7.055 + $c * $::res_pitch}] }
set y_head(top) [expr {$y_res + 44.6}]
set y_head(bottom) [expr {$y_res - 44.6}]

# Hop between two columns of one string; ref on the outer track, test on the inner
proc hop {c1 c2 side} {
    set outer [expr {$side eq "top" ? 0.5 : -0.5}]
    set y [expr {$::y_head($side) + ($c1 % 2 == 1 ? $outer : -$outer)}]
    contact via1 [res_x $c1] $y
    contact via1 [res_x $c2] $y
    hwire metal2 $y [res_x $c1] [res_x $c2] 0.32
}
foreach c {1 5 9 13 2 6 10 14} { hop $c [expr {$c + 2}] bottom }
foreach c {3 7 11 4 8 12} { hop $c [expr {$c + 2}] top }

# String ends up to the top channel, dummies to VSS at both heads
set y_top_channel [expr {max($y_devices_top, $y_mim_top + 0.5, $y_head(top) + 1.3)}]
set res_feeds {0 VSS 1 vsw 2 vsw 15 pre_ref 16 pre_test 17 VSS}
foreach {c net} $res_feeds {
    lappend res_risers $net [res_x $c] [expr {$y_head(top) + 0.8}]
    contact via1 [res_x $c] $y_head(top)
    vwire metal2 [res_x $c] $y_head(top) [expr {$y_head(top) + 0.8}] 0.32
}
foreach c {0 17} {
    vwire metal1 [res_x $c] 0.9 $y_head(bottom) 0.25
}
set x_right [expr {[res_x 17] + 1.5}]


# Top channel over the devices, the plates and the resistor array
set y_end [channel b_top $y_top_channel {VDD vsw pre_ref pre_test VSS}]
foreach {net x y} $res_risers {
    riser $net b_top $x $y
}
foreach item $pending {
    draw_riser {*}$item
}


# Spines join a net's tracks across channels
proc spine {net x chans {extra {}}} {
    set ys $extra
    foreach chan $chans {
        set y [track_y $chan $net]
        lappend ys $y
        lappend ::trunk_x($chan,$net) $x
        contact via2 $x $y
    }
    foreach y $extra { contact via2 $x $y }
    set ys [lsort -real $ys]
    lappend ::risers [list $net $x [lindex $ys 0] [lindex $ys end]]
    vwire metal3 $x [lindex $ys 0] [lindex $ys end] 0.3
}

# Spine down to the VSS rail through a metal 2 landing
proc vss_spine {x chans} {
    drop31 $x 0.9
    set ys {}
    foreach chan $chans {
        set y [track_y $chan VSS]
        lappend ys $y
        lappend ::trunk_x($chan,VSS) $x
        contact via2 $x $y
    }
    set top [lindex [lsort -real $ys] end]
    lappend ::risers [list VSS $x 0.9 $top]
    vwire metal3 $x 1.25 $top 0.3
}

puts "comparator: spines"
vss_spine 1.5 {a_supply a_supply2 b_mid b_top}
spine VDD 2.3 {b_top} {3.1}
spine vsw 3.1 {a_supply2 b_mid b_top}
spine en_b 3.9 {a_mid b_mid}
spine pre_ref 4.7 {a_mid b_mid}
spine pre_test 5.5 {a_mid b_mid}
foreach net {pre_ref pre_test} {
    spine $net $x_spine($net) {b_mid b_top} $spine_y($net)
}
spine vsw $x_spine(vsw) {b_top} $spine_y(vsw)

# VTEST down to its pin between two VSS shields, and the shield between the mux halves
vss_spine $x_shield_left {b_mid}
vss_spine $x_shield_right {b_mid}
spine VTEST $x_vtest {b_mid} {0.9}
rect metal3 [expr {$x_vtest - 0.2}] 0.0 [expr {$x_vtest + 0.2}] 0.9
pin VTEST metal3 bottom [expr {$x_vtest - 0.2}] 0.0 [expr {$x_vtest + 0.2}] 0.5
spine VSS $x_mux_shield {a_supply2 b_mid b_top}

# VREF up to its pin
spine VREF $x_vref {b_mid} [list [expr {$y_end + 0.5}]]
pin VREF metal3 top [expr {$x_vref - 0.2}] [expr {$y_end + 0.3}] [expr {$x_vref + 0.2}] [expr {$y_end + 0.7}]

# Left pins on their trunks
foreach {net chan} {cmp a_mid cclk a_mid TEST_EN b_mid ib_cmp b_mid} {
    set y [track_y $chan $net]
    contact via2 0.4 $y
    lappend trunk_x($chan,$net) 0.4
    pin $net metal3 left 0.0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
}


# Trunks in metal 2
puts "comparator: trunks"
foreach chan {a_supply a_mid a_supply2 b_mid b_top} {
    foreach net $channel_nets($chan) {
        if {![info exists trunk_x($chan,$net)]} {
            error "net $net has a track but nothing on it in channel $chan"
        }
        set xs [lsort -real $trunk_x($chan,$net)]
        set y $track($chan,$net)
        hwire metal2 $y [lindex $xs 0] [lindex $xs end] 0.3
    }
}

# Name the internal nets that benches probe, and the rest for reading the extraction
foreach {chan net} {b_top vsw b_mid pre_ref b_mid pre_test b_mid en_b b_mid nbias a_supply2 tail
        b_mid in_ref b_mid in_test a_mid clk a_mid clk_b a_mid sa_ref a_mid sa_test a_mid x_ref
        a_mid x_test a_mid sa_tail a_mid set a_mid rst a_mid q a_mid q_b a_mid q_mid a_mid qb_mid} {
    set x [expr {[lindex [lsort -real $trunk_x($chan,$net)] 0] + 0.2}]
    set y $track($chan,$net)
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c metal2
}


# Supply rails along the bottom edge
rect metal1 0.0 0.0 $x_right 1.8
rect metal2 0.0 2.2 $x_right 4.0
pin VSS metal1 bottom 8.0 0.0 10.0 1.8
pin VDD metal2 bottom 12.0 0.0 14.0 4.0


# Guard ring round the clocked section, tied to VSS at its bottom corners
puts "comparator: guard ring"
set ring_left [expr {$x_left - 0.3}]
set ring_right [expr {$x_end_a + 0.3}]
set ring_bottom [expr {$track(a_supply,VSS) + 0.9}]
set ring_top $y_ring_top
proc ring_side {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    set dx [expr {$x2 - $x1 > $y2 - $y1 ? 0.3 : 0.215}]
    set dy [expr {$x2 - $x1 > $y2 - $y1 ? 0.215 : 0.3}]
    rect psubdiffcont [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 - $dx}] [expr {$y2 - $dy}]
    rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
ring_side $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}]
ring_side $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top
ring_side $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top
ring_side [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top
foreach x [list [expr {$ring_left + 0.3}] [expr {$ring_right - 0.3}]] {
    set y [expr {$ring_bottom + 0.3}]
    contact mcon $x $y
    contact via1 $x [expr {$y - 0.05}]
    vwire metal2 $x [expr {$y - 0.05}] $track(a_supply,VSS) 0.32
}


# Risers and spines of different nets must not share a column
set collisions {}
foreach first $risers {
    lassign $first net1 x1 b1 t1
    foreach second $risers {
        lassign $second net2 x2 b2 t2
        if {$net1 eq $net2 || $x1 > $x2} { continue }
        if {$x2 - $x1 < 0.7 && $b1 < $t2 + 0.7 && $b2 < $t1 + 0.7} {
            lappend collisions [format "%s %.2f %.1f-%.1f / %s %.2f %.1f-%.1f" $net1 $x1 $b1 $t1 $net2 $x2 $b2 $t2]
        }
    }
}
if {[llength $collisions] > 0} {
    error "riser collisions:\n[join $collisions \n]"
}

finish_cell

} message]} {
    fail_cell $message
}
quit -noprompt
