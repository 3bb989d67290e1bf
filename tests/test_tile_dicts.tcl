# Guard ring and resistor pair dict refusals and sizes

source $root/lib/meltap/points.tcl
source $root/lib/meltap/guard_ring.tcl
source $root/lib/meltap/resistor_pair.tcl

set ring {width 10 height 10 ring 0.6}
set pair {width 2 value 1500 segments 4}

# Accept the swept sets
foreach tile {guard_ring resistor_pair} {
    dict for {point values} [set meltap::points::$tile] {
        test "accepts $point" [list meltap::${tile}::check $values] ok
    }
}

# Refuse missing keys and garbled values, naming the key
foreach key {width height ring} {
    test "ring refuses a dict without $key" [list meltap::guard_ring::check [dict remove $ring $key]] error "*'$key' is missing*"
}
foreach key {width value segments} {
    test "pair refuses a dict without $key" [list meltap::resistor_pair::check [dict remove $pair $key]] error "*'$key' is missing*"
}
test "ring refuses a value with a unit" {meltap::guard_ring::check [dict replace $ring ring 0.6um]} error "*'ring' is '0.6um'*not a number*"
test "pair refuses a value with a unit" {meltap::resistor_pair::check [dict replace $pair value 1.5k]} error "*'value' is '1.5k'*not a number*"
test "ring refuses an odd-length list" {meltap::guard_ring::check {width 10 height}} error "*not a list of key and value pairs*"
test "pair refuses an unknown key" {meltap::resistor_pair::check [dict replace $pair well 1]} error "*'well' is not a key*"

# Hold the ring to a contact in its Activ, 0.30 um
test "ring refuses a ring of 0.295 um" {meltap::guard_ring::check [dict replace $ring ring 0.295]} error "*'ring' is 0.295 um, narrower than the 0.3 um*"
test "ring accepts a ring of 0.3 um" {meltap::guard_ring::check [dict replace $ring ring 0.3]} ok

# Hold the box to the side's own contact and the least hole in pSD, 0.56 um
test "ring refuses a width of 0.555 um" {meltap::guard_ring::check [dict replace $ring width 0.555]} error "*'width' is 0.555 um, too small*0.56 um at least*"
test "ring refuses a height of 0.555 um" {meltap::guard_ring::check [dict replace $ring height 0.555]} error "*'height' is 0.555 um, too small*"
test "ring accepts a box of 0.56 um" {meltap::guard_ring::check [dict replace $ring width 0.56 height 0.56]} ok
test "ring refuses a width of 1000.005 um" {meltap::guard_ring::check [dict replace $ring width 1000.005]} error "*'width' is 1000.005 um, above*"
test "ring refuses a width off the grid" {meltap::guard_ring::check [dict replace $ring width 10.002]} error "*'width' is 10.002 um, off the 0.005 um grid*"
test "ring refuses a well of 2" {meltap::guard_ring::check [dict replace $ring well 2]} error "*'well' is 2*"
test "ring accepts a well of 1" {meltap::guard_ring::check [dict replace $ring well 1]} ok

# Place the n-well ring outside the p+ ring
test "ring reaches further with its n-well ring" {
    set plain [meltap::guard_ring::reach $ring]
    set welled [meltap::guard_ring::reach [dict replace $ring well 1]]
    if {$plain != 0.6 || $welled <= $plain + 0.6} {
        error "reach is $plain without and $welled with the n-well ring"
    }
} ok

# Hold the pair's width to the rppd PCell's 0.5 um and the tile's 10 um
test "pair refuses a width of 0.495 um" {meltap::resistor_pair::check [dict replace $pair width 0.495]} error "*'width' is 0.495 um*0.5 to 10*"
test "pair accepts a width of 0.5 um" {meltap::resistor_pair::check [dict replace $pair width 0.5 value 3000]} ok
test "pair refuses a width of 10.005 um" {meltap::resistor_pair::check [dict replace $pair width 10.005]} error "*'width' is 10.005 um*"

# Hold segments to an even count from 2 to 8
foreach {segments expect} {0 error 1 error 2 ok 3 error 8 ok 10 error 2.5 error} {
    test "pair [expr {$expect eq {ok} ? {accepts} : {refuses}}] $segments segments" \
        [list meltap::resistor_pair::check [dict replace $pair segments $segments]] $expect "*'segments' is $segments*"
}

# Refuse a value whose segments fall below the shortest rppd, naming the value
test "pair refuses 400 ohm in four segments at 1 um" {meltap::resistor_pair::check {width 1 value 400 segments 4}} error "*'value' is 400 ohm in 4 segments of 100 ohm each, below the 199 ohm of the shortest rppd*"
test "pair accepts 400 ohm in two segments at 1 um" {meltap::resistor_pair::check {width 1 value 400 segments 2}} ok
test "pair refuses a negative value" {meltap::resistor_pair::check [dict replace $pair value -1500]} error "*'value' is -1500 ohm*"

# Order the row as dummies round ABBA
test "pair of two segments is ABBA between dummies" {
    set row [meltap::resistor_pair::row {width 1 value 400 segments 2}]
    if {$row ne {dummy1 a1 b1 b2 a2 dummy2}} {
        error "row is $row"
    }
} ok
test "pair of four segments is ABBAABBA between dummies" {
    set row [meltap::resistor_pair::row $pair]
    if {$row ne {dummy1 a1 b1 b2 a2 a3 b3 b4 a4 dummy2}} {
        error "row is $row"
    }
} ok

# Compare a segment with a hand value: 1500 ohm in 4 segments at 2 um wide
test "pair segment length matches a hand value" {
    set length [dict get [meltap::resistor_pair::geometry $pair] length]
    near $length [expr {(375 - 70.0 / 2) * 2.006 / 260}] 0.005
} ok

# Compare the ring's ptap1 with hand values: a 1.16 um square less its 0.56 um hole
test "ring tap area and perimeter match a hand value" {
    set tap [meltap::guard_ring::tap 0.56 0.56 0.3]
    near [dict get $tap area] [expr {1.16 * 1.16 - 0.56 * 0.56}] 1e-9
    near [dict get $tap perimeter] [expr {4 * 1.16 + 4 * 0.56}] 1e-9
} ok
test "ring tap resistance matches the kit's ptap1 default" {
    near [meltap::guard_ring::tap_ohms [expr {0.78 * 0.78}] [expr {4 * 0.78}]] 262.8 0.1
} ok

# Hold the pair's ring to the kit's KLayout LVS extraction of the w1 point, 23.19 um2 and 77.3 um
test "pair ring tap matches the kit's extraction" {
    lassign [meltap::resistor_pair::ring_box {width 1 value 400 segments 2}] x1 y1 x2 y2
    set tap [meltap::guard_ring::tap [expr {$x2 - $x1}] [expr {$y2 - $y1}] $meltap::resistor_pair::ring]
    near [dict get $tap area] 23.19 1e-6
    near [dict get $tap perimeter] 77.3 1e-6
} ok

# Put one ptap1 from vss to the substrate in both netlists of the ring and the pair
foreach {tile values} [list guard_ring $ring resistor_pair $pair] {
    foreach {lvs name parameters} {1 RRT {A P} 0 XRT R} {
        test "$tile [expr {$lvs ? {CDL} : {SPICE}}] holds its ring's ptap1" {
            set devices [dict get [meltap::${tile}::netlist $values $lvs] devices]
            lassign [dict get $devices $name] nodes model sizes
            if {$nodes ne {vss sub} || $model ne "ptap1" || [dict keys $sizes] ne $parameters} {
                error "$name is '$nodes $model $sizes'"
            }
        } ok
    }
}
