# Run from the project root by `make layout`.

# The two inverters are drawn from the generators with the kit cell's sizes instead of
# placing sg13g2_inv_1 itself. The kit cell brings its own rails, well and abutment
# margins, which would need their own spacing to our rings, while two generator devices
# sit in the rows and match the schematic transistor for transistor.

# Sizes, um
set cap_w 6.5
set cap_l 6.5
set stretch_w 0.5
set stretch_segments 32
set stretch_segment_l 12.35

# Pitches and margins, um
set wire 0.2
set device_gap 0.6
set resistor_gap 0.36
set column_pitch 2.1
set track_pitch 0.6
set channel_margin 0.8
set ring_margin 1.0
set well_overhang 0.6
set well_gap 1.0

source layout/geometry.tcl

# Columns of the logic, left to right from the input to the output. Each column holds a
# pMOS over an nMOS with the same gate net, {cell roles} each.
set columns [list \
    [list [mos pmos 1.12 0.13 1 down] {d en_b g trim_en s vdd} [mos nmos 0.74 0.13 1 up] {d en_b g trim_en s vss}] \
    [list [mos pmos 2 0.13 1 down] {d hold g en_b s vdd} [mos nmos 0.5 0.13 1 up] {d tail g en_b s vss}] \
    [list [mos pmos 1 0.13 1 down] {d upper g hold s vdd} [mos nmos 0.5 0.13 1 up] {d hold_b g hold s lower}] \
    [list [mos pmos 1 0.13 1 down] {d hold_b g hold s upper} [mos nmos 0.5 0.13 1 up] {d lower g hold s vss}] \
    [list [mos pmos 0.5 0.13 1 down] {d upper g hold_b s vss} [mos nmos 0.5 0.13 1 up] {d lower g hold_b s vdd}] \
    [list [mos pmos 1.12 0.13 1 down] {d mask g hold_b s vdd} [mos nmos 0.74 0.13 1 up] {d mask g hold_b s vss}] \
    [list [mos pmos 1.9 0.13 1 down] {d stack g mask s vdd} [mos nmos 0.44 0.13 1 up] {d trig g mask s vss}] \
    [list [mos pmos 1.9 0.13 1 down] {d trig g cmp_n s stack} [mos nmos 0.44 0.13 1 up] {d trig g cmp_n s vss}]]
set cap [mos nmos $cap_w $cap_l 1 down]
set segment [rppd $stretch_w $stretch_segment_l]

# Pads under the minimum metal area
# The generators' source and drain pads on 0.44 um fingers miss M1.d, and the
# Metal2 pads over the heads of a 0.5 um rppd miss M2.d, so both are grown.
proc grow_pads {cell layer half_w below above roles} {
    load $cell
    foreach item $::terminals($cell) {
        lassign $item x y role
        if {$role in $roles} {
            rect $layer [expr {$x - $half_w}] [expr {$y - $below}] [expr {$x + $half_w}] [expr {$y + $above}]
        }
    }
}
grow_pads [mos nmos 0.44 0.13 1 up] m1 0.15 0.305 0.105 {d s}
grow_pads $segment m2 0.18 0.26 0.18 {t}
grow_pads $segment m2 0.18 0.18 0.26 {b}

# Metal4 columns in the gaps between logic columns, for nets that join channels.
# Slot k lies left of logic column k.
set slots {en_b 1 hold 2 hold_b 4 vdd 5 mask 6 trig 8}

# Placement along x
# The psub ring runs on x = 0. The stretch resistor and its capacitor sit at the
# bottom and on the left, away from the logic's output at the top right.
lassign $bbox($cap) cx1 cy1 cx2 cy2
set half_column 0
foreach column $columns {
    foreach cell [list [lindex $column 0] [lindex $column 2]] {
        set half_column [expr {max($half_column, [lindex $bbox($cell) 2])}]
    }
}
set cap_x [expr {$ring_margin - $cx1}]
set well_left [expr {$cap_x + $cx2 + $well_gap + $well_overhang}]
set column_x0 [expr {$well_left + $ring_margin + $half_column}]
foreach {net slot} $slots {
    set slot_x($net) [expr {$column_x0 + ($slot - 0.5) * $column_pitch}]
}
set last_column [expr {$column_x0 + ([llength $columns] - 1) * $column_pitch}]
set well_right [expr {max($last_column + $half_column, $slot_x(trig) + 0.1) + $ring_margin}]
set sub_right [expr {$well_right + $well_overhang + $well_gap + $ring_margin}]

lassign $bbox($segment) rx1 ry1 rx2 ry2
set segment_pitch [expr {$rx2 - $rx1 + $resistor_gap}]
set segment_x0 [expr {$ring_margin - $rx1}]
if {$segment_x0 + ($stretch_segments - 1) * $segment_pitch + $rx2 > $sub_right - $ring_margin} {
    error "stretch resistor wider than the cell"
}

# Channels
# Each channel collects {x y net} terminals, y relative to the origin of its row, and
# joins a net's terminals on one Metal3 track through Metal2 stubs. Channel A lies
# under the nMOS row, M between the rows and T over the pMOS row.
foreach name {A M T} {set channel($name) {}}
proc terminal {name x dy net} {lappend ::channel($name) [list $x $dy $net]}

set index 0
foreach column $columns {
    lassign $column p_cell p_roles n_cell n_roles
    set x [expr {$column_x0 + $index * $column_pitch}]
    foreach {cell roles row} [list $p_cell $p_roles p $n_cell $n_roles n] {
        foreach item $terminals($cell) {
            lassign $item dx dy role exit
            set where [expr {$role eq "g" ? "M" : ($row eq "p" ? "T" : "A")}]
            terminal $where [expr {$x + $dx}] [list $row $dy] [dict get $roles $role]
        }
    }
    incr index
}
foreach item $terminals($cap) {
    lassign $item dx dy role exit
    if {$role eq "g"} {
        terminal A [expr {$cap_x + $dx}] [list cap $dy] hold
    } else {
        terminal T [expr {$cap_x + $dx}] [list cap $dy] vss
    }
}
set head [lindex $terminals($segment) 0 1]
terminal A $segment_x0 [list resistor $head] hold
terminal A [expr {$segment_x0 + ($stretch_segments - 1) * $segment_pitch}] [list resistor $head] tail

# Supply rings join their channels at their left sides
set ring_x(A,vss) 0
set ring_x(T,vss) 0
set ring_x(T,vdd) $well_left

# Tracks by the left-edge rule, each span reaching the net's Metal4 slot and ring
proc tracks {name} {
    set spans {}
    foreach item $::channel($name) {lappend xs([lindex $item 2]) [lindex $item 0]}
    foreach net [lsort [array names xs]] {
        set ends $xs($net)
        if {[dict exists $::slots $net]} {lappend ends $::slot_x($net)}
        if {[info exists ::ring_x($name,$net)]} {lappend ends $::ring_x($name,$net)}
        set x1 [tcl::mathfunc::min {*}$ends]
        set x2 [expr {max([tcl::mathfunc::max {*}$ends], $x1 + 0.6)}]
        lappend spans [list $x1 $x2 $net]
    }
    set ends {}
    set result {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2 net
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.7 > $x1} {incr track}
        if {$track == [llength $ends]} {lappend ends $x2} else {lset ends $track $x2}
        dict set result $net [list $track $x1 $x2]
    }
    return [list [llength $ends] $result]
}

foreach name {A M T} {
    lassign [tracks $name] count($name) spans($name)
    set height($name) [expr {2 * $channel_margin + ($count($name) - 1) * $track_pitch}]
}

# Placement along y, bottom to top
proc extent {cells} {
    set low 1e9
    set high -1e9
    foreach cell $cells {
        lassign $::bbox($cell) x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    return [list $low $high]
}
set p_cells [lmap column $columns {lindex $column 0}]
set n_cells [lmap column $columns {lindex $column 2}]
lassign [extent $p_cells] p_low p_high
lassign [extent $n_cells] n_low n_high

set row_y(resistor) [expr {$ring_margin - $ry1}]
set track_base(A) [expr {$row_y(resistor) + $ry2 + $channel_margin}]
set row_y(n) [expr {$track_base(A) + $height(A) - $channel_margin - $n_low}]
set row_y(cap) [expr {$row_y(n) + $n_low - $cy1}]
set track_base(M) [expr {$row_y(n) + $n_high + $channel_margin}]
set well_bottom [expr {$track_base(M) + $height(M) - $channel_margin + $well_overhang}]
set row_y(p) [expr {$well_bottom + $ring_margin - $p_low}]
set track_base(T) [expr {max($row_y(p) + $p_high, $row_y(cap) + $cy2) + $channel_margin}]
set well_top [expr {$track_base(T) + $height(T) - $channel_margin + $ring_margin}]
set sub_top [expr {$well_top + $well_overhang + $well_gap + $ring_margin}]

# Drawing
load lipcom_nor

proc place {cell x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

set index 0
foreach column $columns {
    set x [expr {$column_x0 + $index * $column_pitch}]
    place [lindex $column 0] $x $row_y(p)
    place [lindex $column 2] $x $row_y(n)
    incr index
}
place $cap $cap_x $row_y(cap)

# Resistor segments in series, joined on Metal1 alternately at the bottom and top heads
set head_top [expr {$row_y(resistor) + $head}]
set head_bottom [expr {$row_y(resistor) - $head}]
for {set i 0} {$i < $stretch_segments} {incr i} {
    set x [expr {$segment_x0 + $i * $segment_pitch}]
    place $segment $x $row_y(resistor)
    if {$i + 1 < $stretch_segments} {
        set y [expr {$i % 2 ? $head_top : $head_bottom}]
        rect m1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + $segment_pitch + 0.23}] [expr {$y + 0.145}]
    }
}

# Wires of a channel. Two stubs of different nets must not meet.
proc wire_channel {name} {
    set half [expr {$::wire / 2.0}]
    set stubs {}
    foreach item $::channel($name) {
        lassign $item x where net
        lassign $where row dy
        lassign [dict get $::spans($name) $net] track
        set ty [expr {$::track_base($name) + $track * $::track_pitch}]
        set from [expr {$::row_y($row) + $dy}]
        set to [expr {$ty + ($ty > $from ? 1 : -1) * ($half + 0.05)}]
        foreach stub $stubs {
            lassign $stub sx s1 s2 snet
            if {$snet ne $net && abs($sx - $x) < 0.45 && min($from, $to) < $s2 + 0.25 && max($from, $to) > $s1 - 0.25} {
                error "stubs of $net and $snet meet at x $x in channel $name"
            }
        }
        lappend stubs [list $x [expr {min($from, $to)}] [expr {max($from, $to)}] $net]
        rect m2 [expr {$x - $half}] $from [expr {$x + $half}] $to
        via via2 $x $ty
    }
    dict for {net span} $::spans($name) {
        lassign $span track x1 x2
        set ty [expr {$::track_base($name) + $track * $::track_pitch}]
        segment m3 $x1 $ty $x2 $ty
        set ::track_y($name,$net) $ty
        if {[dict exists $::slots $net]} {
            via via3 $::slot_x($net) $ty
            lappend ::slot_y($net) $ty
        }
        if {[info exists ::ring_x($name,$net)]} {
            set x $::ring_x($name,$net)
            set from [expr {$ty - 0.5}]
            via via1 $x $from
            rect m1 [expr {$x - 0.15}] [expr {$from - 0.15}] [expr {$x + 0.15}] [expr {$from + 0.15}]
            rect m2 [expr {$x - $half}] [expr {$from - 0.15}] [expr {$x + $half}] [expr {$ty + $half + 0.05}]
            via via2 $x $ty
        }
    }
}
foreach name {A M T} {wire_channel $name}

# Metal4 columns; trig runs on to the top edge
dict for {net slot} $slots {
    set y1 [tcl::mathfunc::min {*}$slot_y($net)]
    set y2 [tcl::mathfunc::max {*}$slot_y($net)]
    if {$net eq "trig"} {set y2 $sub_top}
    segment m4 $slot_x($net) $y1 $slot_x($net) $y2
}

# Rings: psub around the whole cell, nwell around the pMOS row and its channel
proc ring {x1 y1 x2 y2 well} {
    box values [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
        [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    if {$well eq "nwell"} {
        sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sg13g2::ruleset \
            {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_surround 0}]
        rect nwell [expr {$x1 - $::well_overhang}] [expr {$y1 - $::well_overhang}] \
            [expr {$x2 + $::well_overhang}] [expr {$y2 + $::well_overhang}]
    } else {
        sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sg13g2::ruleset \
            {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_surround 0}]
    }
}
# The generator paints its substrate type over the whole ring, so the outer ring goes first.
ring 0 0 $sub_right $sub_top psub
ring $well_left $well_bottom $well_right $well_top nwell

# Port labels
foreach {net name} {cmp_n M trim_en M vdd T vss A} {
    lassign [dict get $spans($name) $net] track x1 x2
    set x [expr {($x1 + $x2) / 2.0}]
    box values [um $x] [um $track_y($name,$net)] [um $x] [um $track_y($name,$net)]
    label $net c m3
}
box values [um $slot_x(trig)] [um $sub_top] [um $slot_x(trig)] [um $sub_top]
label trig c m4

gds write build/layout/lipcom_nor.gds
quit -noprompt
