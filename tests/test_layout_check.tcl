# Layout check on the built resistor pair and tree arrays, and on broken copies of them

source $root/lib/meltap/points.tcl
set layout_point resistor_pair_w2_r1500_s4
set layout_scratch $root/build/tests/layout_check
file delete -force $layout_scratch
file mkdir $layout_scratch

# Run the layout check on one GDS; return its PASS line, or raise its FAIL line
proc layout_check {layout {cell ""} {schematic ""}} {
    global root env layout_scratch layout_point
    if {$cell eq ""} {
        set cell $layout_point
    }
    set magicrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    set env(MELTAP_LAYOUT) $layout
    set env(MELTAP_CELL) $cell
    set env(MELTAP_SCRATCH) $layout_scratch/[file rootname [file tail $layout]]
    if {$schematic ne ""} {
        set env(MELTAP_SCHEMATIC) $schematic
    }
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc $root/scripts/layout_check.tcl </dev/null 2>@1} output]
    unset -nocomplain env(MELTAP_LAYOUT) env(MELTAP_CELL) env(MELTAP_SCRATCH) env(MELTAP_SCHEMATIC)
    set verdict [lindex [regexp -all -inline -line {^layout_check\.tcl: .*: (?:PASS|FAIL).*$} $output] end]
    if {$code} {
        error "exit non-zero: $verdict"
    }
    if {![string match "*: PASS*" $verdict]} {
        error "exit 0 without a PASS line: $output"
    }
    return $verdict
}

# Write a changed copy of a built point with a case script, each setting given as key value
proc changed_copy {point name script args} {
    global root layout_scratch
    set output $layout_scratch/$name.gds
    set settings {}
    foreach {key value} $args {
        lappend settings -rd $key=$value
    }
    if {[catch {exec klayout -zz -rd source=$root/build/gds/$point.gds -rd output=$output {*}$settings -r $root/tests/cases/$script 2>@1} message]} {
        error "case script $script stopped: $message"
    }
    return $output
}

# Write a broken copy of the built pair
proc broken_pair {name script args} {
    global layout_point
    changed_copy $layout_point $name $script {*}$args
}

# Pass the built pair, whose ring is the kit's ptap1 tied on metal1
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

# Take each centre from the device body, so that a longer lead moves nothing and a body moved inside an unmoved box is caught
test "layout check passes a lead 80 nm longer on the left of r_a1" {
    layout_check [broken_pair lead_80nm add_lead.py name r_a1 length 0.080 shift 0]
} ok
test "layout check fails r_a1's body 40 nm right inside a box whose centre stays" {
    layout_check [broken_pair lead_80nm_shift_40nm add_lead.py name r_a1 length 0.080 shift 0.040]
} error "*FAIL, group r in *: centroid of A*0.0100, 0.0000 um apart*"
test "layout check passes r_a1's body 20 nm right inside a box whose centre stays" {
    layout_check [broken_pair lead_40nm_shift_20nm add_lead.py name r_a1 length 0.040 shift 0.020]
} ok

# Take a unit HBT's centre from its emitter: a row of units without a ring fails only for the ring,
# until one A unit is mirrored inside its own box. The emitter sits at x = 0 in a unit box from
# -5.380 to 5.750 um, so the mirror moves it 0.370 um and A's centroid 0.185 um (hand value).
test "layout check finds the centroids of an ABBA row of unit HBTs in common" {
    layout_check [changed_copy unit_hbt_e1_b1400_s100 unit_row unit_row.py top unit_row flip none] unit_row
} error "*FAIL, outside its ring: q_a1, *"
test "layout check fails an ABBA row of unit HBTs with q_a1 mirrored in its box" {
    layout_check [changed_copy unit_hbt_e1_b1400_s100 unit_row_flipped unit_row.py top unit_row flip q_a1] unit_row
} error "*FAIL, group q in unit_row: centroid of A*0.1850, 0.0000 um apart*"

# Fail a pair that lacks a dummy at either end
test "layout check fails a pair without its left dummy" {
    layout_check [broken_pair no_left_dummy drop_dummy.py side left]
} error "*FAIL, group r in * has no left dummy*"
test "layout check fails a pair without its right dummy" {
    layout_check [broken_pair no_right_dummy drop_dummy.py side right]
} error "*FAIL, group r in * has no right dummy*"

# Find the dummies along the row, whichever axis it runs in, and only on the row's line
test "layout check passes the pair turned to stand in a column" {
    layout_check [broken_pair column rotate_pair.py drop none]
} ok
test "layout check fails the column without its bottom dummy" {
    layout_check [broken_pair column_no_bottom rotate_pair.py drop bottom]
} error "*FAIL, group r in * has no bottom dummy*"
test "layout check fails the column without its top dummy" {
    layout_check [broken_pair column_no_top rotate_pair.py drop top]
} error "*FAIL, group r in * has no top dummy*"
test "layout check passes the left dummy raised 1.310 um, its centre still within the row" {
    layout_check [broken_pair dummy_up_1p310 move_instance.py name r_dummy1 dx 0 dy 1.310]
} ok
test "layout check fails the left dummy raised 1.315 um, its centre above the row" {
    layout_check [broken_pair dummy_up_1p315 move_instance.py name r_dummy1 dx 0 dy 1.315]
} error "*FAIL, group r in * has no left dummy*"
test "layout check fails the right dummy lowered 1.315 um, its centre below the row" {
    layout_check [broken_pair dummy_down_1p315 move_instance.py name r_dummy2 dx 0 dy -1.315]
} error "*FAIL, group r in * has no right dummy*"

# Hold each dummy next to the row's end; the check does not yet, so this case is a listed miss
test "layout check fails the right dummy 1.5 um farther out" {
    layout_check [broken_pair dummy_right_1p5 move_instance.py name r_dummy2 dx 1.5 dy 0]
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

# Fail a ring cut in two as open, naming both gaps
test "layout check fails a ring cut across its left and right sides as open" {
    layout_check [broken_pair ring_cut_in_two cut_ring.py sides left,right]
} error "*FAIL, ring open: the p+ ring round *r_a1* has 2 gaps, near (-2.000, 1.310) um, (29.200, 1.310) um*"

# Join p+ strips only where they share an edge of positive length
test "layout check fails ring strips that meet only at a corner" {
    layout_check [broken_pair notch_0nm notch_ring.py overlap 0]
} error "*FAIL, ring open: the p+ ring round *r_a1* has a gap near (29.200, 5.035) um*"
test "layout check passes ring strips that share 5 nm of edge" {
    layout_check [broken_pair notch_5nm notch_ring.py overlap 0.005]
} ok

# Keep each device clear of its ring, the dummy moved left to 5 nm from it, onto its edge and 5 nm over it
test "layout check passes a dummy 5 nm clear of its ring" {
    layout_check [broken_pair dummy_left_1p695 move_instance.py name r_dummy1 dx -1.695 dy 0]
} ok
test "layout check fails a dummy on the inner edge of its ring" {
    layout_check [broken_pair dummy_left_1p700 move_instance.py name r_dummy1 dx -1.700 dy 0]
} error "*FAIL, device on its ring: r_dummy1 in * meets p+ substrate diffusion at (-1.700, *"
test "layout check fails a dummy 5 nm over its ring" {
    layout_check [broken_pair dummy_left_1p705 move_instance.py name r_dummy1 dx -1.705 dy 0]
} error "*FAIL, device on its ring: r_dummy1 in * meets p+ substrate diffusion at (-1.705, *"

# Take a ring in plain p+ or under thick oxide, and a tie through Via1 and Metal2, but not a vss text on Metal2 alone
test "layout check passes a ring without the substrate marker" {
    layout_check [broken_pair plain_p_ring remove_marker.py]
} ok
test "layout check passes a ring under thick gate oxide" {
    layout_check [broken_pair thick_oxide_ring thick_oxide_ring.py]
} ok
test "layout check passes a ring tied to vss through Via1 and Metal2" {
    layout_check [broken_pair metal2_tie metal2_tie.py via yes]
} ok
test "layout check fails a ring whose vss text sits on Metal2 with no Via1" {
    layout_check [broken_pair metal2_no_via metal2_tie.py via no]
} error "*FAIL, ring not tied: the closed p+ ring round *r_a1* has no path through contacts, metal1 and metal2 to a 'vss' label*"

# Refuse a ring tied only to a subcell's own vss port, which the top cell leaves unconnected; the check
# takes such a port as a tie, so this case is a listed miss
test "layout check fails a pair whose vss port is left unconnected in a new top cell" {
    layout_check [broken_pair wrapped_pair wrap_pair.py top wrapped_pair] wrapped_pair
} error "*FAIL, ring not tied*"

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
    layout_check $root/build/gds/unit_hbt_e1_b1400_s100.gds unit_hbt_e1_b1400_s100
} error "*FAIL, outside its ring: q1 (npn13G2_nx1) in unit_hbt_e1_b1400_s100 lies outside every closed p+ ring*"

# Pass the built tree arrays, whose three trees are balanced by symmetry
foreach tree_point {tree_array_u4 tree_array_u16 tree_array_u64} {
    test "layout check passes the built $tree_point" {
        layout_check $root/build/gds/$tree_point.gds $tree_point
    } ok
}

# Hold every unit's path to one grid step, a unit moved along its last branch. In a 2 by 2 array
# array_unit1 and array_unit3 share the left column's branch. A moved unit takes its ports but not
# its leaf stacks, which the top cell draws, so moving array_unit1 down lengthens its e path and
# puts the longer path first, and moving array_unit3 up lengthens its b path and puts it second.
test "layout check passes array_unit1 moved 5 nm down its last branch" {
    layout_check [changed_copy tree_array_u4 unit1_down_5nm move_instance.py name array_unit1 dx 0 dy -0.005] tree_array_u4
} ok
test "layout check fails array_unit1 moved 10 nm down its last branch" {
    layout_check [changed_copy tree_array_u4 unit1_down_10nm move_instance.py name array_unit1 dx 0 dy -0.010] tree_array_u4
} error "*FAIL, *tree out of balance: in the e tree of array in tree_array_u4, array_unit1 is the longest at * um and array_unit2 the shortest at * um, 0.0100 um apart*"
test "layout check passes array_unit3 moved 5 nm up its last branch" {
    layout_check [changed_copy tree_array_u4 unit3_up_5nm move_instance.py name array_unit3 dx 0 dy 0.005] tree_array_u4
} ok
test "layout check fails array_unit3 moved 10 nm up its last branch" {
    layout_check [changed_copy tree_array_u4 unit3_up_10nm move_instance.py name array_unit3 dx 0 dy 0.010] tree_array_u4
} error "*FAIL, tree out of balance: in the b tree of array in tree_array_u4, array_unit3 is the longest at * um and array_unit1 the shortest at * um, 0.0100 um apart*"

# Fail a unit cut off from its tree at the via box of its base stack, and pass the stack with one
# cut of its array taken out. The Metal1 that joins the emitter port to its via box lies in the unit
# cell, so cutting it cuts every unit, and a unit given a copy of the cell with the cut is refused.
test "layout check fails array_unit2's base stack without its Via2" {
    layout_check [changed_copy tree_array_u4 unit2_no_via2 cut_leaf.py unit array_unit2 port b layer Via2] tree_array_u4
} error "*FAIL, no path: array_unit2 of array in tree_array_u4 has no path through metal and vias from the root of the b tree*"
test "layout check passes array_unit2's base stack with one Via2 cut taken out" {
    layout_check [changed_copy tree_array_u4 unit2_one_via2 cut_leaf.py unit array_unit2 port b layer Via2 count 1] tree_array_u4
} ok
test "layout check fails a unit cell without the Metal1 that joins its emitter port to its via box" {
    layout_check [changed_copy tree_array_u4 unit_no_emitter_metal1 cut_unit.py unit array_unit4 port e layer Metal1] tree_array_u4
} error "*FAIL, no path: array_unit1, array_unit2, array_unit3, array_unit4 of array in tree_array_u4 have no path through metal and vias from the root of the e tree*"
test "layout check fails array_unit4 placing its own copy of the unit cell" {
    layout_check [changed_copy tree_array_u4 unit4_own_cell cut_unit.py unit array_unit4 port e layer Metal1 own_cell yes] tree_array_u4
} error "*FAIL, unit of another cell: array_unit4 (tree_array_u4_unit_array_unit4) of array in tree_array_u4 is an instance of another cell than tree_array_u4_unit*"

# Fail a tree whose root is not labelled, and units whose port is not
test "layout check fails a tree array without the e text at its emitter tree's root" {
    layout_check [changed_copy tree_array_u4 no_emitter_root drop_label.py text e] tree_array_u4
} error "*FAIL, no root: the e tree of array in tree_array_u4 has no 'e' label on metal in its parent cell tree_array_u4*"
test "layout check fails a tree array whose unit cell lacks its c text" {
    layout_check [changed_copy tree_array_u4 no_collector_port drop_label.py cell tree_array_u4_unit text c] tree_array_u4
} error "*FAIL, no port: array_unit1, array_unit2, array_unit3, array_unit4 of array in tree_array_u4 carry no 'c' port label on metal, which would read 'array_unit1.c' once flattened*"

# Compare each built strap, metal alone, with its schematic's ports
foreach strap_point [dict keys $meltap::points::shielded_strap] {
    test "layout check passes the built $strap_point against its schematic" {
        layout_check $root/build/gds/$strap_point.gds $strap_point $root/build/xschem/$strap_point.spice
    } ok
}

# Edit a copy of the Metal3 strap over the substrate, or of a copy already edited; the strap runs
# from 0 to 400 um in x and from 0 to 1 um in y, the shields 1 um beside it, and the Metal2 bridges
# under its first and last um
set strap_point shielded_strap_m3_l400
set strap_schematic $root/build/xschem/$strap_point.spice
proc edited_strap {name layer box mode {source ""}} {
    global root layout_scratch strap_point
    if {$source eq ""} {
        set source $root/build/gds/$strap_point.gds
    }
    set output $layout_scratch/$name.gds
    if {[catch {exec klayout -zz -rd source=$source -rd output=$output -rd layer=$layer -rd box=$box -rd mode=$mode -r $root/tests/cases/edit_box.py 2>@1} message]} {
        error "case script edit_box.py stopped: $message"
    }
    return $output
}

# Hold the strap whole, cut across to 5 nm of metal and then right across
test "layout check passes a strap cut across all but 5 nm of its width" {
    layout_check [edited_strap strap_nearly_cut 30/0 199,0,201,0.995 clear] $strap_point $strap_schematic
} ok
test "layout check fails a strap cut right across" {
    layout_check [edited_strap strap_cut 30/0 199,0,201,1 clear] $strap_point $strap_schematic
} error "*FAIL, *open: the label strap lies on 2 nets in $strap_point*"

# Fail a short, a floating piece and shields no longer tied to each other
test "layout check fails the strap shorted to its upper shield" {
    layout_check [edited_strap strap_short 30/0 100,0.5,101,2.5 add] $strap_point $strap_schematic
} error "*FAIL, *short: the labels strap and vss lie on one net*"
test "layout check fails a floating piece of Metal3 beside the shield" {
    layout_check [edited_strap strap_floating 30/0 100,4,110,5 add] $strap_point $strap_schematic
} error "*FAIL, unlabelled net: 1 piece of metal near (100.000, 4.000) um in $strap_point carries no label*"
test "layout check fails the shields without the bridges that tie them" {
    set first [edited_strap strap_one_bridge 10/0 0,-2,1,3 clear]
    layout_check [edited_strap strap_no_bridge 10/0 399,-2,400,3 clear $first] $strap_point $strap_schematic
} error "*FAIL, unlabelled net: * of metal near * um in $strap_point carr* no label*"
test "layout check passes the shields tied by one bridge" {
    layout_check [edited_strap strap_one_bridge 10/0 0,-2,1,3 clear] $strap_point $strap_schematic
} ok

# Fail a missing label, and schematics that the layout does not match or that cannot be read
test "layout check fails the strap without its vss label" {
    layout_check [changed_copy $strap_point strap_no_vss drop_label.py text vss] $strap_point $strap_schematic
} error "*FAIL, *missing port: the schematic's port vss has no label on the metal of $strap_point*"
test "layout check fails a strap whose schematic has a third port" {
    layout_check $root/build/gds/$strap_point.gds $strap_point $root/tests/cases/shielded_strap_three_ports.spice
} error "*FAIL, missing port: the schematic's port tap has no label on the metal of $strap_point*"
test "layout check fails a strap whose schematic holds a device" {
    layout_check $root/build/gds/$strap_point.gds $strap_point $root/tests/cases/shielded_strap_with_device.spice
} error "*FAIL, the schematic of $strap_point holds 'RR1 strap vss rppd*', but its layout is metal alone*"
test "layout check fails a strap without its schematic" {
    layout_check $root/build/gds/$strap_point.gds $strap_point
} error "*FAIL, $strap_point holds metal alone; give its schematic netlist in MELTAP_SCHEMATIC*"
test "layout check fails a strap whose schematic is missing" {
    layout_check $root/build/gds/$strap_point.gds $strap_point $root/tests/cases/no_such_schematic.spice
} error "*FAIL, no schematic netlist at *no_such_schematic.spice*"
