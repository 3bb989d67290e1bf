# Guard rings of the layout check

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
