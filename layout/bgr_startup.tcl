# Bandgap start-up layout

source [file join [file dirname [info script]] draw.tcl]
begin_cell bgr_startup

if {[catch {

# Floorplan: an NMOS row with its ring bottoms on y = 0, a PMOS row with its
# ring tops on y_ptop, and a channel of metal 3 tracks between them
set y_ptop 33.0
set track_y0 13.0
set track_pitch 0.8
set tracks {n,ib_su n,va n,vg n,tail n,bd n,pl n,pd n,vd n,la n,o1 n,hold n,run
    p,VSS p,run p,hold p,o1 p,la p,vd p,pd p,hy}
set x_right_pins {vg va run}
set x_pmos0 4.0
set ::verticals {}

# Ring and contact offsets of the kit's generator, for both gate contact rows
proc ring_hy {type w} { return [expr {$w / 2.0 + ($type eq "n" ? 0.87 : 0.915)}] }
proc ring_hx {l} { return [expr {$l / 2.0 + 0.8}] }

# Record a metal 2 run from (x, y) to the track of a net
proc escape {net x y row} {
    contact via1 $x $y
    lappend ::verticals [list $net $x $y $row]
}

# Transistor centred at x in its row. terms is {left right gate}; a terminal on the
# body's rail joins the ring in local interconnect, any other goes to its track.
proc mos {type cell name w l x terms} {
    lassign $terms left right gate
    set hy [ring_hy $type $w]
    set hx [ring_hx $l]
    if {$type eq "n"} {
        set yc $hy
        set toward 1
        set rail VSS
        set y_bar [expr {$yc + $w / 2.0 + 0.275}]
        set half [list [expr {$l / 2.0 + 0.715}] [expr {$w / 2.0 + 0.785}]]
    } else {
        set yc [expr {$::y_ptop - $hy}]
        set toward -1
        set rail VDD
        set y_bar [expr {$yc - $w / 2.0 - 0.32}]
        set half [list [expr {$l / 2.0 + 0.715}] [expr {$w / 2.0 + 0.83}]]
    }
    device $cell $name $x $yc $half w $w l $l nf 1

    # Ring to its rail on the far side
    set y_edge [expr {$yc - $toward * ($hy - 0.085)}]
    for {set xm [expr {$x - $hx + 0.4}]} {$xm <= $x + $hx - 0.39} {set xm [expr {$xm + 0.9}]} {
        contact mcon $xm $y_edge
    }

    # Source and drain strips
    set short [expr {$l < 0.63}]
    set half_li [expr {min($w / 2.0, 0.3)}]
    foreach side {-1 1} net [list $left $right] {
        set xs [expr {$x + $side * ($l / 2.0 + 0.145)}]
        if {$net eq $rail} {
            rect locali [expr {$x + $side * ($l / 2.0 + 0.06)}] [expr {$yc - $half_li}] \
                [expr {$x + $side * $hx}] [expr {$yc + $half_li}]
        } elseif {$short} {
            set xo [expr {$x + $side * ($hx + 0.55)}]
            hwire metal1 $yc $xs $xo 0.23
            escape $net $xo $yc $type
        } else {
            escape $net $xs [expr {$yc + $toward * max($w / 2.0 - 0.3, 0.0)}] $type
        }
    }

    # The far contact row of a short gate is under the metal 1 minimum area
    if {$l < 0.4} {
        set y_far [expr {2 * $yc - $y_bar}]
        rect metal1 [expr {$x - 0.25}] [expr {$y_far - 0.13}] [expr {$x + 0.25}] [expr {$y_far + 0.13}]
    }

    # Gate from its contact row on the channel side
    if {$gate eq $rail} {
        set y1 $y_bar
        set y2 [expr {$yc + $toward * $hy}]
        rect locali [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    } else {
        escape $gate $x $y_bar $type
    }
    return [expr {$x + $hx}]
}

# Row of fingers of equal size on shared rings, left edge at x0.
# Each finger is {name left right gate}; returns the right edge.
proc fingers {type cell w l x0 list} {
    set pitch [expr {2 * [ring_hx $l] - 0.17}]
    set x [expr {$x0 + [ring_hx $l]}]
    foreach finger $list {
        lassign $finger name left right gate
        set edge [mos $type $cell $name $w $l $x [list $left $right $gate]]
        set x [expr {$x + $pitch}]
    }
    return $edge
}

set n sky130_fd_pr__nfet_01v8
set nl sky130_fd_pr__nfet_01v8_lvt
set p sky130_fd_pr__pfet_01v8
set pl sky130_fd_pr__pfet_01v8_lvt

# NMOS row: bias mirror, detector pair, pull-down, inverters and the dummy pnp
puts "bgr_startup: nmos row"
set x 4.0
set x [expr {[mos n $n xmb 4 2 [expr {$x + [ring_hx 2]}] {VSS ib_su ib_su}] + 1.0}]
set x [expr {[mos n $n xmbt 1 2 [expr {$x + [ring_hx 2]}] {VSS tail ib_su}] + 1.0}]
set x [expr {[mos n $n xmbd2 4 2 [expr {$x + [ring_hx 2]}] {VSS bd ib_su}] + 1.0}]
set x [expr {[mos n $n xmbd1 4 2 [expr {$x + [ring_hx 2]}] {bd pd ib_su}] + 1.0}]

# Detector pair ABBA between dummies, on one shared tail
set x [expr {[fingers n $nl 8 4 $x {
    {xma_dl VSS VSS VSS}
    {xma_1 tail la va}
    {xmc_1 tail o1 vd}
    {xmc_2 o1 tail vd}
    {xma_2 la tail va}
    {xma_dr VSS VSS VSS}
}] + 1.0}]

# Pull-down sink, four fingers of 10 um
set x [expr {[fingers n $n 10 2 $x {
    {xmpk_1 VSS pl ib_su}
    {xmpk_2 pl VSS ib_su}
    {xmpk_3 VSS pl ib_su}
    {xmpk_4 pl VSS ib_su}
}] + 2.0}]
set x [expr {[mos n $n xmpl 1 0.5 [expr {$x + [ring_hx 0.5]}] {pl vg hold}] + 2.0}]
set x [expr {[mos n $n xmh1 0.42 0.5 [expr {$x + [ring_hx 0.5]}] {VSS hold o1}] + 2.0}]
set x [expr {[mos n $n xmr1 0.42 0.5 [expr {$x + [ring_hx 0.5]}] {VSS run hold}] + 2.0}]

# Dummy pnp, collector and base on VSS, emitter to vd
set xq $x
set yq -0.295
device sky130_fd_pr__pnp_05v5_W3p40L3p40 xqd1 $xq $yq {0 0}
rect locali [expr {$xq + 0.3}] [expr {$yq + 3.2}] [expr {$xq + 1.2}] [expr {$yq + 3.5}]
foreach dx {1.0 2.0 3.0 4.0 5.0 6.0} {
    contact mcon [expr {$xq + $dx - 0.15}] 0.085
}
escape vd [expr {$xq + 3.35}] [expr {$yq + 3.35}] n
set x_nmos_end [expr {$xq + 6.7}]

# PMOS row: split mirror, hysteresis switch, loads and inverters
puts "bgr_startup: pmos row"
set x $x_pmos0
set x [expr {[mos p $pl xmpd 2 8 [expr {$x + [ring_hx 8]}] {VDD pd pd}] + 1.0}]
set x [expr {[mos p $pl xmpa 1 8 [expr {$x + [ring_hx 8]}] {VDD vd pd}] + 1.0}]
set x [expr {[mos p $pl xmpb 1 8 [expr {$x + [ring_hx 8]}] {VDD hy pd}] + 2.0}]
set x [expr {[mos p $pl xmps 0.5 0.35 [expr {$x + [ring_hx 0.35]}] {hy vd run}] + 2.0}]

# Detector loads ABBA between dummies
set x [expr {[fingers p $pl 2 8 $x {
    {xml_dl VDD VDD VDD}
    {xml_1 VDD la la}
    {xmlo_1 VDD o1 la}
    {xmlo_2 o1 VDD la}
    {xml_2 la VDD la}
    {xml_dr VDD VDD VDD}
}] + 2.0}]
set x [expr {[mos p $p xmh2 0.42 0.5 [expr {$x + [ring_hx 0.5]}] {VDD hold o1}] + 2.0}]
set x [expr {[mos p $p xmr2 0.42 0.5 [expr {$x + [ring_hx 0.5]}] {VDD run hold}] + 1.0}]
set x_pmos_end $x

# One n-well over the whole PMOS row
rect nwell $x_pmos0 [expr {$y_ptop - 4.1}] [expr {$x_pmos_end - 0.8}] [expr {$y_ptop + 0.18}]

# Tracks: the NMOS row drops to the lower set and the PMOS row to the upper set,
# so that no two drops share a column. A net in both sets is linked at the right.
set index 0
foreach key $tracks {
    set y_track($key) [expr {$track_y0 + $index * $track_pitch}]
    incr index
}
array set track_x {}
foreach item $::verticals {
    lassign $item net xv yv row
    set key $row,$net
    if {![info exists y_track($key)]} { error "no $row track for $net" }
    lappend track_x($key) $xv
    vwire metal2 $xv $yv $y_track($key) 0.32
    contact via2 $xv $y_track($key)
}

# Refuse two drops of one set whose cuts would crowd a track
foreach a $::verticals {
    lassign $a net_a xa ya row_a
    foreach b $::verticals {
        lassign $b net_b xb yb row_b
        if {$row_a eq $row_b && abs($xa - $xb) > 0.01 && abs($xa - $xb) < 0.5} {
            error "drops of $net_a at $xa and $net_b at $xb are too close"
        }
    }
}

# Links between the two sets, right of both rows
set x_end [expr {max($x_nmos_end, $x_pmos_end) + 0.5}]
foreach key [lsort [array names track_x n,*]] {
    set net [string range $key 2 end]
    if {![info exists track_x(p,$net)]} continue
    set x_end [expr {$x_end + 0.6}]
    lappend track_x(n,$net) $x_end
    lappend track_x(p,$net) $x_end
    vwire metal2 $x_end $y_track(n,$net) $y_track(p,$net) 0.32
    contact via2 $x_end $y_track(n,$net)
    contact via2 $x_end $y_track(p,$net)
}
set x_end [expr {$x_end + 1.0}]

# Supply rails, VSS under the NMOS rings and VDD over the PMOS rings
rect metal1 0.0 -1.2 $x_end 0.3
rect metal1 0.0 [expr {$y_ptop - 0.3}] $x_end [expr {$y_ptop + 1.2}]
pin VSS metal1 left 0.0 -1.2 1.0 0.3
pin VDD metal1 left 0.0 [expr {$y_ptop - 0.3}] 1.0 [expr {$y_ptop + 1.2}]

# Rail ties of gates strapped to a supply in the channel
set x_tie 2.6
foreach key {n,VSS p,VSS} {
    if {![info exists track_x($key)]} continue
    lappend track_x($key) $x_tie
    contact via1 $x_tie -0.45
    vwire metal2 $x_tie -0.45 $y_track($key) 0.32
    contact via2 $x_tie $y_track($key)
}
foreach key {n,VDD p,VDD} {
    if {![info exists track_x($key)]} continue
    lappend track_x($key) [expr {$x_tie + 0.6}]
    contact via1 [expr {$x_tie + 0.6}] [expr {$y_ptop + 0.45}]
    vwire metal2 [expr {$x_tie + 0.6}] [expr {$y_ptop + 0.45}] $y_track($key) 0.32
    contact via2 [expr {$x_tie + 0.6}] $y_track($key)
}

# ib_su leaves at the bottom edge, vg, va and run at the right edge
set x_ib 1.4
lappend track_x(n,ib_su) $x_ib
vwire metal3 $x_ib $y_track(n,ib_su) -1.2 0.4
pin ib_su metal3 bottom [expr {$x_ib - 0.2}] -1.2 [expr {$x_ib + 0.2}] 0.0
foreach net $x_right_pins {
    lappend track_x(n,$net) $x_end
    pin $net metal3 right [expr {$x_end - 1.0}] [expr {$y_track(n,$net) - 0.2}] $x_end [expr {$y_track(n,$net) + 0.2}]
}

# Draw the tracks and name the inner nets
foreach key [array names track_x] {
    set net [string range $key 2 end]
    set xs [lsort -real $track_x($key)]
    hwire metal3 $y_track($key) [lindex $xs 0] [lindex $xs end] 0.4
    if {$net ni {VDD VSS ib_su va vg run}} {
        at [lindex $xs 0] [expr {$y_track($key) - 0.2}] [lindex $xs 0] [expr {$y_track($key) + 0.2}]
        label $net c metal3
    }
}

finish_cell

} message]} {
    fail_cell $message
}
quit -noprompt
