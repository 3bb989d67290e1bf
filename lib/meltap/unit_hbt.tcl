# Unit HBT tile: dict check and device sizes

source [file join [file dirname [info script]] keys.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval meltap::unit_hbt {
    namespace export check geometry

    variable required {emitters ballast bypass stopper}
    variable optional {ratio vcc vbias}

    # Kit values behind the PCell sizes
    variable rppd_sheet 260.0
    variable rppd_end 35e-6
    variable rppd_width_bias 0.006
    variable rppd_min_length 0.5
    variable rppd_max_length 50.0
    variable rsil_sheet 7.0
    variable rsil_end 4.5e-6
    variable rsil_width_bias 0.01
    variable rsil_min_length 0.5
    variable rsil_max_length 50.0
    variable ballast_width 1.0
    variable stopper_width 2.0
    variable tap_width 1.0
    variable tap_length 5.0
    variable cmim_area 1.5e-15
    variable cmim_edge 40e-18
    variable cmim_min_side 1.14
    variable cmim_max 8e-12
    variable grid 0.005
}

# Offsets in um from the kit PCells as drawn: the npn13G2 emitter pitch and pins,
# the rppd contact heads and implant margins, the cmim bottom-plate margin and the ptap1 edge.
namespace eval meltap::unit_hbt {
    variable pitch 1.85
    variable npn_half_width 3.35
    variable npn_bottom -3.33
    variable npn_top 3.78
    variable rppd_head 0.43
    variable rppd_margin 0.61
    variable rppd_side 0.2
    variable plate_margin 0.6
    variable tap_margin 0.13
    variable gap 1.0

    # Sides of the via arrays that join the emitter to the bypass's bottom plate and the e port to
    # its top plate, and the half height of the TopVia1 array: 16 and 84 cuts a level, 10 of TopVia1
    variable emitter_via 2.0
    variable tree_via 2.9
    variable tree_via_rise 2.0

    # Metal5 keeps 0.6 um from a line wider than 10 um beside it over more than 10 um (M5.f)
    variable wide_space 0.6
    variable wide_run 10.0
}

# Refuse a dict that the tile cannot draw
proc meltap::unit_hbt::check {unit} {
    variable required
    variable optional
    meltap::keys::check unit_hbt unit $unit $required $optional

    set emitters [dict get $unit emitters]
    if {![string is integer -strict $emitters] || $emitters < 1 || $emitters > 10} {
        error "unit_hbt: key 'emitters' is $emitters; npn13G2 takes a whole number of emitters from 1 to 10"
    }
    foreach key {ballast stopper} {
        if {[dict get $unit $key] <= 0} {
            error "unit_hbt: key '$key' is [dict get $unit $key] ohm; a resistor must be positive"
        }
    }
    if {[dict get $unit bypass] < 0} {
        error "unit_hbt: key 'bypass' is [dict get $unit bypass] F; give 0 for no bypass or a positive capacitance"
    }

    geometry $unit
    return $unit
}

# Give the unit's own dict out of the dict of a tile that places the unit
proc meltap::unit_hbt::unit_of {values} {
    variable required
    dict filter $values key {*}$required
}

# Name the cell of the unit that a tile or block places, in its layout and its netlists alike
proc meltap::unit_hbt::cell_name {parent} {
    return ${parent}_unit
}

# Refuse the unit of a tile's dict as the unit tile would, under the tile's name
proc meltap::unit_hbt::check_within {tile values} {
    if {[catch {check [unit_of $values]} message]} {
        error [string map [list unit_hbt: $tile:] $message]
    }
}

# Size one straight rppd for a resistance
proc meltap::unit_hbt::rppd_length {key ohms width {prefix unit_hbt}} {
    variable rppd_sheet
    variable rppd_end
    variable rppd_width_bias
    variable rppd_min_length
    variable rppd_max_length
    straight_length $key $ohms $width [dict create name rppd sheet $rppd_sheet end $rppd_end \
        bias $rppd_width_bias least $rppd_min_length longest $rppd_max_length] $prefix
}

# Size one straight rsil for a resistance
proc meltap::unit_hbt::rsil_length {key ohms width {prefix unit_hbt}} {
    variable rsil_sheet
    variable rsil_end
    variable rsil_width_bias
    variable rsil_min_length
    variable rsil_max_length
    straight_length $key $ohms $width [dict create name rsil sheet $rsil_sheet end $rsil_end \
        bias $rsil_width_bias least $rsil_min_length longest $rsil_max_length] $prefix
}

# Size a straight resistor of a kit material, given as its name, sheet resistance in ohm a square,
# head resistance in ohm m, width bias and least and longest length in um, refusing a length out of range
proc meltap::unit_hbt::straight_length {key ohms width material prefix} {
    dict with material {}
    set heads [expr {2.0 * $end / ($width * 1e-6)}]
    set length [expr {($ohms - $heads) * ($width + $bias) / $sheet}]
    if {$length < $least} {
        set lowest [expr {$sheet * $least / ($width + $bias) + $heads}]
        error "$prefix: key '$key' is $ohms ohm, below the [format %.0f $lowest] ohm of the shortest $name ($least um at $width um wide)"
    }
    if {$length > $longest} {
        set highest [expr {$sheet * $longest / ($width + $bias) + $heads}]
        error "$prefix: key '$key' is $ohms ohm, above the [format %.0f $highest] ohm of the longest straight $name ($longest um at $width um wide)"
    }
    return [snap $length]
}

# Give the resistance of a drawn rppd
proc meltap::unit_hbt::rppd_ohms {width length} {
    variable rppd_sheet
    variable rppd_end
    variable rppd_width_bias
    expr {$rppd_sheet * $length / ($width + $rppd_width_bias) + 2.0 * $rppd_end / ($width * 1e-6)}
}

# Give the resistance of a drawn rsil
proc meltap::unit_hbt::rsil_ohms {width length} {
    variable rsil_sheet
    variable rsil_end
    variable rsil_width_bias
    expr {$rsil_sheet * $length / ($width + $rsil_width_bias) + 2.0 * $rsil_end / ($width * 1e-6)}
}

# Size a square cap_cmim for a capacitance
proc meltap::unit_hbt::cmim_side {farads {key bypass}} {
    variable cmim_area
    variable cmim_edge
    variable cmim_min_side
    variable cmim_max
    if {$farads > $cmim_max} {
        error "unit_hbt: key '$key' is $farads F, above the [expr {$cmim_max * 1e12}] pF of one cap_cmim"
    }
    set a $cmim_area
    set b [expr {4.0 * $cmim_edge}]
    set side [snap [expr {(-$b + sqrt($b * $b + 4.0 * $a * $farads)) / (2.0 * $a)}]]
    if {$side < $cmim_min_side} {
        set least [cmim_farads $cmim_min_side]
        error "unit_hbt: key '$key' is $farads F, below the [format %.2f [expr {$least * 1e15}]] fF of the smallest cap_cmim"
    }
    return $side
}

# Give the capacitance of a square cap_cmim
proc meltap::unit_hbt::cmim_farads {side} {
    variable cmim_area
    variable cmim_edge
    expr {$cmim_area * $side * $side + 4.0 * $cmim_edge * $side}
}

# Round a length to the layout grid
proc meltap::unit_hbt::snap {um} {
    variable grid
    expr {round($um / $grid) * $grid}
}

# Device sizes of a unit, in um
proc meltap::unit_hbt::geometry {unit} {
    variable ballast_width
    variable stopper_width
    variable tap_width
    variable tap_length
    set sizes [dict create \
        emitters [dict get $unit emitters] \
        ballast_w $ballast_width \
        ballast_l [rppd_length ballast [dict get $unit ballast] $ballast_width] \
        stopper_w $stopper_width \
        stopper_l [rppd_length stopper [dict get $unit stopper] $stopper_width] \
        tap_w $tap_width \
        tap_l $tap_length \
        bypass_side 0]
    if {[dict get $unit bypass] > 0} {
        dict set sizes bypass_side [cmim_side [dict get $unit bypass]]
    }
    return $sizes
}

# Give where the unit's parts stand, in um, with the transistor at the origin
proc meltap::unit_hbt::places {unit} {
    variable pitch
    variable npn_half_width
    variable npn_bottom
    variable npn_top
    variable rppd_head
    variable rppd_margin
    variable rppd_side
    variable gap
    variable tree_via
    variable tree_via_rise
    variable plate_margin
    variable wide_space
    variable wide_run
    set sizes [geometry $unit]
    set span [expr {$pitch * ([dict get $sizes emitters] - 1)}]
    set ballast_x [expr {$npn_half_width + $span + $gap + $rppd_side}]
    set ballast_y [expr {-[dict get $sizes ballast_l] - $rppd_head / 2.0}]
    set tree_via_x [expr {$ballast_x + [dict get $sizes ballast_w] + $rppd_side + $tree_via / 2.0}]
    set cap_x [expr {$ballast_x + [dict get $sizes ballast_w] + $rppd_side + $gap + 3.0}]

    # Move the bypass right where the e riser of a long ballast runs beside its bottom plate for
    # more than 10 um, since M5.f then asks 0.6 um between them and the plate stands 0.5 um off
    set riser_bottom [expr {$ballast_y - $rppd_head / 2.0 - $tree_via / 2.0}]
    set plate_bottom [expr {-[dict get $sizes bypass_side] / 2.0 - $plate_margin}]
    set run [expr {-$tree_via_rise - 0.3 - max($riser_bottom, $plate_bottom)}]
    if {$run > $wide_run} {
        set cap_x [expr {max($cap_x, [snap [expr {$tree_via_x + $tree_via / 2.0 + $wide_space + $plate_margin}]])}]
    }

    dict create \
        span $span \
        tap_x [expr {-$npn_half_width - $gap - [dict get $sizes tap_w]}] \
        top [expr {$npn_top + $gap}] \
        stopper_x [expr {-[dict get $sizes stopper_w] / 2.0}] \
        stopper_y [expr {$npn_bottom - $gap - $rppd_margin - [dict get $sizes stopper_l]}] \
        ballast_x $ballast_x \
        ballast_y $ballast_y \
        ballast_mid [expr {$ballast_x + [dict get $sizes ballast_w] / 2.0}] \
        e_y [expr {$ballast_y - $rppd_head / 2.0}] \
        tree_via_x $tree_via_x \
        cap_x $cap_x
}

# Give the box that a unit's drawn shapes fill, implants left out, with the transistor at the origin
proc meltap::unit_hbt::footprint {unit} {
    variable rppd_head
    variable plate_margin
    variable tap_margin
    set sizes [geometry $unit]
    set places [places $unit]
    set x1 [expr {[dict get $places tap_x] - $tap_margin}]
    set x2 [expr {[dict get $places ballast_x] + [dict get $sizes ballast_w]}]
    set y1 [expr {min([dict get $places stopper_y], [dict get $places ballast_y]) - $rppd_head}]
    set y1 [expr {min($y1, -[dict get $sizes tap_l] / 2.0)}]
    set y2 [expr {max([dict get $places top], [dict get $sizes tap_l] / 2.0)}]
    set side [dict get $sizes bypass_side]
    if {$side > 0} {
        set x2 [expr {[dict get $places cap_x] + $side + $plate_margin}]
        set y1 [expr {min($y1, -$side / 2.0 - $plate_margin)}]
        set y2 [expr {max($y2, $side / 2.0 + $plate_margin)}]
    }
    list $x1 $y1 $x2 $y2
}

# Name a length for a cell name, as 2p44 for 2.44 um
proc meltap::unit_hbt::tag {um} {
    string map {. p} [format %g $um]
}

# List the kit PCells of a unit by role, each as name, PCell and parameters
proc meltap::unit_hbt::devices {unit} {
    set sizes [geometry $unit]
    set emitters [dict get $sizes emitters]
    set list [dict create transistor [list npn13G2_nx$emitters npn13G2 [list Nx $emitters]]]
    foreach role {ballast stopper} {
        set w [dict get $sizes ${role}_w]
        set l [dict get $sizes ${role}_l]
        dict set list $role [list rppd_w[tag $w]_l[tag $l] rppd [list w ${w}u l ${l}u b 0]]
    }
    set w [dict get $sizes tap_w]
    set l [dict get $sizes tap_l]
    dict set list tap [list ptap1_w[tag $w]_l[tag $l] ptap1 [list w ${w}u l ${l}u]]
    set side [dict get $sizes bypass_side]
    if {$side > 0} {
        dict set list bypass [list cmim_s[tag $side] cmim [list w ${side}u l ${side}u]]
    }
    return $list
}

# Give the ports, the netlist's devices and the schematic's sizes, in SPICE or in CDL
proc meltap::unit_hbt::netlist {unit lvs} {
    set sizes [geometry $unit]
    set tap_w [expr {[dict get $sizes tap_w] * 1e-6}]
    set tap_l [expr {[dict get $sizes tap_l] * 1e-6}]
    foreach role {stopper ballast} {
        set $role [list w [dict get $sizes ${role}_w]e-6 l [dict get $sizes ${role}_l]e-6 b 0 m 1]
    }
    set emitters [dict get $sizes emitters]
    if {$lvs} {
        set devices [dict create \
            QQ1 [list {c bi ei sub} npn13G2 [list le 900e-9 we 70e-9 Nx $emitters]] \
            RRS [list {b bi sub} rppd $stopper] \
            RRE [list {ei e sub} rppd $ballast] \
            RRT [list {vss sub} ptap1 [list A [expr {$tap_w * $tap_l}] P [expr {2 * ($tap_w + $tap_l)}]]]]
        set bypass CCB
    } else {
        set tap_ohms [meltap::guard_ring::tap_ohms [expr {$tap_w * $tap_l * 1e12}] [expr {2e6 * ($tap_w + $tap_l)}]]
        set devices [dict create \
            XQ1 [list {c bi ei sub} npn13G2 [list Nx $emitters]] \
            XRS [list {b bi sub} rppd $stopper] \
            XRE [list {ei e sub} rppd $ballast] \
            XRT [list {vss sub} ptap1 [list R $tap_ohms w $tap_w l $tap_l]]]
        set bypass XCB
    }
    set side [dict get $sizes bypass_side]
    if {$side > 0} {
        dict set devices $bypass [list {e ei} cap_cmim [list w ${side}e-6 l ${side}e-6 m 1]]
    }
    dict create ports {c b e vss} inner {sub} devices $devices sizes $sizes
}

# Give the DC bench's title, circuit and measures: 100 uA through each ballast and each stopper, the drop against the dict
proc meltap::unit_hbt::bench {points} {
    set lines {}
    set control {}
    set index 0
    dict for {point unit} $points {
        incr index
        check $unit
        set ballast [dict get $unit ballast]
        set stopper [dict get $unit stopper]

        # Collector and base on vcc, emitter current drawn out
        lappend lines "Xballast$index vcc vcc emitter$index 0 $point"
        lappend lines "Iemitter$index emitter$index 0 100u"

        # Collector and emitter grounded, base current pushed in, so it all flows through the stopper
        lappend lines "Xstopper$index 0 base$index 0 0 $point"
        lappend lines "Ibase$index 0 base$index 100u"

        lappend control \
            "let ballast_error_pct = 100 * ((v(xballast$index.ei) - v(emitter$index)) / 100u / $ballast - 1)" \
            "print ballast_error_pct" \
            "let stopper_error_pct = 100 * ((v(base$index) - v(xstopper$index.bi)) / 100u / $stopper - 1)" \
            "print stopper_error_pct"
    }
    list "Unit HBT tiles, ballast and stopper at DC" $lines $control
}

package provide meltap::unit_hbt 0.1
