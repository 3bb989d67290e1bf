* tree_array_u4 schematic with the common resistances of its trees lumped in
* The values come from the extraction of tree_array_u4 at commit 2b758c9, each tree taken
* from its root with the units' ends tied. The base tree's two 2.79 ohm branches and four
* 22.17 ohm leaves give 6.94 ohm, and the emitter tree gives 8.99 ohm. The array inside is
* the copy of the schematic that scripts/rf_loss.tcl renames to schematic_tree_array_u4.
.subckt tree_array_u4 c b e vss
Rbase b base 6.94
Remitter emitter e 8.99
Xarray c base emitter vss schematic_tree_array_u4
.ends tree_array_u4
