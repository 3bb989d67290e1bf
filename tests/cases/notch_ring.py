# Copy of a resistor pair whose guard ring strips meet at one corner along a short edge or at a point only, a deliberately broken test input

import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ring_shapes import cut_ring, ring_boxes

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
ring, outer, inner = ring_boxes(layout, top, "notch_ring.py")

# Cut the upper right corner square, leaving the top strip the asked length past the right strip's inner edge
shared = round(float(overlap) / layout.dbu)
cut_ring(layout, top, pya.Region(pya.Box(inner.right + shared, inner.top, outer.right + 1000, outer.top + 1000)))
layout.write(output)
print(f"notch_ring.py: cut the upper right corner of the ring of {top.name}, the strips sharing {shared * layout.dbu:.3f} um of edge")
