# Copy of a resistor pair without one of its dummies, a deliberately broken test input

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

# Delete the dummy at the asked end of the row
dummies = [instance for instance in top.each_inst() if re.search(r"_dummy\d+$", str(instance.property(61)))]
if not dummies:
    fail(f"drop_dummy.py: no dummy in {top.name}")
centre = lambda instance: instance.bbox().center().x
dropped = min(dummies, key=centre) if side == "left" else max(dummies, key=centre)
name = dropped.property(61)
dropped.delete()
layout.write(output)
print(f"drop_dummy.py: deleted the {side} dummy {name}")
