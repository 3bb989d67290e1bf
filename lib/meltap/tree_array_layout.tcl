# Tree-fed array tile layout

# Each tree runs on a metal of its own: the base feed on Metal3, the emitter return on Metal4 and
# the collector on TopMetal2. A branch is as wide as the units below it need, within the limits given.
namespace eval meltap::tree_array {
    namespace import -force ::meltap::magic::*
    variable trees {b metal3 0.6 0.6 0.6  e metal4 1.0 3.0 0.1  c metal7 2.0 4.0 0.1}

    # Offsets of the leaves from their ports: the collector's stack stands left of its port and
    # the emitter's below its port, clear of the unit's own bypass stack
    variable collector_offset 1.2
    variable emitter_drop 2.0
}

# Give the width of a branch of one tree above a number of units
proc meltap::tree_array::width {tree units} {
    variable trees
    foreach {name layer least most per_unit} $trees {
        if {$name eq $tree} {
            return [expr {min($most, max($least, $per_unit * $units))}]
        }
    }
    error "tree_array: no tree $tree"
}

# Give the layer of a tree
proc meltap::tree_array::layer {tree} {
    variable trees
    foreach {name layer least most per_unit} $trees {
        if {$name eq $tree} {
            return $layer
        }
    }
    error "tree_array: no tree $tree"
}

# Give the leaf points of the three trees and the shapes that bring each port up to its tree, in unit coordinates
proc meltap::tree_array::leaves {ports} {
    variable collector_offset
    variable emitter_drop
    lassign [lrange [dict get $ports b] 1 end] x1 y1 x2 y2
    set b [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set shapes(b) [list [list via1 {*}[square {*}$b 0.3]] [list metal2 {*}[square {*}$b 0.4]] [list via2 {*}[square {*}$b 0.3]]]

    # Drop the emitter below its port on metal1, then stack it to Metal4
    lassign [lrange [dict get $ports e] 1 end] x1 y1 x2 y2
    set e [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0 - $emitter_drop}]]
    set shapes(e) [list [list metal1 $x1 [expr {[lindex $e 1] - 0.25}] $x2 $y2]]
    foreach {layer size} {via1 0.3 metal2 0.4 via2 0.3 metal3 0.4 via3 0.3} {
        lappend shapes(e) [list $layer {*}[square {*}$e $size]]
    }

    # Lead the collector left of its port on metal1, stack it to Metal5, and go on through
    # TopVia1 and TopVia2, each set beside the one below
    lassign [lrange [dict get $ports c] 1 end] x1 y1 x2 y2
    set x [expr {$x1 - $collector_offset}]
    set y [expr {($y1 + $y2) / 2.0}]
    set shapes(c) [list [list metal1 [expr {$x - 0.3}] $y1 $x1 $y2]]
    foreach {layer size} {via1 0.3 metal2 0.4 via2 0.3 metal3 0.4 via3 0.3 metal4 0.4 via4 0.3} {
        lappend shapes(c) [list $layer {*}[square $x $y $size]]
    }
    set top_via1 [expr {$y + 1.2}]
    set top_via2 [expr {$top_via1 + 1.76}]
    lappend shapes(c) \
        [list metal5 [expr {$x - 0.31}] [expr {$y - 0.2}] [expr {$x + 0.31}] [expr {$top_via1 + 0.31}]] \
        [list via5 {*}[square $x $top_via1 0.62]] \
        [list metal6 [expr {$x - 0.95}] [expr {$top_via1 - 0.82}] [expr {$x + 0.95}] [expr {$top_via2 + 0.95}]] \
        [list via6 {*}[square $x $top_via2 1.9]] \
        [list metal7 {*}[square $x $top_via2 2.0]]
    set c [list $x $top_via2]
    dict create points [dict create b $b e $e c $c] shapes [array get shapes]
}

# Give the rectangles of one tree, from the branches between its leaves
proc meltap::tree_array::tree_shapes {tree points columns rows} {
    set layer [layer $tree]
    set leaf_half [expr {[width $tree 1] / 2.0}]
    set branches [branches $points $columns $rows]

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
            lappend shapes [list $layer [expr {min($x1, $x2) - [lindex $reach 0]}] [expr {$y1 - $half}] [expr {max($x1, $x2) + [lindex $reach 1]}] [expr {$y1 + $half}]]
        } else {
            lappend shapes [list $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - [lindex $reach 0]}] [expr {$x1 + $half}] [expr {max($y1, $y2) + [lindex $reach 1]}]]
        }
    }
    return $shapes
}

# Draw one array into the current cell, the units' boxes from the origin
proc meltap::tree_array::draw {array} {
    variable ring

    check $array
    set unit [meltap::unit_hbt::unit_of $array]
    lassign [shape $array] columns rows
    set origins [origins $array]
    set parent [::magic::cellname list self]

    # Draw the unit once in a cell of its own
    set unit_cell ${parent}_unit
    set drawn [meltap::unit_hbt::draw_cell $unit_cell $unit tree_array]

    # Find the leaves and hold them clear of the unit's own metal
    set leaves [leaves [dict get $drawn ports]]
    set unit_shapes [lmap shape [dict get $drawn shapes] {list unit {*}$shape}]
    dict for {tree shapes} [dict get $leaves shapes] {
        clear tree_array [lmap shape $shapes {list $tree {*}$shape}] $unit_shapes
    }

    # Place the units
    set index 0
    foreach origin $origins {
        incr index
        place $unit_cell {*}$origin array_unit$index
    }

    # Build each tree over the leaves and hold it clear of every unit and of the other trees
    set all {}
    foreach origin $origins {
        lassign $origin dx dy
        foreach shape [dict get $drawn shapes] {
            lappend all [list unit {*}[moved $shape $dx $dy]]
        }
        dict for {tree shapes} [dict get $leaves shapes] {
            foreach shape $shapes {
                lappend all [list $tree {*}[moved $shape $dx $dy]]
            }
        }
    }
    foreach tree {b e c} {
        lassign [dict get $leaves points $tree] lx ly
        set points [lmap origin $origins {list [expr {[lindex $origin 0] + $lx}] [expr {[lindex $origin 1] + $ly}]}]
        set branches($tree) [lmap shape [tree_shapes $tree $points $columns $rows] {list $tree {*}$shape}]
        set root($tree) [centre $points $columns 0 0 $columns $rows]
        clear tree_array $branches($tree) $all
        lappend all {*}$branches($tree)
    }

    # Draw the leaves of every unit
    foreach origin $origins {
        lassign $origin dx dy
        dict for {tree shapes} [dict get $leaves shapes] {
            foreach shape $shapes {
                rect {*}[moved $shape $dx $dy]
            }
        }
    }

    # Draw the trees, each labelled at its root
    foreach tree {b e c} {
        foreach shape $branches($tree) {
            rect {*}[lrange $shape 1 end]
        }
        set half [expr {[width $tree 1] / 2.0}]
        lassign $root($tree) x y
        port $tree [layer $tree] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    # Ring the array
    lassign [ring_box $array] x1 y1 x2 y2
    meltap::guard_ring::around $x1 $y1 $x2 $y2 $ring

    # Tie each column's unit taps to the ring on a Metal1 rail
    lassign [lrange [dict get $drawn ports vss] 1 end] vx1 vy1 vx2 vy2
    for {set column 0} {$column < $columns} {incr column} {
        set dx [lindex $origins $column 0]
        rect metal1 [expr {$vx1 + $dx}] $y1 [expr {$vx2 + $dx}] $y2
    }
}
