# Guard ring tile: dict check and ring geometry

source [file join [file dirname [info script]] keys.tcl]

namespace eval meltap::guard_ring {
    variable required {width height ring}
    variable optional {well}

    # Kit rules behind the ring, in um: one contact with its Activ enclosure (Cnt.a, Cnt.c),
    # the gap that keeps the side strips' contacts clear of the corner strips' (Cnt.b), the
    # least hole in pSD (pSD.l, 0.25 um2) inside its 0.03 um enclosure of Activ (pSD.c1), and
    # the n-well ring's enclosure of its tie and its space to the p+ ring
    variable contact 0.16
    variable enclosure 0.07
    variable corner_gap 0.15
    variable implant_hole 0.25
    variable implant_enclosure 0.03
    variable well_enclosure 0.31
    variable well_space 0.62
    variable largest 1000.0
    variable grid 0.005

    # The kit's LVS extracts a ptap1 where its substrate marker, which Magic writes for ptap,
    # covers p+ Activ and meets a "sub!" text on TEXT; the tap's resistance is 980 ohm um2 over
    # its area in parallel with 980 ohm um over its perimeter, as in the kit's ptap1 symbol
    variable label_cell substrate_label
    variable label_text sub!
    variable tap_area_ohms 980.0
    variable tap_edge_ohms 980.0
}

# Refuse a dict that the tile cannot draw
proc meltap::guard_ring::check {ring} {
    variable required
    variable optional
    variable contact
    variable enclosure
    variable corner_gap
    variable largest
    variable grid
    variable implant_hole
    variable implant_enclosure
    meltap::keys::check guard_ring "guard ring" $ring $required $optional

    set least_ring [expr {$contact + 2 * $enclosure}]
    set least_side [expr {max($contact + 2 * $corner_gap, sqrt($implant_hole) + 2 * $implant_enclosure)}]
    if {[dict get $ring ring] < $least_ring - 1e-9} {
        error "guard_ring: key 'ring' is [dict get $ring ring] um, narrower than the [format %g $least_ring] um that holds a contact in its Activ"
    }
    foreach key {width height} {
        set value [dict get $ring $key]
        if {$value < $least_side - 1e-9} {
            error "guard_ring: key '$key' is $value um, too small for the ring's own contacts and the hole in its pSD ([format %g $least_side] um at least)"
        }
        if {$value > $largest} {
            error "guard_ring: key '$key' is $value um, above the $largest um of the tile"
        }
    }
    foreach key {width height ring} {
        meltap::keys::on_grid guard_ring $key [dict get $ring $key] $grid
    }
    if {[dict exists $ring well] && [dict get $ring well] ni {0 1}} {
        error "guard_ring: key 'well' is [dict get $ring well]; give 1 for an n-well ring outside, 0 for none"
    }
    return $ring
}

# Tell whether a ring has its n-well ring
proc meltap::guard_ring::well {ring} {
    expr {[dict exists $ring well] && [dict get $ring well] == 1}
}

# Give the outer edge of the whole ring beyond the inner box, in um
proc meltap::guard_ring::reach {ring} {
    variable well_enclosure
    variable well_space
    set reach [dict get $ring ring]
    if {[well $ring]} {
        set reach [expr {$reach + $well_space + 2 * $well_enclosure + [dict get $ring ring]}]
    }
    return $reach
}

# List the cells that a ring places: no PCell, only the text cell that names its tap
proc meltap::guard_ring::devices {ring} {
    variable label_cell
    variable label_text
    dict create label [list $label_cell label [list text $label_text]]
}

# Give the area in um2 and perimeter in um of the p+ diffusion round a box
proc meltap::guard_ring::tap {width height ring} {
    set outer_width [expr {$width + 2.0 * $ring}]
    set outer_height [expr {$height + 2.0 * $ring}]
    dict create \
        area [format %.10g [expr {$outer_width * $outer_height - $width * $height}]] \
        perimeter [format %.10g [expr {2.0 * ($outer_width + $outer_height + $width + $height)}]]
}

# Give the kit's ptap1 resistance in ohm of a tap of given area in um2 and perimeter in um
proc meltap::guard_ring::tap_ohms {area perimeter} {
    variable tap_area_ohms
    variable tap_edge_ohms
    expr {1.0 / ($area / $tap_area_ohms + $perimeter / $tap_edge_ohms)}
}

# Give the ptap1 of a ring round a box, from vss to the substrate, with the schematic's sizes
proc meltap::guard_ring::tap_device {width height ring lvs} {
    set tap [tap $width $height $ring]
    set area [dict get $tap area]
    set perimeter [dict get $tap perimeter]
    set ohms [format %.10g [tap_ohms $area $perimeter]]
    if {$lvs} {
        set device [list RRT [list {vss sub} ptap1 [list A ${area}e-12 P ${perimeter}e-6]]]
    } else {
        set device [list XRT [list {vss sub} ptap1 [list R $ohms]]]
    }
    list $device [dict create tap_area $area tap_perimeter $perimeter tap_ohms $ohms]
}

# Give the ports, the netlist's devices and the schematic's sizes
proc meltap::guard_ring::netlist {ring lvs} {
    set ports {vss}
    if {[well $ring]} {
        lappend ports vcc
    }
    lassign [tap_device [dict get $ring width] [dict get $ring height] [dict get $ring ring] $lvs] device sizes
    dict set sizes well [well $ring]
    dict create ports $ports devices [dict create {*}$device] sizes $sizes
}

package provide meltap::guard_ring 0.1
