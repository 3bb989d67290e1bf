# Layout check

scripts/layout_check.tcl is the project's own check of matching, tree balance and guard rings, and of the nets of a layout that is metal alone. It runs inside Magic on a built GDS and reads only its geometry, never the generator's numbers. `make layout-check` runs it on every resistor pair, tree array, cc_mirror and shielded strap point, and the fault ring_removed in signoff/tiles.toml must make it fail.

You run it on one layout as the Makefile does.

```
MELTAP_LAYOUT=build/gds/resistor_pair_w2_r1500_s4.gds MELTAP_CELL=resistor_pair_w2_r1500_s4 \
    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/layout_check.tcl </dev/null
```

It prints its progress and ends with a PASS or FAIL line. A missing or garbled GDS, a missing cell and any crash end in FAIL.

The script reads the layout and gives the verdict. Its parts live in lib/meltap/check, one file each for the shared geometry (geometry.tcl), the centroids and dummies (centroids.tcl), the trees (trees.tcl), the rings (rings.tcl) and the nets of metal alone (nets.tcl). The Makefile rebuilds every verdict when any of them changes.

The split into these files changed no output. The check of commit bfc5c02, before the split, and this version were each run on the 13 points of `make layout-check`, built from the same sources, and printed the same lines on every point apart from Magic's line that names the script's path.

## Matching

The check gathers instances named `<group>_a<k>`, `<group>_b<k>` and `<group>_dummy<k>` into groups. It takes each device's centre from the device's own body, so a strap or a longer lead on one side of one device moves nothing. The body is the bounds of the emitter windows where the instance holds an npn13G2, and otherwise the bounds of its rppd, rsil or rhigh body between the contacts. A body shape belongs to the smallest group instance that holds it.

| requirement | fails with |
|---|---|
| every instance of a group holds an emitter or a resistor body | group G in CELL: ... no centre |
| the centroids of A and B agree within one 5 nm grid step in x and in y | group G in CELL: centroid of A ... apart |
| a dummy beyond each end of the row, its centre within the row's span across it | group G in CELL has no left (right, bottom, top) dummy |

The row runs along the axis in which the A and B centres spread more, so a row in x has left and right ends and a column has bottom and top ends.

## Tree balance

The tree array feeds its units through three balanced H-trees, each on a metal of its own. The check finds each tree array by its names. A parent cell, the top cell or any cell below it, holds unit instances named `<array>_unit<k>`, each an instance of the cell `<parent>_unit`, where `<parent>` is the parent cell's name. In a built array these are `array_unit1` to `array_unitN` of the cell `tree_array_u<N>_unit`. The parent cell labels the root of each tree on a pad, and each unit labels its ports on metal1.

| tree | root label in the parent cell | tree metal | port label in each unit |
|---|---|---|---|
| base feed | b on metal4, over the root's Via3 box | Metal3 | b on metal1 |
| emitter return | e on metal6 | TopMetal1 | e on metal1 |
| collector | c on metal7 | TopMetal2 | c on metal1 |

Each leaf of a tree goes down a via stack to the unit's port. After flattening, the port of the third unit reads `array_unit3.b`. In an array placed below the top cell, the parent's path comes first in dots, so the root reads `pair.b` and the port `pair.array_unit3.b`. The check takes the root and the ports by these texts alone, so it would trace a tree drawn on any metal.

The check traces each tree from its root label through metal1 to metal7 and the vias between them, and gives each unit the length of its shortest path from the centre of the root label to the centre of its port label. Magic's flattened layout comes back as rectangles split at vias, pads and every change of width, so a drawn wire may come back in several pieces. The check merges the pieces of one type that share a whole edge and takes each via as a piece on both metals that it joins. The nodes of its graph are the overlaps and shared edges where two pieces meet, the two label boxes counting as pieces. Within a piece, a path goes in from its node to the piece's middle line, runs along the piece's longer side and comes out to the next node. A step from one metal to the next through a via adds no length, and a run across a via's area counts as metal. Dijkstra's method then gives the shortest path to every port.

The middle line matters at the junctions of an H-tree, where the path enters a branch from one side and leaves it to both. A straight run between node centres would count the branch's full width for the turn out of the far side and nothing for the near side, so two sibling units would differ by up to a branch width. The middle line counts half the width on each side, as the drawn centre lines do.

| requirement | fails with |
|---|---|
| every instance under an array's unit name places the cell `<parent>_unit` | unit of another cell |
| one label with the tree's name on metal in the parent cell | no root, or more than one root |
| each unit carries the tree's port label on metal | no port |
| a path through metal and vias from the root to every unit's port | no path |
| the longest and the shortest path of each tree agree within one 5 nm grid step | tree out of balance |

"No path" names the units and the tree. "Tree out of balance" names the tree and the longest and the shortest unit with their lengths in um. The limit has a margin for rounding, as in the centroid check. For each tree the progress lines give the root's layer and place, the units reached, the pieces visited, the shortest and the longest length and the spread. The PASS line counts the balanced tree arrays.

The three trees of each built array come out with a spread of 0.0000 um.

| point | b | e | c |
|---|---|---|---|
| tree_array_u4 | 30.6750 um | 32.6750 um | 35.7600 um |
| tree_array_u16 | 92.0250 um | 94.0250 um | 97.1100 um |
| tree_array_u64 | 214.7250 um | 216.7250 um | 219.8100 um |

The whole check takes about 3.3 s on tree_array_u64 on one core, of which the tree balance part takes about 1 s.

## Guard rings

The check finds what must be ringed from the geometry: every instance of a group, by its box, and every npn13G2, by its emitter. p+ substrate diffusion is any of Magic's psd, ptap, hvpsd and hvptap types, so a ring drawn as plain p+, as the kit's ptap1 or under thick gate oxide counts. p+ pieces join only where they share an edge of positive length. A ring is tied when a path through its substrate contacts, metal1, Via1 and metal2 reaches a vss label on the layer of the label.

| requirement | fails with |
|---|---|
| the layout holds p+ substrate diffusion with contacts | no ring |
| it holds a device to ring | no device |
| no device box meets p+ of a loop that the box does not wholly hold | device on its ring |
| each device lies inside closed p+ that is tied to vss | ring open, outside its ring, or ring not tied |

The check floods the area outside the tied p+ from beyond the layout, stepping diagonally as well, so p+ that meets only at a corner leaves a gap. A device that the flood reaches is not ringed. The check then tells the three faults apart. If a second flood round all contacted p+ does not reach the device, the ring is closed but not tied. If contacted p+ lies on all four sides of the device, the ring is open, and the message names one point for each gap. A ring cut in two is reported this way. Otherwise the device is outside its ring.

A unit's own tap lies inside the unit's box, so it does not count as meeting the device. Magic gives a device's poly precedence over the ring's diffusion where they overlap, so a device drawn over its ring shows only as p+ that ends at the device's edge. The check therefore fails a device box that meets the ring along an edge, as well as one that overlaps it.

## Metal alone

A layout with no instance and no shape but metal and vias holds no device to match or ring. The check then compares its nets with the ports of its schematic, which MELTAP_SCHEMATIC names, in place of the parts above. It stands in for LVS on the shielded strap, which neither signoff's LVS nor the kit's KLayout deck can judge. Conductor pieces join where they share an edge of positive length on a metal, and a via is a piece on both metals that it joins. A label joins the pieces that its box meets on its own metal.

| requirement | fails with |
|---|---|
| the schematic netlist can be read and holds a subckt of the cell with ports | no schematic netlist, or holds no subckt |
| the schematic holds no device | the schematic of CELL holds ... but its layout is metal alone |
| every label lies on metal | label off metal |
| every net carries a label | unlabelled net |
| no net carries two labels | short |
| each label lies on one net | open |
| every label names a port of the schematic | extra label |
| every port of the schematic has a label | missing port |

tests/test_layout_check.tcl runs this part on the four built strap points, which pass, and on copies of shielded_strap_m3_l400 that tests/cases/edit_box.py changes.

| copy | change | verdict |
|---|---|---|
| strap_nearly_cut | Metal3 of the strap cut across all but 5 nm of its width | pass |
| strap_cut | the strap cut right across | fail, open |
| strap_short | a Metal3 patch from the strap to the upper shield | fail, short |
| strap_floating | a loose Metal3 piece 1 um beside the upper shield | fail, unlabelled net |
| strap_one_bridge | the Metal2 bridge under the first um taken out | pass |
| strap_no_bridge | both bridges taken out | fail, unlabelled net, the upper shield |
| strap_no_vss | the vss text deleted | fail, missing port and unlabelled net |

Four more cases give the built strap a schematic with a third port, a schematic that holds a resistor, no schematic, and a schematic file that does not exist, and each must fail.

## Test cases

tests/test_layout_check.tcl runs the check on the built resistor_pair_w2_r1500_s4 and on copies of it that a script in tests/cases changes. Two more cases place six copies of the built unit_hbt_e1_b1400_s100 in an ABBA row between dummies, without a ring, so that the emitter's centre is tested before the mirror tile exists. The table gives each copy's verdict under the check before this version (commit 2269875) and under this one. Both columns come from one run of each check on the copies that the layout check tests wrote into build/tests/layout_check. For unit_row and unit_row_flipped, that run was made on the copies of unit_hbt_e1_b1400_s100 on commit b0a7322. The tests themselves run only the current check.

| copy | change | before | now |
|---|---|---|---|
| lead_80nm | metal1 lead 80 nm longer on the left of r_a1 | fail, centroid 10 nm off | pass |
| lead_80nm_shift_40nm | the same lead, r_a1 moved 40 nm right, so its box centre stays | pass | fail, centroid 10 nm off |
| lead_40nm_shift_20nm | lead 40 nm, r_a1 moved 20 nm right | pass | pass |
| column | the pair turned a quarter turn | fail, no left and no right dummy | pass |
| column_no_bottom | the column without its bottom dummy | fail, no left and no right dummy | fail, no bottom dummy |
| column_no_top | the column without its top dummy | fail, no left and no right dummy | fail, no top dummy |
| dummy_up_1p310 | left dummy 1.310 um up, centre still on the row | pass | pass |
| dummy_up_1p315 | left dummy 1.315 um up, centre above the row | pass | fail, no left dummy |
| dummy_down_1p315 | right dummy 1.315 um down | pass | fail, no right dummy |
| notch_0nm | ring's upper right corner cut, strips meeting at a point | pass | fail, ring open |
| notch_5nm | the same corner, strips sharing 5 nm of edge | pass | pass |
| dummy_left_1p695 | left dummy 5 nm clear of the ring | pass | pass |
| dummy_left_1p700 | left dummy on the ring's inner edge | pass | fail, device on its ring |
| dummy_left_1p705 | left dummy 5 nm over the ring | pass | fail, device on its ring |
| plain_p_ring | ring without the substrate marker | pass | pass |
| thick_oxide_ring | ring under ThickGateOx | fail, no ring | pass |
| metal2_tie | vss text on Metal2, joined through one Via1 | pass | pass |
| metal2_no_via | vss text on Metal2 with no Via1 | pass | fail, ring not tied |
| ring_cut_in_two | ring cut across its left and right sides | fail, outside its ring | fail, ring open with 2 gaps |
| unit_row | six unit HBTs in an ABBA row, no ring | fail, outside its ring | fail, outside its ring |
| unit_row_flipped | the same row with q_a1 mirrored inside its own box | fail, centroid 0.150 um off | fail, centroid 0.185 um off |

In unit_row_flipped the mirror moves q_a1's emitter from x = 0 to 0.370 um in a unit box from -5.380 to 5.750 um, so A's centroid moves 0.185 um by hand, as the check now finds. The earlier check measured 0.150 um from Magic's instance boxes. The earlier check passed metal2_tie only because it took a vss label on any layer as a tie to whatever it touched. For that reason it also passed metal2_no_via. The earlier cases, which shift a centroid by 5 and 10 nm, drop a dummy, cut the ring once, move a dummy out of the ring and remove the ring, give the same verdicts under both.

The tree array cases run the check on the three built arrays, which pass, and on copies of tree_array_u4. move_instance.py moves a unit's instance along the last branch of its trees, away from its sibling, while its base and collector stacks and its emitter branch, drawn in the parent cell, stay. The path from each to the port then grows or shrinks by the move. cut_leaf.py deletes one layer's cuts inside a unit's base stack, all of them or the first few, and cut_unit.py deletes the Metal1 at a port of the unit cell, or of a copy of it that one unit alone places. The table gives each copy's verdict under this check, from one run on the copies in build/tests/layout_check. The comparison with the check before the tree balance part (commit 46c7cbd) was made on the array of that commit and is not repeated on this layout.

| copy | change | verdict |
|---|---|---|
| unit1_down_5nm | array_unit1 moved 5 nm down | pass, a spread of 0.0050 um in each tree |
| unit1_down_10nm | array_unit1 moved 10 nm down | fail, 0.0100 um out of balance in each tree |
| unit3_up_5nm | array_unit3, the sibling of array_unit1, moved 5 nm up | pass, a spread of 0.0050 um in each tree |
| unit3_up_10nm | array_unit3 moved 10 nm up | fail, 0.0100 um out of balance in each tree |
| unit2_no_via2 | every Via2 cut of array_unit2's base stack deleted | fail, no path in the b tree |
| unit2_one_via2 | one of the 9 Via2 cuts of that stack deleted | pass |
| unit_no_emitter_metal1 | the Metal1 between the emitter port and its via box deleted in the unit cell | fail, no path in the e tree for all four units |
| unit4_own_cell | array_unit4 given its own copy of the unit cell, with that Metal1 deleted | fail, unit of another cell |
| no_emitter_root | the e text at the root of the emitter tree deleted | fail, no root |
| no_collector_port | the c text of the unit cell deleted | fail, no port for all four units |

Moving array_unit1 down lengthens its e and c paths and shortens its b path, whose stack lies below the port. It is then the longest unit of the e tree, named before its sibling. Moving array_unit3 up lengthens its b and e paths and shortens its c path, so in the b tree the longer path is the sibling's. Before the unit of another cell was refused, the check left array_unit4 of unit4_own_cell out of its trees and passed the copy with three units. The cases of a missing and a garbled layout above cover the tree array too, since the check refuses such a file before it reads any cell.

## Known limits

Two cases fail and stay listed in tests/misses.txt.

- The check takes a dummy at any distance beyond the row's end on the row's line. A right dummy moved 1.5 um farther out still passes.
- The check takes a subcell's own vss label, which Magic's flattening names path.vss, as a tie, without tracing that port to the top cell's vss. A pair placed alone in a new top cell still passes.

Two more limits can only fail a good layout, not pass a bad one. The check traces ties through metal1 and metal2 only, so a ring tied to vss through metal3 or higher fails with "ring not tied". A unit whose tap joins a p+ rail shared with its neighbours fails with "device on its ring", because the rail's loop runs beyond the unit's box.

The tree balance part has limits of its own. It finds a tree array only by the names that Tree balance gives. An array whose units are named otherwise, or whose unit cell is not named after its parent, is not checked, and the progress line says "no tree array". It compares lengths only, so a branch drawn narrower than its sibling passes as long as the lengths agree. A unit joined to its tree by two routes is measured along the shorter one. The part leaves out non-Manhattan metal, so an angled branch fails with "no path", which can only fail a good layout.
