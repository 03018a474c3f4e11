import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_UM = 20.0

# each rule is (line wider than, parallel run above, least space) in um
WIDE_SPACING = [
    ("metal1", (8, 0), [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("metal2", (10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal3", (30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal4", (50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal5", (67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("topmetal2", (134, 0), [(5.0, 50.0, 5.0)]),
]

ARC_POINTS = 256
SEARCH_STEP_UM = 0.005


class RuleError(Exception):
    pass


class Cell:
    def __init__(self, path, name):
        if not os.path.isfile(path):
            raise RuleError(f"cannot read {path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise RuleError(f"cannot read {path}: {error}")
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise RuleError(f"{path} has no cell {name}")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, microns):
        return int(round(microns / self.dbu))


# Convex pieces of the ties are grown with sharp miters and their outer corners
# rounded about the old vertices. This is the exact reach at a hundredth of the
# cost of a Minkowski sum, and the arcs reach about 2 nm too far at 20 um.
def reach(pieces, radius):
    return db.Region([
        piece.sized(radius, 4).round_corners(0, radius, ARC_POINTS)
        for piece in pieces.each()
    ])


def farthest(nplus, pieces, cell):
    box = (nplus + pieces).bbox()
    low = 0
    high = math.hypot(box.width(), box.height())
    step = max(cell.units(SEARCH_STEP_UM), 1)
    while high - low > step:
        middle = (low + high) / 2
        if (nplus - reach(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * cell.dbu


def latchup(cell):
    activ = cell.region(ACTIV)
    psd = cell.region(PSD)
    well = cell.region(NWELL) + cell.region(PWELL_BLOCK)

    # n+ and substrate ties on the substrate
    nplus = (activ - psd - cell.region(NSD_BLOCK)) - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), math.inf

    pieces = ties.decompose_convex_to_region()
    outside = nplus - reach(pieces, cell.units(LU_B_UM))
    return nplus.interacting(outside).count(), farthest(nplus, pieces, cell)


def wide_spacing(cell, name, layer, rules):
    metal = cell.region(layer)
    lines = metal - cell.region(IND) if name == "topmetal2" else metal
    markers = db.Region()
    for width, run, space in rules:
        half = cell.units(width / 2)
        wide = lines.sized(-half).sized(half)

        # The check runs on edges, which know no shielding. On polygons the
        # metal edge under each wide edge shields it, so a pair of wide lines
        # is never flagged, and large merged nets make the check slow.
        pairs = metal.edges().separation_check(
            wide.edges(), cell.units(space),
            metrics=db.Metrics.Projection,
            min_projection=cell.units(run) + 1)
        markers += pairs.polygons()
    return markers.merged().count()


def main(arguments):
    if len(arguments) != 2:
        raise RuleError("usage: layout_rules.py GDS CELL")
    cell = Cell(*arguments)

    layers = [ACTIV, PSD, NWELL] + [layer for _, layer, _ in WIDE_SPACING]
    if all(cell.region(layer).is_empty() for layer in layers):
        raise RuleError(f"{arguments[1]} has none of the layers Activ, pSD, NWell, Metal1 to Metal5, TopMetal2")

    violations, worst = latchup(cell)
    counts = [(name, wide_spacing(cell, name, layer, rules)) for name, layer, rules in WIDE_SPACING]

    print(f"lub_violations = {violations}")
    print(f"lub_worst_um = {worst:.3f}")
    print(f"wide_spacing_violations = {sum(count for _, count in counts)}")
    for name, count in counts:
        print(f"wide_spacing_{name} = {count}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RuleError as error:
        sys.exit(f"layout_rules: {error}")
