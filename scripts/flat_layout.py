# Flat copy of a tile point, with the labels of its top cell alone, for an extraction outside signoff

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

# Read the point
layout = pya.Layout()
layout.read(source)
top = layout.cell(cell)
if top is None:
    fail(f"flat_layout.py: FAIL, no cell {cell} in {source}")

# Merge each layer of the whole hierarchy into one cell, keeping the top cell's labels only,
# since like-named labels in the units would join nets
out = pya.Layout()
out.dbu = layout.dbu
flat = out.create_cell(cell + "_flat")
for index in layout.layer_indexes():
    target = out.layer(layout.get_info(index))
    flat.shapes(target).insert(pya.Region(top.begin_shapes_rec(index)).merged())
    for shape in top.shapes(index).each():
        if shape.is_text():
            flat.shapes(target).insert(shape.text)

# Write the flat copy
out.write(output)
print(f"flat_layout.py: {cell} -> {output}")
