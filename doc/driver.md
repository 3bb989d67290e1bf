# Driver schematic and testbenches

The driver is two identical halves, A on inp and outp and B on inn and outn, that share vss, the supplies and the enable switch. Each half is a common-emitter array Q0 of unit HBT tiles, biased by its own copy of the adaptive current mirror of the SiGe broadband PA paper (A 0.8 to 2.4 GHz broadband power amplifier in 0.13 um SiGe HBT technology, section 3.2), with an RC shunt feedback from its collector to its base feed. xschem/driver.sch draws both halves, and `make driver` netlists it into build/xschem/driver.spice with the values of the sizing's generated dict. doc/sizing.md gives the sizing and the small-signal study of the candidates.

## Ports

| port | use |
|---|---|
| inp, inn | RF input of half A and half B, through each half's DC block |
| outp, outn | collectors of half A and half B, fed from vcc through the testbench's chokes |
| vcc | the 1.2 V signal supply, and the gate of the enable switch's cascode |
| vbias | the 3.3 V bias supply, behind the enable switch |
| en | enable, on the gate of the switch's sg13_lv_nmos |
| vss | emitters, substrate and every rppd body |

## The schematic

Every element of a half is drawn once for A and once for B. Q0 and Q1 are instance vectors of the unit HBT tile, one unit an instance, never a multiplier. The netlist names the unit's subckt driver_unit, as a tile point names its own after the point. The drawing holds a vector for 32 and for 64 Q0 units and for 4 and 8 Q1 units a half, and the netlister leaves out the vectors of the other counts. The units' ballast bypass runs to ground inside each unit tile, at the dict's factor on the sizing's first rule. The stability network of each half is an rppd from the input pin to vss, ahead of the DC block so that it carries no bias current, and two damping branches above the band, an rppd in series with cap_cmim from the base feed and from the collector to vss. A branch whose values are zero in the dict is left out of the netlist.

| element | nodes | value |
|---|---|---|
| Q0 | outp, feed_a, vss | the dict's units of the unit HBT tile |
| Q1 | c1_a, b1_a, vss | units over the ratio, unit HBT tiles |
| Q2 | q2c_a, x_a, y_a | one unit HBT tile |
| diode unit | bias, bias, d_a | one unit HBT tile |
| R1 | bias to r1_a to x_a | rppd 5 um wide, then three equal straight rsil segments 2 um wide, the dict's share of R1 |
| Q1's collector resistor | x_a to c1_a | rppd 2 um wide |
| Q2's feed resistor | d_a to q2c_a | two equal straight rppd segments 0.5 um wide |
| R2, R3 | y_a to b1_a, y_a to feed_a | rppd 2 um wide |
| C1 | x_a to vss | three equal cap_cmim |
| DC block | inp to feed_a | three equal cap_cmim |
| feedback | outp to feed_a | rppd 2 um wide in series with two equal cap_cmim |
| Q1's base capacitor, Q2's collector capacitor | b1_a, q2c_a to vss | one 1 pF cap_cmim each |
| input termination | inp to vss | rppd 25 um wide |
| base-feed damping | feed_a to df_a to vss | rppd 120 um wide in series with two equal cap_cmim |
| collector damping | outp to dc_a to vss | rppd 25 um wide in series with one cap_cmim |
| enable switch | vbias, bias, en, vcc, vss | the enable switch tile, one for both halves |

R1's rsil segments stand last in the drawing, so that the netlist keeps every other device in its order, and with it the mismatch draws that each seed gives them. A cap_cmim holds at most 8 pF, so C1, the DC block and the feedback capacitor are split into equal pieces. The straight rppd segments of Q2's feed are each at most 50 um long. The netlister refuses a dict that the drawing cannot hold, with a message that names the part: a unit count other than 32 or 64, a replica count other than 4 or 8, a piece of a capacitor over 8 pF, a segment of Q2's feed or a network resistor over the longest straight rppd, or a segment of R1's rsil over the longest straight rsil. It also checks the netlist that xschem writes. The driver's subckt must have the ports in the order above, each half must hold the dict's count of Q0 and Q1 units, and every device line must be a subckt or a kit device, never an ideal element. Each half must hold its termination and the three rsil segments of R1, and each damping branch with its rppd and its count of cap_cmim exactly where the dict draws it.

The enable switch's dict is in lib/meltap/driver.tcl beside the driver's, a 1000 um sg13_hv_pmos and an 80 kohm rhigh pull-up, the point of the tile's swept set.

## Testbenches

Each bench is a plain ngspice deck in benches/ with a title line. It feeds vcc and en from {vdd} and vbias from {vbias}, instantiates the driver, and says `set num_threads=1`. signoff supplies the models, the corner and the driver's netlist. `make driver` copies the kit's .spiceinit beside the decks, so that you can also run a deck by hand with the netlist included.

| bench | analysis | prints |
|---|---|---|
| op | operating point, each collector on an ideal choke from vcc and each input on 50 ohm | iq_ma over vcc, vbias and en, and each half's collector current |
| sparam | S-parameters from 0.1 to 10 GHz at 40 points a decade, on ports 1 and 2 through an ideal centre-tapped balun and the generated match on each side, and on ports 3 and 4 of a second instance through the baluns alone | gain_min_db from 0.8 to 2.4 GHz and the gain at 0.9, 1.9 and 2.4 GHz through the match, k_min and mu_min over the sweep at the block's ports, and the figures of the checks below |
| mc | the same operating point as op, one mismatch sample a run | ic_mismatch_pct, half A's collector current less half B's over their mean |
| pcomp | an AC analysis and one transient at one corner and frequency through the ideal baluns and the match, stepping the drive through held levels | p1db_dbm, vce_peak_v, pae_pct, am_am_db and gain_small, hd2_dbc and hd2_backoff_db at 0.9 GHz, and vce_q2_largest_v and vce_q2_least_v |
| startup | a transient of en low for 1 us, high for 3 us and low for 2 us, with both ports ended in 50 ohm through the match | t_on_ns, i_off_ua, i_tail_ua and iq_ma |

The sparam bench includes benches/match.inc, the match that `make sizing` writes and the repository commits. Each balun holds its two ends at plus and minus half of its single-ended side's voltage about its centre tap, ground at the input and vcc at the output, and feeds the single-ended side half the difference of the two currents. Port 1 drives the input ladder and port 2 ends the output ladder, both 50 ohm, and the gain comes from these two ports.

K and mu are read at the block's own ports. A second instance of the driver, Xbare, on the same vcc, vbias and en, has its own input balun driven from port 3 and its own centre-tapped output balun on vcc ending in port 4, both 50 ohm, with no ladder. K is Rollett's factor and mu the Edwards-Sinsky factor with port 3 as the input, both from the S-parameters of ports 3 and 4 at each point. The lossless ladders pass nothing above about 6 GHz, so through them |S22| is one, and mu, which is then one over |S22|, reads one whatever the block does. This is finding 33 of the design review.

The bench also prints the figures below for the checks. A lossless ladder leaves K as it is, so the two values of K at 1.9 GHz agree.

| figure | ports | reads |
|---|---|---|
| k_ladder_1p9 | 1 and 2, through the ladders | K at 1.9 GHz |
| k_port_1p9, mu_port_1p9 | 3 and 4, at the block's ports | K and mu at 1.9 GHz |
| mu_ladder_8g, s22_ladder_8g | 1 and 2, through the ladders | mu and \|S22\| at 8 GHz |

### Output power

pcomp drives port 1 from a 50 ohm source whose amplitude the control section sets at each level, through the input ladder and the ideal balun, and ends the output ladder in 50 ohm at port 2, as sparam does. An AC analysis of the same deck at the drive frequency, through a zero-volt source in series with the drive that carries the unit AC drive, gives the small-signal gain. The transient settles once for 30 ns at the first level and then holds each level for 12 cycles. The bench reads the last 4 cycles of each level, 256 points on whole cycles, with ngspice's FFT and no window function, since the default Hanning window leaks the fundamental into the second harmonic's bin at about -72 dBc.

| level | input | use |
|---|---|---|
| small signal | the AC analysis, no transient level | gain_small |
| gain change | -10 dBm | am_am_db, the magnitude of its gain less gain_small |
| first guess | 5.5 dBm of output at gain_small less 1 dB | the start of the search |
| search | a secant step on the compression, at most 3 dB, at most 6 levels | until the compression lies within 0.05 dB of 1 dB |
| HD2, at 0.9 GHz only | P1dB less 7 dB of input, corrected by the compression at -10 dBm scaled with the input power | hd2_dbc, with the actual back-off in hd2_backoff_db |

P1dB is the output power where the gain has fallen 1 dB under the AC gain, gain_small less 1 dB above the secant's last estimate of the input. The driver compresses gradually, so its gain at any low transient level already lies under the AC gain, and a transient level cannot stand in for it. The peak VCE and PAE are taken at that input by linear interpolation between the last two levels. The peak VCE is the greatest collector to inner emitter voltage over the window, taken over every Q0 and Q1 unit, both Q2 and both diode units, whose inner emitter node ei lies inside the unit's ballast. PAE counts the power into vcc, vbias and en. Q2's VCE is printed at the largest drive and at its least over every level. Where no level of the search comes within 0.05 dB of 1 dB, the bench prints no P1dB, peak VCE, PAE or HD2 and says why, so that the row fails.

At the HD2 level the bench also prints half A's own second harmonic against its fundamental in hd2_half_dbc, the phasor difference of the halves' second harmonic currents over half A's in second_mismatch_pct, and the difference of the halves' mean collector currents over their mean in collector_mismatch_pct. The pair's HD2 then follows by hand as hd2_half_dbc plus 20 log10(second_mismatch_pct / 200).

### Start-up

startup holds en low for 1 us, high from 1 to 4 us and low again to 6 us. t_on_ns is the last time with en high at which the summed supply current lies outside 2 % of its final value, the mean over the last 200 ns before en falls, less the time en rises. i_off_ua is the mean of the summed magnitudes of the vcc, vbias and en currents from 0.8 to 0.99 us, and i_tail_ua the same from 5.8 to 6 us, 2 us after en falls. The deck gives every node 1 Tohm to ground, a picoampere or so, since with en low the base feed floats behind junctions that conduct nothing and the operating point can fail to converge without it.

signoff/driver.toml runs op, sparam, pcomp and startup at the three locked corners, pcomp at 0.9, 1.9 and 2.4 GHz, and mc with 40 fixed seeds at typical, slow_hot and fast_cold. signoff/crossings.toml runs op and sparam at the six crossings, pcomp at the crossings of its P1dB and peak VCE rows and startup at those of its rows. `make mc RUNS=N` runs mc with N samples at the same corners. To run one bench yourself, use `signoff sim signoff/driver.toml BENCH --schematic`. The entries netlists and benches of [vars] in both configurations name the folders of the netlist and the decks, which the study points at each candidate with `-D`.

## Checks of the benches

tests/test_driver.tcl runs each deck on stand-in drivers of ideal elements, whose figures follow by hand. The stand-in of the sparam bench has in each half an input resistor and capacitor, a transconductance, an output resistor and an RC feedback.

| figure | stand-in | bench | hand |
|---|---|---|---|
| Iq | 12 mA from vcc, 6 and 4 mA into the collectors, 1 mA each from vbias and en | 24.000 mA | 24 mA |
| mismatch | 6 mA into A and 4 mA into B, and the other way | 40.000 % and -40.000 % | 40 % and -40 % |
| least K, mu and gain | the sparam stand-in with ladders of near shorts | 1.6655, 1.1132, 3.604 dB | 1.6655, 1.1132, 3.604 dB |
| least K and mu at the block's ports | the sparam stand-in with a 200 ohm shunt in the input ladder and a 100 ohm shunt in the output ladder | 1.6655, 1.1132 | 1.6655, 1.1132 |
| K and mu at the block's ports at 1.9 GHz | the same | 2.0570, 1.3376 | 2.0570, 1.3376 |
| K through the ladders at 1.9 GHz, mu and \|S22\| through them at 8 GHz | the same | 10.0823, 4.6459, 0.1907 | 10.0823, 4.6459, 0.1907 |

The hand values of the last four rows come from the half's admittances, halved for the two halves in series at each balun, turned into S-parameters with 50 ohm ports on the bench's own grid of frequencies, with the shunts added on the balun's side of ports 1 and 2. The stand-in's feedback capacitor and input capacitor give every S-parameter an imaginary part, so a sign swapped in the complex arithmetic of K or mu would show. Its input and output differ, with |S11| of 0.524 and |S22| of 0.664 at 1.9 GHz, so mu with ports 3 and 4 swapped would read 1.6547 at 1.9 GHz and 1.2204 at the least. The shunts move K and mu through the ladders away from those at the block's ports, so a figure taken from the wrong pair of ports would show too. A wrong ratio in either balun leaves K as it is, and one in the input balun leaves mu as it is, so these checks cannot find a wrong ratio in Xbare's input balun. The figures of the sparam stand-in come from the tests' output in `make test` on the sources of commit b273d0d, and the others from `make test` on commit 4d8a494. doc/sizing.md gives the checks of the benches against a hand gain and the averaging formula of mismatch.

tests/test_benches.tcl runs pcomp and startup on stand-in drivers of behavioural sources, with a match include of near shorts, and holds each figure to a hand value. The pcomp stand-in draws from each output pin i0 + imax tanh(gm vin / imax), with i0 of 5 mA, gm of 0.1 S and imax of 20 mA, and holds the inner emitter nodes of every unit at vss less a drop that a test can set. The startup stand-in draws its supply current through two lags after en rises, with 1 uA of leakage.

| figure | stand-in | bench | hand |
|---|---|---|---|
| gain, gain change and P1dB | the limiter | 13.9794 dB, 0.5186 dB, 6.0392 dBm | 13.9794 dB, 20 log10(50 gm), 0.5163 dB and 6.0581 dBm from the limiter's describing function |
| output power at the gain-change level | the limiter | 3.46082 dBm | 3.46305 dBm |
| gain and P1dB of a gradual compression | the limiter at 0.09 S with a soft part of 0.01 S that limits at 0.55 mA, 0.105 dB down at -20 dBm | 13.9794 dB, 4.6188 dBm | 13.9794 dB, 4.6386 dBm |
| P1dB of the same with a deliberate reference level at -20 dBm | tests/cases/benches/compressed_reference.patch on a copy of the bench | 5.1229 dBm | 5.1249 dBm against the gain at -20 dBm, which the test requires it to miss |
| peak VCE of the Q0 units | the limiter | 1.5056 V | 1.5062 V, vcc and half the port's peak |
| HD2 and its back-off | a term of 0.2 A/V2 times vin squared in half A | -29.533 dBc, 6.018 dB | -29.529 dBc, 6.037 dB |
| half A's HD2 and the halves' mean current mismatch | the same | -23.509 dBc, 8.1195 % | -23.509 dBc, 8.1220 % |
| peak VCE from one Q0 unit of half A or half B 0.3 V under vss, Q2 1 V under, the diode 1.5 V under | the limiter | 1.8056, 1.8056, 2.1000, 2.4000 V | 1.8062, 1.8062, 2.1000, 2.4000 V |
| t_on of a single lag of 100 ns | one lag | 391.2 ns | 391.2 ns, tau ln 50 |
| t_on past an overshoot of 10 % | two lags | 480.9 ns | 481.4 ns, the last time outside 2 % |
| t_on with a late bump of 2.1 % and of 1.9 % of i0 | one lag and a triangle at 2.05 us | 1051.5 ns, 391.2 ns | 1052.3 ns, 391.2 ns |
| off current, current 2 us after en falls, iq | one lag | 1.0000 uA, 1.0000 uA, 1.0010 mA | 1 uA, 1 uA, 1.001 mA |

The gain row would catch a factor of 2 in the AC reading, the gain-change level's row a window function or a wrong bin, the gradual rows a reference read from a compressed level, and the HD2 rows a factor of 2 in either harmonic or the second harmonic's bin taken for another. A stand-in that never compresses prints no P1dB, peak VCE, PAE or HD2 and says why, and a missing match include or one without the output ladder fails the run with no figure. The figures come from the tests' output in `make test` on the sources of commit 780907a.

The tests also run `signoff sim signoff/driver.toml sparam --schematic --corner typical` on the released schematic and hold K through the ladders to K at the block's ports, and mu through the ladders at 8 GHz to one over |S22|. The tests' output in `make test` on the sources of commit 780907a gave the figures below.

| check | through the ladders | held to | limit |
|---|---|---|---|
| K at 1.9 GHz | 1.2778 | 1.2778 at the block's ports | within 0.001 |
| mu at 8 GHz | 1.0000 | 1.0000, one over \|S22\| of 1.0000 | within 0.001 |

## Results on the schematic

With the released dict, 32 + 4 units, 600 ohm of feedback, the stability network of doc/sizing.md ("The stability network") and a fifth of R1 in rsil, signoff on the schematic gives the figures below, from `signoff run signoff/driver.toml` and `signoff run signoff/crossings.toml` on the sources of commit 780907a. Every row holds on the schematic, and each row stays open in signoff/pending until the driver is laid out and extracted, with its figure on the schematic as the reason.

| row | worst | where | limit |
|---|---|---|---|
| gain | 12.66 dB, and 12.81 dB at the crossings | slow_hot, fast_hot_low | at least 12 dB |
| K | 1.015, and 1.229 at the crossings | fast_cold, slow_cold_low | at least 1 |
| mu | 1.004, and 1.036 at the crossings | fast_cold, slow_cold_low | at least 1 |
| Iq | 23.20 mA, and 24.32 mA at the crossings | fast_cold, fast_hot_high | at most 25 mA |
| mismatch, 3 sigma | -1.78 % at typical, -2.08 % at slow_hot | typical, slow_hot | -3 to 3 % |
| P1dB | 5.11 dBm, and 5.10 dBm at the crossings | slow_hot at 1.9 GHz, slow_cold_low at 1.9 GHz | at least 5 dBm |
| HD2 | -99.2 dBc, the identical halves alone | fast_cold at 0.9 GHz | at most -30 dBc |
| peak VCE | 1.457 V, and 1.382 V at the crossings | fast_cold at 0.9 GHz, fast_hot_high at 0.9 GHz | at most 1.6 V |
| t_on | 254.9 ns, and 247.5 ns at the crossings | slow_hot, slow_cold_low | at most 1000 ns |
| off current | 0.0104 uA, and 0.163 uA at the crossings | slow_hot, fast_hot_high | at most 10 uA |

P1dB is read 1 dB under the AC gain. With R1 all in rppd, on the schematic of commit 863bfc0, it missed the 5 dBm row at slow_cold_low at every frequency, 4.74 dBm at its least at 1.9 GHz, and R1's rsil share mends it (doc/sizing.md, "The large-signal study"). P1dB holds the row with about 0.1 dB to spare at slow_hot and slow_cold_low, the corners that bound it.

The first release's dict, 64 + 8 units with no network, gave 17.61 dB of gain, K of 0.0563 and mu of -0.188 on commit 4d8a494. The network trades about 5 dB of gain for stability, and the plan's targets of K 1.1, mu 1.05 and 13.5 dB are unmet, as doc/sizing.md sets out.

The stretch rows miss on the schematic. PAE is 13.85 % at slow_hot and 2.4 GHz against 15 %, and the gain change, read against the AC gain at -10 dBm of input, 0.631 dB at fast_cold and 1.9 GHz against 0.5 dB. With en low from the start the supply draws at most 0.163 uA, but after en falls the current decays slowly, 0.46 to 1.42 mA 2 us later at the locked corners, because nothing pulls the base feed down (finding 39 of the design review).
