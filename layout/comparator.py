# ==============================================================================
# comparator.py : drawn comparator with SR latch and clock buffers
# ==============================================================================

import os

import pya

# ------------------------------------------------------------------ devices
# One line a schematic device: kind, total width and length in um, fingers,
# then drain, gate and source. Bodies are vss for nMOS and vdd for pMOS.
# Every finger is a separate single-gate PCell of width W / fingers.

DEVICES = {
    # clock buffers
    "clk_an":  ("nmos", 0.6,  0.13, 1, "ckb",      "clk",      "vss"),
    "clk_ap":  ("pmos", 1.4,  0.13, 1, "ckb",      "clk",      "vdd"),
    "clk_bn":  ("nmos", 0.8,  0.13, 1, "ck",       "ckb",      "vss"),
    "clk_bp":  ("pmos", 1.8,  0.13, 1, "ck",       "ckb",      "vdd"),

    # first stage
    "tail1":   ("nmos", 4.0,  0.13, 2, "tail1",    "ck",       "vss"),
    "sw_p":    ("nmos", 10.0, 0.3,  4, "src_p",    "stage1_n", "tail1"),
    "sw_n":    ("nmos", 10.0, 0.3,  4, "src_n",    "stage1_p", "tail1"),
    "in_p":    ("nmos", 8.0,  0.5,  4, "stage1_p", "inp",      "src_p"),
    "in_n":    ("nmos", 8.0,  0.5,  4, "stage1_n", "inn",      "src_n"),
    "pre_p":   ("pmos", 0.5,  0.13, 1, "stage1_p", "ck",       "vdd"),
    "pre_n":   ("pmos", 0.5,  0.13, 1, "stage1_n", "ck",       "vdd"),
    "ctl_p":   ("pmos", 6.0,  0.3,  2, "stage1_p", "stage1_n", "vdd"),
    "ctl_n":   ("pmos", 6.0,  0.3,  2, "stage1_n", "stage1_p", "vdd"),

    # second stage
    "tail2":   ("pmos", 2.0,  0.13, 2, "tail2",    "ckb",      "vdd"),
    "rst_p":   ("nmos", 3.0,  0.3,  2, "latch_p",  "stage1_p", "vss"),
    "rst_n":   ("nmos", 3.0,  0.3,  2, "latch_n",  "stage1_n", "vss"),
    "kick_p":  ("nmos", 1.5,  0.13, 1, "latch_p",  "stage1_n", "latch_p"),
    "kick_n":  ("nmos", 1.5,  0.13, 1, "latch_n",  "stage1_p", "latch_n"),
    "lat_pp":  ("pmos", 2.0,  0.3,  2, "latch_p",  "latch_n",  "tail2"),
    "lat_pn":  ("pmos", 2.0,  0.3,  2, "latch_n",  "latch_p",  "tail2"),
    "lat_np":  ("nmos", 2.0,  0.3,  2, "latch_p",  "latch_n",  "vss"),
    "lat_nn":  ("nmos", 2.0,  0.3,  2, "latch_n",  "latch_p",  "vss"),

    # SR latch
    "srp_p1":  ("pmos", 1.2,  0.13, 1, "srp_mid",  "latch_n",  "vdd"),
    "srp_p2":  ("pmos", 1.2,  0.13, 1, "outp",     "outn",     "srp_mid"),
    "srp_n1":  ("nmos", 0.5,  0.13, 1, "outp",     "latch_n",  "vss"),
    "srp_n2":  ("nmos", 0.5,  0.13, 1, "outp",     "outn",     "vss"),
    "srn_p1":  ("pmos", 1.2,  0.13, 1, "srn_mid",  "latch_p",  "vdd"),
    "srn_p2":  ("pmos", 1.2,  0.13, 1, "outn",     "outp",     "srn_mid"),
    "srn_n1":  ("nmos", 0.5,  0.13, 1, "outn",     "latch_p",  "vss"),
    "srn_n2":  ("nmos", 0.5,  0.13, 1, "outn",     "outp",     "vss"),
}

# ------------------------------------------------------------------ floorplan
# Rows from bottom to top, each a list of groups placed left to right:
#   ("centroid", a, b)     fingers of a and b as ABBA BAAB ...
#   ("pair", a, b)         ABAB ..., interdigitated
#   ("centroid", a, b, 1)  the first half of that sequence, 2 the second,
#                          so that other devices can sit at its centre
#   ("dummies", a, b)      a centroid with a dummy of a's finger at each end
#   ("split", a)           half of a's fingers here, the rest at the next
#                          ("split", a) of the row
#   ("single", a ...)      every finger of each device in turn
# A substrate or well tie closes both ends of every row, at the cell's edges.

ROWS = [
    [("centroid", "sw_p", "sw_n", 1), ("single", "tail1"),
     ("centroid", "sw_p", "sw_n", 2)],
    [("dummies", "in_p", "in_n")],
    [("pair", "rst_p", "rst_n", 1), ("single", "kick_p", "kick_n"),
     ("pair", "rst_p", "rst_n", 2)],
    [("single", "clk_an", "clk_bn")],
    [("single", "clk_ap", "clk_bp")],
    [("pair", "ctl_p", "ctl_n", 1), ("single", "pre_p", "pre_n"),
     ("pair", "ctl_p", "ctl_n", 2)],
    [("pair", "lat_pp", "lat_pn", 1), ("single", "tail2"),
     ("pair", "lat_pp", "lat_pn", 2)],
    [("pair", "lat_np", "lat_nn")],
    [("single", "srp_n1", "srp_n2", "srn_n2", "srn_n1")],
    [("single", "srp_p1", "srp_p2", "srn_p2", "srn_p1")],
]

# Nets drawn as mirror images about the cell's centre line
PAIRS = [("stage1_p", "stage1_n"), ("latch_p", "latch_n"), ("src_p", "src_n"),
         ("inp", "inn"), ("outp", "outn"), ("srp_mid", "srn_mid")]
PAIRED = [net for pair in PAIRS for net in pair]

# Metal3 trunks from the middle outwards: the first net on the centre line,
# then pairs mirrored about it, each as near the middle as the trunks
# already placed allow. An unpaired net named twice gets two mirrored
# trunks, so that it loads both halves alike.
TRUNKS = ["ck", ("stage1_p", "stage1_n"), ("latch_p", "latch_n"), ("ckb", "ckb"),
          ("src_p", "src_n"), ("outp", "outn"), ("clk", "clk")]

PORTS = ["inp", "inn", "clk", "outp", "outn", "vdd", "vss"]
LABELLED = PORTS + ["stage1_p", "stage1_n", "latch_p", "latch_n"]
SUPPLIES = ["vss", "vdd"]

# ------------------------------------------------------------------ rules
# Dimensions in um. Signal wires are minimum width; supply wires stay below
# 0.39 um so that no wide-metal spacing rule applies.

UNIT_GAP    = 0.25      # active to active between fingers
TIE_GAP     = 1.00      # tie to device, clear of the tie's buried layer
TIE_WIDTH   = 1.00      # NBL.a asks 1 um for an ntap1
STRAP_PITCH = 0.50      # Metal2 straps over a row
LINE_PITCH  = 0.60      # Metal1 gate lines under a row
TRUNK_PITCH = 0.60      # Metal3 trunks
TRUNK_STEP  = 1.20      # between signal trunks
WIRE        = 0.20
SUPPLY_WIRE = 0.38
VIA         = 0.19
CONT        = 0.16
ROW_GAP     = 0.60

OUTPUT = os.environ.get("COMPARATOR_GDS", "build/gds/comparator.gds")

# ------------------------------------------------------------------ layers

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("comparator")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "pSD": (14, 0), "nBuLay": (32, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}


def dbu(value):
    return int(round(value / ly.dbu))


def grid(value):
    return 5 * int(round(value / ly.dbu / 5))


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.Box(grid(min(x1, x2)), grid(min(y1, y2)),
                                        grid(max(x1, x2)), grid(max(y1, y2))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ------------------------------------------------------------------ PCells

_pcells = {}


def pcell(name, **params):
    key = (name,) + tuple(sorted(params.items()))
    if key not in _pcells:
        cell = ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit("no PCell %s in SG13_dev" % name)
        _pcells[key] = cell
    return _pcells[key]


def shapes_of(cell, layer):
    index = ly.find_layer(*LAYERS[layer])
    found = {}
    for shape in cell.shapes(index).each():
        b = shape.bbox()
        found[(b.left, b.bottom, b.right, b.top)] = b
    return [found[k] for k in sorted(found)]


def um(b):
    return (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)


def bbox_of(cell, layer):
    return um(pya.Region(shapes_of(cell, layer)).bbox())


def finger_width(name):
    kind, width, length, fingers = DEVICES[name][:4]
    each = round(width / fingers, 3)
    if abs(each * fingers - width) > 1e-9 or abs(each * 100 - round(each * 100)) > 1e-6:
        raise SystemExit("%s: %g um in %d fingers is off the 10 nm grid" % (name, width, fingers))
    return each


# ------------------------------------------------------------------ units
# A unit is one finger or one tie, placed by the lower left corner of its
# active area. It reports its pins: ("strip", x, bottom, top, net) for a
# source, drain or tie, ("gate", x, y, half width, net) for a gate, where y
# is the lower end of the PCell's poly.

class Unit:
    def __init__(self, kind, width, length, nets):
        self.kind = kind
        self.nets = nets
        if kind in ("nmos", "pmos"):
            self.cell = pcell(kind, w="%gu" % width, l="%gu" % length, ng="1")
            self.active = bbox_of(self.cell, "Activ")

    def tie(self):
        return self.kind in ("ptap1", "ntap1")

    def size_tie(self, height):
        self.cell = pcell(self.kind, w="%gu" % TIE_WIDTH, l="%gu" % height)
        self.active = bbox_of(self.cell, "Activ")

    def width(self):
        return self.active[2] - self.active[0]

    def height(self):
        return self.active[3] - self.active[1]

    def place(self, x, y, mirror=False):
        # a mirrored unit is flipped about its vertical axis
        dy = y - self.active[1]
        if mirror:
            dx = x + self.active[2]
            trans = pya.Trans(pya.Trans.M90, dbu(dx), dbu(dy))
        else:
            dx = x - self.active[0]
            trans = pya.Trans(pya.Point(dbu(dx), dbu(dy)))
        top.insert(pya.CellInstArray(self.cell.cell_index(), trans))

        def at(left, right):
            return dx - (left + right) / 2 if mirror else dx + (left + right) / 2

        if self.tie():
            metal = bbox_of(self.cell, "Metal1")
            return [("strip", at(metal[0], metal[2]), metal[1] + dy, metal[3] + dy,
                     self.nets[0])]
        strips = shapes_of(self.cell, "Metal1")
        source, drain = um(strips[0]), um(strips[-1])
        poly = bbox_of(self.cell, "GatPoly")
        pins = []
        for strip, net in ((source, self.nets[2]), (drain, self.nets[0])):
            pins.append(("strip", at(strip[0], strip[2]), strip[1] + dy, strip[3] + dy, net))
        pins.append(("gate", at(poly[0], poly[2]), poly[1] + dy,
                     (poly[2] - poly[0]) / 2, self.nets[1]))
        return pins


def centroid_order(a, b, count):
    pattern = []
    for k in range(count // 2):
        pattern += [a, b, b, a] if k % 2 == 0 else [b, a, a, b]
    if count % 2:
        pattern += [a, b]
    return pattern


def expand(group, taken):
    kind, names = group[0], group[1:]
    if kind in ("centroid", "pair", "dummies"):
        a, b = names[:2]
        if DEVICES[a][3] != DEVICES[b][3]:
            raise SystemExit("%s and %s differ in fingers" % (a, b))
        count = DEVICES[a][3]
        if kind == "pair":
            order = [x for k in range(count) for x in (a, b)]
        else:
            order = centroid_order(a, b, count)
        if len(names) == 3:
            half = len(order) // 2
            order = order[:half] if names[2] == 1 else order[half:]
        if kind == "dummies":
            order = ["dummy:" + a] + order + ["dummy:" + a]
        return order
    if kind == "split":
        fingers = DEVICES[names[0]][3]
        share = fingers // 2 if names[0] not in taken else fingers - fingers // 2
        taken.add(names[0])
        return [names[0]] * share
    if kind == "single":
        return [n for n in names for k in range(DEVICES[n][3])]
    raise SystemExit("unknown group %s" % kind)


def make_unit(token):
    if token.startswith("dummy:"):
        kind, width, length = DEVICES[token[6:]][:3]
        tied = "vss" if kind == "nmos" else "vdd"
        return Unit(kind, finger_width(token[6:]), length, (tied, tied, tied))
    kind, width, length, fingers, drain, gate, source = DEVICES[token]
    return Unit(kind, finger_width(token), length, (drain, gate, source))


def ordered(nets, supply):
    # Pair members mirror each other about the middle of the stack, so that
    # both nets of a pair see the same neighbours. The middle holds a lone
    # unpaired net where the supply has no pin in the row, else the
    # unpaired nets between two supply wires, or the supply alone.
    firsts = [a for a, b in PAIRS if a in nets]
    seconds = [b for a, b in PAIRS if b in nets]
    others = [n for n in nets if n not in firsts + seconds + [supply]]
    if not firsts:
        return others + ([supply] if supply in nets else [])
    if len(others) == 1 and supply not in nets:
        middle = others
    else:
        middle = [supply] + others + [supply] if others else [supply]
    return firsts + middle + seconds[::-1]


# ------------------------------------------------------------------ rows

rows = []
placed = {name: 0 for name in DEVICES}
for number, groups in enumerate(ROWS):
    taken = set()
    tokens = [t for g in groups for t in expand(g, taken)]
    for t in tokens:
        if not t.startswith("dummy:"):
            placed[t] += 1
    units = [make_unit(t) for t in tokens]
    kinds = {u.kind for u in units}
    if len(kinds) != 1:
        raise SystemExit("row mixes %s" % sorted(kinds))
    kind = kinds.pop()
    supply = "vss" if kind == "nmos" else "vdd"
    drains = [n for u in units for n in (u.nets[2], u.nets[0])] + [supply]
    gates = [u.nets[1] for u in units]
    straps = ordered(list(dict.fromkeys(drains)), supply)
    lines = ordered(list(dict.fromkeys(gates)), supply)
    # The net of a pair that lies nearer the fingers is loaded differently
    # from the one farther off, so the stacks turn over from row to row.
    if number % 2 == 0:
        straps, lines = straps[::-1], lines[::-1]
    # the straps are centred on the tallest finger, so that the nets of a
    # pair lie alike over the devices
    tallest = max(u.height() for u in units)
    first = max(0.05, (tallest - (len(straps) - 1) * STRAP_PITCH) / 2)
    zone = max(tallest, first + (len(straps) - 1) * STRAP_PITCH + 0.25)
    ties = [Unit("ptap1" if kind == "nmos" else "ntap1", 0, 0, (supply,)) for k in range(2)]
    for t in ties:
        t.size_tie(zone)
    rows.append({"kind": kind, "units": units, "ties": ties, "supply": supply, "first": first,
                 "straps": straps, "lines": lines, "zone": zone})

for name, count in placed.items():
    if count != DEVICES[name][3]:
        raise SystemExit("%s: %d fingers placed, %d in the table" % (name, count, DEVICES[name][3]))


def row_width(row):
    inner = sum(u.width() for u in row["units"]) + UNIT_GAP * (len(row["units"]) - 1)
    return inner + 2 * (TIE_WIDTH + TIE_GAP)


cell_width = max(row_width(r) for r in rows)
centre = grid(cell_width / 2) * ly.dbu

# ------------------------------------------------------------------ placement
# Sources, drains and ties reach Metal2 straps laid over the row; gates run
# down in poly to Metal1 lines under it. Fingers right of the centre line
# are mirrored, so that the right half of the cell is the mirror image of
# the left and each device of a pair has half its fingers each way. Paired
# nets' strips and gates run the full depth, so that both nets of a pair
# cross the same wires.

wires = []            # [layer, y, net, xs]
y = 0.0
for row in rows:
    lines, straps = row["lines"], row["straps"]
    base = y + 0.25 + len(lines) * LINE_PITCH
    # ties stand in two columns at the cell's edges, devices centred
    row["tie_x"] = (0.0, cell_width - TIE_WIDTH)
    pins = row["ties"][0].place(row["tie_x"][0], base)
    pins += row["ties"][1].place(row["tie_x"][1], base)
    x = (cell_width - row_width(row)) / 2 + TIE_WIDTH + TIE_GAP
    first = x
    for unit in row["units"]:
        pins += unit.place(x, base, mirror=x + unit.width() / 2 > centre + 0.01)
        x += unit.width() + UNIT_GAP
    last = x - UNIT_GAP
    row["base"] = base

    strap_y, line_y, row["wires"] = {}, {}, []
    for k, net in enumerate(straps):
        sy = base + row["first"] + k * STRAP_PITCH
        strap_y.setdefault(net, sy)
        row["wires"].append(["Metal2", sy, net, []])
    for k, net in enumerate(lines):
        gy = base - 0.55 - k * LINE_PITCH
        line_y.setdefault(net, gy)
        row["wires"].append(["Metal1", gy, net, []])
    wires += row["wires"]
    strap_top = max([strap_y[n] for n in strap_y if n in PAIRED], default=None)
    line_bottom = min([line_y[n] for n in line_y if n in PAIRED], default=None)
    index = {(w[0], w[1]): w for w in row["wires"]}

    for pin in pins:
        if pin[0] == "strip":
            kind, px, bottom, top_, net = pin
            sy = strap_y[net]
            reach = strap_top if net in PAIRED else sy
            if reach + 0.105 > top_:
                box("Metal1", px - 0.08, top_ - 0.1, px + 0.08, reach + 0.105)
            box("Metal1", px - 0.145, sy - 0.105, px + 0.145, sy + 0.105)
            square("Via1", px, sy, VIA)
            index[("Metal2", sy)][3].append(px)
        else:
            kind, px, py, half, net = pin
            ly_ = line_y[net]
            reach = line_bottom if net in PAIRED else ly_
            box("GatPoly", px - half, reach - 0.15, px + half, py + 0.01)
            square("GatPoly", px, ly_, 0.30)
            square("Cont", px, ly_, CONT)
            index[("Metal1", ly_)][3].append(px)

    if row["kind"] == "pmos":
        # one pSD over the row: the PCells' own leave notches under pSD.b
        tallest = max(u.height() for u in row["units"])
        box("pSD", first - 0.18, base - 0.30, last + 0.18, base + tallest + 0.30)
        row["well"] = (-0.5, base - 0.62, cell_width + 0.5, base + row["zone"] + 0.62)
        box("NWell", *row["well"])
    y = base + row["zone"] + ROW_GAP

cell_height = y - ROW_GAP

# Wells of neighbouring pMOS rows are joined, to avoid a gap under NW.b,
# and so are the buried layers that the ntap1 PCell draws under its ties,
# which would otherwise break NBL.b.
for lower, upper in zip(rows, rows[1:]):
    if "well" in lower and "well" in upper:
        box("NWell", max(lower["well"][0], upper["well"][0]), lower["well"][3],
            min(lower["well"][2], upper["well"][2]), upper["well"][1])
        for x_tie in lower["tie_x"]:
            box("nBuLay", x_tie - 0.24, lower["base"] + lower["zone"],
                x_tie + TIE_WIDTH + 0.24, upper["base"])

# ------------------------------------------------------------------ trunks
# Nets on more than one wire rise on Metal3, in the order of TRUNKS.
# Supplies have a trunk at each side of the cell.

by_net = {}
for w in wires:
    by_net.setdefault(w[2], []).append(w)

trunks = {"vss": [-TRUNK_PITCH, cell_width + TRUNK_PITCH],
          "vdd": [-2 * TRUNK_PITCH, cell_width + 2 * TRUNK_PITCH]}
routed = [n for n in by_net if n not in SUPPLIES and len(by_net[n]) > 1]
# A trunk takes the innermost step that is free over its height.
spans = {}
for net, found in by_net.items():
    spans[net] = (min(w[1] for w in found) - 1.0, max(w[1] for w in found) + 1.0)
busy = {}
for entry in TRUNKS:
    names = entry if isinstance(entry, tuple) else (entry,)
    names = [n for n in names if n in routed]
    if not names:
        continue
    low = min(spans[n][0] for n in names)
    high = max(spans[n][1] for n in names)
    step = 0 if not isinstance(entry, tuple) else 1
    while any(low < b and a < high for a, b in busy.get(step, [])):
        step += 1
    busy.setdefault(step, []).append((low, high))
    if not isinstance(entry, tuple):
        trunks[entry] = [centre + step * TRUNK_STEP]
        continue
    trunks.setdefault(entry[0], []).append(centre - step * TRUNK_STEP)
    trunks.setdefault(entry[1], []).append(centre + step * TRUNK_STEP)
missing = [n for n in routed if n not in trunks]
if missing:
    raise SystemExit("no trunk for %s" % ", ".join(missing))
for net, xs in trunks.items():
    if net not in SUPPLIES and not 0 < min(xs) <= max(xs) < cell_width:
        raise SystemExit("trunk of %s falls outside the cell" % net)

# ------------------------------------------------------------------ wires
# Supply wires run from trunk to trunk. The two nets of a pair share one
# extent in each row, so that they are equally long.

for w in wires:
    ends = w[3] + trunks.get(w[2], [])
    if w[2] in SUPPLIES:
        ends = trunks[w[2]]
    w.append([min(ends) - 0.2, max(ends) + 0.2])
for row in rows:
    for a, b in PAIRS:
        for layer in ("Metal1", "Metal2"):
            found = [w for w in row["wires"] if w[0] == layer and w[2] in (a, b)]
            if len(found) == 2:
                left = min(w[4][0] for w in found)
                right = max(w[4][1] for w in found)
                for w in found:
                    w[4] = [left, right]

for layer, wy, net, xs, (left, right) in wires:
    width = SUPPLY_WIRE if net in SUPPLIES else WIRE
    if layer == "Metal1":
        width = max(width, 0.26)
    if right - left < 0.8:
        middle = (left + right) / 2
        left, right = middle - 0.4, middle + 0.4
    box(layer, left, wy - width / 2, right, wy + width / 2)
    for tx in trunks.get(net, []):
        if net not in routed and net not in SUPPLIES:
            continue
        if layer == "Metal1":
            square("Via1", tx, wy, VIA)
            box("Metal2", tx - 0.145, wy - 0.25, tx + 0.145, wy + 0.25)
        square("Via2", tx, wy, VIA)

for net, xs in trunks.items():
    if net not in routed and net not in SUPPLIES:
        continue
    ys = [w[1] for w in by_net[net]]
    width = SUPPLY_WIRE if net in SUPPLIES else WIRE
    for tx in xs:
        box("Metal3", tx - width / 2, min(ys) - 0.15, tx + width / 2, max(ys) + 0.15)

# ------------------------------------------------------------------ labels
# Every port and the probed inner nets, on their trunk or else on the
# lowest wire that carries them

for net in LABELLED:
    if net not in by_net:
        raise SystemExit("net %s is not drawn" % net)
    wire = min(by_net[net], key=lambda w: w[1])
    if net in trunks and (net in routed or net in SUPPLIES):
        layer, lx, ly_ = "Metal3", trunks[net][0], wire[1]
    else:
        layer, lx, ly_ = wire[0], sorted(wire[3])[len(wire[3]) // 2], wire[1]
    box(layer + ".pin", lx - 0.1, ly_ - 0.1, lx + 0.1, ly_ + 0.1)
    top.shapes(L[layer + ".text"]).insert(pya.Text(net, pya.Trans(pya.Point(dbu(lx), dbu(ly_)))))

# ------------------------------------------------------------------ output

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
ly.write(OUTPUT)
size = top.dbbox()
print("comparator: %.2f um x %.2f um, %s" % (size.width(), size.height(), OUTPUT))
