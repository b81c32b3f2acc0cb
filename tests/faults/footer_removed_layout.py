# deliberate test bug: deletes the GatPoly of the footer (the C gate over the n Activ) from the
# built GDS of the F-Gate named by the variable cell, in place, so that lvs of that cell must fail.
# Run from the repository root after make gds:
# klayout -zz -rd cell=bf33_fnand2_1 -r tests/faults/footer_removed_layout.py

import sys

import pya


def fail(message):
    # KLayout exits with 0 on sys.exit(text), so print the reason and give the code
    print(f"footer_removed_layout: {message}", file=sys.stderr)
    sys.exit(1)


# cell name from -rd cell=NAME
NAME = globals().get("cell")
if not NAME:
    fail("no cell given; pass -rd cell=NAME")
PATH = f"build/gds/{NAME}.gds"
ACTIV, POLY, CONT, METAL1, TEXT, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (31, 0)

layout = pya.Layout()
layout.read(PATH)
top = layout.top_cell()


def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# find the Metal1 of pin C from its label
labels = [s.text for s in top.shapes(layout.layer(*TEXT)).each() if s.is_text() and s.text.string == "C"]
if not labels:
    fail(f"{PATH}: no label C")
points = [pya.Point(label.x, label.y) for label in labels]
pin = pya.Region([p for p in region(METAL1).each() if any(p.inside(point) for point in points)])

# follow its contacts to the C poly, and take the shapes that cross the n Activ
n_activ = region(ACTIV) - region(NWELL)
poly_contacts = region(CONT).interacting(pin).interacting(region(POLY))
c_poly = region(POLY).interacting(poly_contacts)
shapes = top.shapes(layout.layer(*POLY))
gates = [s for s in shapes.each() if not (pya.Region(s.polygon) & c_poly & n_activ).is_empty()]
if not gates:
    fail(f"{PATH}: no C gate over the n Activ")

# delete the footer's GatPoly
for shape in gates:
    print(f"footer_removed_layout: deleting GatPoly {shape.box}")
    shapes.erase(shape)
layout.write(PATH)
print(f"footer_removed_layout: wrote {PATH}")
