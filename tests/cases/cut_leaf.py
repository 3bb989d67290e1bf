# Copy of a tree array with one layer cut from one unit's leaf in the top cell, a deliberately broken test input

import pya

gds_layers = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
if layer not in gds_layers:
    raise SystemExit(f"cut_leaf.py: no layer {layer}; give one of {', '.join(gds_layers)}")

# Find the unit's port box: the Metal1 pin that holds the port's text, in top coordinates
for instance in top.each_inst():
    if str(instance.property(61)) == unit:
        break
else:
    raise SystemExit(f"cut_leaf.py: no instance {unit} in {top.name}")
unit_cell = instance.cell
texts = [shape.text for shape in unit_cell.shapes(layout.layer(8, 25)).each() if shape.is_text() and shape.text_string == port]
pins = [shape.box for shape in unit_cell.shapes(layout.layer(8, 2)).each() if shape.is_box()]
boxes = [box for box in pins for text in texts if box.contains(text.trans.disp)]
if not boxes:
    raise SystemExit(f"cut_leaf.py: {unit_cell.name} has no Metal1 pin with the text {port}")
port_box = boxes[0].transformed(instance.trans)

# Delete the top cell's shapes on the layer that touch the port box
shapes = top.shapes(layout.layer(*gds_layers[layer]))
found = [shape for shape in shapes.each() if shape.bbox().touches(port_box)]
if not found:
    raise SystemExit(f"cut_leaf.py: no {layer} shape of {top.name} touches the {port} port of {unit}")
for shape in found:
    shapes.erase(shape)
layout.write(output)
print(f"cut_leaf.py: deleted {len(found)} {layer} shapes at the {port} port of {unit}, {port_box}")
