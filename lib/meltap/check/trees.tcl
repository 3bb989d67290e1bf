# Tree balance of the layout check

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
