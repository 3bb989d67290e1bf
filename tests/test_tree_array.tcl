# Tree-fed array dict refusals, placement and tree

source $root/lib/meltap/points.tcl
source $root/lib/meltap/tree_array.tcl

set array {units 16 emitters 1 ballast 1954.4 bypass 0.613e-12 stopper 500}

# Accept the swept set
dict for {point values} $meltap::points::tree_array {
    test "accepts $point" [list meltap::tree_array::check $values] ok
}

# Refuse a count that is not a power of two from 2 to 256
foreach {units expect} {1 error 2 ok 3 error 6 error 8 ok 256 ok 512 error 4.5 error} {
    test "array [expr {$expect eq {ok} ? {accepts} : {refuses}}] $units units" \
        [list meltap::tree_array::check [dict replace $array units $units]] $expect "*'units' is $units*power of two*"
}

# Refuse a missing key, an unknown one and a unit that the unit tile refuses, naming the array
test "array refuses a dict without units" {meltap::tree_array::check [dict remove $array units]} error "*'units' is missing*"
test "array refuses an unknown key" {meltap::tree_array::check [dict replace $array pitch 30]} error "*'pitch' is not a key of the tree array*"
test "array refuses 11 emitters" {meltap::tree_array::check [dict replace $array emitters 11]} error "tree_array: key 'emitters' is 11*"

# Lay out 2^k units in no more rows than columns
foreach {units shape} {2 {2 1} 4 {2 2} 8 {4 2} 16 {4 4} 64 {8 8}} {
    test "array of $units units is $shape" [list string equal [meltap::tree_array::shape [dict replace $array units $units]] $shape] ok
}

# Hold every unit at the same length of each tree from the root, counted branch by branch
proc leaf_lengths {units {tree e}} {
    global array
    set values [dict replace $array units $units]
    lassign [meltap::tree_array::shape $values] columns rows
    lassign [dict get [meltap::tree_array::leaves $values] points $tree] lx ly
    set points [lmap origin [meltap::tree_array::origins $values] {meltap::tree_array::placed $origin $lx $ly}]
    set branches [meltap::tree_array::branches $points $columns $rows [dict get $meltap::tree_array::first_split $tree]]
    if {[llength $branches] != $units - 1} {
        error "[llength $branches] branches for $units units"
    }
    set lengths {}
    foreach point $points {
        lappend lengths [tree_length $branches $point]
    }
    if {[tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths] > 1e-9} {
        error "lengths from [tcl::mathfunc::min {*}$lengths] to [tcl::mathfunc::max {*}$lengths] um"
    }
    return [lindex $lengths 0]
}

# Walk from a leaf to the root, a branch at a time, summing the half branches
proc tree_length {branches point} {
    set length 0.0
    set here $point
    foreach branch [lreverse $branches] {
        lassign $branch from to
        foreach end [list $from $to] {
            if {abs([lindex $end 0] - [lindex $here 0]) < 1e-9 && abs([lindex $end 1] - [lindex $here 1]) < 1e-9} {
                set half [expr {(abs([lindex $from 0] - [lindex $to 0]) + abs([lindex $from 1] - [lindex $to 1])) / 2.0}]
                set length [expr {$length + $half}]
                set here [list [expr {([lindex $from 0] + [lindex $to 0]) / 2.0}] [expr {([lindex $from 1] + [lindex $to 1]) / 2.0}]]
                break
            }
        }
    }
    return $length
}
foreach units {2 4 8 16 64} {
    foreach tree {b e c} {
        test "array of $units units has every $tree leaf at one length" [list leaf_lengths $units $tree] ok
    }
}

# Compare the 4-unit emitter tree with a hand value. Column 0 is mirrored, so the two leaves
# of a row stand the gap plus twice the leaf's reach from the unit's left edge apart, and the
# two rows one unit height and one gap apart.
test "array of 4 units has an emitter tree of half each leaf spacing" {
    set values [dict replace $array units 4]
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $values]] x1 y1 x2 y2
    lassign [dict get [meltap::tree_array::leaves $values] points e] lx ly
    lassign [meltap::tree_array::gaps $values] column_gaps row_gaps
    set across [expr {[lindex $column_gaps 0] + 2.0 * ($lx - $x1)}]
    set up [expr {$y2 - $y1 + [lindex $row_gaps 0]}]
    near [leaf_lengths 4 e] [expr {($across + $up) / 2.0}] 1e-9
} ok

# Split the collector tree across the rows first, and the emitter return across the columns, so
# that their root branches cross
proc root_branch {units tree} {
    global array
    set values [dict replace $array units $units]
    lassign [meltap::tree_array::shape $values] columns rows
    lassign [dict get [meltap::tree_array::leaves $values] points $tree] lx ly
    set points [lmap origin [meltap::tree_array::origins $values] {meltap::tree_array::placed $origin $lx $ly}]
    lindex [meltap::tree_array::branches $points $columns $rows [dict get $meltap::tree_array::first_split $tree]] 0
}
foreach units {4 16 64} {
    test "array of $units units runs its collector root branch along the columns" {
        lassign [root_branch $units c] from to
        near [lindex $from 0] [lindex $to 0] 1e-9
    } ok
    test "array of $units units runs its emitter root branch along the rows" {
        lassign [root_branch $units e] from to
        near [lindex $from 1] [lindex $to 1] 1e-9
    } ok
}

# Widen the gap under the emitter return's branch by the plates' spacing on both sides
test "array of 4 units leaves 2.3 um beside its 3 um emitter branch" {
    set values [dict replace $array units 4]
    lassign [meltap::tree_array::gaps $values] column_gaps row_gaps
    near [lindex $column_gaps 0] 2.0 1e-9
    near [lindex $row_gaps 0] [expr {3.0 + 2.3}] 1e-9
} ok

# Mirror the even columns only
test "array of 16 units mirrors columns 0 and 2" {
    set orientations [lmap origin [lrange [meltap::tree_array::origins [dict replace $array units 16]] 0 3] {lindex $origin 2}]
    string equal $orientations {mirrored normal mirrored normal}
} ok

# Ring the units with the clearance on every side
test "array of 4 units has its ring 2 um clear of the units" {
    set values [dict replace $array units 4]
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $values]] fx1 fy1 fx2 fy2
    lassign [meltap::tree_array::gaps $values] column_gaps row_gaps
    lassign [meltap::tree_array::ring_box $values] x1 y1 x2 y2
    near $x1 -2.0 1e-9
    near [expr {$x2 - $x1}] [expr {2 * ($fx2 - $fx1) + [lindex $column_gaps 0] + 4.0}] 1e-9
    near [expr {$y2 - $y1}] [expr {2 * ($fy2 - $fy1) + [lindex $row_gaps 0] + 4.0}] 1e-9
} ok
