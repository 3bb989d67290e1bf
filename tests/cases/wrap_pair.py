# Copy of a resistor pair placed alone in a new top cell that has no vss of its own, a deliberately broken test input

import pya

layout = pya.Layout()
layout.read(source)
pair = layout.top_cell()

# Place the pair once in the new top cell, and leave its vss port unconnected there
wrapper = layout.create_cell(top)
instance = wrapper.insert(pya.CellInstArray(pair.cell_index(), pya.Trans()))
instance.set_property(61, "pair")
layout.write(output)
print(f"wrap_pair.py: placed {pair.name} as 'pair' in a new top cell {top}")
