# Shared geometry of the layout check

namespace eval layout_check {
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

# Give the centre of a box
proc layout_check::centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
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
