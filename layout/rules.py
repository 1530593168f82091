import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

TOP = "vref_core"

# drawing layers of the kit, as in sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

TIE_REACH = 20.0
DISC_POINTS = 512

# least space beside a line wider than width over a run longer than run
Tier = namedtuple("Tier", "layers width run space")

TIERS = [
    Tier(["Metal1"], 0.3, 1.0, 0.22),
    Tier(["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    Tier(["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    Tier(["TopMetal2"], 5.0, 50.0, 5.0),
]

Uncovered = namedtuple("Uncovered", "box area")
Untied = namedtuple("Untied", "box area well")
Crowded = namedtuple("Crowded", "layer tier space run box")


class LayoutError(Exception):
    pass


def load(path, top=TOP):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such layout file")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: the layout file is empty")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: the layout cannot be read ({error})") from None

    cell = layout.cell(top)
    if cell is None:
        names = ", ".join(sorted(top_cell.name for top_cell in layout.top_cells())) or "none"
        raise LayoutError(f"{path}: no cell {top} in the layout (top cells: {names})")
    if all(cell.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise LayoutError(f"{path}: cell {top} holds no shapes")
    return layout, cell


def region(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grid(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise LayoutError(f"{value} um is off the database grid of {dbu} um")
    return round(steps)


def disc(radius):
    # truncate toward the centre, so that the polygon lies inside the circle and never
    # credits a tie with more than its reach
    points = []
    for step in range(DISC_POINTS):
        angle = 2 * math.pi * step / DISC_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(cell):
    dbu = cell.layout().dbu
    activ = region(cell, "Activ")
    if activ.is_empty():
        raise LayoutError(f"cell {cell.name} holds no Activ")

    # N+ and substrate ties outside NWell
    outside = activ - region(cell, "NWell")
    psd = region(cell, "pSD")
    nplus = outside - psd
    ties = outside & psd

    # N+ beyond the reach of every tie
    covered = ties.minkowski_sum(disc(grid(TIE_REACH, dbu))).merged()
    uncovered = (nplus - covered).merged()

    found = [Uncovered(polygon.bbox().to_dtype(dbu), polygon.area() * dbu * dbu)
             for polygon in uncovered.each()]
    return sorted(found, key=lambda item: (item.box.left, item.box.bottom))


def well_latchup(cell):
    dbu = cell.layout().dbu
    activ = region(cell, "Activ")
    if activ.is_empty():
        raise LayoutError(f"cell {cell.name} holds no Activ")

    # P+ and well ties inside NWell
    nwell = region(cell, "NWell")
    inside = activ & nwell
    psd = region(cell, "pSD")
    pplus = inside & psd
    ties = inside - psd

    # P+ beyond the reach of every tie in its own well, since a tie in another well does not hold
    # this one's potential
    reach = disc(grid(TIE_REACH, dbu))
    found = []
    for well in nwell.each():
        well = db.Region(well)
        covered = (ties & well).minkowski_sum(reach).merged()
        uncovered = ((pplus & well) - covered).merged()
        box = well.bbox().to_dtype(dbu)
        found += [Untied(polygon.bbox().to_dtype(dbu), polygon.area() * dbu * dbu, box)
                  for polygon in uncovered.each()]
    return sorted(found, key=lambda item: (item.box.left, item.box.bottom))


def facing(pair):
    first, second = pair.first, pair.second
    length = first.length()
    along_x, along_y = first.dx() / length, first.dy() / length

    def along(point):
        return (point.x - first.p1.x) * along_x + (point.y - first.p1.y) * along_y

    start, end = along(second.p1), along(second.p2)
    low, high = max(min(start, end), 0.0), min(max(start, end), length)

    def on_first(position):
        return db.DPoint(first.p1.x + along_x * position, first.p1.y + along_y * position)

    def on_second(position):
        share = (position - start) / (end - start)
        return db.DPoint(second.p1.x + share * second.dx(), second.p1.y + share * second.dy())

    corners = [on_first(low), on_first(high), on_second(high), on_second(low)]
    return db.DPolygon(corners).to_itype(1), high - low


def crowded(metal, tier, dbu):
    half = grid(tier.width / 2, dbu)
    run = grid(tier.run, dbu)
    space = grid(tier.space, dbu)

    # parts strictly wider than the width
    wide = metal.sized(-half).sized(half)

    # keep the outline of the wide part and drop its cuts across narrower metal; the
    # margin of 2 grid steps keeps a sloped flank that the sizing moved by one step
    flanks = wide.edges().outside_part(metal.sized(-2))

    # check edges, because a shielded region check of metal against its wide part misses
    # two wide lines that face each other (the wide part's own edge shields the metal)
    pairs = flanks.separation_check(metal.edges(), space, False, db.Metrics.Euclidian,
                                    None, run + 1, None,
                                    db.ZeroDistanceMode.NeverIncludeZeroDistance)

    # one violation per gap, drawn where the edges face each other
    gaps = []
    for pair in pairs.each():
        polygon, length = facing(pair)
        if polygon.area() == 0:
            polygon = pair.polygon(0)
        gaps.append((db.Region(polygon), pair.distance(), length))

    merged = db.Region()
    for gap, _, _ in gaps:
        merged += gap

    found = []
    for piece in merged.merged().each():
        piece = db.Region(piece)
        members = [(distance, length) for gap, distance, length in gaps
                   if not gap.interacting(piece).is_empty()]
        found.append((min(distance for distance, _ in members) * dbu,
                      max(length for _, length in members) * dbu,
                      piece.bbox().to_dtype(dbu)))
    return found


def wide_spacing(cell):
    dbu = cell.layout().dbu
    metals = {name: region(cell, name) for name in METALS}
    if all(metal.is_empty() for metal in metals.values()):
        raise LayoutError(f"cell {cell.name} holds no metal")

    found = []
    for tier in TIERS:
        for name in tier.layers:
            for space, run, box in crowded(metals[name], tier, dbu):
                found.append(Crowded(name, tier, space, run, box))
    return found


def place(box):
    return f"x {box.left:.3f} to {box.right:.3f}, y {box.bottom:.3f} to {box.top:.3f}"


def describe_latchup(item):
    return (f"N+ beyond {TIE_REACH:g} um of a substrate tie at {place(item.box)} "
            f"({item.area:.3f} um2)")


def describe_well_latchup(item):
    return (f"P+ beyond {TIE_REACH:g} um of a tie in its NWell at {place(item.box)} "
            f"({item.area:.3f} um2, well at {place(item.well)})")


def describe_spacing(item):
    return (f"{item.layer} line wider than {item.tier.width:g} um: space {item.space:.3f} um "
            f"against {item.tier.space:g} um over a run of {item.run:.3f} um at {place(item.box)}")


RULES = {
    "lu_a": ("LU.a", well_latchup, describe_well_latchup),
    "lu_b": ("LU.b", latchup, describe_latchup),
    "wide_metal": ("wide-metal spacing", wide_spacing, describe_spacing),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.a, LU.b and the wide-metal spacing on a layout.")
    parser.add_argument("gds")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--rule", choices=sorted(RULES), action="append")
    args = parser.parse_args(argv)

    # keep the layout referenced, since its cells die with it
    try:
        layout, cell = load(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    status = 0
    for key in args.rule or list(RULES):
        name, measure, describe = RULES[key]
        try:
            found = measure(cell)
        except LayoutError as error:
            print(f"{name}: not measured, {error}")
            status = 2
            continue
        print(f"{name}: {len(found)} violation{'' if len(found) == 1 else 's'}")
        for item in found:
            print(f"  {describe(item)}")
        if found and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
