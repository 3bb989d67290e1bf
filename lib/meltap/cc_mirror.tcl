# Common-centroid mirror tile: dict check, placement and netlist

source [file join [file dirname [info script]] keys.tcl]
source [file join [file dirname [info script]] unit_hbt.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval meltap::cc_mirror {
    variable required {ratio units emitters ballast bypass stopper}
    variable optional {vcc vbias}
    variable most_units 256

    # Replica units a side: two rows up to 12, four rows from 16, each row whole ABBA groups
    variable least_replicas 4
    variable most_replicas 32
    variable four_rows 16

    # Space between neighbouring unit boxes, clearance of the ring round them and the ring's width, in um
    variable space 2.0
    variable clearance 2.0
    variable ring 1.0

    # Base feed of the DC bench. An ngspice operating point of one schematic unit at typical, its
    # collector at 1.2 V and its emitter at 0, gives 128 uA at 1.046 V, the sizing's 8.2 mA a half
    # over 64 units, so the replicas run at the array's current density.
    variable base_feed 1.046

    # Rails of each net as layer, the centres of its near and far slots and its width, in um: the
    # collector's above the collector port, the base's and the emitter's below the lowest port.
    # Row r takes the near slots for A when r is even and for B when r is odd, so that each odd
    # row is the row below it with A and B exchanged.
    variable rails {
        c {metal3 {1.1 2.8} 1.2}
        b {metal3 {-0.9 -2.0} 0.6}
        e {metal3 {-3.3 -5.3} 1.5}
    }
}

# Refuse a dict that the tile cannot draw
proc meltap::cc_mirror::check {mirror} {
    variable required
    variable optional
    variable most_units
    variable least_replicas
    variable most_replicas
    variable four_rows
    meltap::keys::check cc_mirror "common-centroid mirror" $mirror $required $optional

    set units [dict get $mirror units]
    if {![string is integer -strict $units] || $units < 1 || $units > $most_units} {
        error "cc_mirror: key 'units' is $units; give the array's unit count, a whole number from 1 to $most_units"
    }
    set ratio [dict get $mirror ratio]
    if {![string is integer -strict $ratio] || $ratio < 1 || $units % $ratio} {
        error "cc_mirror: key 'ratio' is $ratio; give a whole number that divides the $units units of the array, so that the replica is a count of units"
    }
    set replicas [expr {$units / $ratio}]
    set rows [expr {$replicas < $four_rows ? 2 : 4}]
    if {$replicas < $least_replicas || $replicas > $most_replicas || $replicas % (2 * $rows)} {
        error "cc_mirror: ratio $ratio leaves $replicas replica units a side; the pattern holds $least_replicas to $most_replicas, a multiple of 4 in two rows below $four_rows and a multiple of 8 in four rows from $four_rows, so that every row is whole ABBA groups"
    }
    meltap::unit_hbt::check_within cc_mirror $mirror
    return $mirror
}

# Give the replica units of one side
proc meltap::cc_mirror::replicas {mirror} {
    expr {[dict get $mirror units] / [dict get $mirror ratio]}
}

# Give the rows of the pattern
proc meltap::cc_mirror::rows {mirror} {
    variable four_rows
    expr {[replicas $mirror] < $four_rows ? 2 : 4}
}

# Give the roles of each row from the bottom: a dummy at each end, ABBA groups between them
# in even rows and BAAB groups in odd rows
proc meltap::cc_mirror::pattern {mirror} {
    set rows [rows $mirror]
    set groups [expr {[replicas $mirror] / $rows / 2}]
    set pattern {}
    for {set row 0} {$row < $rows} {incr row} {
        set group [expr {$row % 2 ? {b a a b} : {a b b a}}]
        lappend pattern [concat dummy [lrepeat $groups {*}$group] dummy]
    }
    return $pattern
}

# Give the rails of each net in unit coordinates, as layer, slot centres and width
proc meltap::cc_mirror::rails {mirror} {
    variable rails
    lassign [port_reach $mirror] lowest highest
    set placed [dict create]
    dict for {net rail} $rails {
        lassign $rail layer slots width
        set from [expr {$net eq "c" ? $highest : $lowest}]
        dict set placed $net [list $layer [lmap offset $slots {expr {$from + $offset}}] $width]
    }
    return $placed
}

# Give the bottom of the lowest port, the base's or the emitter's, and the top of the collector port,
# from the unit tile's own offsets
proc meltap::cc_mirror::port_reach {mirror} {
    set sizes [meltap::unit_hbt::geometry [meltap::unit_hbt::unit_of $mirror]]
    set head $meltap::unit_hbt::rppd_head
    set stopper_bottom [expr {$meltap::unit_hbt::npn_bottom - $meltap::unit_hbt::gap - $meltap::unit_hbt::rppd_margin \
        - [dict get $sizes stopper_l] - $head}]
    set ballast_bottom [expr {-[dict get $sizes ballast_l] - 1.5 * $head}]
    list [expr {min($stopper_bottom, $ballast_bottom)}] [expr {$meltap::unit_hbt::npn_top + $meltap::unit_hbt::gap}]
}

# Give the rails' extent below and above the unit's origin, in um
proc meltap::cc_mirror::rail_span {mirror} {
    set low Inf
    set high -Inf
    dict for {net rail} [rails $mirror] {
        lassign $rail layer slots width
        foreach centre $slots {
            set low [expr {min($low, $centre - $width / 2.0)}]
            set high [expr {max($high, $centre + $width / 2.0)}]
        }
    }
    list $low $high
}

# Give the band that a row fills from the unit's origin: its box and its rails, in um
proc meltap::cc_mirror::band {mirror} {
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $mirror]] x1 y1 x2 y2
    lassign [rail_span $mirror] low high
    list [expr {min($y1, $low)}] [expr {max($y2, $high)}]
}

# Give the pitch in x and y, from the unit's box, the rails and the space between rows
proc meltap::cc_mirror::pitch {mirror} {
    variable space
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $mirror]] x1 y1 x2 y2
    lassign [band $mirror] low high
    list [expr {$x2 - $x1 + $space}] [expr {$high - $low + $space}]
}

# Give every unit as its instance name, role, row, column and origin, row by row from the lower
# left; the rows' bands start at the origin
proc meltap::cc_mirror::placement {mirror} {
    lassign [pitch $mirror] pitch_x pitch_y
    lassign [meltap::unit_hbt::footprint [meltap::unit_hbt::unit_of $mirror]] x1
    lassign [band $mirror] low
    set count [dict create a 0 b 0 dummy 0]
    set placed {}
    set row 0
    foreach roles [pattern $mirror] {
        set column 0
        foreach role $roles {
            dict incr count $role
            lappend placed [list mirror_$role[dict get $count $role] $role $row $column \
                [expr {$column * $pitch_x - $x1}] [expr {$row * $pitch_y - $low}]]
            incr column
        }
        incr row
    }
    return $placed
}

# Give the mean origin of the units of one role
proc meltap::cc_mirror::centroid {mirror role} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    foreach unit [placement $mirror] {
        lassign $unit name unit_role row column x y
        if {$unit_role eq $role} {
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            incr count
        }
    }
    list [expr {$sum_x / $count}] [expr {$sum_y / $count}]
}

# Give the inner box of the guard ring round the rows
proc meltap::cc_mirror::ring_box {mirror} {
    variable space
    variable clearance
    lassign [pitch $mirror] pitch_x pitch_y
    set columns [llength [lindex [pattern $mirror] 0]]
    set rows [rows $mirror]
    list [expr {-$clearance}] [expr {-$clearance}] \
        [expr {$columns * $pitch_x - $space + $clearance}] [expr {$rows * $pitch_y - $space + $clearance}]
}

# List the kit PCells of a mirror by role: the unit's and the ring's text cell
proc meltap::cc_mirror::devices {mirror} {
    dict merge [meltap::unit_hbt::devices [meltap::unit_hbt::unit_of $mirror]] [meltap::guard_ring::devices {}]
}

# Give the ports, the netlist's devices and the schematic's sizes
proc meltap::cc_mirror::netlist {mirror lvs} {
    variable ring
    set unit [meltap::unit_hbt::unit_of $mirror]
    set replicas [replicas $mirror]
    set dummies [expr {2 * [rows $mirror]}]
    set sizes [dict merge [meltap::unit_hbt::geometry $unit] \
        [dict create units [dict get $mirror units] ratio [dict get $mirror ratio] replicas $replicas dummies $dummies]]

    # Hang each side's replicas on its own nets and the dummies on vss, each on the substrate of the ring
    set devices [dict create]
    for {set index 0} {$index < $replicas} {incr index} {
        dict set devices XA$replicas\[$index\] [list {ca ba ea vss sub} unit_hbt {}]
        dict set devices XB$replicas\[$index\] [list {cb bb eb vss sub} unit_hbt {}]
    }
    for {set index 0} {$index < $dummies} {incr index} {
        dict set devices XD$replicas\[$index\] [list {vss vss vss vss sub} unit_hbt {}]
    }
    lassign [ring_box $mirror] x1 y1 x2 y2
    lassign [meltap::guard_ring::tap_device [expr {$x2 - $x1}] [expr {$y2 - $y1}] $ring $lvs] tap tap_sizes
    dict set devices {*}$tap
    dict create ports {ca ba ea cb bb eb vss} devices $devices sizes [dict merge $sizes $tap_sizes]
}

# Give the DC bench's title, circuit and measures: both sides at one base-feed voltage, A's collector current against B's
proc meltap::cc_mirror::bench {points} {
    variable base_feed

    # Relax abstol to ngspice's own 1 pA. With the header's 1 fA and reltol 1e-6, the operating
    # point of the extracted mirror fails gmin and source stepping at fast_cold. Where both converge,
    # 1 pA moves the figure by under 1e-7 %.
    set lines [list ".option abstol=1e-12"]
    set control {}
    set index 0
    dict for {point mirror} $points {
        incr index
        check $mirror

        # Collectors on vdd through a source each, base feeds on one voltage, emitters on vss
        lappend lines "Xmirror$index ca$index base$index 0 cb$index base$index 0 0 $point"
        lappend lines "Vca$index ca$index 0 {vdd}"
        lappend lines "Vcb$index cb$index 0 {vdd}"
        lappend lines "Vbase$index base$index 0 $base_feed"

        lappend control \
            "let mismatch_pct = 200 * (i(vca$index) - i(vcb$index)) / (i(vca$index) + i(vcb$index))" \
            "print mismatch_pct"
    }
    list "Common-centroid mirrors at DC, one base-feed voltage" $lines $control
}

package provide meltap::cc_mirror 0.1
