"""Space beside wide metal (M1.e, M1.f, Mn.e, Mn.f) in the drawn stages.

The kit's KLayout deck, which signoff's drc runs, separates each metal from its own wide part with shielding
on, so where both lines are wide the wide line's own edge hides its neighbour and nothing is reported. This
separates them with shielding off. Usage: python3 layout/wide_space.py GDS...; it prints each error and exits 1
on any, and fails on a file that is missing or holds no metal.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


@dataclass(frozen=True)
class Rule:
    name: str
    layer: tuple
    wider_than_um: float
    run_over_um: float
    space_um: float


# SG13G2 Layout Rules, sections 5.16 (Metal1) and 5.17 (Metal(n)): the space between two lines when at
# least one is wider than the first figure and they run side by side for more than the second
RULES = [Rule("M1.e", (8, 0), 0.3, 1.0, 0.22), Rule("M1.f", (8, 0), 10.0, 10.0, 0.6)]
for metal, layer in (("M2", 10), ("M3", 30), ("M4", 50), ("M5", 67)):
    RULES += [Rule(f"{metal}.e", (layer, 0), 0.39, 1.0, 0.24), Rule(f"{metal}.f", (layer, 0), 10.0, 10.0, 0.6)]


def errors(layout, cell):
    """Each pair of facing edges closer than its rule, as 'RULE: space um at (x, y)' in the cell's um."""
    found = []
    dbu = layout.dbu
    metal_shapes = 0
    for rule in RULES:
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*rule.layer)))
        metal.merge()
        metal_shapes += metal.count()
        half = round(rule.wider_than_um / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        pairs = metal.separation_check(
            wide, round(rule.space_um / dbu), False, db.Metrics.Euclidian, None,
            round(rule.run_over_um / dbu) + 1, None, False,
        )
        seen = set()
        for pair in pairs.each():
            first, second = pair.first, pair.second
            key = tuple(sorted([(first.p1.x, first.p1.y, first.p2.x, first.p2.y), (second.p1.x, second.p1.y, second.p2.x, second.p2.y)]))
            if key in seen:
                continue
            seen.add(key)
            centre = pair.bbox().center()
            found.append(f"{rule.name}: {pair.distance() * dbu:.3f} um against {rule.space_um} um at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    if metal_shapes == 0:
        raise ValueError(f"{cell.name}: no metal on Metal1 to Metal5")
    return found


def check(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no layout")
    layout = db.Layout()
    layout.read(str(path))
    return errors(layout, layout.top_cell())


def main(paths):
    if not paths:
        print("wide_space: no layout given")
        return 1
    status = 0
    for path in paths:
        for line in check(path):
            print(f"{Path(path).stem}: {line}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
