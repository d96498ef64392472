# Run from the project root by `make layout`.

# Device sizes, um. The leg is drawn by the same mos calls as the reference
# legs of the iref mirror in lipcom_bias, so keep the two scripts equal.
set sink_w 0.6
set sink_l 40
set cascode_w 0.3
set cascode_l 4
set switch_w 0.3
set switch_l 0.13

# Pitches, um
set wire 0.2
set device_gap 0.6
set mixed_gap 1.0
set track_pitch 0.6
set channel_margin 0.8
set spine_pitch 0.8
set spine_margin 1.5

# Slot map, top row first. A number k is a unit of segment k, 0 the unit of
# magnitude bit 0, h the half cell and - a dummy slot. Row r, column c pairs
# with row 15 - r, column 1 - c through the array centre, and the two units of
# every segment are such a pair, so a linear gradient cancels in each segment.
# Bit 0 and the half cell cannot pair, so they sit on either side of the
# centre. Segments k and 16 - k share a row pair at the same distance from the
# centre, so a bow shifts the first and last codes alike.
# Each row ends in a dummy sink on both sides.
set slot_map {
    {1 15}
    {2 14}
    {3 13}
    {4 12}
    {5 11}
    {6 10}
    {7 9}
    {0 8}
    {8 h}
    {9 7}
    {10 6}
    {11 5}
    {12 4}
    {13 3}
    {14 2}
    {15 1}
}

set ports {sgn mag0 mag1 mag2 mag3 mag4 half trim_p trim_n vbu vbuc vdd vss}

source layout/geometry.tcl

# Kit cells for the complements and the segment decoder. A kit cell is placed
# as it is, so the schematic keeps its name and LVS compares it with the kit's
# own netlist; the cell brings its own substrate and well ties.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# Pin points from the kit's LEF, kept on the 5 nm grid. A via centred off the
# grid is drawn 5 nm narrow and Magic then writes no cut for it.
set kit_cells {
    sg13g2_inv_1 {width 1.44 A {0.47 1.685} Y {0.97 0.9}}
    sg13g2_nor2_1 {width 1.92 A {0.515 1.685} B {1.45 1.685} Y {1.02 0.9}}
    sg13g2_nand2_1 {width 1.92 B {0.475 1.685} A {1.435 1.685} Y {0.96 2.4}}
    sg13g2_a21oi_1 {width 2.4 B1 {0.46 1.61} Y {0.965 1.02} A1 {1.45 1.7} A2 {1.945 1.69}}
}

# Decoder as in the schematic, each gate beside the inverter that it drives
set lower {1 or21 2 mag2 3 and21}
set kit_gates {
    sg13g2_inv_1 {A sgn Y sgnb}
    sg13g2_inv_1 {A mag0 Y mag0b}
    sg13g2_inv_1 {A half Y halfb}
    sg13g2_nor2_1 {A mag3 B mag4 Y seg4b}
    sg13g2_inv_1 {A seg4b Y seg4}
    sg13g2_inv_1 {A mag4 Y seg8b}
    sg13g2_nand2_1 {A mag3 B mag4 Y seg12b}
    sg13g2_inv_1 {A seg12b Y seg12}
    sg13g2_nor2_1 {A mag1 B mag2 Y or21b}
    sg13g2_inv_1 {A or21b Y or21}
    sg13g2_nand2_1 {A mag1 B mag2 Y and21b}
    sg13g2_inv_1 {A and21b Y and21}
}
foreach {q low} $lower {
    foreach {cell inputs k} [list \
        sg13g2_nor2_1 [list A seg4 B $low] $q \
        sg13g2_a21oi_1 [list A1 seg4 A2 $low B1 mag4] [expr {4 + $q}] \
        sg13g2_a21oi_1 [list A1 mag4 A2 $low B1 seg12] [expr {8 + $q}] \
        sg13g2_nand2_1 [list A seg12 B $low] [expr {12 + $q}]] {
        lappend kit_gates $cell [concat $inputs Y seg${k}b] sg13g2_inv_1 [list A seg${k}b Y seg$k]
    }
}

# Devices
set sink [mos nmos $sink_w $sink_l 1 up]
set cascode [mos nmos $cascode_w $cascode_l 1 up]
set switch [mos nmos $switch_w $switch_l 1 up]

# Unit: two legs mirrored about the switches. Terminal d is the left contact.
set unit_devices [list \
    [list $sink {d vss g vbu s mid1}] \
    [list $cascode {d mid1 g vbuc s drain}] \
    [list $switch {d drain g enb s vdd}] \
    [list $switch {d drain g en s steer}] \
    [list $switch {d steer g sgn s trim_p}] \
    [list $switch {d steer g sgnb s trim_n}] \
    [list $cascode {d drain g vbuc s mid2}] \
    [list $sink {d mid2 g vbu s vss}]]
set off {d vss g vss s vss}

# Channel tracks, y from the device centre line
set local_tracks 2
set row_low [tcl::mathfunc::min {*}[lmap cell [list $sink $cascode $switch] {lindex $bbox($cell) 1}]]
set below_y [expr {$row_low - $channel_margin}]
set trim_y [expr {$below_y - $local_tracks * $track_pitch}]
set vdd_y [expr {$trim_y - $track_pitch}]
set strip_via_y [expr {$vdd_y - 0.45}]
set strip_y [expr {$strip_via_y - 0.4}]
set above_y 1.5
# A vss track keeps the sign lines off the cascode bias
set gate_nets {vbu vbuc vss sgn sgnb}
set enable_tracks 4
set enable_y [expr {$above_y + [llength $gate_nets] * $track_pitch}]
set enable_top [expr {$enable_y + ($enable_tracks - 1) * $track_pitch}]
set row_pitch [expr {$enable_top + 0.6 - ($strip_y - 0.25)}]

# Trim lines run on Metal4 through each column, half a micron beside the switch
set trim_offset {trim_p -0.5 trim_n 0.5}

# Places along x, from the left edge of the slot
set x 0
set previous ""
set unit_places {}
foreach entry $unit_devices {
    lassign $entry cell roles
    lassign $bbox($cell) x1 y1 x2 y2
    if {$previous ne ""} {set x [expr {$x + ($previous eq $cell ? $device_gap : $mixed_gap)}]}
    lappend unit_places [expr {$x - $x1}]
    set x [expr {$x + $x2 - $x1}]
    set previous $cell
}
set slot_width $x
set slot_pitch [expr {$slot_width + $device_gap}]

# Slot cells

# Draws one slot kind: devices by index with their roles, and the wiring below
# and above the row that stays the same in every slot of the kind. Returns the
# x of the enable and complement gates for the buses.
proc slot {name devices} {
    global wire track_pitch below_y trim_y vdd_y strip_via_y above_y gate_nets enable_top trim_offset
    load $name
    set half [expr {$wire / 2.0}]
    set gates {}
    set spans {}
    set stubs {}
    foreach {index roles} $devices {
        lassign [lindex $::unit_devices $index] cell
        set origin [lindex $::unit_places $index]
        box values [um $origin] 0 [um $origin] 0
        getcell $cell child 0 0
        foreach terminal $::terminals($cell) {
            lassign $terminal dx dy role exit
            set net [dict get $roles $role]
            set tx [expr {$origin + $dx}]
            if {$net eq "vss"} {
                rect m2 [expr {$tx - $half}] $dy [expr {$tx + $half}] [expr {$strip_via_y - $half - 0.05}]
                via via1 $tx $strip_via_y
            } elseif {$exit eq "up"} {
                if {$net in {en enb}} {
                    set top $enable_top
                    dict set gates $net $tx
                } else {
                    set top [expr {$above_y + [lsearch $gate_nets $net] * $track_pitch}]
                    via via2 $tx $top
                }
                rect m2 [expr {$tx - $half}] $dy [expr {$tx + $half}] [expr {$top + $half + 0.05}]
            } elseif {$net eq "vdd"} {
                rect m2 [expr {$tx - $half}] $dy [expr {$tx + $half}] [expr {$vdd_y - $half - 0.05}]
                via via2 $tx $vdd_y
            } elseif {[dict exists $trim_offset $net]} {
                set line [expr {$tx + [dict get $trim_offset $net]}]
                rect m2 [expr {$tx - $half}] $dy [expr {$tx + $half}] [expr {$trim_y - $half - 0.05}]
                via via2 $tx $trim_y
                segment m3 $tx $trim_y $line $trim_y
                via via3 $line $trim_y
            } else {
                lappend xs($net) $tx
                lappend stubs [list $tx $dy $net]
            }
        }
    }

    # Local nets by the left-edge rule on the tracks nearest the row
    set ends {}
    foreach net [lsort [array names xs]] {
        lappend spans [list [tcl::mathfunc::min {*}$xs($net)] [tcl::mathfunc::max {*}$xs($net)] $net]
    }
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2 net
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.7 > $x1} {incr track}
        if {$track == [llength $ends]} {lappend ends $x2} else {lset ends $track $x2}
        if {$track >= $::local_tracks} {error "slot $name needs more than $::local_tracks local tracks"}
        set y($net) [expr {$below_y - $track * $track_pitch}]
        segment m3 $x1 $y($net) $x2 $y($net)
    }
    foreach stub $stubs {
        lassign $stub tx dy net
        rect m2 [expr {$tx - $half}] $dy [expr {$tx + $half}] [expr {$y($net) - $half - 0.05}]
        via via2 $tx $y($net)
    }
    return $gates
}

set active {0 1 2 3 4 5 6 7}
set legs {0 1 6 7}
set unit_roles {}
foreach index $active {lappend unit_roles $index [lindex $unit_devices $index 1]}
set unit_gates [slot dac_unit $unit_roles]
set half_roles [lrange $unit_roles 0 11]
lappend half_roles 6 $off 7 $off
set half_gates [slot dac_half $half_roles]
set dummy_roles {}
foreach index $legs {lappend dummy_roles $index $off}
slot dac_dummy $dummy_roles

# Dummy sink at each row end, placed with its own centre as origin
load dac_end
box values 0 0 0 0
getcell $sink child 0 0
set half_wire [expr {$wire / 2.0}]
foreach terminal $terminals($sink) {
    lassign $terminal dx dy
    rect m2 [expr {$dx - $half_wire}] $dy [expr {$dx + $half_wire}] [expr {$strip_via_y - $half_wire - 0.05}]
    via via1 $dx $strip_via_y
}
lassign $bbox($sink) sink_x1 sink_y1 sink_x2 sink_y2
set sink_width [expr {$sink_x2 - $sink_x1}]

# Array

load lipcom_dac
set rows [llength $slot_map]
set columns [llength [lindex $slot_map 0]]
set array_right [expr {$columns * $slot_pitch - $device_gap}]
set left_end [expr {-$device_gap - $sink_width}]
set right_end [expr {$array_right + $device_gap + $sink_width}]

# Spines left of the array, supplies and biases nearest. The decoder's inner
# nets (or21, and21 and their complements) stay on their tracks.
set enable_nets {0 {mag0 mag0b} h {half halfb}}
for {set k 1} {$k <= 15} {incr k} {
    dict set enable_nets $k [list [expr {$k == 8 ? "mag4" : "seg$k"}] seg${k}b]
}
set spines [concat {vss vdd vbu vbuc sgn sgnb} {*}[dict values $enable_nets] {mag1 mag2 mag3}]
set i 0
foreach net $spines {
    set spine_x($net) [expr {$left_end - $spine_margin - $i * $spine_pitch}]
    incr i
}

proc to_spine {net y} {
    lappend ::spine_y($net) $y
    via via3 $::spine_x($net) $y
}

for {set index 0} {$index < $rows} {incr index} {
    set line [lindex $slot_map $index]
    set row [expr {$rows - 1 - $index}]
    set row_y [expr {$row * $row_pitch}]

    # Slots and end dummies
    set bits {}
    for {set column 0} {$column < $columns} {incr column} {
        set kind [lindex $line $column]
        set slot_x [expr {$column * $slot_pitch}]
        set cell [expr {$kind eq "-" ? "dac_dummy" : ($kind eq "h" ? "dac_half" : "dac_unit")}]
        box values [um $slot_x] [um $row_y] [um $slot_x] [um $row_y]
        getcell $cell child 0 0
        if {$kind ne "-" && $kind ni $bits} {lappend bits $kind}
        lappend members($index) [list $kind $slot_x]
    }
    foreach end_x [list [expr {$left_end - $sink_x1}] [expr {$array_right + $device_gap - $sink_x1}]] {
        box values [um $end_x] [um $row_y] [um $end_x] [um $row_y]
        getcell dac_end child 0 0
    }

    # Substrate tie strip under the row, which also carries vss
    set strip [expr {$row_y + $strip_y}]
    rect psd [expr {$spine_x(vss) - 0.5}] [expr {$strip - 0.25}] [expr {$right_end + 0.5}] [expr {$strip + 0.25}]
    rect psc [expr {$spine_x(vss) - 0.2}] [expr {$strip - 0.08}] [expr {$right_end + 0.2}] [expr {$strip + 0.08}]
    rect m1 [expr {$spine_x(vss) - 0.4}] [expr {$strip - 0.2}] [expr {$right_end + 0.4}] [expr {$row_y + $strip_via_y + 0.25}]
    set tie_y [expr {$row_y + $strip_via_y}]
    via via1 $spine_x(vss) $tie_y
    via via2 $spine_x(vss) $tie_y
    rect m2 [expr {$spine_x(vss) - 0.1}] [expr {$tie_y - 0.4}] [expr {$spine_x(vss) + 0.1}] [expr {$tie_y + 0.4}]
    rect m3 [expr {$spine_x(vss) - 0.4}] [expr {$tie_y - 0.1}] [expr {$spine_x(vss) + 0.4}] [expr {$tie_y + 0.1}]
    to_spine vss $tie_y

    # Supply and gate buses
    segment m3 $spine_x(vdd) [expr {$row_y + $vdd_y}] $array_right [expr {$row_y + $vdd_y}]
    to_spine vdd [expr {$row_y + $vdd_y}]
    set track 0
    foreach net $gate_nets {
        set y [expr {$row_y + $above_y + $track * $track_pitch}]
        segment m3 $spine_x($net) $y $array_right $y
        to_spine $net $y
        incr track
    }

    # Enable buses of the bits in this row, the true line below its complement
    if {[llength $bits] * 2 > $enable_tracks} {error "row $index holds more than [expr {$enable_tracks / 2}] bits"}
    set track 0
    foreach bit [lsort $bits] {
        lassign [dict get $enable_nets $bit] true complement
        foreach net [list $true $complement] role {en enb} {
            set y [expr {$row_y + $enable_y + $track * $track_pitch}]
            segment m3 $spine_x($net) $y $array_right $y
            to_spine $net $y
            foreach member $members($index) {
                lassign $member kind slot_x
                if {$kind ne $bit} continue
                set gates [expr {$kind eq "h" ? $half_gates : $unit_gates}]
                via via2 [expr {$slot_x + [dict get $gates $role]}] $y
            }
            incr track
        }
    }
}
set array_top [expr {($rows - 1) * $row_pitch + $enable_top + 0.6}]
set array_bottom [expr {$strip_y - 0.25}]

# Trim lines through every column, joined on Metal5 above the array for trim_p
# and below it for trim_n, so that the joins do not run side by side
foreach terminal $terminals($switch) {lappend switch_x [lindex $terminal 0]}
set top_pad [expr {($rows - 1) * $row_pitch + $trim_y}]
foreach net {trim_p trim_n} index {4 5} join_y [list [expr {$array_top + 0.5}] [expr {$array_bottom - 0.5}]] {
    set x [expr {[lindex $unit_places $index] + [lindex $switch_x 1] + [dict get $trim_offset $net]}]
    for {set column 0} {$column < $columns} {incr column} {
        set line [expr {$column * $slot_pitch + $x}]
        segment m4 $line [expr {min($join_y, $trim_y)}] $line [expr {max($join_y, $top_pad)}]
        via via4 $line $join_y
    }
    segment m5 $x $join_y [expr {($columns - 1) * $slot_pitch + $x}] $join_y
    set label_x [expr {$x + $slot_pitch / 2.0}]
    box values [um $label_x] [um $join_y] [um $label_x] [um $join_y]
    label $net c m5
}

# Kit cells in a row under the array. Each net of the cells takes one track
# between the array and the row, which runs on to the net's spine if it has one.
set nets {}
foreach {cell pins} $kit_gates {
    foreach {pin net} $pins {if {$net ni $nets} {lappend nets $net}}
}
lappend nets vdd vss
set y [expr {$array_bottom - $channel_margin}]
foreach net $nets {
    set decoder_y($net) $y
    set y [expr {$y - $track_pitch}]
}
set gate_y [expr {$y + $track_pitch - $channel_margin - 4.0}]
set cells_x 0
set gate_x $cells_x
foreach {cell pins} $kit_gates {
    box values [um $gate_x] [um $gate_y] [um $gate_x] [um $gate_y]
    getcell $cell child 0 0
    foreach {pin net} $pins {
        lassign [dict get $kit_cells $cell $pin] dx dy
        set px [expr {$gate_x + $dx}]
        via via1 $px [expr {$gate_y + $dy}]
        rect m2 [expr {$px - $half_wire}] [expr {$gate_y + $dy - 0.15}] [expr {$px + $half_wire}] [expr {$decoder_y($net) + $half_wire + 0.05}]
        via via2 $px $decoder_y($net)
        lappend reach($net) $px
    }
    set gate_x [expr {$gate_x + [dict get $kit_cells $cell width]}]
}

# Cell rails, tapped left of the row
set rail_left [expr {$cells_x - 1.5}]
foreach net {vdd vss} rail_y [list [expr {$gate_y + 3.78}] $gate_y] tap_x [list [expr {$rail_left + 0.5}] [expr {$rail_left - 0.5}]] {
    rect m1 [expr {$tap_x - 0.25}] [expr {$rail_y - 0.22}] [expr {$gate_x - 0.5}] [expr {$rail_y + 0.22}]
    via via1 $tap_x $rail_y
    rect m2 [expr {$tap_x - $half_wire}] [expr {$rail_y - 0.15}] [expr {$tap_x + $half_wire}] [expr {$decoder_y($net) + $half_wire + 0.05}]
    via via2 $tap_x $decoder_y($net)
    lappend reach($net) $tap_x
}

# Decoder tracks
foreach net $nets {
    if {[info exists spine_x($net)]} {
        lappend reach($net) $spine_x($net)
        to_spine $net $decoder_y($net)
    }
    segment m3 [tcl::mathfunc::min {*}$reach($net)] $decoder_y($net) [tcl::mathfunc::max {*}$reach($net)] $decoder_y($net)
}

# Spines, with the port labels on their top ends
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

gds write build/layout/lipcom_dac.gds
quit -noprompt
