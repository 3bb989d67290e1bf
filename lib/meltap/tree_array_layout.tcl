# Tree-fed array tile layout

# The base feed runs on Metal3, the emitter return on TopMetal1 along the gaps between the bypass
# plates, and the collector on TopMetal2. A branch is as wide as the units below it need, within
# the limits that tree_array.tcl gives.
namespace eval meltap::tree_array {
    namespace import -force ::meltap::magic::*
}

# Give the rectangles of one tree, from the branches between its leaves, each with the units it serves
proc meltap::tree_array::tree_shapes {tree points columns rows} {
    variable first_split
    set layer [layer $tree]
    set branches [branches $points $columns $rows [dict get $first_split $tree]]

    # Find the width of the branch that meets each inner end
    foreach branch $branches {
        lassign $branch from to units
        set middle [list [expr {([lindex $from 0] + [lindex $to 0]) / 2.0}] [expr {([lindex $from 1] + [lindex $to 1]) / 2.0}]]
        set meets([join [lmap value $middle {format %.4f $value}] ,]) [width $tree $units]
    }
    set shapes {}
    foreach branch $branches {
        lassign $branch from to units
        set half [expr {[width $tree $units] / 2.0}]
        set reach {}
        foreach end [list $from $to] {
            set key [join [lmap value $end {format %.4f $value}] ,]
            lappend reach [expr {[info exists meets($key)] && $units > 1 ? $meets($key) / 2.0 : $half}]
        }
        lassign $from x1 y1
        lassign $to x2 y2
        if {abs($y1 - $y2) < 1e-9} {
            lappend shapes [list $units $layer [expr {min($x1, $x2) - [lindex $reach 0]}] [expr {$y1 - $half}] [expr {max($x1, $x2) + [lindex $reach 1]}] [expr {$y1 + $half}]]
        } else {
            lappend shapes [list $units $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - [lindex $reach 0]}] [expr {$x1 + $half}] [expr {max($y1, $y2) + [lindex $reach 1]}]]
        }
    }
    return $shapes
}

# Move a shape of the unit to its place in the array
proc meltap::tree_array::placed_shape {origin shape} {
    lassign $shape layer x1 y1 x2 y2
    lassign [placed $origin $x1 $y1] ax ay
    lassign [placed $origin $x2 $y2] bx by
    list $layer [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

# Draw one array into the current cell, the units' boxes from the origin
proc meltap::tree_array::draw {array} {
    variable ring
    variable root_via

    check $array
    set unit [meltap::unit_hbt::unit_of $array]
    lassign [shape $array] columns rows
    set origins [origins $array]
    set parent [::magic::cellname list self]
    set leaves [leaves $array]

    # Draw the unit once in a cell of its own
    set unit_cell [meltap::unit_hbt::cell_name $parent]
    set drawn [meltap::unit_hbt::draw_cell $unit_cell $unit tree_array]

    # Take the bypass plates as shapes too, since the unit draws them as a kit PCell: the top plate
    # on TopMetal1 is the emitter net but must not join a branch that passes by
    set places [meltap::unit_hbt::places $unit]
    set side [dict get [meltap::unit_hbt::geometry $unit] bypass_side]
    set cap_x [dict get $places cap_x]
    set margin $meltap::unit_hbt::plate_margin
    set plates [list \
        [list plate metal6 $cap_x [expr {-$side / 2.0}] [expr {$cap_x + $side}] [expr {$side / 2.0}]] \
        [list unit metal5 [expr {$cap_x - $margin}] [expr {-$side / 2.0 - $margin}] [expr {$cap_x + $side + $margin}] [expr {$side / 2.0 + $margin}]]]

    # Hold the leaves clear of the unit's own metal
    set unit_shapes [lmap shape [dict get $drawn shapes] {list unit {*}$shape}]
    dict for {tree shapes} [dict get $leaves shapes] {
        clear tree_array [lmap shape $shapes {list $tree {*}$shape}] [concat $unit_shapes $plates]
    }

    # Place the units
    set index 0
    foreach origin $origins {
        incr index
        place $unit_cell [lindex $origin 0] [lindex $origin 1] array_unit$index [lindex $origin 2]
    }

    # Gather every placed shape of the units and leaves, and the plates apart
    set all {}
    set placed_plates {}
    set leaf_shapes {}
    foreach origin $origins {
        foreach shape $unit_shapes {
            lappend all [list unit {*}[placed_shape $origin [lrange $shape 1 end]]]
        }
        foreach shape $plates {
            lappend placed_plates [list [lindex $shape 0] {*}[placed_shape $origin [lrange $shape 1 end]]]
        }
        dict for {tree shapes} [dict get $leaves shapes] {
            foreach shape $shapes {
                lappend leaf_shapes [list $tree {*}[placed_shape $origin $shape]]
            }
        }
    }
    lappend all {*}$placed_plates {*}$leaf_shapes

    # Build each tree over the leaves and hold it clear of the units and the other trees. The
    # emitter return's branch at a unit runs on that unit's own tab and joins its plate, so it
    # is held clear of the leaves only.
    set drawn_trees {}
    foreach tree {b e c} {
        lassign [dict get $leaves points $tree] lx ly
        set points [lmap origin $origins {placed $origin $lx $ly}]
        set branches($tree) {}
        foreach shape [tree_shapes $tree $points $columns $rows] {
            set shape [lassign $shape units]
            set tagged [list $tree {*}$shape]
            if {$tree eq "e" && $units == 1} {
                clear tree_array [list $tagged] [concat $leaf_shapes $drawn_trees]
            } else {
                clear tree_array [list $tagged] [concat $all $drawn_trees]
            }
            lappend branches($tree) $tagged
        }
        set root($tree) [centre $points $columns 0 0 $columns $rows]
        lappend drawn_trees {*}$branches($tree)
    }

    # Draw the leaves of every unit
    foreach shape $leaf_shapes {
        rect {*}[lrange $shape 1 end]
    }

    # Lift the base feed's root to Metal4 through one Via3 box, the box that cuts a half's base
    # feed when it is taken out. Its metals reach 0.1 um past it, for the endcap rule at its corners.
    lassign [square {*}$root(b) $root_via] cut_x1 cut_y1 cut_x2 cut_y2
    lassign [square {*}$root(b) [expr {$root_via + 0.2}]] rx1 ry1 rx2 ry2
    set lift [list [list b metal3 $rx1 $ry1 $rx2 $ry2] [list b metal4 $rx1 $ry1 $rx2 $ry2]]
    clear tree_array $lift [concat $all $drawn_trees]

    # Draw the trees, each labelled at its root
    foreach tree {b e c} {
        foreach shape $branches($tree) {
            rect {*}[lrange $shape 1 end]
        }
        if {$tree eq "b"} {
            rect metal3 $rx1 $ry1 $rx2 $ry2
            vias 3 4 $cut_x1 $cut_y1 $cut_x2 $cut_y2
            port b metal4 $rx1 $ry1 $rx2 $ry2
            continue
        }
        set half [expr {[width $tree 2] / 2.0}]
        lassign $root($tree) x y
        port $tree [layer $tree] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # Ring the array
    lassign [ring_box $array] x1 y1 x2 y2
    meltap::guard_ring::around $x1 $y1 $x2 $y2 $ring

    # Tie each column's unit taps to the ring on a Metal1 rail
    lassign [lrange [dict get $drawn ports vss] 1 end] vx1 vy1 vx2 vy2
    foreach origin [lrange $origins 0 [expr {$columns - 1}]] {
        lassign [placed_shape $origin [list metal1 $vx1 $vy1 $vx2 $vy2]] layer rx1 ry1 rx2 ry2
        rect metal1 $rx1 $y1 $rx2 $y2
    }
}
