# Common centroid and dummies of the layout check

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
