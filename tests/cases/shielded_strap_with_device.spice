* Schematic of the Metal3 strap with a resistor that its layout lacks, a deliberately broken test input
.subckt shielded_strap_m3_l400 strap vss
RR1 strap vss rppd w=1e-6 l=10e-6
.ends
