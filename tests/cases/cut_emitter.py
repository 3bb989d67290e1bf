# Copy of a tile with the emitter wire cut, a deliberately broken test input

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
metal2 = layout.find_layer(10, 0)
removed = 0
for shape in list(top.shapes(metal2).each()):
    shape.delete()
    removed += 1
if not removed:
    fail("cut_emitter.py: no Metal2 in the top cell to cut")
layout.write(output)
print(f"cut_emitter.py: removed {removed} Metal2 shapes from {top.name}")
