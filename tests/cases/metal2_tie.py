# Copy of a resistor pair whose guard ring reaches its vss text through Via1 and Metal2, a test input; without the via it must fail

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)

layout = pya.Layout()
layout.read(source)
top = layout.top_cell()
metal1_text = layout.find_layer(8, 25)

# Take the vss text off Metal1
texts = [shape for shape in top.shapes(metal1_text).each() if shape.is_text() and shape.text_string == "vss"]
if not texts:
    fail(f"metal2_tie.py: no vss text on Metal1 in {top.name}")
place = texts[0].text.trans.disp
for shape in texts:
    top.shapes(metal1_text).erase(shape)

# Draw a Metal2 patch over the ring's corner where the text stood, with the text on it
half = round(0.3 / layout.dbu)
top.shapes(layout.layer(10, 0)).insert(pya.Box(place.x - half, place.y - half, place.x + half, place.y + half))
top.shapes(layout.layer(10, 25)).insert(pya.Text("vss", pya.Trans(place)))

# Join it to the ring's Metal1 through one Via1, unless asked not to
if via == "yes":
    side = round(0.19 / layout.dbu) // 2
    top.shapes(layout.layer(19, 0)).insert(pya.Box(place.x - side, place.y - side, place.x + side, place.y + side))
layout.write(output)
print(f"metal2_tie.py: moved the vss text of {top.name} onto Metal2 at ({place.x * layout.dbu:.3f}, {place.y * layout.dbu:.3f}) um, Via1 {via}")
