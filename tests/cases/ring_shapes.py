# Guard ring shapes of a built tile, for the case scripts that change them

import sys

import pya

# Stop with a message and a non-zero status, since KLayout exits 0 on sys.exit with a message
def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


# Find the ring as the top cell's Activ with a hole; give its outer and inner boxes
def ring_boxes(layout, top, script):
    ring = [polygon for polygon in pya.Region(top.shapes(layout.find_layer(1, 0))).merged().each() if polygon.holes()]
    if not ring:
        fail(f"{script}: no Activ ring in {top.name}")
    inner = pya.Box()
    for corner in ring[0].each_point_hole(0):
        inner += corner
    return ring[0], ring[0].bbox(), inner


# Cut Activ, pSD, the substrate marker and Metal1 of the top cell, and drop each contact that a cut touches; texts stay
def cut_ring(layout, top, cuts):
    for layer_number, datatype in [(1, 0), (14, 0), (40, 0), (8, 0), (6, 0)]:
        shapes = top.shapes(layout.find_layer(layer_number, datatype))
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        polygons = [shape.polygon for shape in shapes.each() if not shape.is_text()]
        if layer_number == 6:
            kept = [polygon for polygon in polygons if not any(polygon.bbox().touches(cut.bbox()) for cut in cuts.each())]
        else:
            kept = list((pya.Region(polygons) - cuts).each())
        shapes.clear()
        for shape in kept + texts:
            shapes.insert(shape)
