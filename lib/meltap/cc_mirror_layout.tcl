# Common-centroid mirror tile layout

# Each net climbs from its port on a Metal2 stub to its rail on Metal3, and the rails of all rows
# meet on a Metal4 spine at the pattern's centre column, where the net's port is labelled.
namespace eval meltap::cc_mirror {
    namespace import -force ::meltap::magic::*
    variable stub_width 0.4
    variable via 0.3
    variable spine_space 0.5
    variable spine_order {ea ba ca cb bb eb}

    # A's emitter rail sits in the near slot in one row and the far slot in the next, and B's the
    # other way, so A's spine between two rows is two slot pitches shorter than B's. The emitter
    # spines are twice as wide as their rails to halve that difference, near 0.01 % of the current.
    variable spine_widths {c 1.2 b 0.6 e 3.0}
}

# Give the centre of a port
proc meltap::cc_mirror::port_centre {ports name} {
    lassign [lrange [dict get $ports $name] 1 end] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Give the stub of one net from its port to a rail centre, in unit coordinates
proc meltap::cc_mirror::stub {ports net rail_y} {
    variable stub_width
    variable via
    lassign [port_centre $ports $net] x y
    set half [expr {$stub_width / 2.0}]
    list \
        [list via1 {*}[square $x $y $via]] \
        [list metal2 [expr {$x - $half}] [expr {min($y, $rail_y) - $half}] [expr {$x + $half}] [expr {max($y, $rail_y) + $half}]] \
        [list via2 {*}[square $x $rail_y $via]]
}

# Draw one mirror into the current cell, the rows' bands from the origin
proc meltap::cc_mirror::draw {mirror} {
    variable ring
    variable space
    variable spine_space
    variable spine_order
    variable spine_widths
    variable via

    check $mirror
    set unit [meltap::unit_hbt::unit_of $mirror]
    set placed [placement $mirror]
    set rails [rails $mirror]
    lassign [pitch $mirror] pitch_x pitch_y
    set parent [::magic::cellname list self]

    # Draw the unit once in a cell of its own, without its port labels, because the kit's LVS
    # joins them to the mirror's nets as c|ca and finds no port ca
    set unit_cell [meltap::unit_hbt::cell_name $parent]
    set drawn [meltap::unit_hbt::draw_cell $unit_cell $unit cc_mirror drop]
    set ports [dict get $drawn ports]

    # Place the units
    foreach unit_place $placed {
        lassign $unit_place name role row column x y
        place $unit_cell $x $y $name
    }

    # Give each active unit its stubs, A to the near slot in even rows and B in odd rows
    set wiring {}
    foreach unit_place $placed {
        lassign $unit_place name role row column x y
        if {$role eq "dummy"} {
            continue
        }
        set slot [expr {($role eq "a") == ($row % 2 == 0) ? 0 : 1}]
        foreach net {c b e} {
            lassign [dict get $rails $net] layer slots
            foreach shape [stub $ports $net [lindex $slots $slot]] {
                lappend wiring [list $net$role {*}[moved $shape $x $y]]
            }
            lassign [port_centre $ports $net] stub_x
            lappend reach($net$role,$row) [expr {$x + $stub_x}]
        }
    }

    # Stand the spines side by side about the centre column, A's on the left
    set columns [llength [lindex [pattern $mirror] 0]]
    set centre_x [expr {$columns / 2 * $pitch_x - $space / 2.0}]
    set total [expr {([llength $spine_order] - 1) * $spine_space}]
    foreach net $spine_order {
        set total [expr {$total + [dict get $spine_widths [string index $net 0]]}]
    }
    set left [expr {$centre_x - $total / 2.0}]
    foreach net $spine_order {
        set width [dict get $spine_widths [string index $net 0]]
        set spine($net) [list $left [expr {$left + $width}]]
        set left [expr {$left + $width + $spine_space}]
    }

    # Run each row's rails across the stubs that they take and the spines
    set row_y [dict create]
    foreach unit_place $placed {
        lassign $unit_place name role row column x y
        dict set row_y $row $y
    }
    dict for {row y} $row_y {
        foreach side {a b} {
            set slot [expr {($side eq "a") == ($row % 2 == 0) ? 0 : 1}]
            foreach net {c b e} {
                lassign [dict get $rails $net] layer slots width
                set rail_y [expr {$y + [lindex $slots $slot]}]
                set half [expr {$width / 2.0}]
                set xs $reach($net$side,$row)
                set x1 [expr {min([tcl::mathfunc::min {*}$xs], $centre_x - $total / 2.0) - $via}]
                set x2 [expr {max([tcl::mathfunc::max {*}$xs], $centre_x + $total / 2.0) + $via}]
                lappend wiring [list $net$side $layer $x1 [expr {$rail_y - $half}] $x2 [expr {$rail_y + $half}]]
                lappend taps($net$side) [list [expr {$rail_y - $half}] [expr {$rail_y + $half}]]
            }
        }
    }

    # Join each net's rails on its spine, labelled at the pattern's middle
    set centre_y [expr {([rows $mirror] * $pitch_y - $space) / 2.0}]
    set labels {}
    foreach net $spine_order {
        lassign $spine($net) x1 x2
        set spans [lsort -real -index 0 $taps($net)]
        set y1 [lindex $spans 0 0]
        set y2 [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
        lappend wiring [list $net metal4 $x1 $y1 $x2 $y2]
        foreach span $spans {
            lassign $span ry1 ry2
            lappend wiring [list $net via3 [expr {$x1 + 0.05}] [expr {$ry1 + 0.05}] [expr {$x2 - 0.05}] [expr {$ry2 - 0.05}]]
        }
        lappend labels [list $net metal4 $x1 [expr {$centre_y - 0.5}] $x2 [expr {$centre_y + 0.5}]]
    }

    # Hold the wiring clear of every unit's own metal and of the other nets
    set units {}
    foreach unit_place $placed {
        lassign $unit_place name role row column x y
        foreach shape [dict get $drawn shapes] {
            lappend units [list unit {*}[moved $shape $x $y]]
        }
    }
    clear cc_mirror $wiring $units
    clear cc_mirror $wiring $wiring

    # Draw the wiring and label each net on its spine
    foreach shape $wiring {
        rect {*}[lrange $shape 1 end]
    }
    foreach label $labels {
        port {*}$label
    }

    # Ring the mirror
    lassign [ring_box $mirror] x1 y1 x2 y2
    meltap::guard_ring::around $x1 $y1 $x2 $y2 $ring

    # Tie each column's unit taps to the ring on a Metal1 rail
    lassign [lrange [dict get $ports vss] 1 end] vx1 vy1 vx2 vy2
    foreach unit_place $placed {
        lassign $unit_place name role row column x y
        if {$row == 0} {
            rect metal1 [expr {$vx1 + $x}] $y1 [expr {$vx2 + $x}] $y2
        }
    }

    # Short each dummy's collector, base and emitter onto its tap's rail on metal1
    lassign [lrange [dict get $ports c] 1 end] cx1 cy1 cx2 cy2
    lassign [lrange [dict get $ports b] 1 end] px1 py1 px2 py2
    lassign [lrange [dict get $ports e] 1 end] ex1 ey1 ex2 ey2
    foreach unit_place $placed {
        lassign $unit_place name role row column x y
        if {$role ne "dummy"} {
            continue
        }
        rect metal1 [expr {$vx1 + $x}] [expr {$cy1 + $y}] [expr {$cx2 + $x}] [expr {$cy2 + $y}]
        rect metal1 [expr {$vx1 + $x}] [expr {$py1 + $y}] [expr {$ex2 + $x}] [expr {$py2 + $y}]
        rect metal1 [expr {$ex1 + $x}] [expr {$py1 + $y}] [expr {$ex2 + $x}] [expr {$ey2 + $y}]
    }
}
