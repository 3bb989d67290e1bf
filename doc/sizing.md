# Driver sizing

The sizing turns the driver dict into the values that the tiles, the xschem schematic and the testbenches of the driver use. It sizes one half of the pseudo-differential stage, Q0 with its replica mirror, from ngspice operating points of the kit's npn13G2 and rppd at every corner. It then picks the collector load on the load line of the architecture document from held-drive transients of the half at the corners that bound it, sizes the testbench's match over the band so that the collectors' load stays in the window, and checks both halves through that match at 0.9, 1.9 and 2.4 GHz.

The small-signal study near the end of this document draws the candidates of the unit counts, the feedback and the bypass on the driver's schematic and compares their gain, stability, Iq, mismatch and area. No candidate was stable, and the stability study after it adds the stability network and chooses the released dict.

You run it with `make sizing`, and `make` runs it too. Both call `tclsh scripts/sizing.tcl build/sizing` with `JOBS` ngspice runs at a time (2 unless you set `make sizing JOBS=6`). On success it writes build/sizing/driver.tcl, a generated Tcl dict, and build/sizing/match.inc, the generated match include, and prints every figure below.

The sizing lives in seven files of lib/meltap. sizing.tcl checks the dict, holds the corners and runs the parts in order. bias.tcl builds the half circuit and sizes its bias, equations (1) to (3), R1, the ballast, Q1's collector resistor and Q2's feed. load_window.tcl holds the estimate and the transient window, and load_check.tcl the held-drive load check that the window runs. match.tcl holds the constant-Q match, equation (4) and the two ladders, and ladder.tcl the ideal ladder's arithmetic and its coordinate search. band_check.tcl holds the load check of both halves through the balun and the output ladder. Every ngspice run goes through lib/meltap/ngspice.tcl, the project's one runner, which the section "ngspice runs" below describes.

For the released dict the window at the specification's limits is open, 68.2 to 104.7 ohm per collector, and the sizing writes its dict at the window's centre, 84.5 ohm. The plan's margins are not met there. P1dB at slow_hot is 5.19 dBm and at slow_cold_low 5.67 dBm, 0.81 and 0.33 dB under the plan's 6 dBm. Through the match, the output ladder's load lies in the window at 0.9, 1.9 and 2.4 GHz, and both halves hold the specification's 5 dBm and 1.6 V at every bounding corner and frequency, but miss the plan's 6 dBm at slow_hot, slow_cold_low and fast_hot_low. release:sizing stays in signoff/pending with these figures.

## The half circuit

Every unit is one npn13G2 with its rppd base stopper, its rppd emitter ballast and, for signal, its cap_cmim bypass. Each unit is its own instance.

| element | nodes | value |
|---|---|---|
| R1 | vbias to X | rppd in series with three equal straight rsil segments, set by the operating points, the rsil's share by the dict |
| Q1 | collector through its resistor to X, base from R2 | Q0 units over the ratio, unit instances |
| Q1's collector resistor | X to Q1 | rppd, centres Q1's VCE over the corners |
| C1 | X to vss | 10 ohm at 0.8 GHz |
| diode unit | vbias, diode-connected | one unit |
| Q2's feed resistor | diode unit to Q2's collector | rppd in straight segments, centres Q2's VCE over the corners |
| Q2 | base on X, emitter on Y | one unit |
| R2, R3 | Y to Q1's base, Y to Q0's base feed | R2 = n R3 |
| Q1's base capacitor | Q1's base to vss | 1 pF cap_cmim, for signal |
| Q2's collector capacitor | Q2's collector to vss | 1 pF cap_cmim, for signal |
| Q0 | base feed, collector, vss | the dict's units |
| input termination | the drive's side of the DC block to vss | rppd 25 um wide, for signal |
| base-feed damping | base feed to vss | rppd 120 um wide in series with cap_cmim, for signal, where the dict draws it |
| collector damping | collector to vss | rppd 25 um wide in series with cap_cmim, for signal, where the dict draws it |

Q2's collector capacitor is not in the architecture document. Q2's emitter, node Y, carries the base feed's RF through R3, so Q2's collector current carries RF too. Without a capacitor that current flows in the feed resistor of tens of kilohms, and Q2's collector swings into saturation. In the load check's deck at slow_hot, 87.1 ohm and 50 mV of drive, near P1dB, Q2's VCE fell to 0.055 V with the capacitor's line removed, against 0.392 V with it (lib/meltap/load_check.tcl at commit 21ecb9e, both decks run by `meltap::load_check::run`). The 1 pF adds a pole near 7 MHz with the feed resistor, far below the mirror loop's.

## The dict

| key | meaning | released value |
|---|---|---|
| emitters | Nx of every npn13G2 | 1 |
| units | Q0 units per half | 32 |
| ratio | mirror ratio n, Q0 units over Q1 units | 8 |
| drop | emitter ballast drop of Q0 at typical | 0.45 V |
| feed | R3, with R2 = n R3 | 400 ohm |
| stopper | base stopper of each unit | 500 ohm |
| feedback | resistor of the RC feedback | 600 ohm |
| vcc, vbias | supplies | 1.2 V, 3.3 V |
| r1_rsil_share | the share of R1 at 27 C drawn in rsil | 0.2 |
| bypass_factor | the unit's bypass as a factor on the first rule | 1.5 |
| termination | rppd from each input pin to vss, ahead of the DC block | 30 ohm |
| feed_damping, feed_damping_capacitor | rppd and cap_cmim in series from each base feed to vss | 10 ohm and 3 pF |
| collector_damping, collector_damping_capacitor | rppd and cap_cmim in series from each collector to vss | 0 and 0, left out |

The released dict is in lib/meltap/driver.tcl. The drop is the load line's. The feed and stopper are first values. R1's rsil share is the one that the large-signal study chooses. The unit counts, the feedback and the stability network are those that the stability study below chooses. A damping branch with both of its values at zero is left out of the half circuit and the schematic.

## Refusals

The sizing refuses a dict before any simulation when a key is missing or unknown, when a value is not a number, or when the list is not one of key and value pairs. It also refuses these, each with a message that names the cause and the figures.

| refused | why |
|---|---|
| emitters outside 1 to 10, or not whole | the range of the npn13G2 model |
| a ratio that is not a whole number from 2 dividing the Q0 units | Q1 must be a whole number of units |
| vbias above 3.8 V | Q2 would pass 1.4 V and the enable PMOS gate its 3.3 V oxide |
| a drop of half of vcc or more | Q0 would have no collector swing |
| an rsil share of R1 at or under 0, or at or over 1 | R1 is drawn as an rppd in series with rsil |
| bypass_factor outside 1 to 4 | the first rule and the four times that the architecture document weighs |
| termination outside 10 to 100 ohm | the range that a straight rppd 25 um wide draws |
| feed_damping outside 2 to 20 ohm, or its capacitor outside 1 to 16 pF | the range of an rppd 120 um wide and of two cap_cmim |
| collector_damping outside 10 to 100 ohm, or its capacitor outside 0.1 to 1 pF | the range of an rppd 25 um wide and of one cap_cmim |
| a damping branch with one of its two values at zero | a branch is drawn whole or left out |
| a collector node whose Q at f0 passes 0.866 at the load | the output ladder's last shunt cannot be smaller than the collector's capacitance (finding 35 of the design review) |
| a vbias at or under 2 VBE plus the drop | R1 has no headroom, so the bias cannot start |
| no feed resistor that holds Q2's VCE between 0.3 and 1.4 V at every corner | Q2 stays out of saturation and under the 1.6 V BVceo |
| a VCE of Q1 outside 0.5 to 1.4 V, or of Q2 outside 0.3 to 1.4 V, at any corner | the same for Q1 and Q2 at the operating points |
| no load that gives 5 dBm of P1dB at every P1dB corner and a peak VCE at or under 1.6 V at every VCE corner | the specification's limits, named with the nearest load and the corners that miss there |
| a chosen load whose own transients miss a limit, or leave Q2's VCE outside 0.3 to 1.4 V at the largest drive | the same, checked where the dict is written |

An ngspice run that fails, prints no value or prints a word for a figure fails the sizing, and so does a load check that never reaches 1 dB of compression in its drive levels.

## Method

### Bias

The sizing guesses Q0's current from the plan's spread of 1.4 between typical and the fast, hot, high-supply crossing. Each unit carries its share, and the ballast is the drop over that share. An operating point of one npn13G2 at the unit's current gives VBE. Equation (3) of the SiGe broadband PA paper (A 0.8 to 2.4 GHz broadband power amplifier in 0.13 um SiGe HBT technology, section 3.2) gives R1 = n (vbias - 2 VBE) / IC0, and equation (2) gives R2 = n R3.

R1 is an rppd 5 um wide in series with its rsil share, three equal straight segments 2 um wide. rsil's temperature coefficient of 3100 ppm/K against rppd's 170 ppm/K lowers R1 when cold and raises it when hot, so the cold corners carry more bias current against the hot ones, where Iq is bound. The segments are 2 um wide because rsil's current is limited by its contacts, 0.3 mA each, and R1 carries up to about 1.4 mA. Equation (3) and the operating points size R1 as a whole at 27 C, and the share splits it.

Equation (3) is only the start. Operating points of the whole half at typical scale R1 until Q0 is within 0.5 % of its target, inside the 2 % that the plan asks for. The sizing then runs the half at fast_hot_high and scales Q0's target until the quiescent current of both halves lies between 24.0 and 24.5 mA there, and settles R1 again. The 0.5 mA up to the 25 mA limit holds the enable's pull-up, which the enable switch's bench measures at 58.7 uA at fast_cold's process and supply at 85 C (doc/tiles.md).

The corners are the three of the driver specification and the six crossings of the crossings specification, eight in all since typical is in both. Their supplies scale the dict's vcc and vbias by 0.95, 1 or 1.05, as the locked corners do.

### Q1's collector and Q2's feed

Both resistors are sized from the operating points of all eight corners with no resistor. A device's VCE falls by its collector current times the resistor, and the sizing picks the value that puts the middle of the VCE range over the corners at the middle of its window, 0.95 V for Q1 (0.5 to 1.4 V) and 0.85 V for Q2 (0.3 to 1.4 V). That gives the most margin to the nearer edge. Q2 carries only the base currents, from 4 uA at fast_cold to 25 uA at slow_hot, so the feed resistor is tens of kilohms, drawn as straight rppd segments 0.5 um wide of at most 50 um. The sizing settles R1 with both resistors in place, centres Q2 once more on the settled bias, and runs every corner.

### Passives

| value | rule |
|---|---|
| bypass per unit | bypass_factor times the first rule, an emitter impedance of at most 5 ohm per half at 0.8 GHz, with the ballasts in parallel, spread over the Q0 units |
| C1 and the DC block | 10 ohm of reactance at 0.8 GHz |
| feedback capacitor | a tenth of the feedback resistor in reactance at 0.8 GHz |
| Q1's base and Q2's collector | 1 pF each |

The bypass is the to-ground form of the architecture document. The stability network's termination and damping carry no DC, so they join the half circuit only for signal: in the load check, the collector's admittance, the input's impedance and the band check.

### The estimate

The estimate of the first plan stays as a first bound. At P1dB each collector swings by the lesser of k IC0 RL and vcc - Ve - Vknee. The output power of both halves is the amplitude squared over RL, and the peak VCE of Q0 is vcc - Ve plus the amplitude. k comes from the large-signal model of a junction driven by a sine, whose fundamental is 2 I1(x)/I0(x) times the average current, with the average held by the ballast's DC degeneration. Vknee is the VCE at which an npn13G2 at twice the unit's current, with its VBE held, loses 10 % of its current (0.110 V at typical). Ve and IC0 come from each corner's operating point. The sizing prints the estimated window at the limits and at the margins and centres the load check's first loads on the first.

### The load check

The load check runs one half at 0.9 GHz with its unit bypasses, C1, Q1's base capacitor, Q2's collector capacitor and the DC block. The testbench's ideal choke and a resistive load sit on the collector, and a 10 ohm source drives the base feed. Each drive level is one transient that settles for 30 ns and then runs ten cycles at 100 steps a cycle. The deck reads the fundamental at the load by integrating over the ten cycles, the peak VCE of Q0, Q1, Q2 and the diode unit over the same cycles, and Q2's least VCE. It says `set num_threads=1`, and each run writes its shell's CPU times beside its log.

An AC analysis at 0.9 GHz gives the small-signal gain, against which each level's compression is read. The search starts from the estimate's P1dB at that corner and load. Until two levels bracket 1 dB of compression it steps the drive by the slope of the nearest two levels, between 1 and 6 dB. Then a secant through the two levels nearest 1 dB gives the next, kept inside the bracket. It stops when a level lies within 0.05 dB of 1 dB, and reads P1dB and every peak VCE by interpolating between the two levels that bracket it. It runs at most eight levels, and after the eighth it still takes P1dB from two levels that bracket 1 dB. The searches of every corner and load advance one level a round, `JOBS` runs at a time.

The P1dB corners are slow_hot, slow_cold_low and fast_hot_low, and the VCE corners fast_cold and fast_hot_high. The VCE of a corner is the greatest peak of Q0, Q1, Q2 and the diode unit.

You can run the load check by hand with `tclsh scripts/load_check.tcl FOLDER CORNER[,CORNER...] LOAD...`. It sizes the released dict, searches P1dB at every corner and load given, and prints each drive level with its compression and every peak VCE, then P1dB against the estimate.

### Choosing the load

The load check runs every bounding corner at four loads a factor of 1.25 apart, centred on the estimate's window at the limits. Each corner's margin, its P1dB over 5 dBm or 1.6 V over its peak VCE, is interpolated linearly in log load between the loads it ran at. The window is the widest run of loads where every margin holds. When it reaches the first or last load, one more load a step beyond runs, at most twice a side. The window at the margins, 6 dBm and 1.5 V, is found the same way. The sizing takes the geometric centre of the window at the margins, or of the window at the limits when the margins leave none. It then runs every bounding corner at that load, holds each to its limit and Q2 to its window at the largest drive, and lists each margin that is unmet with its shortfall.

### The match over the band

Equation (4) of the same paper, in section 3.3, gives Q = f0/BW. With f0 the geometric mean of 0.8 and 2.4 GHz, 1.386 GHz, and a bandwidth of 1.6 GHz, Q is 0.866. Each side of the match is a low-pass ladder of six sections, a series L and then a shunt C, from the 50 ohm port to the device. The output ladder ends across both collectors in series through the testbench's ideal balun, so each collector sees half of its impedance. The input ladder ends across both inputs in series through a balun of the same kind.

A ladder of equal sections is exact only at its centre, so the sizing starts from six equal sections and moves the element values by a coordinate search. Each pass searches every value in turn, in log of the value over a factor of e^0.5 either side, with math::optimize's bounded one-dimensional minimum. The search runs at most 12 passes from that fixed start and stops early when a pass keeps no move. A move that would put a node's Q at the centre over 0.866, or the last shunt under its floor, is not kept, since the constant-Q method asks that every node stay at or under the limit. The node Q is |X|/R of the impedance after each element, looking toward the port.

The output ladder's cost is the 16-norm over 33 frequencies from 0.8 to 2.4 GHz of each load's distance from the target, the larger of |ln(Rs/R)| and |ln(Rp/R)|. Rs is the load's series resistance and Rp its parallel resistance, and R is the window's centre. The load per collector is the ladder's impedance at the device end over two, with the collectors' own capacitance in its last shunt. It lies in the window when Rs is at least the window's low edge and Rp at most its high edge. A load whose series resistance falls under the low edge loses power at the current-limited corners, and one whose parallel resistance passes the high edge loses it at the voltage-limited ones. The sizing refuses, naming the frequency and the load, when the ladder's load leaves the window at the specification's limits at 0.9, 1.9 or 2.4 GHz.

The last shunt of the output ladder absorbs the collectors' capacitance. An AC analysis of one half at typical and f0, its base on the load check's 10 ohm source, gives the collector's admittance, whose susceptance over omega is the collector's own capacitance, the devices' and any collector damping's together. The damping's conductance stays in the half, where the load check and the band check already see it, so the window and the ladder's target need no correction for it. The same deck runs the collector's damping branch alone and prints its conductance and capacitance. The extracted 64-unit array adds 517 fF of collector wiring (the array tiles' document, "Collector capacitance"), so the search holds the last shunt at or above the two together, per collector, scaled by the units. The include then places the last shunt less the collectors' own capacitance. Once the driver is extracted, the same ladder serves it with the wiring's share taken out as well.

Before the search, the sizing holds the collector node's Q at f0, omega times the collector's capacitance with the wiring times the load, to the constant-Q limit of 0.866 and refuses a node over it, naming its capacitance and Q. The ladder's last shunt can be no smaller than that capacitance, so no ladder could hold the node within the method's limit (finding 35 of the design review). 30 ohm with 0.5 pF of collector damping adds about 0.49 pF and is refused.

The input ladder steps from 50 ohm to the parallel resistance of both inputs at f0, as the stability network terminates them. An AC analysis of one half at typical, driven from a voltage source on the input pin, with its termination, the DC block, its base-feed damping, its feedback and the chosen load, gives the input impedance at f0 and at 17 frequencies from 0.8 to 2.4 GHz. The last shunt absorbs the inputs' parallel capacitance at f0 and may not fall under it. The cost is the 16-norm of the mismatch between the ladder and both inputs over the 17 frequencies, and the sizing reports the return loss at each. The inputs' own capacitance gives their node a Q over the limit whatever the ladder, so at the input the limit holds on the ladder's inner nodes only. A termination under about 40 ohm a pin puts both inputs under the port's 50 ohm. The search then starts from equal sections that step down, each a shunt C toward the port and a series L toward the device, between a leading series L and the last shunt at their least values, since a low-pass ladder that ends in the device's shunt can step down only that way.

### The band check

The band check runs both halves, each with its own bias, through the ideal centre-tapped balun, the output ladder of the match include and the 50 ohm port. The balun holds each collector at vcc plus or minus half the secondary's voltage and feeds the secondary half the difference of the collectors' currents, so the centre tap is the AC ground of vcc and the even harmonics, which are common mode, see a short. Two 10 ohm sources drive the halves in antiphase through their DC blocks, as the one-half check does, and there is no feedback.

Each corner and frequency runs one transient. It settles for 30 ns, rounded up to whole cycles, at its first drive level and then steps through seven levels 1 dB apart, ramping to each over half a cycle. Each later level settles for 8 cycles and is read over the next 4, the first over the last 4 cycles of its settle. The deck reads the fundamental and the second harmonic at the port by the Fourier integrals over those cycles, which give the FFT's bins for a whole number of cycles, and the peak VCE of Q0, Q1, Q2 and the diode unit in both halves. It says `set num_threads=1`.

The seven levels sit about the drive that the one-half check's P1dB at that corner would need, through an AC analysis of the same netlist. Compression is read against that AC gain. When no two levels bracket 1 dB, the next transient continues the 1 dB steps beyond the last level on that side, at most three transients a pair. P1dB, every peak VCE and the second harmonic are interpolated at 1 dB of compression between the two levels that bracket it. The output power is the fundamental at the port squared over 100 ohm.

The check runs the five bounding corners at 0.9, 1.9 and 2.4 GHz, 15 transients, `JOBS` at a time. It prints each figure, and each P1dB under 5 dBm or peak VCE over 1.6 V as a limit unmet, or else each under 6 dBm or over 1.5 V as a margin unmet. It does not refuse. The misses stand in release:sizing.

### ngspice runs

The runner, lib/meltap/ngspice.tcl, serves the sizing, the load check and the project's own benches of the array tiles, scripts/common_resistance.tcl, scripts/rf_loss.tcl and scripts/array_study.tcl. It writes each deck into a run folder beside a copy of the kit's .spiceinit and runs ngspice there with PDK set to ihp-sg13g2 and SPICE_USERINIT_DIR on the folder, since signoff points that variable at a start-up file of its own. It runs one deck in the foreground, or a batch of decks `JOBS` at a time in the background for the load check. The shell that runs ngspice writes the exit code and the run's CPU times beside the log, and the sizing prints their sum.

The runner refuses a deck whose control section lacks `set num_threads=1`, and a missing .spiceinit or ngspice, before anything runs. After the run it fails on a log line that holds error, fatal, aborted, cannot, can't, unknown, not found or too small, on a non-zero exit code, and on a figure that is missing, not a number or printed twice with two values. Each figure is read from a line "name = value". Every failure is one message that names the deck, "ngspice failed on DECK: REASON", with "; see LOG" once the run has written its log. A singular matrix is not refused, because the half circuit's operating points warn of one at the diode unit's node before gmin stepping finds them.

## Results of the released dict

The figures in this section come from `make sizing JOBS=7` on the sources of commit 780907a, the dict of 32 + 4 units with the stability network that the stability study below chooses and a fifth of R1 in rsil. The match include that it writes is committed as benches/match.inc, and a test holds the two alike.

| value | chosen |
|---|---|
| Q0 target per half at typical | 8.532 mA |
| Q1 | 4 units |
| R1 | 1190.5 ohm, 952.4 ohm of rppd and 238.1 ohm of rsil at 27 C, where equation (3) alone gave 1554.3 ohm |
| R2, R3 | 3200 ohm, 400 ohm |
| Q1's collector resistor | 564.4 ohm |
| Q2's feed resistor | 24180 ohm, two segments |
| ballast per unit | 1687.8 ohm |
| bypass per unit | 1.857 pF, 1.5 times the first rule's 1.238 pF, 59.4 pF per half |
| C1, DC block | 19.89 pF each |
| feedback | 600 ohm with 3.316 pF |
| input termination | 30 ohm a pin |
| base-feed damping | 10 ohm with 3 pF a half |
| collector damping | none |
| load per collector | 84.5 ohm |
| match | six output sections to both collectors and six input sections to both inputs, below |

Equation (3) alone would have set Q0 about 23 % low, because node X sits at 2.028 V at typical rather than at 2 VBE.

| corner | Q0 | Iq | X | VCE of Q1 | VCE of Q2 | Q2's current |
|---|---|---|---|---|---|---|
| typical | 8.552 mA | 19.268 mA | 2.028 V | 0.976 V | 0.956 V | 12.3 uA |
| slow_hot | 7.004 mA | 15.812 mA | 1.932 V | 0.980 V | 0.486 V | 25.3 uA |
| fast_cold | 10.331 mA | 23.256 mA | 2.154 V | 1.009 V | 1.212 V | 4.3 uA |
| slow_cold_low | 6.680 mA | 15.052 mA | 2.090 V | 1.194 V | 0.797 V | 8.9 uA |
| fast_hot_high | 10.829 mA | 24.389 mA | 1.963 V | 0.750 V | 1.218 V | 12.2 uA |
| fast_hot_low | 9.141 mA | 20.589 mA | 1.866 V | 0.841 V | 1.033 V | 10.1 uA |
| passives_slow_hbt_fast | 7.969 mA | 17.944 mA | 1.990 V | 0.918 V | 1.136 V | 6.2 uA |
| passives_fast_hbt_slow | 9.207 mA | 20.767 mA | 2.074 V | 1.047 V | 0.680 V | 23.7 uA |

Iq is 24.39 mA at fast_hot_high, about 24.45 mA with the enable's pull-up. Q0's current spreads by 1.62 between slow_cold_low and fast_hot_high. With R1 all in rppd, the dict of commit 863bfc0 gave 6.404 and 10.833 mA there, a spread of 1.69.

### Transients at the bounding corners

The estimate put the window at the limits at 77.7 to 96.3 ohm and found none at the margins. The load check ran at 61.9, 77.4, 96.7 and 120.9 ohm.

| corner | 61.9 ohm | 77.4 ohm | 96.7 ohm | 120.9 ohm |
|---|---|---|---|---|
| slow_hot, P1dB | 4.86 dBm | 5.18 dBm | 5.12 dBm | 4.80 dBm |
| slow_cold_low, P1dB | 4.86 dBm | 5.57 dBm | 5.77 dBm | 5.46 dBm |
| fast_hot_low, P1dB | 6.45 dBm | 6.25 dBm | 5.84 dBm | 5.25 dBm |
| fast_cold, peak VCE | 1.308 V | 1.387 V | 1.455 V | 1.512 V |
| fast_hot_high, peak VCE | 1.246 V | 1.309 V | 1.363 V | 1.408 V |

The window at the limits runs from 68.2 ohm to 104.7 ohm, where slow_hot reaches 5 dBm on either side. No load gives 6 dBm at slow_hot, whose best is 5.18 dBm near 80 ohm, so the window at the margins is empty and the load is the centre of the window at the limits. The window is narrower than the first release's 64.3 to 117.9 ohm, because a larger bypass spends P1dB (the stability study below).

At the chosen 84.5 ohm:

| corner | P1dB | Q0 | Q1 | Q2 | diode unit | Q2 at the largest drive |
|---|---|---|---|---|---|---|
| slow_hot | 5.19 dBm | 1.174 V | 0.995 V | 0.479 V | 0.697 V | 0.38 to 0.47 V |
| slow_cold_low | 5.67 dBm | 1.216 V | 1.206 V | 0.794 V | 0.810 V | 0.72 to 0.79 V |
| fast_hot_low | 6.12 dBm | 1.223 V | 0.868 V | 1.028 V | 0.654 V | 0.94 to 1.02 V |
| fast_cold | 7.85 dBm | 1.415 V | 1.038 V | 1.206 V | 0.789 V | 1.10 to 1.19 V |
| fast_hot_high | 6.98 dBm | 1.332 V | 0.780 V | 1.206 V | 0.660 V | 1.10 to 1.19 V |

The VCE columns are each device's peak at P1dB. The last column is Q2's least and greatest VCE at the largest drive level that the search ran. Every peak VCE holds the plan's 1.5 V. P1dB misses the plan's 6 dBm at slow_hot by 0.81 dB and at slow_cold_low by 0.33 dB.

### The estimate against the transients

| corner | P1dB, estimate | P1dB, transient | peak VCE of Q0, estimate | peak VCE of Q0, transient |
|---|---|---|---|---|
| slow_hot | 6.01 dBm | 5.19 dBm | 1.313 V | 1.174 V |
| slow_cold_low | 5.36 dBm | 5.67 dBm | 1.297 V | 1.216 V |
| fast_hot_low | 5.57 dBm | 6.12 dBm | 1.254 V | 1.223 V |
| fast_cold | 6.61 dBm | 7.85 dBm | 1.395 V | 1.415 V |
| fast_hot_high | 6.16 dBm | 6.98 dBm | 1.333 V | 1.332 V |

The estimate is 0.8 dB optimistic at slow_hot and 0.3 to 1.2 dB pessimistic at the other corners, and within 0.14 V on the peak VCE. It cannot choose the load alone, which is why the transients do.

### The match over the band

An AC analysis of one half at typical and 1.386 GHz gives the collector 0.369 pF and -0.29 mS, with its base-feed damping in place. With the 32-unit array's 0.259 pF of wiring, the output ladder's last shunt holds at least 0.628 pF per collector, 0.314 pF across both, and the collector node's Q at the load is 0.462, under the limit of 0.866.

| section | output L | output C | input L | input C |
|---|---|---|---|---|
| 1, at the port | 2.684 nH | 0.994 pF | 0.001 nH | 0.428 pF |
| 2 | 3.610 nH | 0.649 pF | 0.004 nH | 0.508 pF |
| 3 | 4.345 nH | 0.652 pF | 0.790 nH | 0.461 pF |
| 4 | 5.171 nH | 0.547 pF | 1.197 nH | 0.173 pF |
| 5 | 6.359 nH | 0.410 pF | 0.931 nH | 0.002 pF |
| 6, at the device | 7.740 nH | 0.368 pF, 0.185 pF placed | 0.751 nH | 2.119 pF, none placed |

The output ladder's greatest node Q at f0 is 0.559. Its worst distance from 84.5 ohm over the band is 0.121 in log of the series or parallel resistance.

| frequency | load per collector | series | parallel | the network alone |
|---|---|---|---|---|
| 0.9 GHz | 85.9 + j27.8 ohm | 85.9 ohm | 94.9 ohm | 74.6 + j38.9 ohm |
| 1.9 GHz | 86.6 - j9.8 ohm | 86.6 ohm | 87.7 ohm | 81.6 + j22.3 ohm |
| 2.4 GHz | 75.7 - j31.2 ohm | 75.7 ohm | 88.6 ohm | 88.0 + j7.1 ohm |

All three loads lie in the window of 68.2 to 104.7 ohm.

Both inputs, terminated, present 36.8 ohm in parallel with 2.119 pF at f0, under the port's 50 ohm, so the input ladder's search starts from a step down. Its first two series inductors stay near their least value of 1 pH, so the ladder begins in effect with a shunt C at the port. The greatest Q of its inner nodes is 0.429. With a resistive load of 84.5 ohm at each collector, not through the output ladder, its return loss is 10.96 dB at 0.9 GHz, 14.28 dB at 1.9 GHz and 10.82 dB at 2.4 GHz, the least over the band, against 5.71 dB for the first release's unterminated inputs. Through the output ladder the shunt feedback carries the ladder's reactive load into the input, and the driver's return loss through both ladders is lower.

### Both halves through the match

| corner | frequency | P1dB | Q0 | Q1 | Q2 | diode unit | HD2 at the port |
|---|---|---|---|---|---|---|---|
| slow_hot | 0.9 GHz | 5.53 dBm | 1.294 V | 0.993 V | 0.485 V | 0.697 V | -85.0 dBc |
| slow_hot | 1.9 GHz | 5.56 dBm | 1.268 V | 0.985 V | 0.491 V | 0.696 V | -91.8 dBc |
| slow_hot | 2.4 GHz | 5.45 dBm | 1.273 V | 0.983 V | 0.492 V | 0.696 V | -75.0 dBc |
| slow_cold_low | 0.9 GHz | 5.61 dBm | 1.338 V | 1.205 V | 0.801 V | 0.810 V | -84.6 dBc |
| slow_cold_low | 1.9 GHz | 5.69 dBm | 1.315 V | 1.198 V | 0.803 V | 0.809 V | -89.7 dBc |
| slow_cold_low | 2.4 GHz | 5.87 dBm | 1.332 V | 1.196 V | 0.802 V | 0.809 V | -74.7 dBc |
| fast_hot_low | 0.9 GHz | 6.48 dBm | 1.294 V | 0.866 V | 1.038 V | 0.652 V | -84.8 dBc |
| fast_hot_low | 1.9 GHz | 6.22 dBm | 1.267 V | 0.851 V | 1.045 V | 0.650 V | -81.3 dBc |
| fast_hot_low | 2.4 GHz | 5.88 dBm | 1.269 V | 0.848 V | 1.046 V | 0.650 V | -75.9 dBc |
| fast_cold | 0.9 GHz | 8.11 dBm | 1.460 V | 1.038 V | 1.216 V | 0.787 V | -83.8 dBc |
| fast_cold | 1.9 GHz | 7.53 dBm | 1.434 V | 1.019 V | 1.223 V | 0.784 V | -77.3 dBc |
| fast_cold | 2.4 GHz | 7.27 dBm | 1.436 V | 1.017 V | 1.223 V | 0.784 V | -78.1 dBc |
| fast_hot_high | 0.9 GHz | 7.26 dBm | 1.377 V | 0.779 V | 1.218 V | 0.658 V | -85.2 dBc |
| fast_hot_high | 1.9 GHz | 6.87 dBm | 1.347 V | 0.760 V | 1.229 V | 0.656 V | -79.9 dBc |
| fast_hot_high | 2.4 GHz | 6.48 dBm | 1.348 V | 0.758 V | 1.229 V | 0.656 V | -77.3 dBc |

The VCE columns are each device's peak at P1dB, the greater of the two halves. Every search bracketed 1 dB of compression in its first transient. Every P1dB holds the specification's 5 dBm, the least 5.45 dBm at slow_hot and 2.4 GHz, and every peak VCE holds the specification's 1.6 V and the plan's 1.5 V, the greatest 1.460 V at fast_cold and 0.9 GHz. The plan's 6 dBm is missed at slow_hot and slow_cold_low at all three frequencies and at fast_hot_low at 2.4 GHz. The check has no feedback, as before, and pcomp, with the feedback, reads P1dB about 0.3 dB lower ("The large-signal study"). The two halves are identical, so the second harmonic at the port is only the simulation's noise.

### CPU time

The sizing ran 758 CPU-seconds of ngspice at seven runs at a time, against the first release's 1261 CPU-seconds, since each half now holds 32 units in place of 64. The band check took 416 CPU-seconds of it, about 28 CPU-seconds a transient.

### Attempts at the output ladder

These runs were made while the search was written, on the first release's dict of 64 + 8 units with no stability network (`make sizing JOBS=6` on the sources of commit c491a49), with the band check at slow_cold_low, slow_hot and fast_cold, each with another cost or first shunt in the output ladder's search. Only the chosen cost is kept in the sources.

| output ladder's search | P1dB at slow_cold_low, 0.9, 1.9 and 2.4 GHz | P1dB at slow_hot, 2.4 GHz |
|---|---|---|
| the chosen cost, series and parallel resistance | 4.83, 5.16, 6.09 dBm | 5.19 dBm |
| distance from 87.1 ohm in the complex plane | 4.91, 4.57, 5.52 dBm | 5.43 dBm |
| the same, with a positive reactance weighed twice | 5.14, 4.79, 5.48 dBm | 5.26 dBm |
| the same, aimed at 1.1 times 87.1 ohm | 4.89, 4.70, 5.89 dBm | 5.39 dBm |
| the collectors' own capacitance not absorbed, the wiring's floor only | 6.09 dBm at 0.9 GHz, 4.47 dBm at 2.4 GHz | 4.38 dBm |

The complex distance aimed at 1.2 times 87.1 ohm with a positive reactance weighed twice was refused, since its load at 2.4 GHz, 111.2 - j39.2 ohm, has a parallel resistance of 125.0 ohm. No cost holds every corner at 5 dBm. The chosen cost has the least worst P1dB, 4.83 dBm. A ladder that keeps the network alone near 87 ohm at the low edge while it absorbs the capacitance at the high edge would need a search that weighs the band check itself, and the levers of the load line are left to the large-signal study.

## The small-signal study

The study draws each candidate on the driver's schematic and runs the op, sparam and mc benches on it, so that the unit counts, the bypass and the feedback are chosen on numbers before the tiles are assembled. You run it with `make driver-study JOBS=6`, outside CI. It calls scripts/driver_study.tcl, which prints each candidate's figures, the attempts at K, the bypass form chosen for each candidate and the shortlist. The figures of this section come from `make driver-study JOBS=6` on the sources of commit 4d8a494, which took about 4 minutes of wall time at six runs at a time.

### Candidates

| configuration | Q0 + Q1 units a half | ratio | R1 |
|---|---|---|---|
| u32r8 | 32 + 4 | 8 | rppd 5 um wide |
| u64r8 | 64 + 8 | 8 | rppd 5 um wide |
| u64r16 | 64 + 4 | 16 | rppd 3 um wide |

Each configuration runs the sizing's bias at the released drop of 0.45 V, with Iq held between 24.0 and 24.5 mA at fast_hot_high as the sizing holds it. At a ratio of 16, R1 comes to 3312 ohm, over the 2611 ohm of one straight rppd 5 um wide, which the sizing refuses, so that configuration draws R1 3 um wide. Every configuration takes the released load of 87.1 ohm per collector and its window, and sizes its own match, whose collector and input capacitances follow the unit count and the feedback.

Each configuration runs with a feedback resistor of 225, 250 and 300 ohm, each with a feedback capacitor of a tenth of its resistance in reactance at 0.8 GHz. The released dict's 600 ohm gives about 18 dB, well above the 13 to 14 dB at the worst corner that the gain-change stretch row needs, so the study starts lower. Each candidate runs with the bypass to ground, as drawn, and with the differential bypass. The differential bypass takes each Q0 unit's own bypass out and puts one cap_cmim of half its capacitance between the emitters of unit i of A and unit i of B, which gives the differential signal the same emitter impedance with a quarter of the MIM. The unit tile ties its bypass to its e port, so the study writes this form from the schematic's netlist, with each Q0 unit's emitter brought out.

op and sparam run at the three locked corners and the six crossings. sparam runs again at the three locked corners with one cap_cmim of half A's bypass shorted, as the bypass fault does: the first Q0 unit's bypass for the bypass to ground, which shorts that unit's ballast, and the first pair's cap for the differential bypass. mc runs once a configuration with 40 samples at typical, slow_hot and fast_cold, since neither the feedback nor the bypass moves the bias.

### Results

Gain is the least from 0.8 to 2.4 GHz and lies at slow_hot for every candidate. K and mu are the least from 0.1 to 10 GHz over the nine corners and lie at fast_cold for every candidate. Both bypass forms give the same gain, K, mu, Iq and mismatch to the digits shown, so each row holds both, with the K of the shorted bypass and the expected area of each form. The mismatch columns give the side of mean plus or minus 3 sigma that lies nearer the limit.

| candidate | least gain | least K | least mu | Iq at fast_hot_high | 3 sigma at typical | 3 sigma at slow_hot and fast_cold | K shorted, to ground | K shorted, differential | area, to ground | area, differential |
|---|---|---|---|---|---|---|---|---|---|---|
| u32r8, 225 ohm | 13.49 dB | 0.201 | -0.055 | 24.33 mA | -1.81 % | -2.08 % | 0.491 | 0.377 | 176,900 um2 | 137,400 um2 |
| u32r8, 250 ohm | 14.11 dB | 0.183 | -0.066 | 24.33 mA | -1.81 % | -2.08 % | 0.475 | 0.361 | 175,800 um2 | 136,300 um2 |
| u32r8, 300 ohm | 15.13 dB | 0.155 | -0.084 | 24.33 mA | -1.81 % | -2.08 % | 0.450 | 0.336 | 174,000 um2 | 134,500 um2 |
| u64r8, 225 ohm | 13.29 dB | 0.181 | -0.072 | 24.30 mA | -1.33 % | -1.53 % | 0.425 | 0.283 | 295,700 um2 | 256,200 um2 |
| u64r8, 250 ohm | 13.90 dB | 0.163 | -0.085 | 24.30 mA | -1.33 % | -1.53 % | 0.412 | 0.270 | 294,500 um2 | 255,100 um2 |
| u64r8, 300 ohm | 14.86 dB | 0.134 | -0.107 | 24.30 mA | -1.33 % | -1.53 % | 0.389 | 0.247 | 292,700 um2 | 253,300 um2 |
| u64r16, 225 ohm | 13.49 dB | 0.202 | -0.078 | 24.39 mA | -1.56 % | -1.77 % | 0.421 | 0.289 | 286,600 um2 | 247,200 um2 |
| u64r16, 250 ohm | 14.10 dB | 0.183 | -0.091 | 24.39 mA | -1.56 % | -1.77 % | 0.408 | 0.276 | 285,500 um2 | 246,000 um2 |
| u64r16, 300 ohm | 15.06 dB | 0.155 | -0.113 | 24.39 mA | -1.56 % | -1.77 % | 0.385 | 0.253 | 283,700 um2 | 244,300 um2 |

Every candidate holds the gain row of 12 dB, the Iq row of 25 mA with the enable switch in place, and the mismatch row of 3 %. The 225 and 250 ohm resistors put the worst-corner gain in the 13 to 14 dB that the plan aims at, but for 14.11 dB at u32r8 and 14.10 dB at u64r16 with 250 ohm. The 3 sigma mismatch of 32 + 4 units is 2.08 % at slow_hot, over the plan's design target of 2 % and inside the row's 3 %, and the 64-unit arrays hold the target with 1.53 and 1.77 %.

No candidate reaches a K or a mu of 1. The best K is 0.202 (u64r16, 225 ohm) and the best mu -0.055 (u32r8, 225 ohm), so the rows stability_k and stability_mu stay in signoff/pending on the schematic with these figures. Shorting one bypass cap_cmim raises K with either form, since with the bypass to ground it shorts one unit's ballast and moves the bias, and with the differential bypass it ties two emitters at the same DC. The fault would fail the K row only as the design itself does, so its K is reported as it was measured.

### Why K misses

The ballast drop of 0.45 V is the load line's, and the bypass makes the emitter impedance capacitive in the band. A capacitive emitter impedance gives the base a negative input resistance, about minus fT over 2 pi f squared C for a bypass C (finding 38 of the design review). The formula gives the trend and the order, not the value. In a run of one half made while the study was written, 64 units with the released ballast and bypass, an ideal bias on the base and no feedback, the base's input resistance was -1.18 kohm at 0.1 GHz, -96 ohm at 0.8 GHz and -6 ohm at 2 GHz at typical, and positive from about 2.5 GHz. With no bypass it was positive everywhere, 30 ohm at 0.8 GHz. The RC feedback lowers the gain but does not cancel that negative resistance, so K stays under 1 over the whole band.

### Attempts at K

Each attempt changes one u64r8 candidate's netlist and keeps that candidate's match, since neither K nor mu moves with a lossless match. The shunts are rppd 10 um wide, with a cap_cmim in series where a capacitance is given.

| attempt | change | least gain | least K | least mu | K shorted |
|---|---|---|---|---|---|
| bypass_x4 | 2.48 pF a unit, 158 pF per half | 13.43 dB | -0.303 | -0.043 | -0.122 |
| bypass_none | no bypass in the units | -3.23 dB | 0.997 | 0.998 | no bypass to short |
| stopper_2k | a stopper of 2000 ohm a unit in place of 500 | 11.32 dB | 0.165 | -0.073 | 0.370 |
| shunts | 50 ohm with 8 pF from each base feed to vss, 150 ohm with 8 pF from each collector to vss | 10.67 dB | 0.383 | 0.691 | 0.694 |
| loading | 30 ohm from each input to vss, 100 ohm from each collector to vcc | 6.47 dB | 1.146 | 1.000 | 1.386 |
| loading_600 | the same loading with the released 600 ohm of feedback | 8.46 dB | 0.896 | 0.993 | 1.117 |

All six run on u64r8 with 250 ohm of feedback, but loading_600, which sizes its own match at 600 ohm. Only the resistive loading brings K over 1, with mu at 1.000, and it costs the gain down to 6.47 dB. The inputs and the collectors carry no DC, since the balun holds the inputs at ground and the collectors at vcc, so the loading needs no capacitor. A larger bypass makes K worse, no bypass brings K to 0.997 with no gain left, and a stopper of 2 kohm hardly moves K. So no attempt holds K over 1 with the 12 dB of the gain row. The stability rows need an emitter network that stays resistive in the band at the load line's drop, which the unit tile does not offer today, and this study does not choose one.

### The shortlist

The bypass form is chosen on K and gain alone. The two forms' least margins agree within 0.01 for every candidate, so the study takes the differential bypass, which the plan prefers for its quarter of the MIM. The shortlist then takes the two candidates with the most margin at their worst corner, the greatest least margin over the binding rows gain, K, mu, Iq and the two mismatch rows, each over the size of its limit. mu sets the least margin of every candidate.

| shortlist | least margin | set by |
|---|---|---|
| u32r8 with 225 ohm and the differential bypass | -1.055 | mu, -0.055 at fast_cold |
| u32r8 with 250 ohm and the differential bypass | -1.066 | mu, -0.066 at fast_cold |

The next are u64r8 with 225 ohm (-1.072) and u64r16 with 225 ohm (-1.078). The stability study below replaces this shortlist, since none of these candidates is stable.

### Expected area

The area is an estimate from the built tiles' bounding boxes, not a layout: both arrays, the mirror, Q2 and the diode unit of each half at the largest unit tile's 1433 um2, the enable switch and every cap_cmim outside the units. The 64-unit array takes 98,907 um2 and the mirrors with 8 and 4 replicas a side 22,823 and 13,790 um2 (cc_mirror_n8 and cc_mirror_n16). No 32-unit array is built, so its 44,058 um2 takes the geometric mean of the 16- and 64-unit arrays' area a unit. The differential bypass takes each array unit's own plate out and adds one pair cap a unit. The cap_cmim of C1, the DC blocks, the feedback and the bias network take 64,400 to 67,400 um2 of every candidate. Only u32r8 with the differential bypass comes under the 0.15 mm2 of the area stretch row.

### CPU time

One run of each bench at typical, timed with signoff sim around it, took 1.7 CPU-seconds for op and for sparam and 0.5 CPU-seconds a sample for mc over ten samples. The study ran 18 candidates and six attempts.

## The stability network

The small-signal study found no stable candidate. The bypassed ballasts give each half's base a negative input resistance in the band, and no feedback, stopper or larger bypass alone cures it (finding 32 of the design review). The architecture document's probe with ideal parts, in its section "Stability", found a network that does: the bypass at a few times the first rule, a resistive termination on each input pin, and damping above the band at the base feeds or at the collectors. The stability study draws that network in rppd and cap_cmim on the driver's schematic, sizes each candidate's own match, and chooses the network on the gain, K, mu and P1dB rows together.

You run it with `make driver-study JOBS=6`, outside CI. It calls scripts/driver_study.tcl, which runs each candidate's steps through scripts/study_candidate.tcl and signoff sim, `JOBS` at a time, and prints every table of this section. The figures of this section come from `make driver-study JOBS=7` on the sources of commit b273d0d, with the released dict of commit 69ebada as the reference for the load and the window, which took about 30 minutes of wall time. An earlier run on the sources of commit e63bbb5, whose screen kept only the candidates that meet the plan's targets, gives the second tables below.

### The network

Each half carries three parts, which the dict sets and the schematic draws.

| part | nodes | drawn as | dict keys |
|---|---|---|---|
| bypass | each unit's emitter to its ballast | the unit's cap_cmim, a factor on the first rule | bypass_factor |
| input termination | input pin to vss, ahead of the DC block | rppd 25 um wide | termination |
| base-feed damping | base feed to vss | rppd 120 um wide in series with two equal cap_cmim | feed_damping, feed_damping_capacitor |
| collector damping | collector to vss | rppd 25 um wide in series with one cap_cmim | collector_damping, collector_damping_capacitor |

The termination sits ahead of the DC block, so it carries no bias current, and the damping branches hold a capacitor, so none of the network moves the operating point, Iq or the mismatch. The termination is also the input match's broadband load, so the input ladder steps from 50 ohm to both inputs as terminated. The collector damping's susceptance joins the collector's own in the output ladder's last shunt, and its conductance stays in the half, where the load check and the band check see it.

### The grid

| dimension | values |
|---|---|
| configuration | 32 + 4 units, 64 + 8 units, and 64 + 4 units at a ratio of 16, as in the small-signal study |
| feedback | 600 and 1000 ohm, each with a tenth of its resistance in reactance at 0.8 GHz |
| bypass | 1, 1.5, 2, 3 and 4 times the first rule |
| input termination | 20, 30, 40 and 50 ohm a pin |
| damping | 3 ohm with 10 pF, 5 ohm with 8 pF or 10 ohm with 3 pF at each base feed, or 20 ohm with 0.15 pF, 30 ohm with 0.3 pF or 50 ohm with 0.5 pF at each collector |

That is 720 candidates. The issue's grid named the bypass at 2, 3 and 4 times the first rule. The study adds 1 and 1.5 times, because the sizing's load window closes at 3 and 4 times (below).

### The steps

1. The screen runs sparam on every candidate at fast_cold, where K is least, and at slow_hot, where the gain is least, with the released match include, since K and mu are read at the block's own ports and do not depend on the match. It keeps the candidates whose K and mu are at least 1 at both corners, the specification's rows, so that a stable candidate under the plan's targets still runs fully.
2. Of those, the four with the greatest maximum gain at slow_hot (the least over the band of the maximum available gain at the block's ports, the most that a lossless match could give) for each bypass factor and damping form size their own match and run op and sparam at the three corners and the six crossings. Where fewer than four pass, the nearest misses fill the places. mc runs once a configuration with 40 samples at typical, slow_hot and fast_cold.
3. The best of each bypass factor and damping form, the greatest least margin to the plan's targets of 13.5 dB of gain, K of 1.1 and mu of 1.05, with the Iq and mismatch rows, goes through the sizing's own load window at the specification's limits and its match at that window, and through the band check of both halves at slow_hot, slow_cold_low, fast_hot_low and fast_cold at 0.9, 1.9 and 2.4 GHz.
4. Of the candidates whose window the sizing finds open, the study chooses first one that holds every binding row on the schematic and 5 dBm of P1dB at every P1dB corner and frequency, then the greatest least margin to the plan's targets with P1dB's. It then runs sparam on the chosen candidate with one bypass cap_cmim of half A shorted.

### Results

The screen passed 186 of the 720 candidates. 40 ran fully, of which 16 were refused by their own match, each named in the study's output: one with 50 ohm and 0.5 pF at the collectors because its collector node's Q passes 0.866 (finding 35), and 15 because their output ladder leaves the released window of 71.9 to 99.9 ohm at 0.9, 1.9 or 2.4 GHz, most of them with collector damping. Every candidate that passed its match has 32 + 4 units. The 64-unit configurations hold about twice the collector's capacitance, and their candidates ran out of the screen's places or were refused by their match.

| candidate | least gain | least K | least mu | Iq at fast_hot_high | 3 sigma, typical | 3 sigma, corners | input return loss | collector node Q | area |
|---|---|---|---|---|---|---|---|---|---|
| 32 + 4, 600 ohm, x1, 20 ohm, feed 5 ohm with 8 pF | 8.25 dB at fast_hot_low | 1.032 at fast_cold | 1.003 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 8.82 dB | 0.416 | 206,570 um2 |
| 32 + 4, 600 ohm, x1, 20 ohm, feed 3 ohm with 10 pF | 7.56 dB at fast_hot_low | 1.083 at fast_cold | 1.007 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 7.07 dB | 0.412 | 209,234 um2 |
| 32 + 4, 600 ohm, x1, 30 ohm, feed 3 ohm with 10 pF | 8.97 dB at slow_hot | 0.956 at fast_cold | 0.995 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 6.08 dB | 0.414 | 209,234 um2 |
| 32 + 4, 600 ohm, x1, 20 ohm, feed 10 ohm with 3 pF | 10.01 dB at fast_hot_low | 0.928 at fast_cold | 0.988 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 12.04 dB | 0.431 | 199,913 um2 |
| 32 + 4, 600 ohm, x1.5, 30 ohm, feed 10 ohm with 3 pF | 12.70 dB at slow_hot | 1.043 at fast_cold | 1.010 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 10.85 dB | 0.461 | 226,272 um2 |
| 32 + 4, 600 ohm, x1.5, 50 ohm, feed 5 ohm with 8 pF | 10.44 dB at slow_hot | 1.073 at fast_cold | 1.012 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 6.32 dB | 0.447 | 232,930 um2 |
| 32 + 4, 600 ohm, x1.5, 40 ohm, feed 5 ohm with 8 pF | 10.28 dB at slow_hot | 1.131 at fast_cold | 1.019 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 6.78 dB | 0.446 | 232,930 um2 |
| 32 + 4, 600 ohm, x1.5, 50 ohm, feed 3 ohm with 10 pF | 9.47 dB at slow_hot | 1.109 at fast_cold | 1.017 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 5.16 dB | 0.440 | 235,593 um2 |
| 32 + 4, 1000 ohm, x2, 20 ohm, feed 10 ohm with 3 pF | 12.57 dB at slow_hot | 1.012 at fast_cold | 1.002 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 12.55 dB | 0.465 | 250,890 um2 |
| 32 + 4, 600 ohm, x2, 50 ohm, feed 10 ohm with 3 pF | 13.59 dB at slow_hot | 1.029 at fast_cold | 1.009 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 10.43 dB | 0.476 | 252,654 um2 |
| 32 + 4, 1000 ohm, x2, 30 ohm, feed 5 ohm with 8 pF | 10.64 dB at slow_hot | 1.028 at fast_cold | 1.003 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 7.56 dB | 0.453 | 257,547 um2 |
| 32 + 4, 600 ohm, x2, 40 ohm, feed 10 ohm with 3 pF | 13.26 dB at slow_hot | 1.075 at fast_cold | 1.021 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 10.89 dB | 0.474 | 252,654 um2 |
| 32 + 4, 600 ohm, x2, 30 ohm, collector 20 ohm with 0.15 pF | 14.35 dB at slow_hot | 1.011 at fast_cold | 1.004 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 15.70 dB | 0.603 | 248,865 um2 |
| 32 + 4, 1000 ohm, x3, 30 ohm, feed 10 ohm with 3 pF | 13.51 dB at slow_hot | 1.039 at fast_cold | 1.007 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 12.17 dB | 0.477 | 303,642 um2 |
| 32 + 4, 1000 ohm, x3, 50 ohm, feed 5 ohm with 8 pF | 11.13 dB at slow_hot | 1.093 at fast_cold | 1.012 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 6.59 dB | 0.462 | 310,299 um2 |
| 32 + 4, 1000 ohm, x3, 20 ohm, feed 10 ohm with 3 pF | 12.57 dB at slow_hot | 1.183 at fast_cold | 1.025 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 12.96 dB | 0.471 | 303,642 um2 |
| 32 + 4, 1000 ohm, x3, 40 ohm, feed 5 ohm with 8 pF | 10.96 dB at slow_hot | 1.156 at fast_cold | 1.018 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 7.09 dB | 0.461 | 310,299 um2 |
| 32 + 4, 1000 ohm, x3, 20 ohm, collector 20 ohm with 0.15 pF | 14.20 dB at slow_hot | 1.039 at fast_cold | 1.009 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 17.01 dB | 0.603 | 299,853 um2 |
| 32 + 4, 1000 ohm, x4, 40 ohm, feed 10 ohm with 3 pF | 14.08 dB at slow_hot | 1.031 at fast_cold | 1.006 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 12.15 dB | 0.481 | 356,426 um2 |
| 32 + 4, 1000 ohm, x4, 30 ohm, feed 10 ohm with 3 pF | 13.49 dB at slow_hot | 1.111 at fast_cold | 1.020 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 12.29 dB | 0.478 | 356,426 um2 |
| 32 + 4, 1000 ohm, x4, 50 ohm, feed 5 ohm with 8 pF | 11.12 dB at slow_hot | 1.190 at fast_cold | 1.024 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 6.69 dB | 0.464 | 363,083 um2 |
| 32 + 4, 1000 ohm, x4, 20 ohm, feed 10 ohm with 3 pF | 12.56 dB at slow_hot | 1.269 at fast_cold | 1.038 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 13.16 dB | 0.472 | 356,426 um2 |
| 32 + 4, 1000 ohm, x4, 20 ohm, collector 20 ohm with 0.15 pF | 14.24 dB at slow_hot | 1.088 at fast_cold | 1.022 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 17.10 dB | 0.604 | 352,637 um2 |
| 32 + 4, 600 ohm, x4, 40 ohm, collector 20 ohm with 0.15 pF | 15.21 dB at slow_hot | 1.025 at fast_cold | 1.013 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 15.92 dB | 0.617 | 354,401 um2 |

Gain is the least from 0.8 to 2.4 GHz over the nine corners, and K and mu the least from 0.1 to 10 GHz at the block's ports. The mismatch columns give the side of mean plus or minus 3 sigma that lies nearer the limit, at typical and at slow_hot and fast_cold together. The input return loss is the least over the band, with a resistive load of 84.7 ohm, the released load of that study, at each collector, not through the output ladder, and the collector node's Q is at f0 at the load. The area is the estimate of the small-signal study with the bypass's larger plates.

A larger bypass raises the gain and lowers the negative resistance in proportion, as the probe found, and the base-feed damping of 10 ohm with 3 pF costs the least gain. The screen on the specification's K and mu keeps the candidates that hold K and mu just over 1 with the most gain, so this run's table trades K for gain. The earlier run's screen on the plan's targets kept 70 candidates, and its table holds those that meet the targets:

| candidate | least gain | least K | least mu | Iq at fast_hot_high | 3 sigma, typical | 3 sigma, corners | input return loss | collector node Q | area |
|---|---|---|---|---|---|---|---|---|---|
| 32 + 4, 600 ohm, x1, 20 ohm, feed 3 ohm with 10 pF | 7.56 dB at fast_hot_low | 1.083 at fast_cold | 1.007 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 7.07 dB | 0.412 | 209,234 um2 |
| 32 + 4, 600 ohm, x1, 20 ohm, feed 5 ohm with 8 pF | 8.25 dB at fast_hot_low | 1.032 at fast_cold | 1.003 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 8.82 dB | 0.416 | 206,570 um2 |
| 32 + 4, 600 ohm, x1, 30 ohm, feed 3 ohm with 10 pF | 8.97 dB at slow_hot | 0.956 at fast_cold | 0.995 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 6.08 dB | 0.414 | 209,234 um2 |
| 32 + 4, 600 ohm, x1.5, 20 ohm, feed 3 ohm with 10 pF | 8.58 dB at slow_hot | 1.473 at fast_cold | 1.043 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 7.48 dB | 0.435 | 235,593 um2 |
| 32 + 4, 600 ohm, x1.5, 20 ohm, feed 5 ohm with 8 pF | 9.62 dB at slow_hot | 1.387 at fast_cold | 1.040 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 9.28 dB | 0.441 | 232,930 um2 |
| 32 + 4, 600 ohm, x1.5, 30 ohm, feed 3 ohm with 10 pF | 9.09 dB at slow_hot | 1.279 at fast_cold | 1.032 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 6.26 dB | 0.438 | 235,593 um2 |
| 32 + 4, 600 ohm, x2, 20 ohm, feed 10 ohm with 3 pF | 11.77 dB at slow_hot | 1.291 at fast_cold | 1.053 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 12.32 dB | 0.465 | 252,654 um2 |
| 32 + 4, 600 ohm, x2, 30 ohm, feed 5 ohm with 8 pF | 10.00 dB at slow_hot | 1.371 at fast_cold | 1.050 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 7.48 dB | 0.453 | 259,311 um2 |
| 32 + 4, 600 ohm, x3, 30 ohm, feed 10 ohm with 3 pF | 12.69 dB at slow_hot | 1.256 at fast_cold | 1.061 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 11.21 dB | 0.477 | 305,406 um2 |
| 32 + 4, 600 ohm, x3, 20 ohm, collector 20 ohm with 0.15 pF | 13.07 dB at slow_hot | 1.219 at fast_cold | 1.068 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 15.04 dB | 0.603 | 301,617 um2 |
| 32 + 4, 600 ohm, x4, 50 ohm, feed 10 ohm with 3 pF | 13.58 dB at slow_hot | 1.164 at fast_cold | 1.054 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 11.34 dB | 0.483 | 358,190 um2 |
| 32 + 4, 600 ohm, x4, 40 ohm, feed 10 ohm with 3 pF | 13.24 dB at slow_hot | 1.219 at fast_cold | 1.063 at fast_cold | 24.33 mA | -1.81 % | -2.08 % | 11.57 dB | 0.481 | 358,190 um2 |

There 32 + 4 units, 600 ohm, 4 times the first rule, 50 ohm and 10 ohm with 3 pF meets every target of the plan on the schematic, with 13.58 dB, K 1.164 and mu 1.054, and 40 ohm of termination meets the K and mu targets with 13.24 dB.

### Large signal of the best

| candidate | least P1dB | sizing's load window | headroom at fast_cold |
|---|---|---|---|
| 32 + 4, 600 ohm, x1, 20 ohm, feed 10 ohm with 3 pF | 5.34 dBm at slow_hot and 2.4 GHz | open, 61.6 to 112.0 ohm | 1.65 dB at 2.4 GHz |
| 32 + 4, 600 ohm, x1.5, 30 ohm, feed 10 ohm with 3 pF | 5.24 dBm at slow_cold_low and 0.9 GHz | open, 71.9 to 99.9 ohm | 0.26 dB at 1.9 GHz |
| 32 + 4, 600 ohm, x2, 40 ohm, feed 10 ohm with 3 pF | 5.03 dBm at slow_cold_low and 0.9 GHz | open, 77.1 to 84.5 ohm, but the ladder leaves it at 0.90 GHz | -0.49 dB at 1.9 GHz |
| 32 + 4, 600 ohm, x2, 30 ohm, collector 20 ohm with 0.15 pF | 4.98 dBm at slow_cold_low and 0.9 GHz | closed, 4.97 dBm at slow_hot at 79.6 ohm | -1.08 dB at 2.4 GHz |
| 32 + 4, 1000 ohm, x3, 30 ohm, feed 10 ohm with 3 pF | 4.92 dBm at slow_cold_low and 0.9 GHz | closed, 4.92 dBm at slow_hot at 84.1 ohm | -1.40 dB at 1.9 GHz |
| 32 + 4, 1000 ohm, x3, 20 ohm, collector 20 ohm with 0.15 pF | 4.88 dBm at slow_cold_low and 0.9 GHz | closed, 4.88 dBm at slow_hot at 83.6 ohm | -1.51 dB at 2.4 GHz |
| 32 + 4, 1000 ohm, x4, 30 ohm, feed 10 ohm with 3 pF | 4.89 dBm at slow_cold_low and 0.9 GHz | closed, 4.89 dBm at slow_hot at 83.8 ohm | -1.37 dB at 1.9 GHz |
| 32 + 4, 1000 ohm, x4, 20 ohm, collector 20 ohm with 0.15 pF | 4.86 dBm at slow_cold_low and 0.9 GHz | closed, 4.85 dBm at slow_hot at 83.3 ohm | -1.45 dB at 2.4 GHz |

The earlier run's band checks:

| candidate | least P1dB | sizing's load window | headroom at fast_cold |
|---|---|---|---|
| 32 + 4, 600 ohm, x1, 30 ohm, feed 3 ohm with 10 pF | 5.33 dBm at slow_hot and 2.4 GHz | open, 62.0 to 112.8 ohm | 3.25 dB at 1.9 GHz |
| 32 + 4, 600 ohm, x1.5, 20 ohm, feed 5 ohm with 8 pF | 5.29 dBm at slow_cold_low and 0.9 GHz | open, 71.7 to 100.8 ohm | 2.96 dB at 1.9 GHz |
| 32 + 4, 600 ohm, x2, 20 ohm, feed 10 ohm with 3 pF | 5.06 dBm at slow_cold_low and 0.9 GHz | open, 76.7 to 85.4 ohm, but the ladder leaves it at 0.90 GHz | 1.13 dB at 1.9 GHz |
| 32 + 4, 600 ohm, x3, 30 ohm, feed 10 ohm with 3 pF | 4.92 dBm at slow_cold_low and 0.9 GHz | closed, 4.92 dBm at slow_hot at 84.1 ohm | 0.01 dB at 1.9 GHz |
| 32 + 4, 600 ohm, x3, 20 ohm, collector 20 ohm with 0.15 pF | 4.88 dBm at slow_cold_low and 0.9 GHz | closed, 4.88 dBm at slow_hot at 83.6 ohm | -0.32 dB at 2.4 GHz |
| 32 + 4, 600 ohm, x4, 50 ohm, feed 10 ohm with 3 pF | 4.87 dBm at slow_cold_low and 0.9 GHz | closed, 4.89 dBm at slow_hot at 83.8 ohm | -0.89 dB at 1.9 GHz |

The least P1dB is over slow_hot, slow_cold_low and fast_hot_low at the three frequencies, through the candidate's own output ladder. The window is the sizing's own search at the specification's limits, the one-half check with a resistive load at 0.9 GHz, and its match. The headroom is the gain-change stretch row's estimate at fast_cold (finding 37), the output at -10 dBm of input under P1dB, least over the three frequencies. The row needs about 1.5 dB.

A larger bypass spends P1dB as it gains K. At 3 and 4 times the first rule the sizing's window at the specification's limits closes, with 4.89 to 4.92 dBm at slow_hot and slow_cold_low where the two corners' limits meet, and at 2 times it is open but only about 8 ohm wide, which the output ladder cannot hold over the band. Through the ladder, which shorts the even harmonics, P1dB stays a little higher, 4.86 to 4.92 dBm at slow_cold_low and 0.9 GHz at 3 and 4 times. The collector damping spends more, as finding 34 expected. The gain-change row's headroom at fast_cold falls as the gain rises, and only the first rule's bypass gives the 1.5 dB that the row needs.

### The choice

The released network is 32 + 4 units, 600 ohm of feedback, the bypass at 1.5 times the first rule, 30 ohm at each input and 10 ohm with 3 pF at each base feed, with no collector damping. It is the study's choice: of the band-checked candidates, only it and the first rule's bypass with 20 ohm keep the sizing's window open, and it alone holds every binding row on the schematic and 5 dBm of P1dB through the match. The first rule's candidate has 10.01 dB of gain and K of 0.928.

| row | released network on the schematic | the plan's target | the specification |
|---|---|---|---|
| gain | 12.70 dB at slow_hot, 12.83 dB at fast_hot_low among the crossings | 13.5 dB | 12 dB |
| K | 1.043 at fast_cold, 1.237 at passives_slow_hbt_fast among the crossings | 1.1 | 1 |
| mu | 1.010 at fast_cold, 1.037 at passives_slow_hbt_fast among the crossings | 1.05 | 1 |
| P1dB through the match | 5.24 dBm at slow_cold_low and 0.9 GHz | 6 dBm | 5 dBm |
| Iq | 22.07 mA at fast_cold, 24.33 mA at fast_hot_high | | 25 mA |
| mismatch, 3 sigma | -1.81 % at typical, -2.08 % at slow_hot | 2 % | 3 % |

The gain, K, mu, Iq and mismatch figures come from `signoff run signoff/driver.toml` and `signoff run signoff/crossings.toml` on the schematic of commit 69ebada, and P1dB from its sizing. Every binding row holds on the schematic, so the stability rows on the schematic leave signoff/pending, and the rows stay open only until the driver is laid out and extracted. The plan's targets of K 1.1, mu 1.05 and 13.5 dB of gain are unmet, and so is its design target of 2 % of mismatch at slow_hot, with 32 + 4 units as the small-signal study found.

The large-signal study takes two candidates: the released network, and 32 + 4 units with 600 ohm of feedback, the bypass at 4 times the first rule, 50 ohm at each input and 10 ohm with 3 pF at each base feed. The second meets every target of the plan on the schematic but P1dB, with 13.58 dB, K 1.164 and mu 1.054, and its P1dB through the match, 4.87 dBm at slow_cold_low and 0.9 GHz, misses 5 dBm by 0.13 dB, while the sizing's window is closed for it at 4.89 dBm. The levers of the load line are for that study to try.

### The shorted bypass

With one bypass cap_cmim of half A shorted, as the bypass fault will do (finding 25), the released dict gives K of 1.527 at passives_fast_hbt_slow and mu of 1.064 at slow_hot at their least over the nine corners, against 1.015 and 1.004 at fast_cold with the bypass whole. These figures come from `signoff sim` of sparam at every corner on the netlist of commit 780907a with meltap::study::shorted applied. The short takes one unit's ballast out and raises K, so the fault cannot fail the K row, and release:fault:bypass_short carries these figures.

### Attempts at the plan's targets

Three attempts are recorded beyond the grid's own spread. Each keeps the specification's rows and the plan's targets as they are.

| attempt | what it found |
|---|---|
| the bypass at 3 and 4 times the first rule with base-feed damping | meets K, mu and the gain on the schematic at 4 times with 50 ohm of termination, but the sizing's window at the specification's limits closes, at 4.89 dBm at slow_hot and slow_cold_low, and P1dB through the match is 4.87 dBm |
| the collector damping in place of the base feed's | at 3 times the first rule with 20 ohm and 0.15 pF, K 1.219, mu 1.068 and 13.07 dB, but P1dB 4.88 dBm and the window closed, and the branches of 0.5 pF are refused on the collector node's Q or on the ladder |
| the feedback in the load check | in a run made while the study was written, 32 + 4 units at 4 times the first rule with 50 ohm and 10 ohm with 3 pF, the one-half check gave 4.92 and 5.04 dBm at slow_hot and slow_cold_low at 85 ohm without the feedback and 4.52 and 4.43 dBm with its 600 ohm, since the feedback takes a share of the output current from the 10 ohm source's load |

So no candidate holds the plan's targets and the sizing's window together. The plan's targets are not rows of the specification, so their misses stay in this document and not in signoff/pending.

### Checks of the stability study

| figure | study or bench | other | agreement |
|---|---|---|---|
| the terminated inputs at f0, typical | 12.60 - j8.56 ohm from the input deck | 12.61 - j8.56 ohm, 30 ohm in parallel with the same deck's 11.66 - j20.50 ohm without the termination | within the test's 3 % |
| 30 ohm with 0.5 pF alone at f0 | 0.5007 pF from the collector deck | 0.4916 pF, C over 1 + (w R C) squared | within the test's 5 % |
| K at 1.9 GHz, typical | 1.2778 through the ladders | 1.2778 at the block's ports | within the test's 0.001 |
| mu at 8 GHz, typical | 1.00000 through the ladders | 1.00000, one over an |S22| of 1.00000 | within the test's 0.001 |
| least maximum gain of the stand-in | 6.938 dB from sparam | 6.938 dB by hand | within 0.01 dB |

The figures come from the tests' own output in `make test` on the sources of commit 780907a. The first row would catch a termination put in series or off by a factor of 2, and the K and mu rows a swapped port, as doc/driver.md sets out.

### CPU time

The screen took 4004 CPU-seconds, about 5.6 a candidate with its netlist, the full runs 557 and the load windows and band checks 3817, about 480 a candidate.


## The large-signal study

The large-signal study runs pcomp and startup on the stability study's two candidates, on one attempt at each lever of the architecture document's section "The load line" and on two other shares of R1 in rsil, and chooses the released size. You run it with `make large-signal-study JOBS=6`, outside CI. It calls scripts/large_signal_study.tcl, which writes each candidate's dict, netlist, match and copies of the benches, and runs `signoff sim` on them, `JOBS` at a time. signoff/driver.toml runs op, sparam, pcomp and startup at the three locked corners, pcomp at 0.9, 1.9 and 2.4 GHz, and mc with 40 samples. signoff/crossings.toml runs op and sparam at the six crossings, pcomp at slow_cold_low, fast_hot_low and fast_hot_high, and startup at slow_cold_low and fast_hot_high. The study prints the worst of each figure for each candidate into build/study/large_signal/table.txt.

pcomp reads P1dB where the gain has fallen 1 dB under the AC gain at the drive frequency. The figures of this section come from `make large-signal-study JOBS=6` on the sources of commit 780907a. Its benches took 4243 CPU-seconds, about 530 a candidate, and the study about 14 minutes of wall time.

### Candidates

| candidate | change from the released dict |
|---|---|
| released | none: 32 + 4 units, 600 ohm of feedback, the bypass at 1.5 times the first rule, 30 ohm at each input, 10 ohm with 3 pF at each base feed, and a fifth of R1 in rsil |
| bypass_4 | the bypass at 4 times the first rule and 50 ohm at each input, the stability study's second candidate |
| feedback_1000 | 1000 ohm of feedback |
| feedback_400 | 400 ohm of feedback |
| drop_0p40 | a ballast drop of 0.40 V, with the bias sized again |
| iq_24p9 | the sizing's Iq target at fast_hot_high raised from 24.0 to 24.5 mA to 24.7 to 24.9 mA, with the bias sized again |
| ratio_16 | 64 + 4 units at a mirror ratio of 16, with R1's rppd 3 um wide and the bias sized again |
| rsil_0p15, rsil_0p25, rsil_0p35 | 0.15, 0.25 and 0.35 of R1 in rsil, with the bias sized again |

Each candidate takes its own match at the released load and window. The sizing refuses ratio_16 and rsil_0p35, since equation (3)'s first R1 puts 221 and 200 ohm in each rsil segment, over the 179 ohm of the longest straight rsil 2 um wide. No other candidate was refused.

### Results

| candidate | P1dB, locked corners | P1dB, crossings | peak VCE | least gain | K | mu | Iq | mismatch, 3 sigma, corners |
|---|---|---|---|---|---|---|---|---|
| released | 5.11 dBm, slow_hot, 1.9 GHz | 5.10 dBm, slow_cold_low, 1.9 GHz | 1.457 V, fast_cold, 0.9 GHz | 12.66 dB | 1.015 | 1.004 | 24.32 mA | -2.08 % |
| bypass_4 | 5.09 dBm, slow_hot, 0.9 GHz | 5.13 dBm, slow_cold_low, 0.9 GHz | 1.447 V, fast_cold, 0.9 GHz | 13.54 dB | 1.151 | 1.051 | 24.32 mA | -2.08 % |
| feedback_1000 | 5.26 dBm, slow_hot, 1.9 GHz | 5.36 dBm, slow_cold_low, 0.9 GHz | 1.461 V, fast_cold, 0.9 GHz | 13.49 dB | 0.720 | 0.951 | 24.32 mA | -2.08 % |
| feedback_400 | 4.83 dBm, slow_hot, 1.9 GHz | 4.76 dBm, slow_cold_low, 1.9 GHz | 1.452 V, fast_cold, 0.9 GHz | 11.37 dB | 1.190 | 1.062 | 24.32 mA | -2.08 % |
| drop_0p40 | 5.28 dBm, slow_hot, 1.9 GHz | 5.18 dBm, slow_cold_low, 1.9 GHz | 1.554 V, fast_cold, 0.9 GHz | 12.66 dB | 1.018 | 1.004 | 24.31 mA | -2.30 % |
| iq_24p9 | 5.21 dBm, slow_hot, 2.4 GHz | 5.25 dBm, slow_cold_low, 1.9 GHz | 1.459 V, fast_cold, 0.9 GHz | 12.75 dB | 1.006 | 1.002 | 24.72 mA | -2.09 % |
| rsil_0p15 | 5.12 dBm, slow_hot, 2.4 GHz | 5.01 dBm, slow_cold_low, 1.9 GHz | 1.464 V, fast_cold, 0.9 GHz | 12.67 dB | 1.022 | 1.005 | 24.32 mA | -2.08 % |
| rsil_0p25 | 5.11 dBm, slow_hot, 1.9 GHz | 5.19 dBm, slow_cold_low, 1.9 GHz | 1.450 V, fast_cold, 0.9 GHz | 12.64 dB | 1.008 | 1.002 | 24.32 mA | -2.09 % |

P1dB is the least over the three frequencies, at the locked corners and at slow_cold_low and fast_hot_low. The peak VCE is the greatest over every npn13G2 at the locked corners and fast_hot_high. The least gain is over the nine corners, and K and mu are the least over the nine corners, all at fast_cold except feedback_400's gain at fast_hot_low. Iq is at fast_hot_high and the mismatch at slow_hot. The limits are 5 dBm, 1.6 V, 12 dB, 1, 1, 25 mA and 3 %, and the plan's targets are 6 dBm, 1.5 V, 13.5 dB, 1.1, 1.05 and 2 %.

| candidate | PAE | gain change | HD2 | Q2's least VCE | t_on | off current | current 2 us after en falls |
|---|---|---|---|---|---|---|---|
| released | 12.1 % | 0.87 dB | -96.2 dBc | 0.392 V | 255 ns | 0.163 uA | 1.42 mA |
| bypass_4 | 12.3 % | 1.13 dB | -98.0 dBc | 0.402 V | 266 ns | 0.163 uA | 1.42 mA |
| feedback_1000 | 12.1 % | 1.21 dB | -95.0 dBc | 0.405 V | 243 ns | 0.163 uA | 1.37 mA |
| feedback_400 | 11.9 % | 0.72 dB | -96.1 dBc | 0.387 V | 270 ns | 0.163 uA | 1.48 mA |
| drop_0p40 | 14.0 % | 0.86 dB | -95.6 dBc | 0.365 V | 241 ns | 0.163 uA | 1.49 mA |
| iq_24p9 | 11.9 % | 0.86 dB | -95.6 dBc | 0.397 V | 252 ns | 0.163 uA | 1.43 mA |
| rsil_0p15 | 12.0 % | 0.88 dB | -96.0 dBc | 0.392 V | 256 ns | 0.163 uA | 1.41 mA |
| rsil_0p25 | 12.1 % | 0.86 dB | -96.5 dBc | 0.392 V | 254 ns | 0.163 uA | 1.42 mA |

PAE is the least and the gain change the greatest over the locked corners and the crossings. The least PAE lies at fast_hot_high and 2.4 GHz for every candidate, and the greatest gain change at slow_cold_low and 1.9 GHz for most, read against the AC gain at -10 dBm of input. HD2 is the greatest over the 0.9 GHz pairs. Q2's least VCE is over every level at slow_hot and 0.9 GHz, t_on the greatest, at slow_hot, the off current the greatest, at fast_hot_high, and the current 2 us after en falls the greatest, at fast_cold. The limits are -30 dBc, 1000 ns and 10 uA, and the stretch rows ask for 15 % of PAE and at most 0.5 dB of gain change.

The schematic's two halves are identical, so its HD2 of -95 to -101 dBc measures the residue of the bench, not the pair. HD2 comes from the halves' mismatch and the layout's asymmetry. With the rppd of half B's R1 4 % short, the halves' mean collector currents differ by 2.1 % and HD2 at typical and 0.9 GHz rises to -64.8 dBc (below, "Checks of the large-signal study"), so the mc bench's 3 sigma of about 2 % puts HD2 near -65 dBc, far inside -30 dBc.

### Attempts at the plan's margins

| lever | attempt | what it found |
|---|---|---|
| feedback | 1000 and 400 ohm | 1000 ohm raises P1dB by 0.15 to 0.26 dB and the gain by 0.8 dB, but K falls to 0.720 and mu to 0.951 at fast_cold. 400 ohm takes 0.3 dB of P1dB and misses 5 dBm and 12 dB of gain |
| Iq near the limit | iq_24p9 | 0.10 dB more P1dB at slow_hot and 0.15 dB at slow_cold_low for 0.40 mA more Iq, which leaves 0.28 mA to the row at fast_hot_high before the extracted array's 1.1 % more current a unit, and K falls to 1.006 |
| the ratio | ratio_16 | refused by the sizing, as above |
| the drop | drop_0p40 | 0.17 dB more P1dB at slow_hot and 0.08 dB at slow_cold_low, but the peak VCE rises to 1.554 V at fast_cold, over the plan's 1.5 V, and the mismatch to 2.30 % at slow_hot |
| R1's temperature coefficient | rsil_0p15, rsil_0p25, rsil_0p35 | a larger share of R1 in rsil raises P1dB at slow_cold_low, 5.01, 5.10 and 5.19 dBm at 0.15, 0.20 and 0.25, and leaves slow_hot near 5.11 dBm, but the cold corners carry more current, so K at fast_cold falls, 1.022, 1.015 and 1.008. 0.35 is refused by the sizing |
| the bypass and the termination | bypass_4 | about the same P1dB, 0.02 dB less at the locked corners and 0.03 dB more at the crossings, with 0.88 dB more gain and K and mu over the plan's targets, but the gain change rises to 1.13 dB |

No attempt comes within 0.7 dB of the plan's 6 dBm at slow_hot. There the collector's swing is bounded by vcc, 1.14 V, less the ballast's drop and the knee, so more current does not help, and a larger load for the slow corners raises the peak VCE at the fast corners, where drop_0p40 already reaches 1.554 V. At slow_cold_low Q0 carries 6.7 mA a half, and at the load of 84.5 ohm a collector the class-A bound, the square of the current times the load, is 5.8 dBm for both halves into the balun. The margin of 6 dBm stays unmet, with its best figure of 5.11 dBm at slow_hot and 5.10 dBm at slow_cold_low on the released schematic, and release:sizing carries it. The peak VCE holds the plan's 1.5 V at 1.457 V.

### The choice

The released size takes a fifth of R1 in rsil. With R1 all in rppd, P1dB missed the 5 dBm row at slow_cold_low, 4.74 dBm at 1.9 GHz on the schematic of commit 863bfc0, since Q0 carried 6.40 mA there, the least of any corner. The share's temperature coefficient gives the cold corners more current against the hot ones, and the sizing then holds Iq at fast_hot_high as before. At 0.20 of R1, P1dB at slow_hot and at slow_cold_low meet, 5.11 and 5.10 dBm, and K at fast_cold stays at 1.015. A larger share adds P1dB at slow_cold_low alone and spends K. With the share the released size holds every binding row on the schematic in pcomp and startup at every locked corner and crossing, as in the other benches.

bypass_4 holds every binding row too, with more margin on gain, K and mu and about the same on P1dB, and meets the plan's targets of 13.5 dB, 1.1 and 1.05 on the schematic. It cannot be released yet, because the sizing, which writes the released dict, judges the load with its one-half check and its band check, both without the feedback, and found no window for it before the rsil share (4.89 dBm at slow_hot and slow_cold_low at the specification's limits, "The stability network"). pcomp, with the feedback and both halves through the match, gives it 5.09 dBm at its least. It becomes the better release once the sizing takes the released dict's load and leaves the judgement of P1dB to pcomp, as the architecture document's section "Budgets" plans. iq_24p9 gives 0.1 dB more P1dB but would leave Iq within about 0.01 mA of its row after extraction.

| row | released schematic, worst | where | limit |
|---|---|---|---|
| P1dB | 5.11 dBm, and 5.10 dBm at the crossings | slow_hot at 1.9 GHz, slow_cold_low at 1.9 GHz | at least 5 dBm |
| HD2 | -99.2 dBc | fast_cold at 0.9 GHz | at most -30 dBc |
| peak VCE | 1.457 V, and 1.382 V at the crossings | fast_cold at 0.9 GHz, fast_hot_high at 0.9 GHz | at most 1.6 V |
| t_on | 254.9 ns, and 247.5 ns at the crossings | slow_hot, slow_cold_low | at most 1000 ns |
| off current | 0.0104 uA, and 0.163 uA at the crossings | slow_hot, fast_hot_high | at most 10 uA |
| PAE, stretch | 13.85 % | slow_hot at 2.4 GHz | at least 15 % |
| gain change, stretch | 0.631 dB | fast_cold at 1.9 GHz | at most 0.5 dB |

These figures come from `signoff run signoff/driver.toml` and `signoff run signoff/crossings.toml` on the schematic of commit 780907a, whose spec checks took 84 and 75 seconds of wall time. PAE misses the stretch row at the three slow_hot pairs, and the gain change at fast_cold and typical at 1.9 GHz, at slow_hot at 1.9 GHz and at fast_cold at 2.4 GHz. After en falls, the supply current decays slowly, 0.46 to 1.42 mA 2 us later at the locked corners, because nothing pulls the base feed down (finding 39 of the design review).

### Checks of the large-signal study

| figure | pcomp | other | agreement |
|---|---|---|---|
| P1dB at slow_hot and 0.9 GHz | 5.209 dBm | 5.525 dBm from the sizing's band check at the same load and ladder, without the feedback | within the test's 0.5 dB, 0.32 dB under it, the feedback's share |
| peak VCE there | 1.2807 V | 1.2935 V from the band check | within the test's 30 mV |
| HD2 at typical and 0.9 GHz, the rppd of half B's R1 4 % short | -64.78 dBc | -65.07 dBc by hand, half A's -19.69 dBc plus 20 log10 of half the 1.077 % between the halves' second harmonics | within the test's 1 dB |

The figures come from the tests' output in `make test` on the sources of commit 780907a. An output balun that passed the even mode would add the halves' second harmonics and read near half A's own -20 dBc, and a factor of 2 in either harmonic would move HD2 by 6 dB. The same hand estimate from the difference of the mean collector currents, 2.06 %, gives -59.42 dBc, 5.4 dB high, because the halves' second harmonics differ mostly in phase and hardly in magnitude, as a copy of the bench that printed both halves' phasors showed while the check was written. The pair's HD2 follows the mismatch of the second harmonic, not of the bias current. doc/driver.md gives the checks of the benches' arithmetic on stand-in drivers.

### CPU time

pcomp on the released schematic at typical took 17.0 CPU-seconds at 0.9 GHz over 6 levels, 21.0 at 1.9 GHz and 25.5 at 2.4 GHz over 5 levels each, 63.5 for the corner, each run alone on one core with `signoff sim`, whose time is counted. The 18 locked pairs take about 380 CPU-seconds. One startup run took about 10 CPU-seconds. A transient of 60 ns at 0.9 GHz of the extracted tree_array_u64 of the tiles' sign-off took 252.5 CPU-seconds against 6.6 for its schematic, 38 times as long, so on an extracted driver the locked pcomp pairs would take about 240 CPU-minutes and the five startup runs about 30, against pcomp's budget of 60 CPU-minutes (finding 36 of the design review).

## Checks of the load check

The tests compare the load check with a hand value and a second simulation once each, at typical and 90 ohm on the released sizing. The figures of the first three rows come from the tests' output in `make test` on the sources of commit 780907a.

| figure | load check | other | agreement |
|---|---|---|---|
| small-signal output per volt of source | 10.700 V/V from the AC analysis | gm RL times the first unit's VBE, 15.285 V/V | 30.0 % under, from the bypassed ballasts' emitter impedance, the collector's capacitance and Cbc, just past the test's 30 %, a listed miss |
| fundamental at 2 mV of drive | 21.40 mV from the integral over ten cycles | 21.39 mV from ngspice's Fourier analysis of the last cycle | within 0.05 % |
| the same fundamental | 21.40 mV | the AC gain times the drive, 21.40 mV | within 0.1 % |
| P1dB | the transients above | the estimate at the same corner and load | within 1.5 dB at every bounding corner |

A test also finds P1dB of a soft limiter, 10 a / sqrt(1 + (a / 50 mV)^2), at 25.44 mV of drive and -2.889 dBm in 100 ohm, as by hand.

## Checks of the match and the band check

The tests hold the ladder's arithmetic and the band check against hand values and second simulations once each.

| figure | sizing | other | agreement |
|---|---|---|---|
| load per collector of three equal sections from 50 to 200 ohm | 67.0 + j42.8, 86.0 - j4.4 and 144.2 - j46.2 ohm | the architecture document's hand calculation, 67 + j43, 86 - j4 and 144 - j46 ohm at 0.9, 1.9 and 2.4 GHz | within 1 ohm |
| load on collector A from the committed output ladder at 2.4 GHz, typical | 87.982 + j7.110 ohm from the ladder's arithmetic | 87.981 + j7.112 ohm from an AC analysis of both halves in ngspice | within 0.05 ohm |
| load on each collector with the port alone on the secondary | 25.0005 ohm by hand, half of 50 ohm and the 1 mohm through the ladder | 25.0005 + j0.0000 ohm from the same AC analysis | within 1 mohm |
| P1dB at slow_hot and 0.9 GHz | 5.525 dBm from the stepped transient | 5.548 dBm from three transients that each settle 30 ns at one level | within 0.1 dB |
| peak VCE there | 1.294 V | 1.296 V | within 10 mV |

The last three rows come from the tests' output in `make test` on the sources of commit 780907a. A swapped ladder, with a shunt L and a series C, gives a load far from the hand values, so the first row would catch it. The balun's row would catch a factor of 2 in its turns or a reversed sense, which would put -25 ohm or 100 ohm on each collector. A test of the band check finds the stand-in limiter's P1dB, its peak VCE on the half that holds it and its second harmonic 40 dB down, as by hand.

## Checks of the study

tests/test_driver.tcl compares the benches' figures on the released dict with a hand calculation and the averaging formula once each, from signoff sim at typical. The figures come from `make test` on commit 4d8a494.

| figure | bench | other | agreement |
|---|---|---|---|
| gain at 1.9 GHz | 20.85 dB from sparam | 21.10 dB by hand from gm at Q0's current, the emitter impedance of the bypassed ballasts, the ladder's load per collector in parallel with the feedback, and the input conductance that the feedback gives by Miller's theorem, with a perfect input match | within the test's 1.5 dB, which a factor of 2 in power would pass |
| mismatch sigma at typical | 0.395 % from 40 samples of mc | 0.364 % from the architecture document's 0.75 % at 32 + 4 units and 0.30 V, scaled by (VT + 0.30)/(VT + 0.448 V) and by the square root of 36 over 72 units | within the test's factor of 1.5 |

The hand gain leaves out the input's mismatch loss, 0.8 dB at 1.9 GHz from the input ladder's return loss, which is why it lies above the bench. doc/driver.md gives the checks of the benches' own arithmetic on stand-in drivers.

With the stability network the hand gain, which now also counts the termination's and the base-feed damping's conductance at the input, misses by more than the test's 1.5 dB. The tests' output in `make test` on the sources of commit 780907a gives 15.56 dB at 1.9 GHz from sparam against 18.50 dB by hand at typical, and 0.584 % of mismatch sigma against 0.515 % by the averaging formula at 32 + 4 units. The hand value leaves out the units' base stoppers, 15.6 ohm a half, and the bases' own input admittance, which the low-impedance base feed makes count: the bench's terminated inputs hold 49 mS a pin at 1.9 GHz against about 85 mS that the hand value's termination, damping and Miller conductance add up to. The test stays in as a listed miss in tests/misses.txt.

## The first plan

With two diode units feeding Q2 and a ballast drop of 0.25 V, the sizing at commit c8e993e found the window empty. P1dB of 6 dBm at slow_cold_low needed at least 101.1 ohm per collector, while a peak VCE of 1.5 V at fast_hot_high allowed at most 49.6 ohm, and drops of 0.13 and 0.32 V left it empty too. A drop of 0.45 V put Q2 at 0.193 V at slow_cold_low. Transients of one half (scripts/load_check.tcl at commit 9637bc6) agreed. This is finding 14 of the design review, which the load line answers: the knee holds the peak VCE at the fast corners, and one diode unit with a feed resistor gives Q2 the headroom for a drop of 0.45 V.

## Tests

tests/test_sizing.tcl runs with `make test`, after `make sizing`. It holds every refusal of the dict with a case on each side of its limit, a missing key, a garbled value and a garbled dict file. It compares equations (2) and (3), Q, a 50 to 100 ohm match, the bypass and the class-A compression factor with hand values. It splits R1 into its rppd and its rsil share by hand, and holds the rsil share to the kit's model at 27 C and -40 C within 2 %, which a wrong sign or factor in its temperature coefficient would leave. tests/test_unit_dict.tcl sizes an rsil by hand and holds its length just inside and past the shortest and longest straight strip. It picks the worst of two crossings in both orders on each side of the estimated window, and sizes Q1's collector and Q2's feed by hand, with Q2's feed just inside and just past its window in both orders of the two corners. It picks the transient window's edges with two unequal P1dB corners in both orders, an edge left open, and an empty window, and refuses transients with a corner missing or at other loads. It holds the chosen load to each limit and Q2's window just inside and just past. It runs the search on stand-in decks that compress like a limiter, never compress, stay compressed at every drive, fail, or print nothing. It sizes the released dict at its operating points and holds Q0 to its target, Iq to 24.0 to 24.5 mA at fast_hot_high, node X to a hand value within 15 mV, R1 to equation (3) with the simulated X within 3 %, and Q1's and Q2's VCE centred. It reads the dict that `make sizing` wrote, holds its load, limits, output ladder and band check, holds benches/match.inc to the include that `make sizing` wrote, and checks that every deck the sizing, the load check, the band check and the tile benches write says `set num_threads=1`. It compares the three-section ladder with the hand calculation, refuses it just past the window's low edge at 0.9 GHz and its high edge at 2.4 GHz and accepts it just inside, and fails the match when the collector's or the input's AC analysis fails or prints nothing.

tests/test_ladder.tcl holds the ladder's arithmetic: one section by hand and its swapped form, equal sections, the series and parallel resistance, the window at each edge, the mismatch, the worst of two frequencies in both orders, garbled element lists, and the search, which must meet its node Q and floor and fail on a floor that the limit cannot hold. tests/test_band_check.tcl holds the band check: the levels of a transient and the next after one that brackets nothing on either side, in both orders, the windows by hand, the greater peak of two halves either way, a garbled include, each figure just past and inside the limit and the margin, stand-in decks that compress like a limiter, never compress, stay compressed, fail or print nothing, and the checks above.

Three tests fail on the figures above and are listed in tests/misses.txt. "sizes the released dict with the plan's margins" misses 6 dBm in the one-half check, and "checks the band with the plan's margins" misses the plan's margins through the ladder. "holds the load check's small-signal output against gm RL" reads 0.700 of the hand value, just past its 30 %, since the hand value leaves out the bypassed ballasts' emitter impedance.

tests/test_driver.tcl holds the driver's schematic, its benches and the study. It sizes the released dict's schematic, refuses each count and piece that the drawing lacks just past its limit and takes it just inside, R1's rsil share among them, and refuses a netlist with an ideal element, the ports out of order, a unit lost from a half, a segment of R1's rsil lost or drawn in rppd, or no driver. It writes the differential bypass and the shorted bypass of either form from the netlist and counts their parts, adds the attempts' shunts, reads signoff's values and fails on a garbled value, another header or a missing file. It picks the worst of two unequal values in both orders for a lower limit, an upper one and a band, chooses the bypass form and the shortlist in both orders, and adds the area by hand, with the larger bypass's plates. It takes the screen's passes by their gain figure in both orders and the nearest misses after them, takes a candidate just at the plan's K and mu, fails a pass with no gain figure, and gives the gain-change row's headroom by hand in both orders and fails it with no gain or no P1dB. It runs op, mc and sparam on stand-in drivers against hand values, the least maximum gain among them, and the checks of the study above.

tests/test_network.tcl holds the stability network. It takes each key of the network just inside each edge of its range and refuses it just past, refuses a damping branch with one value at zero, writes the damping branches and the termination, holds the collector node's Q just inside and just past the constant-Q limit, refuses 64 units with 30 ohm and 0.5 pF at the collectors, holds the branch alone and the terminated input to their hand values, refuses each value that the drawing lacks just past its limit, and checks that the netlist holds the termination and each damping branch with its cap_cmim exactly where the dict draws them. tests/test_ladder.tcl holds the step down of the input ladder by hand and refuses a step down to more than the port, one over the Q limit and a garbled count.

tests/test_ngspice.tcl holds the runner. It fails a deck that ngspice fails on, a log with an error line, an exit code without one, a run that prints nothing, a figure left out, a word where a number stands, a figure printed twice with two values in both orders, a missing .spiceinit and a missing ngspice, and it refuses decks without `set num_threads=1` before they run. It takes a figure printed twice alike, reads three decks as a batch two at a time, and fails a batch on its one failing deck by name. It reads VBE from a deck of one npn13G2 with the kit's models and compares it with the same line read from the log by hand.

## Not run

- The load check of one half runs with a resistive load on every harmonic, and neither check has the feedback. The released dict keeps its first feedback of 600 ohm, which the large-signal study held against 400 and 1000 ohm.
- Q2's VCE under drive still falls slowly after the 30 ns settle. A 120 ns run of the one-half deck at slow_hot, 90 ohm and 50 mV of drive, made while the check was written, put its least VCE about 30 mV lower at the end, so the least VCE at the largest drive is read a little high.
- The searches stop near 1 dB of compression, so Q2's window is checked only up to 1.6 dB. Deeper drive is left to the pcomp bench.
- The mismatch runs on the schematic only, where no wiring of the trees adds its own. The band check's two halves are identical, so its second harmonic at the port says nothing of the HD2 row.
- The study's differential bypass is written into the netlist, not drawn, since the unit tile ties its bypass to its e port. Its area is an estimate from the built tiles, and the 32-unit array is not built.
- The small-signal study ran no large-signal bench. The stability study runs the sizing's band check, which has no feedback, on six of its candidates.
- The stability study matches every candidate at the released dict's load and window, so a candidate whose own window is wider can be refused by its match where its own window would take it. The load window and its match at the candidate's own load run on the band-checked candidates only.
- The collector's capacitance comes from the schematic half and the array's wiring from the extracted 64-unit tile. No AC analysis of an extracted driver was run, since there is none yet.
- The coordinate search stops at a pass that keeps no move, which is no proof of the best ladder. Finer steps and more passes kept lowering the output ladder's cost in runs made while it was written, at up to four minutes a search.
- The input ladder's return loss, 5.7 dB at its least, is far from the Bode-Fano limit of about 12.9 dB for the inputs' capacitance.
- pcomp reads the gain change from the AC gain and one level at -10 dBm, so a gain that peaks or dips below -10 dBm is not seen.
- pcomp and startup ran on the schematic alone. The factor of 38 for the extracted driver comes from one transient of the 64-unit array tile, not from a driver, which is not laid out.
- The rsil share of R1 is sized from the kit's sheet and head values, as the kit's symbol gives them. The kit's model widens the strip twice by its width bias and reads about 0.5 % low at 2 um, which the operating points that set R1 as a whole take up.
- The sizing refuses a share that equation (3)'s first R1 cannot hold in three straight rsil segments, though the settled R1 is about a quarter lower, so rsil_0p35 and ratio_16 were not run.
- The large-signal study matches each candidate at the released load and window, as the stability study does, and ran no candidate's own load window.
