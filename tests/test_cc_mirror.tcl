# Common-centroid mirror dict refusals, placement and netlist

source $root/lib/meltap/points.tcl
source $root/lib/meltap/cc_mirror.tcl

set mirror {ratio 8 units 64 emitters 1 ballast 1954.4 bypass 0.613e-12 stopper 500}

# Accept the swept set
dict for {point values} $meltap::points::cc_mirror {
    test "mirror accepts $point" [list meltap::cc_mirror::check $values] ok
}

# Refuse missing keys and garbled values, naming the key
foreach key {ratio units emitters ballast bypass stopper} {
    test "mirror refuses a dict without $key" [list meltap::cc_mirror::check [dict remove $mirror $key]] error "*'$key' is missing*"
}
test "mirror refuses a value with a unit" {meltap::cc_mirror::check [dict replace $mirror ballast 1.95k]} error "*'ballast' is '1.95k'*not a number*"
test "mirror refuses an unknown key" {meltap::cc_mirror::check [dict replace $mirror replicas 8]} error "*'replicas' is not a key*"
test "mirror accepts the supplies" {meltap::cc_mirror::check [dict replace $mirror vcc 1.2 vbias 3.3]} ok

# Hold the array to a whole count from 1 to 256
test "mirror refuses 0 units" {meltap::cc_mirror::check [dict replace $mirror units 0]} error "*'units' is 0*1 to 256*"
test "mirror refuses 64.5 units" {meltap::cc_mirror::check [dict replace $mirror units 64.5]} error "*'units' is 64.5*whole number*"
test "mirror accepts 256 units" {meltap::cc_mirror::check [dict replace $mirror units 256]} ok
test "mirror refuses 257 units" {meltap::cc_mirror::check [dict replace $mirror units 257]} error "*'units' is 257*1 to 256*"

# Hold the ratio to a whole number that divides the array
test "mirror refuses a ratio of 8.5" {meltap::cc_mirror::check [dict replace $mirror ratio 8.5]} error "*'ratio' is 8.5*whole number that divides the 64 units*"
test "mirror refuses a ratio of 0" {meltap::cc_mirror::check [dict replace $mirror ratio 0]} error "*'ratio' is 0*"
test "mirror refuses a ratio of 3 over 64 units" {meltap::cc_mirror::check [dict replace $mirror ratio 3]} error "*'ratio' is 3*divides the 64 units*"
test "mirror refuses a ratio of 6 over 64 units" {meltap::cc_mirror::check [dict replace $mirror ratio 6]} error "*'ratio' is 6*divides the 64 units*"

# Hold the replicas a side to 4 to 32, a multiple of 4 in two rows and of 8 in four rows
foreach {units ratio replicas expect} {
    64 32 2 error
    64 16 4 ok
    48 8 6 error
    96 8 12 ok
    160 8 20 error
    192 8 24 ok
    128 4 32 ok
    160 4 40 error
} {
    test "mirror [expr {$expect eq {ok} ? {accepts} : {refuses}}] $replicas replicas a side" \
        [list meltap::cc_mirror::check [dict replace $mirror units $units ratio $ratio]] $expect \
        "*ratio $ratio leaves $replicas replica units a side; the pattern holds 4 to 32*"
}

# Pass the unit's refusals on under the mirror's name
test "mirror refuses emitters 11" {meltap::cc_mirror::check [dict replace $mirror emitters 11]} error "cc_mirror: key 'emitters' is 11*"
test "mirror refuses a ballast of 199 ohm" {meltap::cc_mirror::check [dict replace $mirror ballast 199]} error "cc_mirror: key 'ballast' is 199 ohm, below*"

# Order the rows as ABBA and BAAB in turn, a dummy at each end of every row
test "mirror at n = 8 is ABBA over BAAB between dummies" {
    set pattern [meltap::cc_mirror::pattern $mirror]
    if {$pattern ne {{dummy a b b a a b b a dummy} {dummy b a a b b a a b dummy}}} {
        error "pattern is $pattern"
    }
} ok
test "mirror at n = 4 stands in four rows" {
    set pattern [meltap::cc_mirror::pattern [dict replace $mirror ratio 4]]
    if {[llength $pattern] != 4 || [lindex $pattern 2] ne [lindex $pattern 0] || [lindex $pattern 3] ne [lindex $pattern 1]} {
        error "pattern is $pattern"
    }
} ok

# Place 2m replicas and two dummies a row, each name once
foreach {units ratio} {64 4 64 8 64 16 96 8 192 8 128 4} {
    test "mirror places every unit of $units over $ratio" {
        set values [dict replace $mirror units $units ratio $ratio]
        set placed [meltap::cc_mirror::placement $values]
        set replicas [expr {$units / $ratio}]
        set rows [meltap::cc_mirror::rows $values]
        foreach role {a b dummy} count [list $replicas $replicas [expr {2 * $rows}]] {
            set names {}
            foreach unit $placed {
                if {[lindex $unit 1] eq $role} {
                    lappend names [lindex $unit 0]
                }
            }
            set wanted {}
            for {set index 1} {$index <= $count} {incr index} {
                lappend wanted mirror_$role$index
            }
            if {[lsort -dictionary $names] ne $wanted} {
                error "$role units are $names, not mirror_${role}1 to mirror_$role$count"
            }
        }
        llength $placed
    } ok
}

# Put the centroids of A and B on one point, the middle of the rows
foreach {units ratio} {64 4 64 8 64 16 96 8 192 8 128 4} {
    test "mirror of $units over $ratio has one centroid" {
        set values [dict replace $mirror units $units ratio $ratio]
        lassign [meltap::cc_mirror::centroid $values a] ax ay
        lassign [meltap::cc_mirror::centroid $values b] bx by
        lassign [meltap::cc_mirror::centroid $values dummy] dx dy
        near $ax $bx 1e-9
        near $ay $by 1e-9
        near $ax $dx 1e-9
        near $ay $dy 1e-9
    } ok
}

# Hand value of the centroid at n = 16: six columns at 37.99 um, rows at 27.69 um, the unit's
# transistor 5.48 um from its box's left and 15.01 um above its band's bottom
test "mirror centroid at n = 16 is at the hand value" {
    lassign [meltap::cc_mirror::centroid [dict replace $mirror ratio 16] a] x y
    near $x [expr {2.5 * 37.99 + 5.48}] 1e-9
    near $y [expr {0.5 * 27.69 + 15.01}] 1e-9
} ok

# Hang m units on each side, the dummies on vss, and the ring's tap
test "mirror netlist holds the replicas, the dummies and the tap" {
    set description [meltap::cc_mirror::netlist [dict replace $mirror ratio 16] 0]
    set devices [dict get $description devices]
    if {[dict get $description ports] ne {ca ba ea cb bb eb vss}} {
        error "ports are [dict get $description ports]"
    }
    if {[dict size $devices] != 4 + 4 + 4 + 1} {
        error "[dict size $devices] devices: [dict keys $devices]"
    }
    foreach {name nodes} {XA4\[0\] {ca ba ea vss sub} XB4\[3\] {cb bb eb vss sub} XD4\[3\] {vss vss vss vss sub} XRT {vss sub}} {
        if {[lindex [dict get $devices $name] 0] ne $nodes} {
            error "$name is on [lindex [dict get $devices $name] 0]"
        }
    }
} ok

# Write one mirror a point into the bench, each with its own collector sources
test "mirror bench has a mirror and a figure a point" {
    lassign [meltap::cc_mirror::bench $meltap::points::cc_mirror] title lines control
    set mirrors [llength [lsearch -all $lines Xmirror*]]
    set figures [llength [lsearch -all $control "print mismatch_pct"]]
    if {$mirrors != 3 || $figures != 3} {
        error "$mirrors mirrors and $figures figures"
    }
} ok
