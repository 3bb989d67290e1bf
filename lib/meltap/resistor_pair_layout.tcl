# Resistor pair tile layout

# Offsets in um from the rppd PCell as drawn: its metal1 heads
namespace eval meltap::resistor_pair {
    variable head_low 0.13
    variable head_high 0.43
    variable head_inset 0.02
    variable strap_gap 0.3
    variable strap_width 0.6
}

# Draw one pair into the current cell, segments standing in a row from the origin
proc meltap::resistor_pair::draw {pair} {
    variable head_low
    variable head_high
    variable head_inset
    variable gap
    variable strap_gap
    variable strap_width
    variable ring
    namespace import -force ::meltap::magic::*

    set sizes [geometry [check $pair]]
    set cell [lindex [dict get [devices $pair] segment] 0]
    set w [dict get $sizes width]
    set l [dict get $sizes length]
    set pitch [expr {$w + $gap}]
    set order [row $pair]

    # Place the row
    set position 0
    foreach name $order {
        set x [expr {$position * $pitch}]
        place $cell $x 0 r_$name
        set left($name) $x
        incr position
    }

    # Give the head rectangles of a segment, bottom and top
    set bottom [list [expr {-$head_high}] [expr {-$head_low}]]
    set top [list [expr {$l + $head_low}] [expr {$l + $head_high}]]

    # Chain each resistor's segments, turning at the top and the bottom in turn.
    # Neighbours join at their heads, and a strap over three pitches runs one level
    # out on metal1 with a stub to each head, so the nested straps never cross and
    # neither resistor passes through a via that the other lacks.
    foreach resistor {a b} {
        set names [lsearch -all -inline -regexp $order "^$resistor\[0-9\]+\$"]
        set edge top
        for {set index 1} {$index < [llength $names]} {incr index} {
            set from [lindex $names $index-1]
            set to [lindex $names $index]
            lassign [set $edge] y1 y2
            set x1 [expr {$left($from) + $head_inset}]
            set x2 [expr {$left($to) + $w - $head_inset}]
            if {abs([lsearch $order $to] - [lsearch $order $from]) == 1} {
                rect metal1 $x1 $y1 $x2 $y2
            } else {
                if {$edge eq "top"} {
                    set level1 [expr {$y2 + $strap_gap}]
                    set level2 [expr {$level1 + $strap_width}]
                    set stub1 $y1
                } else {
                    set level2 [expr {$y1 - $strap_gap}]
                    set level1 [expr {$level2 - $strap_width}]
                    set stub1 $y2
                }
                rect metal1 $x1 $level1 $x2 $level2
                foreach x [list $x1 [expr {$left($to) + $head_inset}]] {
                    rect metal1 $x [expr {min($stub1, $level1)}] [expr {$x + $w - 2 * $head_inset}] [expr {max($stub1, $level2)}]
                }
            }
            set edge [expr {$edge eq "top" ? "bottom" : "top"}]
        }

        # Label the chain's ends on their bottom heads
        lassign $bottom y1 y2
        port ${resistor}1 metal1 [expr {$left([lindex $names 0]) + $head_inset}] $y1 [expr {$left([lindex $names 0]) + $w - $head_inset}] $y2
        port ${resistor}2 metal1 [expr {$left([lindex $names end]) + $head_inset}] $y1 [expr {$left([lindex $names end]) + $w - $head_inset}] $y2
    }

    # Ring the row
    lassign [ring_box $pair] x1 y1 x2 y2
    meltap::guard_ring::around $x1 $y1 $x2 $y2 $ring

    # Short each dummy's heads onto the ring
    foreach edge [list $bottom $top] {
        lassign $edge hy1 hy2
        rect metal1 $x1 $hy1 [expr {$left(dummy1) + $w - $head_inset}] $hy2
        rect metal1 [expr {$left(dummy2) + $head_inset}] $hy1 $x2 $hy2
    }
}
