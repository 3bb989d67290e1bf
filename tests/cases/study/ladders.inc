* Stand-in ladders for the S-parameter bench's own arithmetic, each a near short
.subckt match_input port device
R1 port device 1u
.ends
.subckt match_output port device
R1 port device 1u
.ends
