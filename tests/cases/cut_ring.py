# Copy of a resistor pair with a gap of one contact pitch in its guard ring, a deliberately broken test input

import pya

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
activ = layout.find_layer(1, 0)
pitch = round(0.34 / layout.dbu)

# Take the ring as the top cell's Activ with a hole, and cut across its top side at the middle
ring = [polygon for polygon in pya.Region(top.shapes(activ)).merged().each() if polygon.holes()]
if not ring:
    raise SystemExit(f"cut_ring.py: no Activ ring in {top.name}")
outer = ring[0].bbox()
inner = pya.Box()
for corner in ring[0].each_point_hole(0):
    inner += corner
middle = outer.center().x
cut = pya.Box(middle - pitch // 2, inner.top - pitch, middle + pitch // 2, outer.top + pitch)

# Cut Activ, pSD, the substrate marker and Metal1, and drop each contact that the cut touches; texts stay
for layer_number, datatype in [(1, 0), (14, 0), (40, 0), (8, 0), (6, 0)]:
    shapes = top.shapes(layout.find_layer(layer_number, datatype))
    texts = [shape.text for shape in shapes.each() if shape.is_text()]
    polygons = [shape.polygon for shape in shapes.each() if not shape.is_text()]
    if layer_number == 6:
        kept = [polygon for polygon in polygons if not polygon.bbox().touches(cut)]
    else:
        kept = list((pya.Region(polygons) - pya.Region(cut)).each())
    shapes.clear()
    for shape in kept + texts:
        shapes.insert(shape)
layout.write(output)
print(f"cut_ring.py: cut {pitch * layout.dbu:.3f} um across the ring of {top.name} at x {middle * layout.dbu:.3f} um")
