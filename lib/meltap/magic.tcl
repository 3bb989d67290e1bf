# Drawing helpers for Magic, in um

namespace eval meltap::magic {
    namespace export box rect pad stack vias place port subcell recording square moved clear
    variable recorded {}
    variable ported {}
    variable recording 0

    # Metals that each type occupies, and the spacing that a generator keeps between nets on each
    variable planes {
        metal2 metal2 metal3 metal3 metal4 metal4 metal5 metal5 metal6 metal6 metal7 metal7
        via1 metal2 via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}
        via5 {metal5 metal6} via6 {metal6 metal7}
    }
    variable spacing {metal2 0.25 metal3 0.25 metal4 0.25 metal5 0.25 metal6 1.7 metal7 2.0}
}

# Set the box to a rectangle
proc meltap::magic::box {x1 y1 x2 y2} {
    ::magic::box values ${x1}um ${y1}um ${x2}um ${y2}um
}

# Paint one layer over a rectangle
proc meltap::magic::rect {layer x1 y1 x2 y2} {
    variable recording
    variable recorded
    box $x1 $y1 $x2 $y2
    ::magic::paint $layer
    if {$recording} {
        lappend recorded [list $layer $x1 $y1 $x2 $y2]
    }
}

# Run a script and give the rectangles that it painted, each as layer and corners, and its ports
proc meltap::magic::recording {script} {
    variable recording
    variable recorded
    variable ported
    set recorded {}
    set ported {}
    set recording 1
    set code [catch {uplevel 1 $script} message options]
    set recording 0
    if {$code} {
        return -options $options $message
    }
    dict create shapes $recorded ports $ported
}

# Draw a script into a fresh cell of its own, then return to the cell being drawn
proc meltap::magic::subcell {name script} {
    set parent [::magic::cellname list self]
    if {[::magic::cellname list exists $name] ne "0"} {
        error "meltap: cell '$name' is drawn already"
    }
    file delete $name.mag
    ::magic::load $name
    set code [catch {uplevel 1 $script} message options]
    ::magic::load $parent
    if {$code} {
        return -options $options $message
    }
    return $message
}

# Paint a metal rectangle around a centre
proc meltap::magic::pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Stack vias from one metal to another at a centre
proc meltap::magic::stack {from to x y} {
    set vias {via1 via2 via3 via4}
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        pad [lindex $vias [expr {$level - 1}]] $x $y 0.3 0.3
    }

    # Pad the inner metals to their least area (0.144 um2)
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        pad [lindex $metals [expr {$level - 1}]] $x $y 0.4 0.4
    }
}

# Draw a via array from one metal to another over a box, one via box a level, which Magic
# cuts into an array. TopVia1 needs 0.42 um of TopMetal1 round its cuts, more than the
# cut's border in the box gives, so its TopMetal1 is padded by 0.32 um.
proc meltap::magic::vias {from to x1 y1 x2 y2} {
    set vias {via1 via2 via3 via4 via5 via6}
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    if {$from <= 5 && $to >= 6} {
        rect metal6 [expr {$x1 - 0.32}] [expr {$y1 - 0.32}] [expr {$x2 + 0.32}] [expr {$y2 + 0.32}]
    }
}

# Place a loaded cell with its origin at a point, mirrored left to right or turned a quarter
# clockwise where asked
proc meltap::magic::place {device x y {name ""} {orientation ""}} {
    if {[::magic::cellname list exists $device] eq "0"} {
        error "meltap: cell '$device' is not loaded; read its device GDS first"
    }
    if {$orientation eq "mirrored"} {
        ::magic::getcell $device h child 0 0 parent ${x}um ${y}um
    } elseif {$orientation eq "turned"} {
        ::magic::getcell $device 90 child 0 0 parent ${x}um ${y}um
    } else {
        ::magic::getcell $device child 0 0 parent ${x}um ${y}um
    }
    if {$name ne ""} {
        ::magic::identify $name
    }
}

# Paint a metal patch in the top cell and label it as a port
proc meltap::magic::port {name layer x1 y1 x2 y2} {
    variable recording
    variable ported
    rect $layer $x1 $y1 $x2 $y2
    if {$recording} {
        dict set ported $name [list $layer $x1 $y1 $x2 $y2]
    }
    ::magic::label $name c $layer
    ::magic::port make
}

# Give a square round a centre
proc meltap::magic::square {x y size} {
    set half [expr {$size / 2.0}]
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Move a shape, given as layer and corners, by an offset
proc meltap::magic::moved {shape dx dy} {
    lassign $shape layer x1 y1 x2 y2
    list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# Refuse shapes of different nets, each given as net, layer and corners, that come closer on a
# metal than its spacing
proc meltap::magic::clear {tile shapes others} {
    variable planes
    variable spacing
    foreach shape $shapes {
        lassign $shape net layer x1 y1 x2 y2
        foreach other $others {
            lassign $other other_net other_layer ox1 oy1 ox2 oy2
            if {$net eq $other_net || ![dict exists $planes $layer] || ![dict exists $planes $other_layer]} {
                continue
            }
            foreach plane [dict get $planes $layer] {
                if {$plane ni [dict get $planes $other_layer]} {
                    continue
                }
                set space [dict get $spacing $plane]
                if {$ox1 < $x2 + $space && $x1 < $ox2 + $space && $oy1 < $y2 + $space && $y1 < $oy2 + $space} {
                    error "$tile: the $net wiring's $layer at ($x1, $y1) to ($x2, $y2) comes within $space um of $other_net's $other_layer at ($ox1, $oy1) to ($ox2, $oy2)"
                }
            }
        }
    }
}

package provide meltap::magic 0.1
