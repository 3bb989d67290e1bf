# Copy of a resistor pair with a gap of one contact pitch in one or more sides of its guard ring, a deliberately broken test input

import os
import sys
import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ring_shapes import cut_ring, ring_boxes

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
pitch = round(0.34 / layout.dbu)
ring, outer, inner = ring_boxes(layout, top, "cut_ring.py")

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
        fail(f"cut_ring.py: no side {side}; give top, bottom, left or right")

cut_ring(layout, top, cuts)
layout.write(output)
print(f"cut_ring.py: cut {pitch * layout.dbu:.3f} um across the {' and '.join(sides)} of the ring of {top.name}")
