# Unit HBT tile layout

# Draw one unit into the current cell
proc meltap::unit_hbt::draw {unit} {
    variable rppd_head
    variable emitter_via
    variable tree_via
    variable tree_via_rise
    namespace import -force ::meltap::magic::*

    set sizes [geometry [check $unit]]
    dict for {role device} [devices $unit] {
        set cell($role) [lindex $device 0]
    }
    set places [places $unit]
    dict with places {}

    # Place the transistor at the origin
    place $cell(transistor) 0 0 q1

    # Tie the substrate on the left
    set tap_w [dict get $sizes tap_w]
    set tap_l [dict get $sizes tap_l]
    place $cell(tap) $tap_x [expr {-$tap_l / 2.0}] tap
    port vss metal1 [expr {$tap_x + 0.08}] [expr {0.08 - $tap_l / 2.0}] [expr {$tap_x + $tap_w - 0.08}] [expr {$tap_l / 2.0 - 0.08}]

    # Bring the collector up
    rect metal1 -0.925 1.05 [expr {0.925 + $span}] $top
    port c metal1 -0.925 [expr {$top - 0.5}] [expr {0.925 + $span}] $top

    # Hang the base stopper below the transistor
    set stopper_l [dict get $sizes stopper_l]
    set stopper_w [dict get $sizes stopper_w]
    place $cell(stopper) $stopper_x $stopper_y rs
    rect metal1 -0.5 [expr {$stopper_y + $stopper_l + 0.1}] 0.5 -1.1
    port b metal1 [expr {$stopper_x + 0.02}] [expr {$stopper_y - $rppd_head}] [expr {$stopper_x + $stopper_w - 0.02}] $stopper_y

    # Put the emitter ballast on the right, its upper head on the emitter wire
    set ballast_w [dict get $sizes ballast_w]
    place $cell(ballast) $ballast_x $ballast_y re
    rect metal2 [expr {0.5 + $span}] -0.3 [expr {$ballast_mid + 0.3}] 0.3
    stack 1 2 $ballast_mid 0
    port e metal1 [expr {$ballast_x + 0.02}] [expr {$ballast_y - $rppd_head}] [expr {$ballast_x + $ballast_w - 0.02}] $ballast_y

    # Bypass the ballast with the cmim, bottom plate on the emitter node
    set side [dict get $sizes bypass_side]
    if {$side > 0} {
        set cap_y [expr {-$side / 2.0}]
        place $cell(bypass) $cap_x $cap_y cb

        # Carry the emitter wire under the bottom plate and drop onto it through via arrays
        set half [expr {$emitter_via / 2.0}]
        set via_x [expr {$cap_x + $half + 0.4}]
        rect metal2 [expr {$ballast_mid + 0.3}] -0.6 [expr {$via_x + $half}] 0.6
        vias 2 5 [expr {$via_x - $half}] -$half [expr {$via_x + $half}] $half

        # Lift the e port through via arrays to Metal5 and join it to the top plate through a
        # TopVia1 array at the unit's middle height, where the array's emitter tree meets the
        # unit. Metal5 enters that array only from its side at that height, so that a tree path
        # from above and one from below cross it alike. The tab runs 1 um onto the plate, since
        # TopMetal1 that only meets the plate's edge keeps no space to the MIM.
        set half [expr {$tree_via / 2.0}]
        set x1 [expr {$tree_via_x - $half}]
        set x2 [expr {$tree_via_x + $half}]
        set rise [expr {-$tree_via_rise - 0.3}]
        set side_x [expr {$x1 + 0.5}]
        rect metal1 [expr {$ballast_x + [dict get $sizes ballast_w] - 0.02}] [expr {$e_y - 0.2}] $x1 [expr {$e_y + 0.2}]
        vias 1 5 $x1 [expr {$e_y - $half}] $x2 $rise
        rect metal5 [expr {$x1 - 0.95}] $rise $side_x 0.5
        rect metal5 $side_x -0.5 [expr {$side_x + 0.5}] 0.5
        vias 5 6 [expr {$side_x + 0.5}] -$tree_via_rise $x2 $tree_via_rise
        rect metal6 [expr {$x1 - 0.32}] [expr {-$tree_via_rise - 0.32}] [expr {$cap_x + 1.0}] [expr {$tree_via_rise + 0.32}]
    }
}

# Draw one unit into a cell of its own for a tile that places it, and give its shapes and ports.
# A tile whose own port labels would meet the unit's asks for the unit's labels to go.
proc meltap::unit_hbt::draw_cell {name unit tile {labels keep}} {
    set drawn [meltap::magic::subcell $name {
        set recorded [meltap::magic::recording {draw $unit}]
        ::magic::select top cell
        set box [::magic::box values]
        if {$labels ne "keep"} {
            ::magic::erase labels
        }
        set recorded
    }]

    # Hold the drawn box to the unit's footprint
    lassign [footprint $unit] fx1 fy1 fx2 fy2
    ::magic::box values 0 0 1um 1um
    set scale [lindex [::magic::box values] 2]
    lassign [lmap value $box {expr {$value / double($scale)}}] bx1 by1 bx2 by2
    if {$bx1 < $fx1 - 0.01 || $by1 < $fy1 - 0.01 || $bx2 > $fx2 + 0.01 || $by2 > $fy2 + 0.01} {
        error "$tile: the unit spans ($bx1, $by1) to ($bx2, $by2), beyond its footprint ($fx1, $fy1) to ($fx2, $fy2)"
    }
    return $drawn
}
