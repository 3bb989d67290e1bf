# Enable switch tile layout

# Draw one switch into the current cell, the PMOS Activ's lower left at the origin
proc meltap::enable_switch::draw {switch} {
    variable contact
    variable enclosure
    variable well_reach
    variable tie_space
    variable tie_enclosure
    variable bar_low
    variable bar_high
    variable wire
    variable patch
    variable ring
    namespace import -force ::meltap::magic::*

    set sizes [geometry [check $switch]]
    dict for {role device} [devices $switch] {
        set cell($role) [lindex $device 0]
    }
    set places [places $switch]
    dict with places {}
    set half [expr {$wire / 2.0}]

    # Place the PMOS at the origin, the rhigh turned under its source bus and the NMOS stack on the left
    place $cell(pmos) 0 0 mp
    place $cell(pullup) $rhigh_x $rhigh_y rp turned
    place $cell(cascode) $cascode_x $cascode_y mc
    place $cell(switch) $switch_x $switch_y mn

    # Join every source column to the bus below and every drain column to the bus above
    set pmos_pitch [pitch [dict get $sizes pmos_l]]
    for {set index 0} {$index <= [dict get $sizes fingers]} {incr index} {
        set x [expr {$index * $pmos_pitch}]
        if {$index % 2} {
            rect metal1 $x 0 [expr {$x + $column}] $drain_y1
        } else {
            rect metal1 $x $source_y2 [expr {$x + $column}] $finger
        }
    }
    rect metal1 $source_x1 $source_y1 $source_x2 $source_y2
    rect metal1 $pmos_pitch $drain_y1 [expr {$activ - $pmos_pitch}] $drain_y2
    port vbias metal1 {*}[square [expr {$activ / 2.0}] [expr {($source_y1 + $source_y2) / 2.0}] $patch]
    port bias metal1 {*}[square [expr {$activ / 2.0}] [expr {($drain_y1 + $drain_y2) / 2.0}] $patch]

    # Tie the n-well to the source bus with an n+ strip under it, clear of the PMOS's thick oxide
    set tie_y2 [expr {-$well_reach - $tie_space}]
    set tie_y1 [expr {$tie_y2 - $column}]
    rect nwell -$well_reach [expr {$tie_y1 - $tie_enclosure}] [expr {$activ + $well_reach}] -$well_reach
    rect nsd 0 $tie_y1 $activ $tie_y2
    rect nsc $enclosure [expr {$tie_y1 + $enclosure}] [expr {$activ - $enclosure}] [expr {$tie_y2 - $enclosure}]

    # Join the gate fingers in a poly bar over their upper ends, contacted left of the n-well
    set bar_x2 [expr {([dict get $sizes fingers] - 1) * $pmos_pitch + [finger_x] + [dict get $sizes pmos_l]}]
    rect poly [expr {$gate_x - $half}] [expr {$finger + $bar_low}] $bar_x2 [expr {$finger + $bar_high}]
    rect pc {*}[square $gate_x $gate_y $contact]

    # Run the gate wire down to the rhigh's left head, and lift its right head onto the source bus
    set pullup_y1 [expr {$rhigh_y - [dict get $sizes pullup_w]}]
    rect metal1 [expr {$gate_x - $half}] $pullup_y1 [expr {$gate_x + $half}] $gate_top
    rect metal1 [expr {$pullup_x2 - $wire}] $pullup_y1 $pullup_x2 $source_y1

    # Join the cascode's drain to the gate wire and its gate to the vcc port above it
    set cascode_l [dict get $sizes cascode_l]
    set cascode_w [dict get $sizes cascode_w]
    rect metal1 [expr {$cascode_x + [pitch $cascode_l]}] [expr {$cascode_tap - 0.5}] $gate_x [expr {$cascode_tap + 0.5}]
    set centre [expr {$cascode_x + [finger_x] + $cascode_l / 2.0}]
    set pad [expr {$cascode_y + $cascode_w + 0.5}]
    set port_x [expr {$switch_x - 1.2}]
    rect poly [expr {$centre - $cascode_l / 2.0}] [expr {$cascode_y + $cascode_w}] [expr {$centre + $cascode_l / 2.0}] [expr {$pad + 0.2}]
    rect pc {*}[square $centre $pad $contact]
    rect metal1 $port_x [expr {$pad - $half}] [expr {$centre + $half}] [expr {$pad + $half}]
    port vcc metal1 $port_x [expr {$pad - $half}] [expr {$port_x + $patch}] [expr {$pad + $half}]

    # Join the switch's drain to the cascode's source
    rect metal1 $cascode_x $switch_y [expr {$cascode_x + $column}] [expr {$cascode_y + $cascode_w}]

    # Bring the switch's gate down to the en port, a poly pad under its finger
    set switch_l [dict get $sizes switch_l]
    set centre [expr {$switch_x + [finger_x] + $switch_l / 2.0}]
    set pad [expr {$switch_y - 0.6}]
    rect poly [expr {$centre - $switch_l / 2.0}] $pad [expr {$centre + $switch_l / 2.0}] $switch_y
    rect poly {*}[square $centre $pad $column]
    rect pc {*}[square $centre $pad $contact]
    rect metal1 $port_x [expr {$pad - $half}] [expr {$centre + $half}] [expr {$pad + $half}]
    port en metal1 $port_x [expr {$pad - $half}] [expr {$port_x + $patch}] [expr {$pad + $half}]

    # Ring the tile, and tie the switch's source to the ring
    lassign $ring_box x1 y1 x2 y2
    meltap::guard_ring::around $x1 $y1 $x2 $y2 $ring
    set middle [expr {$switch_y + [dict get $sizes switch_w] / 2.0}]
    rect metal1 $x1 [expr {$middle - 0.3}] [expr {$switch_x + $column}] [expr {$middle + 0.3}]
}
