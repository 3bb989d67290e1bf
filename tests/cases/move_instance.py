# Copy of a tile with one instance of its top cell moved, a deliberately broken test input

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

# Move the named instance by the asked step
vector = pya.Vector(round(float(dx) / layout.dbu), round(float(dy) / layout.dbu))
for instance in top.each_inst():
    if str(instance.property(61)) == name:
        instance.transform(pya.Trans(vector))
        break
else:
    fail(f"move_instance.py: no instance {name} in {top.name}")
layout.write(output)
print(f"move_instance.py: moved {name} by ({vector.x * layout.dbu:.3f}, {vector.y * layout.dbu:.3f}) um")
