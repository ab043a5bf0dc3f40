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
    "ctl_p":   ("pmos", 6.0,  0.4,  4, "stage1_p", "stage1_n", "vdd"),
    "ctl_n":   ("pmos", 6.0,  0.4,  4, "stage1_n", "stage1_p", "vdd"),

    # second stage
    "tail2":   ("pmos", 2.0,  0.13, 2, "tail2",    "ckb",      "vdd"),
    "rst_p":   ("nmos", 3.0,  0.3,  4, "latch_p",  "stage1_p", "vss"),
    "rst_n":   ("nmos", 3.0,  0.3,  4, "latch_n",  "stage1_n", "vss"),
    "kick_p":  ("nmos", 1.5,  0.13, 1, "latch_p",  "stage1_n", "latch_p"),
    "kick_n":  ("nmos", 1.5,  0.13, 1, "latch_n",  "stage1_p", "latch_n"),
    "lat_pp":  ("pmos", 2.0,  0.3,  4, "latch_p",  "latch_n",  "tail2"),
    "lat_pn":  ("pmos", 2.0,  0.3,  4, "latch_n",  "latch_p",  "tail2"),
    "lat_np":  ("nmos", 2.0,  0.3,  4, "latch_p",  "latch_n",  "vss"),
    "lat_nn":  ("nmos", 2.0,  0.3,  4, "latch_n",  "latch_p",  "vss"),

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
#   ("centroid", a, b)  fingers of a and b as ABBA BAAB ...
#   ("dummies", a, b)   the same, with a dummy of a's finger at each end
#   ("pair", a, b)      ABAB ..., interleaved
#   ("split", a)        half of a's fingers here, the other half at the
#                       matching ("split", a) later in the row
#   ("single", a ...)   every finger of each device in turn
# A substrate or well tie closes both ends of every row.

ROWS = [
    [("split", "tail1"), ("centroid", "sw_p", "sw_n"), ("split", "tail1")],
    [("dummies", "in_p", "in_n")],
    [("single", "kick_p"), ("centroid", "rst_p", "rst_n"), ("single", "kick_n")],
    [("single", "pre_p"), ("centroid", "ctl_p", "ctl_n"), ("single", "pre_n")],
    [("single", "clk_ap", "srp_p1", "srp_p2"), ("split", "tail2"),
     ("centroid", "lat_pp", "lat_pn"), ("split", "tail2"),
     ("single", "srn_p2", "srn_p1", "clk_bp")],
    [("single", "clk_an", "srp_n1", "srp_n2"), ("centroid", "lat_np", "lat_nn"),
     ("single", "srn_n2", "srn_n1", "clk_bn")],
]

# Nets routed as mirror images about the cell's centre line. Their trunks
# sit at equal distances either side of the clock trunk, innermost first.
PAIRS = [("stage1_p", "stage1_n"), ("latch_p", "latch_n"), ("src_p", "src_n"),
         ("inp", "inn"), ("outp", "outn"), ("srp_mid", "srn_mid")]
CENTRE = "ck"
PAIRED = [net for pair in PAIRS for net in pair]

PORTS = ["inp", "inn", "clk", "outp", "outn", "vdd", "vss"]
LABELLED = PORTS + ["stage1_p", "stage1_n", "latch_p", "latch_n"]
SUPPLIES = ["vss", "vdd"]

# ------------------------------------------------------------------ rules
# Dimensions in um. Signal wires are minimum width on a 0.6 um pitch; supply
# wires stay below 0.39 um so that no wide-metal spacing rule applies.

UNIT_GAP    = 0.40      # active to active between fingers
TIE_GAP     = 1.00      # tie to device, clear of the tie's buried layer
TIE_WIDTH   = 1.00      # NBL.a asks 1 um for an ntap1
PITCH       = 0.60      # channel tracks and trunks
WIRE        = 0.20
SUPPLY_WIRE = 0.38
VIA         = 0.19
CONT        = 0.16
GATE_DROP   = 0.18      # gate head starts where the PCell's poly ends
ROW_GAP     = 0.60      # between one row's channels and the next

OUTPUT = os.environ.get("COMPARATOR_GDS", "build/gds/comparator.gds")

# ------------------------------------------------------------------ layers

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("comparator")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "NWell": (31, 0), "pSD": (14, 0),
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
    if index is None:
        return []
    found = {}
    for shape in cell.shapes(index).each():
        b = shape.bbox()
        found[(b.left, b.bottom, b.right, b.top)] = b
    return [found[k] for k in sorted(found)]


def um(b):
    return (b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)


def region_box(cell, layer):
    region = pya.Region()
    for b in shapes_of(cell, layer):
        region.insert(b)
    return um(region.bbox())


def finger_width(name):
    kind, width, length, fingers = DEVICES[name][:4]
    each = round(width / fingers, 3)
    if abs(each * fingers - width) > 1e-9 or abs(each * 100 - round(each * 100)) > 1e-6:
        raise SystemExit("%s: %g um in %d fingers is off the 10 nm grid" % (name, width, fingers))
    return each


# ------------------------------------------------------------------ row units
# A unit is one finger or one tie. Its pins are (x, y, net, side): side
# "up" pins go to the channel above the row, "down" pins to the one below.

class Unit:
    def __init__(self, kind, width, length, nets):
        self.kind = kind
        if kind in ("ptap1", "ntap1"):
            self.cell = pcell(kind, w="%gu" % TIE_WIDTH, l="%gu" % width)
        else:
            self.cell = pcell(kind, w="%gu" % width, l="%gu" % length, ng="1")
        self.length = length
        self.nets = nets
        self.active = region_box(self.cell, "Activ")

    def width(self):
        return self.active[2] - self.active[0]

    def height(self):
        return self.active[3] - self.active[1]

    def place(self, x, y):
        # x, y: where the lower left corner of the active area goes
        dx, dy = x - self.active[0], y - self.active[1]
        top.insert(pya.CellInstArray(self.cell.cell_index(),
                                     pya.Trans(pya.Point(dbu(dx), dbu(dy)))))
        pins = []
        if self.kind in ("ptap1", "ntap1"):
            metal = um(pya.Region([b for b in shapes_of(self.cell, "Metal1")]).bbox())
            cx = (metal[0] + metal[2]) / 2 + dx
            ytop = metal[3] + dy
            via_y = ytop - 0.15
            square("Via1", cx, via_y, VIA)
            pins.append((cx, via_y, self.nets[0], "up"))
            return pins

        strips = shapes_of(self.cell, "Metal1")
        source, drain = um(strips[0]), um(strips[-1])
        poly = um(pya.Region(shapes_of(self.cell, "GatPoly")).bbox())

        # source and drain: Via1 on a pad at the top of each strip
        for strip, net in ((drain, self.nets[0]), (source, self.nets[2])):
            cx = (strip[0] + strip[2]) / 2 + dx
            ytop = strip[3] + dy
            box("Metal1", cx - 0.145, ytop - 0.30, cx + 0.145, ytop)
            square("Via1", cx, ytop - 0.15, VIA)
            pins.append((cx, ytop - 0.15, net, "up"))

        # gate: poly head below the finger with a contact and Via1 on it
        gx = (poly[0] + poly[2]) / 2 + dx
        half = max(0.15, (poly[2] - poly[0]) / 2)
        head_top = poly[1] + dy
        head_bottom = self.active[1] + dy - 0.51
        box("GatPoly", gx - half, head_bottom, gx + half, head_top)
        cy = head_bottom + 0.15
        square("Cont", gx, cy, CONT)
        box("Metal1", gx - 0.17, head_bottom, gx + 0.17, head_bottom + 0.30)
        square("Via1", gx, cy, VIA)
        pins.append((gx, cy, self.nets[1], "down"))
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
    order = []
    if kind in ("centroid", "dummies"):
        a, b = names
        if DEVICES[a][3] != DEVICES[b][3]:
            raise SystemExit("%s and %s differ in fingers" % (a, b))
        order = centroid_order(a, b, DEVICES[a][3])
        if kind == "dummies":
            order = ["dummy:" + a] + order + ["dummy:" + a]
    elif kind == "pair":
        a, b = names
        order = [x for k in range(DEVICES[a][3]) for x in (a, b)]
    elif kind == "split":
        fingers = DEVICES[names[0]][3]
        share = fingers // 2 if names[0] not in taken else fingers - fingers // 2
        taken.add(names[0])
        order = [names[0]] * share
    elif kind == "single":
        order = [n for n in names for k in range(DEVICES[n][3])]
    else:
        raise SystemExit("unknown group %s" % kind)
    return order


def make_unit(token):
    if token.startswith("dummy:"):
        kind, width, length, fingers = DEVICES[token[6:]][:4]
        tied = "vss" if kind == "nmos" else "vdd"
        return Unit(kind, finger_width(token[6:]), length, (tied, tied, tied))
    kind, width, length, fingers, drain, gate, source = DEVICES[token]
    return Unit(kind, finger_width(token), length, (drain, gate, source))


# ------------------------------------------------------------------ placement

rows = []
placed = {name: 0 for name in DEVICES}
for groups in ROWS:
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
    tie = "ptap1" if kind == "nmos" else "ntap1"
    height = max(u.height() for u in units)
    tie_height = max(1.0, height)
    rows.append({"kind": kind, "units": units,
                 "ties": [Unit(tie, tie_height, 0, ("vss" if kind == "nmos" else "vdd",))
                          for k in range(2)]})

for name, count in placed.items():
    if count != DEVICES[name][3]:
        raise SystemExit("%s: %d fingers placed, %d in the table" % (name, count, DEVICES[name][3]))


def row_width(row):
    inner = sum(u.width() for u in row["units"]) + UNIT_GAP * (len(row["units"]) - 1)
    return inner + 2 * (TIE_WIDTH + TIE_GAP)


def channel_nets(row, side):
    nets = []
    for unit in row["units"] + row["ties"]:
        if unit.kind in ("ptap1", "ntap1"):
            candidates = [(unit.nets[0], "up")]
        else:
            candidates = [(unit.nets[0], "up"), (unit.nets[2], "up"), (unit.nets[1], "down")]
        for net, where in candidates:
            if where == side and net not in nets:
                nets.append(net)

    # pair members mirror each other, and supply tracks fence the pairs
    # off from the unpaired nets
    supply = "vss" if row["kind"] == "nmos" else "vdd"
    firsts = [a for a, b in PAIRS if a in nets]
    seconds = [b for a, b in PAIRS if b in nets]
    others = [n for n in nets if n not in firsts + seconds + [supply]]
    if not firsts:
        return others + [supply]
    return [supply] + firsts + seconds[::-1] + [supply] + others


cell_width = max(row_width(r) for r in rows)

# ------------------------------------------------------------------ rows and channels
# Each row has its own gate channel below and source-drain channel above,
# so stubs from two rows never share a channel.

tracks = {}           # (y, net): pin x positions
channels = []         # {net: y} for each channel
y = 0.0
for row in rows:
    below = channel_nets(row, "down")
    above = channel_nets(row, "up")
    y_active = y + len(below) * PITCH + 0.9
    x = (cell_width - row_width(row)) / 2

    pins_row = row["ties"][0].place(x, y_active)
    x += TIE_WIDTH + TIE_GAP
    first = x
    for unit in row["units"]:
        pins_row += unit.place(x, y_active)
        x += unit.width() + UNIT_GAP
    last = x - UNIT_GAP
    pins_row += row["ties"][1].place(last + TIE_GAP, y_active)

    height = max(u.height() for u in row["units"] + row["ties"])
    # one pSD over the whole row, because the PCells' own pSD leave
    # notches narrower than pSD.b between fingers
    if row["kind"] == "pmos":
        box("pSD", first - 0.18, y_active - 0.30, last + 0.18, y_active + height + 0.30)
        row["well"] = (first - TIE_GAP - TIE_WIDTH - 0.5, y_active - 0.62,
                       last + TIE_GAP + TIE_WIDTH + 0.5, y_active + height + 0.62)
        box("NWell", *row["well"])

    lanes = {}
    for side, nets, start, step in (("down", below, y_active - 0.9, -PITCH),
                                    ("up", above, y_active + height + 0.6, PITCH)):
        channel = {}
        for k, net in enumerate(nets):
            ty = start + k * step
            tracks.setdefault((ty, net), [])
            channel.setdefault(net, ty)
        channels.append(channel)
        lanes[side] = (channel, start + (len(nets) - 1) * step)

    # A paired net's stub runs the full depth of its channel, so that both
    # nets of the pair cross the same tracks.
    for px, py, net, side in pins_row:
        channel, far = lanes[side]
        ty = channel[net]
        if net not in PAIRED:
            far = ty
        box("Metal2", px - WIRE / 2, min(py, far) - 0.145, px + WIRE / 2, max(py, far) + 0.145)
        square("Via2", px, ty, VIA)
        tracks[(ty, net)].append(px)

    y = lanes["up"][1] + 0.3 + ROW_GAP

cell_height = y - ROW_GAP

# wells of neighbouring pMOS rows are joined, to avoid a gap under NW.b
for lower, upper in zip(rows, rows[1:]):
    if "well" in lower and "well" in upper:
        box("NWell", max(lower["well"][0], upper["well"][0]), lower["well"][3],
            min(lower["well"][2], upper["well"][2]), upper["well"][1])

# ------------------------------------------------------------------ trunks
# Nets on more than one track rise on Metal4. Supplies have a trunk at each
# side of the cell, paired nets sit mirrored about the clock trunk in the
# middle, and the rest beyond them.

by_net = {}
for (ty, net), xs in tracks.items():
    by_net.setdefault(net, []).append(ty)

TRUNK_STEP = 2 * PITCH
centre = grid(cell_width / 2) * ly.dbu
trunks = {"vss": [-PITCH, cell_width + PITCH],
          "vdd": [-2 * PITCH, cell_width + 2 * PITCH]}
routed = [n for n in by_net if n not in SUPPLIES and len(by_net[n]) > 1]
if CENTRE in routed:
    trunks[CENTRE] = [centre]
step = 1
for a, b in PAIRS:
    if a in routed or b in routed:
        trunks[a] = [centre - step * TRUNK_STEP]
        trunks[b] = [centre + step * TRUNK_STEP]
        step += 1
side = -1
step += 1
for net in sorted(n for n in routed if n not in trunks):
    trunks[net] = [centre + side * step * TRUNK_STEP]
    side = -side
    step += side < 0
for net, xs in trunks.items():
    if net not in SUPPLIES and not 0 < xs[0] < cell_width:
        raise SystemExit("trunk of %s falls outside the cell" % net)

# ------------------------------------------------------------------ tracks
# Supply tracks run from trunk to trunk. The two nets of a pair share one
# extent in each channel, so that they are equally long.

extent = {}
for (ty, net), xs in tracks.items():
    ends = xs + trunks.get(net, [])
    if net in SUPPLIES:
        ends = trunks[net]
    extent[(ty, net)] = [min(ends) - 0.15, max(ends) + 0.15]
for channel in channels:
    for a, b in PAIRS:
        if a in channel and b in channel:
            left = min(extent[(channel[a], a)][0], extent[(channel[b], b)][0])
            right = max(extent[(channel[a], a)][1], extent[(channel[b], b)][1])
            extent[(channel[a], a)] = extent[(channel[b], b)] = [left, right]

for (ty, net), (left, right) in extent.items():
    width = SUPPLY_WIRE if net in SUPPLIES else WIRE
    if right - left < 0.8:
        middle = (left + right) / 2
        left, right = middle - 0.4, middle + 0.4
    box("Metal3", left, ty - width / 2, right, ty + width / 2)
    for tx in trunks.get(net, []):
        square("Via3", tx, ty, VIA)

for net, xs in trunks.items():
    ys = by_net.get(net, [])
    if len(ys) < 2 and net not in SUPPLIES:
        continue
    width = SUPPLY_WIRE if net in SUPPLIES else WIRE
    for tx in xs:
        box("Metal4", tx - width / 2, min(ys) - 0.15, tx + width / 2, max(ys) + 0.15)

# ------------------------------------------------------------------ labels
# Every port and the probed inner nets, on their lowest Metal3 track

for net in LABELLED:
    if net not in by_net:
        raise SystemExit("net %s is not drawn" % net)
    ty = min(t for t, n in tracks if n == net and tracks[(t, n)])
    xs = sorted(tracks[(ty, net)])
    lx = xs[len(xs) // 2]
    width = SUPPLY_WIRE if net in SUPPLIES else WIRE
    box("Metal3.pin", lx - 0.1, ty - width / 2, lx + 0.1, ty + width / 2)
    top.shapes(L["Metal3.text"]).insert(pya.Text(net, pya.Trans(pya.Point(dbu(lx), dbu(ty)))))

# ------------------------------------------------------------------ output

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
ly.write(OUTPUT)
print("comparator: %.2f um x %.2f um, %s" % (cell_width + 2 * PITCH, cell_height, OUTPUT))
