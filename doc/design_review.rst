=============
Design review
=============

This document lists the twelve findings of the design review of the driver stage
plan, each with its failing case, its severity, its fix and the test or run
that covers it. You find the plan itself, with every fix in place, in the
architecture document.

Findings of the review
======================

The unit HBT, guard ring, resistor pair, tree-fed array, common-centroid
mirror, shielded strap and enable switch tiles are built. They are Tcl generators for Magic
whose swept sets are judged by ``signoff run signoff/tiles.toml``, and the
kit's KLayout LVS runs over the same sets but the straps from ``make test``.
The sizing script is written on the load line. It picks the load from
held-drive transients and writes the released dict, with the plan's margin
on P1dB unmet, which is case 2 of the second table. It sizes the match over
the band and checks both halves through it, where P1dB holds the
specification's limit at every bounding corner and frequency, which the first
ladder of finding 15 of the load-line review did not. The ring, matching,
tree balance and metal-alone parts of the Tcl layout check and the faults
``ring_removed`` and ``strap_spacing_halved`` are built. The driver's
schematic and its operating-point, S-parameter and mismatch testbenches are
built, with the small-signal study of its candidates and the stability network
that the stability study chooses. The large-signal and start-up testbenches
are built and run on the driver's schematic in CI. The driver's layout and
the other faults are not built yet. The last column
therefore names the test or run and the rows of the pending list that hold
the finding open.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Q1 sits above the 1.6 V limit of the ``vce_peak`` row with no RF at
       all. Its VCE is VBE1 + VBE2 + IB1 R2, which is 1.557 V at typical,
       1.653 V at fast_cold and 1.688 V at the slow, cold, low supply
       crossing, for one half of 32 + 4 units with 0.3 V of ballast.
     - Critical
     - An rppd of about 0.5 kOhm between node X and the collector of Q1
       brings its VCE to 0.6 to 1.2 V over the corners. The ``vce_peak`` row
       is taken over every npn13G2 in the extracted netlist.
     - The sizing sizes the resistor so that the middle of Q1's VCE range
       over the eight corners sits at 0.95 V, and refuses a Q1 outside 0.5 to
       1.4 V at any corner. For the released dict it chose 564.4 ohm, and Q1
       sits at 1.194 V at the slow, cold, low supply crossing. The pcomp
       bench takes ``vce_peak_v`` over every npn13G2 and gives 1.457 V at
       its greatest on the schematic, at fast_cold and 0.9 GHz.
       ``driver:spec:vce_peak`` holds it open until the driver is extracted.
   * - 2
     - Iq passes 25 mA at a crossing while every locked corner passes. At
       fast, 85 C and high supplies it reaches 26.1 to 26.3 mA, with 11.6 mA
       in Q0 and 1.47 mA from vbias per half. The spread from the slow,
       cold, low crossing is 1.7, not 1.5.
     - Major
     - Q0 is sized to give 24 mA at that crossing, which is about 8.4 mA per
       half at typical. The locked crossings specification holds iq, gain,
       K and mu at six crossings on every landing.
     - ``signoff run signoff/crossings.toml`` in CI, which runs the op and
       sparam benches on the driver's schematic. There Iq is 24.30 mA at
       fast_hot_high with the enable switch in place, and K and mu miss.
       ``crossings:spec:iq``, ``crossings:spec:gain``,
       ``crossings:spec:stability_k`` and ``crossings:spec:stability_mu``
       hold it open until the driver is laid out, and the two stability
       rows stand open on the schematic too.
   * - 3
     - The ballast bypass cannot bypass in band and does not fit in a unit.
       A 10 x 12 um unit holds about 0.18 pF of MIM, which leaves an emitter
       impedance of 17 - j17 ohm per half at 0.8 GHz, so Gm falls from 346
       to 38 mS (19 dB). A loss of 1 dB would need about 135 pF per half,
       more than the area row allows.
     - Major
     - The bypass is sized for an emitter impedance of 5 ohm per half at
       0.8 GHz, about 40 pF per half to ground, or built as a differential
       bypass between paired units of the two halves with a quarter of that
       MIM. Either counts in the area budget.
     - The small-signal study of the sizing document, and the sparam bench
       at every corner and crossing. With either bypass form the study
       finds the gain row met on the schematic and K and mu under 1 for
       every candidate, since the bypassed ballasts give each half's base a
       negative input resistance below about 2 GHz.
       ``driver:spec:stability_k/schematic``,
       ``driver:spec:stability_mu/schematic``, ``driver:spec:gain`` and
       ``release:cell:driver`` hold it open. The unit HBT tile takes the
       bypass as a parameter, and its swept set reaches 1.25 pF a unit,
       which is 40 pF per half over 32 units.
   * - 4
     - P1dB at slow_hot has no margin with 0.3 V of ballast. With 7.7 mA
       per half and VCE0 = 0.85 V, the class-A bound is 5.7 dBm at 63 ohm
       and 4.6 dBm with a 0.35 V knee, before the feedback takes its share.
       The limit is 5 dBm.
     - Major
     - The sizing chooses the unit count and the ballast drop together,
       64 + 8 or 128 + 16 units at 0.10 to 0.15 V. The P1dB budget is taken
       at the lowest-current crossing and counts the emitter swing and the
       feedback current.
     - The row ``p1db`` from the pcomp bench at every corner and at the
       slow, cold, low crossing. On the schematic P1dB, read 1 dB under the
       AC gain, is 5.11 dBm at its least over the locked corners, at
       slow_hot and 1.9 GHz, and 5.10 dBm at slow_cold_low and 1.9 GHz,
       where R1's rsil share mends a miss (finding 40). ``driver:spec:p1db``,
       ``crossings:spec:p1db`` and ``release:crossings`` hold it open. Case 1
       of the second table takes up that crossing.
   * - 5
     - The peak VCE of Q0 at P1dB has no margin at fast_cold. With chokes it
       is near 2 vcc - 2 Ve - Vknee = 1.60 V at a vcc of 1.26 V, plus about
       0.1 V of second harmonic. The load window is 41 to 55 ohm per
       collector, while the load-pull optimum is near 58 ohm.
     - Major
     - The sizing script picks the load inside the window, with a peak VCE
       target of 1.5 V at fast_cold, and refuses when the window is empty.
     - The sizing finds the window from held-drive transients at the
       bounding corners and refuses an empty one, with tests just inside and
       just past. For the released dict the peak VCE at fast_cold is 1.415 V
       at the chosen 84.5 ohm. pcomp on the released schematic gives 1.457 V
       at fast_cold and 0.9 GHz, under the plan's 1.5 V.
       ``driver:spec:vce_peak`` holds it open until the driver is extracted.
   * - 6
     - Mismatch is judged only at typical, because a row with samples runs
       only there. The slow_hot corner is about 1.24 times worse (85 C and a
       0.281 V drop), so a design at 2.45 to 3 % at typical fails there
       unseen.
     - Major
     - The locked row ``mismatch_corners`` runs at slow_hot and fast_cold
       with the kit's wcs and bcs mismatch sections.
     - The row ``mismatch_corners`` in the driver sign-off, which runs the
       mc bench on the driver's schematic. There 3 sigma spans -1.53 to
       1.21 % at slow_hot and -1.14 to 0.88 % at fast_cold, against -1.33 to
       1.04 % at typical. ``driver:spec:mismatch_corners`` holds it open
       until the driver is laid out.
   * - 7
     - The tree via fault moves the gain by only about 2.5 dB. A via opened
       in a branch inside one half leaves 16 of its 32 units, and the
       differential gain scales as (1 + k)/2 with k = 0.5.
     - Major
     - The via is opened in the trunk of one half's tree. That cuts the
       whole half, and the gain falls by about 6 dB.
     - Fault entries that must fail lvs and the spec row gain. The tree
       array is built, but the fault needs the driver's testbenches.
       ``release:fault:tree_via`` holds it open.
   * - 8
     - A ring check of closure alone cannot catch a removed ring. With one
       ring deleted, every remaining ring is still closed, so the check
       passes and the fault is never caught.
     - Major
     - The Tcl check finds every npn13G2 and every mirror and resistor pair
       device from the geometry, and requires each inside a closed p+ loop
       on vss. It fails when it finds no ring or no device, or cannot read
       the layout.
     - The fault ``ring_removed`` in ``signoff/tiles.toml``, which the Tcl
       check fails with "no ring", and the check's own tests in
       ``tests/test_layout_check.tcl``. ``release:check:layout`` holds the
       check's two listed misses open.
   * - 9
     - CI overruns 60 minutes on 2 cores. A ramped pcomp makes about 184
       CPU-minutes, 92 minutes on 2 cores, and one 2.4 GHz ramp comes near
       the 30-minute limit of signoff for a run.
     - Major
     - The pcomp bench holds its drive levels, each bench sets its minutes, faults
       rebuild only what they touch, and each tile sweeps three or four
       points. The review estimated 95 CPU-minutes, 48 minutes on 2 cores.
     - The measured CI time, reported on every landing. The unit HBT tile
       keeps to four swept points. pcomp on the schematic costs about 17
       CPU-seconds a pair, but on the extracted driver the figure that
       matters is about 38 times that (finding 36), so
       ``release:bench:pcomp`` and the four ``release:fault`` rows hold it
       open.
   * - 10
     - Equation (3) alone sets Q0 about 13 % low. VBE2 sits 90 mV below
       VBE1 and the ballast adds 0.29 V, so X is 1.855 V, not 1.646 V.
       R1 = 1.47 kOhm then gives 7.9 mA instead of 9.0 mA. The equation is
       that of A 0.8 to 2.4 GHz broadband power amplifier in 0.13 um SiGe
       HBT technology, section 3.2.
     - Minor
     - The sizing script takes X from an operating point of the whole half
       and adjusts R1 until the current of Q0 is within 2 % of its target.
     - A sizing test holds node X to a hand value within 15 mV and R1 to
       equation (3) with the simulated X within 3 %. For the released dict
       equation (3) alone gave 1629.3 ohm and the operating points 1221.0
       ohm. ``release:sizing`` stays open for case 2 of the second table.
   * - 11
     - The sizing accepts garbled inputs. A ratio of 3 with 32 units gives
       10 units and a 7 % error. A vbias of 4.1 V passes, with Q2 at 1.66 V
       and 4.1 V on the PMOS gate. An emitter count of 12 lies outside the
       model.
     - Minor
     - The script refuses a ratio that does not divide the unit count, a
       vbias above 3.8 V and an emitter count outside 1 to 10.
     - A case on each side of each limit in the sizing's tests, with garbled
       dict files in tests/cases. ``release:sizing`` stays open for case 2 of
       the second table.
   * - 12
     - The PAE stretch row of 15 % is out of reach as budgeted. At typical
       the stage draws 29.5 mW of DC, 27 % of it in the 3.3 V bias branch,
       which gives at most 9.9 % at a P1dB of 5 dBm.
     - Minor
     - No change to the circuit yet. The plan carries a power budget and
       the option of a ratio of 16, and the row is printed as expected
       unmet.
     - The pcomp bench prints ``pae_pct`` at every corner. On the schematic
       it is 14.00 % at its least, at slow_hot and 2.4 GHz, and 17.70 % at
       fast_cold and 0.9 GHz. The stretch row misses at the three slow_hot
       pairs.

Cases from the second review
============================

.. list-table::
   :header-rows: 1
   :widths: 3 37 10 30 20

   * - No.
     - Case
     - State
     - Rule
     - Open items
   * - 1
     - A release can pass sign-off with P1dB missed at the crossing that
       limits it. The plan names slow, cold, low supply as the lowest
       current point for P1dB, about 6.4 mA per half. No locked ``p1db`` row
       runs there, and ``make crossings`` runs it once, outside CI. A later
       change to R1, the feedback or the layout could then drop P1dB there
       below 5 dBm while the three locked corners and the cheap crossings
       still pass. A miss there could not be recorded either, because
       signoff/pending may only drop or narrow locked rows or add rows
       whose reason starts with 'tool:', and this crossing has no ``p1db``
       row. The row ``off_current`` is never run at fast and hot, where
       leakage is greatest.
     - Rows written, met on the schematic. The locked crossings
       specification holds ``p1db`` at slow_cold_low and fast_hot_low,
       ``vce_peak`` and ``off_current`` at fast_hot_high, and ``startup`` at
       slow_cold_low. A miss at any of these crossings is a row of its own.
       signoff/crossings.toml runs pcomp and startup there on the
       schematic, and the rows stay pending until those benches run on the
       extracted driver.
     - ``signoff run signoff/crossings.toml`` runs these rows in CI on every
       landing, on the extracted driver, as it runs iq, gain, K and mu. When
       the part is built, ``make crossings``, with the startup bench added,
       still runs on the exact extracted layout of each release. No release
       is cut while any crossing misses its limit or has not been run.
     - ``crossings:spec:p1db``, ``crossings:spec:vce_peak``,
       ``crossings:spec:startup``, ``crossings:spec:off_current``,
       ``release:crossings`` and ``release:bench:pcomp``

   * - 2
     - The load window of finding 5 was empty for the released dict of the
       first plan. With a ballast drop of 0.25 V, P1dB of 6 dBm at
       slow_cold_low needed at least 101.1 ohm per collector, while a peak
       VCE of 1.5 V at fast_hot_high allowed at most 49.6 ohm, because Q0's
       current spreads by 1.70 between the two crossings. This is finding 14
       of the review's second round.
     - Open at the plan's margins. The load line opens the window at the
       specification's limits, 68.2 to 104.7 ohm for the released dict with
       its stability network and R1's rsil share, and the sizing writes the
       dict at 84.5 ohm. P1dB there is 5.19 dBm at slow_hot and 5.67 dBm at
       slow_cold_low, under the plan's 6 dBm.
     - The rows and the plan's margins stay as they are. The levers of the
       load line are left to the large-signal study, with three recorded
       attempts.
     - ``release:sizing``, ``crossings:spec:p1db``,
       ``crossings:spec:vce_peak``, ``driver:spec:p1db`` and
       ``driver:spec:vce_peak``

Findings of the load-line review
================================

The second round of the review, on the plan's load line, gave findings 14 to
20. This document covers the five that the sizing answers. The area of the
bypass (18) and the gain for the stretch row (19) belong to the steps after
it.

.. list-table::
   :header-rows: 1
   :widths: 3 37 10 30 20

   * - No.
     - Failing case
     - State
     - Fix
     - Covered by
   * - 14
     - No load serves P1dB at the low-current corners and the peak VCE at
       the high-current corners. With a 0.25 V drop, P1dB of 6 dBm at
       slow_cold_low needs at least 101 ohm per collector and a peak VCE of
       1.5 V at fast_hot_high allows at most 50 ohm.
     - Open at the plan's margins
     - One diode unit and a feed resistor of 23.2 kOhm feed Q2, and the
       drop is 0.45 V, so the knee holds the peak VCE at the fast corners.
       The sizing picks the load from held-drive transients at slow_hot,
       slow_cold_low and fast_hot_low for P1dB and fast_cold and
       fast_hot_high for the peak VCE, 87.1 ohm, the centre of the window at
       the limits. Every peak VCE holds 1.5 V there, and P1dB misses 6 dBm
       by 0.63 dB at slow_hot and 0.21 dB at slow_cold_low.
     - ``make sizing`` at commit 21ecb9e, the sizing's tests of the
       transient window and the chosen load, and the test "sizes the
       released dict with the plan's margins", listed as a miss.
       ``release:sizing`` holds it open.
   * - 15
     - The match moves the collector load out of the window at the band
       edges. Three equal sections of Q 0.766 present 67 + j43 ohm per
       collector at 0.9 GHz and 144 - j46 ohm at 2.4 GHz, and an ideal balun
       leaves the even harmonics open.
     - Open at the specification's limit
     - The sizing searches six sections, every node's Q at f0 at or under
       0.866, with the last shunt holding the collectors' own 0.631 pF and
       the array's 0.517 pF of wiring. Its load per collector, 80.3 + j23.2,
       70.9 - j27.5 and 68.3 - j54.2 ohm at 0.9, 1.9 and 2.4 GHz, lies in
       the window, and it refuses a ladder whose load does not. The band
       check runs both halves through a centre-tapped balun, whose centre
       tap shorts the even mode, and the ladder. It gives 4.83 dBm of P1dB
       at slow_cold_low and 0.9 GHz, under 5 dBm, and every peak VCE under
       1.6 V.
     - ``make sizing`` on the sources of commit c491a49, the sizing's tests
       of a ladder that leaves the window at 0.9 and at 2.4 GHz, and the
       test "holds P1dB and the peak VCE to the limits through the ladder at
       0.9, 1.9 and 2.4 GHz", listed as a miss. ``release:sizing`` holds it
       open.
   * - 16
     - pcomp alone overruns the CI budget. 18 pairs of corner and frequency
       at 2.7 CPU-minutes a level, three levels each, come to 146
       CPU-minutes against 120 for all of CI on 2 cores.
     - Built, its budget on the extracted driver open
     - The band check runs one transient per corner and frequency that
       settles once for 30 ns and steps the drive through seven levels, 8
       cycles to settle and 4 to read each. At slow_hot and 0.9 GHz it
       agrees with separate transients within 0.1 dB. Its 15 transients of
       both schematic halves took 706 CPU-seconds, about 47 each, where
       seven separate levels took about 110 CPU-seconds in a run made while
       the check was written.
     - ``make sizing`` on the sources of commit c491a49 and the test "holds
       the stepped P1dB within 0.1 dB of separate transients". pcomp steps
       its drive in one transient as the band check does, and its CPU time
       is in finding 36. ``release:bench:pcomp`` holds its budget on the
       extracted driver open.
   * - 17
     - The input RF reaches Q1 through R3 and R2, because Q2's emitter
       carries only about 10 uA and sits near 2.7 kOhm at RF. Q1's collector
       then rises toward X to 1.45 to 1.6 V at P1dB at fast_cold.
     - Fixed in the sizing's half circuit
     - 1 pF of cap_cmim from Q1's base to vss. The load check prints the
       peak VCE of Q0, Q1, Q2 and the diode unit. Q1 peaks at 1.064 V at
       fast_cold and 1.222 V at slow_cold_low at P1dB.
     - ``make sizing`` at commit 21ecb9e, and pcomp's ``vce_peak_v`` over
       every npn13G2 of the driver, which runs on the schematic until the
       driver is extracted. ``driver:spec:vce_peak`` holds it open.
   * - 20
     - ngspice runs two busy threads a run unless the deck's control section
       says ``set num_threads=1``.
     - Fixed
     - Every deck of the sizing, the load check and the tile benches says
       ``set num_threads=1``. Each run of the sizing writes its CPU times,
       and the sizing prints their sum, 503 CPU-seconds for the released
       dict.
     - The sizing's test "writes one thread into every deck's control
       section", over the sizing's, the load check's and the built tile
       benches' decks.

The sizing found one more fault on the way. Q2's emitter carries the base
feed's RF, so Q2's collector current does too, and without a bypass that
current flowed in the feed resistor. In the load check's deck at slow_hot,
87.1 ohm and 50 mV of drive, Q2's VCE fell to 0.055 V. A 1 pF cap_cmim from
Q2's collector to vss holds it at 0.392 V. The sizing's half circuit carries
it, and doc/sizing.md gives the run.

Findings on the built tree-fed array
====================================

The tree-fed array of the first layout passed every check of its tiles and
still could not carry the half's RF. These findings come from its repair.

.. list-table::
   :header-rows: 1
   :widths: 3 37 10 30 20

   * - No.
     - Failing case
     - State
     - Fix
     - Covered by
   * - 1
     - The trees were balanced but sized for DC alone. At commit 2b758c9
       the emitter return held 36.5, 71 and 182 ohm times the units at 4,
       16 and 64 units and the base feed 27.7, 86 and 550 ohm, most of it
       in single-via stacks. Lumped into one schematic half, the 64-unit
       figures cost 2.9 to 5.0 dB of gain over the band.
     - Fixed at 4 and 16 units. At 64 units the RF loss stays out of reach
       (finding 3).
     - The emitter return moves to TopMetal1 and the base feed widens with
       the units that a branch serves, and every stack level is a via
       array. The figures now are 6.37, 7.18 and 9.69 ohm on the emitter
       return and 10.1, 32.6 and 85.9 ohm on the base feed.
     - The rows ``emitter_common_u4``, ``_u16``, ``_u64``,
       ``base_common_u4``, ``_u16``, ``_u64``, ``rf_loss_u4`` and
       ``rf_loss_u16``. The common-resistance tests keep the extraction of
       the first 4-unit array as a case that gives 36.5 and 27.7 ohm.
   * - 2
     - A single-via stack is opened by one missing cut, and a stack drawn
       as many separate vias is not opened by the loss of one. A fault that
       removes one via from an array therefore proves nothing.
     - Fixed
     - Each level of a stack is one via box, which Magic cuts into an
       array, so that removing the box opens the branch. The base feed's
       root rises through one 6 um Via3 box, which the driver's tree_via
       fault takes out to cut one half.
     - The layout check's cases: one Via2 cut of a base stack removed
       passes, the whole box removed fails with no path.
       ``release:fault:tree_via`` holds the fault open.
   * - 3
     - The collector tree loads the half. At 64 units the collector's
       wiring holds 517 fF, 366 fF by hand from the tree's length and the
       stacks. In the array's AC bench, whose 90 ohm load is resistive,
       each 0.1 pF costs about 0.7 dB at 2.4 GHz, and the extracted array
       loses 3.98 dB there at typical and 4.25 dB at fast_cold.
     - Open, out of reach in this bench
     - None in the tile. The edges of a minimum 2 um TopMetal2 tree alone
       hold 167 fF, twice what 0.6 dB allows, and four layouts lost 7.85,
       3.84, 3.98 and 3.98 dB at typical. Drawing the collector off the
       emitter return's centre lines cut its overlap with the return by
       42 % and left the extracted capacitance as it was. The driver's
       match is to absorb the capacitance.
     - The binding row ``rf_loss_u64``, which fails, and
       ``tiles:spec:rf_loss_u64`` in signoff/pending holds it open with its
       figures (finding 30 below).
   * - 4
     - signoff extracts the wires at the kit's nominal values only, so a
       budget met there may not hold at high via resistance. With the hrhc
       variant of Magic's extraction the emitter return holds 8.88, 9.82
       and 12.75 ohm times the units at 4, 16 and 64 units, and the base
       feed 14.7, 41.9 and 108 ohm.
     - Open at 64 units on the emitter return
     - Via arrays of 84 cuts a level at each unit. At 64 units the
       ballast's head contact alone takes 6.67 of the 10 ohm, and that
       head belongs to the unit's 1 um ballast of the released dict.
     - ``make hrhc``, outside CI, and the hand calculation of the array
       tiles' document, "Trees by hand". ``driver:spec:gain`` carries the
       figure.
   * - 5
     - The array and the mirror must run one current density. At typical
       and 1.046 V, a unit of the extracted 64-unit array carries 126.8 uA
       and a replica of the extracted cc_mirror_n8 125.4 uA, 1.1 % apart,
       most of it in the mirror's own wiring.
     - Open
     - None in this repair. The mirror's wiring takes 1.9 % and the
       array's 0.8 %.
     - ``make study``, outside CI. ``driver:spec:iq`` carries the figure.

Two faults of the project's own tools came to light on the way. KLayout
exits 0 and prints nothing when a script calls sys.exit with a message, so
scripts/devices.py and the case scripts of the tests went on as if they had
written their layout. They now print the message and exit 1, and two tests
hold devices.py to it. The layout check left out of its trees a unit that
placed another cell than its array's unit, and passed an array whose
fourth unit was cut off that way. It now fails such a unit with "unit of
another cell".

Measurements of the array built for RF
======================================

The review's third round measured the array built for RF against the plan
and gave findings 29 to 31. The first is the collector capacitance of
finding 3 above, which the match must take up. The other two correct how
the project held the array's figures open.

.. list-table::
   :header-rows: 1
   :widths: 3 37 10 30 20

   * - No.
     - Failing case
     - State
     - Fix
     - Covered by
   * - 29
     - The extracted 64-unit array holds 919 fF at its collector at
       2.4 GHz, 403 fF in the devices and 517 fF in the wiring, against
       about 0.2 pF that the plan took for the match. Into the tile's
       90 ohm test load that costs 3.98 dB at typical and 4.25 dB at
       fast_cold at 2.4 GHz, while the trees' resistance alone costs
       0.49 dB.
     - Open
     - The ladder's first shunt capacitor is to absorb it, with the
       collector capacitance taken from the extracted array. The match over
       the band is not sized yet.
     - ``release:sizing`` in signoff/pending, until the match absorbs the
       capacitance, and the driver's gain and P1dB rows after extraction.
   * - 30
     - The tile's RF-loss row at 64 units was a stretch row, which signoff
       prints but never fails, because the lock let the pending list add no
       row of the tiles.
     - Fixed
     - ``rf_loss_u64`` is binding again, and signoff/pending lists
       ``tiles:spec:rf_loss_u64`` with its figures at typical, slow_hot and
       fast_cold. The reason of ``driver:spec:gain`` no longer carries the
       loss.
     - ``signoff run signoff/tiles.toml``, in which the row fails and stands
       open on that pending row alone.
   * - 31
     - At the kit's hrhc via values the 64-unit array's emitter return is
       12.75 ohm times the units against 10. The unit's 1 um ballast head
       takes 6.67 ohm of it, about 0.1 dB more gain loss at 2.4 GHz.
     - Open
     - Recorded with its figure in the reason of ``driver:spec:gain``. The
       driver's extraction is to run once with Magic's hrhc variant.
     - ``make hrhc``, outside CI, and ``driver:spec:gain`` in
       signoff/pending.

The stability network
=====================

The small-signal study found no stable candidate, and a probe of the
released schematic with ideal parts found the network of the architecture
document's section "Stability". The review's fourth round gave findings 32 to
38. The stability study of the sizing document, "The stability network",
answers them on the driver's schematic.

.. list-table::
   :header-rows: 1
   :widths: 3 37 10 30 20

   * - No.
     - Failing case
     - State
     - Fix
     - Covered by
   * - 32
     - The bypassed ballasts give each half's base a negative resistance
       below about 2 GHz. The first release's schematic had K of 0.056 to
       0.126 and mu of -0.19 to -0.006 at the three corners, and no feedback,
       stopper or larger bypass alone reached K of 1.
     - Fixed on the schematic, open after extraction
     - The schematic draws a 30 ohm rppd from each input pin to vss and
       10 ohm with 3 pF from each base feed to vss, with the bypass at 1.5
       times the first rule and 32 + 4 units. K is 1.043 and mu 1.010 at
       their least, both at fast_cold, and at least 1.237 and 1.037 at the
       crossings. The plan's targets of 1.1 and 1.05 are unmet. Candidates
       with a bypass of 3 or 4 times the first rule meet them, but the
       sizing's load window at the specification's limits closes for them.
     - ``make driver-study``, outside CI, and ``signoff run
       signoff/driver.toml`` and ``signoff/crossings.toml``, where
       ``stability_k`` and ``stability_mu`` pass on the schematic and stay
       pending only for the extracted driver.
   * - 33
     - Through the lossless match, |S22| is one above about 6 GHz, so mu,
       then one over |S22|, reads 1.0000 whatever the block does.
     - Fixed
     - The sparam bench reads K and mu at the block's own ports, on a second
       instance of the driver between ports 3 and 4 through the ideal baluns
       alone, and the gain through the match on ports 1 and 2.
     - The tests "holds K through the ladders to K at the block's ports at
       1.9 GHz" and "holds mu through the ladders at 8 GHz to one over the
       magnitude of S22", and the stand-in with shunts in its ladders.
   * - 34
     - The collector network spends output power that P1dB cannot spare.
     - Measured, and the collector network left out
     - The stability study runs the band check on the best candidate of each
       bypass factor and damping form. Every collector-damped candidate it
       checked misses 5 dBm at slow_hot and 2.4 GHz, or is refused by the
       sizing, and the released network damps the base feeds alone.
     - ``make driver-study``, ``release:sizing``, and pcomp at every P1dB
       corner, on the schematic until the driver is extracted.
   * - 35
     - 30 ohm with 0.5 pF at each collector lifts the collector node's Q
       at f0 over 0.866, so no ladder can meet the constant-Q method.
     - Fixed
     - The sizing refuses a collector node whose capacitance, the devices',
       any collector damping's and the wiring's, gives a Q over 0.866 at the
       load, before any ladder search.
     - The tests "refuses a collector node at 1.001 of the constant-Q
       limit", the case just inside it, and "the match refuses 64 units a
       half with 30 ohm and 0.5 pF of collector damping".
   * - 36
     - pcomp's budget of 60 CPU-minutes does not close on the plan's
       figures.
     - Open, measured on the schematic and estimated for the extracted
       driver
     - pcomp runs only the levels that its rows need: the level at -10 dBm,
       a search from a first guess of 5.5 dBm and the HD2 level at the 0.9
       GHz pairs alone, with the small-signal gain from one AC analysis. On
       the schematic pcomp at typical took 17.0 CPU-seconds at 0.9 GHz over
       6 levels, 21.0 at 1.9 GHz and 25.5 at 2.4 GHz over 5 each, with
       signoff sim counted, and the 18 locked pairs come to about 380
       CPU-seconds. One transient of the extracted tree_array_u64 took 38
       times the CPU of its schematic, so the 18 pairs on the extracted
       driver would take about 240 CPU-minutes against the 60 allowed, and a
       level 1.8 to 3.2 CPU-minutes against the 1 that the plan asks. An extraction with
       thresholds is still to be measured.
     - ``release:bench:pcomp`` in signoff/pending, until the first stepped
       pair on the extracted driver measures it.
   * - 37
     - The gain-change stretch row binds at fast_cold, where the gain is
       highest.
     - Open, a stretch row
     - The stability study prints the row's estimate at fast_cold for each
       candidate it band-checks. For the released network the output at
       -10 dBm of input lies 0.26 dB under P1dB at 1.9 GHz, against the
       1.5 dB that the row needs, and only the first rule's bypass, with
       less gain, gives 1.65 dB. pcomp reads the gain change at -10 dBm
       against the AC gain. On the released schematic it is 0.631 dB at
       fast_cold and 1.9 GHz, 0.558 dB at typical and 1.9 GHz, 0.528 dB at
       slow_hot and 1.9 GHz and 0.518 dB at fast_cold and 2.4 GHz, past the
       row's 0.5 dB, and at most 0.465 dB elsewhere at the locked corners.
     - ``am_am_db`` of pcomp, printed at every locked pair.
   * - 38
     - The negative-resistance formula lacked 1/(2 pi).
     - Fixed
     - The sizing document gives the formula as minus fT over 2 pi f squared
       C, as the trend and the order, not the value.
     - None; the study reads K and mu from the sparam bench.

The large-signal study
======================

The large-signal and start-up benches ran on the released schematic and on
the candidates of the large-signal study in the sizing document. Findings 39
and 40 are measurements made there, not findings of the review.

.. list-table::
   :header-rows: 1
   :widths: 3 37 10 30 20

   * - No.
     - Failing case
     - State
     - Fix
     - Covered by
   * - 39
     - With en low the base feed floats. After en falls, nothing pulls the
       base feed or node Y down, and the charge on the DC blocks and the
       bases drains through Q0's base, so the supply current decays slowly.
       2 us after en falls it is still 0.46 mA at slow_hot, 0.83 mA at
       typical and 1.40 mA at fast_cold. With en low from the start, the
       operating point of the same circuit failed to converge at slow_hot on
       one candidate, with ngspice's singular matrix at node Y.
     - Open
     - The startup bench gives every node 1 Tohm to ground, which adds about
       a picoampere a node and lets the operating point converge. The
       ``off_current`` row reads the current with en low before en rises,
       0.163 uA at its greatest, and the bench prints the tail 2 us after
       en falls as ``i_tail_ua``. A pull-down on the base feed, switched by
       the enable switch's gate node, which sits at vbias while en is low,
       would end the tail. It needs a port of the enable switch tile and a
       change of the driver's drawing.
     - ``i_tail_ua`` of startup at every corner, and
       ``driver:spec:off_current`` in signoff/pending.
   * - 40
     - pcomp's reference level at -20 dBm was already compressed, and P1dB
       at slow_cold_low read 5.01 for 4.74 dBm.
     - Fixed
     - pcomp reads the AC gain. An rsil share of R1 raises the cold
       corners' bias.
     - The gradual stand-in's tests and pcomp.

The netlists
============

.. list-table::
   :header-rows: 1
   :widths: 3 37 10 30 20

   * - No.
     - Failing case
     - State
     - Fix
     - Covered by
   * - 41
     - The arrays' and mirrors' netlists defined unit_hbt with the first
       sizing's unit, the driver's with the released one, and ngspice keeps
       a name's first definition.
     - Fixed
     - Each unit's subckt is named after its point, driver_unit in the driver.
     - The netlist tests.

What was run for this document
==============================

The twelve findings, their numbers and their fixes were taken by reading the
review of the plan and the architecture document, and the open items by
reading the locked pending list. Their failing cases give the review's
figures. The sizing figures in the last column of findings 10 and 11 and in
findings 14, 17 and 20 come from ``make sizing JOBS=6`` at commit 21ecb9e,
and those of findings 1 and 5 and of the released dict in case 2 from ``make
sizing JOBS=7`` on the sources of commit 780907a. The figures of the first plan in case 2 come from ``make
sizing`` at commit c8e993e. The sizing document gives each run.

The findings on the built tree-fed array come from ``signoff run
signoff/tiles.toml``, ``make hrhc`` and ``make study`` on commit 75eb835. The
figures of commit 2b758c9 in finding 1 are those of the repair's issue, which
the common-resistance tests reproduce at 4 units, and the three layouts of
finding 3 were extracted and measured while the repair was drawn.

Findings 29 to 31 and their numbers were taken by reading the third round of
the review. Their figures at typical, slow_hot and fast_cold come from
``signoff run signoff/tiles.toml`` on commit bfc5c02, which a run on the
sources of commit db64ea3, where the row is binding, gave again to the last
digit, and from ``make study`` on commit bfc5c02.

Findings 32 to 38 were taken by reading the fourth round of the review. The
figures of the released network come from ``signoff run
signoff/driver.toml`` and ``signoff run signoff/crossings.toml`` on the
schematic of commit 69ebada, and those of the other candidates from ``make
driver-study JOBS=7`` on the sources of commit b273d0d.

The figures of the large-signal and start-up benches in findings 9, 12
and 39 and in case 1 come from ``signoff run signoff/driver.toml`` and
``signoff run signoff/crossings.toml`` on the schematic of commit b68bae5,
and from the large-signal study of the sizing document on the sources of
that commit, with pcomp's reference level at -20 dBm. Those of findings 1,
4, 5, 37 and 40 come from the same runs on the schematic of commit 780907a, with
pcomp reading the AC gain, and the figure before the rsil share in finding 40
from ``signoff sim signoff/crossings.toml pcomp --schematic`` on commit
863bfc0. The CPU times of finding 36 come from single pcomp runs at typical
on commit 780907a and one transient of the extracted tree_array_u64, each
timed alone on one core, as the sizing document's section "CPU time" of the
large-signal study sets out.
