# Copy of a resistor pair whose guard ring lacks the substrate marker, so that Magic reads it as plain p+ substrate diffusion, a test input that must pass

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

# Delete the top cell's substrate marker
shapes = top.shapes(layout.find_layer(40, 0))
removed = shapes.size()
if not removed:
    fail(f"remove_marker.py: no substrate marker in the top cell of {top.name}")
shapes.clear()
layout.write(output)
print(f"remove_marker.py: removed {removed} substrate marker shapes from {top.name}")
