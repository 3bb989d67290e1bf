# Layout check of a built GDS in Magic: common centroid, tree balance, guard rings and the nets of metal alone

namespace eval layout_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell [expr {[info exists ::env(MELTAP_CELL)] ? $::env(MELTAP_CELL) : ""}]

    # Magic type names as a saved .mag file spells them. ptap is p+ under the kit's substrate
    # marker, and the hv types are p+ under thick oxide.
    variable substrate_types {
        psubdiff psubdiffcont ptapdiff ptapdiffcont
        hvpsubdiff hvpsubdiffcont hvptapdiff hvptapdiffcont
    }
    variable substrate_contacts {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
    variable metal1_types {
        metal1 via1 polycont ndiffc pdiffc nsubdiffcont psubdiffcont ndiodecont pdiodecont
        schottkycont nemitterc ntapdiffcont ptapdiffcont varcontact hvndiffc hvpdiffc
        hvnsubdiffcont hvpsubdiffcont hvntapdiffcont hvptapdiffcont hvnemitterc
    }
    variable metal2_types {metal2 via1 via2}
    variable emitter_types {nemitter nemitterc gemitterc hvnemitter hvnemitterc}
    variable resistor_types {ppolyres npolyres xpolyres}
    variable tie_label vss
    variable grid_um 0.005

    # Conductor types of each metal as a saved .mag file spells them. A via lies on both metals
    # that it joins, and the contacts down to diffusion and poly lie on metal1 alone.
    variable conductors {
        metal1 {
            metal1 rmetal1 via1 polycont ndiffc pdiffc nsubdiffcont psubdiffcont ndiodecont pdiodecont
            schottkycont nemitterc gemitterc pbasec ntapdiffcont ptapdiffcont varcontact hvndiffc hvpdiffc
            hvnsubdiffcont hvpsubdiffcont hvntapdiffcont hvptapdiffcont hvnemitterc
        }
        metal2 {metal2 rmetal2 via1 via2}
        metal3 {metal3 rmetal3 via2 via3}
        metal4 {metal4 rmetal4 via3 via4}
        metal5 {metal5 rm5 via4 via5}
        metal6 {metal6 rm6 via5 via6 mimcapcontact}
        metal7 {metal7 rm7 via6}
    }
    variable trees {b e c}

    # Steps to the eight neighbours of a grid cell, diagonals included
    variable steps {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1}
}

# Magic's commands are called here as ::magic::NAME, since Magic refuses them as ::NAME
# and a bare NAME inside this namespace could hit a proc of the check.

# Print a progress line
proc layout_check::say {text} {
    variable cell
    puts "layout_check.tcl: $cell: $text"
    flush stdout
}

# Format internal units as um
proc layout_check::um {value} {
    variable scale
    format %.3f [expr {double($value) / $scale}]
}

# Format a point in um
proc layout_check::point {x y} {
    return "([um $x], [um $y]) um"
}

# Refuse a file that is not one whole GDS stream
proc layout_check::check_stream {layout} {
    if {![file exists $layout]} {
        error "no layout at $layout"
    }
    set channel [open $layout rb]
    set bytes [read $channel]
    close $channel

    # Skip the zero padding that some writers add after ENDLIB
    set bytes [string trimright $bytes \x00]
    if {[string range $bytes 0 3] ne "\x00\x06\x00\x02" || [string range $bytes end-2 end] ne "\x00\x04\x04"} {
        error "$layout is not a whole GDS stream (no HEADER at its start or no ENDLIB at its end)"
    }
}

# List every instance below a path with its cell and bounding box in top coordinates
proc layout_check::instances {{path ""}} {
    if {$path eq ""} {
        ::magic::select top cell
    } else {
        ::magic::select cell $path
    }
    set found {}
    foreach child [::magic::instance list children] {
        set child_path [expr {$path eq "" ? $child : "$path/$child"}]
        ::magic::select cell $child_path
        lappend found [list $child_path [::magic::instance list celldef] [::magic::select bbox]]
        lappend found {*}[instances $child_path]
    }
    return $found
}

# Read the rectangles and labels of a saved .mag file by type
proc layout_check::read_mag {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set rects [dict create]
    set triangles [dict create]
    set labels {}
    set type ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> type]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $type [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^tri (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend triangles $type [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (.*)$} $line -> layer x1 y1 x2 y2 text]
                  || [regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ \S+ (?:-?\d+ ){4}(.*)$} $line -> layer x1 y1 x2 y2 text]} {
            lappend labels [list $text $layer [list $x1 $y1 $x2 $y2]]
        }
    }
    dict create rects $rects triangles $triangles labels $labels
}

# Gather the rectangles of some types
proc layout_check::of_types {shapes types} {
    set found {}
    foreach type $types {
        if {[dict exists $shapes $type]} {
            lappend found {*}[dict get $shapes $type]
        }
    }
    return $found
}

# Merge rectangles that share a whole edge, until none is left to merge
proc layout_check::merge {rects} {
    set count -1
    while {[llength $rects] != $count} {
        set count [llength $rects]
        foreach {low high side_low side_high} {0 2 1 3  1 3 0 2} {
            set sorted [lsort -integer -index $side_high [lsort -integer -index $side_low [lsort -integer -index $low $rects]]]
            set merged {}
            set current ""
            foreach rect $sorted {
                if {$current ne ""
                    && [lindex $rect $side_low] == [lindex $current $side_low]
                    && [lindex $rect $side_high] == [lindex $current $side_high]
                    && [lindex $rect $low] <= [lindex $current $high]} {
                    lset current $high [expr {max([lindex $current $high], [lindex $rect $high])}]
                    continue
                }
                if {$current ne ""} {
                    lappend merged $current
                }
                set current $rect
            }
            if {$current ne ""} {
                lappend merged $current
            }
            set rects $merged
        }
    }
    return $rects
}

# Tell whether two rectangles overlap or share a stretch of edge
proc layout_check::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$overlap_x >= 0 && $overlap_y >= 0 && ($overlap_x > 0 || $overlap_y > 0)}
}

# Tell whether two rectangles meet at all, a corner or a point included
proc layout_check::meet {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# Give the shapes of some types, rectangles and the bounds of triangles alike
proc layout_check::all_of_types {shapes types} {
    concat [of_types [dict get $shapes rects] $types] [of_types [dict get $shapes triangles] $types]
}

# Give the index of the smallest of some boxes that holds a rectangle, or -1
proc layout_check::smallest_holder {boxes rect} {
    set found -1
    set least Inf
    set index 0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set area [expr {double($x2 - $x1) * ($y2 - $y1)}]
        if {$area < $least && [holds $box $rect]} {
            set least $area
            set found $index
        }
        incr index
    }
    return $found
}

# Tell whether a rectangle holds another
proc layout_check::holds {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    expr {$ix1 >= $ox1 && $iy1 >= $oy1 && $ix2 <= $ox2 && $iy2 <= $oy2}
}

# Give the bounding box of some rectangles
proc layout_check::bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        set x1 [expr {min($x1, $rx1)}]
        set y1 [expr {min($y1, $ry1)}]
        set x2 [expr {max($x2, $rx2)}]
        set y2 [expr {max($y2, $ry2)}]
    }
    list $x1 $y1 $x2 $y2
}

# Find the root of a node in the union-find forest
proc layout_check::root_of {node} {
    variable parent
    while {$parent($node) ne $node} {
        set parent($node) $parent($parent($node))
        set node $parent($node)
    }
    return $node
}

# Join two nodes
proc layout_check::unite {a b} {
    variable parent
    set parent([root_of $a]) [root_of $b]
}

# Join the nodes of touching rectangles, sweeping from left to right
proc layout_check::join_touching {nodes rects} {
    set order [lsort -integer -index 1 [lmap node $nodes rect $rects {list $node [lindex $rect 0] $rect}]]
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $order $i] node x1 rect
        set x2 [lindex $rect 2]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $order $j] other other_x1 other_rect
            if {$other_x1 > $x2} {
                break
            }
            if {[touch $rect $other_rect]} {
                unite $node $other
            }
        }
    }
}

# Index pieces by coarse bins in x
proc layout_check::index_pieces {rects} {
    variable bin
    set index [dict create]
    set number 0
    foreach rect $rects {
        for {set column [expr {[lindex $rect 0] / $bin}]} {$column <= [lindex $rect 2] / $bin} {incr column} {
            dict lappend index $column $number
        }
        incr number
    }
    return $index
}

# Give the first piece that holds a rectangle, or -1
proc layout_check::holder {index rects rect} {
    variable bin
    set column [expr {[lindex $rect 0] / $bin}]
    if {[dict exists $index $column]} {
        foreach number [dict get $index $column] {
            if {[holds [lindex $rects $number] $rect]} {
                return $number
            }
        }
    }
    return -1
}

# Lay a grid on every edge of the p+ pieces, the devices and a frame beyond them
proc layout_check::lay_grid {rects} {
    variable xs
    variable ys
    variable x_index
    variable y_index
    lassign [bounds $rects] x1 y1 x2 y2
    set xs [list [expr {$x1 - 1}] [expr {$x2 + 1}]]
    set ys [list [expr {$y1 - 1}] [expr {$y2 + 1}]]
    foreach rect $rects {
        lappend xs [lindex $rect 0] [lindex $rect 2]
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    array unset x_index
    array unset y_index
    set i 0
    foreach x $xs {
        set x_index($x) $i
        incr i
    }
    set j 0
    foreach y $ys {
        set y_index($y) $j
        incr j
    }
}

# Flood the grid from its outer corner round the barrier rectangles, into an array of reached cells.
# The flood also steps diagonally, so that barrier pieces meeting only at a corner leave a gap.
proc layout_check::flood {barrier reached_name} {
    variable steps
    variable xs
    variable ys
    variable x_index
    variable y_index
    upvar 1 $reached_name reached
    array unset reached
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    foreach rect $barrier {
        lassign $rect x1 y1 x2 y2
        for {set i $x_index($x1)} {$i < $x_index($x2)} {incr i} {
            for {set j $y_index($y1)} {$j < $y_index($y2)} {incr j} {
                set blocked($i,$j) 1
            }
        }
    }
    set queue {{0 0}}
    set reached(0,0) 1
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        foreach {di dj} $steps {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} {
                continue
            }
            if {[info exists reached($ni,$nj)] || [info exists blocked($ni,$nj)]} {
                continue
            }
            set reached($ni,$nj) 1
            lappend queue [list $ni $nj]
        }
    }
}

# Tell whether the flood reached any cell of a rectangle
proc layout_check::reaches {reached_name rect} {
    variable x_index
    variable y_index
    upvar 1 $reached_name reached
    lassign $rect x1 y1 x2 y2
    for {set i $x_index($x1)} {$i < $x_index($x2)} {incr i} {
        for {set j $y_index($y1)} {$j < $y_index($y2)} {incr j} {
            if {[info exists reached($i,$j)]} {
                return 1
            }
        }
    }
    return 0
}

# List where the flood crosses into a box, a point for each gap: reached cells inside it beside
# reached cells outside it, gathered when they lie within 1 um of each other
proc layout_check::gaps {reached_name box} {
    variable steps
    variable xs
    variable ys
    variable scale
    upvar 1 $reached_name reached
    lassign $box x1 y1 x2 y2
    set points {}
    foreach name [array names reached] {
        lassign [split $name ,] i j
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
        if {$x <= $x1 || $x >= $x2 || $y <= $y1 || $y >= $y2} {
            continue
        }
        foreach {di dj} $steps {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {![info exists reached($ni,$nj)]} {
                continue
            }
            set nx [expr {([lindex $xs $ni] + [lindex $xs $ni+1]) / 2.0}]
            set ny [expr {([lindex $ys $nj] + [lindex $ys $nj+1]) / 2.0}]
            if {$nx <= $x1 || $nx >= $x2 || $ny <= $y1 || $ny >= $y2} {
                lappend points [list $x $y]
                break
            }
        }
    }

    # Gather the points into gaps, each named by its lowest point
    set clusters {}
    foreach point [lsort -real -index 1 [lsort -real -index 0 $points]] {
        lassign $point x y
        set home -1
        set number 0
        foreach cluster $clusters {
            foreach member $cluster {
                lassign $member mx my
                if {hypot($x - $mx, $y - $my) <= $scale} {
                    set home $number
                    break
                }
            }
            if {$home >= 0} {
                break
            }
            incr number
        }
        if {$home < 0} {
            lappend clusters [list $point]
        } else {
            lset clusters $home end+1 $point
        }
    }
    lmap cluster $clusters {point {*}[lindex $cluster 0]}
}

# Find each member's device body: the bounds of its emitter windows, or else of its resistor bodies.
# A body shape belongs to the smallest member box that holds it.
proc layout_check::bodies {members shapes} {
    variable emitter_types
    variable resistor_types
    set boxes [lmap member $members {lindex $member 1}]
    foreach kind {emitter resistor} types [list $emitter_types $resistor_types] {
        foreach rect [all_of_types $shapes $types] {
            set owner [smallest_holder $boxes $rect]
            if {$owner >= 0} {
                lappend held($kind,[lindex $members $owner 0]) $rect
            }
        }
    }
    set bodies [dict create]
    foreach member $members {
        set path [lindex $member 0]
        foreach kind {emitter resistor} {
            if {[info exists held($kind,$path)]} {
                dict set bodies $path [bounds $held($kind,$path)]
                break
            }
        }
    }
    return $bodies
}

# Give the centre of a box
proc layout_check::centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Check the common centroid and the dummies of every group; give the problems found
proc layout_check::check_centroids {instances shapes} {
    variable cell
    variable scale
    variable grid_um
    variable matched 0
    set groups [dict create]
    set members {}
    foreach instance $instances {
        lassign $instance path celldef box
        set parent [file dirname $path]
        if {[regexp {^(.+)_(a|b|dummy)(\d+)$} [file tail $path] -> group role]} {
            set key [expr {$parent eq "." ? $group : "$parent/$group"}]
            dict lappend groups $key [list $role $path $box]
            lappend members [list $path $box]
        }
    }
    set bodies [bodies $members $shapes]

    set problems {}
    dict for {group entries} $groups {
        set paths [dict create a {} b {} dummy {}]
        set bare {}
        foreach entry $entries {
            lassign $entry role path box
            if {[dict exists $bodies $path]} {
                dict lappend paths $role $path
            } else {
                lappend bare $path
            }
        }
        set counts "[llength [dict get $paths a]] A, [llength [dict get $paths b]] B, [llength [dict get $paths dummy]] dummies"
        if {[llength $bare]} {
            lappend problems "group $group in $cell: [join $bare {, }] [expr {[llength $bare] > 1 ? "hold" : "holds"}] no emitter and no resistor body, so [expr {[llength $bare] > 1 ? "they have" : "it has"}] no centre"
            continue
        }
        if {![llength [dict get $paths a]] || ![llength [dict get $paths b]]} {
            say "group $group: $counts, no pair to match"
            continue
        }

        # Average the body centres of each side
        foreach role {a b} {
            set sum_x 0
            set sum_y 0
            foreach path [dict get $paths $role] {
                lassign [centre [dict get $bodies $path]] x y
                set sum_x [expr {$sum_x + $x}]
                set sum_y [expr {$sum_y + $y}]
            }
            set count [llength [dict get $paths $role]]
            set centroid($role) [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
        }
        incr matched
        lassign $centroid(a) ax ay
        lassign $centroid(b) bx by
        set off_x [expr {abs($ax - $bx) / $scale}]
        set off_y [expr {abs($ay - $by) / $scale}]
        say "group $group: $counts; centroid of A [point $ax $ay], of B [point $bx $by], apart by [format %.4f $off_x], [format %.4f $off_y] um"

        # Allow one grid step, with a margin for the division
        if {$off_x > $grid_um + 1e-6 || $off_y > $grid_um + 1e-6} {
            lappend problems "group $group in $cell: centroid of A [point $ax $ay] and of B [point $bx $by] are [format %.4f $off_x], [format %.4f $off_y] um apart, more than one grid step ($grid_um um)"
        }

        # Take the row along the axis in which the A and B centres spread more
        set matched_paths [concat [dict get $paths a] [dict get $paths b]]
        lassign [bounds [lmap path $matched_paths {concat [centre [dict get $bodies $path]] [centre [dict get $bodies $path]]}]] cx1 cy1 cx2 cy2
        if {$cx2 - $cx1 >= $cy2 - $cy1} {
            set along 0
            set ends {left right}
            set beyond {"left of" "right of"}
            set across y
        } else {
            set along 1
            set ends {bottom top}
            set beyond {below above}
            set across x
        }
        set row [bounds [lmap path $matched_paths {dict get $bodies $path}]]
        set low [lindex $row $along]
        set high [lindex $row [expr {$along + 2}]]
        set band_low [lindex $row [expr {1 - $along}]]
        set band_high [lindex $row [expr {3 - $along}]]

        # Find a dummy beyond each end of the row, its centre within the row's span across it
        set found(0) ""
        set found(1) ""
        foreach path [dict get $paths dummy] {
            set position [centre [dict get $bodies $path]]
            set a [lindex $position $along]
            set b [lindex $position [expr {1 - $along}]]
            if {$b < $band_low || $b > $band_high} {
                say "group $group: dummy $path lies off the row, its centre at [point {*}$position]"
                continue
            }
            if {$a < $low} {
                set found(0) $path
            }
            if {$a > $high} {
                set found(1) $path
            }
        }
        foreach end {0 1} {
            set side [lindex $ends $end]
            if {$found($end) eq ""} {
                lappend problems "group $group in $cell has no $side dummy: no dummy's centre lies [lindex $beyond $end] every A and B body within the row's span in $across"
            } else {
                say "group $group: $found($end) is the $side dummy"
            }
        }
    }
    return $problems
}

# Find the tree arrays: instances named <array>_unit<k>, each of the cell <parent>_unit, gathered by
# parent. An instance of another cell under an array's unit name is kept apart, to be refused.
proc layout_check::tree_arrays {instances} {
    variable cell
    set celldefs [dict create . $cell]
    foreach instance $instances {
        lassign $instance path celldef
        dict set celldefs $path $celldef
    }
    set arrays [dict create]
    set strays {}
    foreach instance $instances {
        lassign $instance path celldef
        set parent [file dirname $path]
        if {![regexp {^(.+)_unit(\d+)$} [file tail $path] -> array digits]} {
            continue
        }
        set key [expr {$parent eq "." ? $array : "$parent/$array"}]
        if {$celldef ne "[dict get $celldefs $parent]_unit"} {
            lappend strays [list $key $path $celldef]
            continue
        }
        set number [scan $digits %d]
        dict set arrays $key parent $parent
        dict set arrays $key parent_cell [dict get $celldefs $parent]
        dict set arrays $key units $number $path
    }

    # Attach the other cells' instances to the arrays whose names they carry
    foreach stray $strays {
        lassign $stray key path celldef
        if {[dict exists $arrays $key]} {
            set others [expr {[dict exists $arrays $key others] ? [dict get $arrays $key others] : {}}]
            dict set arrays $key others [linsert $others end [list [file tail $path] $celldef]]
        }
    }
    return $arrays
}

# Give the bins of the conductor index that a box spans
proc layout_check::bins_of {box} {
    variable bin_size
    lassign $box x1 y1 x2 y2
    set found {}
    for {set i [expr {$x1 / $bin_size}]} {$i <= $x2 / $bin_size} {incr i} {
        for {set j [expr {$y1 / $bin_size}]} {$j <= $y2 / $bin_size} {incr j} {
            lappend found $i,$j
        }
    }
    return $found
}

# Index every conductor rectangle as a piece on its metals, in square bins 5 um wide. Each type's
# rectangles are merged first, since Magic splits a via where the metal round it changes width and
# the split would move the node where a path leaves the via.
proc layout_check::index_conductors {shapes} {
    variable conductors
    variable scale
    variable bin_size
    variable type_layers
    variable piece
    variable piece_layers
    variable piece_bins
    array unset piece
    array unset piece_layers
    array unset piece_bins
    set bin_size [expr {5 * $scale}]
    set type_layers [dict create]
    dict for {layer types} $conductors {
        foreach type $types {
            dict lappend type_layers $type $layer
        }
    }
    set rects [dict get $shapes rects]
    set number 0
    dict for {type layers} $type_layers {
        foreach rect [merge [of_types $rects $type]] {
            set piece($number) $rect
            set piece_layers($number) $layers
            foreach layer $layers {
                foreach bin [bins_of $rect] {
                    lappend piece_bins($layer,$bin) $number
                }
            }
            incr number
        }
    }
    return $number
}

# Give the pieces on some metals that a box touches, by a test of touch or meet
proc layout_check::touching {box layers test {skip ""}} {
    variable piece
    variable piece_bins
    set found {}
    set seen($skip) 1
    foreach layer $layers {
        foreach bin [bins_of $box] {
            if {![info exists piece_bins($layer,$bin)]} {
                continue
            }
            foreach number $piece_bins($layer,$bin) {
                if {[info exists seen($number)]} {
                    continue
                }
                set seen($number) 1
                if {[$test $box $piece($number)]} {
                    lappend found $number
                }
            }
        }
    }
    return $found
}

# Give the centre of the overlap or shared edge of two boxes, in half internal units
proc layout_check::meeting_centre {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {max($ax1, $bx1) + min($ax2, $bx2)}] [expr {max($ay1, $by1) + min($ay2, $by2)}]
}

# Trace one tree from its root label to the port labels and give each reached port's least length,
# in half internal units, and the number of pieces visited. The nodes are the overlaps and shared
# edges where two pieces meet, a label box counting as a piece. A via is a piece on both its metals,
# so stepping from one metal to the other adds no length.
proc layout_check::trace {root ports} {
    variable piece
    variable piece_layers

    # Place the root and the ports on the pieces that their boxes meet
    set pending 0
    set number 0
    foreach label [concat [list $root] $ports] {
        lassign $label layers box
        set name [expr {$number ? "port$number" : "root"}]
        lassign [meeting_centre $box $box] label_x($name) label_y($name)
        foreach other [touching $box $layers meet] {
            set key $name:$other
            set region_ends($key) [list $name $other]
            set region_centre($key) [meeting_centre $box $piece($other)]
            lappend piece_regions($other) $key
            if {$name eq "root"} {
                lassign $region_centre($key) x y
                set distance($key) [expr {abs($x - $label_x(root)) + abs($y - $label_y(root))}]
                lappend bucket($distance($key)) $key
                incr pending
            }
        }
        incr number
    }

    # Take the regions in order of length. Every length is a whole number of half units, so a
    # bucket for each length serves as the queue.
    set lengths [dict create]
    for {set length 0} {$pending} {incr length} {
        while {[info exists bucket($length)]} {
            set keys $bucket($length)
            unset bucket($length)
            foreach key $keys {
                incr pending -1
                if {$distance($key) != $length || [info exists done($key)]} {
                    continue
                }
                set done($key) 1
                lassign $region_centre($key) x y
                foreach end $region_ends($key) {
                    if {$end eq "root"} {
                        continue
                    }

                    # End the path at a port's centre
                    if {[string match port* $end]} {
                        set port [string range $end 4 end]
                        set total [expr {$length + abs($x - $label_x($end)) + abs($y - $label_y($end))}]
                        if {![dict exists $lengths $port] || $total < [dict get $lengths $port]} {
                            dict set lengths $port $total
                        }
                        continue
                    }

                    # Find the regions of a piece on its first visit
                    if {![info exists expanded($end)]} {
                        set expanded($end) 1
                        foreach other [touching $piece($end) $piece_layers($end) touch $end] {
                            set pair [expr {$end < $other ? "$end:$other" : "$other:$end"}]
                            if {[info exists region_ends($pair)]} {
                                continue
                            }
                            set region_ends($pair) [list $end $other]
                            set region_centre($pair) [meeting_centre $piece($end) $piece($other)]
                            lappend piece_regions($end) $pair
                            lappend piece_regions($other) $pair
                        }
                    }

                    # Step to every other region of the piece, in and out across its middle line and along
                    # its longer side. A turn out of a wide branch then costs the same to either side of it,
                    # as it does along the drawn centre lines.
                    lassign $piece($end) x1 y1 x2 y2
                    set middle_x [expr {$x1 + $x2}]
                    set middle_y [expr {$y1 + $y2}]
                    set wide [expr {$x2 - $x1 >= $y2 - $y1}]
                    foreach other $piece_regions($end) {
                        if {[info exists done($other)]} {
                            continue
                        }
                        lassign $region_centre($other) other_x other_y
                        if {$wide} {
                            set next [expr {$length + abs($x - $other_x) + abs($y - $middle_y) + abs($other_y - $middle_y)}]
                        } else {
                            set next [expr {$length + abs($y - $other_y) + abs($x - $middle_x) + abs($other_x - $middle_x)}]
                        }
                        if {![info exists distance($other)] || $next < $distance($other)} {
                            set distance($other) $next
                            lappend bucket($next) $other
                            incr pending
                        }
                    }
                }
            }
        }
    }
    list $lengths [array size expanded]
}

# Name some units, the first eight and a count of the rest
proc layout_check::name_list {names} {
    if {[llength $names] <= 8} {
        return [join $names {, }]
    }
    return "[join [lrange $names 0 7] {, }] and [expr {[llength $names] - 8}] more"
}

# Check that each tree of every tree array reaches its units along paths that agree to one grid step;
# give the problems found
proc layout_check::check_trees {instances shapes} {
    variable cell
    variable scale
    variable grid_um
    variable trees
    variable type_layers
    variable balanced 0
    set arrays [tree_arrays $instances]
    if {![dict size $arrays]} {
        say "no tree array: no instance named <array>_unit<k> of a cell named <parent>_unit"
        return {}
    }
    set count [index_conductors $shapes]
    say "[dict size $arrays] [expr {[dict size $arrays] == 1 ? "tree array" : "tree arrays"}], $count conductor pieces on metal1 to metal7 and their vias"

    # Gather the labels on conductors by text
    set labelled [dict create]
    foreach label [dict get $shapes labels] {
        lassign $label text layer box
        if {[dict exists $type_layers $layer]} {
            dict lappend labelled $text [list [dict get $type_layers $layer] $box $layer]
        }
    }

    set problems {}
    dict for {array entry} $arrays {
        set parent [dict get $entry parent]
        set parent_cell [dict get $entry parent_cell]
        set prefix [expr {$parent eq "." ? "" : "[string map {/ .} $parent]."}]
        set numbers [lsort -integer [dict keys [dict get $entry units]]]
        set paths [lmap number $numbers {dict get $entry units $number}]
        say "tree array $array: [llength $paths] units, [lindex $paths 0] to [lindex $paths end], each of the cell ${parent_cell}_unit"
        set good 1

        # Refuse a unit of another cell, whose trees the check would not trace
        if {[dict exists $entry others]} {
            set named [lmap other [dict get $entry others] {format "%s (%s)" {*}$other}]
            lappend problems "unit of another cell: [join $named {, }] of $array in $cell [expr {[llength $named] > 1 ? "are instances" : "is an instance"}] of another cell than ${parent_cell}_unit, which every unit of the array must place"
            set good 0
        }
        foreach tree $trees {

            # Find the root, one label or several on the same box
            set root_text $prefix$tree
            set roots {}
            if {[dict exists $labelled $root_text]} {
                set roots [lsort -unique [dict get $labelled $root_text]]
            }
            if {![llength $roots]} {
                lappend problems "no root: the $tree tree of $array in $cell has no '$root_text' label on metal in its parent cell $parent_cell to mark its root"
                set good 0
                continue
            }
            if {[llength $roots] > 1} {
                set where [lmap root $roots {point {*}[centre [lindex $root 1]]}]
                lappend problems "more than one root: the $tree tree of $array in $cell has [llength $roots] '$root_text' labels on metal in its parent cell $parent_cell, at [join $where {, }], where one must mark its root"
                set good 0
                continue
            }
            set root [lindex $roots 0]

            # Find each unit's port
            set ports {}
            set owners {}
            set unlabelled {}
            set unread {}
            foreach path $paths {
                set port_text [string map {/ .} $path].$tree
                if {![dict exists $labelled $port_text]} {
                    lappend unlabelled [file tail $path]
                    lappend unread $port_text
                    continue
                }
                foreach port [dict get $labelled $port_text] {
                    lappend ports $port
                    lappend owners [file tail $path]
                }
            }
            if {[llength $unlabelled]} {
                lappend problems "no port: [name_list $unlabelled] of $array in $cell [expr {[llength $unlabelled] > 1 ? "carry" : "carries"}] no '$tree' port label on metal, which would read '[lindex $unread 0]' once flattened"
                set good 0
            }

            # Trace the tree and keep each unit's shortest port
            lassign [trace $root $ports] reached visited
            set lengths [dict create]
            dict for {port length} $reached {
                set unit [lindex $owners $port-1]
                if {![dict exists $lengths $unit] || $length < [dict get $lengths $unit]} {
                    dict set lengths $unit $length
                }
            }
            set lost {}
            foreach path $paths {
                set unit [file tail $path]
                if {$unit ni $unlabelled && ![dict exists $lengths $unit]} {
                    lappend lost $unit
                }
            }
            set where "[lindex $root 2] at [point {*}[centre [lindex $root 1]]]"
            if {[llength $lost]} {
                lappend problems "no path: [name_list $lost] of $array in $cell [expr {[llength $lost] > 1 ? "have" : "has"}] no path through metal and vias from the root of the $tree tree, on $where, to [expr {[llength $lost] > 1 ? "their" : "its"}] '$tree' port"
                set good 0
            }
            if {![dict size $lengths]} {
                say "tree array $array: $tree tree from its root on $where reaches no unit through $visited pieces"
                continue
            }

            # Compare the longest and the shortest path, the first unit in order naming each tie
            set longest ""
            set shortest ""
            foreach path $paths {
                set unit [file tail $path]
                if {![dict exists $lengths $unit]} {
                    continue
                }
                set length [dict get $lengths $unit]
                if {$longest eq "" || $length > [dict get $lengths $longest]} {
                    set longest $unit
                }
                if {$shortest eq "" || $length < [dict get $lengths $shortest]} {
                    set shortest $unit
                }
            }
            set long_um [expr {[dict get $lengths $longest] / (2.0 * $scale)}]
            set short_um [expr {[dict get $lengths $shortest] / (2.0 * $scale)}]
            set spread [expr {([dict get $lengths $longest] - [dict get $lengths $shortest]) / (2.0 * $scale)}]
            say "tree array $array: $tree tree from its root on $where reaches [dict size $lengths] units through $visited pieces, from [format %.4f $short_um] um ($shortest) to [format %.4f $long_um] um ($longest), a spread of [format %.4f $spread] um"

            # Allow one grid step, with a margin for rounding
            if {$spread > $grid_um + 1e-6} {
                lappend problems "tree out of balance: in the $tree tree of $array in $cell, $longest is the longest at [format %.4f $long_um] um and $shortest the shortest at [format %.4f $short_um] um, [format %.4f $spread] um apart, more than one grid step ($grid_um um)"
                set good 0
            }
        }
        if {$good} {
            incr balanced
        }
    }
    return $problems
}

# List the devices that must be ringed, each as a name and a box
proc layout_check::devices {instances shapes} {
    variable emitter_types
    variable parent
    set devices {}

    # Take each instance of a group whole
    foreach instance $instances {
        lassign $instance path celldef box
        if {[regexp {_(a|b|dummy)\d+$} [file tail $path]]} {
            lappend devices [list $path $box]
        }
    }

    # Find each HBT by its emitter and name it by the smallest instance that holds it
    set emitters [all_of_types $shapes $emitter_types]
    array unset parent
    set nodes {}
    set number 0
    foreach rect $emitters {
        set parent($number) $number
        lappend nodes $number
        incr number
    }
    join_touching $nodes $emitters
    set pieces [dict create]
    foreach node $nodes rect $emitters {
        dict lappend pieces [root_of $node] $rect
    }
    set named [dict create]
    set boxes [lmap instance $instances {lindex $instance 2}]
    foreach rects [dict values $pieces] {
        set box [bounds $rects]
        set owner [smallest_holder $boxes $box]
        if {$owner >= 0} {
            lassign [lindex $instances $owner] path celldef
            set name "$path ($celldef)"
        } else {
            lassign $box x1 y1
            set name "HBT emitter at [point $x1 $y1]"
        }
        if {[dict exists $named $name]} {
            dict set named $name [bounds [list [dict get $named $name] $box]]
        } else {
            dict set named $name $box
        }
    }
    dict for {name box} $named {
        lappend devices [list $name $box]
    }
    return $devices
}

# Name the devices that a missing ring leaves bare
proc layout_check::bare {devices} {
    if {![llength $devices]} {
        return ""
    }
    set names [lmap device $devices {lindex $device 0}]
    return ", so [join $names {, }] [expr {[llength $names] > 1 ? "are" : "is"}] not ringed"
}

# Give the loops whose contacted p+ lies on all four sides of a box, or none when a side has none
proc layout_check::surrounding {box nodes rects} {
    variable loop
    lassign $box bx1 by1 bx2 by2
    set sides [dict create]
    foreach node $nodes rect $rects {
        lassign $rect x1 y1 x2 y2
        set overlap_x [expr {min($x2, $bx2) - max($x1, $bx1)}]
        set overlap_y [expr {min($y2, $by2) - max($y1, $by1)}]
        foreach side {left right below above} seen [list \
                [expr {$overlap_y > 0 && $x2 <= $bx1}] [expr {$overlap_y > 0 && $x1 >= $bx2}] \
                [expr {$overlap_x > 0 && $y2 <= $by1}] [expr {$overlap_x > 0 && $y1 >= $by2}]] {
            if {$seen} {
                dict set sides $side $loop($node) 1
            }
        }
    }
    if {[dict size $sides] < 4} {
        return {}
    }
    set roots {}
    dict for {side found} $sides {
        lappend roots {*}[dict keys $found]
    }
    lsort -unique $roots
}

# Check that each device lies inside a closed p+ ring tied to vss; give the problems found
proc layout_check::check_rings {devices shapes} {
    variable cell
    variable parent
    variable loop
    variable bin
    variable substrate_types
    variable substrate_contacts
    variable metal1_types
    variable metal2_types
    variable tie_label
    set rects [dict get $shapes rects]

    # Merge each plane's conductors into pieces; p+ triangles are left out, which can
    # only open a ring, never close one
    set substrate [merge [of_types $rects $substrate_types]]
    set metal1 [merge [of_types $rects $metal1_types]]
    set metal2 [merge [of_types $rects $metal2_types]]
    set contacts [of_types $rects $substrate_contacts]
    set vias [of_types $rects via1]
    say "p+ substrate diffusion in [llength $substrate] pieces with [llength $contacts] contacts"
    if {![llength $substrate]} {
        return [list "no ring: $cell holds no p+ substrate diffusion[bare $devices]"]
    }

    # Join the p+ pieces into loops; pieces that meet only at a corner stay apart
    array unset parent
    array unset loop
    array set pieces [list s $substrate m $metal1 n $metal2]
    foreach kind {s m n} {
        set nodes($kind) {}
        for {set number 0} {$number < [llength $pieces($kind)]} {incr number} {
            set parent($kind$number) $kind$number
            lappend nodes($kind) $kind$number
        }
    }
    join_touching $nodes(s) $substrate
    set loops [dict create]
    foreach node $nodes(s) rect $substrate {
        set loop($node) [root_of $node]
        dict lappend loops $loop($node) $rect
    }

    # Join the loops to metal1 through their contacts, and metal1 to metal2 through via1
    join_touching $nodes(m) $metal1
    join_touching $nodes(n) $metal2
    set bin 2000
    set substrate_index [index_pieces $substrate]
    set metal1_index [index_pieces $metal1]
    set metal2_index [index_pieces $metal2]
    set contacted [dict create]
    foreach contact $contacts {
        set piece [holder $substrate_index $substrate $contact]
        set wire [holder $metal1_index $metal1 $contact]
        dict set contacted $loop(s$piece) 1
        unite s$piece m$wire
    }
    foreach via $vias {
        unite m[holder $metal1_index $metal1 $via] n[holder $metal2_index $metal2 $via]
    }

    # Tie what reaches a vss label on its own layer; a subcell's own vss port comes out of the
    # flattening as path.vss
    set tied_roots [dict create]
    set labels 0
    foreach label [dict get $shapes labels] {
        lassign $label text layer box
        if {$text ne $tie_label && ![string match *.$tie_label $text]} {
            continue
        }
        if {$layer in $substrate_types} {
            set kind s
        } elseif {$layer in $metal1_types} {
            set kind m
        } elseif {$layer in $metal2_types} {
            set kind n
        } else {
            say "a '$text' label on $layer at [point {*}[lrange $box 0 1]] ties nothing"
            continue
        }
        incr labels
        foreach node $nodes($kind) piece $pieces($kind) {
            if {[meet $piece $box]} {
                dict set tied_roots [root_of $node] 1
            }
        }
    }
    set tied {}
    set contacted_nodes {}
    set contacted_rects {}
    foreach node $nodes(s) rect $substrate {
        if {[dict exists $tied_roots [root_of $node]]} {
            lappend tied $rect
        }
        if {[dict exists $contacted $loop($node)]} {
            lappend contacted_nodes $node
            lappend contacted_rects $rect
        }
    }
    set tied_loops 0
    foreach root [dict keys $loops] {
        if {[dict exists $tied_roots [root_of $root]]} {
            incr tied_loops
        }
    }
    say "[dict size $loops] p+ loops, [dict size $contacted] with contacts, $tied_loops tied through contacts, metal1 and metal2 to $labels '$tie_label' labels"
    if {![dict size $contacted]} {
        return [list "no ring: $cell holds no p+ substrate diffusion with contacts[bare $devices]"]
    }
    if {![llength $devices]} {
        return {}
    }
    set problems {}

    # Fail a device whose box meets, along an edge or over an area, p+ of a loop that the box does
    # not wholly hold; a unit's own tap is held. Magic gives a device's poly precedence over the ring's
    # diffusion, so a device drawn over the ring shows only as p+ that ends at the device's edge.
    foreach device $devices {
        lassign $device name box
        lassign $box bx1 by1 bx2 by2
        foreach node $nodes(s) rect $substrate {
            if {![touch $rect $box] || [holds $box [bounds [dict get $loops $loop($node)]]]} {
                continue
            }
            lassign $rect x1 y1 x2 y2
            lappend problems "device on its ring: $name in $cell meets p+ substrate diffusion at [point [expr {max($x1, $bx1)}] [expr {max($y1, $by1)}]], where it must stand clear of its ring"
            break
        }
    }

    # Flood the outside round the tied p+ from beyond the layout; a device the flood reaches is not ringed
    lay_grid [concat $substrate [lmap device $devices {lindex $device 1}]]
    flood $tied outside
    set open [dict create]
    set beyond {}
    set untied {}
    set ringed 0
    foreach device $devices {
        lassign $device name box
        if {![reaches outside $box]} {
            incr ringed
            continue
        }

        # Tell a ring without a tie, a ring with gaps and a device outside its ring apart
        if {![info exists outside_contacted]} {
            flood $contacted_rects outside_contacted
        }
        if {![reaches outside_contacted $box]} {
            lappend untied $name
            continue
        }
        set around [surrounding $box $contacted_nodes $contacted_rects]
        if {[llength $around]} {
            dict lappend open $around $name
        } else {
            lappend beyond $name
        }
    }
    say "$ringed of [llength $devices] devices inside a closed p+ ring tied to $tie_label"

    dict for {roots names} $open {
        set ring_rects {}
        foreach root $roots {
            lappend ring_rects {*}[dict get $loops $root]
        }
        set where [gaps outside_contacted [bounds $ring_rects]]
        set count [llength $where]
        if {$count == 1} {
            set holes "a gap near [lindex $where 0]"
        } elseif {$count} {
            set holes "$count gaps, near [join $where {, }]"
        } else {
            set holes "a gap that the check could not place"
        }
        lappend problems "ring open: the p+ ring round [join $names {, }] in $cell has $holes"
    }
    if {[llength $beyond]} {
        lappend problems "outside its ring: [join $beyond {, }] in $cell [expr {[llength $beyond] > 1 ? "lie" : "lies"}] outside every closed p+ ring"
    }
    if {[llength $untied]} {
        lappend problems "ring not tied: the closed p+ ring round [join $untied {, }] in $cell has no path through contacts, metal1 and metal2 to a '$tie_label' label"
    }
    return $problems
}

# Tell whether a layout holds metal and vias alone, and so no device
proc layout_check::wire_only {instances shapes} {
    if {[llength $instances]} {
        return 0
    }
    set wires {metal1 metal2 metal3 metal4 metal5 metal6 metal7 via1 via2 via3 via4 via5 via6}
    foreach kind {rects triangles} {
        foreach type [dict keys [dict get $shapes $kind]] {
            if {$type ni $wires} {
                return 0
            }
        }
    }
    expr {[dict size [dict get $shapes rects]] > 0}
}

# Read the ports of a cell's subckt from its schematic netlist, refusing one that holds a device
proc layout_check::schematic_ports {netlist} {
    variable cell
    if {![file readable $netlist]} {
        error "no schematic netlist at $netlist, which a layout of metal alone is compared with"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set ports ""
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set ports [lmap word [lrange $words 2 end] {expr {[string first = $word] < 0 ? $word : [break]}}]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first ne "" && ![string match {[*$]*} $first]} {
            error "the schematic of $cell holds '[string trim $line]', but its layout is metal alone"
        }
    }
    if {$ports eq ""} {
        error "$netlist holds no subckt $cell with ports"
    }
    return $ports
}

# Check a layout of metal alone against its schematic's ports: every piece of metal lies on a
# labelled net, each port's label on one net, and no net carries two ports; give the problems found
proc layout_check::check_nets {shapes ports} {
    variable cell
    variable parent
    variable piece
    variable piece_layers
    variable type_layers
    variable nets 0
    set count [index_conductors $shapes]
    say "metal alone: $count conductor pieces, against the schematic's ports [join $ports {, }]"

    # Join the pieces that touch on a metal
    array unset parent
    for {set number 0} {$number < $count} {incr number} {
        set parent($number) $number
    }
    for {set number 0} {$number < $count} {incr number} {
        foreach other [touching $piece($number) $piece_layers($number) touch $number] {
            unite $number $other
        }
    }

    # Place each label on the pieces that its box meets
    set problems {}
    set named [dict create]
    foreach label [dict get $shapes labels] {
        lassign $label text layer box
        set found {}
        if {[dict exists $type_layers $layer]} {
            set found [touching $box [dict get $type_layers $layer] meet]
        }
        if {![llength $found]} {
            lappend problems "label off metal: the label $text at [point {*}[lrange $box 0 1]] in $cell lies on no metal"
            continue
        }
        foreach number $found {
            dict set named [root_of $number] $text 1
        }
    }

    # Gather the nets and the ports that each carries
    set members [dict create]
    for {set number 0} {$number < $count} {incr number} {
        dict lappend members [root_of $number] $number
    }
    set nets [dict size $members]
    set placed [dict create]
    dict for {root numbers} $members {
        lassign $piece([lindex $numbers 0]) x1 y1
        set texts [expr {[dict exists $named $root] ? [lsort [dict keys [dict get $named $root]]] : {}}]
        if {![llength $texts]} {
            set one [expr {[llength $numbers] == 1}]
            lappend problems "unlabelled net: [llength $numbers] [expr {$one ? "piece" : "pieces"}] of metal near [point $x1 $y1] in $cell [expr {$one ? "carries" : "carry"}] no label"
        } elseif {[llength $texts] > 1} {
            lappend problems "short: the labels [join $texts { and }] lie on one net near [point $x1 $y1] in $cell"
        }
        foreach text $texts {
            dict lappend placed $text [point $x1 $y1]
        }
    }
    dict for {text where} $placed {
        if {[llength $where] > 1} {
            lappend problems "open: the label $text lies on [llength $where] nets in $cell, near [join $where {, }]"
        }
        if {$text ni $ports} {
            lappend problems "extra label: $text in $cell is not a port of the schematic ([join $ports {, }])"
        }
    }
    foreach port $ports {
        if {![dict exists $placed $port]} {
            lappend problems "missing port: the schematic's port $port has no label on the metal of $cell"
        }
    }
    return $problems
}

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
