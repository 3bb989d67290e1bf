# MELTAP

MELTAP (Matched Emitter Layout Tiles for Amplifier Primitives) is a Tcl library of Magic 8.3 layout generators for SiGe bias and gain cells on IHP SG13G2. Its first release carries one block built only from its own tiles, a pseudo-differential class-AB driver stage for 0.8 to 2.4 GHz on a 1.2 V signal supply, biased by the adaptive current mirror of the SiGe broadband PA paper (A 0.8 to 2.4 GHz broadband power amplifier in 0.13 um SiGe HBT technology, section 3.2).

This landing holds seven tiles, the unit HBT, the guard ring, the resistor pair, the tree-fed array, the common-centroid mirror, the shielded strap and the enable switch, with the project's Tcl layout check, the driver's sizing script, the driver's xschem schematic with its stability network, and its operating-point, S-parameter, mismatch, output-power and start-up testbenches. The driver's layout is still open, and signoff/pending lists each of its parts.

## Set-up

On a fresh machine of the project's kind, from the repository's root:

| command | what it does |
|---|---|
| `make` | builds every swept tile into build/, runs the driver's sizing, netlists the driver's schematic and prints the tiles' dicts and device sizes |
| `make test` | runs the unit tests, the kit's KLayout LVS over the swept set and the whole sign-off, as CI does |

The build calls Magic, KLayout, xschem and ngspice, with the ihp-sg13g2 kit under `$PDK_ROOT` (default /opt/pdk). The project also needs `signoff`, the sign-off command of this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## The unit HBT tile

`meltap::unit_hbt::draw` takes a dict and draws into the current Magic cell. The tile holds one npn13G2, its rppd emitter ballast, an optional cap_cmim that bypasses the ballast, a base stopper in rppd and a ptap1 substrate tie. The devices come from the kit's SG13_dev PCells, which scripts/devices.py writes into build/devices/ and Magic reads after `gds readonly true`. The tile draws all wires, vias and port patches itself. The bypass's bottom plate, on Metal5, sits on the emitter side of the ballast and its top plate, on TopMetal1, on e, where a tile's emitter tree meets it. The e port rises to Metal5 beside the bottom plate. Where a long ballast makes the two run side by side for more than 10 um, the kit's rule M5.f asks 0.6 um between them, so the bypass then stands 0.1 um farther out. Of the swept set, only unit_hbt_e1_b4000_s1000_c1p25 moves. Each level of a via stack is one via box, which Magic cuts into an array.

| port | net |
|---|---|
| c | collector |
| b | base feed, the outer end of the stopper |
| e | array side of the ballast |
| vss | substrate tie |

| key | meaning | accepted |
|---|---|---|
| emitters | Nx of the npn13G2 | a whole number from 1 to 10 |
| ballast | emitter ballast in ohm, rppd 1 um wide | 200 to 12,990 ohm |
| bypass | ballast bypass in farad, one square cap_cmim from the emitter to e | 0 for none, or 2.2 fF to 8 pF |
| stopper | base stopper in ohm, rppd 2 um wide | 100 to 6,510 ohm |

The dict may also carry ratio, vcc and vbias for the sizing, which the tile does not read. A missing key, an unknown key, a value that is not a number or a value outside these ranges is refused with a message that names the key.

## Swept set

The four points sit at the corners of the box that the sizing may ask for. The load line puts 0.40 to 0.50 V across each ballast, with Q0 at 8.2 to 8.8 mA a half at typical, so the ballast runs from 1400 ohm (32 units at 0.40 V) to 4000 ohm (64 units at 0.50 V). The largest bypass share is 40 pF per half over the smallest array of 32 units.

| cell | emitters | ballast | bypass | stopper |
|---|---|---|---|---|
| unit_hbt_e1_b1400_s100 | 1 | 1400 ohm | none | 100 ohm |
| unit_hbt_e1_b4000_s1000_c1p25 | 1 | 4000 ohm | 1.25 pF | 1000 ohm |
| unit_hbt_e4_b1400_s1000_c1p25 | 4 | 1400 ohm | 1.25 pF | 1000 ohm |
| unit_hbt_e4_b4000_s100 | 4 | 4000 ohm | none | 100 ohm |

## Guard ring and resistor pair

The guard ring draws a closed p+ substrate ring, with an optional n-well ring outside it, round a box given by its dict. The ring is drawn as the kit's ptap1 substrate tap, so the kit's KLayout LVS deck extracts it as one ptap1 device. The resistor pair places two matched rppd resistors in an ABBA row with a dummy at each end, inside a guard ring. doc/tiles.md gives their ports, dicts, swept sets, testbench rows and results, and the one build path that every tile shares.

## Tree-fed array and common-centroid mirror

The tree-fed array places 4, 16 or 64 unit HBT tiles at one pitch on three balanced trees, for the base feed, the collector and the emitter return, so that every unit sees the same path from each tree's root. The common-centroid mirror places the replica units of both halves, A and B, in rows of ABBA and BAAB with a dummy unit at each end. Both place the unit HBT tile as a subcell and stand in one guard ring. The array's trees are sized for the half's RF current as well as its DC, and signoff holds their common resistance and the extracted array's RF loss in rows of their own. doc/array_tiles.md gives their ports, dicts, swept sets, testbench rows and results.

## Shielded strap

The shielded strap runs an RF or bias strap on a chosen metal between two grounded shield lines, tied to each other under both ends or along a grounded plane below. It draws metal and vias alone. Its bench holds the extracted capacitance of each point within 30 % of a hand value from the kit's ITF stack. doc/shielded_strap.md gives its ports, dict, swept set, hand value and results.

## Enable switch

The enable switch connects vbias to the bias branches of both halves while en is high. An sg13_hv_pmos passes vbias to bias, an rhigh pull-up holds its gate at vbias, and an sg13_lv_nmos gated by en pulls the gate down through an sg13_hv_nmos cascode whose gate sits on vcc. Its dict gives the PMOS's width and the pull-up's value. signoff holds its extracted on-resistance, its off current and its pull-up current at every corner, and doc/tiles.md gives its ports, dict, sizing, rows and results.

## The driver sizing

`make sizing` runs scripts/sizing.tcl on the driver dict in lib/meltap/driver.tcl, and `make` runs it too. It sizes one half from ngspice operating points of the kit's npn13G2 and rppd at the eight corners and crossings of the specification. It then picks the collector load from held-drive transients of the half at 0.9 GHz at the five corners that bound the load line, slow_hot, slow_cold_low and fast_hot_low for P1dB and fast_cold and fast_hot_high for the peak VCE. It sizes the testbench's match over the band, two ladders of six sections whose output ladder holds the collectors' load in the window at 0.9, 1.9 and 2.4 GHz, and runs both halves through an ideal centre-tapped balun and that ladder at those frequencies. It prints every figure and writes build/sizing/driver.tcl and build/sizing/match.inc, which is committed as benches/match.inc. `make sizing JOBS=6` runs six ngspice runs at a time instead of two. Every ngspice run of the sizing and of the project's own benches goes through one runner, lib/meltap/ngspice.tcl, which refuses a deck without `set num_threads=1` and fails with one message that names the deck and its log. doc/sizing.md gives the circuit, the dict, the method, the values, the runner and the refusals.

The released dict has 32 + 4 units a half, carries the stability network that the stability study chose, and draws a fifth of each R1 in rsil, whose temperature coefficient gives the cold corners more bias current against the hot ones. Its window at the specification's limits is open from 68.2 to 104.7 ohm per collector, and the sizing writes its dict at 84.5 ohm. Through the match both halves hold 5 dBm of P1dB and 1.6 V of peak VCE at every bounding corner and frequency in the sizing's check, which has no feedback, the least P1dB 5.45 dBm at slow_hot and 2.4 GHz. P1dB misses the plan's margin of 6 dBm at slow_hot, slow_cold_low and fast_hot_low, so release:sizing stays in signoff/pending with those figures. The sizing takes about 760 CPU-seconds of ngspice, about 420 of them in the check of both halves.

## The driver schematic and its testbenches

xschem/driver.sch draws both halves of the driver from the unit HBT and enable switch tiles and the kit's rppd and cap_cmim, with no ideal element. Each half's R1 is an rppd in series with three rsil segments. Each half carries the stability network: an rppd from its input pin to vss, and above-band damping, an rppd in series with cap_cmim from its base feed and from its collector to vss, each left out where the dict sets it to zero. `make driver` netlists it into build/xschem/driver.spice with the values of the sizing's generated dict, and refuses a dict that the drawing cannot hold. benches/ holds five plain ngspice decks. op prints the quiescent current over every supply pin, sparam prints the least gain from 0.8 to 2.4 GHz through ideal centre-tapped baluns and the committed match, and the least K and mu from 0.1 to 10 GHz at the block's own ports through the baluns alone, and mc prints the collector current of half A against half B for one mismatch sample. pcomp takes the small-signal gain from an AC analysis at the drive frequency, steps the drive through held levels in one transient through the baluns and the match, and prints P1dB, read 1 dB under that gain, HD2 at 0.9 GHz, the peak VCE over every npn13G2, PAE and the gain change, each read by FFT. startup runs en low, high and low, and prints the time from en rising to the quiescent current settling within 2 % and the current with en low. signoff/driver.toml runs them at the locked corners, mc with 40 fixed seeds, and signoff/crossings.toml runs op and sparam at the six crossings and pcomp and startup at the crossings of their rows. `make mc RUNS=N` runs mc with N samples. doc/driver.md gives the schematic, the benches and their checks.

`make driver-study`, outside CI, runs the stability study of doc/sizing.md: 32 + 4 units, 64 + 8 units and a ratio of 16 with 64 + 4 units, two feedback resistors, five bypass factors, four input terminations and six damping branches, screened at two corners, the best of each bypass factor run at every corner and crossing through its own match, and the best of each factor and damping form put through the sizing's load window and the check of both halves. The study ran before R1 took its rsil share. On the schematic the released network and share hold the gain, K, mu, Iq and mismatch rows at every corner and crossing, with K at least 1.015 and mu at least 1.004 at fast_cold, under the plan's targets of 1.1 and 1.05.

`make large-signal-study JOBS=6`, outside CI, runs pcomp and startup on the stability study's two candidates, on one attempt at each lever of the load line and on other shares of R1 in rsil. On the schematic the released size holds every large-signal and start-up row, with P1dB at least 5.11 dBm at the locked corners and 5.10 dBm at slow_cold_low, and the peak VCE at most 1.457 V. The plan's margin of 6 dBm stays unmet, and doc/sizing.md gives the attempts and the choice.

## Checks

`signoff run signoff/tiles.toml` judges every point in the kit's KLayout DRC deck, in LVS against the xschem netlist, and in DC and AC benches on the extracted netlist. It ends SIGNOFF OPEN, because signoff's LVS takes the ring's ptap1 for a wire and so finds no device in a lone guard ring, and its extraction gives the ring no wire resistance for a bench. signoff/pending lists both as 'tool:' rows. The unit's bench forces 100 uA through each ballast and each stopper and compares the drop with the dict's value. The rows hold 2 % at typical and 12 % over the three corners, because the kit moves the rppd sheet resistance by 10 % at wcs and bcs and its temperature coefficient adds about 1 %. `make klayout-lvs` runs the kit's own KLayout LVS deck, run_lvs.py, on every point of the swept set but the shielded straps and fails on any summary but a match. It stands in for signoff's LVS on the guard ring points. Neither signoff's LVS nor the kit's deck can judge a strap, which is metal alone, so the layout check compares each strap's nets with its schematic's ports, and signoff/pending keeps the straps' LVS open in a 'tool:' row.

`make layout-check` runs scripts/layout_check.tcl in Magic on every resistor pair, tree-fed array, mirror and shielded strap point. The check reads only the geometry of the GDS. For each group of instances named `<group>_a<k>`, `<group>_b<k>` and `<group>_dummy<k>`, it takes each device's centre from its emitter windows or its resistor body, requires the centroids of A and B to agree within one 5 nm grid step in x and in y, and requires a dummy beyond each end of the row, whichever axis the row runs in. For each tree-fed array, found by its units named `<array>_unit<k>`, it traces the base-feed, collector and emitter trees from their root labels through the drawn metal and vias to every unit's port, and requires every unit's path length to agree within one grid step. It then requires every device of such a group, and every npn13G2 found by its emitter, to stand clear of and inside a closed loop of p+ substrate diffusion tied through contacts, metal1, Via1 and metal2 to a vss label. The check fails with "no device" on a layout that holds no such device, and so fails on a lone guard ring tile. It fails with "outside its ring" on the unit HBT tile, whose ptap1 tap is no ring. Neither tile is in the target. On a layout of metal and vias alone, such as the strap, it instead requires every piece of metal to lie on a labelled net, each of the schematic's ports on one net and no net to carry two. doc/layout_check.md gives its rules, messages, test cases and known limits.

The tiles' sign-off also runs two benches of the project's own on each extracted array. scripts/common_resistance.tcl solves the emitter return and the base feed with one ampere shared by the units and prints their common resistance times the units, and scripts/rf_loss.tcl compares one half's AC gain on the extracted array with the tile's schematic. The 64-unit array misses its RF-loss row to its collector's capacitance, and signoff/pending lists that row with its figures. Two make targets run outside CI. `make hrhc` extracts each array with the kit's high-resistance wiring values and prints the same common resistance, and `make study`, after a sign-off run of the tiles, works out the trees by hand and simulates the extracted 64-unit array against the mirror and a lumped schematic.

signoff/driver.toml and signoff/crossings.toml hold the driver with the locked specification. Until the driver is laid out they judge each row on the schematic, as an item ROW/schematic, and end SIGNOFF OPEN.

`make test` also runs the sizing's own tests in tests/test_sizing.tcl, after `make sizing`. They hold each refusal with a case just past its limit, compare equations (2) and (3), the match, the bypass, node X and the load check with hand values and a second simulation, and read the dict that `make sizing` wrote. A case that fails and stays listed in tests/misses.txt is printed as a miss and does not fail the run.

tests/test_netlists.tcl holds every subckt name to one definition across the driver's netlist and the tile points' SPICE and CDL netlists, because ngspice keeps the first of two definitions and ignores the second.

## Results

The figures below are those of the unit HBT points, from `signoff run signoff/tiles.toml` on commit b0a7322. Every point was DRC and LVS clean in that run, and the kit's KLayout LVS deck matched every point. doc/tiles.md gives the results of the guard ring and the resistor pair.

| cell | area | wiring capacitance |
|---|---|---|
| unit_hbt_e1_b1400_s100 | 121 um2 | 4.3 fF |
| unit_hbt_e1_b4000_s1000_c1p25 | 1,433 um2 | 33.6 fF |
| unit_hbt_e4_b1400_s1000_c1p25 | 1,504 um2 | 29.7 fF |
| unit_hbt_e4_b4000_s100 | 347 um2 | 8.8 fF |

| row | limit | least | greatest | worst corner |
|---|---|---|---|---|
| ballast at typical | within 2 % | -0.59 % | -0.58 % | typical |
| ballast | within 12 % | -11.09 % | 10.28 % | fast_cold |
| stopper at typical | within 2 % | -0.39 % | -0.29 % | typical |
| stopper | within 12 % | -10.52 % | 10.32 % | fast_cold |

The 4000 ohm ballasts give both ends of the ballast row. Their contact heads, which move less than the sheet resistance over the corners, are a smaller share of them than of the 1400 ohm ones. At 4000 ohm the bench's 100 uA drops 0.40 V, which takes the emitter node from 12 mV above ground at typical to 43 mV below it at slow_hot. The forced current holds either way, so the drop still reads the ballast.
