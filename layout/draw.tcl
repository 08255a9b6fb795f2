# Layout drawing primitives

# Open a new cell in build/layout, drawn on the internal grid
proc begin_cell {name} {
    set ::cell $name
    set ::vias {}
    set ::pins {}
    file mkdir build/layout
    cd build/layout
    drc off
    snap internal
    load $name

    # The box is set in internal units, which the plain box command would echo
    box 0 0 1um 1um
    set ::per_um [lindex [box values] 2]
}

# Coordinates in microns on the 5 nm grid
proc snapped {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc internal {value} { return [expr {round($value * $::per_um)}] }

proc at {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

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

# Contacts get their landing pads at once and their cuts after every wire.
# Two via types on one spot would share Magic's metal 2 plane and replace
# each other, so vias are never stacked.
proc contact {kind x y} {
    switch $kind {
        mcon { set pads {metal1}; set pad 0.145 }
        via1 { set pads {metal1 metal2}; set pad 0.16 }
        via2 { set pads {metal2 metal3}; set pad 0.2 }
        via3 { set pads {metal3 metal4}; set pad 0.25 }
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

# Metal 3 down to metal 1 at a point, cuts side by side in y
proc drop31 {x y {step 0.35}} {
    contact via2 $x [expr {$y + $step}]
    contact via1 $x [expr {$y - $step}]
    vwire metal2 $x [expr {$y - $step}] [expr {$y + $step}] 0.4
}

# Kit device whose origin lands at (x, y); half is the half size of its fixed box
proc device {cell name x y half args} {
    lassign $half hx hy
    at [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x - $hx}] [expr {$y - $hy}]
    magic::gencell sky130::$cell $name {*}$args
}

# Port on a wire that the final step extends to the block edge
proc pin {name layer side x1 y1 x2 y2} {
    lappend ::pins [list $name $layer $side $x1 $y1 $x2 $y2]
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

# Cut the contacts, extend every pin to the cell edge, label it and write the GDS
proc finish_cell {} {
    puts "$::cell: contacts and ports"
    cut_contacts
    select top cell
    lassign [box values] left bottom right top
    foreach value {left bottom right top} {
        set $value [expr {[set $value] / double($::per_um)}]
    }
    select clear
    foreach item $::pins {
        lassign $item name layer side x1 y1 x2 y2
        switch $side {
            left { set x1 $left }
            right { set x2 $right }
            bottom { set y1 $bottom }
            top { set y2 $top }
        }
        rect $layer $x1 $y1 $x2 $y2
        at $x1 $y1 $x2 $y2
        label $name c $layer
        port make
    }
    puts [format "$::cell: %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
    gds write $::cell.gds
    puts "$::cell: wrote [pwd]/$::cell.gds"
}

# Report a failed script and leave Magic with an error status
proc fail_cell {message} {
    puts stderr "$::cell: $message"
    puts stderr $::errorInfo
    exit 1
}
