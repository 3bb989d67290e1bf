# Copy of a resistor pair turned to stand in a column, without one dummy when asked, a deliberately broken test input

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

# Turn every shape and instance of the top cell a quarter turn anticlockwise
turn = pya.Trans(pya.Trans.R90)
for layer in layout.layer_indexes():
    top.shapes(layer).transform(turn)
for instance in list(top.each_inst()):
    instance.transform(turn)

# Delete the dummy at the asked end of the column
if drop != "none":
    dummies = [instance for instance in top.each_inst() if re.search(r"_dummy\d+$", str(instance.property(61)))]
    if not dummies:
        fail(f"rotate_pair.py: no dummy in {top.name}")
    centre = lambda instance: instance.bbox().center().y
    dropped = min(dummies, key=centre) if drop == "bottom" else max(dummies, key=centre)
    print(f"rotate_pair.py: deleted the {drop} dummy {dropped.property(61)}")
    dropped.delete()
layout.write(output)
print(f"rotate_pair.py: turned {top.name} a quarter turn anticlockwise")
