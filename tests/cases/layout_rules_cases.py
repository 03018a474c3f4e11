import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)
IND = (27, 0)
UNUSED = (235, 0)

# cell: list of (layer, left, bottom, right, top) in um, or ("tie", x, y) for
# an instance of a 1 um tie cell
CASES = {
    # n+ reaching 19.5 and 20.5 um past the tie edge
    "lub_near": [("tie", 0, 0), (ACTIV, 10, 0, 20.5, 1)],
    "lub_far": [(ACTIV, 0, 0, 1, 1), (PSD, 0, 0, 1, 1), (ACTIV, 10, 0, 21.5, 1)],

    # far corner 14.5 um from the tie corner both ways, 20.51 um apart
    "lub_diagonal": [(ACTIV, 0, 0, 1, 1), (PSD, 0, 0, 1, 1), (ACTIV, 14.5, 14.5, 15.5, 15.5)],

    # n+ regions at 21 and 23 um on either side of one tie
    "lub_two_far": [
        (ACTIV, 0, 0, 1, 1), (PSD, 0, 0, 1, 1),
        (ACTIV, 20, 0, 22, 1), (ACTIV, -23, 0, -21, 1),
    ],

    # one Activ, pSD over its first 2 um only
    "lub_butted": [(ACTIV, 0, 0, 30, 1), (PSD, -0.5, -0.5, 2, 1.5)],

    # n+ in an NWell 50 um from the tie
    "lub_nwell": [(ACTIV, 0, 0, 1, 1), (PSD, 0, 0, 1, 1), (NWELL, 48, -2, 56, 3), (ACTIV, 50, 0, 54, 1)],

    # p+ beside the n+ sits in an NWell, the real tie is 30 um away
    "lub_pplus_in_nwell": [
        (ACTIV, 0, 0, 1, 1), (PSD, 0, 0, 1, 1),
        (ACTIV, 25, 0, 31, 1),
        (NWELL, 32, -2, 37, 3), (ACTIV, 33, 0, 35, 1), (PSD, 32.5, -0.5, 35.5, 1.5),
    ],

    # 2 um wide tie ring of 100 um with n+ in its middle, 48 um from the ring
    "lub_ring": [
        (ACTIV, 0, 0, 100, 2), (ACTIV, 0, 98, 100, 100), (ACTIV, 0, 0, 2, 100), (ACTIV, 98, 0, 100, 100),
        (PSD, -0.5, -0.5, 100.5, 2.5), (PSD, -0.5, 97.5, 100.5, 100.5),
        (PSD, -0.5, -0.5, 2.5, 100.5), (PSD, 97.5, -0.5, 100.5, 100.5),
        (ACTIV, 49, 49, 51, 51),
    ],

    "lub_no_tie": [(ACTIV, 0, 0, 5, 1)],

    # 0.31 um lines, 1.2 and 0.9 um side by side
    "m1_space_021": [(METAL1, 0, 0, 5, 0.31), (METAL1, 1, 0.52, 2.2, 0.83)],
    "m1_space_023": [(METAL1, 0, 0, 5, 0.31), (METAL1, 1, 0.54, 2.2, 0.85)],
    "m1_short_run": [(METAL1, 0, 0, 5, 0.31), (METAL1, 1, 0.52, 1.9, 0.83)],
    "m1_narrow_beside_wide": [(METAL1, 0, 0, 5, 0.31), (METAL1, 1, 0.52, 2.2, 0.72)],
    "m1_narrow": [(METAL1, 0, 0, 5, 0.2), (METAL1, 0, 0.39, 5, 0.59)],
    "m1_width_030": [(METAL1, 0, 0, 5, 0.3), (METAL1, 0, 0.51, 5, 0.81)],
    "m1_alone": [(METAL1, 0, 0, 20, 12)],

    # 0.4 um lines over 2 um
    "m2_space_023": [(METAL2, 0, 0, 2, 0.4), (METAL2, 0, 0.63, 2, 1.03)],
    "m2_space_025": [(METAL2, 0, 0, 2, 0.4), (METAL2, 0, 0.65, 2, 1.05)],

    # 10.5 um squares
    "m4_space_055": [(METAL4, 0, 0, 10.5, 10.5), (METAL4, 11.05, 0, 21.55, 10.5)],
    "m4_space_065": [(METAL4, 0, 0, 10.5, 10.5), (METAL4, 11.15, 0, 21.65, 10.5)],

    # 5.1 um lines over 60 um
    "tm2_space_49": [(TOPMETAL2, 0, 0, 60, 5.1), (TOPMETAL2, 0, 10, 60, 15.1)],
    "tm2_space_51": [(TOPMETAL2, 0, 0, 60, 5.1), (TOPMETAL2, 0, 10.2, 60, 15.3)],
    "tm2_inductor": [(TOPMETAL2, 0, 0, 60, 5.1), (TOPMETAL2, 0, 10, 60, 15.1), (IND, -1, -1, 61, 16)],

    # one violation on each of three layers
    "wide_three_layers": [
        (METAL1, 0, 0, 5, 0.31), (METAL1, 1, 0.52, 2.2, 0.83),
        (METAL2, 0, 0, 2, 0.4), (METAL2, 0, 0.63, 2, 1.03),
        (TOPMETAL2, 0, 0, 60, 5.1), (TOPMETAL2, 0, 10, 60, 15.1),
    ],

    "no_layers": [(UNUSED, 0, 0, 5, 5)],
}


def write(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    tie = layout.create_cell("tie")
    for layer in (ACTIV, PSD):
        tie.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))

    for name, shapes in CASES.items():
        cell = layout.create_cell(name)
        for shape in shapes:
            if shape[0] == "tie":
                cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans(*shape[1:])))
            else:
                layer, left, bottom, right, top = shape
                cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cases.gds")
    layout.write(path)

    # damaged copies
    with open(path, "rb") as source:
        data = source.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as target:
        target.write(data[: len(data) // 2])
    with open(os.path.join(folder, "text.gds"), "w") as target:
        target.write("Activ 0 0 1 1\n")
    open(os.path.join(folder, "empty.gds"), "w").close()


if __name__ == "__main__":
    write(sys.argv[1])
