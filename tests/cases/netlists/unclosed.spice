* A unit whose .ends is lost
.subckt unit a b vss
XR1 a b vss rppd w=1.0u l=5.0u m=1 b=0
