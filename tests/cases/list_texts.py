# List the cells of a layout and the texts that each holds, for a test that reads a written layout

import pya

layout = pya.Layout()
layout.read(source)
for cell in layout.each_cell():
    texts = sorted(shape.text_string for index in layout.layer_indexes() for shape in cell.shapes(index).each() if shape.is_text())
    print(f"cell {cell.name}: {' '.join(texts)}")
