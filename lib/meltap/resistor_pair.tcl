# Resistor pair tile: dict check, segment sizes and netlist

source [file join [file dirname [info script]] keys.tcl]
source [file join [file dirname [info script]] unit_hbt.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval meltap::resistor_pair {
    variable required {width value segments}
    variable optional {}

    # The kit's rppd PCell takes 0.5 um at least; the schematic holds eight segments a resistor
    variable least_width 0.5
    variable widest 10.0
    variable most_segments 8

    # The row's pitch beyond the segment width, the rppd PCell's implant margins, and the
    # clearance and width of the guard ring round them, in um
    variable gap 0.8
    variable implant_side 0.2
    variable implant_end 0.61
    variable clearance 1.5
    variable ring 0.6
}

# Refuse a dict that the tile cannot draw
proc meltap::resistor_pair::check {pair} {
    variable required
    variable optional
    variable least_width
    variable widest
    variable most_segments
    meltap::keys::check resistor_pair "resistor pair" $pair $required $optional

    set width [dict get $pair width]
    if {$width < $least_width || $width > $widest} {
        error "resistor_pair: key 'width' is $width um; rppd takes $least_width to $widest um here"
    }
    meltap::keys::on_grid resistor_pair width $width
    set segments [dict get $pair segments]
    if {![string is integer -strict $segments] || $segments < 2 || $segments > $most_segments || $segments % 2} {
        error "resistor_pair: key 'segments' is $segments; give an even whole number from 2 to $most_segments, so that the row is ABBA repeated"
    }
    geometry $pair
    return $pair
}

# Size the segments, in um
proc meltap::resistor_pair::geometry {pair} {
    set width [dict get $pair width]
    set value [dict get $pair value]
    set segments [dict get $pair segments]
    if {$value <= 0} {
        error "resistor_pair: key 'value' is $value ohm; a resistor must be positive"
    }
    set each [expr {double($value) / $segments}]
    if {[catch {meltap::unit_hbt::rppd_length value $each $width resistor_pair} length]} {
        regsub {^.*? ohm, } $length {} limit
        error "resistor_pair: key 'value' is $value ohm in $segments segments of [format %g $each] ohm each, $limit"
    }
    dict create width $width length $length segments $segments
}

# Give the row from left to right, a dummy at each end and ABBA between
proc meltap::resistor_pair::row {pair} {
    set order {dummy1}
    for {set group 0} {$group < [dict get $pair segments] / 2} {incr group} {
        lappend order a[expr {2 * $group + 1}] b[expr {2 * $group + 1}] b[expr {2 * $group + 2}] a[expr {2 * $group + 2}]
    }
    lappend order dummy2
}

# Give the inner box of the guard ring round the row, with the first segment's lower left at the origin
proc meltap::resistor_pair::ring_box {pair} {
    variable gap
    variable implant_side
    variable implant_end
    variable clearance
    set sizes [geometry $pair]
    set w [dict get $sizes width]
    set last [expr {[llength [row $pair]] - 1}]
    list [expr {-$implant_side - $clearance}] [expr {-$implant_end - $clearance}] \
        [expr {$last * ($w + $gap) + $w + $implant_side + $clearance}] \
        [expr {[dict get $sizes length] + $implant_end + $clearance}]
}

# List the kit PCells of a pair by role, and the ring's text cell
proc meltap::resistor_pair::devices {pair} {
    set sizes [geometry $pair]
    set w [dict get $sizes width]
    set l [dict get $sizes length]
    dict create \
        segment [list rppd_w[meltap::unit_hbt::tag $w]_l[meltap::unit_hbt::tag $l] rppd [list w ${w}u l ${l}u b 0]] \
        {*}[meltap::guard_ring::devices {}]
}

# Give the ports, the netlist's devices and the schematic's sizes
proc meltap::resistor_pair::netlist {pair lvs} {
    variable ring
    set sizes [geometry $pair]
    set segments [dict get $sizes segments]
    set rppd [list w [dict get $sizes width]e-6 l [dict get $sizes length]e-6 b 0 m 1]
    set prefix [expr {$lvs ? "R" : "X"}]
    set devices [dict create]

    # Chain each resistor's segments from its first port to its second; '*' is an inner net
    foreach resistor {a b} {
        set name [string toupper $resistor]
        for {set index 1} {$index <= $segments} {incr index} {
            set from [expr {$index == 1 ? "${resistor}1" : "*"}]
            set to [expr {$index == $segments ? "${resistor}2" : "*"}]
            dict set devices ${prefix}R$name$index [list [list $from $to sub] rppd $rppd]
        }
    }

    # Short each dummy's ends to vss over the substrate
    foreach index {1 2} {
        dict set devices ${prefix}RD$index [list {vss vss sub} rppd $rppd]
    }

    # Tie the substrate under the row through the ring's ptap1
    lassign [ring_box $pair] x1 y1 x2 y2
    lassign [meltap::guard_ring::tap_device [expr {$x2 - $x1}] [expr {$y2 - $y1}] $ring $lvs] tap tap_sizes
    dict set devices {*}$tap
    dict create ports {a1 a2 b1 b2 vss} devices $devices sizes [dict merge $sizes $tap_sizes]
}

# Give the DC bench's title, circuit and measures: 100 uA through A and through B, each against the other and against the dict
proc meltap::resistor_pair::bench {points} {
    set lines {}
    set control {}
    set index 0
    dict for {point pair} $points {
        incr index
        check $pair
        set value [dict get $pair value]

        # Push the current in at the first port and take it out at the second, held at vss
        lappend lines "Xpair$index a1_$index 0 b1_$index 0 0 $point"
        lappend lines "Ia$index 0 a1_$index 100u"
        lappend lines "Ib$index 0 b1_$index 100u"

        lappend control \
            "let mismatch_pct = 200 * (v(a1_$index) - v(b1_$index)) / (v(a1_$index) + v(b1_$index))" \
            "print mismatch_pct" \
            "let value_error_pct = 100 * ((v(a1_$index) + v(b1_$index)) / 2 / 100u / $value - 1)" \
            "print value_error_pct"
    }
    list "Resistor pairs at DC" $lines $control
}

package provide meltap::resistor_pair 0.1
