* Two cells that share a unit
.subckt first_top a b vss
XU1 a b vss unit
XU2 a b vss unit
.ends

.subckt unit a b vss
XR1 a b vss rppd w=1.0u l=5.0u m=1 b=0
.ends
