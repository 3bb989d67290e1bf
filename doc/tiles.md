# Guard ring, resistor pair and enable switch tiles

The guard ring ties the substrate round a box with a closed p+ ring, and the resistor pair places two matched rppd resistors in a common-centroid row inside such a ring. R2 and R3 of the bias are the pair's first users, and every npn13G2 array and mirror of the driver will stand inside a guard ring. Both tiles are Tcl procedures that take a dict and draw into the current Magic cell, like the unit HBT tile.

## Building a tile

Every tile goes through the same four scripts, each named by the tile and the point.

| script | what it writes |
|---|---|
| `tclsh scripts/tile_devices.tcl TILE POINT FILE` | the list of kit PCells and text cells that scripts/devices.py turns into build/devices/POINT.gds |
| scripts/tile_layout.tcl, run in Magic with MELTAP_TILE and MELTAP_POINT set | build/gds/POINT.gds |
| `tclsh scripts/tile_schematic.tcl TILE POINT FILE` | the xschem netlist, in SPICE (.spice) or in CDL for the kit's KLayout LVS deck (.cdl) |
| `tclsh scripts/tile_bench.tcl TILE FILE` | the DC testbench of the tile's swept set |

A tile adds its dict check, its device list, its netlist description and its bench to lib/meltap/TILE.tcl, its drawing to lib/meltap/TILE_layout.tcl, its schematic and symbol to xschem/, and its swept set to lib/meltap/points.tcl. `make` builds every point of every tile.

## Guard ring

The ring is Activ with pSD under the kit's substrate marker, a contact strip along each side and metal1 over the whole loop, round a box whose lower-left corner is the cell's origin. It ties the substrate to vss, and the vss port sits on the lower-left corner. With `well 1` an n-well ring with its own n+ tie runs outside it and ties the well to vcc. The tile draws every shape itself, with Magic's ptap type for the p+ ring, and places one text cell that carries the ring's "sub!" text.

| port | net |
|---|---|
| vss | the p+ ring, which ties the substrate |
| vcc | the n-well ring, on points with `well 1` only |

| key | meaning | accepted |
|---|---|---|
| width, height | the inner box, um | 0.56 to 1000 um, on the 5 nm grid |
| ring | width of the p+ ring, um | 0.3 um or more |
| well | n-well ring outside, optional | 0 or 1 |

The least ring, 0.3 um, holds a 0.16 um contact with 0.07 um of Activ on each side. The least box, 0.56 um, leaves the pSD hole its 0.25 um2 (pSD.l) and each side strip room for its own contact. The tile refuses a missing key, an unknown key, a value that is not a number and each value outside these ranges, with a message that names the key.

| point | inner box | ring | n-well ring |
|---|---|---|---|
| guard_ring_0p56x0p56_r0p3 | 0.56 x 0.56 um | 0.3 um | no |
| guard_ring_20x10_r0p6_well | 20 x 10 um | 0.6 um | yes |
| guard_ring_100x100_r1 | 100 x 100 um, round a 64-unit array of 8 by 8 units | 1 um | no |

### The ring in LVS

The kit's KLayout LVS deck extracts a ptap1 device wherever its substrate marker (Substrate, 40/0) covers p+ Activ and meets a "sub!" text on TEXT (63/0). Magic's ptap type writes the marker, but Magic writes no text on TEXT, so scripts/devices.py writes a cell that holds only that text, and the ring places it on its lower-left corner. The deck then sees the whole ring as one ptap1 from vss to the substrate, and it compares the ring's Activ area and perimeter with the schematic's. The schematic holds that ptap1 with the area and perimeter of the drawn ring, from meltap::guard_ring::tap_device. Its SPICE netlist gives the kit's ptap1 resistance, 980 ohm um2 over the area in parallel with 980 ohm um over the perimeter.

| point | area | perimeter | ptap1 resistance |
|---|---|---|---|
| guard_ring_0p56x0p56_r0p3 | 1.032 um2 | 6.88 um | 123.9 ohm |
| guard_ring_20x10_r0p6_well | 37.44 um2 | 124.8 um | 6.04 ohm |
| guard_ring_100x100_r1 | 404 um2 | 808 um | 0.81 ohm |

`make klayout-lvs` runs the kit's deck on every guard ring point. The unit tests hold it against a ring whose schematic tap has twice the drawn area and against a ring whose "sub!" text is removed, and both must fail.

signoff's LVS takes every ptap1 for a wire, so it still finds no device in a lone ring and refuses the ring points ("the schematic holds no device"). signoff/pending keeps that item open as a 'tool:' row, and the kit's deck stands in for it.

### Ring resistance

The ring's resistance from its lower-left corner to its upper-right one is the two halves of the metal1 loop in parallel. Each half runs (W + H + 2r)/r squares of metal1 at 0.135 ohm a square, the typical value of the kit's Magic extraction rules. The contacts and the p+ Activ under them form a parallel path of far higher resistance, which the hand value leaves out.

| point | squares a half | hand value |
|---|---|---|
| guard_ring_0p56x0p56_r0p3 | 5.7 | 0.39 ohm |
| guard_ring_20x10_r0p6_well | 52 | 3.5 ohm |
| guard_ring_100x100_r1 | 202 | 13.6 ohm |

The row ring_resistance in signoff/tiles.toml holds the extracted value within 25 % of the hand value. It stays open with a 'tool:' row in signoff/pending, because signoff's extraction gives no wire resistance to a net that reaches no device. With the ring drawn as a ptap1 its net still reaches none there, since the extraction takes the ptap1 for a wire, so no bench can measure a lone ring.

## Resistor pair

The pair is two equal rppd resistors, A and B, each a chain of series segments, in one row. The row reads ABBA, repeated for four segments and more, so A and B share one centroid, and a dummy segment stands at each end. Both heads of each dummy are shorted to the guard ring, so the dummies sit on vss and carry no current. The whole row stands inside a 0.6 um guard ring drawn by the guard ring tile, and every rppd body sits on the substrate that the ring's ptap1 ties to vss.

Neighbouring segments of one resistor join at their heads. A join over three pitches runs on metal1 one level further out, with a stub down to each head, so that the nested joins never cross. No join passes through a via, because a Via1 of the kit's extraction rules adds 20 ohm, which put 4.6 % between A and B when the longer joins ran on metal2.

| port | net |
|---|---|
| a1, a2 | the ends of resistor A, on the bottom heads of its outer segments |
| b1, b2 | the ends of resistor B |
| vss | the guard ring and the dummies' heads |

| key | meaning | accepted |
|---|---|---|
| width | rppd width, um | 0.5 to 10 um, on the 5 nm grid |
| value | resistance of A and of B, ohm | each segment between the shortest and the longest straight rppd at that width |
| segments | segments of each resistor | an even whole number from 2 to 8 |

| point | width | value | segments | segment length |
|---|---|---|---|---|
| resistor_pair_w1_r400_s2 | 1 um | 400 ohm, R3 | 2 | 0.505 um |
| resistor_pair_w2_r1500_s4 | 2 um | 1500 ohm, near R1 | 4 | 2.625 um |
| resistor_pair_w5_r3200_s4 | 5 um | 3200 ohm, R2 | 4 | 15.135 um |

The schematic holds eight segments for each resistor and leaves out those past the point's count. It also holds the ring's ptap1, sized from the ring's inner box by meltap::resistor_pair::ring_box, and the kit's deck compares the dummies too, because their bodies sit on the substrate and not on vss.

### Testbench

The DC bench forces 100 uA through A and through B of each point, with their second ports and vss grounded, on the netlist that signoff extracts with wire resistance (parasitics "rc"). It prints A less B over their mean, and the mean against the dict's value.

| row | limit | why |
|---|---|---|
| pair_mismatch | within 0.25 % | At two segments A holds one more join over three pitches than B. A hand count puts the difference near 5 squares of metal1, 0.7 ohm or 0.17 % of 400 ohm. |
| pair_value_typical | within 2 % at typical | the dict gives the typical value |
| pair_value | within 12 % | the kit moves the rppd sheet resistance by 10 % at wcs and bcs, and temperature adds about 1 % |

## Results

These figures come from `signoff run signoff/tiles.toml` in `.ci/run` on a clean clone of commit dcea4d9. Every point passed DRC. The pair points passed LVS in sign-off, the ring points stayed open there for the reason above, and every ring and pair point passed the kit's KLayout LVS deck in the same run. The fault that removes a pair's guard ring made the layout check fail with "no ring", as it must.

| cell | area |
|---|---|
| guard_ring_0p56x0p56_r0p3 | 1.5 um2 |
| guard_ring_20x10_r0p6_well | 370 um2 |
| guard_ring_100x100_r1 | 10,416 um2 |
| resistor_pair_w1_r400_s2 | 88 um2 |
| resistor_pair_w2_r1500_s4 | 258 um2 |
| resistor_pair_w5_r3200_s4 | 1,275 um2 |

| row | limit | least | greatest | worst corner |
|---|---|---|---|---|
| pair_mismatch | within 0.25 % | 0.017 % | 0.085 % | fast_cold, at 400 ohm |
| pair_value_typical | within 2 % | 0.16 % | 0.58 % | typical |
| pair_value | within 12 % | -10.40 % | 11.10 % | slow_hot |

## Enable switch

The enable switch connects the bias supply, vbias, to the bias branches of both halves of the driver, R1 and the collector branch of Q2, while en is high. An sg13_hv_pmos passes vbias to bias. An rhigh pull-up from vbias holds its gate at vbias, so that the PMOS is off while en is low. With en high, an sg13_lv_nmos pulls the gate down through an sg13_hv_nmos cascode whose gate sits on vcc. The cascode's source cannot rise much above vcc less its threshold, so the thin-oxide switch never sees more than vcc. Like the other tiles, it is a Tcl procedure that takes a dict and draws into the current Magic cell, and its devices come from the kit's SG13_dev PCells.

The PMOS is one PCell of an even number of fingers. Its sources join a metal1 bus below the fingers and its drains a metal1 bus above them, and a poly bar over the fingers' upper ends joins its gates. An n+ strip under the source bus ties the n-well to vbias. The rhigh lies turned under the source bus, with its right head on the bus and its left head on the gate wire, which runs up the left of the n-well to the gate bar's contact. The cascode and the switch stand left of the gate wire, the switch's drain under the cascode's source. A 0.6 um guard ring drawn by the guard ring tile ties the substrate, and with it the NMOS bodies and the rhigh's body, to vss, and the switch's source is wired to the ring. The schematic holds the ring's ptap1, as the resistor pair's does.

| port | net |
|---|---|
| vbias | the bias supply, at the middle of the PMOS's source bus |
| bias | the switched supply of the bias branches, at the middle of the drain bus |
| en | the switch's gate |
| vcc | the cascode's gate |
| vss | the guard ring and the switch's source |

| key | meaning | accepted |
|---|---|---|
| width | the PMOS's width, um | 0.6 to 1000 um, in the least even number of fingers of at most 10 um, each finger on the 5 nm grid |
| pullup | the pull-up at typical, ohm | 3,158 to 148,146 ohm, one straight rhigh 0.5 um wide and 0.96 to 50 um long |

The PMOS takes the kit's least length, 0.4 um. The kit's xschem check takes fingers of 0.3 to 10 um, and the PCell takes at most 100 of them, so one PCell holds 1000 um at most. The tile refuses a width whose fingers fall off the 5 nm grid, such as 333 um in 34 fingers, since the PCell would round them. The pull-up is one straight rhigh at the kit's least width, from the kit's least length to the tile's 50 um, sized with the kit's typical 1360 ohm a square and 160 ohm a head at that width. The tile refuses a missing key, an unknown key, a value that is not a number and each value outside these ranges, with a message that names the key.

| point | PMOS | pull-up |
|---|---|---|
| enable_switch_w1000_r80k | 1000 um in 100 fingers of 10 um, 0.4 um long | 80 kohm, rhigh 0.5 by 26.95 um |

### Sizing

The driver's bias branches draw about 1 mA a half at typical, set by R1 with about 1.3 V across it, so about 2 mA pass through the switch, and about 2.7 mA at the fast, hot, high-supply crossing (doc/sizing.md). A drop across the switch moves the bias current by its share of the 1.3 V, so the switch aims at 10 ohm at most at every corner, or 27 mV. An ngspice operating point of the kit's sg13_hv_pmos at 2 mA with its whole gate drive gives 4.8 kohm um at typical and 7.2 kohm um at slow_hot. The widest PMOS of one PCell therefore gives 7.2 ohm at slow_hot before its wiring.

The pull-up draws about 3.3 V over the rhigh from vbias while en is high. rhigh falls by 2300 ppm/K and by 25 % at bcs, so its current is greatest with fast resistors at 85 C. At 80 kohm it stays under the 100 uA that the tile aims at there too, far under the 0.5 mA that the sizing keeps for it. The cascode, 4 by 0.45 um, and the switch, 2 by 0.13 um, carry only that current. At slow_hot they hold the PMOS's gate 81 mV above vss, which costs the PMOS about 1 % of its on-resistance.

### Testbench

The DC bench runs on the netlist that signoff extracts with wire resistance (parasitics "rc"). One copy of the tile has en on vcc, draws 2 mA from bias and prints the resistance from vbias to bias, and the pull-up's current at its own vss. A second copy holds en and bias at 0 V, the drain voltage at which the PMOS leaks most, and prints the current that it draws from vbias, in nA. The tiles' corners set no vbias, and the locked corners scale vcc and vbias alike by 0.95, 1 and 1.05, so the deck sets vbias to 2.75 times vdd.

| row | limit | why |
|---|---|---|
| switch_on_resistance | 10 ohm at most | under 2 % of the 1.4 V across R1 at 2.5 mA |
| switch_off_current | 1000 nA at most | a tenth of the driver's off_current row of 10 uA |
| switch_off_current_hot | 1000 nA at most, at fast_cold moved to 85 C | fast devices at 85 C and high supply leak most |
| switch_pullup_current | 100 uA at most | a fifth of the 0.5 mA that the sizing keeps for it |
| switch_pullup_current_hot | 100 uA at most, at fast_cold moved to 85 C | rhigh is lowest with fast resistors at 85 C and high supply |

tests/test_enable_switch.tcl checks the on-resistance with a second simulation. It runs the bench on the schematic at typical, which gives 4.765 ohm, and runs the kit's sg13_hv_pmos alone at the bench's gate and drain voltages. The PMOS's small-signal gds there gives 4.774 ohm, and the test holds the two within 2 %. The same file holds each refusal with a case just past each limit, and the devices and nets of both netlists.

### Results

These figures come from `signoff run signoff/tiles.toml` on commit 6aaccff. The point passed DRC and LVS there, and every row of the switch held. `make klayout-lvs` matched it on the same commit. The extracted on-resistance exceeds the schematic's 4.765 ohm by 0.47 ohm at typical, the metal1 of the fingers and the buses. `make test` on commit caae923 gave the same figures, and there the row switch_pullup_current_hot, added when the tile was merged in f663584, held the pull-up current at 85 C.

| cell | area | wiring capacitance |
|---|---|---|
| enable_switch_w1000_r80k | 1,909 um2 | 183 fF |

| corner | on-resistance | off current | pull-up current |
|---|---|---|---|
| typical | 5.24 ohm | 0.18 nA | 37.0 uA |
| slow_hot | 7.65 ohm | 1.46 nA | 31.9 uA |
| fast_cold | 3.72 ohm | 0.43 nA | 44.7 uA |
| fast_cold at 85 C | 4.63 ohm | 22.5 nA | 58.7 uA |
