# Copy of a resistor pair whose guard ring strips meet at one corner along a short edge or at a point only, a deliberately broken test input

import pya

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
activ = layout.find_layer(1, 0)

# Take the ring as the top cell's Activ with a hole
ring = [polygon for polygon in pya.Region(top.shapes(activ)).merged().each() if polygon.holes()]
if not ring:
    raise SystemExit(f"notch_ring.py: no Activ ring in {top.name}")
outer = ring[0].bbox()
inner = pya.Box()
for corner in ring[0].each_point_hole(0):
    inner += corner

# Cut the upper right corner square, leaving the top strip the asked length past the right strip's inner edge
shared = round(float(overlap) / layout.dbu)
cut = pya.Box(inner.right + shared, inner.top, outer.right + 1000, outer.top + 1000)

# Cut Activ, pSD, the substrate marker and Metal1, and drop each contact that the cut touches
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
print(f"notch_ring.py: cut the upper right corner of the ring of {top.name}, the strips sharing {shared * layout.dbu:.3f} um of edge")
