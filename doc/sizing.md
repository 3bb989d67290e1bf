# Driver sizing

The sizing turns the driver dict into the values that the tiles, the xschem schematic and the testbenches of the driver use. It sizes one half of the pseudo-differential stage, Q0 with its replica mirror, from ngspice operating points of the kit's npn13G2 and rppd. It then estimates the load window of the architecture document and writes the constant-Q match of the testbench. You run it with `make sizing`, which calls `tclsh scripts/sizing.tcl build/sizing`. On success it writes build/sizing/driver.tcl, a generated Tcl dict, and build/sizing/match.inc, the generated match include. Once the sizing succeeds, the match include is to be committed beside the testbench decks that include it, with the line that names its generator.

For the released dict the sizing ends in a refusal. Its estimate finds the load window empty, and a transient of one half agrees. The section on the load window below gives the figures.

## The dict

| key | meaning | released value |
|---|---|---|
| emitters | Nx of every npn13G2 | 1 |
| units | Q0 units per half | 64 |
| ratio | mirror ratio n, Q0 units over Q1 units | 8 |
| drop | emitter ballast drop of Q0 at typical | 0.25 V |
| feed | R3, with R2 = n R3 | 400 ohm |
| stopper | base stopper of each unit | 500 ohm |
| feedback | resistor of the RC feedback | 600 ohm |
| vcc, vbias | supplies | 1.2 V, 3.3 V |

The released dict is in lib/meltap/driver.tcl. The drop, feed, stopper and feedback are first values. The sizing study at schematic level chooses the unit counts, the drop, the stopper and the feedback together, against mismatch, stability and gain.

## Refusals

The sizing refuses a dict before any simulation when a key is missing or unknown, when a value is not a number, or when the list is not one of key and value pairs. It also refuses these values, each with a message that names the cause.

| refused | why |
|---|---|
| emitters outside 1 to 10, or not whole | the range of the npn13G2 model |
| a ratio that is not a whole number from 2 dividing the Q0 units | Q1 must be a whole number of units |
| vbias above 3.8 V | Q2 would pass 1.4 V and the enable PMOS gate its 3.3 V oxide |
| a drop of half of vcc or more | Q0 would have no collector swing |
| a vbias at or under 2 VBE plus the drop | R1 has no headroom, so the bias cannot start |
| a VCE of Q1 outside 0.5 to 1.4 V, or of Q2 outside 0.3 to 1.4 V, at any corner | Q1 and Q2 stay out of saturation and under the 1.6 V BVceo |
| an empty load window | no load meets P1dB and the peak VCE together |

An ngspice run that fails, or that prints no value or a word for a figure it must print, fails the sizing.

## Method

### Bias

The sizing guesses Q0's current from the plan's spread of 1.4 between typical and the fast, hot, high-supply crossing. Each unit then carries its share, and the ballast is the drop over that share. An operating point of one npn13G2 at the unit's current gives VBE. Equation (3) of the SiGe broadband PA paper (A 0.8 to 2.4 GHz broadband power amplifier in 0.13 um SiGe HBT technology, section 3.2) gives R1 = n (vbias - 2 VBE) / IC0, and equation (2) gives R2 = n R3.

Equation (3) is only the starting point. Operating points of the whole half at typical, with every unit its own instance, then scale R1 until Q0 is within 0.5 % of its target, inside the 2 % that the plan asks for. The sizing runs the half at fast_hot_high and scales Q0's target until the quiescent current of both halves lies between 23.5 and 24 mA there, then settles R1 again. The current of the enable's pull-up is not in these operating points, because the enable switch is not drawn yet. It must fit in the 1 mA between 24 mA and the 25 mA limit.

Q1's collector resistor is sized from the operating points of all eight corners with no resistor. Q1's VCE falls by its collector current times the resistor, and the sizing picks the value that puts the middle of Q1's VCE range over the corners at 0.95 V, halfway between 0.5 and 1.4 V. It then settles R1 and the target again with the resistor in place and runs every corner.

The corners are the three of the driver specification and the six crossings of the crossings specification, eight in all since typical is in both. Their supplies scale the dict's vcc and vbias by 0.95, 1 or 1.05, as the locked corners do.

### Passives

| value | rule |
|---|---|
| bypass per unit | an emitter impedance of at most 5 ohm per half at 0.8 GHz, with the ballasts in parallel, spread over the Q0 units |
| C1 and the DC block | 10 ohm of reactance at 0.8 GHz |
| feedback capacitor | a tenth of the feedback resistor in reactance at 0.8 GHz, so that the feedback is resistive in band |

The bypass is the to-ground form of the architecture document. The differential form between paired units of the two halves is not sized here.

### Load window

The estimate follows the architecture document. At P1dB each collector swings by the lesser of two amplitudes. One is current-limited, k IC0 RL, and the other is knee-limited, vcc - Ve - Vknee. The output power of both halves is the amplitude squared over RL, and the peak VCE of Q0 is vcc - Ve plus the amplitude.

- k is the fundamental collector current at 1 dB of compression over the quiescent current. It comes from the large-signal model of a junction driven by a sine of x thermal voltages, whose fundamental is 2 I1(x)/I0(x) times the average current. The base is held at RF, and the ballast lets the average current rise only as far as its DC drop allows, Ve/VT thermal voltages of degeneration. With no rise at all, k is 0.897.
- Vknee is the VCE at which an npn13G2 at twice the unit's current, with its VBE held, loses 10 % of its collector current. A DC sweep at typical gives about 0.12 V.
- Ve and IC0 come from each corner's operating point.

The lower bound is the least load that gives 6 dBm at slow_cold_low and fast_hot_low, the two crossings where the crossings specification holds P1dB. That is the specification's 5 dBm with 1 dB of margin, because the estimate leaves out the feedback's share of the collector current. The upper bound is the greatest load that keeps the peak VCE at the plan's 1.5 V at fast_cold and at fast_hot_high, where the specifications hold the peak VCE. The voltage-limited branch of P1dB at the two power crossings bounds it too. The sizing picks the geometric centre of the window and refuses an empty one.

### Match

Equation (4) of the same paper, in section 3.3, gives Q = f0/BW. With f0 the geometric mean of 0.8 and 2.4 GHz, 1.386 GHz, and a bandwidth of 1.6 GHz, Q is 0.866. Each side of the match is a ladder of low-pass L sections, a series L on the low side of each step and a shunt C on the high side. The sizing uses the fewest equal steps whose Q stays at or under 0.866. The output side steps from 50 ohm to twice the load, across both collectors through the testbench's ideal balun. The input side steps from 50 ohm to twice the parallel input resistance of one half at f0. That resistance comes from an AC analysis of the half at typical, with its bypass, C1, DC block, feedback and the chosen load. The reactance of the input is not absorbed into the match.

## Results of the released dict

These figures come from `make sizing` at commit c8e993e, which refused the dict. Commits 9637bc6 and b8809f3 gave the same table.

| value | chosen |
|---|---|
| Q0 target per half at typical | 8.187 mA |
| Q1 | 8 units |
| R1 | 1462.6 ohm, where equation (3) alone gave 1666.0 ohm |
| R2, R3 | 3200 ohm, 400 ohm |
| Q1's collector resistor | 564.4 ohm |
| ballast per unit | 1954.4 ohm |
| bypass per unit | 0.613 pF, 39.2 pF per half |
| C1, DC block | 19.89 pF each |
| feedback capacitor | 3.316 pF |

Equation (3) alone would have set Q0 about 12 % low, because node X sits at 1.803 V at typical rather than at 2 VBE. This is finding 10 of the design review.

| corner | Q0 | Iq | X | VCE of Q1 | VCE of Q2 | k | least load for 6 dBm | greatest load for 1.5 V |
|---|---|---|---|---|---|---|---|---|
| typical | 8.194 mA | 18.460 mA | 1.803 V | 0.978 V | 0.721 V | 1.014 | 57.6 ohm | 66.1 ohm |
| slow_hot | 6.908 mA | 15.592 mA | 1.734 V | 0.966 V | 0.602 V | 1.050 | 75.7 ohm | 81.7 ohm |
| fast_cold | 9.561 mA | 21.522 mA | 1.905 V | 1.038 V | 0.766 V | 0.983 | 45.1 ohm | 53.3 ohm |
| slow_cold_low | 6.234 mA | 14.046 mA | 1.893 V | 1.209 V | 0.401 V | 1.007 | 101.1 ohm | 90.2 ohm |
| fast_hot_high | 10.573 mA | 23.808 mA | 1.710 V | 0.739 V | 1.063 V | 1.016 | 34.5 ohm | 49.6 ohm |
| fast_hot_low | 8.940 mA | 20.132 mA | 1.649 V | 0.828 V | 0.805 V | 1.040 | 46.1 ohm | 65.4 ohm |
| passives_slow_hbt_fast | 7.656 mA | 17.238 mA | 1.764 V | 0.920 V | 0.806 V | 1.011 | 66.4 ohm | 71.7 ohm |
| passives_fast_hbt_slow | 8.793 mA | 19.831 mA | 1.852 V | 1.049 V | 0.615 V | 1.018 | 49.7 ohm | 60.5 ohm |

Iq stays at or under 23.81 mA at every corner, and Q1 and Q2 stay inside their VCE windows. The Q0 current spreads by 1.70 between slow_cold_low and fast_hot_high.

## The load window is empty

P1dB with margin at slow_cold_low needs at least 101.1 ohm per collector, while the peak VCE at fast_hot_high allows at most 49.6 ohm. Each corner alone has a window, but no load serves the lowest-current crossing and the highest-current crossing together. In the current-limited regime the least load for P1dB goes as 1/(k IC0)^2 and the greatest load for the peak VCE as (1.5 V - vcc + Ve)/(k IC0). The spread of 1.70 in Q0's current between the two crossings therefore costs a factor of about 2.9 on the first bound alone.

### Attempts

The sizing was run at commit c8e993e on the released dict and on three dict files that differ from it only in the drop, with `tclsh scripts/sizing.tcl FOLDER tests/cases/sizing_drop_0p13.dict` and its like.

| drop | least load for 6 dBm at slow_cold_low | greatest load for 1.5 V at fast_hot_high | outcome |
|---|---|---|---|
| 0.13 V, the plan's | 82.0 ohm | 32.6 ohm | window empty |
| 0.25 V, released | 101.1 ohm | 49.6 ohm | window empty |
| 0.32 V | 106.4 ohm | 58.9 ohm | window empty |
| 0.45 V | | | refused first, Q2's VCE is 0.193 V at slow_cold_low |

A larger drop raises the bound that the peak VCE sets, because Ve rises with it, but it lifts node X and takes Q2's collector-emitter headroom at the cold, low-supply crossing. With the two diode units of the plan, Q2 leaves its window between 0.32 and 0.35 V. The drop alone therefore cannot open the window.

### Transient check

A second simulation checks the estimate at the two crossings that bound the window. `tclsh scripts/load_check.tcl FOLDER CORNER LOAD AMPLITUDE...` sizes the released block, then runs held-drive transients of one half at 0.9 GHz with its unit bypasses, C1 and DC block. The testbench's ideal choke and a resistive load sit on the collector, and a 10 ohm source drives the base feed. Each run settles for five time constants of R1 and C1, 145.5 ns, and the Fourier table of the last cycle gives the fundamental. The script interpolates P1dB and the peak VCE at 1 dB of compression between drive levels. These runs were made at commit 9637bc6 with two runs at a time per load.

| crossing | load per collector | P1dB, estimate | P1dB, transient | peak VCE, estimate | peak VCE, transient |
|---|---|---|---|---|---|
| slow_cold_low | 100 ohm | 5.95 dBm | 6.48 dBm | 1.561 V | 1.476 V |
| slow_cold_low | 70 ohm | 4.40 dBm | 5.43 dBm | 1.373 V | 1.323 V |
| fast_hot_high | 50 ohm | 7.61 dBm | 9.10 dBm | 1.504 V | 1.472 V |
| fast_hot_high | 70 ohm | 9.07 dBm | 9.32 dBm | 1.719 V | 1.609 V |

The estimates are the formula of the window, meltap::sizing::large_signal, applied to the corners of `make sizing` at commit c8e993e. The estimate is conservative on both sides, by 0.3 to 1.5 dB on P1dB and by 0.03 to 0.11 V on the peak VCE. Interpolated linearly between the two loads, the transients put 6 dBm at slow_cold_low near 86 ohm and 1.5 V at fast_hot_high near 54 ohm, so the window at the sizing's margins is empty in simulation too. At 70 ohm the transients give 5.43 dBm at slow_cold_low and 1.609 V at fast_hot_high. At the specification's own limits, 5 dBm and 1.6 V, there is no margin left, and the peak VCE row would fail by 9 mV at that load.

### What it means for the specification

The rows p1db at slow_cold_low and fast_hot_low and vce_peak at fast_hot_high come from the locked crossings specification, and the 1.5 V target and the 1 dB margin from the plan. None of them may be eased here. The review's window of 41 to 55 ohm is not reproduced. A class-A bound of 5.7 dBm at 7.7 mA and 63 ohm, as in finding 4 of the design review, is the power (7.7 mA)^2 x 63 ohm of both halves together, and the same rule at slow_cold_low puts the lower bound near 80 to 100 ohm, not 41 ohm.

Opening the window takes a bias current that spreads less between the crossings, or a topology that gives Q2 more headroom so that a larger drop can be used. Both change the plan, so this landing leaves the released dict refused, keeps release:sizing in signoff/pending with the reason, and lists the test that sizes the released load window in tests/misses.txt.

## Tests

tests/test_sizing.tcl runs with `make test`. It holds every refusal with a case on each side of its limit, a missing key, a garbled value and a garbled dict file. It compares equations (2) and (3), Q, a 50 to 100 ohm match, the bypass and the class-A compression factor with hand values written in the test. It picks the worst of two crossings in both orders on each side of the window, and the worst of two corners for Q1's collector resistor. It makes ngspice fail, print nothing, print a word and go missing. It sizes the released dict once and holds Q0 to its target, Iq to 23.5 to 24 mA at fast_hot_high, node X to a hand value within 15 mV and R1 to equation (3) with the simulated X within 3 %. With the window opened by hand at the crossings, it runs the input analysis, the match and the generated files.

## Not run

- The enable switch and its pull-up current are not in the operating points.
- No mismatch was run. The unit counts and the drop meet the mismatch target only by the scaling of the architecture document's table.
- The input match does not absorb the reactance of the input, and the feedback values are first values, so the match is for the testbench's first runs only.
- The transient check ran at 0.9 GHz only, on one half with a resistive load for every harmonic, and without the feedback.
