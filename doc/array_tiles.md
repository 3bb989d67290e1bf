# Tree-fed array and common-centroid mirror tiles

The tree-fed array is the driver's power transistor Q0 of one half, built of unit HBT tiles on balanced trees. The common-centroid mirror holds the replicas Q1 of both halves, built of the same unit, so that Q1 runs at the array's current density and A matches B. Both tiles place the unit HBT tile as a subcell, drawn by its own generator, and stand inside one guard ring from the guard ring tile. doc/tiles.md gives the build path that every tile shares.

## The unit inside the tiles

Both tiles draw the unit once into a cell of their own (POINT_unit) with meltap::unit_hbt::draw, and place that cell by instance. Their SPICE and CDL netlists name the unit's subckt POINT_unit too, so that each point's unit keeps its own devices in a deck that holds several points or the driver. The unit's layout is the unit tile's own, so its four points keep their sign-off. The unit's schematic gained one pin, sub, for the substrate under its devices. The unit tile keeps sub as an inner net, and the tiles tie every unit's sub to the ring's ptap1, as the layout does. Without that pin the kit's KLayout LVS deck would see one substrate in the layout and a separate one in each unit of the schematic.

The tiles take the unit's box from meltap::unit_hbt::footprint, which repeats the unit's own offsets, and the array refuses a unit whose drawn box in Magic exceeds it. Implants are not in that box, so neighbouring boxes stand 2 um apart.

## Tree-fed array

2^k units stand in a grid of no more rows than columns. The first column of each pair is mirrored left to right, so the two columns of a pair face each other with their transistors and neighbouring pairs meet at their bypass plates. Three balanced trees join the units, each on a metal of its own, and each sized for the RF current of the half as well as its DC. With the bypass to ground, every unit's RF emitter current leaves through its bypass into the emitter return, so that tree's common resistance is emitter degeneration that the whole half shares. The base feed's common resistance sits in series with the input.

| tree | port | metal | width of a branch that serves n units |
|---|---|---|---|
| base feed | b | Metal3 | 0.3 um times n, from 0.6 to 10 um |
| emitter return | e | TopMetal1 | 1.5 um times n, from 2.4 to 30 um, and 2.57 um where it meets a unit |
| collector | c | TopMetal2 | 2 um |

A tree splits each group of units across its longer side into two halves and joins the centres of the halves with one straight branch, down to single units. The base feed and the emitter return split a square group across the columns first and the collector across the rows first, so that the collector's branches cross the emitter return's wide branches instead of running over them. Every unit therefore sees the same path from the root, and the root sits at the centre of the array. The space between two columns or two rows is 2 um, unless an emitter branch runs along it. Such a space is as wide as the branch and 2.3 um more, since a passing branch must keep the TopMetal1 spacing of 1.75 um to the bypass plates, which stand 0.6 um inside the units' boxes. The generator refuses a layout in which a shape comes closer than its metal's spacing to a shape of another net, the unit's own shapes and plates included.

Each unit meets its trees through one stack, and each level of a stack is one via box that Magic cuts into an array.

| tree | at each unit |
|---|---|
| base feed | A 1.5 um box of Via1 and Via2, 9 cuts a level, under the stopper's outer head and reaching 0.2 um into it, then Metal3 up to the unit's middle height and 2.7 um across to the branch |
| emitter return | Inside the unit, Metal1 from the ballast's outer head to a 2.9 um wide box of Via1 to Via4, 84 cuts a level, a Metal5 strip into a TopVia1 array of 10 cuts at the unit's middle height, and a TopMetal1 tab that runs 1 um onto the bypass's top plate. The tree's branch lands on the tab. |
| collector | One 3.86 by 2 um box from Via1 to TopVia2 above the collector port, 32 cuts a level to Via4, 8 of TopVia1 and 2 of TopVia2 |

The bypass's bottom plate, on Metal5, sits on the emitter side of the ballast, and its top plate, on TopMetal1, on e. The emitter return thus joins each unit's plate at the unit's own tab. At the root the base feed rises from Metal3 to its port on Metal4 through one 6 um Via3 box of 144 cuts, which carries the whole feed. The driver's tree_via fault takes out that box, between the root and the first split, to cut one half's base feed.

Each column's unit taps join the ring on a Metal1 rail, so the substrate ties of the units and of the ring are one vss.

| port | net |
|---|---|
| c | collector tree, at its root on TopMetal2 |
| b | base-feed tree, at its root on Metal4 above the Via3 box |
| e | emitter-return tree, at its root on TopMetal1 |
| vss | the guard ring and the units' taps |

| key | meaning | accepted |
|---|---|---|
| units | number of unit tiles | a power of two from 2 to 256 |
| emitters, ballast, bypass, stopper | the unit's dict | as the unit HBT tile accepts them |

The dict may also carry ratio, vcc and vbias, which the tile does not read. The tile refuses a unit whose box is not centred on its bypass, since the emitter return must meet every unit at its middle height.

### Swept set

Every point holds the unit that the sizing gave at commit c8e993e, at the first plan's ballast drop of 0.25 V: one emitter, 1954.4 ohm of ballast, 0.613 pF of bypass and 500 ohm of stopper. The bypass sets the unit's box, 36.0 by 21.4 um. The load line's unit, with 3443 ohm of ballast and 0.619 pF of bypass at a drop of 0.45 V (doc/sizing.md), lies inside the unit tile's swept box, and the arrays are not yet built at it.

| point | units | grid | spaces between columns | spaces between rows |
|---|---|---|---|---|
| tree_array_u4 | 4 | 2 by 2 | 2.0 um | 5.3 um |
| tree_array_u16 | 16 | 4 by 4 | 8.31, 2.0, 8.31 um | 5.3, 14.3, 5.3 um |
| tree_array_u64 | 64 | 8 by 8 | 8.31, 26.3, 8.31, 2.0, 8.31, 26.3, 8.31 um | 5.3, 14.3, 5.3, 32.3, 5.3, 14.3, 5.3 um |

### Testbenches

The DC bench holds every point's base-feed root at 1.05 V, its collector root at vdd and its emitter root and vss at 0 V, on the netlist that signoff extracts with wire resistance. An operating point of one unit puts 130 uA through it at 1.05 V, near the sizing's 128 uA. ngspice saves every device current (`.options savecurrents`) and writes the operating point to a raw file, and scripts/unit_spread.tcl prints, for each point, the spread of the npn13G2 emitter currents over their mean. It fails when the raw file is missing or garbled, or when the number of npn13G2 in a point differs from its units. The bench's options loosen abstol to 1 pA, since the operating point of the extracted 16 and 64 units fails every stepping at the 1 fA of the other tile benches.

The common-resistance bench, scripts/common_resistance.tcl, reads the wire resistors of the extracted netlist ($SIGNOFF_NETLIST). For each of the emitter return and the base feed it takes the tree-side terminal of every ballast or every stopper as a port, drives one ampere into the ports shared equally, holds the tree's root at 0 V and solves the network in ngspice. It prints the mean port voltage per ampere times the units, and the highest single port's voltage per ampere. It fails on a missing netlist, a garbled resistor line, a tree without its root, and a tree that reaches a different number of ports than the point has units. signoff extracts the wires at the kit's nominal values at every corner, so the bench runs once.

The RF-loss bench, scripts/rf_loss.tcl, runs one half's AC deck twice, on the extracted array and on the tile's schematic, at 0.8, 1.6 and 2.4 GHz. The base is held at 1.046 V through 1 uH and fed from a 10 ohm source through 1 nF, and the collector sits on vdd through 1 uH with a 90 ohm load through 1 nF. The figure is the extracted gain less the schematic's.

| row | limit | why |
|---|---|---|
| unit_spread | 0 to 0.1 % | The trees are balanced, so the spread comes only from how the extraction splits the wires. The band is what 2 ohm more in one unit's emitter path would give, 0.25 mV over the 0.27 V across its ballast and junction. That is a third of the 6.4 ohm that each unit's own path holds in the 4-unit array. |
| emitter_common_u4, _u16, _u64 | at most 10 ohm | The common resistance times the units, so that the budget holds alike at every size. At 64 units it is 0.16 ohm, and with the base feed's 2 ohm the lumped deck of "RF loss" below loses about 0.5 dB at 2.4 GHz. |
| base_common_u4, _u16, _u64 | at most 128 ohm | 2 ohm in series with the input at 64 units, a fifth of the 10 ohm source |
| rf_loss_u4, _u16 | at least -0.6 dB | The extracted array may lose 0.6 dB of one half's gain at any of the three frequencies. |
| rf_loss_u64 | at least -0.6 dB | The same limit. The 64-unit array misses it, so signoff/pending lists tiles:spec:rf_loss_u64 with its figures until the driver's match absorbs the collector's capacitance. |

The unit tests hold scripts/unit_spread.tcl to a spread of 2 % in hand-written raw files with the extremes in either order, and to a second simulation. Four schematic units, one of them with 2 ohm more in its emitter return, give 0.092 %, against a hand value of 0.093 %. They hold scripts/common_resistance.tcl to a hand-made tree of four leaves with unequal branches in both orders, whose mean and highest port they work out by hand, and to the extraction of the 4-unit array of commit 2b758c9, kept in tests/fixtures, which gives 36.5 and 27.7 ohm times the units as the repair's issue measured. They compare scripts/rf_loss.tcl with a deck of their own that lumps the trees' resistance into the schematic.

### Tree balance in the layout check

The project's layout check traces each tree from its root label through the drawn metal and vias to every unit's port, and requires every unit's path to agree to one 5 nm grid step. It refuses an instance under an array's unit name that places another cell. doc/layout_check.md gives its rules and cases. `make layout-check` runs it on every array point.

### Trees by hand

The common resistance times the units is the sum, along one unit's path from the root, of each piece's resistance times the units that it serves. A branch that serves n units carries n/N of the ampere, and the mean port voltage adds its resistance times n/N, so times the units it adds its resistance times n. A unit's own stack and rppd head serve one unit each and count once. scripts/array_study.tcl works the sum out from the tile's own geometry, with the kit's sheet and cut resistances of the Magic extraction and Magic's rules for cutting a via box into an array. Each rppd head meets its Metal1 through one contact bar, which Magic counts as 3 cuts on the 1 um ballast and 6 on the 2 um stopper.

| piece of the emitter return at 64 units | nominal | hrhc |
|---|---|---|
| ballast head, 3 cuts at 15 or 20 ohm | 5.00 ohm | 6.67 ohm |
| Via1 to Via4 boxes, 84 cuts a level, and the TopVia1 array of 10 cuts | 0.65 ohm | 1.35 ohm |
| Metal5 strip | 0.14 ohm | 0.16 ohm |
| TopMetal1 branches, each times the units that it serves | 3.97 ohm | 4.63 ohm |
| sum, times the units | 9.76 ohm | 12.82 ohm |

The same sum for the base feed at 64 units holds 80.8 ohm of Metal3 branches and leaf, 3.4 ohm of the root's Via3 box, 2.0 ohm of the leaf's Via1 and Via2 boxes and 2.5 ohm of the stopper's head, 88.7 ohm in all at nominal and 110 ohm at hrhc. The hrhc variant raises Via1 to Via4 to 20 ohm a cut and TopVia1 to 4 ohm, and the metals by 17 to 36 %.

| point | emitter, hand, nominal | emitter, extracted, nominal | emitter, hand, hrhc | emitter, extracted, hrhc | base, hand, nominal | base, extracted, nominal | base, hand, hrhc | base, extracted, hrhc |
|---|---|---|---|---|---|---|---|---|
| tree_array_u4 | 6.04 | 6.37 | 8.48 | 8.88 | 11.2 | 10.1 | 15.8 | 14.7 |
| tree_array_u16 | 6.95 | 7.18 | 9.53 | 9.82 | 34.0 | 32.6 | 43.2 | 41.9 |
| tree_array_u64 | 9.76 | 9.69 | 12.82 | 12.75 | 88.7 | 85.9 | 110 | 108 |

All figures are in ohm times the units. The hand values land within 11 % of the extraction. At the kit's high-resistance values the base feed holds its budget at every point, and the emitter return holds it at 4 and 16 units. At 64 units it misses by 2.75 ohm. The ballast head alone takes 6.67 of the 10 ohm there, and holding the rest to 3.3 ohm would need the TopMetal1 branches about 2.5 times as wide, with the spaces, the area and the collector's capacitance over them growing to match. The head is the unit's, set by the ballast's 1 um width in the released dict, so this tile cannot reach the budget, and the driver's gain row in signoff/pending carries the figure.

The collector tree carries the half's whole RF current into the load. signoff's extraction gives no resistance to a net that meets only npn13G2 collectors, so its common resistance is a hand value alone. With the same sum, divided by the units, it is 0.53, 0.28 and 0.40 ohm at 4, 16 and 64 units at nominal, and 1.09, 0.47 and 0.57 ohm at hrhc, under 1.3 % of the 90 ohm load at every point. At 64 units 0.37 ohm of it lies in the TopMetal2 branches and 0.03 ohm in the units' stacks.

### Collector capacitance

At 64 units the collector tree is 2,792 um of 2 um TopMetal2, 5,583 um2, of which 2,133 um2 lies over the emitter return's TopMetal1. Taking the kit's 3.23 aF/um2 and 31.2 aF/um of TopMetal2 over the substrate and 13.0 aF/um2 over TopMetal1, the tree holds 213 fF by hand, and the units' 64 stacks add 153 fF more over the substrate. An AC analysis of the extracted tree_array_u64 at typical, base at 1.046 V and collector at vdd, with b, e and vss at AC ground, gives 919 fF at the collector at 2.4 GHz, against 403 fF in the tile's schematic. The wiring thus holds 517 fF, 41 % more than the hand value, which leaves out the units' own collector metal and the coupling to the base and emitter wiring beside the stacks.

With the collector split across the columns first, as the emitter return is, its branches ran on the return's centre lines, and 3,656 um2 of it lay over the return. Splitting it across the rows first took that to 2,133 um2, but the extracted wiring stayed at 517 fF against 512 fF, since the tree now runs over the units' own metal and grew 4 % longer. The driver's match is to absorb this capacitance.

### RF loss

A second simulation checks the RF-loss figure. The schematic deck with the common resistances of the extraction lumped in, 0.151 ohm from the emitter node to ground and 1.34 ohm in series with the base, loses 0.13, 0.35 and 0.49 dB at 0.8, 1.6 and 2.4 GHz at typical, against 0.56, 2.76 and 3.98 dB for the extracted tree_array_u64. The two differ by far more than 0.2 dB at 2.4 GHz because the loss at 64 units is the collector's capacitance, not the trees' resistance. With the 517 fF of collector wiring added to the lumped deck, it loses 0.79, 2.80 and 3.84 dB, within 0.14 dB of the extracted figure at 2.4 GHz. The 64-unit array's output pole sits near 2.8 GHz in this bench, and each 0.1 pF at the collector costs about 0.7 dB at 2.4 GHz.

The row rf_loss_u64 is out of reach in this bench. The TopMetal2 edges of a 2 um tree over 64 units hold 167 to 174 fF by hand, whatever its width, and at about 0.7 dB for every 0.1 pF the limit allows under 90 fF even with no loss to the trees' resistance. Four layouts were extracted and measured at typical and 2.4 GHz.

| layout | loss at 2.4 GHz, typical |
|---|---|
| the array of commit 2b758c9, trees sized for DC | -7.85 dB |
| emitter return on TopMetal1 at 1.0 um a unit served | -3.84 dB |
| emitter return on TopMetal1 at 1.5 um a unit served, collector split across the columns first | -3.98 dB |
| the same with the collector split across the rows first, as built | -3.98 dB, and -4.25 dB at fast_cold |

### Collector current against the mirror

At typical and a base at 1.046 V, each unit of the extracted tree_array_u64 carries 126.8 uA and each replica of side A of the extracted cc_mirror_n8 125.4 uA, against 127.8 uA in both schematics. They differ by 1.1 %, over the 1 % to which the array and the mirror are to agree, and most of it is the mirror's own wiring, which takes 1.9 % against the array's 0.8 %. The lock admits no new row of the tiles in signoff/pending, so the figure stands in the reason of the driver's Iq row, which it moves.

## Common-centroid mirror

The mirror holds the replica units Q1 of both halves, A and B, units/ratio of each, built of the same unit as the array, bypass included. They stand in rows that read ABBA repeated, each row followed by one that reads BAAB, so the centroids of A and B coincide. Two rows hold up to 8 replicas a side and four rows from 16. Each row ends in a dummy unit at both ends, since an ABBA row ends in A and a BAAB row in B, and a dummy at one end of the pattern alone would give A and B different neighbours. The dummies' collector, base and emitter sit on vss.

Each unit's port climbs on a Metal2 stub to a Metal3 rail of its net in its row. The base and emitter rails run below the row and the collector rails above it. A and B exchange their rail slots from row to row, so each row is the row below it with A and B swapped. The rails of each net meet on a Metal4 spine at the centre column, where the port is labelled. Between two rows A's emitter spine is 4 um shorter than B's, which is the only asymmetry of the wiring, and the emitter spines are 3 um wide to halve it. The unit cell of the mirror carries no port labels of its own, because the kit's KLayout LVS deck would otherwise name a net after both the unit's and the mirror's label and miss the mirror's port.

| port | net |
|---|---|
| ca, ba, ea | collector, base feed and emitter of side A |
| cb, bb, eb | collector, base feed and emitter of side B |
| vss | the guard ring, the units' taps and the dummies |

| key | meaning | accepted |
|---|---|---|
| ratio | mirror ratio n, array units over replica units | a whole number that divides units |
| units | the array's Q0 units of one half | a whole number from 1 to 256 |
| emitters, ballast, bypass, stopper | the unit's dict | as the unit HBT tile accepts them |

The replicas of each side, units/ratio, must number 4 to 32, a multiple of 4 below 16 and a multiple of 8 from 16.

### Swept set

Every point holds the array's unit and 64 units, at the three ratios.

| point | ratio | replicas a side | pattern |
|---|---|---|---|
| cc_mirror_n4 | 4 | 16 | 4 rows of 8, with 8 dummies |
| cc_mirror_n8 | 8 | 8 | 2 rows of 8, with 4 dummies |
| cc_mirror_n16 | 16 | 4 | 2 rows of 4, with 4 dummies |

### Testbench

The DC bench holds ba and bb of every point at 1.046 V, where an operating point of one schematic unit gives 128 uA, with ca and cb on vdd and ea, eb and vss at 0 V, on the netlist that signoff extracts with wire resistance. It prints the collector current of A less that of B over their mean.

| row | limit | why |
|---|---|---|
| mirror_mismatch | within 0.05 % | On average each unit sees 2 um more of the emitter spine on one side, 0.67 squares of Metal4 at 0.088 ohm carrying one row's 0.51 mA. That is 30 uV over the 2.2 kohm of ballast and 1/gm, a hand value of 0.011 % (0.005 % at n = 16). The band holds four times that for the spread of the metal and the emitter over the corners. |

One unit moved from A to B moves the figure by 200/m %, 12.5 % at 16 replicas a side, which a second simulation confirmed, and a replica set at n/2 moves it by about 67 %.

## Results

These figures come from `signoff run signoff/tiles.toml` on commit 75eb835, and the hand values, the hrhc figures and the study from `make hrhc` and `make study` on the same commit. Every array and mirror point was DRC and LVS clean in that run, the kit's KLayout LVS deck matched every point in `make klayout-lvs`, and `make layout-check` passed every point. The layout check found every tree of every array balanced with a spread of 0.0000 um, and the centroids of A and B of every mirror 0.0000 um apart. The run ends SIGNOFF OPEN on the guard ring's two 'tool:' rows alone. rf_loss_u64 was then a stretch row, which signoff printed as missed. It is binding now and fails on the same figures, and signoff/pending lists it by name.

| cell | area | area at commit c200d21 | wiring capacitance |
|---|---|---|---|
| tree_array_u4 | 4,329 um2 | 4,064 um2 | 117 fF |
| tree_array_u16 | 19,630 um2 | 15,212 um2 | 532 fF |
| tree_array_u64 | 98,907 um2 | 58,806 um2 | 2,395 fF |
| cc_mirror_n4 | 44,086 um2 | 44,086 um2 | 1,577 fF |
| cc_mirror_n8 | 22,823 um2 | 22,823 um2 | 779 fF |
| cc_mirror_n16 | 13,790 um2 | 13,790 um2 | 373 fF |

The arrays grew by the spaces that carry the emitter return, 68 % at 64 units. The driver's area row counts the array at its size. The mirrors' area is unchanged, and their wiring capacitance rose from 1,348, 664 and 308 fF at commit c200d21 with the changes to the unit.

| row | point | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| unit_spread | tree_array_u4 | 2.3e-6 % | 3.7e-6 % | 1.6e-6 % |
| unit_spread | tree_array_u16 | 6.0e-6 % | 1.2e-5 % | 2.8e-6 % |
| unit_spread | tree_array_u64 | 2.1e-6 % | 3.2e-6 % | 1.5e-6 % |
| mirror_mismatch | cc_mirror_n4 | -0.0106 % | -0.0096 % | -0.0119 % |
| mirror_mismatch | cc_mirror_n8 | 0.0104 % | 0.0094 % | 0.0116 % |
| mirror_mismatch | cc_mirror_n16 | 0.0053 % | 0.0048 % | 0.0060 % |

| row | tree_array_u4 | tree_array_u16 | tree_array_u64 | limit |
|---|---|---|---|---|
| emitter_common | 6.37 ohm | 7.18 ohm | 9.69 ohm | at most 10 ohm |
| base_common | 10.1 ohm | 32.6 ohm | 85.9 ohm | at most 128 ohm |

The common resistance is the same at every corner, since signoff extracts the wires at nominal values.

| point | corner | loss at 0.8 GHz | at 1.6 GHz | at 2.4 GHz |
|---|---|---|---|---|
| tree_array_u4 | typical | +0.03 dB | -0.08 dB | -0.14 dB |
| tree_array_u4 | slow_hot | 0.00 dB | -0.10 dB | -0.15 dB |
| tree_array_u4 | fast_cold | +0.07 dB | -0.05 dB | -0.13 dB |
| tree_array_u16 | typical | +0.02 dB | -0.20 dB | -0.44 dB |
| tree_array_u16 | slow_hot | -0.02 dB | -0.24 dB | -0.47 dB |
| tree_array_u16 | fast_cold | +0.06 dB | -0.14 dB | -0.39 dB |
| tree_array_u64 | typical | -0.56 dB | -2.76 dB | -3.98 dB |
| tree_array_u64 | slow_hot | -0.70 dB | -2.74 dB | -3.73 dB |
| tree_array_u64 | fast_cold | -0.41 dB | -2.68 dB | -4.25 dB |

The rows rf_loss_u4 and rf_loss_u16 hold at every corner, the worst at -0.15 and -0.47 dB, both at slow_hot. tree_array_u64 misses its row by 3.65 dB at fast_cold, for the reason that "RF loss" gives.

The mean emitter current at typical is 129.0 uA a unit in the 4-unit array and 128.8 uA in the 64-unit array, as scripts/unit_spread.tcl printed in the run's post.log. In the run on commit c200d21 it was 127 and 119 uA, since the emitter tree's resistance then lowered the 64 units against the 4. The sign of the mirror's figure follows the four-row order at n = 4, as the hand count of its spines predicts.
