# Swept sets of the tiles

namespace eval meltap::points {
    variable tiles {unit_hbt guard_ring resistor_pair tree_array cc_mirror shielded_strap enable_switch}

    # The load line puts 0.40 to 0.50 V across each ballast, so the ballast runs from 1400 ohm
    # (32 units at 0.40 V) to 4000 ohm (64 units at 0.50 V). The largest bypass share is 40 pF
    # per half spread over the smallest array of 32 units.
    variable unit_hbt [dict create \
        unit_hbt_e1_b1400_s100         {emitters 1 ballast 1400 bypass 0        stopper 100} \
        unit_hbt_e1_b4000_s1000_c1p25  {emitters 1 ballast 4000 bypass 1.25e-12 stopper 1000} \
        unit_hbt_e4_b1400_s1000_c1p25  {emitters 4 ballast 1400 bypass 1.25e-12 stopper 1000} \
        unit_hbt_e4_b4000_s100         {emitters 4 ballast 4000 bypass 0        stopper 100}]

    # The least box and ring that the kit allows, a ring with its n-well ring, and a ring
    # round a 64-unit array of 8 by 8 units near 11 um square
    variable guard_ring [dict create \
        guard_ring_0p56x0p56_r0p3      {width 0.56 height 0.56 ring 0.3} \
        guard_ring_20x10_r0p6_well     {width 20 height 10 ring 0.6 well 1} \
        guard_ring_100x100_r1          {width 100 height 100 ring 1}]

    # R3 (400 ohm) at 1 um, R1 of the first sizing (1463 ohm) at 2 um, and R2 (3200 ohm) at 5 um,
    # the widest that the pair mismatch of R1 and R2 needs
    variable resistor_pair [dict create \
        resistor_pair_w1_r400_s2       {width 1 value 400 segments 2} \
        resistor_pair_w2_r1500_s4      {width 2 value 1500 segments 4} \
        resistor_pair_w5_r3200_s4      {width 5 value 3200 segments 4}]

    # The unit of the first sizing at a 0.25 V drop, 1954.4 ohm of ballast, 0.613 pF of bypass and
    # 500 ohm of stopper, in arrays of 4, 16 and 64
    variable tree_array [dict create \
        tree_array_u4                  {units 4 emitters 1 ballast 1954.4 bypass 0.613e-12 stopper 500} \
        tree_array_u16                 {units 16 emitters 1 ballast 1954.4 bypass 0.613e-12 stopper 500} \
        tree_array_u64                 {units 64 emitters 1 ballast 1954.4 bypass 0.613e-12 stopper 500}]

    # The replicas of both halves for the ratios of the sizing study, 4, 8 and 16, over an array of
    # 64 units, each the tree array's unit with its bypass
    variable cc_mirror [dict create \
        cc_mirror_n4                   {ratio 4 units 64 emitters 1 ballast 1954.4 bypass 0.613e-12 stopper 500} \
        cc_mirror_n8                   {ratio 8 units 64 emitters 1 ballast 1954.4 bypass 0.613e-12 stopper 500} \
        cc_mirror_n16                  {ratio 16 units 64 emitters 1 ballast 1954.4 bypass 0.613e-12 stopper 500}]

    # A bias strap on Metal3 and an RF strap on TopMetal2, each 50 and 400 um long, one length of
    # each over a grounded plane: Metal1 under the Metal3 strap, Metal5 under the TopMetal2 one
    variable shielded_strap [dict create \
        shielded_strap_m3_l50_p1       {metal 3 width 1 length 50 spacing 1 shield 1 plane 1} \
        shielded_strap_m3_l400         {metal 3 width 1 length 400 spacing 1 shield 1} \
        shielded_strap_tm2_l50         {metal 7 width 4 length 50 spacing 3 shield 3} \
        shielded_strap_tm2_l400_p5     {metal 7 width 4 length 400 spacing 3 shield 3 plane 5}]

    # The switch of the driver's bias supply: the widest PMOS of one PCell, 7.2 ohm at slow_hot
    # before its wiring, and 80 kohm of pull-up, which draws 37 uA at typical
    variable enable_switch [dict create \
        enable_switch_w1000_r80k       {width 1000 pullup 80000}]
}

# List every point of every tile
proc meltap::points::names {} {
    variable tiles
    set names {}
    foreach tile $tiles {
        variable $tile
        lappend names {*}[dict keys [set $tile]]
    }
    return $names
}

# Name the tile of a point
proc meltap::points::tile {point} {
    variable tiles
    foreach tile $tiles {
        variable $tile
        if {[dict exists [set $tile] $point]} {
            return $tile
        }
    }
    error "'$point' is not a point of any tile ([join [names] {, }])"
}

# Give the dict of a point, refusing a point of another tile
proc meltap::points::dict_of {point {expected ""}} {
    set tile [tile $point]
    if {$expected ne "" && $tile ne $expected} {
        error "'$point' is a point of $tile, not of $expected"
    }
    variable $tile
    dict get [set $tile] $point
}

package provide meltap::points 0.1
