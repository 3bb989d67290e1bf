# Copy of a resistor pair with a gap of one contact pitch in one or more sides of its guard ring, a deliberately broken test input

import pya

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
activ = layout.find_layer(1, 0)
pitch = round(0.34 / layout.dbu)

# Take the ring as the top cell's Activ with a hole
ring = [polygon for polygon in pya.Region(top.shapes(activ)).merged().each() if polygon.holes()]
if not ring:
    raise SystemExit(f"cut_ring.py: no Activ ring in {top.name}")
outer = ring[0].bbox()
inner = pya.Box()
for corner in ring[0].each_point_hole(0):
    inner += corner

# Cut across each asked side at its middle, the sides given as a comma list; the default is the top side alone
sides = globals().get("sides", "top").split(",")
cuts = pya.Region()
for side in sides:
    if side in ("top", "bottom"):
        middle = outer.center().x
        y1, y2 = (inner.top - pitch, outer.top + pitch) if side == "top" else (outer.bottom - pitch, inner.bottom + pitch)
        cuts.insert(pya.Box(middle - pitch // 2, y1, middle + pitch // 2, y2))
    elif side in ("left", "right"):
        middle = outer.center().y
        x1, x2 = (outer.left - pitch, inner.left + pitch) if side == "left" else (inner.right - pitch, outer.right + pitch)
        cuts.insert(pya.Box(x1, middle - pitch // 2, x2, middle + pitch // 2))
    else:
        raise SystemExit(f"cut_ring.py: no side {side}; give top, bottom, left or right")

# Cut Activ, pSD, the substrate marker and Metal1, and drop each contact that the cut touches; texts stay
for layer_number, datatype in [(1, 0), (14, 0), (40, 0), (8, 0), (6, 0)]:
    shapes = top.shapes(layout.find_layer(layer_number, datatype))
    texts = [shape.text for shape in shapes.each() if shape.is_text()]
    polygons = [shape.polygon for shape in shapes.each() if not shape.is_text()]
    if layer_number == 6:
        kept = [polygon for polygon in polygons if not any(polygon.bbox().touches(box.bbox()) for box in cuts.each())]
    else:
        kept = list((pya.Region(polygons) - cuts).each())
    shapes.clear()
    for shape in kept + texts:
        shapes.insert(shape)
layout.write(output)
print(f"cut_ring.py: cut {pitch * layout.dbu:.3f} um across the {' and '.join(sides)} of the ring of {top.name}")
