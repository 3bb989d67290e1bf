# Tree-fed array and common-centroid mirror tiles

The tree-fed array is the driver's power transistor Q0 of one half, built of unit HBT tiles on balanced trees. The common-centroid mirror holds the replicas Q1 of both halves, built of the same unit, so that Q1 runs at the array's current density and A matches B. Both tiles place the unit HBT tile as a subcell, drawn by its own generator, and stand inside one guard ring from the guard ring tile. doc/tiles.md gives the build path that every tile shares.

## The unit inside the tiles

Both tiles draw the unit once into a cell of their own (POINT_unit) with meltap::unit_hbt::draw, and place that cell by instance. The unit's layout is the unit tile's own, so its four points keep their sign-off. The unit's schematic gained one pin, sub, for the substrate under its devices. The unit tile keeps sub as an inner net, and the tiles tie every unit's sub to the ring's ptap1, as the layout does. Without that pin the kit's KLayout LVS deck would see one substrate in the layout and a separate one in each unit of the schematic.

The tiles take the unit's box from meltap::unit_hbt::footprint, which repeats the unit's own offsets, and the array refuses a unit whose drawn box in Magic exceeds it. Implants are not in that box, so neighbouring boxes stand 2 um apart.

## Tree-fed array

2^k units stand in a grid of no more rows than columns, all at one pitch and in one orientation. Three balanced trees join them, each on a metal of its own.

| tree | port | metal | width |
|---|---|---|---|
| base feed | b | Metal3 | 0.6 um |
| emitter return | e | Metal4 | 0.1 um for each unit that a branch serves, from 1 to 3 um |
| collector | c | TopMetal2 | 0.1 um for each unit that a branch serves, from 2 to 4 um |

A tree splits each group of units across its longer side into two halves and joins the centres of the halves with one straight branch, down to single units. Every unit therefore sees the same path from the root, and the root sits at the centre of the array, where the port label marks it. At each unit a via stack brings the port up to its tree. The base stack stands on the b port. The emitter's stack stands 2 um below the e port, on a Metal1 lead, so that the emitter tree's horizontal branches clear the stack of the unit's own bypass. The collector's stack stands 1.2 um left of the c port and climbs through TopVia1 and TopVia2, each set beside the via below. The generator refuses a layout in which a branch comes closer than the metal's spacing to a shape of another net, the unit's own shapes included.

Each column's unit taps join the ring on a Metal1 rail, so the substrate ties of the units and of the ring are one vss.

| port | net |
|---|---|
| c | collector tree, at its root on TopMetal2 |
| b | base-feed tree, at its root on Metal3 |
| e | emitter-return tree, at its root on Metal4 |
| vss | the guard ring and the units' taps |

| key | meaning | accepted |
|---|---|---|
| units | number of unit tiles | a power of two from 2 to 256 |
| emitters, ballast, bypass, stopper | the unit's dict | as the unit HBT tile accepts them |

The dict may also carry ratio, vcc and vbias, which the tile does not read.

### Swept set

Every point holds the unit of the sizing in doc/sizing.md, "Results of the released dict": one emitter, 1954.4 ohm of ballast, 0.613 pF of bypass and 500 ohm of stopper. The bypass sets the unit's box, 36.0 by 21.4 um, and the pitch, 38.0 by 23.4 um.

| point | units | grid |
|---|---|---|
| tree_array_u4 | 4 | 2 by 2 |
| tree_array_u16 | 16 | 4 by 4 |
| tree_array_u64 | 64 | 8 by 8 |

### Testbench

The DC bench holds every point's base-feed root at 1.05 V, its collector root at vdd and its emitter root and vss at 0 V, on the netlist that signoff extracts with wire resistance. An operating point of one unit puts 130 uA through it at 1.05 V, near the sizing's 128 uA. ngspice saves every device current (`.options savecurrents`) and writes the operating point to a raw file, and scripts/unit_spread.tcl prints, for each point, the spread of the npn13G2 emitter currents over their mean. It fails when the raw file is missing or garbled, or when the number of npn13G2 in a point differs from its units.

| row | limit | why |
|---|---|---|
| unit_spread | 0 to 0.1 % | The trees are balanced, so the spread comes only from how the extraction splits the wires. The band is what 2 ohm more in one unit's branch of the emitter tree would give, 0.25 mV over the 0.27 V across its ballast and junction. That is 5 % of the 37 ohm of each leaf branch of the 4-unit array. |

The bench's options loosen abstol to 1 pA, since the operating point of the extracted 16 and 64 units fails every stepping at the 1 fA of the other tile benches. The unit tests hold scripts/unit_spread.tcl to a spread of 2 % in hand-written raw files with the extremes in either order, and to a second simulation. Four schematic units, one of them with 2 ohm more in its emitter return, give 0.092 %, against a hand value of 0.093 %.

### Tree balance in the layout check

The project's layout check traces each tree from its root label through the drawn metal and vias to every unit's port, and requires every unit's path to agree to one 5 nm grid step. doc/layout_check.md gives its rules and cases. `make layout-check` runs it on every array point.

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

These figures come from `.ci/run` on a clean clone of commit c200d21, which passed in 356 s on 2 cores. Every array and mirror point was DRC and LVS clean in `signoff run signoff/tiles.toml`, the kit's KLayout LVS deck matched every point, and the layout check passed every point. It found every tree of every array balanced with a spread of 0.0000 um, and the centroids of A and B of every mirror 0.0000 um apart. signoff checks DRC on all points in one run, which took 20 s. Run alone with `--only drc` on two cores, the two largest points, tree_array_u64 and cc_mirror_n4, took 9 s each.

| cell | area | wiring capacitance |
|---|---|---|
| tree_array_u4 | 4,064 um2 | 93 fF |
| tree_array_u16 | 15,212 um2 | 415 fF |
| tree_array_u64 | 58,806 um2 | 1,759 fF |
| cc_mirror_n4 | 44,086 um2 | 1,348 fF |
| cc_mirror_n8 | 22,823 um2 | 664 fF |
| cc_mirror_n16 | 13,790 um2 | 308 fF |

| row | point | typical | slow_hot | fast_cold |
|---|---|---|---|---|
| unit_spread | tree_array_u4 | 5.9e-9 % | 3.6e-8 % | 4.2e-9 % |
| unit_spread | tree_array_u16 | 4.0e-6 % | 3.6e-6 % | 4.4e-6 % |
| unit_spread | tree_array_u64 | 1.6e-6 % | 1.4e-6 % | 1.8e-6 % |
| mirror_mismatch | cc_mirror_n4 | -0.0106 % | -0.0096 % | -0.0119 % |
| mirror_mismatch | cc_mirror_n8 | 0.0104 % | 0.0094 % | 0.0116 % |
| mirror_mismatch | cc_mirror_n16 | 0.0053 % | 0.0048 % | 0.0060 % |

The spread of the arrays is the extraction's rounding, since the trees are balanced. The mean emitter current at typical was 127 uA a unit in the 4-unit array and 119 uA in the 64-unit array, where the root of the emitter tree carries 7.6 mA, as scripts/unit_spread.tcl printed in the run's post.log. The sign of the mirror's figure follows the four-row order at n = 4, as the hand count of its spines predicts.
