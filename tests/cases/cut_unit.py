# Copy of a tree array with one layer cut at a port of its unit cell, or of one unit's own copy of it, a deliberately broken test input

import sys

import pya


# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


gds_layers = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
if layer not in gds_layers:
    fail(f"cut_unit.py: no layer {layer}; give one of {', '.join(gds_layers)}")

# Find the unit and its port box: the Metal1 pin that holds the port's text
for instance in top.each_inst():
    if str(instance.property(61)) == unit:
        break
else:
    fail(f"cut_unit.py: no instance {unit} in {top.name}")
unit_cell = instance.cell
texts = [shape.text for shape in unit_cell.shapes(layout.layer(8, 25)).each() if shape.is_text() and shape.text_string == port]
pins = [shape.box for shape in unit_cell.shapes(layout.layer(8, 2)).each() if shape.is_box()]
boxes = [box for box in pins for text in texts if box.contains(text.trans.disp)]
if not boxes:
    fail(f"cut_unit.py: {unit_cell.name} has no Metal1 pin with the text {port}")
port_box = boxes[0]

# Give the unit a copy of its cell that places the same kit devices, where asked
copy = unit_cell
if globals().get("own_cell") == "yes":
    copy = layout.create_cell(f"{unit_cell.name}_{unit}")
    for child in unit_cell.each_inst():
        copy.insert(child)
    for index in layout.layer_indexes():
        copy.shapes(index).insert(unit_cell.shapes(index))
    instance.cell_index = copy.cell_index()

# Delete the cell's own shapes on the layer that touch the port box, leaving the kit's devices
shapes = copy.shapes(layout.layer(*gds_layers[layer]))
found = [shape for shape in shapes.each() if not shape.is_text() and shape.bbox().touches(port_box)]
if not found:
    fail(f"cut_unit.py: no {layer} shape of {copy.name} touches its {port} port")
for shape in found:
    shapes.erase(shape)
layout.write(output)
print(f"cut_unit.py: deleted {len(found)} {layer} shapes at the {port} port of {copy.name}, the cell of {unit}")
