import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS OF SG13G2
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ["Activ", "Cont", "pSD", "NWell", "Metal1"]

# LU.B
TIE_REACH = 20.0            # um from a substrate tie to every part of an N+ area
DISC_VERTICES = 256         # inscribed, so a diagonal distance reads at most 2 nm long at 20 um

# WIDE-METAL SPACE
# layer, line wider than, parallel run above, least space (um)
WIDE_SPACE = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_SPACE += [(f"Metal{number}", 0.39, 1.0, 0.24), (f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_SPACE += [("TopMetal2", 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


def read_cell(path, name):
    if not Path(path).is_file():
        raise RuleError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {error}")
    cell = layout.cell(name)
    if cell is None:
        raise RuleError(f"{path} has no cell {name}")

    shapes = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[layer] = region.merged()
    missing = [layer for layer in REQUIRED if shapes[layer].is_empty()]
    if missing:
        raise RuleError(f"{name} has nothing on {', '.join(missing)}")
    return layout.dbu, shapes


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
                       round(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
              for k in range(DISC_VERTICES)]
    return db.Polygon(points)


def latchup(dbu, shapes):
    """N+ areas with a part beyond TIE_REACH of every tie, and the farthest part's distance in um."""
    substrate = shapes["Activ"] - shapes["NWell"]
    nmos_active = (substrate - shapes["pSD"]).merged()
    ties = (substrate & shapes["pSD"]).interacting(shapes["Cont"])
    if nmos_active.is_empty():
        return 0, 0.0
    if ties.is_empty():
        raise RuleError("no contacted substrate tie (Activ under pSD, outside NWell)")

    def unreached(distance):
        return nmos_active - ties.minkowski_sum(disc(distance))

    reach = round(TIE_REACH / dbu)
    violations = nmos_active.interacting(unreached(reach)).count()

    # Bisect to one database unit, below the reach when every area is reached and below
    # the diagonal of the cell when not.
    box = nmos_active.bbox() + ties.bbox()
    near, far = 0, reach if violations == 0 else math.ceil(math.hypot(box.width(), box.height()))
    while far - near > 1:
        middle = (near + far) // 2
        if unreached(middle).is_empty():
            far = middle
        else:
            near = middle
    return violations, far * dbu


def wide_space(dbu, shapes):
    """Places on each layer where a space beside a wide line is below its rule."""
    markers = {layer: db.Region() for layer, *_ in WIDE_SPACE}
    for layer, width, run, space in WIDE_SPACE:
        metal = shapes[layer]
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)     # lines of exactly the width vanish

        # Shielding is off because the wide lines are part of the metal they are checked
        # against, which would hide every pair.
        pairs = wide.separation_check(metal, round(space / dbu), False, db.Metrics.Projection,
                                      None, round(run / dbu) + 1, None, False)
        markers[layer] += pairs.polygons()
    return {layer: region.merged().count() for layer, region in markers.items()}


def main(argv):
    if len(argv) != 2:
        print("usage: python -m jacora.rules GDS CELL", file=sys.stderr)
        return 2
    try:
        dbu, shapes = read_cell(*argv)
        violations, worst = latchup(dbu, shapes)
        spaces = wide_space(dbu, shapes)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    print(f"lub_violations = {violations}")
    print(f"lub_worst_distance_um = {worst:.3f}")
    print(f"wide_space_violations = {sum(spaces.values())}")
    for layer, count in spaces.items():
        print(f"wide_space_violations_{layer.lower()} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
