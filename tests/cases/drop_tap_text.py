# Copy of a tile without the "sub!" text that makes its ring a ptap1, a deliberately broken test input

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)

# Delete every "sub!" text on TEXT 63/0 in every cell
text_layer = layout.find_layer(63, 0)
if text_layer is None:
    fail(f"drop_tap_text.py: no TEXT 63/0 layer in {source}")
removed = 0
for cell in layout.each_cell():
    shapes = cell.shapes(text_layer)
    found = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "sub!"]
    for shape in found:
        shapes.erase(shape)
    removed += len(found)
if not removed:
    fail(f"drop_tap_text.py: no sub! text in {source}")
layout.write(output)
print(f"drop_tap_text.py: removed {removed} sub! texts")
