# Lists the port labels of a layout's top cell: run by leash.labels under klayout -zz.
import sys

import pya

# metal: drawing layer, label text layer
METALS = {
    "Metal1": ((8, 0), (8, 25)),
    "Metal2": ((10, 0), (10, 25)),
    "Metal3": ((30, 0), (30, 25)),
    "Metal4": ((50, 0), (50, 25)),
    "Metal5": ((67, 0), (67, 25)),
    "TopMetal1": ((126, 0), (126, 25)),
    "TopMetal2": ((134, 0), (134, 25)),
}

layout = pya.Layout()
try:
    layout.read(gds)  # noqa: F821, set by -rd gds=...
except Exception as error:
    print(f"error: cannot read {gds}: {error}")  # noqa: F821
    sys.exit(1)
tops = layout.top_cells()
if len(tops) != 1:
    print(f"error: {len(tops)} top cells")
    sys.exit(1)
top = tops[0]
print(f"top {top.name}")

for metal, (drawing, text) in METALS.items():
    text_index = layout.find_layer(*text)
    if text_index is None:
        continue
    drawn = pya.Region()
    drawing_index = layout.find_layer(*drawing)
    if drawing_index is not None:
        drawn = pya.Region(top.begin_shapes_rec(drawing_index))
    # labels of the top cell only
    for shape in top.shapes(text_index).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        on_metal = not (drawn & probe).is_empty()
        print(f"label {metal} {shape.text.string} {'on' if on_metal else 'off'}")
sys.exit(0)
