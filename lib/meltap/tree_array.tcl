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

    # Trees as name, layer, least and most width, width a unit served and width at a unit, in um.
    # The emitter return's width at a unit keeps the TopMetal1 spacing to the unit's own plate.
    variable trees {b metal3 0.6 10.0 0.3 0.6  e metal6 2.4 30.0 1.5 2.57  c metal7 2.0 2.0 0.0 2.0}

    # Side across which each tree splits a square group. The collector splits across the rows
    # first, so that its branches cross the emitter return's wide branches instead of running
    # over them.
    variable first_split {b x e x c y}

    # TopMetal1 spacing that a passing branch keeps to the bypass plates, which stand the unit's
    # plate margin inside its box
    variable plate_spacing 1.75

    # Side of the base feed's via boxes below the stopper, how far they reach into the stopper's
    # head, and how far right of the stopper its Metal3 line rises, clear of the collector's via box
    variable base_via 1.5
    variable base_overlap 0.2
    variable base_offset 2.7

    # Side of the Via3 box that lifts the base feed's root to Metal4. It carries the whole feed, so
    # its 144 cuts keep it to 0.06 ohm, 4 ohm of the 128 ohm budget at 64 units.
    variable root_via 6.0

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

# Give a tree's entry: layer, least and most width, width a unit served and width at a unit
proc meltap::tree_array::entry {tree} {
    variable trees
    foreach {name layer least most per_unit leaf} $trees {
        if {$name eq $tree} {
            return [list $layer $least $most $per_unit $leaf]
        }
    }
    error "tree_array: no tree $tree"
}

# Give the width of a branch of one tree above a number of units
proc meltap::tree_array::width {tree units} {
    lassign [entry $tree] layer least most per_unit leaf
    if {$units == 1} {
        return $leaf
    }
    expr {min($most, max($least, $per_unit * $units))}
}

# Give the layer of a tree
proc meltap::tree_array::layer {tree} {
    lindex [entry $tree] 0
}

# Give the space after each column and each row but the last. A boundary that carries a branch of
# the emitter return gets the branch's width and the TopMetal1 spacing to the bypass plates on
# both sides, since the plates are the emitter net but must not join a branch that passes by.
proc meltap::tree_array::gaps {array} {
    variable space
    variable plate_spacing
    variable first_split
    lassign [shape $array] columns rows
    set column_need [lrepeat [expr {$columns - 1}] 0.0]
    set row_need [lrepeat [expr {max($rows - 1, 0)}] 0.0]
    set groups [list [list 0 0 $columns $rows]]
    while {[llength $groups]} {
        set groups [lassign $groups group]
        lassign $group column row group_width group_height
        if {$group_width * $group_height == 1} {
            continue
        }
        # Put the branch between halves side by side on the group's middle row boundary, and the
        # one between halves one above the other on its middle column boundary
        set halves [halves $group [dict get $first_split e]]
        set branch [width e [expr {$group_width * $group_height / 2}]]
        if {[lindex $halves 1 0] != $column} {
            if {$group_height >= 2} {
                set index [expr {$row + $group_height / 2 - 1}]
                lset row_need $index [expr {max([lindex $row_need $index], $branch)}]
            }
        } elseif {$group_width >= 2} {
            set index [expr {$column + $group_width / 2 - 1}]
            lset column_need $index [expr {max([lindex $column_need $index], $branch)}]
        }
        lappend groups {*}$halves
    }
    set margin [expr {2.0 * ($plate_spacing - $meltap::unit_hbt::plate_margin)}]
    foreach name {column_need row_need} {
        set $name [lmap need [set $name] {expr {$need > 0 ? max($space, ceil(($need + $margin) * 100.0) / 100.0) : $space}}]
    }
    list $column_need $row_need
}

# Give the left and lower edge of each column's and row's unit boxes
proc meltap::tree_array::edges {array} {
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $array]] x1 y1 x2 y2
    lassign [gaps $array] column_gaps row_gaps
    set columns [list 0.0]
    foreach gap $column_gaps {
        lappend columns [expr {[lindex $columns end] + $x2 - $x1 + $gap}]
    }
    set rows [list 0.0]
    foreach gap $row_gaps {
        lappend rows [expr {[lindex $rows end] + $y2 - $y1 + $gap}]
    }
    list $columns $rows
}

# Give the origin and orientation of each unit, row by row from the lower left. Even columns are
# mirrored, so that each pair of columns faces with its transistors and the pairs meet at their
# bypass plates.
proc meltap::tree_array::origins {array} {
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $array]] x1 y1 x2 y2
    lassign [edges $array] columns rows
    set origins {}
    foreach bottom $rows {
        set column 0
        foreach left $columns {
            if {$column % 2 == 0} {
                lappend origins [list [expr {$left + $x2}] [expr {$bottom - $y1}] mirrored]
            } else {
                lappend origins [list [expr {$left - $x1}] [expr {$bottom - $y1}] normal]
            }
            incr column
        }
    }
    return $origins
}

# Move a point of the unit to its place in the array
proc meltap::tree_array::placed {origin x y} {
    lassign $origin ox oy orientation
    if {$orientation eq "mirrored"} {
        return [list [expr {$ox - $x}] [expr {$oy + $y}]]
    }
    list [expr {$ox + $x}] [expr {$oy + $y}]
}

# Give the inner box of the guard ring round the units
proc meltap::tree_array::ring_box {array} {
    variable clearance
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $array]] x1 y1 x2 y2
    lassign [edges $array] columns rows
    list [expr {-$clearance}] [expr {-$clearance}] \
        [expr {[lindex $columns end] + $x2 - $x1 + $clearance}] [expr {[lindex $rows end] + $y2 - $y1 + $clearance}]
}

# Give each tree's leaf point and the shapes that bring the unit's port up to it, in unit
# coordinates. The base feed climbs from its stopper to Metal3 and runs to the unit's middle
# height, and the emitter return starts on the unit's TopMetal1 tab there, so that both trees run
# along the gaps between rows. The collector climbs to TopMetal2 above its port.
proc meltap::tree_array::leaves {array} {
    variable base_via
    variable base_overlap
    variable base_offset
    variable plate_spacing
    set unit [meltap::unit_hbt::unit_of $array]
    set sizes [meltap::unit_hbt::geometry $unit]
    set places [meltap::unit_hbt::places $unit]
    lassign [meltap::unit_hbt::footprint $unit] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    if {abs($middle) > 0.005 || [dict get $sizes bypass_side] == 0} {
        error "tree_array: the unit's box runs from $y1 to $y2 um, not centred on its bypass, so its emitter return cannot meet the gaps between rows"
    }
    set head $meltap::unit_hbt::rppd_head
    set half [expr {$base_via / 2.0}]

    # Take the base down from its stopper, up to Metal3 and over to its line. The via box reaches
    # into the stopper's head rather than abutting it, so that the join holds a grid step's move.
    set stopper_x [dict get $places stopper_x]
    set stopper_y [dict get $places stopper_y]
    set bx [expr {$stopper_x + [dict get $sizes stopper_w] / 2.0}]
    set by [expr {$stopper_y - $head - $half + $base_overlap}]
    set line [expr {$bx + $base_offset}]
    set shapes(b) [list \
        [list via1 [expr {$bx - $half}] [expr {$by - $half}] [expr {$bx + $half}] [expr {$by + $half}]] \
        [list via2 [expr {$bx - $half}] [expr {$by - $half}] [expr {$bx + $half}] [expr {$by + $half}]] \
        [list metal3 [expr {$bx - 0.3}] $by [expr {$bx + 0.3}] 0.3] \
        [list metal3 [expr {$bx - 0.3}] -0.3 [expr {$line + 0.3}] 0.3]]

    # Start the emitter return on the unit's TopMetal1 tab
    set tab_x1 [expr {[dict get $places tree_via_x] - $meltap::unit_hbt::tree_via / 2.0 - 0.32}]
    set tab_x2 [expr {[dict get $places cap_x] - $plate_spacing}]
    set shapes(e) {}

    # Climb from the collector port to TopMetal2 in one via box, wide enough for two TopVia2 cuts
    set span [dict get $places span]
    set top [dict get $places top]
    set cx [expr {$span / 2.0}]
    set cy1 [expr {$top - 0.5}]
    set cy2 [expr {$cy1 + 2.0}]
    set shapes(c) [lmap layer {via1 via2 via3 via4 via5 via6} {list $layer [expr {$cx - 1.93}] $cy1 [expr {$cx + 1.93}] $cy2}]
    lappend shapes(c) [list metal6 [expr {$cx - 2.25}] [expr {$cy1 - 0.32}] [expr {$cx + 2.25}] [expr {$cy2 + 0.32}]]

    dict create \
        points [dict create b [list $line 0.0] e [list [expr {($tab_x1 + $tab_x2) / 2.0}] 0.0] c [list $cx [expr {($cy1 + $cy2) / 2.0}]]] \
        shapes [array get shapes]
}

# Split a group of units, given as its first column and row, width and height, across its longer
# side into two halves, across the given side first where the group is square
proc meltap::tree_array::halves {group {first x}} {
    lassign $group column row width height
    if {$width > $height || ($width == $height && $first eq "x")} {
        set half [expr {$width / 2}]
        return [list [list $column $row $half $height] [list [expr {$column + $half}] $row $half $height]]
    }
    set half [expr {$height / 2}]
    list [list $column $row $width $half] [list $column [expr {$row + $half}] $width $half]
}

# Give the branches of a balanced tree over the units, each as the two points it joins and the units
# below each end, the root first. A group splits across its longer side, the given side first.
proc meltap::tree_array::branches {points columns rows {first x}} {
    set branches {}
    set groups [list [list 0 0 $columns $rows]]
    while {[llength $groups]} {
        set groups [lassign $groups group]
        lassign $group column row width height
        if {$width * $height == 1} {
            continue
        }
        set halves [halves $group $first]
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
