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

# List the kit PCells of a ring, which draws every shape itself
proc meltap::guard_ring::devices {ring} {
    dict create
}

# Give the ports, the netlist's devices and the schematic's sizes
proc meltap::guard_ring::netlist {ring lvs} {
    set ports {vss}
    if {[well $ring]} {
        lappend ports vcc
    }
    dict create ports $ports devices [dict create] sizes [dict create well [well $ring]]
}

package provide meltap::guard_ring 0.1
