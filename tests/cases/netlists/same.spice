* A cell whose unit is first.spice's, written in other case and spacing
.subckt same_top a b vss
XU1 a b vss UNIT
.ends

.SUBCKT Unit a b vss
XR1   a b vss  rppd w=1.0u l=5.0u m=1 b=0
.ENDS
