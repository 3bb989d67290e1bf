# Layout check on the built resistor pair and on broken copies of it

set layout_point resistor_pair_w2_r1500_s4
set layout_scratch $root/build/tests/layout_check
file delete -force $layout_scratch
file mkdir $layout_scratch

# Run the layout check on one GDS; return its PASS line, or raise its FAIL line
proc layout_check {layout {cell ""}} {
    global root env layout_scratch layout_point
    if {$cell eq ""} {
        set cell $layout_point
    }
    set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    set env(MELTAP_LAYOUT) $layout
    set env(MELTAP_CELL) $cell
    set env(MELTAP_SCRATCH) $layout_scratch/[file rootname [file tail $layout]]
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc $root/scripts/layout_check.tcl </dev/null 2>@1} output]
    unset env(MELTAP_LAYOUT) env(MELTAP_CELL) env(MELTAP_SCRATCH)
    set verdict [lindex [regexp -all -inline -line {^layout_check\.tcl: .*: (?:PASS|FAIL).*$} $output] end]
    if {$code} {
        error "exit non-zero: $verdict"
    }
    if {![string match "*: PASS*" $verdict]} {
        error "exit 0 without a PASS line: $output"
    }
    return $verdict
}

# Write a broken copy of the built pair with a case script, each setting given as key value
proc broken_pair {name script args} {
    global root layout_scratch layout_point
    set output $layout_scratch/$name.gds
    set settings {}
    foreach {key value} $args {
        lappend settings -rd $key=$value
    }
    if {[catch {exec klayout -zz -rd source=$root/build/gds/$layout_point.gds -rd output=$output {*}$settings -r $root/tests/cases/$script 2>@1} message]} {
        error "case script $script stopped: $message"
    }
    return $output
}

# Pass the built pair
test "layout check passes the built pair" {
    layout_check $root/build/gds/$layout_point.gds
} ok

# Hold the centroid to one grid step, moving one side and then the other
test "layout check passes A's centroid 5 nm off" {
    layout_check [broken_pair a_off_5nm shift_centroid.py side a axis x offset 0.005]
} ok
test "layout check fails A's centroid 10 nm off" {
    layout_check [broken_pair a_off_10nm shift_centroid.py side a axis x offset 0.010]
} error "*FAIL, group r in *: centroid of A*0.0100, 0.0000 um apart*"
test "layout check passes B's centroid 5 nm off" {
    layout_check [broken_pair b_off_5nm shift_centroid.py side b axis x offset 0.005]
} ok
test "layout check fails B's centroid 10 nm off" {
    layout_check [broken_pair b_off_10nm shift_centroid.py side b axis x offset 0.010]
} error "*FAIL, group r in *: centroid of A*0.0100, 0.0000 um apart*"
test "layout check passes B's centroid 5 nm low" {
    layout_check [broken_pair b_low_5nm shift_centroid.py side b axis y offset -0.005]
} ok
test "layout check fails A's centroid 10 nm low" {
    layout_check [broken_pair a_low_10nm shift_centroid.py side a axis y offset -0.010]
} error "*FAIL, group r in *: centroid of A*0.0000, 0.0100 um apart*"

# Fail a pair that lacks a dummy at either end
test "layout check fails a pair without its left dummy" {
    layout_check [broken_pair no_left_dummy drop_dummy.py side left]
} error "*FAIL, group r in * has no left dummy*"
test "layout check fails a pair without its right dummy" {
    layout_check [broken_pair no_right_dummy drop_dummy.py side right]
} error "*FAIL, group r in * has no right dummy*"

# Fail a ring with a gap, a device outside its ring and a pair without a ring
test "layout check fails a ring with a gap of one contact pitch" {
    layout_check [broken_pair ring_gap cut_ring.py]
} error "*FAIL, ring open: the p+ ring round *r_a1* has a gap near*"
test "layout check fails a device moved out of its ring" {
    layout_check [broken_pair dummy_outside move_out_of_ring.py name r_dummy2]
} error "*FAIL, outside its ring: r_dummy2 in * lies outside every closed p+ ring*"
test "layout check fails a pair without its ring" {
    layout_check [broken_pair no_ring remove_ring.py]
} error "*FAIL, no ring: * holds no p+ substrate diffusion, so *r_a1* are not ringed*"

# Fail missing, garbled and wrong inputs
test "layout check fails a missing layout" {
    layout_check $layout_scratch/none.gds
} error "*FAIL, no layout at*"
test "layout check fails a garbled layout" {
    layout_check $root/tests/cases/garbled_gds.txt
} error "*FAIL, * is not a whole GDS stream*"
test "layout check fails a cell that the layout lacks" {
    layout_check $root/build/gds/$layout_point.gds resistor_pair_nosuch
} error "*FAIL, no cell resistor_pair_nosuch in*"

# Fail a lone ring, which holds no device, and the unit HBT, whose ptap1 tap is no ring
test "layout check fails a lone guard ring for want of a device" {
    layout_check $root/build/gds/guard_ring_20x10_r0p6_well.gds guard_ring_20x10_r0p6_well
} error "*FAIL, no device: guard_ring_20x10_r0p6_well holds no npn13G2*"
test "layout check fails the unit HBT for want of a ring" {
    layout_check $root/build/gds/unit_hbt_e1_b700_s100.gds unit_hbt_e1_b700_s100
} error "*FAIL, outside its ring: q1 (npn13G2_nx1) in unit_hbt_e1_b700_s100 lies outside every closed p+ ring*"
