* Four units, the last with 2 ohm more in its emitter return (the test adds the kit's model lines)
.include unit_hbt.spice
.subckt tree_array_u4 c b e vss
XU1 c b e vss vss unit_hbt
XU2 c b e vss vss unit_hbt
XU3 c b e vss vss unit_hbt
XU4 c b longer vss vss unit_hbt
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
