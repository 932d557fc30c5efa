# Latch-up tie distance (LU.b) and wide-metal spacing, measured on a GDS
import math
import sys

import klayout.db as db

# Layer numbers of the kit's KLayout layer table
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

TIE_REACH_UM = 20.0

# Wide-metal rules as (layer, wider than, parallel run above, least space), in um
WIDE_RULES = [("metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(name, 0.39, 1.0, 0.24) for name in ("metal2", "metal3", "metal4", "metal5")]
WIDE_RULES += [(name, 10.0, 10.0, 0.6) for name in ("metal1", "metal2", "metal3", "metal4", "metal5")]
WIDE_RULES += [("topmetal2", 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def circle(radius, sides=64):
    # Inscribed polygon: the reach comes out up to r(1 - cos(pi/64)), 24 nm at 20 um, short, never long.
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def latchup(layout, top):
    """N+ areas outside an N-well with some part beyond the reach of every substrate tie."""
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    pplus = activ & region(layout, top, PSD)
    nplus = (activ - pplus - region(layout, top, NSD_BLOCK)) - nwell

    # A tie is P+ outside any well with a contact on it.
    ties = (pplus - nwell).interacting(region(layout, top, CONT))

    reach = ties.minkowski_sum(circle(TIE_REACH_UM / layout.dbu))
    reach.merge()
    far = nplus - reach
    return {"lu_b_nplus_areas": nplus.count(), "lu_b_ties": ties.count(),
            "lu_b_errors": nplus.interacting(far).count()}


def undirected(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def wide_spacing(layout, top):
    """Spaces narrower than a wide-line rule, beside the part of a line wider than its threshold."""
    figures = {}
    total = 0
    wide_lines = 0
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, top, METALS[name])
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        wide_lines += wide.count()

        # Edges, not polygons: a region check between two overlapping layers misses two wide lines side by side.
        wide_edges = wide.edges() & metal.edges()
        pairs = metal.edges().separation_check(wide_edges, round(space / layout.dbu), False, db.Edges.Euclidian,
                                               None, round(run / layout.dbu) + 1, None)
        # Each place is found from both sides where both lines are wide; count it once.
        places = {tuple(sorted(undirected(edge) for edge in (pair.first, pair.second))) for pair in pairs.each()}

        key = f"{name}_wide_space_errors"
        figures[key] = figures.get(key, 0) + len(places)
        total += len(places)
    figures["wide_lines"] = wide_lines
    figures["wide_space_errors"] = total
    return figures


def measure(path, top_name=None):
    layout, top = load(path, top_name)
    figures = latchup(layout, top)
    figures.update(wide_spacing(layout, top))
    return figures


def measure_blocks(blocks):
    """Figures of several blocks, each under its top cell's name, and the error counts summed."""
    figures = {"lu_b_errors": 0, "wide_space_errors": 0}
    for block in blocks:
        path, _, top_name = block.rpartition(":")
        if not path or not top_name:
            raise RuleError(f"{block}: not GDS:TOP")
        for name, value in measure(path, top_name).items():
            figures[f"{top_name}_{name}"] = value
            if name in ("lu_b_errors", "wide_space_errors"):
                figures[name] += value
    return figures


def main(arguments):
    blocks = arguments[0] == "--blocks" if arguments else False
    if (blocks and len(arguments) < 2) or (not blocks and len(arguments) not in (1, 2)):
        print("usage: rules.py GDS [TOP] | rules.py --blocks GDS:TOP ...", file=sys.stderr)
        return 2
    try:
        figures = measure_blocks(arguments[1:]) if blocks else measure(*arguments)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
