# Layout check of a built GDS in Magic: common centroid and guard rings

namespace eval layout_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell [expr {[info exists ::env(MELTAP_CELL)] ? $::env(MELTAP_CELL) : ""}]

    # Magic type names as a saved .mag file spells them; ptap is p+ under the kit's substrate marker
    variable substrate_types {psubdiff psubdiffcont ptapdiff ptapdiffcont}
    variable substrate_contacts {psubdiffcont ptapdiffcont}
    variable metal1_types {
        metal1 via1 polycont ndiffc pdiffc nsubdiffcont psubdiffcont ndiodecont pdiodecont
        schottkycont nemitterc ntapdiffcont ptapdiffcont varcontact hvndiffc hvpdiffc
        hvnsubdiffcont hvpsubdiffcont hvntapdiffcont hvptapdiffcont hvnemitterc
    }
    variable emitter_types {nemitter nemitterc gemitterc hvnemitter hvnemitterc}
    variable tie_label vss
    variable grid_um 0.005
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

# Flood the grid from its outer corner round the barrier rectangles, into an array of reached cells
proc layout_check::flood {barrier reached_name} {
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
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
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

# Find where the flood crosses into a box: a reached cell inside it beside a reached cell outside
proc layout_check::crossing {reached_name box} {
    variable xs
    variable ys
    upvar 1 $reached_name reached
    lassign $box x1 y1 x2 y2
    foreach name [lsort -dictionary [array names reached]] {
        lassign [split $name ,] i j
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
        if {$x <= $x1 || $x >= $x2 || $y <= $y1 || $y >= $y2} {
            continue
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {![info exists reached($ni,$nj)]} {
                continue
            }
            set nx [expr {([lindex $xs $ni] + [lindex $xs $ni+1]) / 2.0}]
            set ny [expr {([lindex $ys $nj] + [lindex $ys $nj+1]) / 2.0}]
            if {$nx <= $x1 || $nx >= $x2 || $ny <= $y1 || $ny >= $y2} {
                return [point $x $y]
            }
        }
    }
    return "an unknown place"
}

# Check the common centroid and the dummies of every group; give the problems found
proc layout_check::check_centroids {instances} {
    variable cell
    variable scale
    variable grid_um
    variable matched 0
    set groups [dict create]
    foreach instance $instances {
        lassign $instance path celldef box
        set parent [file dirname $path]
        if {[regexp {^(.+)_(a|b|dummy)(\d+)$} [file tail $path] -> group role]} {
            set key [expr {$parent eq "." ? $group : "$parent/$group"}]
            dict lappend groups $key [list $role $path $box]
        }
    }

    set problems {}
    dict for {group members} $groups {
        set boxes [dict create a {} b {} dummy {}]
        foreach member $members {
            lassign $member role path box
            dict lappend boxes $role [list $path $box]
        }
        set counts "[llength [dict get $boxes a]] A, [llength [dict get $boxes b]] B, [llength [dict get $boxes dummy]] dummies"
        if {![llength [dict get $boxes a]] || ![llength [dict get $boxes b]]} {
            say "group $group: $counts, no pair to match"
            continue
        }

        # Average the box centres of each side
        foreach role {a b} {
            set sum_x 0
            set sum_y 0
            foreach entry [dict get $boxes $role] {
                lassign [lindex $entry 1] x1 y1 x2 y2
                set sum_x [expr {$sum_x + ($x1 + $x2) / 2.0}]
                set sum_y [expr {$sum_y + ($y1 + $y2) / 2.0}]
            }
            set count [llength [dict get $boxes $role]]
            set centre($role) [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
        }
        incr matched
        lassign $centre(a) ax ay
        lassign $centre(b) bx by
        set off_x [expr {abs($ax - $bx) / $scale}]
        set off_y [expr {abs($ay - $by) / $scale}]
        say "group $group: $counts; centroid of A [point $ax $ay], of B [point $bx $by], apart by [format %.4f $off_x], [format %.4f $off_y] um"

        # Allow one grid step, with a margin for the division
        if {$off_x > $grid_um + 1e-6 || $off_y > $grid_um + 1e-6} {
            lappend problems "group $group in $cell: centroid of A [point $ax $ay] and of B [point $bx $by] are [format %.4f $off_x], [format %.4f $off_y] um apart, more than one grid step ($grid_um um)"
        }

        # Find a dummy beyond each end of the row
        set left ""
        set right ""
        set row_x1 Inf
        set row_x2 -Inf
        foreach entry [concat [dict get $boxes a] [dict get $boxes b]] {
            lassign [lindex $entry 1] x1 y1 x2 y2
            set row_x1 [expr {min($row_x1, $x1)}]
            set row_x2 [expr {max($row_x2, $x2)}]
        }
        foreach entry [dict get $boxes dummy] {
            lassign $entry path box
            lassign $box x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            if {$x < $row_x1} {
                set left $path
            }
            if {$x > $row_x2} {
                set right $path
            }
        }
        foreach side {left right} {
            if {[set $side] eq ""} {
                lappend problems "group $group in $cell has no $side dummy: no dummy's centre lies $side of every A and B instance"
            } else {
                say "group $group: [set $side] is the $side dummy"
            }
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
    set emitters [concat [of_types [dict get $shapes rects] $emitter_types] [of_types [dict get $shapes triangles] $emitter_types]]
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
    foreach rects [dict values $pieces] {
        set box [bounds $rects]
        set name ""
        set least Inf
        foreach instance $instances {
            lassign $instance path celldef holder
            lassign $holder x1 y1 x2 y2
            set area [expr {double($x2 - $x1) * ($y2 - $y1)}]
            if {[holds $holder $box] && $area < $least} {
                set least $area
                set name "$path ($celldef)"
            }
        }
        if {$name eq ""} {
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

# Check that each device lies inside a closed p+ ring tied to vss; give the problems found
proc layout_check::check_rings {devices shapes} {
    variable cell
    variable parent
    variable bin
    variable substrate_types
    variable substrate_contacts
    variable metal1_types
    variable tie_label
    set rects [dict get $shapes rects]

    # Merge each plane's conductors into pieces; p+ triangles are left out, which can
    # only open a ring, never close one
    set substrate [merge [of_types $rects $substrate_types]]
    set metal1 [merge [of_types $rects $metal1_types]]
    set contacts [of_types $rects $substrate_contacts]
    say "p+ substrate diffusion in [llength $substrate] pieces with [llength $contacts] contacts"
    if {![llength $substrate]} {
        return [list "no ring: $cell holds no p+ substrate diffusion[bare $devices]"]
    }

    # Join the p+ pieces into loops
    array unset parent
    set substrate_nodes {}
    set metal1_nodes {}
    for {set number 0} {$number < [llength $substrate]} {incr number} {
        set parent(s$number) s$number
        lappend substrate_nodes s$number
    }
    for {set number 0} {$number < [llength $metal1]} {incr number} {
        set parent(m$number) m$number
        lappend metal1_nodes m$number
    }
    join_touching $substrate_nodes $substrate
    set loops [dict create]
    foreach node $substrate_nodes rect $substrate {
        set loop($node) [root_of $node]
        dict lappend loops $loop($node) $rect
    }

    # Join the loops to metal1 through their contacts
    join_touching $metal1_nodes $metal1
    set bin 2000
    set substrate_index [index_pieces $substrate]
    set metal1_index [index_pieces $metal1]
    set contacted [dict create]
    foreach contact $contacts {
        set piece [holder $substrate_index $substrate $contact]
        set wire [holder $metal1_index $metal1 $contact]
        dict set contacted $loop(s$piece) 1
        unite s$piece m$wire
    }

    # Tie what reaches a vss label; a subcell's own vss port comes out of the flattening as path.vss
    set tied_roots [dict create]
    set labels 0
    foreach label [dict get $shapes labels] {
        lassign $label text layer box
        if {$text ne $tie_label && ![string match *.$tie_label $text]} {
            continue
        }
        incr labels
        foreach kind {s m} pieces [list $substrate $metal1] {
            set number 0
            foreach piece $pieces {
                if {[meet $piece $box]} {
                    dict set tied_roots [root_of $kind$number] 1
                }
                incr number
            }
        }
    }
    set tied {}
    set contacted_rects {}
    foreach node $substrate_nodes rect $substrate {
        if {[dict exists $tied_roots [root_of $node]]} {
            lappend tied $rect
        }
        if {[dict exists $contacted $loop($node)]} {
            lappend contacted_rects $rect
        }
    }
    set tied_loops 0
    foreach root [dict keys $loops] {
        if {[dict exists $tied_roots [root_of $root]]} {
            incr tied_loops
        }
    }
    say "[dict size $loops] p+ loops, [dict size $contacted] with contacts, $tied_loops tied through contacts and metal1 to $labels '$tie_label' labels"
    if {![dict size $contacted]} {
        return [list "no ring: $cell holds no p+ substrate diffusion with contacts[bare $devices]"]
    }
    if {![llength $devices]} {
        return {}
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

        # Tell a ring without a tie, a ring with a gap and a device outside its ring apart
        if {![info exists outside_contacted]} {
            flood $contacted_rects outside_contacted
        }
        if {![reaches outside_contacted $box]} {
            lappend untied $name
            continue
        }
        set around ""
        dict for {root pieces} $loops {
            if {[dict exists $contacted $root] && [holds [bounds $pieces] $box]} {
                set around $root
            }
        }
        if {$around ne ""} {
            dict lappend open $around $name
        } else {
            lappend beyond $name
        }
    }
    say "$ringed of [llength $devices] devices inside a closed p+ ring tied to $tie_label"

    set problems {}
    dict for {root names} $open {
        set where [crossing outside [bounds [dict get $loops $root]]]
        lappend problems "ring open: the p+ ring round [join $names {, }] in $cell has a gap near $where"
    }
    if {[llength $beyond]} {
        lappend problems "outside its ring: [join $beyond {, }] in $cell [expr {[llength $beyond] > 1 ? "lie" : "lies"}] outside every closed p+ ring"
    }
    if {[llength $untied]} {
        lappend problems "ring not tied: the closed p+ ring round [join $untied {, }] in $cell has no path through contacts and metal1 to a '$tie_label' label"
    }
    return $problems
}

# Run the check and give the verdict
proc layout_check::run {} {
    variable root
    variable cell
    variable scale
    variable matched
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

    # Find the devices that must be ringed
    set devices [devices $instances $shapes]
    if {[llength $devices]} {
        say "[llength $devices] devices to ring: [join [lmap device $devices {lindex $device 0}] {, }]"
    }

    # Check the centroids, then the rings
    set problems [check_centroids $instances]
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
    say "PASS, [llength $devices] devices ringed, $matched [expr {$matched == 1 ? "group" : "groups"}] of A and B in common centroid between dummies"
}

if {[catch {layout_check::run} message]} {
    layout_check::say "FAIL, $message"
    exit 1
}
quit -noprompt
