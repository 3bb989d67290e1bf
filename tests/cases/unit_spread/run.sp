* Four-unit array at one base-feed voltage, the deck that the raw files of this folder stand for
.options savecurrents
Vcc vcc 0 1.2
Vbase base 0 1.05
Xarray1 vcc base 0 0 tree_array_u4
.end
