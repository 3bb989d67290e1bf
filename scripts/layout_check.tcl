# Layout check of a built GDS in Magic: common centroid, tree balance, guard rings and the nets of metal alone

namespace eval layout_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Load the shared geometry and the four parts of the check
source $layout_check::root/lib/meltap/check/geometry.tcl
source $layout_check::root/lib/meltap/check/centroids.tcl
source $layout_check::root/lib/meltap/check/trees.tcl
source $layout_check::root/lib/meltap/check/rings.tcl
source $layout_check::root/lib/meltap/check/nets.tcl

# Run the check and give the verdict
proc layout_check::run {} {
    variable root
    variable cell
    variable scale
    variable matched
    variable balanced
    if {![info exists ::env(MELTAP_LAYOUT)] || $cell eq ""} {
        error "give the GDS in MELTAP_LAYOUT and its top cell in MELTAP_CELL"
    }
    set layout [file normalize $::env(MELTAP_LAYOUT)]
    if {[info exists ::env(MELTAP_SCRATCH)]} {
        set scratch [file normalize $::env(MELTAP_SCRATCH)]
    } else {
        set scratch [file join $root build layout_check $cell]
    }

    # Read the layout
    check_stream $layout
    say "reading $layout"
    ::magic::gds read $layout
    if {[::magic::cellname list exists $cell] eq "0"} {
        error "no cell $cell in $layout"
    }
    ::magic::load $cell

    # Measure the internal units per um
    ::magic::units internal
    ::magic::box values 0um 0um 1um 1um
    set scale [lindex [::magic::box values] 2]

    # Walk the hierarchy
    set instances [instances]
    say "[llength $instances] instances below $cell"

    # Flatten a copy and read its shapes back
    set flat ${cell}_layout_check_flat
    if {[::magic::cellname list exists $flat] ne "0"} {
        error "the layout already holds a cell $flat"
    }
    file mkdir $scratch
    ::magic::flatten $flat
    ::magic::load $flat
    ::magic::save [file join $scratch $flat]
    set shapes [read_mag [file join $scratch $flat.mag]]

    # Compare a layout of metal alone with its schematic's ports, since it has no device to ring or match
    if {[wire_only $instances $shapes]} {
        if {![info exists ::env(MELTAP_SCHEMATIC)]} {
            error "$cell holds metal alone; give its schematic netlist in MELTAP_SCHEMATIC"
        }
        set ports [schematic_ports [file normalize $::env(MELTAP_SCHEMATIC)]]
        set problems [check_nets $shapes $ports]
        foreach problem $problems {
            say "problem: $problem"
        }
        if {[llength $problems]} {
            error [join $problems "; "]
        }
        variable nets
        say "PASS, metal alone, $nets nets that carry the schematic's ports [join $ports {, }] one each"
        return
    }

    # Find the devices that must be ringed
    set devices [devices $instances $shapes]
    if {[llength $devices]} {
        say "[llength $devices] devices to ring: [join [lmap device $devices {lindex $device 0}] {, }]"
    }

    # Check the centroids, the trees and then the rings
    set problems [check_centroids $instances $shapes]
    lappend problems {*}[check_trees $instances $shapes]
    lappend problems {*}[check_rings $devices $shapes]
    if {![llength $devices]} {
        lappend problems "no device: $cell holds no npn13G2 and no A, B or dummy instance to ring"
    }
    if {[llength $problems] > 1} {
        foreach problem $problems {
            say "problem: $problem"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    say "PASS, [llength $devices] devices ringed, $matched [expr {$matched == 1 ? "group" : "groups"}] of A and B in common centroid between dummies, $balanced [expr {$balanced == 1 ? "tree array" : "tree arrays"}] balanced"
}

if {[catch {layout_check::run} message]} {
    layout_check::say "FAIL, $message"
    exit 1
}
quit -noprompt
