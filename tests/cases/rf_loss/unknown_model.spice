* tree_array_u4 with a device of a model that the kit does not have
.subckt tree_array_u4 c b e vss
Q1 c b e no_such_model
.ends tree_array_u4
