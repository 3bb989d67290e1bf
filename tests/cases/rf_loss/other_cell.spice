* An extracted netlist of another cell
.subckt tree_array_u16 c b e vss
Rcollector c e 1k
Rbase b vss 1k
.ends tree_array_u16
