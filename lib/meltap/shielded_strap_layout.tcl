# Shielded strap tile layout

# Draw one strap into the current cell, running in x from the origin
proc meltap::shielded_strap::draw {strap} {
    variable metals
    variable via_inset
    namespace import -force ::meltap::magic::*

    set sizes [geometry [check $strap]]
    set metal [dict get $strap metal]
    set layer [lindex [dict get $metals $metal] 0]
    set length [dict get $sizes length]
    set tie [dict get $sizes tie]
    lassign [dict get $sizes strap] strap_low strap_high
    lassign [dict get $sizes lower] lower_low lower_high
    lassign [dict get $sizes upper] upper_low upper_high

    # Draw the strap and the shields
    rect $layer 0 $strap_low $length $strap_high
    rect $layer 0 $lower_low $length $lower_high
    rect $layer 0 $upper_low $length $upper_high

    # Tie the shields together under the strap's ends, or to the plane along their whole length,
    # one via box a level over each shield, inset where the level needs more metal round its cuts
    set bottom [lindex [tie_levels $strap] 0]
    if {![has_plane $strap]} {
        set spans [list 0 $tie [expr {$length - $tie}] $length]
        rect [lindex [dict get $metals $bottom] 0] 0 $lower_low $tie $upper_high
        rect [lindex [dict get $metals $bottom] 0] [expr {$length - $tie}] $lower_low $length $upper_high
    } else {
        set spans [list 0 $length]
        rect [lindex [dict get $metals $bottom] 0] 0 $lower_low $length $upper_high
    }
    foreach {low high} [list $lower_low $lower_high $upper_low $upper_high] {
        for {set level [expr {$bottom + 1}]} {$level < $metal} {incr level} {
            rect [lindex [dict get $metals $level] 0] 0 $low $length $high
        }
        foreach cut [tie_levels $strap] {
            set inset [dict get $via_inset $cut]
            foreach {x1 x2} $spans {
                vias $cut [expr {$cut + 1}] [expr {$x1 + $inset}] [expr {$low + $inset}] [expr {$x2 - $inset}] [expr {$high - $inset}]
            }
        }
    }

    # Label the strap at both ends and vss on the lower shield
    set end [expr {min($strap_high - $strap_low, $length)}]
    port strap $layer 0 $strap_low $end $strap_high
    box [expr {$length - $end}] $strap_low $length $strap_high
    ::magic::label strap c $layer
    port vss $layer 0 $lower_low $tie $lower_high
}
