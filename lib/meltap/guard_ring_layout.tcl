# Guard ring tile layout

# Draw one ring point round the box from the origin
proc meltap::guard_ring::draw {ring} {
    check $ring
    around 0 0 [dict get $ring width] [dict get $ring height] [dict get $ring ring] [well $ring]
}

# Draw a closed p+ ring round a box, and an n-well ring outside it when asked
proc meltap::guard_ring::around {x1 y1 x2 y2 width {with_well 0}} {
    variable well_enclosure
    variable well_space
    variable label_cell
    namespace import -force ::meltap::magic::*

    # Tie the substrate with the p+ ring, drawn as the kit's ptap1 tap
    loop ptap ptapc $x1 $y1 $x2 $y2 $width
    port vss metal1 [expr {$x1 - $width}] [expr {$y1 - $width}] $x1 $y1

    # Name the tap for the kit's LVS
    place $label_cell [expr {$x1 - $width / 2.0}] [expr {$y1 - $width / 2.0}]

    # Tie the n-well ring outside it
    if {$with_well} {
        set inner [expr {$width + $well_space + $well_enclosure}]
        set wx1 [expr {$x1 - $inner}]
        set wy1 [expr {$y1 - $inner}]
        set wx2 [expr {$x2 + $inner}]
        set wy2 [expr {$y2 + $inner}]
        set outer [expr {$width + $well_enclosure}]
        rect nwell [expr {$wx1 - $outer}] [expr {$wy1 - $outer}] [expr {$wx2 + $outer}] [expr {$wy1 + $well_enclosure}]
        rect nwell [expr {$wx1 - $outer}] [expr {$wy2 - $well_enclosure}] [expr {$wx2 + $outer}] [expr {$wy2 + $outer}]
        rect nwell [expr {$wx1 - $outer}] $wy1 [expr {$wx1 + $well_enclosure}] $wy2
        rect nwell [expr {$wx2 - $well_enclosure}] $wy1 [expr {$wx2 + $outer}] $wy2
        loop nsd nsc $wx1 $wy1 $wx2 $wy2 $width
        port vcc metal1 [expr {$wx1 - $width}] [expr {$wy1 - $width}] $wx1 $wy1
    }
}

# Paint a diffusion loop with its contact strips and metal1 round a box
proc meltap::guard_ring::loop {diffusion contact x1 y1 x2 y2 width} {
    variable enclosure
    variable corner_gap
    set ox1 [expr {$x1 - $width}]
    set oy1 [expr {$y1 - $width}]
    set ox2 [expr {$x2 + $width}]
    set oy2 [expr {$y2 + $width}]
    foreach layer [list $diffusion metal1] {
        rect $layer $ox1 $oy1 $ox2 $y1
        rect $layer $ox1 $y2 $ox2 $oy2
        rect $layer $ox1 $y1 $x1 $y2
        rect $layer $x2 $y1 $ox2 $y2
    }

    # Keep the side strips' contacts clear of the corner strips'
    set e $enclosure
    rect $contact [expr {$ox1 + $e}] [expr {$oy1 + $e}] [expr {$ox2 - $e}] [expr {$y1 - $e}]
    rect $contact [expr {$ox1 + $e}] [expr {$y2 + $e}] [expr {$ox2 - $e}] [expr {$oy2 - $e}]
    rect $contact [expr {$ox1 + $e}] [expr {$y1 + $corner_gap}] [expr {$x1 - $e}] [expr {$y2 - $corner_gap}]
    rect $contact [expr {$x2 + $e}] [expr {$y1 + $corner_gap}] [expr {$ox2 - $e}] [expr {$y2 - $corner_gap}]
}
