* Stand-in driver for the output-power bench: two behavioural halves and the inner nodes the bench reads
* The halves come from limiter.sp or linear.sp. Each unit's emitter node ei sits at vss, less the
* drop that the test gives one Q0 unit of either half, Q2 of half A or the diode of half A.

* Hold an emitter node below vss by a drop
.subckt emitter vss params: drop=0
Vdrop vss ei {drop}
.ends

.subckt driver inp inn outp outn vcc vbias en vss

* Draw each collector current from its output pin, half A with the second-order term
Xhalf_a inp outp vss half second={second}
Xhalf_b inn outn vss half second=0

* Hold the inner collectors and the bias node at fixed levels
Vc1_a c1_a vss 1.0
Vc1_b c1_b vss 1.0
Vq2c_a q2c_a vss 1.1
Vq2c_b q2c_b vss 1.1
Vbias_node bias vss 0.9

* Place the Q0 units
Xq0a32[0] vss emitter drop=0
Xq0a32[1] vss emitter drop=0
Xq0a32[2] vss emitter drop=0
Xq0a32[3] vss emitter drop=0
Xq0a32[4] vss emitter drop=0
Xq0a32[5] vss emitter drop=0
Xq0a32[6] vss emitter drop=0
Xq0a32[7] vss emitter drop=0
Xq0a32[8] vss emitter drop=0
Xq0a32[9] vss emitter drop=0
Xq0a32[10] vss emitter drop=0
Xq0a32[11] vss emitter drop=0
Xq0a32[12] vss emitter drop=0
Xq0a32[13] vss emitter drop=0
Xq0a32[14] vss emitter drop=0
Xq0a32[15] vss emitter drop=0
Xq0a32[16] vss emitter drop=0
Xq0a32[17] vss emitter drop=0
Xq0a32[18] vss emitter drop=0
Xq0a32[19] vss emitter drop={drop_q0a}
Xq0a32[20] vss emitter drop=0
Xq0a32[21] vss emitter drop=0
Xq0a32[22] vss emitter drop=0
Xq0a32[23] vss emitter drop=0
Xq0a32[24] vss emitter drop=0
Xq0a32[25] vss emitter drop=0
Xq0a32[26] vss emitter drop=0
Xq0a32[27] vss emitter drop=0
Xq0a32[28] vss emitter drop=0
Xq0a32[29] vss emitter drop=0
Xq0a32[30] vss emitter drop=0
Xq0a32[31] vss emitter drop=0
Xq0b32[0] vss emitter drop=0
Xq0b32[1] vss emitter drop=0
Xq0b32[2] vss emitter drop=0
Xq0b32[3] vss emitter drop=0
Xq0b32[4] vss emitter drop=0
Xq0b32[5] vss emitter drop=0
Xq0b32[6] vss emitter drop=0
Xq0b32[7] vss emitter drop={drop_q0b}
Xq0b32[8] vss emitter drop=0
Xq0b32[9] vss emitter drop=0
Xq0b32[10] vss emitter drop=0
Xq0b32[11] vss emitter drop=0
Xq0b32[12] vss emitter drop=0
Xq0b32[13] vss emitter drop=0
Xq0b32[14] vss emitter drop=0
Xq0b32[15] vss emitter drop=0
Xq0b32[16] vss emitter drop=0
Xq0b32[17] vss emitter drop=0
Xq0b32[18] vss emitter drop=0
Xq0b32[19] vss emitter drop=0
Xq0b32[20] vss emitter drop=0
Xq0b32[21] vss emitter drop=0
Xq0b32[22] vss emitter drop=0
Xq0b32[23] vss emitter drop=0
Xq0b32[24] vss emitter drop=0
Xq0b32[25] vss emitter drop=0
Xq0b32[26] vss emitter drop=0
Xq0b32[27] vss emitter drop=0
Xq0b32[28] vss emitter drop=0
Xq0b32[29] vss emitter drop=0
Xq0b32[30] vss emitter drop=0
Xq0b32[31] vss emitter drop=0

* Place the Q1 units
Xq1a4[0] vss emitter drop=0
Xq1a4[1] vss emitter drop=0
Xq1a4[2] vss emitter drop=0
Xq1a4[3] vss emitter drop=0
Xq1b4[0] vss emitter drop=0
Xq1b4[1] vss emitter drop=0
Xq1b4[2] vss emitter drop=0
Xq1b4[3] vss emitter drop=0

* Place Q2 and the diode unit of each half
Xq2a vss emitter drop={drop_q2}
Xq2b vss emitter drop=0
Xda vss emitter drop={drop_diode}
Xdb vss emitter drop=0
.ends
