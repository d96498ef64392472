# Run from the project root by `make layout`.

# Stage-1 sizes, um
set s1_pair_w 8
set s1_pair_l 1
set s1_pair_nf 1
set s1_load_w 1
set s1_load_l 57
set s1_load_segments 4
set s1_tail_w 2
set s1_tail_l 16
set s1_tail_units 8
set s1_tail_columns 2
set switch_n_w 1
set switch_p_w 2
set switch_l 0.13
set inverter_n_w 0.5
set inverter_p_w 1
set inverter_l 0.13

# Stage-2 sizes, um
set s2_pair_w 24
set s2_pair_l 0.2
set s2_pair_nf 2
set s2_load_w 1
set s2_load_l 107
set s2_load_segments 4
set s2_shift_l 16
set s2_tail_w 0.5
set s2_tail_l 4
set s2_tail_units 4
set s2_tail_columns 3

# Stage-3 sizes, um
set s3_pair_w 6
set s3_pair_l 0.4
set s3_pair_nf 1
set s3_diode_w 6
set s3_cross_w 6
set s3_switched_w 12.6
set s3_switched_nf 2
set s3_load_l 0.3
set s3_enable_w 4
set s3_enable_l 0.13
set s3_tail_w 0.5
set s3_tail_l 4
set s3_tail_units 7
set s3_tail_columns 3
set s3_out_p_w 8
set s3_out_p_l 0.4
set s3_out_p_nf 2
set s3_out_n_w 1
set s3_out_n_l 2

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

set ports {in vth trim_en ib1 ib2 ib3 trim_p trim_n cmp_n vdd vss}
set quiet_nets {vdd vss ib1 ib2 ib3 trim_en trim_enb in vth s1_gate s1_tail s2_tail s3_tail s2_top}

source layout/geometry.tcl

# Rows and blocks

# A row is a list of {cell roles} items laid left to right. Roles map the
# terminal roles of the cell (d g s, or t b) to nets.
set blocks {}

proc block {name well column rows} {
    lappend ::blocks [list $name $well $column $rows]
}

# Common-centroid quad of two devices, each drawn as two units of nf fingers,
# with a dummy at each end of both rows
proc quad {type w l nf a b dummy} {
    set unit [expr {$w / 2.0 / $nf}]
    set lower [mos $type $unit $l $nf up]
    set upper [mos $type $unit $l $nf down]
    set off [list d $dummy g $dummy s $dummy]
    return [list \
        [list [list $lower $off] [list $lower $a] [list $lower $b] [list $lower $off]] \
        [list [list $upper $off] [list $upper $b] [list $upper $a] [list $upper $off]]]
}

# Mirror: the diode in the middle of the output units. Rows of at most the given
# number of devices are taken from both ends of the line in turn, so the diode's row
# stays in the middle, and each row has a dummy at both ends.
proc mirror {type w l units columns diode output dummy} {
    set cell [mos $type $w $l 1 up]
    set off [list $cell [list d $dummy g $dummy s $dummy]]
    set devices {}
    for {set i 0} {$i < $units} {incr i} {
        if {$i == $units / 2} {lappend devices [list $cell $diode]}
        lappend devices [list $cell $output]
    }
    if {$units == 0} {lappend devices [list $cell $diode]}
    set front {}
    set back {}
    while {[llength $devices] > $columns} {
        lappend front [lrange $devices 0 [expr {$columns - 1}]]
        set devices [lrange $devices $columns end]
        if {[llength $devices] > $columns} {
            set back [linsert $back 0 [lrange $devices end-[expr {$columns - 1}] end]]
            set devices [lrange $devices 0 end-$columns]
        }
    }
    set rows {}
    foreach row [concat $front [list $devices] $back] {
        lappend rows [list $off {*}$row $off]
    }
    return $rows
}

# Two series resistors interdigitated as ABBA ABBA with dummies at both ends. Each
# resistor runs from its first net to its second through segments linked alternately
# at the top and bottom.
proc loads {w l segments a_nets b_nets dummy prefix} {
    set cell [rppd $w [expr {double($l) / $segments}]]
    set order {}
    for {set i 0} {$i < $segments} {incr i} {
        lappend order {*}[expr {$i % 2 ? {b a} : {a b}}]
    }
    set row [list [list $cell [list t $dummy b $dummy]]]
    foreach name {a b} {set count($name) 0}
    foreach name $order {
        set nets [set ${name}_nets]
        set n $count($name)
        set entry [expr {$n == 0 ? [lindex $nets 0] : "${prefix}_${name}$n"}]
        set exit [expr {$n == $segments - 1 ? [lindex $nets 1] : "${prefix}_${name}[expr {$n + 1}]"}]
        if {$n % 2} {
            lappend row [list $cell [list t $entry b $exit]]
        } else {
            lappend row [list $cell [list t $exit b $entry]]
        }
        incr count($name)
    }
    lappend row [list $cell [list t $dummy b $dummy]]
    return [list $row]
}

# Stage 1

set s1_quad [quad nmos $s1_pair_w $s1_pair_l $s1_pair_nf \
    {d trim_p g s1_gate s s1_tail} {d trim_n g vth s s1_tail} vss]
set s1_tail [mirror nmos $s1_tail_w $s1_tail_l $s1_tail_units $s1_tail_columns \
    {d ib1 g ib1 s vss} {d s1_tail g ib1 s vss} vss]
set switches [list [list \
    [list [mos nmos $switch_n_w $switch_l 1 up] {d s1_gate g trim_enb s in}] \
    [list [mos nmos $switch_n_w $switch_l 1 up] {d s1_gate g trim_en s vth}] \
    [list [mos nmos $inverter_n_w $inverter_l 1 up] {d trim_enb g trim_en s vss}]]]
block s1_nmos psub left [concat $switches $s1_quad]

# The long tail devices get a ring of their own, which keeps every N+ area within 20 um of a tie
block s1_tail psub left $s1_tail

block s1_pmos nwell left [list [list \
    [list [mos pmos $switch_p_w $switch_l 1 up] {d s1_gate g trim_en s in}] \
    [list [mos pmos $switch_p_w $switch_l 1 up] {d s1_gate g trim_enb s vth}] \
    [list [mos pmos $inverter_p_w $inverter_l 1 up] {d trim_enb g trim_en s vdd}]]]

block s1_loads psub left [loads $s1_load_w $s1_load_l $s1_load_segments {vdd trim_p} {vdd trim_n} vss s1_load]

# Stage 2

set s2_loads [lindex [loads $s2_load_w $s2_load_l $s2_load_segments {s2_top out2n} {s2_top out2p} vss s2_load] 0]
lappend s2_loads [list [rppd $s2_load_w $s2_shift_l] {t s2_top b vdd}]
block s2_loads psub right [list $s2_loads]

set s2_quad [quad nmos $s2_pair_w $s2_pair_l $s2_pair_nf \
    {d out2n g trim_n s s2_tail} {d out2p g trim_p s s2_tail} vss]
set s2_tail [mirror nmos $s2_tail_w $s2_tail_l $s2_tail_units $s2_tail_columns \
    {d ib2 g ib2 s vss} {d s2_tail g ib2 s vss} vss]
block s2_nmos psub right [concat $s2_tail $s2_quad]

# Stage 3

set s3_quad [quad nmos $s3_pair_w $s3_pair_l $s3_pair_nf \
    {d s3_xp g out2p s s3_tail} {d s3_xn g out2n s s3_tail} vss]
set s3_tail [mirror nmos $s3_tail_w $s3_tail_l $s3_tail_units $s3_tail_columns \
    {d ib3 g ib3 s vss} {d s3_tail g ib3 s vss} vss]
set sink [mos nmos $s3_out_n_w $s3_out_n_l 1 up]
set s3_sink [list [list [list $sink {d vss g vss s vss}] \
    [list $sink {d s3_mid g s3_mid s vss}] [list $sink {d cmp_n g s3_mid s vss}] \
    [list $sink {d vss g vss s vss}]]]
block s3_nmos psub right [concat $s3_sink $s3_tail $s3_quad]

# Diode and fixed cross-coupled loads as one row in the order dp dn cn cp cp cn dn dp,
# each device drawn as two parallel halves; the switched pair and its enables sit
# symmetrically at the ends.
set diode [mos pmos [expr {$s3_diode_w / 2.0}] $s3_load_l 1 up]
set cross [mos pmos [expr {$s3_cross_w / 2.0}] $s3_load_l 1 up]
set switched [mos pmos [expr {$s3_switched_w / $s3_switched_nf}] $s3_load_l $s3_switched_nf up]
set enable [mos pmos $s3_enable_w $s3_enable_l 1 up]
set loads3 [list [list $enable {d vdd g vdd s vdd}] \
    [list $enable {d s3_swp g trim_en s vdd}] [list $switched {d s3_xp g s3_xn s s3_swp}]]
foreach name {dp dn cn cp cp cn dn dp} {
    set roles [dict get {dp {d s3_xp g s3_xp} dn {d s3_xn g s3_xn} cp {d s3_xp g s3_xn} cn {d s3_xn g s3_xp}} $name]
    set cell [expr {[string index $name 0] eq "d" ? $diode : $cross}]
    lappend loads3 [list $cell [concat $roles s vdd]]
}
lappend loads3 [list $switched {d s3_xn g s3_xp s s3_swn}] [list $enable {d s3_swn g trim_en s vdd}] \
    [list $enable {d vdd g vdd s vdd}]
set out [mos pmos [expr {$s3_out_p_w / 2.0 / $s3_out_p_nf}] $s3_out_p_l $s3_out_p_nf up]
set outputs [list [list $out {d vdd g vdd s vdd}] [list $out {d cmp_n g s3_xp s vdd}] \
    [list $out {d s3_mid g s3_xn s vdd}] [list $out {d s3_mid g s3_xn s vdd}] \
    [list $out {d cmp_n g s3_xp s vdd}] [list $out {d vdd g vdd s vdd}]]
block s3_pmos nwell left [list $loads3 $outputs]

# Placement along x, each block from its own left edge

load lipcom_core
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
    set x0 [expr {$column eq "left" ? 0 : $right_column}]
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
    set ring_x [expr {$column eq "left" ? $right + $ring_margin : $x0 - $ring_margin}]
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
    set x0 [expr {$column eq "left" ? 0 : $right_column}]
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

gds write build/layout/lipcom_core.gds
quit -noprompt
