* Stand-in driver of resistors for the operating-point and mismatch benches: 12 mA from vcc,
* 6 mA into outp, 4 mA into outn, 1 mA from vbias and 1 mA from en at 1.2, 3.3 and 1.2 V
.subckt driver inp inn outp outn vcc vbias en vss
Rvcc vcc vss 100
Ra outp vss 200
Rb outn vss 300
Rbias vbias vss 3300
Ren en vss 1200
.ends
