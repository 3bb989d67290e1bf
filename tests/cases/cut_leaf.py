# Copy of a tree array with one layer cut from one unit's leaf stack in the top cell, a deliberately broken test input

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

gds_layers = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
if layer not in gds_layers:
    fail(f"cut_leaf.py: no layer {layer}; give one of {', '.join(gds_layers)}")

# Find the unit's port box: the Metal1 pin that holds the port's text, in top coordinates
for instance in top.each_inst():
    if str(instance.property(61)) == unit:
        break
else:
    fail(f"cut_leaf.py: no instance {unit} in {top.name}")
unit_cell = instance.cell
texts = [shape.text for shape in unit_cell.shapes(layout.layer(8, 25)).each() if shape.is_text() and shape.text_string == port]
pins = [shape.box for shape in unit_cell.shapes(layout.layer(8, 2)).each() if shape.is_box()]
boxes = [box for box in pins for text in texts if box.contains(text.trans.disp)]
if not boxes:
    fail(f"cut_leaf.py: {unit_cell.name} has no Metal1 pin with the text {port}")
port_box = boxes[0].transformed(instance.trans)

# Take the leaf's stack as the box of the top cell's Metal1 that reaches the port box
stacks = [polygon.bbox() for polygon in pya.Region(top.shapes(layout.layer(8, 0))).merged().each() if polygon.bbox().touches(port_box)]
if not stacks:
    fail(f"cut_leaf.py: no Metal1 of {top.name} reaches the {port} port of {unit}")
stack = stacks[0]

# Delete the layer's shapes inside the stack, all of them or the first few asked for
shapes = top.shapes(layout.layer(*gds_layers[layer]))
found = [shape for shape in shapes.each() if stack.contains(shape.bbox().p1) and stack.contains(shape.bbox().p2)]
if not found:
    fail(f"cut_leaf.py: no {layer} shape of {top.name} lies in the stack {stack} at the {port} port of {unit}")
found = found[:int(globals().get("count", len(found)))]
for shape in found:
    shapes.erase(shape)
layout.write(output)
print(f"cut_leaf.py: deleted {len(found)} {layer} shapes in the stack {stack} at the {port} port of {unit}")
