#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py : latch-up tie distance and wide-metal spacing
# ==============================================================================

import math
import sys

import klayout.db as db

# ------------------------------------------------------------------ layers
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
CONT      = (6, 0)
METALS    = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
             "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# ------------------------------------------------------------------ rules, um
TIE_REACH = 20.0
# name, layer, wider than, parallel run above, least space
SPACINGS = [("M1.e",  "Metal1",    0.30,  1.0, 0.22),
            ("M1.f",  "Metal1",   10.0,  10.0, 0.60)]
SPACINGS += [(f"M{level}.{rule}", f"Metal{level}", width, run, space)
             for level in range(2, 6)
             for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.60))]
SPACINGS += [("TM2.e", "TopMetal2", 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------ LU.b

def far_from_ties(layout, top):
    """N+ active outside any n-well that lies beyond reach of every substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)

    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return db.Region()
    if ties.is_empty():
        return nplus

    # A 64-gon inscribed in the reach circle, so the reach is never overstated.
    radius = TIE_REACH / layout.dbu * math.cos(math.pi / 64)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    reach = ties.minkowski_sum(circle).merged()
    return nplus - reach


# ------------------------------------------------------------------ wide-metal spacing

def close_to_wide(layout, top, layer, width, run, space):
    """Edge pairs closer than space beside lines wider than width, over runs above run."""
    metal = region(layout, top, METALS[layer])
    half = int(round(width / 2 / layout.dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()
    limit = int(round(space / layout.dbu))
    projection = int(round(run / layout.dbu)) + 1
    return metal.separation_check(wide, limit, False, db.Metrics.Euclidian, None, projection, None)


def check(path):
    layout, top = load(path)
    if all(top.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise RuleError(f"{path}: the layout holds no shapes")

    found = {}
    far = far_from_ties(layout, top)
    found["LU.b"] = [polygon.bbox() for polygon in far.each()]
    for name, layer, width, run, space in SPACINGS:
        pairs = close_to_wide(layout, top, layer, width, run, space)
        found[name] = [pair.bbox() for pair in pairs.each()]
    return layout, found


def main(argv):
    if len(argv) != 2:
        print("usage: kit_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        layout, found = check(argv[1])
    except RuleError as error:
        print(f"kit rules: {error}", file=sys.stderr)
        return 1

    total = 0
    for name, boxes in found.items():
        print(f"{name:<6} {len(boxes)} violations")
        for box in boxes[:10]:
            print(f"       at {box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
                  f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f} um")
        total += len(boxes)
    print(f"kit rules: {total} violations in {argv[1]}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
