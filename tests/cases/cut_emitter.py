# Copy of a tile with the emitter wire cut, a deliberately broken test input

import pya

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
metal2 = layout.find_layer(10, 0)
removed = 0
for shape in list(top.shapes(metal2).each()):
    shape.delete()
    removed += 1
if not removed:
    raise SystemExit("cut_emitter.py: no Metal2 in the top cell to cut")
layout.write(output)
print(f"cut_emitter.py: removed {removed} Metal2 shapes from {top.name}")
