# Row of unit HBT tiles named as a matched group, with one unit mirrored when asked, a test input without a guard ring

import pya

layout = pya.Layout()
layout.read(source)
unit = layout.top_cell()
box = unit.bbox()
pitch = box.width() + round(2.0 / layout.dbu)

# Place dummy, A, B, B, A, dummy at one pitch in a new top cell
row = layout.create_cell(top)
for position, name in enumerate(["q_dummy1", "q_a1", "q_b1", "q_b2", "q_a2", "q_dummy2"]):
    if name == flip:
        # Mirror the unit about its own box centre, so that the box stays where it was
        trans = pya.Trans(pya.Trans.M90, position * pitch + box.left + box.right, 0)
    else:
        trans = pya.Trans(pya.Vector(position * pitch, 0))
    instance = row.insert(pya.CellInstArray(unit.cell_index(), trans))
    instance.set_property(61, name)
layout.write(output)
print(f"unit_row.py: placed six {unit.name} in {top} at a pitch of {pitch * layout.dbu:.3f} um, mirrored: {flip}")
