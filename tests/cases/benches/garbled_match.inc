* Match include without the output ladder, a deliberately broken test input
.subckt match_input port device
Rthrough port device 1m
.ends
