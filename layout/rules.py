#!/usr/bin/env python3
# ==============================================================================
# rules.py  LU.b and wide-metal spacing margins of a layout
# ==============================================================================
import argparse
import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers (layer, datatype)
# ------------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METAL = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rule values (um)
# ------------------------------------------------------------------------------
LU_B_REACH = 20.0

# group, kit rule, layers, line wider than, run above, space
SPACING = [
    ("m1_wide",      "M1.e",   ["Metal1"],                               0.30,  1.0, 0.22),
    ("m1_wide10",    "M1.f",   ["Metal1"],                              10.00, 10.0, 0.60),
    ("m2_5_wide",    "Mn.e",   ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39,  1.0, 0.24),
    ("m2_5_wide10",  "Mn.f",   ["Metal2", "Metal3", "Metal4", "Metal5"], 10.00, 10.0, 0.60),
    ("tm2_wide",     "TM2.bR", ["TopMetal2"],                            5.00, 50.0, 5.00),
]

# Neighbours are searched out to this many times the rule's space.
SEARCH = 10

# The polygon that stands for the disc reaches at most this far beyond the circle (dbu).
DISC_ERROR_DBU = 0.5


class RulesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as err:
        raise RulesError(f"cannot read {path}: {str(err).splitlines()[0]}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path} has no cell {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{path} has no top cell")
    if len(tops) > 1:
        names = " ".join(sorted(c.name for c in tops))
        raise RulesError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


def flat(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value_dbu):
    return value_dbu * layout.dbu


def dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b: reach of the substrate ties
# ------------------------------------------------------------------------------
def disc(radius, sides=None):
    # Vertices on a circle of radius / cos(pi / sides), so the polygon holds the whole disc.
    if sides is None:
        sides = 64
        while sides < 4096 and radius / math.cos(math.pi / sides) - radius > DISC_ERROR_DBU:
            sides *= 2
    outer = radius / math.cos(math.pi / sides)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / sides)),
                                round(outer * math.sin(2 * math.pi * (k + 0.5) / sides)))
                       for k in range(sides)])


def grown(ties, radius, sides=None):
    # Grow convex pieces: the Minkowski sum of a polygon with holes is slow in KLayout.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces.minkowski_sum(disc(radius, sides)).merged()


def covers(ties, areas, radius, sides=None):
    return (areas - grown(ties, radius, sides)).is_empty()


def lub(layout, cell):
    activ = flat(layout, cell, ACTIV)
    psd = flat(layout, cell, PSD)
    substrate = flat(layout, cell, NWELL) + flat(layout, cell, PWELL_BLOCK)
    areas = (activ - psd - flat(layout, cell, NSD_BLOCK) - substrate).merged()
    ties = ((activ & psd) - substrate).merged()

    if areas.is_empty():
        raise RulesError(f"LU.b: no N+ Activ outside NWell in {cell.name}, nothing to measure")
    if ties.is_empty():
        raise RulesError(f"LU.b: {areas.count()} N+ areas outside NWell in {cell.name} "
                         "but no substrate tie (pSD over Activ outside NWell)")

    # coarse bracket, 32-sided discs
    # A covered radius r bounds the distance to r / cos(pi / 32), an uncovered one to above r.
    sides = 32
    slack = 1 / math.cos(math.pi / sides)
    box = areas.bbox() + ties.bbox()
    limit = 2 * math.hypot(box.width(), box.height()) + 2
    low, high = 0, dbu(layout, 1.0)
    while not covers(ties, areas, high, sides):
        low, high = high, 2 * high
        if high > limit:
            raise RulesError("LU.b: the ties grown past the whole extent do not cover the N+ areas")
    while high - low > high * (slack - 1) + 1:
        middle = (low + high) // 2
        if covers(ties, areas, middle, sides):
            high = middle
        else:
            low = middle

    # fine bisection on the far part only
    # Every point outside the far part lies within low of a tie, and the farthest point lies
    # beyond low, so only the far part and the ties within reach of it are grown from here on.
    inner = int(low / slack)
    far = areas - grown(ties, inner, sides) if inner > 0 else areas
    high = math.ceil(high * slack) + 1
    near = ties.interacting(far.extents(high + 1))
    while high - low > 1:
        middle = (low + high) // 2
        if covers(near, far, middle):
            high = middle
        else:
            low = middle

    beyond = far - grown(near, low) if low > 0 else far
    farthest = (beyond if not beyond.is_empty() else far).bbox().center()
    return {
        "distance": high,
        "n_areas": areas.count(),
        "n_ties": ties.count(),
        "at": (um(layout, farthest.x), um(layout, farthest.y)),
    }


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
def closest_beside(layout, metal, wide, run, window):
    # Shielding stays off: with it on, a wide line's own edges hide its wide neighbours.
    pairs = metal.separation_check(wide, dbu(layout, window), False, db.Region.Euclidian, None,
                                   dbu(layout, run) + 1, None, False)
    if pairs.is_empty():
        return None, 0
    return min(pairs.each(), key=lambda pair: pair.distance()), pairs.count()


def wide_space(layout, cell, group):
    name, rule, layers, wider, run, space = group
    half = dbu(layout, wider / 2)
    result = {"n_lines": 0, "n_pairs": 0, "space": None, "layers": 0, "margin": None}
    for layer in layers:
        metal = flat(layout, cell, METAL[layer])
        if metal.is_empty():
            continue
        result["layers"] += 1
        lines = metal - flat(layout, cell, IND) if rule == "TM2.bR" else metal
        wide = lines.sized(-half).sized(half).merged()
        if wide.is_empty():
            continue
        result["n_lines"] += wide.count()
        closest, count = closest_beside(layout, metal, wide, run, SEARCH * space)
        result["n_pairs"] += count
        if closest is None:
            continue
        distance = closest.distance()
        if result["space"] is None or distance < result["space"]:
            center = closest.bbox().center()
            result["space"] = distance
            result["margin"] = um(layout, distance - dbu(layout, space))
            result["at"] = (layer, um(layout, center.x), um(layout, center.y))
    return result


# ------------------------------------------------------------------------------
# Both rules
# ------------------------------------------------------------------------------
def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    if cell.bbox().empty():
        raise RulesError(f"cell {cell.name} in {path} is empty")

    figures, notes = {}, []
    reach = lub(layout, cell)
    figures["lub_margin_um"] = um(layout, dbu(layout, LU_B_REACH) - reach["distance"])
    figures["lub_distance_um"] = um(layout, reach["distance"])
    figures["lub_n_areas"] = reach["n_areas"]
    figures["lub_n_ties"] = reach["n_ties"]
    notes.append("LU.b: farthest N+ point at ({:.3f}, {:.3f}) um".format(*reach["at"]))

    spacing = [wide_space(layout, cell, group) for group in SPACING]
    if not any(result["layers"] for result in spacing):
        raise RulesError(f"no shapes on Metal1 to Metal5 or TopMetal2 in {cell.name}, "
                         "wide-metal spacing has nothing to measure")
    for (name, rule, layers, wider, run, space), result in zip(SPACING, spacing):
        where = layers[0] if len(layers) == 1 else f"{layers[0]} to {layers[-1]}"
        if result["layers"] == 0:
            notes.append(f"{rule}: not applicable, no {where} in {cell.name}")
        elif result["n_lines"] == 0:
            notes.append(f"{rule}: not applicable, no {where} line wider than {wider:g} um")
        elif result["margin"] is None:
            notes.append(f"{rule}: not applicable, no neighbour within {SEARCH * space:g} um "
                         f"of the {result['n_lines']} wide {where} lines over a run above {run:g} um")
        else:
            figures[f"{name}_space_margin_um"] = result["margin"]
            notes.append("{}: closest space {:.3f} um on {} at ({:.3f}, {:.3f}) um".format(
                rule, um(layout, result["space"]), *result["at"]))
        figures[f"{name}_n_lines"] = result["n_lines"]
        figures[f"{name}_n_pairs"] = result["n_pairs"]
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules.py",
                                     description="LU.b and wide-metal spacing margins of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--fail-on-violation", action="store_true",
                        help="exit 1 when any margin is negative")
    args = parser.parse_args(argv)

    try:
        figures, notes = measure(args.gds, args.cell)
    except RulesError as err:
        print(f"rules.py: {err}", file=sys.stderr)
        return 2

    for note in notes:
        print(f"rules.py: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")

    violated = [name for name, value in figures.items() if name.endswith("_margin_um") and value < 0]
    if args.fail_on_violation and violated:
        print(f"rules.py: negative margin: {' '.join(violated)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
