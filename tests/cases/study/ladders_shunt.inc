* Stand-in ladders of near shorts with a shunt resistor on the device's side, so that K and mu
* through them differ from those at the block's ports
.subckt match_input port device
R1 port device 1u
R2 device 0 200
.ends
.subckt match_output port device
R1 port device 1u
R2 device 0 100
.ends
