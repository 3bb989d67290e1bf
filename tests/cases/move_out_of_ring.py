# Copy of a resistor pair with one instance moved out of its ring, a deliberately broken test input

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
edge = top.bbox().right

# Move the named instance 2 um right of everything in the top cell
for instance in top.each_inst():
    if str(instance.property(61)) == name:
        step = edge - instance.bbox().left + round(2.0 / layout.dbu)
        instance.transform(pya.Trans(pya.Vector(step, 0)))
        break
else:
    fail(f"move_out_of_ring.py: no instance {name} in {top.name}")
layout.write(output)
print(f"move_out_of_ring.py: moved {name} by {step * layout.dbu:.3f} um in x")
