# Enable switch tile: dict check, device sizes, placement and netlist

source [file join [file dirname [info script]] keys.tcl]
source [file join [file dirname [info script]] unit_hbt.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval meltap::enable_switch {
    variable required {width pullup}
    variable optional {}

    # The PMOS at the kit's least length, 0.4 um, for the least on-resistance, in an even number of
    # fingers so that both outer columns are sources. The kit's xschem check takes fingers of 0.3
    # to 10 um, and pmosHV takes at most 100 of them.
    variable pmos_l 0.4
    variable least_finger 0.3
    variable widest_finger 10.0
    variable most_fingers 100

    # The pull-down carries only the pull-up's current, under 100 uA. At these sizes an operating
    # point at slow_hot puts the PMOS gate 81 mV above vss, which costs the PMOS under 2 % of its
    # on-resistance. The cascode takes the kit's least thick-oxide length, and the switch the least
    # thin-oxide length.
    variable cascode_w 4
    variable cascode_l 0.45
    variable switch_w 2
    variable switch_l 0.13

    # The pull-up in rhigh at the kit's least width. Its sheet and head resistance are the kit's
    # typical values (1360 ohm a square of the width less 0.04 um, 80 ohm um a head). The kit
    # takes 0.96 um of length at least, and the tile one straight body of at most 50 um.
    variable pullup_w 0.5
    variable rhigh_sheet 1360.0
    variable rhigh_width_bias -0.04
    variable rhigh_head 80e-6
    variable rhigh_least_length 0.96
    variable rhigh_longest 50.0

    # Offsets in um from the rhigh PCell: the centre of each metal1 head beyond the body's end and
    # the implants' reach beyond the body's sides
    variable rhigh_head_centre 0.28
    variable rhigh_side 0.2

    # Offsets in um from the kit's MOS PCells: the contact, its Activ margin and its space to the gate
    variable contact 0.16
    variable enclosure 0.07
    variable gate_space 0.11

    # The n-well's and thick oxide's reach beyond the PMOS Activ in the PCell, the n+ tie's space to
    # that thick oxide (0.27 um at least, TGO.b) and the n-well's enclosure of the tie (0.24 um, NW.e)
    variable well_reach 0.62
    variable tie_space 0.38
    variable tie_enclosure 0.3

    # Wiring in um: the buses' height and space to the PMOS Activ, the gate bar over the fingers'
    # ends, the width of the gate wire and of each port patch, and the ring's clearance and width
    variable bus 3.0
    variable source_gap 0.3
    variable drain_gap 0.9
    variable bar_low 0.1
    variable bar_high 0.58
    variable wire 0.36
    variable patch 1.0
    variable clearance 1.0
    variable ring 0.6
}

# Refuse a dict that the tile cannot draw
proc meltap::enable_switch::check {switch} {
    variable required
    variable optional
    variable least_finger
    variable widest_finger
    variable most_fingers
    meltap::keys::check enable_switch "enable switch" $switch $required $optional

    set width [dict get $switch width]
    set least [expr {2 * $least_finger}]
    set most [expr {$most_fingers * $widest_finger}]
    if {$width < $least - 1e-9 || $width > $most + 1e-9} {
        error "enable_switch: key 'width' is $width um; the sg13_hv_pmos takes $least to [format %g $most] um here, in an even number of fingers of $least_finger to $widest_finger um"
    }
    fingers $width
    if {[dict get $switch pullup] <= 0} {
        error "enable_switch: key 'pullup' is [dict get $switch pullup] ohm; a resistor must be positive"
    }
    geometry $switch
    return $switch
}

# Give the PMOS's fingers, the least even count of at most 10 um each
proc meltap::enable_switch::fingers {width} {
    variable widest_finger
    set fingers [expr {2 * int(ceil($width / (2 * $widest_finger) - 1e-9))}]
    set finger [expr {double($width) / $fingers}]
    if {abs($finger - [meltap::unit_hbt::snap $finger]) > 1e-6} {
        error "enable_switch: key 'width' is $width um in $fingers fingers of [format %g $finger] um, off the 0.005 um grid"
    }
    list $fingers [meltap::unit_hbt::snap $finger]
}

# Size the straight rhigh of the pull-up
proc meltap::enable_switch::rhigh_length {ohms} {
    variable pullup_w
    variable rhigh_sheet
    variable rhigh_width_bias
    variable rhigh_head
    variable rhigh_least_length
    variable rhigh_longest
    meltap::unit_hbt::straight_length pullup $ohms $pullup_w [dict create name rhigh sheet $rhigh_sheet \
        end $rhigh_head bias $rhigh_width_bias least $rhigh_least_length longest $rhigh_longest] enable_switch
}

# Device sizes, in um
proc meltap::enable_switch::geometry {switch} {
    variable pmos_l
    variable cascode_w
    variable cascode_l
    variable switch_w
    variable switch_l
    variable pullup_w
    lassign [fingers [dict get $switch width]] count finger
    dict create \
        pmos_w [dict get $switch width] pmos_l $pmos_l fingers $count finger $finger \
        cascode_w $cascode_w cascode_l $cascode_l \
        switch_w $switch_w switch_l $switch_l \
        pullup_w $pullup_w pullup_l [rhigh_length [dict get $switch pullup]]
}

# Give the column pitch of a MOS PCell of a given length
proc meltap::enable_switch::pitch {length} {
    variable contact
    variable gate_space
    expr {$contact + 2 * $gate_space + $length}
}

# Give the left edge of a MOS PCell's first gate finger
proc meltap::enable_switch::finger_x {} {
    variable contact
    variable enclosure
    variable gate_space
    expr {$enclosure + $contact + $gate_space}
}

# Give where the parts stand, in um, with the PMOS Activ's lower left at the origin
proc meltap::enable_switch::places {switch} {
    variable contact
    variable enclosure
    variable well_reach
    variable rhigh_head_centre
    variable rhigh_side
    variable bus
    variable source_gap
    variable drain_gap
    variable bar_low
    variable bar_high
    variable wire
    variable clearance
    set sizes [geometry $switch]
    set finger [dict get $sizes finger]
    set length [dict get $sizes pullup_l]
    set column [expr {$contact + 2 * $enclosure}]
    set activ [expr {[dict get $sizes fingers] * [pitch [dict get $sizes pmos_l]] + $column}]

    # Run the gate wire down the left of the n-well, from the gate bar to the rhigh turned under the
    # source bus, whose body's upper edge stands at rhigh_y
    set gate_x [expr {-$well_reach - 1.0}]
    set source_y2 [expr {-$source_gap}]
    set source_y1 [expr {$source_y2 - $bus}]
    set rhigh_x [expr {$gate_x + $rhigh_head_centre}]
    set rhigh_y [expr {$source_y1 - $rhigh_side - 0.5}]
    set pullup_x2 [expr {$rhigh_x + $length + $rhigh_head_centre + $wire / 2.0}]

    # Stack the switch under the cascode left of the gate wire, the switch's drain under the
    # cascode's source, and join the cascode's drain to the gate wire at its middle. The gaps keep
    # the thick oxide 0.27 um from the thin-oxide Activ (TGO.b) with room to spare.
    set cascode_x [expr {$gate_x - 2.0}]
    set cascode_y 1.7
    set cascode_tap [expr {$cascode_y + [dict get $sizes cascode_w] / 2.0}]
    set switch_x [expr {$cascode_x - [pitch [dict get $sizes switch_l]]}]
    set switch_y [expr {$cascode_y - 3.2}]

    set gate_y [expr {$finger + ($bar_low + $bar_high) / 2.0}]
    set drain_y1 [expr {$finger + $drain_gap}]
    set left [expr {min(0.0, $pullup_x2 - $wire)}]
    set right [expr {max($activ, $pullup_x2)}]
    set top [expr {max($drain_y1 + $bus, $cascode_y + [dict get $sizes cascode_w] + 0.7)}]
    dict create \
        column $column activ $activ finger $finger \
        source_x1 $left source_x2 $right source_y1 $source_y1 source_y2 $source_y2 pullup_x2 $pullup_x2 \
        drain_y1 $drain_y1 drain_y2 [expr {$drain_y1 + $bus}] \
        gate_x $gate_x gate_y $gate_y gate_top [expr {max($gate_y, $cascode_tap) + 0.5}] \
        rhigh_x $rhigh_x rhigh_y $rhigh_y \
        cascode_x $cascode_x cascode_y $cascode_y cascode_tap $cascode_tap \
        switch_x $switch_x switch_y $switch_y \
        ring_box [list [expr {$switch_x - 2.0}] [expr {$rhigh_y - 0.5 - $rhigh_side - $clearance}] \
            [expr {$right + $well_reach + $clearance}] [expr {$top + $clearance}]]
}

# Give the inner box of the guard ring
proc meltap::enable_switch::ring_box {switch} {
    dict get [places $switch] ring_box
}

# List the kit PCells of a switch by role, and the ring's text cell
proc meltap::enable_switch::devices {switch} {
    set sizes [geometry $switch]
    set list [dict create]
    foreach {role pcell} {pmos pmosHV cascode nmosHV switch nmos} {
        set w [dict get $sizes ${role}_w]
        set l [dict get $sizes ${role}_l]
        set count [expr {$role eq "pmos" ? [dict get $sizes fingers] : 1}]
        dict set list $role [list ${pcell}_w[meltap::unit_hbt::tag $w]_l[meltap::unit_hbt::tag $l]_ng$count $pcell [list w ${w}u l ${l}u ng $count]]
    }
    set w [dict get $sizes pullup_w]
    set l [dict get $sizes pullup_l]
    dict set list pullup [list rhigh_w[meltap::unit_hbt::tag $w]_l[meltap::unit_hbt::tag $l] rhigh [list w ${w}u l ${l}u b 0]]
    dict merge $list [meltap::guard_ring::devices {}]
}

# Give the ports, the netlist's devices and the schematic's sizes
proc meltap::enable_switch::netlist {switch lvs} {
    variable ring
    set sizes [geometry $switch]
    set prefix [expr {$lvs ? "M" : "X"}]
    set devices [dict create]

    # Pass vbias to bias through the PMOS, whose gate the pull-up holds at vbias and the cascode
    # and the switch pull down
    foreach {name role nodes model} {
        MP pmos {bias gate vbias vbias} sg13_hv_pmos
        MC cascode {gate vcc mid sub} sg13_hv_nmos
        MN switch {mid en vss sub} sg13_lv_nmos
    } {
        set count [expr {$role eq "pmos" ? [dict get $sizes fingers] : 1}]
        dict set devices ${prefix}$name [list $nodes $model \
            [list w [dict get $sizes ${role}_w]e-6 l [dict get $sizes ${role}_l]e-6 ng $count m 1]]
    }
    dict set devices [expr {$lvs ? "RRP" : "XRP"}] [list {vbias gate sub} rhigh \
        [list w [dict get $sizes pullup_w]e-6 l [dict get $sizes pullup_l]e-6 b 0 m 1]]

    # Tie the substrate under the NMOS and the rhigh through the ring's ptap1
    lassign [ring_box $switch] x1 y1 x2 y2
    lassign [meltap::guard_ring::tap_device [expr {$x2 - $x1}] [expr {$y2 - $y1}] $ring $lvs] tap tap_sizes
    dict set devices {*}$tap
    dict create ports {vbias bias en vcc vss} inner {gate mid sub} devices $devices sizes [dict merge $sizes $tap_sizes]
}

# Give the DC bench's title, circuit and measures: the on-resistance with en high at 2 mA, the
# current from vbias with en low and bias at 0 V, and the pull-up's current with en high
proc meltap::enable_switch::bench {points} {
    set lines [list \
        "* The tiles' corners set no vbias, and the locked corners scale vcc and vbias alike by 0.95," \
        "* 1 and 1.05, so vbias is 2.75 times vdd: 3.3, 3.135 and 3.465 V."]
    set control {}
    set index 0
    dict for {point switch} $points {
        incr index
        check $switch

        # Draw 2 mA from bias with en on vcc, the pull-down's current returning through its own vss
        lappend lines \
            "Vvbias_on$index vbias_on$index 0 {2.75*vdd}" \
            "Xon$index vbias_on$index bias_on$index vcc vcc vss_on$index $point" \
            "Ion$index bias_on$index 0 2m" \
            "Vvss_on$index vss_on$index 0 0"

        # Hold bias and en at 0 V, so the PMOS sees the whole of vbias across it
        lappend lines \
            "Vvbias_off$index vbias_off$index 0 {2.75*vdd}" \
            "Xoff$index vbias_off$index 0 0 vcc 0 $point"

        lappend control \
            "let on_resistance_ohm = (v(vbias_on$index) - v(bias_on$index)) / 2m" \
            "print on_resistance_ohm" \
            "let off_current_na = -1e9 * i(vvbias_off$index)" \
            "print off_current_na" \
            "let pullup_current_ua = 1e6 * i(vvss_on$index)" \
            "print pullup_current_ua"
    }
    list "Enable switches at DC" $lines $control
}

package provide meltap::enable_switch 0.1
