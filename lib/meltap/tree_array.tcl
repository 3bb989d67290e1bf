# Tree-fed array tile: dict check, placement and netlist

source [file join [file dirname [info script]] keys.tcl]
source [file join [file dirname [info script]] unit_hbt.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval meltap::tree_array {
    variable required {units emitters ballast bypass stopper}
    variable optional {ratio vcc vbias}
    variable most_units 256

    # Space between neighbouring unit boxes, clearance of the ring round them and the ring's width, in um
    variable space 2.0
    variable clearance 2.0
    variable ring 1.0

    # Base feed of the DC bench, which an operating point of one unit of the swept set puts at
    # 130 uA at typical, near the sizing's 128 uA a unit
    variable base_feed 1.05
}

# Refuse a dict that the tile cannot draw
proc meltap::tree_array::check {array} {
    variable required
    variable optional
    variable most_units
    meltap::keys::check tree_array "tree array" $array $required $optional

    set units [dict get $array units]
    if {![string is integer -strict $units] || $units < 2 || $units > $most_units || ($units & ($units - 1))} {
        error "tree_array: key 'units' is $units; give a power of two from 2 to $most_units, so that every branch of the tree splits in two"
    }
    meltap::unit_hbt::check_within tree_array $array
    return $array
}

# Give the columns and rows, with no more rows than columns
proc meltap::tree_array::shape {array} {
    set units [dict get $array units]
    set power [expr {round(log($units) / log(2))}]
    list [expr {1 << (($power + 1) / 2)}] [expr {1 << ($power / 2)}]
}

# Give the pitch in x and y, from the unit's box and the space between boxes
proc meltap::tree_array::pitch {array} {
    variable space
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $array]] x1 y1 x2 y2
    list [expr {$x2 - $x1 + $space}] [expr {$y2 - $y1 + $space}]
}

# Give the origin of each unit, row by row from the lower left, with the units' boxes from the origin
proc meltap::tree_array::origins {array} {
    lassign [shape $array] columns rows
    lassign [pitch $array] pitch_x pitch_y
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $array]] x1 y1
    set origins {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend origins [list [expr {$column * $pitch_x - $x1}] [expr {$row * $pitch_y - $y1}]]
        }
    }
    return $origins
}

# Give the inner box of the guard ring round the units
proc meltap::tree_array::ring_box {array} {
    variable space
    variable clearance
    lassign [shape $array] columns rows
    lassign [pitch $array] pitch_x pitch_y
    list [expr {-$clearance}] [expr {-$clearance}] \
        [expr {$columns * $pitch_x - $space + $clearance}] [expr {$rows * $pitch_y - $space + $clearance}]
}

# Give the branches of a balanced tree over the units, each as the two points it joins and the units
# below each end, the root first. A group splits across its longer side, x first.
proc meltap::tree_array::branches {points columns rows} {
    set branches {}
    set groups [list [list 0 0 $columns $rows]]
    while {[llength $groups]} {
        set groups [lassign $groups group]
        lassign $group column row width height
        if {$width * $height == 1} {
            continue
        }
        if {$width >= $height} {
            set halves [list [list $column $row [expr {$width / 2}] $height] [list [expr {$column + $width / 2}] $row [expr {$width / 2}] $height]]
        } else {
            set halves [list [list $column $row $width [expr {$height / 2}]] [list $column [expr {$row + $height / 2}] $width [expr {$height / 2}]]]
        }
        set ends [lmap half $halves {centre $points $columns {*}$half}]
        lappend branches [list {*}$ends [expr {[lindex $halves 0 2] * [lindex $halves 0 3]}]]
        lappend groups {*}$halves
    }
    return $branches
}

# Give the mean point of a group of units
proc meltap::tree_array::centre {points columns column row width height} {
    set sum_x 0.0
    set sum_y 0.0
    for {set j $row} {$j < $row + $height} {incr j} {
        for {set i $column} {$i < $column + $width} {incr i} {
            lassign [lindex $points [expr {$j * $columns + $i}]] x y
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
        }
    }
    set count [expr {$width * $height}]
    list [expr {$sum_x / $count}] [expr {$sum_y / $count}]
}

# List the kit PCells of an array by role: the unit's and the ring's text cell
proc meltap::tree_array::devices {array} {
    dict merge [meltap::unit_hbt::devices [meltap::unit_hbt::unit_of $array]] [meltap::guard_ring::devices {}]
}

# Give the ports, the netlist's devices and the schematic's sizes
proc meltap::tree_array::netlist {array lvs} {
    variable ring
    set unit [meltap::unit_hbt::unit_of $array]
    set units [dict get $array units]
    set sizes [dict merge [meltap::unit_hbt::geometry $unit] [dict create units $units]]

    # Hang every unit on the array's nets, each on the substrate of the ring
    set devices [dict create]
    for {set index 0} {$index < $units} {incr index} {
        dict set devices XU$units\[$index\] [list {c b e vss sub} unit_hbt {}]
    }
    lassign [ring_box $array] x1 y1 x2 y2
    lassign [meltap::guard_ring::tap_device [expr {$x2 - $x1}] [expr {$y2 - $y1}] $ring $lvs] tap tap_sizes
    dict set devices {*}$tap
    dict create ports {c b e vss} devices $devices sizes [dict merge $sizes $tap_sizes]
}

# Give the DC bench's title, circuit and control lines: every point at one base-feed voltage,
# collectors on vdd and emitters on vss, with each device's currents written for scripts/unit_spread.tcl
proc meltap::tree_array::bench {points} {
    variable base_feed
    set lines [list ".options savecurrents" "Vbase base 0 $base_feed"]
    set index 0
    dict for {point array} $points {
        incr index
        check $array
        lappend lines "Xarray$index vcc base 0 0 $point"
    }

    # Loosen abstol to 1 pA, since the op of the extracted 16 and 64 units fails every stepping at 1 fA
    list "Tree-fed arrays at DC, one base-feed voltage" $lines [list "set filetype=ascii" "write tree_array_dc.raw"] \
        "reltol=1e-6 vntol=1e-9 abstol=1e-12"
}

package provide meltap::tree_array 0.1
