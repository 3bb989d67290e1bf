# Copy of a resistor pair with its guard ring under thick gate oxide, a test input that must pass

import pya

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
activ = layout.find_layer(1, 0)

# Take the ring as the top cell's Activ with a hole
ring = [polygon for polygon in pya.Region(top.shapes(activ)).merged().each() if polygon.holes()]
if not ring:
    raise SystemExit(f"thick_oxide_ring.py: no Activ ring in {top.name}")

# Cover the ring, and no more than 0.2 um round it, with ThickGateOx
oxide = pya.Region(ring[0]).sized(round(0.2 / layout.dbu))
top.shapes(layout.layer(44, 0)).insert(oxide)
layout.write(output)
print(f"thick_oxide_ring.py: drew ThickGateOx over the ring of {top.name}")
