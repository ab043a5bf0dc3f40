# ==============================================================================
# comparator.py : drawn comparator with SR latch and clock buffers
# ==============================================================================

import itertools
import math
import os
import sys

import pya



def fail(message):
    # KLayout drops the message of a SystemExit and exits 0
    print("comparator.py: %s" % message, file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------ devices
# One line a schematic device: kind, total width and length in um, fingers,
# then drain, gate and source. Bodies are vss for nMOS and vdd for pMOS.
# Every finger is a separate single-gate PCell of width W / fingers. Pairs
# drawn in common centroid in one row need a multiple of four fingers,
# pairs drawn as quads over two rows an even number.

DEVICES = {
    # clock buffers
    "clk_an":  ("nmos", 0.6,  0.13, 2, "ckb",      "clk",      "vss"),
    "clk_ap":  ("pmos", 1.4,  0.13, 2, "ckb",      "clk",      "vdd"),
    "clk_bn":  ("nmos", 0.8,  0.13, 2, "ck",       "ckb",      "vss"),
    "clk_bp":  ("pmos", 1.8,  0.13, 2, "ck",       "ckb",      "vdd"),

    # first stage
    "tail1":   ("nmos", 2.0,  0.13, 2, "tail1",    "ck",       "vss"),
    "sw_p":    ("nmos", 16.0, 0.2,  4, "src_p",    "stage1_n", "tail1"),
    "sw_n":    ("nmos", 16.0, 0.2,  4, "src_n",    "stage1_p", "tail1"),
    "in_p":    ("nmos", 21.0, 0.25, 4, "stage1_p", "inp",      "src_p"),
    "in_n":    ("nmos", 21.0, 0.25, 4, "stage1_n", "inn",      "src_n"),
    "pre_p":   ("pmos", 7.0,  0.13, 1, "stage1_p", "ck",       "vdd"),
    "pre_n":   ("pmos", 7.0,  0.13, 1, "stage1_n", "ck",       "vdd"),
    "ctl_p":   ("pmos", 6.0,  0.3,  4, "stage1_p", "stage1_n", "vdd"),
    "ctl_n":   ("pmos", 6.0,  0.3,  4, "stage1_n", "stage1_p", "vdd"),

    # second stage
    "tail2":   ("pmos", 2.0,  0.13, 2, "tail2",    "ckb",      "vdd"),
    "rst_p":   ("nmos", 3.0,  0.3,  2, "latch_p",  "stage1_p", "vss"),
    "rst_n":   ("nmos", 3.0,  0.3,  2, "latch_n",  "stage1_n", "vss"),
    "kick_p":  ("nmos", 3.0,  0.13, 1, "kd_p",     "stage1_n", "latch_p"),
    "kick_n":  ("nmos", 3.0,  0.13, 1, "kd_n",     "stage1_p", "latch_n"),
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

# The twin is the conventional double tail: no control or switching pair,
# and the input pair's sources on the first tail.
TWIN = os.environ.get("COMPARATOR_VARIANT", "") == "twin"
if TWIN:
    for name in ("ctl_p", "ctl_n", "sw_p", "sw_n"):
        del DEVICES[name]
    for name in ("in_p", "in_n"):
        DEVICES[name] = DEVICES[name][:6] + ("tail1",)
CELL = "comparator_twin" if TWIN else "comparator"
OUTPUT = os.environ.get("COMPARATOR_GDS", "build/gds/%s.gds" % CELL)

# ------------------------------------------------------------------ floorplan
# Rows of one kind of transistor and the channels between them, from the
# bottom up. A row lists the groups of its left half, from the left edge to
# the centre line, and its right half is the mirror image with every device
# and net exchanged for its twin:
#   ("centroid", a, b)  a and b as ABBA, so that the row reads ABBA BAAB
#   ("quad", a)         half the fingers of a, whose twin b takes the same
#                       places in another row of the plan listed as
#                       ("quad", b), so that the two rows read AB over BA
#   ("half", a ...)     every finger of a device whose twin is another
#                       device, half the fingers of one that is its own twin
#   ("dummy", a)        a poly stripe at the pitch of a's fingers
# and the nets strapped in Metal2 over its fingers, bottom to top, packed
# against the edge where the fingers stand. Channels list their tracks
# bottom to top. None leaves a track free. Gates reach a line in the
# channel next to the row that holds their net, sources and drains a strap
# over the row or else a track in a neighbouring channel. Nets named
# together in one track share it side by side, mirror images about the
# centre line. The two nets of a pair on neighbouring tracks are twisted at
# the centre line, and a channel that lists a pair twice twists it once
# each way round. A row's gates take the nearest track of their net.

PLAN = [
    ("channel", ["inp", "inn"]),
    ("row", "nmos", [("dummy", "in_p"), ("centroid", "in_p", "in_n")],
     ["stage1_p", None, None, None, "stage1_n"]),
    ("channel", ["tail1"] if TWIN else ["src_p", None, "src_n"]),
    ("row", "nmos", [("centroid", "sw_p", "sw_n"), ("half", "tail1")],
     ["vss"] + ([] if TWIN else ["tail1"])),
    ("channel", ["ck", "stage1_p", None, "stage1_n"]),
    ("row", "pmos", [("centroid", "ctl_p", "ctl_n"), ("half", "pre_p")],
     [("stage1_p", "stage1_n"), "vdd"] if TWIN
     else ["stage1_n", None, None, None, "stage1_p", None, None, None, "vdd"]),
    ("channel", []),
    ("row", "nmos", [("half", "kick_p"), ("quad", "rst_p"), ("quad", "lat_np")],
     ["vss", None, ("latch_p", "latch_n")]),
    ("channel", ["stage1_p", None, "stage1_n", None, None, "latch_n", None, "latch_p"]),
    ("row", "nmos", [("quad", "rst_n"), ("quad", "lat_nn")], [("latch_n", "latch_p"), None, "vss"]),
    ("channel", []),
    ("row", "pmos", [("quad", "lat_pp")], ["tail2", None, ("latch_p", "latch_n")]),
    ("channel", ["latch_n", None, "latch_p"]),
    ("row", "pmos", [("half", "tail2"), ("quad", "lat_pn")],
     [("latch_n", "latch_p"), None, "vdd", "tail2"]),
    ("channel", ["ckb"]),
    ("row", "pmos", [("half", "srp_p1", "srp_p2")],
     ["vdd", ("srp_mid", "srn_mid"), ("outp", "outn")]),
    ("channel", [("latch_n", "latch_p"), "outp", "outn", "outn", "outp"]),
    ("row", "nmos", [("half", "srp_n1", "srp_n2")], [("outp", "outn"), "vss"]),
    ("channel", [None, "ck"]),
    ("row", "nmos", [("half", "clk_an", "clk_bn")], ["vss", "ckb", None]),
    ("channel", ["ckb", "clk"]),
    ("row", "pmos", [("half", "clk_ap", "clk_bp")], ["ck", "ckb", "vdd"]),
    ("channel", []),
]

# Vertical Metal3 for nets on more than one track: offsets from the centre
# line in um, or the gate of a device's first finger. ckb drops on both
# sides of the SR latch to the second tail. A second vertical of a paired
# net is drawn in pieces, each from a strap that holds the net in one half
# alone to the nearest twisted track of the net there, and the twists join
# the halves.
VERTICALS = {
    "stage1_p": [-2.4], "stage1_n": [2.4], "tail2": [0.0],
    "latch_n": ["srp_p1", 1.1], "latch_p": ["srn_p1", -1.1], "outp": [-1.1], "outn": [1.1],
    "ckb": [-2.4, 2.4], "ck": [0.0],
}

# The clock ck leaves its buffer on the centre line and forks, on its track
# above the SR latch, into two branches this far either side of it, beyond
# the ends of most paired tracks. On the centre line it would pass over
# every twist, where the two nets of a pair differ. 0.03 fF more ck on one
# first-stage node was 0.7 mV of offset in the twin. The fork is kept out
# of Metal4, where it coupled to one SR output's bridge 0.04 fF more than
# to the other's and tipped the SR latch before the first decision, and a
# free track keeps it off the SR latch's vss strap.
FORK = 6.0

# Nets and devices drawn as mirror images of each other. latch_n comes
# first, so that it steps at the twist beside the first-stage lines. The
# other way round, the twin had -0.28 mV of offset at 0.75 V common mode.
PAIRS = [("stage1_p", "stage1_n"), ("latch_n", "latch_p"), ("src_p", "src_n"),
         ("inp", "inn"), ("outp", "outn"), ("srp_mid", "srn_mid"), ("kd_p", "kd_n")]
TWINS = [("in_p", "in_n"), ("sw_p", "sw_n"), ("pre_p", "pre_n"), ("ctl_p", "ctl_n"),
         ("rst_p", "rst_n"), ("kick_p", "kick_n"), ("lat_pp", "lat_pn"),
         ("lat_np", "lat_nn"), ("srp_p1", "srn_p1"), ("srp_p2", "srn_p2"),
         ("srp_n1", "srn_n1"), ("srp_n2", "srn_n2")]
MIRROR = {}
for a, b in PAIRS + TWINS:
    MIRROR[a], MIRROR[b] = b, a


def mirror(name):
    return MIRROR.get(name, name)


# Weight of a boundary between fingers of different nets, by net: the source
# nodes are the most sensitive to it, then the latch nodes
QUIET = {"src_p": 3.0, "src_n": 3.0, "latch_p": 2.0, "latch_n": 2.0,
         "stage1_p": 1.0, "stage1_n": 1.0}

PORTS = ["inp", "inn", "clk", "outp", "outn", "vdd", "vss"]
LABELLED = PORTS + ["stage1_p", "stage1_n", "latch_p", "latch_n"]
SUPPLIES = ["vss", "vdd"]

# ------------------------------------------------------------------ rules
# Dimensions in um. Signal wires are minimum width; supply wires stay below
# 0.39 um so that no wide-metal spacing rule applies.

LIKE_GAP     = 0.25     # active to active, same net on both sides
UNLIKE_GAP   = 0.60     # active to active, different nets facing
TIE_GAP      = 1.00     # tie to device, clear of the tie's buried layer
TIE_WIDTH    = 1.00     # NBL.a asks 1 um for an ntap1
TRACK_PITCH  = 0.60     # channel tracks
TRACK_MARGIN = 0.55     # row to first channel track
STRAP_PITCH  = 0.50     # least pitch of straps over a row
EDGE         = 0.12     # outermost strap to the edge of the fingers
SAME_GAP     = 0.60     # rows of one kind without tracks between them
WELL_GAP     = 1.00     # rows of different kinds without tracks between them
WIRE         = 0.20
LINE         = 0.26
SUPPLY_WIRE  = 0.38
VIA          = 0.19
CONT         = 0.16
POLY_PAD     = 0.30
PAD          = 0.29     # metal around a via
ISLAND       = 0.38     # square Metal3 pad of the least area
TWIST        = 0.55     # centre line to the bridge's vias at a twist

# ------------------------------------------------------------------ layers

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell(CELL)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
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


def label(layer, net, x, y):
    box(layer + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(L[layer + ".text"]).insert(pya.Text(net, pya.Trans(pya.Point(dbu(x), dbu(y)))))


# ------------------------------------------------------------------ PCells

_pcells = {}


def pcell(name, **params):
    key = (name,) + tuple(sorted(params.items()))
    if key not in _pcells:
        cell = ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            fail("no PCell %s in SG13_dev" % name)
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
        fail("%s: %g um in %d fingers is off the 10 nm grid" % (name, width, fingers))
    return each


# ------------------------------------------------------------------ units
# A unit is one finger, or the poly stripe of a dummy, with its active area
# at x0 and its left and right strips on the nets in `sides`.

class Unit:
    def __init__(self, name, dummy=False):
        kind, width, length, fingers, drain, gate, source = DEVICES[name]
        self.name, self.kind, self.dummy = name, kind, dummy
        self.cell = pcell(kind, w="%gu" % finger_width(name), l="%gu" % length, ng="1")
        self.active = bbox_of(self.cell, "Activ")
        self.poly = bbox_of(self.cell, "GatPoly")
        strips = shapes_of(self.cell, "Metal1")
        self.strips = [um(strips[0]), um(strips[-1])]
        self.nets = (source, drain)
        self.gate = "vss" if dummy else gate
        self.flipped = False
        self.pad = 0.0

    def width(self):
        return self.active[2] - self.active[0]

    def height(self):
        return self.active[3] - self.active[1]

    def sides(self):
        if self.dummy:
            return (None, None)
        return self.nets[::-1] if self.flipped else self.nets

    def local_x(self, x):
        # position in the cell of an x given in the PCell's frame
        return self.x0 + (self.active[2] - x if self.flipped else x - self.active[0])


def expand(group):
    # tokens of the left half, left to right
    kind, names = group[0], group[1:]
    if kind == "dummy":
        return ["dummy:" + names[0]] if names[0] in DEVICES else []
    if kind == "half":
        order = []
        for n in names:
            if n not in DEVICES:
                continue
            count = DEVICES[n][3]
            if mirror(n) == n and count % 2:
                fail("%s stands on the centre line and needs an even finger count" % n)
            order += [n] * (count // 2 if mirror(n) == n else count)
        return order
    if kind == "quad":
        a = names[0]
        if a not in DEVICES:
            return []
        count = DEVICES[a][3]
        if mirror(a) == a or DEVICES[mirror(a)][3] != count or count % 2:
            fail("%s and its twin need one even finger count" % a)
        return [a] * (count // 2)
    if kind == "centroid":
        a, b = names
        if a not in DEVICES:
            return []
        count = DEVICES[a][3]
        if mirror(a) != b or DEVICES[b][3] != count or count % 4:
            fail("%s and %s need one finger count, a multiple of four" % (a, b))
        return [a, b, b, a] * (count // 4)
    fail("unknown group %s" % kind)


def orient(units):
    # Turn the left half's fingers over so that as many neighbours as
    # possible face each other with one net, weighting the quiet nets, while
    # every device keeps as many fingers one way as the other. The right half
    # follows as the mirror image.
    half = len(units) // 2
    fingers = [k for k in range(half) if not units[k].dummy]
    if len(fingers) > 16:
        fail("%d fingers in a half row are too many to orient" % len(fingers))
    best = None
    for choice in itertools.product((False, True), repeat=len(fingers)):
        for k, flip in zip(fingers, choice):
            units[k].flipped = flip
            units[len(units) - 1 - k].flipped = not flip
        every = [u for u in units if not u.dummy]
        turned = {}
        for u in every:
            turned[u.name] = turned.get(u.name, 0) + (1 if u.flipped else -1)
        cost = 0.6 * sum(abs(v) for v in turned.values())
        for u, v in zip(every, every[1:]):
            right, left = u.sides()[1], v.sides()[0]
            if right != left:
                cost += 0.2 + QUIET.get(right, 0.2) + QUIET.get(left, 0.2)
        if best is None or cost < best[0] - 1e-9:
            best = (cost, choice)
    for k, flip in zip(fingers, best[1]):
        units[k].flipped = flip
        units[len(units) - 1 - k].flipped = not flip


# ------------------------------------------------------------------ rows

rows, channels = [], []
for entry in PLAN:
    if entry[0] == "channel":
        channels.append([() if t is None else t if isinstance(t, tuple) else (t,)
                         for t in entry[1]])
        continue
    kind, groups, over = entry[1:]
    left = [t for g in groups for t in expand(g)]
    tokens = left + [t.split(":")[0] + ":" + mirror(t.split(":")[1]) if ":" in t else mirror(t)
                     for t in left[::-1]]
    units = [Unit(t[6:], dummy=True) if t.startswith("dummy:") else Unit(t) for t in tokens]
    if {u.kind for u in units} != {kind}:
        fail("a %s row holds %s" % (kind, sorted({u.kind for u in units})))
    orient(units)
    rows.append({"kind": kind, "units": units, "spread": 0.0,
                 "over": [() if t is None else t if isinstance(t, tuple) else (t,) for t in over]})

# tracks of nets that no neighbouring row holds, as in the twin, are left out
for number, row in enumerate(rows):
    sides = {n for u in row["units"] if not u.dummy for n in u.sides()}
    row["over"] = [() if not names else tuple(n for n in names if n in sides) or None
                   for names in row["over"]]
    row["over"] = [t for t in row["over"] if t is not None]
    row["nets"] = {u.gate for u in row["units"] if not u.dummy}
    row["nets"] |= sides - {n for names in row["over"] for n in names}
for number, channel in enumerate(channels):
    near = set().union(*[r["nets"] for r in rows[max(number - 1, 0):number + 1]])
    channels[number] = [tuple(n for n in names if n in near) if names else () for names in channel]
    channels[number] = [t for t, names in zip(channels[number], channel) if t or not names]

placed = {}
for row in rows:
    for u in row["units"]:
        if not u.dummy:
            placed[u.name] = placed.get(u.name, 0) + 1
for name in DEVICES:
    if placed.get(name, 0) != DEVICES[name][3]:
        fail("%s: %d fingers placed, %d in the table"
                         % (name, placed.get(name, 0), DEVICES[name][3]))

# Gates of a row go to the channel below, or else above, that holds the
# net; fingers stand at that edge of the row, so that short fingers among
# tall ones need no long poly.
for number, row in enumerate(rows):
    below, above = channels[number], channels[number + 1]
    for u in row["units"]:
        if u.dummy:
            u.down = True
            continue
        in_below = any(u.gate in t for t in below)
        in_above = any(u.gate in t for t in above)
        if not (in_below or in_above):
            fail("%s: no channel next to its row holds gate net %s" % (u.name, u.gate))
        u.down = in_below


def gap(left, right):
    a, b = left.sides()[1], right.sides()[0]
    if left.dummy or right.dummy or a == b:
        return LIKE_GAP
    return UNLIKE_GAP


def row_width(row):
    units = row["units"]
    inner = sum(u.width() + u.pad for u in units) + sum(gap(a, b) for a, b in zip(units, units[1:]))
    return inner + 2 * row["spread"] + 2 * (TIE_WIDTH + TIE_GAP)


def even_width(width):
    # a width in whole 10 nm, so that the centre line lies on the grid
    return math.ceil(round(width * 100, 6)) / 100


cell_width = even_width(max(row_width(r) for r in rows))
centre = cell_width / 2

# ------------------------------------------------------------------ heights
# A row's zone spans its tallest finger, or more where its straps need the
# room. Straps lie at their least pitch from the edge where most fingers
# stand. Channels take their tracks at a fixed pitch, or the least gap
# between rows.

for row in rows:
    tallest = max(u.height() for u in row["units"])
    count = len(row["over"])
    need = 2 * EDGE + (count - 1) * STRAP_PITCH if count > 1 else tallest
    row["zone"] = max(tallest, need)
    down = sum(1 if u.down else -1 for u in row["units"] if not u.dummy) >= 0
    row["straps"] = [EDGE + k * STRAP_PITCH if down
                     else row["zone"] - EDGE - (count - 1 - k) * STRAP_PITCH
                     for k in range(count)] if count > 1 else [row["zone"] / 2]

y = 0.0
tracks = []           # [layer, y, net, xs, channel or row]
for number, row in enumerate(rows):
    below = channels[number]
    if below:
        first = y if number == 0 else y + TRACK_MARGIN
        for k, names in enumerate(below):
            for net in names:
                tracks.append({"y": first + k * TRACK_PITCH, "net": net, "xs": [],
                               "where": ("channel", number), "slot": names,
                               "layer": "Metal1" if mirror(net) == net else "Metal2"})
        y = first + (len(below) - 1) * TRACK_PITCH + TRACK_MARGIN
    elif number > 0:
        y += SAME_GAP if rows[number - 1]["kind"] == row["kind"] else WELL_GAP
    row["base"] = y
    for k, names in enumerate(row["over"]):
        sy = y + row["straps"][k]
        for net in names:
            tracks.append({"y": sy, "net": net, "xs": [], "where": ("row", number),
                           "layer": "Metal2", "slot": names})
    y += row["zone"]
last = channels[len(rows)]
for k, names in enumerate(last):
    for net in names:
        tracks.append({"y": y + TRACK_MARGIN + k * TRACK_PITCH, "net": net, "xs": [],
                       "where": ("channel", len(rows)), "layer": "Metal1", "slot": names})
cell_top = y + (TRACK_MARGIN + (len(last) - 1) * TRACK_PITCH + 0.2 if last else 0.0)


# The two nets of a pair on neighbouring tracks are twisted: each track
# holds one net left of the centre line and the other right of it. At the
# centre one net steps across in Metal2 and the other bridges over the step
# in Metal4. Paired gate lines are drawn in Metal2 as well, so that every
# twist is alike. With Metal1 gate lines bridged in Metal2 among them, the
# extracted twin had 2.1 mV of systematic offset at 0.75 V common mode.

twists = []
for where in sorted({t["where"] for t in tracks}):
    for a, b in PAIRS:
        ta = sorted((t for t in tracks if t["where"] == where and t["net"] == a
                     and len(t["slot"]) == 1), key=lambda t: t["y"])
        tb = sorted((t for t in tracks if t["where"] == where and t["net"] == b
                     and len(t["slot"]) == 1), key=lambda t: t["y"])
        if len(ta) != len(tb):
            fail("%s and %s take unequal tracks in %s %d" % ((a, b) + where))
        for one, two in zip(ta, tb):
            between = [t for t in tracks if t["where"] == where
                       and min(one["y"], two["y"]) < t["y"] < max(one["y"], two["y"])]
            if between:
                fail("%s and %s are not on neighbouring tracks in %s %d" % ((a, b) + where))
            low, high = sorted((one, two), key=lambda t: t["y"])
            for t in (low, high):
                t["side"] = "left"
                tracks.append(dict(t, net=mirror(t["net"]), side="right", xs=[]))
            twists.append({"where": where, "low": low["y"], "high": high["y"], "pair": a})


def find(net, where, x=None, upward=True):
    # the track of a net, on the side of x, nearest the row that reaches it
    found = [t for t in tracks if t["net"] == net and t["where"] == where
             and (x is None or t.get("side") is None or (t["side"] == "left") == (x < centre))]
    if not found:
        return None
    return min(found, key=lambda t: t["y"] if upward else -t["y"])


# ------------------------------------------------------------------ placement
# Fingers from the left tie to the right one, centred in the cell. Sources
# and drains take a Metal2 strap over the row, else a track in a channel
# next to it, reached by the strip in Metal1. Gates run out in poly to a
# contact on their Metal1 line.

solo = {}
for spec in DEVICES.values():
    for net in (spec[4], spec[6]):
        solo[net] = solo.get(net, 0) + 1
solo = {net for net, count in solo.items() if count == 1}

def place(number, spread):
    row = rows[number]
    units = row["units"]
    row["spread"] = spread
    x = (cell_width - row_width(row)) / 2 + TIE_WIDTH + TIE_GAP
    row["first"] = x
    for k, u in enumerate(units):
        u.x0 = x
        u.y0 = row["base"] if u.down else row["base"] + row["zone"] - u.height()
        u.px = u.local_x((u.poly[0] + u.poly[2]) / 2)
        u.reach = max(u.poly[2] - u.poly[0], POLY_PAD) / 2
        x += u.width()
        if k + 1 < len(units):
            x += gap(u, units[k + 1])
            x += u.pad if k < len(units) // 2 else 0
            x += units[k + 1].pad if k + 1 >= len(units) // 2 else 0
            x += 2 * spread if k + 1 == len(units) // 2 else 0
    row["last"] = x


def risers(number, channel):
    # poly and Metal1 that leave a row for a track in a channel: layer, x,
    # half width, lowest and highest y, net
    row, found = rows[number], []
    for u in row["units"]:
        if u.dummy:
            continue
        upward = channel == number + 1
        if u.down != upward:
            track = find(u.gate, ("channel", channel), u.px, upward)
            if track:
                edge = u.y0 - 0.18 if u.down else u.y0 + u.height() + 0.18
                ends = sorted((edge, track["y"] + (POLY_PAD / 2 if upward else -POLY_PAD / 2)))
                found.append(("poly", u.px, u.reach, ends[0], ends[1], u.gate))
        for k, net in enumerate(u.sides()):
            if find(net, ("row", number)):
                continue
            strip = u.strips[k] if not u.flipped else u.strips[1 - k]
            sx = u.local_x((strip[0] + strip[2]) / 2)
            track = find(net, ("channel", channel), sx, upward)
            if track:
                edge = u.y0 + u.height() if upward else u.y0
                ends = sorted((edge, track["y"] + (0.105 if upward else -0.105)))
                found.append(("metal", sx, 0.145, ends[0], ends[1], net))
    return found


def crossings(number):
    # shapes of this row and the row below that meet in the channel between
    found = 0
    for a in risers(number - 1, number):
        for b in risers(number, number):
            if a[0] != b[0] or a[5] == b[5]:
                continue
            if abs(a[1] - b[1]) < a[2] + b[2] + 0.18 and b[3] < a[4] + 0.18:
                found += 1
    return found


# The halves of a row that shares a channel with the row below are moved
# apart in 50 nm steps until none of its poly or strips crosses one of the
# other row. Moving the row sideways instead would break the mirror.
for number in range(len(rows)):
    units = rows[number]["units"]
    middle = units[len(units) // 2 - 1: len(units) // 2 + 1]
    # unlike nets at the centre line leave room for a twist's step between them
    for step in range(1 if gap(*middle) == UNLIKE_GAP else 0, 25):
        place(number, 0.05 * step)
        if number == 0 or crossings(number) == 0:
            break
    else:
        fail("row %d: gates cross the row below in every position" % number)

# The fingers of a quad take the same distance from the centre line in both
# of its rows, so the nearer one of each is padded on its inner side.
QUADS = {g[1] for entry in PLAN if entry[0] == "row" for g in entry[2] if g[0] == "quad"}
quad_row = {u.name: number for number, row in enumerate(rows)
            for u in row["units"][:len(row["units"]) // 2] if u.name in QUADS}


def left_fingers(name):
    units = rows[quad_row[name]]["units"]
    return sorted((u for u in units[:len(units) // 2] if u.name == name and not u.dummy),
                  key=lambda u: -u.px)


for attempt in range(50):
    moved = False
    for name in sorted(QUADS, key=lambda n: -left_fingers(n)[0].px):
        for a, b in zip(left_fingers(name), left_fingers(mirror(name))):
            near = a if a.px > b.px else b
            shift = abs(a.px - b.px)
            if shift > 0.0005:
                units = rows[quad_row[near.name]]["units"]
                near.pad += shift
                units[len(units) - 1 - units.index(near)].pad += shift
                place(quad_row[near.name], rows[quad_row[near.name]]["spread"])
                moved = True
                break
        if moved:
            break
    if not moved:
        break
else:
    fail("the quads cannot be aligned")
for number in range(1, len(rows)):
    if crossings(number):
        fail("row %d: gates cross the row below once its quads are aligned" % number)

# every matched pair shares one centroid
MATCHED = {name for entry in PLAN if entry[0] == "row" for g in entry[2]
           if g[0] in ("centroid", "quad") for name in g[1:]}
for name in sorted(MATCHED & set(DEVICES)):
    fingers = [u for row in rows for u in row["units"] if u.name == name and not u.dummy]
    twins = [u for row in rows for u in row["units"] if u.name == mirror(name) and not u.dummy]
    x = sum(u.px for u in fingers) / len(fingers) - centre
    y = sum(u.y0 for u in fingers) / len(fingers) - sum(u.y0 for u in twins) / len(twins)
    if abs(x) > 0.001 or abs(y) > 0.001:
        fail("%s is %.3f um across and %.3f um up from its twin's centroid" % (name, 2 * x, y))

# rows moved apart widen the cell
wider = even_width(max(row_width(r) for r in rows))
if wider > cell_width:
    cell_width = wider
    centre = cell_width / 2
    for number, row in enumerate(rows):
        place(number, row["spread"])

gate_x = {}
for number, row in enumerate(rows):
    units = row["units"]
    for u in units:
        dy = u.y0 - u.active[1]
        px = u.px
        half = (u.poly[2] - u.poly[0]) / 2
        if u.dummy:
            # poly stripe at the finger pitch, tied to vss at its middle
            box("GatPoly", px - half, u.poly[1] + dy, px + half, u.poly[3] + dy)
            my = u.y0 + u.height() / 2
            box("GatPoly", px - max(half, POLY_PAD / 2), my - POLY_PAD / 2,
                px + max(half, POLY_PAD / 2), my + POLY_PAD / 2)
            square("Cont", px, my, CONT)
            edge = 0.5 if px < centre else cell_width - 0.5
            inner = px + 0.15 if px < centre else px - 0.15
            box("Metal1", inner, my - LINE / 2, edge, my + LINE / 2)
            continue
        if u.flipped:
            trans = pya.Trans(pya.Trans.M90, dbu(u.x0 + u.active[2]), dbu(dy))
        else:
            trans = pya.Trans(pya.Point(dbu(u.x0 - u.active[0]), dbu(dy)))
        top.insert(pya.CellInstArray(u.cell.cell_index(), trans))
        gate_x.setdefault(u.name, px)

        # sources and drains
        for strip, net in zip(u.strips if not u.flipped else u.strips[::-1], u.sides()):
            sx = u.local_x((strip[0] + strip[2]) / 2)
            track = find(net, ("row", number), sx) or find(net, ("channel", number), sx, False) \
                or find(net, ("channel", number + 1), sx)
            if track is None:
                if net in solo:
                    continue
                fail("%s: no track for %s next to its row" % (u.name, net))
            if track["layer"] == "Metal1":
                track["layer"] = "Metal2"
            sy = track["y"]
            low, high = strip[1] + dy, strip[3] + dy
            if sy + 0.105 > high:
                box("Metal1", sx - 0.08, high - 0.1, sx + 0.08, sy + 0.105)
            if sy - 0.105 < low:
                box("Metal1", sx - 0.08, sy - 0.105, sx + 0.08, low + 0.1)
            close = [x for x in track["xs"] if abs(x - sx) < 0.6]
            if close:
                # a strip from the other row lands next to this one: join
                # the two in Metal1 on one via
                box("Metal1", min(sx, close[0]) - 0.145, sy - 0.105,
                    max(sx, close[0]) + 0.145, sy + 0.105)
            else:
                box("Metal1", sx - 0.145, sy - 0.105, sx + 0.145, sy + 0.105)
                square("Via1", sx, sy, VIA)
            track["xs"].append(sx)

        # gate
        track = find(u.gate, ("channel", number + (0 if u.down else 1)), px, not u.down)
        gy = track["y"]
        end = u.poly[1] + dy if u.down else u.poly[3] + dy
        box("GatPoly", px - half, gy, px + half, end + (0.01 if u.down else -0.01))
        close = [x for x in track.get("gates", []) if abs(x - px) < 0.6]
        reach = max(half, POLY_PAD / 2)
        if close:
            # a gate of the other row lands next to this one: one contact
            box("GatPoly", min(px, close[0]) - reach, gy - POLY_PAD / 2,
                max(px, close[0]) + reach, gy + POLY_PAD / 2)
        else:
            box("GatPoly", px - reach, gy - POLY_PAD / 2, px + reach, gy + POLY_PAD / 2)
            square("Cont", px, gy, CONT)
            track.setdefault("gates", []).append(px)
        track["xs"].append(px)

    if row["kind"] == "pmos":
        # one pSD over the row: the PCells' own leave notches under pSD.b
        box("pSD", row["first"] - 0.18, row["base"] - 0.30, row["last"] + 0.18,
            row["base"] + row["zone"] + 0.30)
        row["well"] = (-0.5, row["base"] - 0.62, cell_width + 0.5, row["base"] + row["zone"] + 0.62)
        box("NWell", *row["well"])

# Wells of neighbouring pMOS rows are joined, to avoid a gap under NW.b,
# and so are the buried layers that the ntap1 PCell draws under its ties,
# which would otherwise break NBL.b.
for lower, upper in zip(rows, rows[1:]):
    if "well" in lower and "well" in upper:
        box("NWell", -0.5, lower["well"][3], cell_width + 0.5, upper["well"][1])
        for x_tie in (0.0, cell_width - TIE_WIDTH):
            box("nBuLay", x_tie - 0.24, lower["base"] + lower["zone"],
                x_tie + TIE_WIDTH + 0.24, upper["base"])

# ------------------------------------------------------------------ verticals

by_net = {}
for t in tracks:
    by_net.setdefault(t["net"], []).append(t)


def side_of(t):
    # the half that a track lies in: a twisted one's own, or the half with
    # the pins of a net that shares its track side by side
    if t.get("side") or len(t["slot"]) < 2 or not t["xs"]:
        return t.get("side")
    return "left" if sum(t["xs"]) / len(t["xs"]) < centre else "right"


# A vertical spans the tracks of its net in its own half and those that
# span both halves.
verticals = {}
for net, found in by_net.items():
    if net in SUPPLIES or len({t["where"] for t in found}) < 2:
        continue
    places = VERTICALS.get(net)
    if places is None:
        fail("%s runs on %d tracks and has no vertical" % (net, len(found)))
    verticals[net] = []
    for number, where in enumerate(places):
        x = grid(gate_x[where] if isinstance(where, str) else centre + where) * ly.dbu
        served = [t for t in found if side_of(t) is None
                  or (side_of(t) == "left") == (x < centre)]
        if not served:
            fail("the vertical of %s at %.2f um meets none of its tracks" % (net, x))
        if number == 0 or mirror(net) == net:
            verticals[net].append((x, min(t["y"] for t in served), max(t["y"] for t in served)))
            continue
        twisted = [t["y"] for t in served if t.get("side")]
        if not twisted:
            fail("%s has no twisted track in the half of its vertical at %.2f um" % (net, x))
        for t in served:
            if len(t["slot"]) > 1:
                near = min(twisted, key=lambda y: abs(y - t["y"]))
                verticals[net].append((x, min(near, t["y"]), max(near, t["y"])))

# the fork of ck, on its track between the SR latch's nMOS and the clock buffer's
holder = {u.name: number for number, row in enumerate(rows) for u in row["units"]}
fork_y = find("ck", ("channel", holder["clk_an"]))["y"]
low, high = verticals["ck"][0][1:]
verticals["ck"] = [(centre, fork_y, high)] + [(grid(centre + side * FORK) * ly.dbu, low, fork_y)
                                              for side in (-1, 1)]
every = [(net, v) for net, found in verticals.items() for v in found]
for (a, xa), (b, xb) in itertools.combinations(every, 2):
    if a != b and abs(xa[0] - xb[0]) < WIRE + 0.3 and xa[1] < xb[2] + 0.5 and xb[1] < xa[2] + 0.5:
        fail("verticals of %s and %s collide" % (a, b))


def reached(t):
    # the verticals of a track's net on the track's own side and level
    return [v[0] for v in verticals.get(t["net"], []) if v[1] <= t["y"] <= v[2]
            and (side_of(t) is None or (side_of(t) == "left") == (v[0] < centre))]


for t in tracks:
    if not t["xs"] + reached(t):
        fail("track of %s at %.2f um reaches no pin" % (t["net"], t["y"]))


# ------------------------------------------------------------------ supplies
# A tie at each end of every row. Supplies rise on Metal3 over the tie
# columns, and every supply strap runs from one trunk to the other.

trunk_x = {"vss": (0.19, cell_width - 0.19), "vdd": (0.81, cell_width - 0.81)}
for number, row in enumerate(rows):
    supply = "vss" if row["kind"] == "nmos" else "vdd"
    tie = pcell("ptap1" if row["kind"] == "nmos" else "ntap1",
                w="%gu" % TIE_WIDTH, l="%gu" % row["zone"])
    active = bbox_of(tie, "Activ")
    strap = find(supply, ("row", number))
    middle = row["base"] + row["zone"] / 2
    ty = middle if row["zone"] < 1.0 else min(max(strap["y"] if strap else middle,
                                                  row["base"] + 0.5),
                                              row["base"] + row["zone"] - 0.5)
    for x_tie in (0.0, cell_width - TIE_WIDTH):
        top.insert(pya.CellInstArray(tie.cell_index(), pya.Trans(
            pya.Point(dbu(x_tie - active[0]), dbu(row["base"] - active[1])))))
    for tx in trunk_x[supply]:
        # the via to the tie stays clear of the ends of the tie's Metal1
        square("Via1", tx, ty, VIA)
        box("Metal2", tx - 0.145, ty - 0.25, tx + 0.145, ty + 0.25)
        if not strap or abs(strap["y"] - ty) > 0.45:
            square("Via2", tx, ty, VIA)
        if strap:
            square("Via2", tx, strap["y"], VIA)
            box("Metal2", tx - 0.145, min(ty, strap["y"]) - 0.1, tx + 0.145, max(ty, strap["y"]) + 0.1)

# trunks of each supply joined at the foot (vss) or the head (vdd)
bars = {"vss": -0.85, "vdd": cell_top + 0.65}
for net, xs in trunk_x.items():
    for tx in xs:
        box("Metal3", tx - SUPPLY_WIRE / 2, min(0.0, bars[net] - 0.25),
            tx + SUPPLY_WIRE / 2, max(cell_top, bars[net] + 0.25))
        square("Via2", tx, bars[net], VIA)
    box("Metal2", xs[0] - 0.2, bars[net] - SUPPLY_WIRE / 2, xs[1] + 0.2, bars[net] + SUPPLY_WIRE / 2)

# ------------------------------------------------------------------ wires
# Every wire is its own mirror image, or its twin's, about the centre line.
# A track spans its pins and verticals, and reaches as far to the other
# side. Nets that share a track side by side take mirrored extents, and the
# four halves of a twist reach equally far out.

for t in tracks:
    xs = t["xs"] + reached(t)
    if t["net"] in SUPPLIES:
        t["span"] = [trunk_x[t["net"]][0] - 0.2, trunk_x[t["net"]][1] + 0.2]
        continue
    t["span"] = [min(xs) - 0.2, max(xs) + 0.2]
    if t["span"][1] - t["span"][0] < 0.8:
        middle = sum(t["span"]) / 2
        t["span"] = [middle - 0.4, middle + 0.4]

for t in tracks:
    if t.get("side") or t["net"] in SUPPLIES:
        continue
    other = find(mirror(t["net"]), t["where"])
    if other is None or other["y"] != t["y"]:
        fail("%s has no mirror image in %s %d" % ((t["net"],) + t["where"]))
    low = min(t["span"][0], 2 * centre - other["span"][1])
    high = max(t["span"][1], 2 * centre - other["span"][0])
    t["mirrored"] = [low, high]
for t in tracks:
    if "mirrored" in t:
        t["span"] = t.pop("mirrored")

for twist in twists:
    twist["halves"] = [t for t in tracks if t["where"] == twist["where"] and t.get("side")
                       and t["y"] in (twist["low"], twist["high"])]
    twist["layer"] = "Metal2" if any(t["layer"] == "Metal2" for t in twist["halves"]) \
        else "Metal1"

# The first net of a pair steps at its lowest twists until it has stepped
# half the pair's whole length, and the other net steps at the rest, so
# that both step equally far. Alternate steps left the first-stage nodes
# 0.06 fF apart.
for a, b in PAIRS:
    mine = sorted((t for t in twists if t["pair"] == a), key=lambda t: t["low"])
    half, stepped = sum(t["high"] - t["low"] for t in mine) / 2, 0.0
    for twist in mine:
        net = a if stepped < half - 1e-6 else b
        twist["step"], twist["bridge"] = net, mirror(net)
        stepped += twist["high"] - twist["low"] if net == a else 0.0

for twist in twists:
    halves, layer = twist["halves"], twist["layer"]
    width = WIRE if layer == "Metal2" else LINE
    reach = max([abs(x - centre) for t in halves for x in t["xs"] + reached(t)]
                + [TWIST + PAD / 2]) + 0.2
    for t in halves:
        t["layer"] = layer
        if t["net"] == twist["step"]:
            inner = width / 2
        else:
            nearest = min([abs(x - centre) for x in t["xs"]] + [TWIST])
            inner = -(nearest - PAD / 2)
            if nearest - PAD / 2 < width / 2 + (0.21 if layer == "Metal2" else 0.18):
                fail("a pin of %s lies in the twist of %s %d, %.3f um from the centre" % ((t["net"],) + t["where"] + (nearest,)))
        if t["side"] == "left":
            t["span"] = [centre - reach, centre + inner]
        else:
            t["span"] = [centre - inner, centre + reach]
            if t["net"] == twist["bridge"]:
                twist["right_y"] = t["y"]

    # the stepping net in the tracks' layer, the other net a layer up
    box(layer, centre - width / 2, twist["low"] - width / 2,
        centre + width / 2, twist["high"] + width / 2)
    up = ["Via1", "Metal2"] if layer == "Metal1" else ["Via2", "Metal3", "Via3", "Metal4"]
    right_y = twist["right_y"]
    left_y = twist["high"] if right_y == twist["low"] else twist["low"]
    # The stepping net gets the same vias at the mirrored places, short of
    # the bridge's own layer, so that the two nets differ by little more
    # than the bridge's wire and the step.
    for x, y, layers in ((centre - TWIST, left_y, up), (centre + TWIST, right_y, up),
                         (centre + TWIST, left_y, up[:-2]), (centre - TWIST, right_y, up[:-2])):
        box(layer, x - PAD / 2, y - width / 2, x + PAD / 2, y + width / 2)
        for name in layers:
            # a Metal3 pad alone between two vias needs the least area
            square(name, x, y, VIA if name.startswith("Via") else
                   ISLAND if name == "Metal3" else PAD)
    box(up[-1], centre - TWIST - WIRE / 2, left_y - WIRE / 2, centre + WIRE / 2, left_y + WIRE / 2)
    box(up[-1], centre - WIRE / 2, twist["low"] - WIRE / 2, centre + WIRE / 2, twist["high"] + WIRE / 2)
    box(up[-1], centre - WIRE / 2, right_y - WIRE / 2, centre + TWIST + WIRE / 2, right_y + WIRE / 2)

for t in tracks:
    for u in tracks:
        if u is not t and u["y"] == t["y"] and u["where"] == t["where"]:
            if t["span"][0] < u["span"][1] + 0.25 and u["span"][0] < t["span"][1] + 0.25:
                fail("%s and %s overlap on one track" % (t["net"], u["net"]))

for t in tracks:
    width = SUPPLY_WIRE if t["net"] in SUPPLIES else (WIRE if t["layer"] == "Metal2" else LINE)
    box(t["layer"], t["span"][0], t["y"] - width / 2, t["span"][1], t["y"] + width / 2)
    if t["layer"] == "Metal2":
        for gx in t.get("gates", []):
            box("Metal1", gx - 0.175, t["y"] - LINE / 2, gx + 0.175, t["y"] + LINE / 2)
            square("Via1", gx, t["y"], VIA)
    for vx in reached(t):
        if t["layer"] == "Metal1":
            square("Via1", vx, t["y"], VIA)
            box("Metal2", vx - 0.145, t["y"] - 0.25, vx + 0.145, t["y"] + 0.25)
        square("Via2", vx, t["y"], VIA)

for net, found in verticals.items():
    for vx, low, high in found:
        box("Metal3", vx - WIRE / 2, low - 0.15, vx + WIRE / 2, high + 0.15)

# ------------------------------------------------------------------ labels
# Every port and the probed inner nets, on their vertical or else on their
# first track

for net in LABELLED:
    if net in SUPPLIES:
        label("Metal3", net, trunk_x[net][0], cell_top / 2)
    elif net in verticals:
        vx, low, high = verticals[net][0]
        label("Metal3", net, vx, low)
    elif net in by_net:
        t = by_net[net][0]
        xs = sorted(t["xs"])
        label(t["layer"], net, xs[len(xs) // 2], t["y"])
    else:
        fail("net %s is not drawn" % net)

# ------------------------------------------------------------------ output

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
ly.write(OUTPUT)
size = top.dbbox()
print("%s: %.2f um x %.2f um, %s" % (CELL, size.width(), size.height(), OUTPUT))
