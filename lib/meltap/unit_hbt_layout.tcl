# Unit HBT tile layout

# Draw one unit into the current cell
proc meltap::unit_hbt::draw {unit} {
    variable rppd_head
    variable plate_margin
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

    # Bypass the ballast with the cmim, top plate on the emitter node
    set side [dict get $sizes bypass_side]
    if {$side > 0} {
        set cap_y [expr {-$side / 2.0}]
        place $cell(bypass) $cap_x $cap_y cb

        # Feed the top plate from a TopVia1 island left of the bottom plate
        rect metal5 [expr {$cap_x - 3.0}] -0.41 [expr {$cap_x - 1.39}] 0.41
        pad via5 [expr {$cap_x - 1.8}] 0 0.62 0.62
        rect metal6 [expr {$cap_x - 2.5}] -1.0 [expr {$cap_x + 1.5}] 1.0
        rect metal2 [expr {$ballast_mid + 0.3}] -0.3 [expr {$cap_x - 2.5}] 0.3
        stack 2 5 [expr {$cap_x - 2.7}] 0

        # Return the bottom plate to the e port
        rect metal5 [expr {$cap_x - 2.2}] [expr {$e_y - 0.4}] [expr {$cap_x - $plate_margin}] [expr {$e_y + 0.4}]
        stack 1 5 [expr {$cap_x - 1.8}] $e_y
        rect metal1 $ballast_mid [expr {$e_y - 0.2}] [expr {$cap_x - 1.6}] [expr {$e_y + 0.2}]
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
