* Through ladders for the bench tests: each a near-zero resistor from port to device
.subckt match_input port device
Rthrough port device 1m
.ends

.subckt match_output port device
Rthrough port device 1m
.ends
