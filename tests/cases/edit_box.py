# Copy of a tile with a box of one GDS layer cleared or added in its top cell, a deliberately broken test input

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

# Read the settings: the layer as number/datatype, the box in um and what to do
try:
    number, datatype = (int(part) for part in layer.split("/"))
    x1, y1, x2, y2 = (float(part) for part in box.split(","))
except (NameError, ValueError):
    fail("edit_box.py: give -rd layer=N/D -rd box=X1,Y1,X2,Y2 -rd mode=clear|add")
if mode not in ("clear", "add"):
    fail(f"edit_box.py: mode is '{mode}', not clear or add")

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
index = layout.layer(number, datatype)
cut = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))

# Clear the box from the layer's shapes, or add it to them
shapes = pya.Region(top.shapes(index))
if mode == "clear":
    if (shapes & cut).is_empty():
        fail(f"edit_box.py: layer {layer} has nothing in {box} of {top.name}")
    shapes -= cut
else:
    shapes += cut
top.shapes(index).clear()
top.shapes(index).insert(shapes)
layout.write(output)
print(f"edit_box.py: {mode} {box} um on layer {layer} of {top.name}")
