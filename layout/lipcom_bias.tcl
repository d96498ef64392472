# Run from the project root by `make layout`.

# Constant-gm core sizes, um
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
set cascode_w 8
set cascode_l 1

# iref mirror legs, the DAC unit leg's own drawing, um
set leg_sink_w 0.3
set leg_sink_l 20
set leg_cascode_w 0.3
set leg_cascode_l 4
set legs 17
set bias_diode_units 24

# Resistors as series segments, um
set rb_w 1
set rb_l 108
set rb_segments 6
set rc_w 0.5
set rc_l 175
set rc_segments 7
set rs_w 0.5
set rs_l 270
set rs_segments 10
set rin_w 1
set rin_l 10

# Routing pitches, um
set track_pitch 0.6
set signal_track_pitch 1.4
set channel_margin 0.8
set device_gap 0.6
set resistor_gap 0.36
set mixed_gap 1.0
set row_gap 1.0
set ring_margin 1.0
set block_gap 2.5
set spine_pitch 0.6
set signal_pitch 1.5
set wire 0.2

set ports {iref ib1 ib2 ib3 vbu vbuc vdd vss}
set quiet_nets {vdd vss vbu vbuc vbn vbnc vbp vbpc vbr bsrc ib1 ib2 ib3 iref pullup}

source layout/geometry.tcl

# Rows and blocks

# A row is a list of {cell roles} items laid left to right. Roles map the
# terminal roles of the cell (d g s, or t b) to nets.
set blocks {}

proc block {name well column rows} {
    lappend ::blocks [list $name $well $column $rows]
}

# One resistor in series segments linked alternately at the top and bottom, with
# a dummy segment at both ends when asked
proc series {w l segments from to prefix dummy} {
    set cell [rppd $w [expr {double($l) / $segments}]]
    set row {}
    if {$dummy ne ""} {lappend row [list $cell [list t $dummy b $dummy]]}
    for {set i 0} {$i < $segments} {incr i} {
        set entry [expr {$i == 0 ? $from : "${prefix}$i"}]
        set exit [expr {$i == $segments - 1 ? $to : "${prefix}[expr {$i + 1}]"}]
        lappend row [list $cell [expr {$i % 2 ? [list t $entry b $exit] : [list t $exit b $entry]}]]
    }
    if {$dummy ne ""} {lappend row [list $cell [list t $dummy b $dummy]]}
    return $row
}

set off {d vss g vss s vss}
set off_p {d vdd g vdd s vdd}

# On a narrow finger the generator's gate straps on Metal1 and Metal2 end too close
# to the source and drain pads, and the Metal1 of a pad has a notch and too little
# area. The strap ends are cut back and the pad filled out; the device is unchanged.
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
    }
}

# iref mirror: the 17 reference legs in one row, a dummy leg at each end
set sink [mos nmos $leg_sink_w $leg_sink_l 1 up]
set cascode [mos nmos $leg_cascode_w $leg_cascode_l 1 up]
tidy_narrow $sink $leg_sink_l
tidy_narrow $cascode $leg_cascode_l
set reference [list [list $sink $off] [list $cascode $off]]
for {set i 0} {$i < $legs} {incr i} {
    lappend reference [list $sink {d vbu g vbu s vss}] [list $cascode {d vbr g vbr s vbu}]
}
lappend reference [list $sink $off] [list $cascode $off]
# The vbuc diode as separate unit cascodes, so that it keeps their narrow-width Vt
set bias_diode [list [list $cascode $off]]
for {set i 0} {$i < $bias_diode_units} {incr i} {lappend bias_diode [list $cascode {d vbuc g vbuc s bsrc}]}
lappend bias_diode [list $cascode $off]
block reference psub left [list $reference $bias_diode]

# Resistors: R_b with dummy ends, then the cascode drop, the vbuc source and the iref input
block resistors psub right [list \
    [series $rb_w $rb_l $rb_segments degen vss rb vss] \
    [concat [series $rc_w $rc_l $rc_segments vbpc vbp rc ""] [series $rin_w $rin_l 1 vbr iref rin ""]] \
    [series $rs_w $rs_l $rs_segments vss bsrc rs vss]]

# Constant-gm pair in one common-centroid row, xm1 in the middle of the four xm2
set core [mos nmos $core_w $core_l 1 up]
set pair [list [list $core $off] \
    [list $core {d nmid g vbn s degen}] [list $core {d nmid g vbn s degen}] \
    [list $core {d vbn g vbn s vss}] \
    [list $core {d nmid g vbn s degen}] [list $core {d nmid g vbn s degen}] \
    [list $core $off]]

# Cascode of the pair, the stacked diode and the start-up
set startup [list [list $core $off] [list $core {d vbpc g vbnc s nmid}] \
    [list [mos nmos $stack_w $stack_l 1 up] {d vbnc g vbnc s vbn}] \
    [list [mos nmos $kick_w $kick_l $kick_nf up] {d kick g vbn s vss}] \
    [list [mos nmos $start_w $start_l 1 up] {d vbp g kick s vss}]]
block core psub right [list $pair $startup]

# pMOS mirror and cascode legs in rows with dummies. Legs 1 and 2 are the core's own,
# 3 to 5 feed the stage tails, 6 the DAC cascode bias.
set mirror [mos pmos $mirror_w $mirror_l 1 up]
set cascode_p [mos pmos $cascode_w $cascode_l 1 up]
set mirrors [list [list $mirror $off_p]]
set cascodes [list [list $cascode_p $off_p]]
foreach leg {3 1 5 6 2 4} out {ib1 vbp ib3 {} vbnc ib2} {
    lappend mirrors [list $mirror [list d [expr {$out eq "" ? "vbuc" : "pmid$leg"}] g vbp s vdd]]
    if {$out ne ""} {lappend cascodes [list $cascode_p [list d $out g vbpc s pmid$leg]]}
}
lappend mirrors [list $mirror $off_p]
lappend cascodes [list $cascode_p $off_p]
set pullup [mos pmos $pullup_w $pullup_l 1 up]

# On a 0.15 um finger the Metal1 of the contact and that of the via are also 15 nm apart
tidy_narrow $pullup $pullup_l
foreach side {-1 1} {
    set x [expr {$side * ($pullup_l + 0.38) / 2.0}]
    rect m1 [expr {$x - 0.15 * $side}] -0.18 [expr {$x + 0.18 * $side}] 0.205
}
set pullups [list [list $pullup {d kick g vss s pullup}] [list $pullup {d pullup g vss s vdd}]]
block mirrors nwell left [list $mirrors $cascodes $pullups]

# Placement along x, each block from its own left edge; the left column's blocks
# are then moved to end at the spines

load lipcom_bias
set placed {}
foreach entry $blocks {
    lassign $entry name well column rows
    set rowlist {}
    set right 0
    foreach row $rows {
        set x 0
        set items {}
        set low 1e9
        set high -1e9
        set previous ""
        foreach item $row {
            lassign $item cell roles
            lassign $bbox($cell) x1 y1 x2 y2
            if {$previous ne "" && $previous ne $cell} {
                set x [expr {$x - $gap($previous) + $mixed_gap}]
            }
            set previous $cell
            lappend items [list $cell [expr {$x - $x1}] $roles]
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
            set extent [expr {$x + $x2 - $x1}]
            set x [expr {$extent + $gap($cell)}]
        }
        set right [expr {max($right, $extent)}]
        lappend rowlist [list $items $low $high $extent]
    }

    # Rows of the left column end at the block's right edge, next to the spines
    set aligned {}
    foreach row $rowlist {
        lassign $row items low high extent
        set shift [expr {$column eq "left" ? $right - $extent : 0}]
        lappend aligned [list [lmap item $items {lreplace $item 1 1 [expr {[lindex $item 1] + $shift}]}] $low $high]
    }
    lappend placed [list $name $well $column $right $aligned]
}

# Nets met in more than one channel, and every port, run on a Metal4 spine
# between the two columns of blocks
set row_id 0
set left_width 0
foreach entry $placed {
    lassign $entry name well column right rowlist
    if {$column eq "left"} {set left_width [expr {max($left_width, $right)}]}
    foreach row $rowlist {
        foreach item [lindex $row 0] {
            lassign $item cell origin roles
            foreach terminal $terminals($cell) {
                lappend seen([dict get $roles [lindex $terminal 2]]) $row_id,[lindex $terminal 3]
            }
        }
        incr row_id
    }
}
set needed $ports
foreach net [lsort [array names seen]] {
    if {[llength [lsort -unique $seen($net)]] > 1 && $net ni $needed} {lappend needed $net}
}

# Quiet spines between the signal spines, so that no two signals run side by side
set quiet [lmap net $needed {expr {$net in $quiet_nets ? $net : [continue]}}]
set loud [lmap net $needed {expr {$net in $quiet_nets ? [continue] : $net}}]
set spines {}
foreach net $loud {
    if {[llength $quiet]} {
        lappend spines [lindex $quiet 0]
        set quiet [lrange $quiet 1 end]
    }
    lappend spines $net
}
lappend spines {*}$quiet

# Signal spines keep a wide space to their neighbours. At the minimum space the
# side-wall coupling would load the high-impedance nodes several times over.
set x [expr {$left_width + $ring_margin + 1.5}]
set previous ""
foreach net $spines {
    if {$previous ne ""} {
        set calm [expr {$net in $quiet_nets && $previous in $quiet_nets}]
        set x [expr {$x + ($calm ? $spine_pitch : $signal_pitch)}]
    }
    set spine_x($net) $x
    set previous $net
}
set right_column [expr {$x + 2.5 + $ring_margin}]

# Channels below and above each row hold {x y net kind} terminals, y relative to
# the row origin. A block's ring joins its supply through the channel under its
# first row, on the side that faces the spines.
set row_id 0
foreach entry $placed {
    lassign $entry name well column right rowlist
    set x0 [expr {$column eq "left" ? $left_width - $right : $right_column}]
    set first $row_id
    foreach row $rowlist {
        foreach where {below above} {set channel($row_id,$where) {}}
        foreach item [lindex $row 0] {
            lassign $item cell origin roles
            foreach terminal $terminals($cell) {
                lassign $terminal dx dy role exit
                set where [expr {$exit eq "up" ? "above" : "below"}]
                lappend channel($row_id,$where) [list [expr {$x0 + $origin + $dx}] $dy [dict get $roles $role] stub]
            }
        }
        incr row_id
    }
    set ring_x [expr {$column eq "left" ? $x0 + $right + $ring_margin : $x0 - $ring_margin}]
    lappend channel($first,below) [list $ring_x 0 [expr {$well eq "nwell" ? "vdd" : "vss"}] ring]
}

# Tracks by the left-edge rule: nets whose spans leave a gap share a track. A
# spine net's track runs to its spine, or in the right column to the block's
# edge, where it climbs to Metal5 so that it crosses the left column's tracks.
proc tracks {terminals edge} {
    set spans {}
    foreach terminal $terminals {
        lappend xs([lindex $terminal 2]) [lindex $terminal 0]
    }
    foreach net [lsort [array names xs]] {
        set x1 [tcl::mathfunc::min {*}$xs($net)]
        set x2 [tcl::mathfunc::max {*}$xs($net)]
        if {[info exists ::spine_x($net)]} {
            set end [expr {$edge eq "" ? $::spine_x($net) : $edge}]
            set x1 [expr {min($x1, $end)}]
            set x2 [expr {max($x2, $end)}]
        }
        if {$x2 - $x1 < 0.6} {set x2 [expr {$x1 + 0.6}]}
        lappend spans [list $x1 $x2 $net]
    }
    set ends {}
    set result {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2 net
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.7 > $x1} {incr track}
        if {$track == [llength $ends]} {lappend ends $x2} else {lset ends $track $x2}
        dict set result $net $track
        if {$net ni $::quiet_nets} {set loud($track) 1}
    }

    # A signal's track keeps a wider space from its neighbours
    set offsets {}
    set offset 0
    for {set track 0} {$track < [llength $ends]} {incr track} {
        if {$track > 0} {
            set wide [expr {[info exists loud($track)] || [info exists loud([expr {$track - 1}])]}]
            set offset [expr {$offset + ($wide ? $::signal_track_pitch : $::track_pitch)}]
        }
        lappend offsets $offset
    }
    dict for {net track} $result {
        set span [lsearch -inline -index 2 $spans $net]
        dict set result $net [list [lindex $offsets $track] {*}[lrange $span 0 1]]
    }
    return [list $offset $result]
}

# Stacking, drawing and wiring

# Wires of one channel. Track 0 lies nearest the row, the others step away by
# direction (+1 upward, -1 downward).
proc wire_channel {terminals edge row_y near direction} {
    set spans [lindex [tracks $terminals $edge] 1]
    set half [expr {$::wire / 2.0}]
    foreach terminal $terminals {
        lassign $terminal x dy net kind
        set ty [expr {$near + $direction * [lindex [dict get $spans $net] 0]}]
        if {$kind eq "ring"} {
            set from [expr {$ty - 0.5 * $direction}]
            via via1 $x $from
            rect m1 [expr {$x - 0.15}] [expr {$from - 0.15}] [expr {$x + 0.15}] [expr {$from + 0.15}]
            set from [expr {$from - ($half + 0.05) * $direction}]
        } else {
            set from [expr {$row_y + $dy}]
        }
        set to [expr {$ty + ($ty > $from ? 1 : -1) * ($half + 0.05)}]
        rect m2 [expr {$x - $half}] $from [expr {$x + $half}] $to
        via via2 $x $ty
    }
    dict for {net span} $spans {
        lassign $span offset x1 x2
        set ty [expr {$near + $direction * $offset}]
        segment m3 $x1 $ty $x2 $ty
        if {![info exists ::spine_x($net)]} continue
        set x $::spine_x($net)
        if {$edge eq ""} {
            via via3 $x $ty
        } else {
            via via3 $edge $ty
            segment m4 $edge $ty [expr {$edge - 0.5}] $ty
            via via4 [expr {$edge - 0.5}] $ty
            segment m5 [expr {$edge - 0.5}] $ty $x $ty
            via via4 $x $ty
        }
        lappend ::spine_y($net) $ty
    }
}

proc channel_height {terminals edge} {
    if {[llength $terminals] == 0} {return $::row_gap}
    return [expr {2 * $::channel_margin + [lindex [tracks $terminals $edge] 0]}]
}

set y(left) 0
set y(right) 0
set row_id 0
foreach entry $placed {
    lassign $entry name well column right rowlist
    set x0 [expr {$column eq "left" ? $left_width - $right : $right_column}]
    set edge [expr {$column eq "left" ? "" : $x0 - $ring_margin - 0.8}]
    set bottom $y($column)
    set y0 [expr {$bottom + $ring_margin}]
    foreach row $rowlist {
        lassign $row items low high
        set y0 [expr {$y0 + [channel_height $channel($row_id,below) $edge]}]
        set row_y [expr {$y0 - $low}]
        wire_channel $channel($row_id,below) $edge $row_y [expr {$y0 - $channel_margin}] -1
        foreach item $items {
            lassign $item cell origin roles
            box values [um [expr {$x0 + $origin}]] [um $row_y] [um [expr {$x0 + $origin}]] [um $row_y]
            getcell $cell child 0 0
        }
        set y0 [expr {$row_y + $high}]
        wire_channel $channel($row_id,above) $edge $row_y [expr {$y0 + $channel_margin}] 1
        set y0 [expr {$y0 + [channel_height $channel($row_id,above) $edge]}]
        incr row_id
    }
    set top [expr {$y0 + $ring_margin}]

    # Substrate or well ring on the block's edge
    set x1 [expr {$x0 - $ring_margin}]
    set x2 [expr {$x0 + $right + $ring_margin}]
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($bottom + $top) / 2.0}]
    box values [um $centre_x] [um $centre_y] [um $centre_x] [um $centre_y]
    if {$well eq "nwell"} {
        sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$top - $bottom}] [dict merge $sg13g2::ruleset \
            {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround 0}]
        rect nwell [expr {$x1 - 0.6}] [expr {$bottom - 0.6}] [expr {$x2 + 0.6}] [expr {$top + 0.6}]
    } else {
        sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$top - $bottom}] [dict merge $sg13g2::ruleset \
            {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0}]
    }
    set y($column) [expr {$top + $block_gap}]
}

# Spines, with the port labels on them
foreach net $spines {
    set x $spine_x($net)
    set y1 [tcl::mathfunc::min {*}$spine_y($net)]
    set y2 [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.6}]
    segment m4 $x $y1 $x $y2
    if {$net in $ports} {
        box values [um $x] [um $y2] [um $x] [um $y2]
        label $net c m4
    }
}

gds write build/layout/lipcom_bias.gds
quit -noprompt
