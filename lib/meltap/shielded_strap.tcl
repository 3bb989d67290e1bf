# Shielded strap tile: dict check, geometry, hand capacitance and netlist

package require math::special

source [file join [file dirname [info script]] keys.tcl]

namespace eval meltap::shielded_strap {
    variable required {metal width length spacing shield}
    variable optional {plane}

    # Metal levels as the dict numbers them, with Magic's type and the kit's ITF conductor
    variable metals {
        1 {metal1 Metal1} 2 {metal2 Metal2} 3 {metal3 Metal3} 4 {metal4 Metal4}
        5 {metal5 Metal5} 6 {metal6 TopMetal1} 7 {metal7 TopMetal2}
    }

    # Kit rules in um: least width (M1.a, Mn.a, TM1.a, TM2.a) and least space (M1.b, Mn.b,
    # TM1.b, TM2.b) of each level. Mn.e asks 0.24 um beside a line wider than 0.39 um, and
    # Mn.f 0.6 um beside one of 10 um or more, over the parallel runs of any strap.
    variable least_width {1 0.16 2 0.2 3 0.2 4 0.2 5 0.2 6 1.64 7 2.0}
    variable least_space {1 0.18 2 0.21 3 0.21 4 0.21 5 0.21 6 1.64 7 2.0}
    variable wide_space {0.39 0.24 10.0 0.6}

    # TopVia1 needs 0.32 um more TopMetal1 round its box than the cut's border gives, so the ties'
    # via boxes are inset by as much where their stack passes it. Every least width above holds
    # one cut of each via level with its border, so no shield is too narrow for its ties.
    variable via_inset {1 0 2 0 3 0 4 0 5 0.32 6 0}

    # Bounds of the tile, in um
    variable widest 20.0
    variable shortest 10.0
    variable longest 2000.0

    # Vacuum permittivity in fF/um
    variable epsilon0 8.8541878128e-3
}

# Refuse a dict that the tile cannot draw
proc meltap::shielded_strap::check {strap} {
    variable required
    variable optional
    variable metals
    variable least_width
    variable widest
    variable shortest
    variable longest
    meltap::keys::check shielded_strap "shielded strap" $strap $required $optional

    # Check the levels
    set metal [dict get $strap metal]
    if {![string is integer -strict $metal] || $metal < 2 || $metal > 7} {
        error "shielded_strap: key 'metal' is $metal; give a level from 2 (Metal2) to 7 (TopMetal2), since the ties at the ends need the metal below"
    }
    if {[dict exists $strap plane]} {
        set plane [dict get $strap plane]
        if {![string is integer -strict $plane] || $plane < 1 || $plane >= $metal} {
            error "shielded_strap: key 'plane' is $plane; give a level from 1 to [expr {$metal - 1}], below the strap's"
        }
    }

    # Check the sizes against the grid and the tile's bounds
    foreach key {width length spacing shield} {
        meltap::keys::on_grid shielded_strap $key [dict get $strap $key]
    }
    foreach key {width spacing shield} {
        if {[dict get $strap $key] > $widest} {
            error "shielded_strap: key '$key' is [dict get $strap $key] um, above the $widest um of the tile"
        }
    }
    set length [dict get $strap length]
    set shield [dict get $strap shield]
    if {$length < $shortest || $length > $longest} {
        error "shielded_strap: key 'length' is $length um; give $shortest to $longest um"
    }
    if {$length < 4 * $shield} {
        error "shielded_strap: key 'length' is $length um, under four shield widths ([format %g [expr {4 * $shield}]] um), which the ties at the ends take"
    }

    # Check the kit's widths and space on the strap's level
    set name [lindex [dict get $metals $metal] 1]
    set least [dict get $least_width $metal]
    foreach key {width shield} {
        if {[dict get $strap $key] < $least - 1e-9} {
            error "shielded_strap: key '$key' is [dict get $strap $key] um, under the $least um least width of $name"
        }
    }
    set space [least_space $metal [expr {max([dict get $strap width], $shield)}]]
    if {[dict get $strap spacing] < $space - 1e-9} {
        error "shielded_strap: key 'spacing' is [dict get $strap spacing] um, under the $space um that $name needs beside these lines"
    }

    return $strap
}

# Give the least space on a level beside lines as wide as given
proc meltap::shielded_strap::least_space {metal width} {
    variable least_space
    variable wide_space
    set space [dict get $least_space $metal]
    if {$metal >= 2 && $metal <= 5} {
        foreach {wider rule} $wide_space {
            if {$width > $wider} {
                set space [expr {max($space, $rule)}]
            }
        }
    }
    return $space
}

# Tell whether a strap has its plane
proc meltap::shielded_strap::has_plane {strap} {
    dict exists $strap plane
}

# List the metal levels under each shield: the ends' bridges, or the plane and the levels up to the
# strap. Each level also names the via level above it.
proc meltap::shielded_strap::tie_levels {strap} {
    set metal [dict get $strap metal]
    if {![has_plane $strap]} {
        return [list [expr {$metal - 1}]]
    }
    set levels {}
    for {set level [dict get $strap plane]} {$level < $metal} {incr level} {
        lappend levels $level
    }
    return $levels
}

# Give the strap's and shields' edges across the tile, in um, the strap's lower edge at 0
proc meltap::shielded_strap::geometry {strap} {
    set w [dict get $strap width]
    set s [dict get $strap spacing]
    set ws [dict get $strap shield]
    dict create \
        strap [list 0 $w] \
        lower [list [expr {-$s - $ws}] [expr {-$s}]] \
        upper [list [expr {$w + $s}] [expr {$w + $s + $ws}]] \
        length [dict get $strap length] \
        tie $ws
}

# Read the kit's ITF stack: each conductor's bottom and thickness, and each dielectric's span and
# permittivity, in um above the foot of Activ, where the ITF places the substrate's surface
proc meltap::shielded_strap::stack {{path ""}} {
    if {$path eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "shielded_strap: PDK_ROOT is not set, so the kit's ITF stack cannot be read"
        }
        set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]
    }
    if {![file readable $path]} {
        error "shielded_strap: no ITF stack at $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # Take the layers in order from the top
    set layers {}
    foreach line $lines {
        if {[regexp {^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{(.*)\}\s*$} $line -> kind name fields]} {
            if {![regexp {THICKNESS\s*=\s*([-+0-9.eE]+)} $fields -> thickness] || ![string is double -strict $thickness] || $thickness <= 0} {
                error "shielded_strap: $path: no thickness in '[string trim $line]'"
            }
            set permittivity ""
            if {$kind eq "DIELECTRIC"} {
                if {![regexp {ER\s*=\s*([-+0-9.eE]+)} $fields -> permittivity] || ![string is double -strict $permittivity] || $permittivity < 1} {
                    error "shielded_strap: $path: no permittivity in '[string trim $line]'"
                }
            }
            lappend layers [list $kind $name $thickness $permittivity]
        } elseif {[regexp {^\s*(DIELECTRIC|CONDUCTOR)\M} $line]} {
            error "shielded_strap: $path: unparsed layer line '[string trim $line]'"
        }
    }
    if {![llength $layers]} {
        error "shielded_strap: $path holds no layer"
    }

    # Stack the dielectrics from the bottom; a conductor stands on the dielectric below it
    set height 0.0
    set conductors [dict create]
    set dielectrics {}
    foreach layer [lreverse $layers] {
        lassign $layer kind name thickness permittivity
        if {$kind eq "DIELECTRIC"} {
            lappend dielectrics [list $height [expr {$height + $thickness}] $permittivity]
            set height [expr {$height + $thickness}]
        } else {
            dict set conductors $name [list $height $thickness]
        }
    }
    if {![dict exists $conductors Activ]} {
        error "shielded_strap: $path has no Activ to stand the stack on"
    }
    set foot [lindex [dict get $conductors Activ] 0]
    dict for {name conductor} $conductors {
        dict set conductors $name [list [expr {[lindex $conductor 0] - $foot}] [lindex $conductor 1]]
    }
    set dielectrics [lmap span $dielectrics {
        lassign $span low high permittivity
        list [expr {$low - $foot}] [expr {$high - $foot}] $permittivity
    }]
    dict create conductors $conductors dielectrics $dielectrics top [expr {$height - $foot}]
}

# Give the permittivity of the stack between two heights, taken in series or side by side.
# Above the stack's top the medium is air.
proc meltap::shielded_strap::permittivity {stack low high how} {
    set sum 0.0
    set covered 0.0
    foreach span [dict get $stack dielectrics] {
        lassign $span bottom top permittivity
        set part [expr {min($top, $high) - max($bottom, $low)}]
        if {$part <= 0} {
            continue
        }
        set covered [expr {$covered + $part}]
        set sum [expr {$sum + ($how eq "series" ? $part / $permittivity : $part * $permittivity)}]
    }
    set air [expr {$high - $low - $covered}]
    if {$air > 1e-9} {
        set sum [expr {$sum + $air}]
    }
    expr {$how eq "series" ? ($high - $low) / $sum : $sum / ($high - $low)}
}

# Give K(k) over K(k'), the complete elliptic integrals of a modulus and its complement
proc meltap::shielded_strap::elliptic_ratio {k} {
    expr {[math::special::elliptic_K $k] / [math::special::elliptic_K [expr {sqrt(1.0 - $k * $k)}]]}
}

# Give the hand value of the strap's capacitance to vss and the substrate, in fF, with its terms.
# Each half space above and below the strap is the conformal map of coplanar strips of zero
# thickness, the shields finite above, and the ground below at the plane or the substrate. The
# sidewalls add their parallel plates across the spacing, and the bridges at the ends their plates.
proc meltap::shielded_strap::capacitance {strap {stack ""}} {
    variable metals
    variable epsilon0
    check $strap
    if {$stack eq ""} {
        set stack [stack]
    }
    set conductors [dict get $stack conductors]
    set metal [dict get $strap metal]
    set name [lindex [dict get $metals $metal] 1]
    if {![dict exists $conductors $name]} {
        error "shielded_strap: the ITF stack has no $name"
    }
    lassign [dict get $conductors $name] bottom thickness
    set top [expr {$bottom + $thickness}]
    set w [dict get $strap width]
    set s [dict get $strap spacing]
    set ws [dict get $strap shield]
    set length [dict get $strap length]
    set pi [expr {acos(-1)}]

    # Find the ground below: the plane's top or the substrate's surface
    set ground 0.0
    if {[has_plane $strap]} {
        set plane_name [lindex [dict get $metals [dict get $strap plane]] 1]
        if {![dict exists $conductors $plane_name]} {
            error "shielded_strap: the ITF stack has no $plane_name"
        }
        lassign [dict get $conductors $plane_name] plane_bottom plane_thickness
        set ground [expr {$plane_bottom + $plane_thickness}]
    }
    set height [expr {$bottom - $ground}]

    # Take the media: the gap's, the series stack below, and above a height of one spacing
    set gap [permittivity $stack $bottom $top parallel]
    set below [permittivity $stack $ground $bottom series]
    set above [permittivity $stack $top [expr {$top + $s}] parallel]

    # Sum the terms per um of length, in fF/um
    set a [expr {$w / 2.0}]
    set b [expr {$a + $s}]
    set c [expr {$b + $ws}]
    set k_above [expr {$a / $b * sqrt((1.0 - ($b / $c) ** 2) / (1.0 - ($a / $c) ** 2))}]
    set k_below [expr {tanh($pi * $a / (2.0 * $height)) / tanh($pi * $b / (2.0 * $height))}]
    set upper [expr {2.0 * $epsilon0 * $above * [elliptic_ratio $k_above]}]
    set lower [expr {2.0 * $epsilon0 * $below * [elliptic_ratio $k_below]}]
    set sides [expr {2.0 * $epsilon0 * $gap * $thickness / $s}]

    # Add the strap's plates over the two bridges
    set bridges 0.0
    if {![has_plane $strap]} {
        set bridge_name [lindex [dict get $metals [expr {$metal - 1}]] 1]
        if {![dict exists $conductors $bridge_name]} {
            error "shielded_strap: the ITF stack has no $bridge_name"
        }
        lassign [dict get $conductors $bridge_name] bridge_bottom bridge_thickness
        set bridge_top [expr {$bridge_bottom + $bridge_thickness}]
        set bridge_medium [permittivity $stack $bridge_top $bottom series]
        set bridges [expr {2.0 * $epsilon0 * $bridge_medium * $w * $ws / ($bottom - $bridge_top)}]
    }
    set total [expr {($upper + $lower + $sides) * $length + $bridges}]
    dict create total_ff $total upper_ff [expr {$upper * $length}] lower_ff [expr {$lower * $length}] \
        sides_ff [expr {$sides * $length}] bridges_ff $bridges height_um $height \
        above $above below $below gap $gap
}

# List the cells that a strap places: none, since it draws only metal and vias
proc meltap::shielded_strap::devices {strap} {
    dict create
}

# Give the ports, the netlist's devices and the schematic's sizes
proc meltap::shielded_strap::netlist {strap lvs} {
    dict create ports {strap vss} devices [dict create] sizes [geometry $strap]
}

# Give the bench's title, circuit and measures: each strap driven by 1 V at 1 MHz against vss, its
# capacitance from the source's current, against the hand value
proc meltap::shielded_strap::bench {points} {
    set lines {}
    set control {}
    set index 0
    set stack [stack]
    dict for {point strap} $points {
        incr index
        set hand [dict get [capacitance $strap $stack] total_ff]
        lappend lines "Vstrap$index strap_$index 0 dc 0 ac 1" "Xstrap$index strap_$index 0 $point"
        lappend control \
            "let capacitance_ff_$index = -imag(i(vstrap$index)) / (2 * pi * 1e6) * 1e15" \
            "let capacitance_error_pct = 100 * (capacitance_ff_$index / [format %.6g $hand] - 1)" \
            "print capacitance_error_pct"
    }
    list "Shielded straps at 1 MHz" $lines $control "" "ac lin 1 1meg 1meg"
}

package provide meltap::shielded_strap 0.1
