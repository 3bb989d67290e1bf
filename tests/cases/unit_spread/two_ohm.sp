* Four units, the last with 2 ohm more in its emitter return (the test adds the kit's model lines)
.include tree_array_u4_unit.spice
.subckt tree_array_u4 c b e vss
XU1 c b e vss vss tree_array_u4_unit
XU2 c b e vss vss tree_array_u4_unit
XU3 c b e vss vss tree_array_u4_unit
XU4 c b longer vss vss tree_array_u4_unit
Rlonger longer e 2
.ends
.options savecurrents
Vcc vcc 0 1.2
Vbase base 0 1.05
Xarray1 vcc base 0 0 tree_array_u4
.control
set num_threads=1
op
set filetype=ascii
write tree_array_dc.raw
.endc
.end
