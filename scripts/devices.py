# Device GDS from the kit's SG13_dev PCells

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

devices_file = globals().get("devices")
output = globals().get("output")
if not devices_file or not output:
    fail("devices.py: give -rd devices=LIST -rd output=GDS")

# Read the device list
wanted = []
with open(devices_file) as listing:
    for number, line in enumerate(listing, 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2 or any("=" not in word for word in words[2:]):
            fail(f"devices.py: {devices_file}:{number}: expected NAME PCELL KEY=VALUE ..., got '{line.strip()}'")
        wanted.append((words[0], words[1], dict(word.split("=", 1) for word in words[2:])))

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("devices.py: the SG13_dev PCell library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

# Write each label cell as one text on the kit's TEXT layer (63/0), which Magic's own GDS output never writes
text_layer = layout.layer(63, 0)
for name, pcell, parameters in wanted:
    if pcell != "label":
        continue
    if set(parameters) != {"text"}:
        fail(f"devices.py: the label cell {name} takes text= alone, got {', '.join(sorted(parameters))}")
    layout.create_cell(name).shapes(text_layer).insert(pya.Text(parameters["text"], pya.Trans()))
    print(f"devices.py: {name}, the text '{parameters['text']}' on TEXT 63/0")

# Copy each PCell variant into a static cell of its own name
for name, pcell, parameters in wanted:
    if pcell == "label":
        continue
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        fail(f"devices.py: SG13_dev has no PCell {pcell}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    if unknown := set(parameters) - known:
        fail(f"devices.py: {pcell} has no parameter {', '.join(sorted(unknown))}")
    variant = layout.create_cell(pcell, "SG13_dev", {key: (int(value) if value.isdigit() else value) for key, value in parameters.items()})
    if variant is None or variant.bbox().empty():
        fail(f"devices.py: {pcell} {parameters} gave no geometry")
    static = layout.create_cell(name)
    static.copy_tree(variant)
    layout.delete_cell(variant.cell_index())

    # Snap the PCells' text to 5 nm, since Magic rescales its grid on an odd text and then redraws the cells it read before
    for index in layout.layer_indexes():
        for shape in static.shapes(index).each():
            if shape.is_text():
                spot = shape.text_trans.disp
                shape.text_trans = pya.Trans(shape.text_trans.rot, shape.text_trans.is_mirror(), round(spot.x / 5) * 5, round(spot.y / 5) * 5)
    print(f"devices.py: {name} from {pcell} {parameters}, {static.dbbox()}")

# Write a tile that draws every shape itself as a layout with no cell
layout.write(output)
print(f"devices.py: wrote {output} with {len(wanted)} cells")
