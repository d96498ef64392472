# Run from the project root by `make layout`.

# Reference leg, um. The legs are drawn by the same mos calls as the DAC unit's
# legs, so sink_w and sink_l stay equal to those of lipcom_dac.tcl.
set sink_w 0.6
set sink_l 40
set cascode_w 0.3
set cascode_l 4
set diode_units 24

# Constant-gm core and start-up, um
set core_w 6
set core_l 3
set stack_w 1
set stack_l 2
set kick_w 5
set kick_nf 4
set kick_l 1
set start_w 0.3
set start_l 4
set pullup_w 0.15
set pullup_l 50

# pMOS mirror and cascode legs, um
set mirror_w 4
set mirror_l 2
set cascode_p_w 8
set cascode_p_l 1

# Resistors as series segments, um
set rb_w 1
set rb_l 106
set rb_segments 6
set rc_w 0.5
set rc_l 175
set rc_segments 7
set rs_w 0.5
set rs_l 270
set rs_segments 10
set rin_w 1
set rin_l 10

# Pitches and margins, um
set wire 0.2
set device_gap 0.6
set resistor_gap 0.36
set mixed_gap 1.0
set track_pitch 0.6
set margin 0.8
set spine_pitch 0.8
set spine_left 38.2

# Reference slots, bottom row first: L a leg, - a dummy leg. The 17 legs leave
# three inner slots, which hold dummy legs as well.
set leg_map {
    {- L L L L L -}
    {- L L - L L -}
    {- L L - L L -}
    {- L L - L L -}
}
set leg_row_pitch 8.2
set cascode_offset 8.0

source layout/geometry.tcl

# Placement and wiring

# Places a cell centred on x, y and returns its terminals as {x y net exit}
proc place {cell x y roles} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
    set pins {}
    foreach terminal $::terminals($cell) {
        lassign $terminal dx dy role exit
        lappend pins [list [expr {$x + $dx}] [expr {$y + $dy}] [dict get $roles $role] $exit]
    }
    return $pins
}

# Cells at a fixed pitch from the centre x
proc row {x y pitch items} {
    set pins {}
    foreach {cell roles} $items {
        lappend pins {*}[place $cell $x $y $roles]
        set x [expr {$x + $pitch}]
    }
    return $pins
}

# Metal2 from a terminal to a height, ending over a via there
proc drop {x from to} {
    set half [expr {$::wire / 2.0}]
    set end [expr {$to > $from ? $half + 0.05 : -$half - 0.05}]
    rect m2 [expr {$x - $half}] $from [expr {$x + $half}] [expr {$to + $end}]
}

# Metal3 bus of a net at height y. It takes the terminals of the net that leave
# toward it, and runs on to the net's spine and to any x in reach. A bus with one
# terminal is kept 0.8 um long for the Metal3 minimum area.
proc bus {net y pins {reach {}}} {
    set xs $reach
    foreach pin $pins {
        lassign $pin x from name exit
        if {$name ne $net || ($from < $y) != ($exit eq "up")} continue
        drop $x $from $y
        via via2 $x $y
        lappend xs $x
    }
    if {[info exists ::spine_x($net)]} {
        lappend xs $::spine_x($net)
        via via3 $::spine_x($net) $y
        lappend ::spine_y($net) $y
    }
    if {[llength $xs] == 0} {error "bus $net at $y has no terminal"}
    set left [expr {min([tcl::mathfunc::min {*}$xs] - 0.15, [tcl::mathfunc::max {*}$xs] - 0.65)}]
    set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 0.8)}]
    rect m3 $left [expr {$y - $::wire / 2.0}] $right [expr {$y + $::wire / 2.0}]
    set ::bus_at($net) [list [expr {($left + $right) / 2.0}] $y]
}

# Buses one pitch apart upward from y; returns the height above the last
proc buses {y pins nets} {
    foreach net $nets {
        bus $net $y $pins
        set y [expr {$y + $::track_pitch}]
    }
    return $y
}

# Tie strip along x at height y, its Metal1 widened upward for a via row at y + 0.4
proc strip {well x1 x2 y} {
    set type [expr {$well eq "nwell" ? "n" : "p"}]
    rect ${type}sd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${type}sc [expr {$x1 + 0.3}] [expr {$y - 0.08}] [expr {$x2 - 0.3}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.2}] [expr {$x2 - 0.05}] [expr {$y + 0.65}]
}

# Tie strip along y, joining the ends of the strips along x
proc column_strip {well x y1 y2} {
    set type [expr {$well eq "nwell" ? "n" : "p"}]
    rect ${type}sd [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect ${type}sc [expr {$x - 0.08}] [expr {$y1 + 0.3}] [expr {$x + 0.08}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x - 0.2}] [expr {$y1 + 0.05}] [expr {$x + 0.2}] [expr {$y2 - 0.05}]
}

# Terminals of a supply net down or up to a strip's via row
proc tie {net y pins} {
    foreach pin $pins {
        lassign $pin x from name
        if {$name ne $net} continue
        drop $x $from $y
        via via1 $x $y
    }
}

# Via stack from a strip's Metal1 to Metal3, with pads for the minimum areas,
# and on to the spine when a net is given
proc lift {x y {net ""}} {
    via via1 $x $y
    via via2 $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    rect m3 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
    if {$net ne ""} {
        via via3 $x $y
        lappend ::spine_y($net) $y
    }
}

# Series segments of one resistor, linked on Metal1 alternately at the bottom and
# top heads. Returns the terminals of its two free ends, the first at the top.
proc series {x bottom cell count from to} {
    lassign $::bbox($cell) x1 y1 x2 y2
    set pitch [expr {$x2 - $x1 + $::resistor_gap}]
    set y [expr {$bottom - $y1}]
    set head [lindex $::terminals($cell) 0 1]
    for {set i 0} {$i < $count} {incr i} {
        set sx [expr {$x + $i * $pitch}]
        place $cell $sx $y {t - b -}
        foreach side {1 -1} {
            set hy [expr {$y + $side * $head}]
            rect m2 [expr {$sx - 0.18}] [expr {$hy - 0.22}] [expr {$sx + 0.18}] [expr {$hy + 0.22}]
        }
        if {$i + 1 < $count} {
            set hy [expr {$y + ($i % 2 ? $head : -$head)}]
            rect m1 [expr {$sx - 0.23}] [expr {$hy - 0.145}] [expr {$sx + $pitch + 0.23}] [expr {$hy + 0.145}]
        }
    }
    set last [expr {$x + ($count - 1) * $pitch}]
    set last_side [expr {$count % 2 ? -1 : 1}]
    set ::series_end [expr {$last + $pitch}]
    return [list [list $x [expr {$y + $head}] $from up] \
        [list $last [expr {$y + $last_side * $head}] $to [expr {$last_side > 0 ? "up" : "down"}]]]
}

# On a 0.15 um finger the generator's gate straps on Metal1 and Metal2 end too close
# to the source and drain pads, and the Metal1 of a pad has a notch and too little
# area, and the Metal1 of the contact and that of the via are 15 nm apart. The strap
# ends are cut back and the pads filled out; the device is unchanged.
proc tidy_narrow {cell l} {
    load $cell
    set x [expr {($l + 0.38) / 2.0}]
    foreach side {-1 1} {
        set edge [expr {$side * $x}]
        rect m1 [expr {$edge - 0.15}] -0.18 [expr {$edge + 0.15}] 0.135
        set inner [expr {$side * ($x - 0.36)}]
        set outer [expr {$side * ($x - 0.16)}]
        box values [um [expr {min($inner, $outer)}]] [um -0.2] [um [expr {max($inner, $outer)}]] [um 0.5]
        erase m1
        erase m2
        rect m1 [expr {$edge - 0.15 * $side}] -0.18 [expr {$edge + 0.18 * $side}] 0.205
    }
}

# Devices
set sink [mos nmos $sink_w $sink_l 1 up]
set cascode [mos nmos $cascode_w $cascode_l 1 up]
set core [mos nmos $core_w $core_l 1 up]
set stack [mos nmos $stack_w $stack_l 1 up]
set kick [mos nmos $kick_w $kick_l $kick_nf up]
set start [mos nmos $start_w $start_l 1 up]
set mirror [mos pmos $mirror_w $mirror_l 1 up]
set cascode_p [mos pmos $cascode_p_w $cascode_p_l 1 down]
set pullup [mos pmos $pullup_w $pullup_l 1 up]
tidy_narrow $pullup $pullup_l
set rb [rppd $rb_w [expr {double($rb_l) / $rb_segments}]]
set rc [rppd $rc_w [expr {double($rc_l) / $rc_segments}]]
set rs [rppd $rs_w [expr {double($rs_l) / $rs_segments}]]
set rin [rppd $rin_w $rin_l]
set off {d vss g vss s vss}
set off_p {d vdd g vdd s vdd}

load lipcom_bias

# Spines on Metal4 between the resistors and the device rows, the resistors' nets on the left
set spines {vbu vbr degen bsrc vbpc vbp vbn nmid vbnc kick vbuc vss}
set x $spine_left
foreach net $spines {
    set spine_x($net) $x
    set x [expr {$x + $spine_pitch}]
}

# iref mirror
# Four rows of seven slots, each a sink with its cascode above it, a dummy leg at
# both ends of every row. A psub strip under each row carries vss, and the sink
# drains meet their vbu bus over it, since the generator's gate strap on Metal2
# runs the whole length of the sink and leaves no room to climb past its ends.
lassign $bbox($sink) sink_x1 sink_y1 sink_x2 sink_y2
lassign $bbox($cascode) cascode_x1 cascode_y1 cascode_x2 cascode_y2
set leg_pitch [expr {$sink_x2 - $sink_x1 + $device_gap}]
set legs_right [expr {[llength [lindex $leg_map 0]] * $leg_pitch - $device_gap}]
set right_strip [expr {$legs_right + 1.3}]
set left_strip -1.3
set base 0
foreach line $leg_map {
    strip psub $left_strip $right_strip [expr {$base + 0.25}]
    set sink_y [expr {$base + 0.9 + 0.6 - $sink_y1}]
    set vbu_y [expr {$sink_y + $sink_y2 + $margin}]
    set vbr_y [expr {$vbu_y + $track_pitch}]
    set cascode_y [expr {$vbr_y + $margin - $cascode_y1}]
    set gate_y [expr {$cascode_y + $cascode_y2 + $margin}]
    set pins {}
    set x [expr {-$sink_x1}]
    foreach slot $line {
        if {$slot eq "L"} {
            lappend pins {*}[place $sink $x $sink_y {d vbu g vbu s vss}]
            lappend pins {*}[place $cascode [expr {$x + $cascode_offset}] $cascode_y {d vbr g vbr s vbu}]
        } else {
            lappend pins {*}[place $sink $x $sink_y $off]
            lappend pins {*}[place $cascode [expr {$x + $cascode_offset}] $cascode_y $off]
        }
        set x [expr {$x + $leg_pitch}]
    }
    tie vss [expr {$base + 0.65}] $pins
    bus vbu [expr {$base + 0.9}] $pins
    bus vbu $vbu_y $pins
    bus vbr $vbr_y $pins
    bus vbr $gate_y $pins
    set base [expr {$base + $leg_row_pitch}]
}

# Band over the mirror: resistors on the left, device rows right of the spines
set band [expr {$base + 0.25}]
strip psub $left_strip $right_strip $band
set band_via [expr {$band + 0.4}]
lift $spine_x(vss) $band_via vss

# Resistors. R_b has a dummy segment at each end, tied to vss top and bottom.
set low_bus [expr {$band + 0.65 + 0.6}]
set resistor_bottom [expr {$low_bus + $track_pitch + $margin}]
set pins {}
set x 1.5
lappend pins {*}[series $x $resistor_bottom $rs $rs_segments bsrc vss]
set x [expr {$series_end + 1.5}]
lappend pins {*}[series $x $resistor_bottom $rb 1 vss vss]
lappend pins {*}[series $series_end $resistor_bottom $rb $rb_segments degen vss]
lappend pins {*}[series $series_end $resistor_bottom $rb 1 vss vss]
set x [expr {$series_end + 1.5}]
lappend pins {*}[series $x $resistor_bottom $rc $rc_segments vbpc vbp]
set x [expr {$series_end + 1.5}]
lappend pins {*}[series $x $resistor_bottom $rin 1 vbr iref]
set tallest 0
foreach cell [list $rs $rb $rc $rin] {
    set tallest [expr {max($tallest, [lindex $bbox($cell) 3] - [lindex $bbox($cell) 1])}]
}
set high_bus [expr {$resistor_bottom + $tallest + $margin}]
bus vbp $low_bus $pins
bus iref [expr {$low_bus + $track_pitch}] $pins [list [expr {$x - 3}]]
set top_strip [expr {[buses $high_bus $pins {degen bsrc vbpc vbr}] + 0.2}]
strip psub $left_strip [expr {$spine_x(vss) + 0.5}] $top_strip
tie vss [expr {$top_strip + 0.4}] [lmap pin $pins {expr {[lindex $pin 3] eq "up" ? $pin : [continue]}}]
tie vss $band_via [lmap pin $pins {expr {[lindex $pin 3] eq "down" ? $pin : [continue]}}]
lift $spine_x(vss) [expr {$top_strip + 0.4}] vss
column_strip psub $left_strip 0 [expr {$top_strip + 0.25}]
column_strip psub $right_strip 0 [expr {$band + 0.25}]

# Device rows start right of the spines
set rows_x [expr {$spine_x(vss) + 2.0}]

# The vbuc diode as unit cascodes between dummies, so that it keeps their narrow-width Vt
set y [expr {$low_bus - $cascode_y1 + $track_pitch + $margin}]
set items [list $cascode $off]
for {set i 0} {$i < $diode_units} {incr i} {lappend items $cascode {d vbuc g vbuc s bsrc}}
lappend items $cascode $off
set pins [row [expr {$rows_x - $cascode_x1}] $y [expr {$cascode_x2 - $cascode_x1 + $device_gap}] $items]
tie vss $band_via $pins
buses $low_bus $pins {vbuc bsrc}
set y [expr {$y + $cascode_y2 + $margin}]
bus vbuc $y $pins

# Constant-gm pair in one common-centroid row, xm1 between the four xm2
lassign $bbox($core) core_x1 core_y1 core_x2 core_y2
set core_pitch [expr {$core_x2 - $core_x1 + $device_gap}]
set pair_strip [expr {$y + 1.1}]
strip psub [expr {$spine_x(vss) - 0.5}] [expr {$rows_x + 7 * $core_pitch}] $pair_strip
lift $spine_x(vss) [expr {$pair_strip + 0.4}] vss
set xm2 {d nmid g vbn s degen}
set y [expr {$pair_strip + 0.65 + 0.6}]
set pins [row [expr {$rows_x - $core_x1}] [expr {$y + 2 * $track_pitch + $margin - $core_y1}] $core_pitch \
    [list $core $off $core $xm2 $core $xm2 $core {d vbn g vbn s vss} $core $xm2 $core $xm2 $core $off]]
tie vss [expr {$pair_strip + 0.4}] $pins
set y [expr {[buses $y $pins {vbn degen nmid}] - $track_pitch + $margin + $core_y2 - $core_y1 + $margin}]
bus vbn $y $pins

# Cascode of the pair, the stacked diode and the start-up, placed by hand
set startup_strip [expr {$y + 1.1}]
strip psub [expr {$spine_x(vss) - 0.5}] [expr {$rows_x + 26}] $startup_strip
lift $spine_x(vss) [expr {$startup_strip + 0.4}] vss
set first_bus [expr {$startup_strip + 0.65 + 0.6}]
set nets {nmid vbpc vbnc vbn kick vbp}
set y [expr {$first_bus + ([llength $nets] - 1) * $track_pitch + $margin - $core_y1}]
set x [expr {$rows_x - $core_x1}]
set pins [place $core $x $y $off]
set x [expr {$x + $core_pitch}]
lappend pins {*}[place $core $x $y {d vbpc g vbnc s nmid}]
set x [expr {$x + $core_x2 + $mixed_gap - [lindex $bbox($stack) 0]}]
lappend pins {*}[place $stack $x $y {d vbnc g vbnc s vbn}]
set x [expr {$x + [lindex $bbox($stack) 2] + $mixed_gap - [lindex $bbox($kick) 0]}]
lappend pins {*}[place $kick $x $y {d kick g vbn s vss}]
set x [expr {$x + [lindex $bbox($kick) 2] + $mixed_gap - [lindex $bbox($start) 0]}]
lappend pins {*}[place $start $x $y {d vbp g kick s vss}]
tie vss [expr {$startup_strip + 0.4}] $pins
buses $first_bus $pins $nets
set bus_y [buses [expr {$y + $core_y2 + $margin}] $pins {vbnc vbn kick}]

# pMOS legs in an nwell over the band, tied by an nwell strip all round.
# Legs 1 and 2 are the core's own, 3 to 5 feed the stage tails, 6 the DAC cascode bias.
set well_bottom [expr {max($bus_y, $top_strip + 0.9) + 1.5}]
set well_x1 [expr {$rows_x - 1.4}]
set strip_a [expr {$well_bottom + 1.0}]
set y [expr {$strip_a + 0.65 + 0.6}]
set vbpc_y $y
lassign $bbox($cascode_p) cp_x1 cp_y1 cp_x2 cp_y2
lassign $bbox($mirror) mirror_x1 mirror_y1 mirror_x2 mirror_y2
set column_pitch [expr {$mirror_x2 - $mirror_x1 + $device_gap}]
set cascode_row [expr {$y + $margin - $cp_y1}]
set channel [expr {$cascode_row + $cp_y2 + $margin}]
set outputs {ib1 ib2 ib3 vbnc vbp vbuc}
set jog_y [expr {$channel + [llength $outputs] * $track_pitch}]
set vdd_y [expr {$jog_y + $track_pitch}]
set mirror_row [expr {$vdd_y + $margin - $mirror_y1}]
set pins {}
set x [expr {$rows_x - $mirror_x1}]
lappend pins {*}[place $mirror $x $mirror_row $off_p]
lappend pins {*}[place $cascode_p $x $cascode_row $off_p]
foreach leg {3 1 5 6 2 4} out {ib1 vbp ib3 {} vbnc ib2} {
    set x [expr {$x + $column_pitch}]
    set drain [expr {$out eq "" ? "vbuc" : "pmid$leg"}]
    lappend pins {*}[place $mirror $x $mirror_row [list d $drain g vbp s vdd]]
    if {$out eq ""} {
        lappend pins {*}[place $cascode_p $x $cascode_row $off_p]
        continue
    }
    lappend pins {*}[place $cascode_p $x $cascode_row [list d pmid$leg g vbpc s $out]]

    # Mirror drain to cascode source on Metal2, stepping over between the rows
    set upper [lsearch -inline -index 2 [lsearch -all -inline -index 3 $pins down] pmid$leg]
    set lower [lsearch -inline -index 2 [lsearch -all -inline -index 3 $pins up] pmid$leg]
    drop [lindex $upper 0] [lindex $upper 1] $jog_y
    drop [lindex $lower 0] [lindex $lower 1] $jog_y
    rect m2 [expr {[lindex $upper 0] - 0.1}] [expr {$jog_y - 0.1}] [expr {[lindex $lower 0] + 0.1}] [expr {$jog_y + 0.1}]
}
lappend pins {*}[place $mirror [expr {$x + $column_pitch}] $mirror_row $off_p]
lappend pins {*}[place $cascode_p [expr {$x + $column_pitch}] $cascode_row $off_p]
set legs_end [expr {$x + $column_pitch + $mirror_x2}]
bus vbpc $vbpc_y $pins
buses $channel $pins $outputs
bus vdd $vdd_y $pins [list $well_x1]
lift $well_x1 $vdd_y
set y [expr {$mirror_row + $mirror_y2 + $margin}]
bus vbp $y [lmap pin $pins {expr {[lindex $pin 1] > $channel ? $pin : [continue]}}]
set strip_b [expr {$y + 0.6 + 0.25}]
tie vdd [expr {$strip_a + 0.4}] [lmap pin $pins {expr {[lindex $pin 3] eq "down" && [lindex $pin 1] < $channel ? $pin : [continue]}}]
tie vdd [expr {$strip_b + 0.4}] [lmap pin $pins {expr {[lindex $pin 3] eq "up" && [lindex $pin 1] > $channel ? $pin : [continue]}}]

# Start-up pull-ups over the legs
lassign $bbox($pullup) pullup_x1 pullup_y1 pullup_x2 pullup_y2
set y [expr {$strip_b + 0.65 + 0.6}]
set pullup_bus $y
set pullup_row [expr {$y + $track_pitch + $margin - $pullup_y1}]
set pins [row [expr {$rows_x - $pullup_x1}] $pullup_row [expr {$pullup_x2 - $pullup_x1 + $device_gap}] \
    [list $pullup {d kick g vss s pullup} $pullup {d pullup g vss s vdd}]]
set well_x2 [expr {max($legs_end, [lindex $pins end-1 0] + 0.5) + 1.5}]
tie vdd [expr {$strip_b + 0.4}] [lsearch -all -inline -index 2 $pins vdd]
buses $pullup_bus $pins {kick pullup}
set y [expr {$pullup_row + $pullup_y2 + $margin}]
bus vss $y $pins
set well_top [expr {$y + 1.0}]

strip nwell $well_x1 $well_x2 $strip_a
strip nwell $well_x1 $well_x2 $strip_b
column_strip nwell $well_x1 [expr {$strip_a - 0.25}] [expr {$strip_b + 0.25}]
column_strip nwell $well_x2 [expr {$strip_a - 0.25}] [expr {$strip_b + 0.25}]
rect nwell [expr {$well_x1 - 0.6}] $well_bottom [expr {$well_x2 + 0.6}] $well_top

# Spines, with the port labels on them
foreach net $spines {
    set x $spine_x($net)
    set y1 [tcl::mathfunc::min {*}$spine_y($net)]
    set y2 [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.6}]
    segment m4 $x $y1 $x $y2
    if {$net in {vbu vbuc vss}} {
        box values [um $x] [um $y2] [um $x] [um $y2]
        label $net c m4
    }
}
foreach net {iref ib1 ib2 ib3 vdd} {
    lassign $bus_at($net) x y
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c m3
}

gds write build/layout/lipcom_bias.gds
quit -noprompt
