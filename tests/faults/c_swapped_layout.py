# deliberate test bug: exchanges the A and C labels of the built bf33_fnand2_1 GDS, in place,
# so that pin A names the footer's gate and lvs:bf33_fnand2_1 must fail.
# Run from the repository root after make gds: klayout -zz -r tests/faults/c_swapped_layout.py

import sys

import pya

PATH = "build/gds/bf33_fnand2_1.gds"
LABEL_LAYERS = [(8, 25), (8, 2)]
SWAP = {"A": "C", "C": "A"}

layout = pya.Layout()
layout.read(PATH)
top = layout.top_cell()


def fail(message):
    # KLayout exits with 0 on sys.exit(text), so print the reason and give the code
    print(f"c_swapped_layout: {PATH}: {message}", file=sys.stderr)
    sys.exit(1)


# swap the texts on the Metal1 label and pin layers
swapped = []
for number, datatype in LABEL_LAYERS:
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    for shape in top.shapes(index).each():
        if shape.is_text() and shape.text.string in SWAP:
            text = shape.text
            old = text.string
            text.string = SWAP[old]
            shape.text = text
            swapped.append(old)
            print(f"c_swapped_layout: label {old} at ({text.x}, {text.y}) on {number}/{datatype} is now {SWAP[old]}")

if sorted(set(swapped)) != ["A", "C"]:
    fail(f"expected labels A and C, found {swapped}")
layout.write(PATH)
print(f"c_swapped_layout: wrote {PATH}")
