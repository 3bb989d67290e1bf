# Driver sizing

The sizing turns the driver dict into the values that the tiles, the xschem schematic and the testbenches of the driver use. It sizes one half of the pseudo-differential stage, Q0 with its replica mirror, from ngspice operating points of the kit's npn13G2 and rppd at every corner. It then picks the collector load on the load line of the architecture document from held-drive transients of the half at the corners that bound it, and writes the constant-Q match of the testbench.

You run it with `make sizing`, and `make` runs it too. Both call `tclsh scripts/sizing.tcl build/sizing` with `JOBS` ngspice runs at a time (2 unless you set `make sizing JOBS=6`). On success it writes build/sizing/driver.tcl, a generated Tcl dict, and build/sizing/match.inc, the generated match include, and prints every figure below.

The sizing lives in five files of lib/meltap. sizing.tcl checks the dict, holds the corners and runs the parts in order. bias.tcl builds the half circuit and sizes its bias, equations (1) to (3), R1, the ballast, Q1's collector resistor and Q2's feed. load_window.tcl holds the estimate and the transient window, and load_check.tcl the held-drive load check that the window runs. match.tcl holds the constant-Q match, equation (4) and the ladder. Every ngspice run goes through lib/meltap/ngspice.tcl, the project's one runner, which the section "ngspice runs" below describes.

For the released dict the window at the specification's limits is open, 64.3 to 117.9 ohm per collector, and the sizing writes its dict at the window's centre, 87.1 ohm. The plan's margins are not met there. P1dB at slow_hot is 5.37 dBm and at slow_cold_low 5.79 dBm, 0.63 and 0.21 dB under the plan's 6 dBm, so release:sizing stays in signoff/pending with these figures.

## The half circuit

Every unit is one npn13G2 with its rppd base stopper, its rppd emitter ballast and, for signal, its cap_cmim bypass. Each unit is its own instance.

| element | nodes | value |
|---|---|---|
| R1 | vbias to X | rppd, set by the operating points |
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

Q2's collector capacitor is not in the architecture document. Q2's emitter, node Y, carries the base feed's RF through R3, so Q2's collector current carries RF too. Without a capacitor that current flows in the feed resistor of tens of kilohms, and Q2's collector swings into saturation. In the load check's deck at slow_hot, 87.1 ohm and 50 mV of drive, near P1dB, Q2's VCE fell to 0.055 V with the capacitor's line removed, against 0.392 V with it (lib/meltap/load_check.tcl at commit 21ecb9e, both decks run by `meltap::load_check::run`). The 1 pF adds a pole near 7 MHz with the feed resistor, far below the mirror loop's.

## The dict

| key | meaning | released value |
|---|---|---|
| emitters | Nx of every npn13G2 | 1 |
| units | Q0 units per half | 64 |
| ratio | mirror ratio n, Q0 units over Q1 units | 8 |
| drop | emitter ballast drop of Q0 at typical | 0.45 V |
| feed | R3, with R2 = n R3 | 400 ohm |
| stopper | base stopper of each unit | 500 ohm |
| feedback | resistor of the RC feedback | 600 ohm |
| vcc, vbias | supplies | 1.2 V, 3.3 V |

The released dict is in lib/meltap/driver.tcl. The drop is the load line's. The feed, stopper and feedback are first values, which the small-signal study chooses with the unit counts.

## Refusals

The sizing refuses a dict before any simulation when a key is missing or unknown, when a value is not a number, or when the list is not one of key and value pairs. It also refuses these, each with a message that names the cause and the figures.

| refused | why |
|---|---|
| emitters outside 1 to 10, or not whole | the range of the npn13G2 model |
| a ratio that is not a whole number from 2 dividing the Q0 units | Q1 must be a whole number of units |
| vbias above 3.8 V | Q2 would pass 1.4 V and the enable PMOS gate its 3.3 V oxide |
| a drop of half of vcc or more | Q0 would have no collector swing |
| a vbias at or under 2 VBE plus the drop | R1 has no headroom, so the bias cannot start |
| no feed resistor that holds Q2's VCE between 0.3 and 1.4 V at every corner | Q2 stays out of saturation and under the 1.6 V BVceo |
| a VCE of Q1 outside 0.5 to 1.4 V, or of Q2 outside 0.3 to 1.4 V, at any corner | the same for Q1 and Q2 at the operating points |
| no load that gives 5 dBm of P1dB at every P1dB corner and a peak VCE at or under 1.6 V at every VCE corner | the specification's limits, named with the nearest load and the corners that miss there |
| a chosen load whose own transients miss a limit, or leave Q2's VCE outside 0.3 to 1.4 V at the largest drive | the same, checked where the dict is written |

An ngspice run that fails, prints no value or prints a word for a figure fails the sizing, and so does a load check that never reaches 1 dB of compression in its drive levels.

## Method

### Bias

The sizing guesses Q0's current from the plan's spread of 1.4 between typical and the fast, hot, high-supply crossing. Each unit carries its share, and the ballast is the drop over that share. An operating point of one npn13G2 at the unit's current gives VBE. Equation (3) of the SiGe broadband PA paper (A 0.8 to 2.4 GHz broadband power amplifier in 0.13 um SiGe HBT technology, section 3.2) gives R1 = n (vbias - 2 VBE) / IC0, and equation (2) gives R2 = n R3.

Equation (3) is only the start. Operating points of the whole half at typical scale R1 until Q0 is within 0.5 % of its target, inside the 2 % that the plan asks for. The sizing then runs the half at fast_hot_high and scales Q0's target until the quiescent current of both halves lies between 24.0 and 24.5 mA there, and settles R1 again. The 0.5 mA up to the 25 mA limit holds the enable's pull-up, which the enable switch's bench measures at 58.7 uA at fast_cold's process and supply at 85 C (doc/tiles.md).

The corners are the three of the driver specification and the six crossings of the crossings specification, eight in all since typical is in both. Their supplies scale the dict's vcc and vbias by 0.95, 1 or 1.05, as the locked corners do.

### Q1's collector and Q2's feed

Both resistors are sized from the operating points of all eight corners with no resistor. A device's VCE falls by its collector current times the resistor, and the sizing picks the value that puts the middle of the VCE range over the corners at the middle of its window, 0.95 V for Q1 (0.5 to 1.4 V) and 0.85 V for Q2 (0.3 to 1.4 V). That gives the most margin to the nearer edge. Q2 carries only the base currents, from 4 uA at fast_cold to 25 uA at slow_hot, so the feed resistor is tens of kilohms, drawn as straight rppd segments 0.5 um wide of at most 50 um. The sizing settles R1 with both resistors in place, centres Q2 once more on the settled bias, and runs every corner.

### Passives

| value | rule |
|---|---|
| bypass per unit | an emitter impedance of at most 5 ohm per half at 0.8 GHz, with the ballasts in parallel, spread over the Q0 units |
| C1 and the DC block | 10 ohm of reactance at 0.8 GHz |
| feedback capacitor | a tenth of the feedback resistor in reactance at 0.8 GHz |
| Q1's base and Q2's collector | 1 pF each |

The bypass is the to-ground form of the architecture document. The differential form is left to the small-signal study.

### The estimate

The estimate of the first plan stays as a first bound. At P1dB each collector swings by the lesser of k IC0 RL and vcc - Ve - Vknee. The output power of both halves is the amplitude squared over RL, and the peak VCE of Q0 is vcc - Ve plus the amplitude. k comes from the large-signal model of a junction driven by a sine, whose fundamental is 2 I1(x)/I0(x) times the average current, with the average held by the ballast's DC degeneration. Vknee is the VCE at which an npn13G2 at twice the unit's current, with its VBE held, loses 10 % of its current (0.110 V at typical). Ve and IC0 come from each corner's operating point. The sizing prints the estimated window at the limits and at the margins and centres the load check's first loads on the first.

### The load check

The load check runs one half at 0.9 GHz with its unit bypasses, C1, Q1's base capacitor, Q2's collector capacitor and the DC block. The testbench's ideal choke and a resistive load sit on the collector, and a 10 ohm source drives the base feed. Each drive level is one transient that settles for 30 ns and then runs ten cycles at 100 steps a cycle. The deck reads the fundamental at the load by integrating over the ten cycles, the peak VCE of Q0, Q1, Q2 and the diode unit over the same cycles, and Q2's least VCE. It says `set num_threads=1`, and each run writes its shell's CPU times beside its log.

An AC analysis at 0.9 GHz gives the small-signal gain, against which each level's compression is read. The search starts from the estimate's P1dB at that corner and load. Until two levels bracket 1 dB of compression it steps the drive by the slope of the nearest two levels, between 1 and 6 dB. Then a secant through the two levels nearest 1 dB gives the next, kept inside the bracket. It stops when a level lies within 0.05 dB of 1 dB, and reads P1dB and every peak VCE by interpolating between the two levels that bracket it. It runs at most eight levels, and after the eighth it still takes P1dB from two levels that bracket 1 dB. The searches of every corner and load advance one level a round, `JOBS` runs at a time.

The P1dB corners are slow_hot, slow_cold_low and fast_hot_low, and the VCE corners fast_cold and fast_hot_high. The VCE of a corner is the greatest peak of Q0, Q1, Q2 and the diode unit.

You can run the load check by hand with `tclsh scripts/load_check.tcl FOLDER CORNER[,CORNER...] LOAD...`. It sizes the released dict, searches P1dB at every corner and load given, and prints each drive level with its compression and every peak VCE, then P1dB against the estimate.

### Choosing the load

The load check runs every bounding corner at four loads a factor of 1.25 apart, centred on the estimate's window at the limits. Each corner's margin, its P1dB over 5 dBm or 1.6 V over its peak VCE, is interpolated linearly in log load between the loads it ran at. The window is the widest run of loads where every margin holds. When it reaches the first or last load, one more load a step beyond runs, at most twice a side. The window at the margins, 6 dBm and 1.5 V, is found the same way. The sizing takes the geometric centre of the window at the margins, or of the window at the limits when the margins leave none. It then runs every bounding corner at that load, holds each to its limit and Q2 to its window at the largest drive, and lists each margin that is unmet with its shortfall.

### Match

Equation (4) of the same paper, in section 3.3, gives Q = f0/BW. With f0 the geometric mean of 0.8 and 2.4 GHz, 1.386 GHz, and a bandwidth of 1.6 GHz, Q is 0.866. Each side of the match is a ladder of low-pass L sections of equal steps, the fewest whose Q stays at or under 0.866. The output side steps from 50 ohm to twice the load, across both collectors through the testbench's ideal balun. The input side steps from 50 ohm to twice the parallel input resistance of one half at f0, from an AC analysis of the half at typical with its feedback and the chosen load. The match over the band is the next step of the plan.

### ngspice runs

The runner, lib/meltap/ngspice.tcl, serves the sizing, the load check and the project's own benches of the array tiles, scripts/common_resistance.tcl, scripts/rf_loss.tcl and scripts/array_study.tcl. It writes each deck into a run folder beside a copy of the kit's .spiceinit and runs ngspice there with PDK set to ihp-sg13g2 and SPICE_USERINIT_DIR on the folder, since signoff points that variable at a start-up file of its own. It runs one deck in the foreground, or a batch of decks `JOBS` at a time in the background for the load check. The shell that runs ngspice writes the exit code and the run's CPU times beside the log, and the sizing prints their sum.

The runner refuses a deck whose control section lacks `set num_threads=1`, and a missing .spiceinit or ngspice, before anything runs. After the run it fails on a log line that holds error, fatal, aborted, cannot, can't, unknown, not found or too small, on a non-zero exit code, and on a figure that is missing, not a number or printed twice with two values. Each figure is read from a line "name = value". Every failure is one message that names the deck, "ngspice failed on DECK: REASON", with "; see LOG" once the run has written its log. A singular matrix is not refused, because the half circuit's operating points warn of one at the diode unit's node before gmin stepping finds them.

## Results of the released dict

The figures in this section come from `make sizing JOBS=6` at commit 21ecb9e.

| value | chosen |
|---|---|
| Q0 target per half at typical | 8.365 mA |
| Q1 | 8 units |
| R1 | 1221.0 ohm, where equation (3) alone gave 1629.3 ohm |
| R2, R3 | 3200 ohm, 400 ohm |
| Q1's collector resistor | 566.5 ohm |
| Q2's feed resistor | 23242 ohm, two segments of 26.2 um |
| ballast per unit | 3443.0 ohm |
| bypass per unit | 0.619 pF, 39.6 pF per half |
| C1, DC block | 19.89 pF each |
| feedback capacitor | 3.316 pF |
| load per collector | 87.1 ohm |
| match | 3 output sections to 174.1 ohm, 2 input sections to 133.5 ohm |

Equation (3) alone would have set Q0 about 25 % low, because node X sits at 2.022 V at typical rather than at 2 VBE.

| corner | Q0 | Iq | X | VCE of Q1 | VCE of Q2 | Q2's current |
|---|---|---|---|---|---|---|
| typical | 8.375 mA | 18.868 mA | 2.022 V | 0.982 V | 0.967 V | 11.8 uA |
| slow_hot | 6.956 mA | 15.702 mA | 1.957 V | 1.001 V | 0.459 V | 24.5 uA |
| fast_cold | 9.844 mA | 22.160 mA | 2.123 V | 1.024 V | 1.248 V | 4.0 uA |
| slow_cold_low | 6.380 mA | 14.375 mA | 2.074 V | 1.211 V | 0.818 V | 8.4 uA |
| fast_hot_high | 10.822 mA | 24.373 mA | 1.963 V | 0.738 V | 1.222 V | 11.7 uA |
| fast_hot_low | 9.154 mA | 20.618 mA | 1.864 V | 0.827 V | 1.036 V | 9.8 uA |
| passives_slow_hbt_fast | 7.861 mA | 17.701 mA | 1.982 V | 0.913 V | 1.145 V | 5.9 uA |
| passives_fast_hbt_slow | 8.920 mA | 20.117 mA | 2.073 V | 1.070 V | 0.698 V | 22.3 uA |

Iq is 24.37 mA at fast_hot_high, 24.43 mA with the enable's pull-up. Q0's current spreads by 1.70 between slow_cold_low and fast_hot_high.

### Transients at the bounding corners

The estimate put the window at the limits at 84.9 to 107.7 ohm and found none at the margins. The load check ran at 68.4, 85.5, 106.9 and 133.6 ohm, and at 54.7 ohm once the window reached 68.4 ohm.

| corner | 54.7 ohm | 68.4 ohm | 85.5 ohm | 106.9 ohm | 133.6 ohm |
|---|---|---|---|---|---|
| slow_hot, P1dB | 4.69 dBm | 5.25 dBm | 5.38 dBm | 5.18 dBm | 4.77 dBm |
| slow_cold_low, P1dB | 4.39 dBm | 5.24 dBm | 5.78 dBm | 5.78 dBm | 5.49 dBm |
| fast_hot_low, P1dB | 6.94 dBm | 6.93 dBm | 6.54 dBm | 6.00 dBm | 5.30 dBm |
| fast_cold, peak VCE | 1.294 V | 1.386 V | 1.474 V | 1.552 V | 1.614 V |
| fast_hot_high, peak VCE | 1.232 V | 1.306 V | 1.372 V | 1.427 V | 1.467 V |

The window at the limits runs from 64.3 ohm, where slow_cold_low reaches 5 dBm, to 117.9 ohm, where slow_hot falls under it. Near 127 ohm fast_cold's peak VCE would reach 1.6 V. No load gives 6 dBm at slow_hot, whose best is 5.38 dBm near 85 ohm, so the window at the margins is empty and the load is the centre of the window at the limits.

At the chosen 87.1 ohm:

| corner | P1dB | Q0 | Q1 | Q2 | diode unit | Q2 at the largest drive |
|---|---|---|---|---|---|---|
| slow_hot | 5.37 dBm | 1.187 V | 1.018 V | 0.460 V | 0.696 V | 0.37 to 0.45 V |
| slow_cold_low | 5.79 dBm | 1.234 V | 1.222 V | 0.820 V | 0.809 V | 0.75 to 0.82 V |
| fast_hot_low | 6.51 dBm | 1.256 V | 0.862 V | 1.024 V | 0.654 V | 0.91 to 1.02 V |
| fast_cold | 8.38 dBm | 1.481 V | 1.064 V | 1.225 V | 0.791 V | 1.06 to 1.19 V |
| fast_hot_high | 7.43 dBm | 1.376 V | 0.781 V | 1.199 V | 0.660 V | 1.06 to 1.17 V |

The VCE columns are each device's peak at P1dB. The last column is Q2's least and greatest VCE at the largest drive level that the search ran, which is compressed by 1.1 to 1.6 dB. Every peak VCE holds the plan's 1.5 V. P1dB misses the plan's 6 dBm at slow_hot by 0.63 dB and at slow_cold_low by 0.21 dB.

### The estimate against the transients

| corner | P1dB, estimate | P1dB, transient | peak VCE of Q0, estimate | peak VCE of Q0, transient |
|---|---|---|---|---|
| slow_hot | 6.07 dBm | 5.37 dBm | 1.320 V | 1.187 V |
| slow_cold_low | 5.11 dBm | 5.79 dBm | 1.299 V | 1.234 V |
| fast_hot_low | 5.92 dBm | 6.51 dBm | 1.277 V | 1.256 V |
| fast_cold | 7.23 dBm | 8.38 dBm | 1.467 V | 1.481 V |
| fast_hot_high | 6.48 dBm | 7.43 dBm | 1.355 V | 1.376 V |

The estimate is 0.7 dB optimistic at slow_hot and 0.6 to 1.2 dB pessimistic at the other corners, and within 0.13 V on the peak VCE. It cannot choose the load alone, which is why the transients do.

### CPU time

The sizing ran 503 CPU-seconds of ngspice at commit 21ecb9e with six runs at a time, 2 minutes of wall time. The 30 searches of the load check took 499 of them, 95 drive levels at about 5 CPU-seconds each. The operating points and AC analyses took the other 4.

## Checks of the load check

The tests compare the load check with a hand value and a second simulation once each, at typical and 90 ohm on the released sizing.

| figure | load check | other | agreement |
|---|---|---|---|
| small-signal output per volt of source | 14.92 V/V from the AC analysis | gm RL times the first unit's VBE, 18.42 V/V | 19 % under, from the collector's capacitance and Cbc, inside the test's 30 % |
| fundamental at 2 mV of drive | 29.85 mV from the integral over ten cycles | 29.84 mV from ngspice's Fourier analysis of the last cycle | within 0.05 % |
| the same fundamental | 29.85 mV | the AC gain times the drive, 29.85 mV | within 0.1 % |
| P1dB | the transients above | the estimate at the same corner and load | within 1.5 dB at every bounding corner |

A test also finds P1dB of a soft limiter, 10 a / sqrt(1 + (a / 50 mV)^2), at 25.44 mV of drive and -2.889 dBm in 100 ohm, as by hand.

## The first plan

With two diode units feeding Q2 and a ballast drop of 0.25 V, the sizing at commit c8e993e found the window empty. P1dB of 6 dBm at slow_cold_low needed at least 101.1 ohm per collector, while a peak VCE of 1.5 V at fast_hot_high allowed at most 49.6 ohm, and drops of 0.13 and 0.32 V left it empty too. A drop of 0.45 V put Q2 at 0.193 V at slow_cold_low. Transients of one half (scripts/load_check.tcl at commit 9637bc6) agreed. This is finding 14 of the design review, which the load line answers: the knee holds the peak VCE at the fast corners, and one diode unit with a feed resistor gives Q2 the headroom for a drop of 0.45 V.

## Tests

tests/test_sizing.tcl runs with `make test`, after `make sizing`. It holds every refusal of the dict with a case on each side of its limit, a missing key, a garbled value and a garbled dict file. It compares equations (2) and (3), Q, a 50 to 100 ohm match, the bypass and the class-A compression factor with hand values. It picks the worst of two crossings in both orders on each side of the estimated window, and sizes Q1's collector and Q2's feed by hand, with Q2's feed just inside and just past its window in both orders of the two corners. It picks the transient window's edges with two unequal P1dB corners in both orders, an edge left open, and an empty window, and refuses transients with a corner missing or at other loads. It holds the chosen load to each limit and Q2's window just inside and just past. It runs the search on stand-in decks that compress like a limiter, never compress, stay compressed at every drive, fail, or print nothing. It sizes the released dict at its operating points and holds Q0 to its target, Iq to 24.0 to 24.5 mA at fast_hot_high, node X to a hand value within 15 mV, R1 to equation (3) with the simulated X within 3 %, and Q1's and Q2's VCE centred. It reads the dict that `make sizing` wrote, holds its load, limits and match, and checks that every deck the sizing, the load check and the tile benches write says `set num_threads=1`.

The test "sizes the released dict with the plan's margins" fails on the figures above and is listed in tests/misses.txt. So is "finds the input deck's operating point by DC stepping", since the input deck's node inp has no DC path (see "Not run").

tests/test_ngspice.tcl holds the runner. It fails a deck that ngspice fails on, a log with an error line, an exit code without one, a run that prints nothing, a figure left out, a word where a number stands, a figure printed twice with two values in both orders, a missing .spiceinit and a missing ngspice, and it refuses decks without `set num_threads=1` before they run. It takes a figure printed twice alike, reads three decks as a batch two at a time, and fails a batch on its one failing deck by name. It reads VBE from a deck of one npn13G2 with the kit's models and compares it with the same line read from the log by hand.

## Not run

- The load check runs one half with a resistive load on every harmonic and without the feedback, at 0.9 GHz only. The match over the band, both halves through the balun and the feedback are the next steps of the plan.
- Q2's VCE under drive still falls slowly after the 30 ns settle. A 120 ns run of the same deck at slow_hot, 90 ohm and 50 mV of drive, made while the check was written, put its least VCE about 30 mV lower at the end, so the least VCE at the largest drive is read a little high.
- The searches stop near 1 dB of compression, so Q2's window is checked only up to 1.6 dB. Deeper drive is left to the pcomp bench.
- No mismatch was run. The unit counts and the drop meet the mismatch target only by the scaling of the architecture document's table.
- The input match does not absorb the reactance of the input, 15.4 - j28.1 ohm at the band's centre, and the feedback values are first values.
- The input deck feeds node inp through the DC block from a current source alone, so inp has no DC path. Every DC stepping fails there and ngspice takes the operating point from its transient fallback. The same deck with 1 Gohm from inp to vss, run by hand on the deck of `make sizing`, reads 15.420 - j28.166 ohm instead of 15.424 - j28.135 ohm. The released dict keeps the first figures until the match over the band rewrites the input ladder.
