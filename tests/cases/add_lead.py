# Copy of a resistor pair with a longer metal1 lead on one device, a deliberately broken test input

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
poly = layout.find_layer(5, 0)
metal1 = layout.find_layer(8, 0)

# Find the named instance
for instance in top.each_inst():
    if str(instance.property(61)) == name:
        break
else:
    fail(f"add_lead.py: no instance {name} in {top.name}")

# Give the instance its own copy of its cell
original = instance.cell
copy = layout.create_cell(f"{original.name}_lead")
copy.copy_shapes(original)
instance.cell_index = copy.cell_index()

# Run a lead from the bottom head to past the left edge of the drawn poly and metal1
drawn = pya.Box()
for layer in (poly, metal1):
    drawn += copy.bbox_per_layer(layer)
heads = [shape.bbox() for shape in copy.shapes(metal1).each() if not shape.is_text()]
if not heads:
    fail(f"add_lead.py: {original.name} holds no metal1 head")
head = min(heads, key=lambda box: box.bottom)
reach = round(float(length) / layout.dbu)
copy.shapes(metal1).insert(pya.Box(drawn.left - reach, head.bottom, head.right, head.top))

# Move the instance right, so that its box centre moves by the shift less half the lead
step = round(float(shift) / layout.dbu)
instance.transform(pya.Trans(pya.Vector(step, 0)))
layout.write(output)
print(f"add_lead.py: lead {reach * layout.dbu:.3f} um left of {name}, which moved {step * layout.dbu:.3f} um in x")
