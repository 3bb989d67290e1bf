# Copy of a resistor pair with one side's centroid moved, a deliberately broken test input

import sys

import re
import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()

# Find the side's instances by the names that Magic writes as property 61
members = []
for instance in top.each_inst():
    name = instance.property(61)
    if name and re.search(rf"_{side}\d+$", str(name)):
        members.append((str(name), instance))
if not members:
    fail(f"shift_centroid.py: no instance of side {side} in {top.name}")

# Move one instance by the offset times the count, so that the side's centroid moves by the offset
name, instance = sorted(members)[0]
step = round(float(offset) * len(members) / layout.dbu)
vector = pya.Vector(step, 0) if axis == "x" else pya.Vector(0, step)
instance.transform(pya.Trans(vector))
layout.write(output)
print(f"shift_centroid.py: moved {name} by {step * layout.dbu:.3f} um in {axis}, side {side} has {len(members)} instances")
