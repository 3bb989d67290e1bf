# Copy of a tree array without one label text in one cell, the top cell unless named, a deliberately broken test input

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)
name = globals().get("cell", "")
target = layout.cell(name) if name else layout.top_cell()
if target is None:
    fail(f"drop_label.py: no cell {name} in {source}")

# Delete the cell's texts that read the label, and keep their pins
removed = 0
for index in layout.layer_indexes():
    shapes = target.shapes(index)
    found = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == text]
    for shape in found:
        shapes.erase(shape)
    removed += len(found)
if not removed:
    fail(f"drop_label.py: no text {text} in {target.name}")
layout.write(output)
print(f"drop_label.py: removed {removed} texts {text} from {target.name}")
