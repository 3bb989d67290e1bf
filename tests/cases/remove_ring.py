# Copy of a resistor pair without its guard ring diffusion, a deliberately broken test input

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

# Delete the top cell's Activ, pSD, substrate marker and Cont; the devices keep theirs in their own cells
removed = 0
for layer_number, datatype in [(1, 0), (14, 0), (40, 0), (6, 0)]:
    shapes = top.shapes(layout.find_layer(layer_number, datatype))
    removed += shapes.size()
    shapes.clear()
if not removed:
    fail(f"remove_ring.py: no ring shapes in the top cell of {top.name}")
layout.write(output)
print(f"remove_ring.py: removed {removed} Activ, pSD, substrate marker and Cont shapes from {top.name}")
