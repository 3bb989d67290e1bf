* Schematic of the Metal3 strap with a third port that its layout lacks, a deliberately broken test input
.subckt shielded_strap_m3_l400 strap vss tap
.ends
