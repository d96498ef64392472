# Geometry and device helpers shared by the leaf scripts
# They read the globals wire, device_gap and resistor_gap, and fill the tables
# terminals, bbox and gap with the terminals, box and spacing of each device cell.

proc um {value} {
    return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A square via of the given type centred on a point
proc via {type x y} {
    set half [expr {$::wire / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A wire of the default width between two points on one axis
proc segment {layer x1 y1 x2 y2} {
    set half [expr {$::wire / 2.0}]
    set end [expr {$half + 0.05}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $end}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $end}]
    } else {
        rect $layer [expr {min($x1, $x2) - $end}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $end}] [expr {$y1 + $half}]
    }
}

# Device cells

# One generator device in a cell of its own. The gate contact sits on the side
# given, and the source and drain leave on the other side.
proc mos {type w l nf side} {
    set name [string map {. p} "${type}_w${w}_l${l}_f${nf}_$side"]
    if {[info exists ::terminals($name)]} {return $name}
    load $name
    box values 0 0 0 0
    set top [expr {$side eq "up"}]
    set sign [expr {$top ? 1 : -1}]

    # On a narrow short device the generator's gate via comes too close to the
    # source and drain vias, so the gate is lifted on Metal1 to a via of our own.
    set lifted [expr {$w < 0.58 && $l < 0.42}]

    # One via at the exit end of each source and drain. A Metal2 strap along the
    # whole finger would couple the drains to the sources.
    set anchor [lindex {-1 +1} $top]

    # Under 0.5 um the generator's source and drain vias come too close to the
    # gate contact and leave too little Metal1, so their vias go outside the device.
    set narrow [expr {$w < 0.5}]
    if {$narrow} {set anchor 0}
    set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf $nf topc $top botc [expr {!$top}] conn_gates [expr {$nf > 1}] \
            viagate [expr {$lifted ? 0 : 100}] viasrc $anchor viadrn $anchor guard 0 doports 0]]
    sg13g2::sg13_lv_${type}_draw $parameters

    # The generator shortens the via column where the gate has vias too. It takes
    # a negative coverage for no via, so only cells with the gate on top are short.
    set column_height [expr {$w - 0.15}]
    if {!$lifted && $top && $l < 0.42 && $w >= 0.58} {set column_height [expr {$w - 0.36}]}
    set via_y [expr {-0.095 * $sign - ($column_height / 2.0 - 0.2) * $sign}]
    set edge [expr {(-0.095 - $w / 2.0) * $sign}]
    if {$narrow} {set via_y [expr {$edge - 0.35 * $sign}]}

    # Contact columns sit one gate length plus 0.38 apart. With a contact on one end
    # only, the generator moves the device 0.095 off the cell centre.
    set pitch [expr {$l + 0.38}]
    set gate_x [expr {(0.5 - $nf / 2.0) * $pitch}]
    set gate_y [expr {($w / 2.0 + 0.125) * $sign}]
    if {$lifted} {
        rect m1 [expr {$gate_x - 0.15}] $gate_y [expr {$gate_x + 0.15}] [expr {$gate_y + 0.65 * $sign}]
        set gate_y [expr {$gate_y + 0.45 * $sign}]
        via via1 $gate_x $gate_y
        rect m2 [expr {$gate_x - 0.1}] [expr {$gate_y - 0.15}] [expr {$gate_x + 0.1}] [expr {$gate_y + 0.15}]
    }
    for {set column 0} {$narrow && $column <= $nf} {incr column} {
        set x [expr {($column - $nf / 2.0) * $pitch}]
        rect m1 [expr {$x - 0.15}] [expr {$via_y - 0.15 * $sign}] [expr {$x + 0.15}] [expr {$edge + 0.23 * $sign}]
        via via1 $x $via_y
        rect m2 [expr {$x - 0.1}] [expr {$via_y - 0.15}] [expr {$x + 0.1}] [expr {$via_y + 0.15}]
    }
    select top cell
    set ::bbox($name) [box values]
    set ::gap($name) $::device_gap
    set exit [expr {$top ? "down" : "up"}]
    set list {}
    for {set column 0} {$column <= $nf} {incr column} {
        set role [expr {$column % 2 ? "s" : "d"}]
        lappend list [list [expr {($column - $nf / 2.0) * $pitch}] $via_y $role $exit]
    }
    lappend list [list $gate_x $gate_y g $side]
    set ::terminals($name) $list
    return $name
}

proc rppd {w l} {
    set name [string map {. p} "rppd_w${w}_l${l}"]
    if {[info exists ::terminals($name)]} {return $name}
    load $name
    box values 0 0 0 0
    sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0 doports 0]]
    select top cell
    set ::bbox($name) [box values]
    set ::gap($name) $::resistor_gap
    set head [expr {$l / 2.0 + 0.28}]
    set ::terminals($name) [list [list 0 $head t up] [list 0 [expr {-$head}] b down]]
    return $name
}
