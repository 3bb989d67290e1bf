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

Every element of a half is drawn once for A and once for B. Q0 and Q1 are instance vectors of the unit HBT tile, one unit an instance, never a multiplier. The drawing holds a vector for 32 and for 64 Q0 units and for 4 and 8 Q1 units a half, and the netlister leaves out the vectors of the other counts. The units' ballast bypass runs to ground inside each unit tile.

| element | nodes | value |
|---|---|---|
| Q0 | outp, feed_a, vss | the dict's units of the unit HBT tile |
| Q1 | c1_a, b1_a, vss | units over the ratio, unit HBT tiles |
| Q2 | q2c_a, x_a, y_a | one unit HBT tile |
| diode unit | bias, bias, d_a | one unit HBT tile |
| R1 | bias to x_a | rppd 5 um wide |
| Q1's collector resistor | x_a to c1_a | rppd 2 um wide |
| Q2's feed resistor | d_a to q2c_a | two equal straight rppd segments 0.5 um wide |
| R2, R3 | y_a to b1_a, y_a to feed_a | rppd 2 um wide |
| C1 | x_a to vss | three equal cap_cmim |
| DC block | inp to feed_a | three equal cap_cmim |
| feedback | outp to feed_a | rppd 2 um wide in series with two equal cap_cmim |
| Q1's base capacitor, Q2's collector capacitor | b1_a, q2c_a to vss | one 1 pF cap_cmim each |
| enable switch | vbias, bias, en, vcc, vss | the enable switch tile, one for both halves |

A cap_cmim holds at most 8 pF, so C1, the DC block and the feedback capacitor are split into equal pieces. The straight rppd segments of Q2's feed are each at most 50 um long. The netlister refuses a dict that the drawing cannot hold, with a message that names the part: a unit count other than 32 or 64, a replica count other than 4 or 8, a piece of a capacitor over 8 pF and a segment of Q2's feed over the longest straight rppd. It also checks the netlist that xschem writes. The driver's subckt must have the ports in the order above, each half must hold the dict's count of Q0 and Q1 units, and every device line must be a subckt or a kit device, never an ideal element.

The enable switch's dict is in lib/meltap/driver.tcl beside the driver's, a 1000 um sg13_hv_pmos and an 80 kohm rhigh pull-up, the point of the tile's swept set.

## Testbenches

Each bench is a plain ngspice deck in benches/ with a title line. It feeds vcc and en from {vdd} and vbias from {vbias}, instantiates the driver, and says `set num_threads=1`. signoff supplies the models, the corner and the driver's netlist. `make driver` copies the kit's .spiceinit beside the decks, so that you can also run a deck by hand with the netlist included.

| bench | analysis | prints |
|---|---|---|
| op | operating point, each collector on an ideal choke from vcc and each input on 50 ohm | iq_ma over vcc, vbias and en, and each half's collector current |
| sparam | S-parameters from 0.1 to 10 GHz at 40 points a decade, through an ideal centre-tapped balun and the generated match on each side | gain_min_db from 0.8 to 2.4 GHz, k_min and mu_min over the sweep, and the gain at 0.9, 1.9 and 2.4 GHz |
| mc | the same operating point as op, one mismatch sample a run | ic_mismatch_pct, half A's collector current less half B's over their mean |

The sparam bench includes benches/match.inc, the match that `make sizing` writes and the repository commits. Each balun holds its two ends at plus and minus half of its single-ended side's voltage about its centre tap, ground at the input and vcc at the output, and feeds the single-ended side half the difference of the two currents. Port 1 drives the input ladder and port 2 ends the output ladder, both 50 ohm. K is Rollett's factor and mu the Edwards-Sinsky factor of the input side, both from the S-parameters at each point.

signoff/driver.toml runs op and sparam at the three locked corners and mc with 40 fixed seeds at typical, slow_hot and fast_cold. signoff/crossings.toml runs op and sparam at the six crossings. `make mc RUNS=N` runs mc with N samples at the same corners. To run one bench yourself, use `signoff sim signoff/driver.toml BENCH --schematic`. The entries netlists and benches of [vars] in both configurations name the folders of the netlist and the decks, which the study points at each candidate with `-D`.

## Checks of the benches

tests/test_driver.tcl runs each deck on stand-in drivers of ideal elements, whose figures follow by hand.

| figure | stand-in | bench | hand |
|---|---|---|---|
| Iq | 12 mA from vcc, 6 and 4 mA into the collectors, 1 mA each from vbias and en | 24.000 mA | 24 mA |
| mismatch | 6 mA into A and 4 mA into B, and the other way | 40.000 % and -40.000 % | 40 % and -40 % |
| K, mu, least gain | each half an input resistor and capacitor, a transconductance, an output resistor and an RC feedback | 1.6655, 1.1132, 3.604 dB | 1.6655, 1.1132, 3.604 dB |

The hand values of the last row come from the half's admittances, halved for the two halves in series at each balun, turned into S-parameters with 50 ohm ports on the bench's own grid of frequencies. The stand-in's feedback capacitor and input capacitor give every S-parameter an imaginary part, so a sign swapped in the complex arithmetic of K or mu, or S11 taken for S22, would show. The figures come from `make test` on commit 4d8a494. doc/sizing.md gives the checks of the benches against a hand gain and the averaging formula of mismatch.

## Results on the schematic

With the released dict, 64 + 8 units and 600 ohm of feedback, signoff on the schematic gives the figures below, from `make signoff` on commit 4d8a494. The gain, Iq and mismatch rows hold, and K and mu miss at every corner and crossing, so signoff/pending lists the stability rows on the schematic with these figures.

| row | worst | where | limit |
|---|---|---|---|
| gain | 17.61 dB | slow_hot | at least 12 dB |
| K | 0.0563 | fast_cold | at least 1 |
| mu | -0.188 | fast_cold | at least 1 |
| Iq | 22.11 mA, and 24.30 mA at the crossings | fast_cold, fast_hot_high | at most 25 mA |
| mismatch, 3 sigma | -1.33 % at typical, -1.53 % at slow_hot | typical, slow_hot | -3 to 3 % |

The released dict's 600 ohm gives more gain than the 13 to 14 dB that the gain-change stretch row asks for at the worst corner. The small-signal study in doc/sizing.md weighs 225 to 300 ohm, the unit counts and the bypass forms.
