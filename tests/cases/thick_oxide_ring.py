# Copy of a resistor pair with its guard ring under thick gate oxide, a test input that must pass

import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ring_shapes import ring_boxes

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
ring, outer, inner = ring_boxes(layout, top, "thick_oxide_ring.py")

# Cover the ring, and no more than 0.2 um round it, with ThickGateOx
top.shapes(layout.layer(44, 0)).insert(pya.Region(ring).sized(round(0.2 / layout.dbu)))
layout.write(output)
print(f"thick_oxide_ring.py: drew ThickGateOx over the ring of {top.name}")
