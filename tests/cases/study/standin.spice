* Stand-in driver of ideal elements for the benches' own arithmetic: each half is an input
* resistor and capacitor, a transconductance, an output resistor and an RC feedback
.subckt driver inp inn outp outn vcc vbias en vss
Rin_a inp vss 120
Cin_a inp vss 0.8p
Rf_a inp fb_a 400
Cf_a fb_a outp 2p
Gm_a outp vss inp vss 0.05
Ro_a outp vcc 300
Rin_b inn vss 120
Cin_b inn vss 0.8p
Rf_b inn fb_b 400
Cf_b fb_b outn 2p
Gm_b outn vss inn vss 0.05
Ro_b outn vcc 300
Rbias vbias vss 3300
Ren en vss 1200
.ends
