* A cell whose unit differs from first.spice's by 10 nm of length
.subckt second_top a b vss
XU1 a b vss unit
.ends

.subckt unit a b vss
XR1 a b vss rppd w=1.0u l=5.01u m=1 b=0
.ends
