# ==========================================================================
# cp.py : layout of the split charge pump
# ==========================================================================

import re
import sys

import klayout.db as db

# ---------------------------------------------------------------- layers
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
TEXT  = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ---------------------------------------------------------------- row frame (nm)
# Every row is drawn upright in its own frame and mirrored when its gates
# face the channel below: tap strip, source bar, diffusion, drain bar, gate bar.
ROW_FOOT = -400
TAP_Y    = (0, 410)
TAPLI_Y  = (40, 370)      # li of the tap strip
SBAR_Y   = (540, 870)
DIFF_Y0  = 1120
END_SD   = 285            # diffusion beyond the outer gates
MID_SD   = 280            # diffusion between gates
STUB     = 500            # pitch of vertical met2 stubs
TRACK    = 500            # pitch of met1 tracks in a channel
EDGE     = 350            # channel edge to the first track centre
SPINE    = 600            # pitch of the met2 spines on the left
COLUMN   = 3300           # pitch of the unit cells

# stub and vertical x in a cell column: source gates, cell node, bus, selects
BIAS, NODE, BUS, SEL, SELB = 300, 800, 1400, 2000, 2700

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cp")


# ---------------------------------------------------------------- drawing
def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((round(x1), round(x2)))
    y1, y2 = sorted((round(y1), round(y2)))
    assert all(v % 5 == 0 for v in (x1, y1, x2, y2)), (layer, x1, y1, x2, y2)
    top.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))


def square(layer, x, y, size):
    rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def cuts(layer, x1, y1, x2, y2, size, pitch):
    """Centred array of square cuts inside a box."""
    nx = max(1, (x2 - x1 - size) // pitch + 1)
    ny = max(1, (y2 - y1 - size) // pitch + 1)
    x0 = x1 + (x2 - x1 - size - (nx - 1) * pitch) // 2
    y0 = y1 + (y2 - y1 - size - (ny - 1) * pitch) // 2
    x0, y0 = x0 - x0 % 5, y0 - y0 % 5
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            rect(layer, x, y, x + size, y + size)


# contact stack: level 0 li, 1 met1, 2 met2, 3 met3, 4 met4
PAD = {0: (LI, 330), 1: (MET1, 320), 2: (MET2, 370), 3: (MET3, 400), 4: (MET4, 400)}
CUT = {0: (MCON, 170), 1: (VIA1, 150), 2: (VIA2, 200), 3: (VIA3, 200)}


def stack(x, y, low, high):
    for level in range(low, high + 1):
        layer, size = PAD[level]
        if level == 2 and high == 2:
            size = 320
        square(layer, x, y, size)
        if level < high:
            layer, size = CUT[level]
            square(layer, x, y, size)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(round(x), round(y))))


def strip(x1, y1, x2, y2, plug, corner=0):
    """Tap strip with contacts up to met1; corner keeps the contacts off the ends."""
    rect(TAP, x1, y1, x2, y2)
    rect(plug, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    rect(LI, x1, y1 + 40, x2, y2 - 40) if x2 - x1 > y2 - y1 else rect(LI, x1 + 40, y1, x2 - 40, y2)
    rect(MET1, x1 + 25, y1 + 25, x2 - 25, y2 - 25)
    if x2 - x1 > y2 - y1:
        cuts(LICON, x1 + 120 + corner, y1 + 120, x2 - 120 - corner, y2 - 120, 170, 340)
        cuts(MCON, x1 + 120 + corner, y1 + 120, x2 - 120 - corner, y2 - 120, 170, 360)
    else:
        cuts(LICON, x1 + 120, y1 + 120 + corner, x2 - 120, y2 - 120 - corner, 170, 340)
        cuts(MCON, x1 + 120, y1 + 120 + corner, x2 - 120, y2 - 120 - corner, 170, 360)


def mim(x, y, w, l):
    """MIM capacitor: capm top plate on a met3 bottom plate, via3 to met4."""
    rect(CAPM, x, y, x + w, y + l)
    rect(MET3, x - 500, y - 500, x + w + 500, y + l + 500)
    cuts(VIA3, x + 300, y + 300, x + w - 300, y + l - 300, 200, 1000)
    rect(MET4, x, y, x + w, y + l)


# ---------------------------------------------------------------- rows
class Row:
    """A row of one device type with its tap strip and terminal bars."""

    def __init__(self, name, kind, flip, height):
        self.name, self.kind, self.flip, self.height = name, kind, flip, height
        self.dbar = (DIFF_Y0 + height + 250, DIFF_Y0 + height + 580)
        self.gbar = (self.dbar[1] + 170, self.dbar[1] + 500)
        self.crown = self.gbar[1] + 50
        self.size = self.crown - ROW_FOOT
        self.rail = "VDD" if kind == "p" else "VSS"
        self.pins = []            # (net, x, y) of every stub pad
        self.span = None
        self.lvt = []

    def place(self, y):
        self.y0 = y

    def y(self, v):
        return self.y0 + (self.crown - v if self.flip else v - ROW_FOOT)

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, x1, self.y(y1), x2, self.y(y2))

    def grow(self, x1, x2):
        self.span = (x1, x2) if self.span is None else (min(self.span[0], x1), max(self.span[1], x2))

    def pin(self, net, x, bar):
        yc = (bar[0] + bar[1]) // 2
        if bar is self.gbar:
            self.rect(LICON, x - 85, yc - 85, x + 85, yc + 85)
            self.rect(LI, x - 165, yc - 165, x + 165, yc + 165)
        stack(x, self.y(yc), 0, 2)
        self.pins.append((net, x, self.y(yc)))

    def fet(self, x, w, l, nf, d, g, s, lvt=False, at=None):
        """Transistor of nf fingers from x; at gives the stub x of s, d and g."""
        length = 2 * END_SD + nf * l + (nf - 1) * MID_SD
        gates = [x + END_SD + k * (l + MID_SD) for k in range(nf)]
        if at is None:
            order = ["d", "g"] if s == self.rail else ["s", "d", "g"]
            at = {t: x + 165 + STUB * k for k, t in enumerate(order)}
        self.rect(DIFF, x, DIFF_Y0, x + length, DIFF_Y0 + w)

        # gates and gate bar
        for gx in gates:
            self.rect(POLY, gx, DIFF_Y0 - 130, gx + l, self.gbar[1])
        gx1 = min(gates[0], at["g"] - 165)
        gx2 = max(gates[-1] + l, at["g"] + 165)
        self.rect(POLY, gx1, self.gbar[0], gx2, self.gbar[1])
        self.pin(g, at["g"], self.gbar)

        # source and drain columns
        count = max(1, (w - 120 - 170) // 340 + 1)
        cy = DIFF_Y0 + (w - 170 - 340 * (count - 1)) // 2
        columns = {"s": [], "d": []}
        for j in range(nf + 1):
            cx = x + 60 if j == 0 else gates[j - 1] + l + 55
            for k in range(count):
                self.rect(LICON, cx, cy + 340 * k, cx + 170, cy + 340 * k + 170)
            low, high = cy - 80, cy + 340 * (count - 1) + 250
            if j % 2 == 0:
                self.rect(LI, cx, SBAR_Y[0], cx + 170, high)
                columns["s"].append(cx)
            else:
                self.rect(LI, cx, low, cx + 170, self.dbar[1])
                columns["d"].append(cx)

        # terminal bars
        sx = columns["s"] + ([at["s"] - 165, at["s"] - 5] if "s" in at else [])
        self.rect(LI, min(sx), SBAR_Y[0], max(sx) + 170, SBAR_Y[1])
        if "s" in at:
            self.pin(s, at["s"], SBAR_Y)
        else:                     # source on the rail, joined to the tap in li
            self.rect(LI, min(sx), TAPLI_Y[0], max(sx) + 170, SBAR_Y[1])
        dx = columns["d"] + [at["d"] - 165, at["d"] - 5]
        self.rect(LI, min(dx), self.dbar[0], max(dx) + 170, self.dbar[1])
        self.pin(d, at["d"], self.dbar)

        left = min(x, gx1, min(sx), min(dx))
        right = max(x + length, gx2, max(sx) + 170, max(dx) + 170)
        self.grow(left, right)
        if lvt:
            self.lvt.append((x, x + length))
        return right

    def finish(self, x1, x2, spine):
        """Implants, tap strip and the rail on to its spine."""
        x1, x2 = min(x1, self.span[0]), max(x2, self.span[1])
        body, plug = (PSDM, NSDM) if self.kind == "p" else (NSDM, PSDM)
        self.rect(body, x1 - 125, DIFF_Y0 - 125, x2 + 125, DIFF_Y0 + self.height + 125)
        self.rect(NPC, x1, self.gbar[0] - 20, x2, self.gbar[1] + 20)
        if self.lvt:              # one implant over the run of lvt devices
            a, b = self.lvt[0][0], self.lvt[-1][1]
            self.rect(LVTN, a - 180, DIFF_Y0 - 180, b + 180, DIFF_Y0 + self.height + 180)
        strip(x1, min(self.y(TAP_Y[0]), self.y(TAP_Y[1])), x2, max(self.y(TAP_Y[0]), self.y(TAP_Y[1])), plug)
        self.rect(MET1, spine - 160, 25, x1 + 25, 385)
        square(VIA1, spine, self.y(205), 150)


# ---------------------------------------------------------------- channels
class Channel:
    """Horizontal met1 tracks between rows, one slot per net or per group of local nets."""

    def __init__(self, name, slots):
        self.name, self.slots = name, slots
        self.size = 2 * EDGE + TRACK * (len(slots) - 1)
        self.points = {}          # net -> x of every stub and drop
        self.stubs = []           # (net, x, y1, y2) met2 for the overlap check
        self.ends = {}            # net -> x a track runs on to without a via

    def place(self, y):
        self.y0 = y

    def slot(self, net):
        for k, names in enumerate(self.slots):
            for name in names:
                if name == net or (name.endswith("*") and re.fullmatch(name[:-1] + r"\d+", net)):
                    return k
        raise KeyError(f"{net} has no track in {self.name}")

    def track(self, net):
        return self.y0 + self.size - EDGE - TRACK * self.slot(net)

    def stub(self, net, x, y):
        yt = self.track(net)
        rect(MET2, x - 100, min(y, yt), x + 100, max(y, yt))
        self.points.setdefault(net, []).append(x)
        self.stubs.append((net, x, min(y, yt) - 160, max(y, yt) + 160))

    def drop(self, net, x):
        yt = self.track(net)
        stack(x, yt, 1, 3)
        self.points.setdefault(net, []).append(x)
        self.stubs.append((net, x, yt - 185, yt + 185))
        return yt

    def draw(self, spine_x):
        spans = {}
        for net, xs in self.points.items():
            yt = self.track(net)
            if net in spine_x:
                xs = xs + [spine_x[net]]
                square(VIA1, spine_x[net], yt, 150)
            for x in xs:
                stack(x, yt, 1, 2)
            xs = xs + [self.ends.get(net, xs[0])]
            rect(MET1, min(xs) - 160, yt - 115, max(xs) + 160, yt + 115)
            spans.setdefault(self.slot(net), []).append((min(xs), max(xs), net))
        for k, runs in spans.items():
            runs.sort()
            for (a1, b1, n1), (a2, b2, n2) in zip(runs, runs[1:]):
                if a2 - b1 < 460:
                    raise ValueError(f"{self.name}: tracks {n1} and {n2} overlap")
        for i, (n1, x1, lo1, hi1) in enumerate(self.stubs):
            for n2, x2, lo2, hi2 in self.stubs[i + 1:]:
                if n1 != n2 and abs(x1 - x2) < 460 and lo1 < hi2 + 140 and lo2 < hi1 + 140:
                    raise ValueError(f"{self.name}: stubs of {n1} and {n2} meet at x {x1}")


# ---------------------------------------------------------------- devices
def fet(w, l, nf, d, g, s, lvt=False):
    return dict(w=w, l=l, nf=nf, d=d, g=g, s=s, lvt=lvt)


PULSE = [("upb_a", "up_a", "upd_a"), ("upb_b", "up_b", "upd_b"), ("dnb_a", "dn_a", "dnd_a"),
         ("dnb_b", "dn_b", "dnd_b")]

# cells along the array; cells 2k and 2k + 1 sit mirrored about its centre
ORDER = [0, 2, 4, 6, 8, 10, 12, 14, 15, 13, 11, 9, 7, 5, 3, 1]


def steering(kind, side):
    """Pulse inverter halves and transmission-gate halves of the two buses
    of one path (A or B)."""
    # The inverters stand beside the gates they drive, so that each pulse
    # net stays within the bus rows. Wide gates as fingers of 2 to 2.75 um,
    # whose widths LVS adds. upd and dnd turn the dump PMOS off after the out
    # PMOS is on.
    up, dn = f"up_{side}", f"dn_{side}"
    upb, dnb, upd, dnd = f"upb_{side}", f"dnb_{side}", f"upd_{side}", f"dnd_{side}"
    if kind == "p":
        return [fet(2000, 150, 4, upb, up, "VDD"), fet(2000, 150, 4, dnb, dn, "VDD"),
                fet(2000, 150, 2, upd, upb, "VDD"), fet(2000, 150, 2, dnd, dnb, "VDD"),
                fet(2000, 150, 4, "out", upb, f"bus_u{side}"), fet(2000, 150, 4, "dump", upd, f"bus_u{side}"),
                fet(2000, 150, 4, "out", dnb, f"bus_d{side}"), fet(2000, 150, 4, "dump", dnd, f"bus_d{side}")]
    return [fet(1500, 150, 2, upb, up, "VSS"), fet(1500, 150, 2, dnb, dn, "VSS"),
            fet(2000, 150, 1, upd, upb, "VSS"), fet(2000, 150, 1, dnd, dnb, "VSS"),
            fet(2750, 150, 2, "out", up, f"bus_u{side}"), fet(2000, 150, 2, "dump", upb, f"bus_u{side}"),
            fet(2750, 150, 2, "out", dn, f"bus_d{side}"), fet(2000, 150, 2, "dump", dnb, f"bus_d{side}")]


def switch(k):
    """Width and fingers of the switch of bit k, 2^k units of 0.42 um."""
    units = 2 ** k
    return (420 * units, 1) if units <= 4 else (1680, units // 4)


# Units keep their own fingers, because their ratios set the code steps. The
# switches and the follower tail only need their total width, so they are
# drawn with few fingers, which keeps the extracted device count down.
trim = [fet(420, 2000, 16, "tp", "tp", "VDD"), fet(420, 2000, 1, "out", "tp", "VDD")]
for k in range(4):
    width, fingers = switch(k)
    trim += [fet(420, 2000, 2 ** k, f"tl{k}", "tp", "VDD"), fet(width, 150, fingers, "out", f"trim{k}", f"tl{k}")]
dac = []
for k in range(4):
    width, fingers = switch(k)
    dac += [fet(500, 2000, 2 ** k, f"dac{k}", "ibias", "VSS"), fet(width, 150, fingers, "vbp", f"pump{k}", f"dac{k}")]
dac += [fet(420, 2600, 1, "tp", "ibias", "VSS"), fet(420, 2600, 1, "out", "ibias", "VSS")]

# rows: type, gates facing down, devices from the left edge
ROWS = {
    "tail":     ("p", True,  [fet(8000, 1000, 6, "btail", "vbp", "VDD")] * 2),      # 48 cells in two halves
    "follower": ("p", True,  [fet(4000, 500, 8, "bm", "out", "btail", True),
                              fet(4000, 500, 8, "dump", "dump", "btail", True),
                              fet(4000, 500, 1, "am", "vrep", "atail", True),
                              fet(4000, 500, 1, "vbn", "out", "atail", True)]),
    "trim":     ("p", True,  trim),
    "trim4":    ("p", True,  [fet(420, 2000, 16, "tl4", "tp", "VDD"), fet(1680, 150, 4, "out", "trim4", "tl4")]),
    "up":       ("p", True,  [fet(2000, 1000, 4, "vbp", "vbp", "VDD"),
                              fet(2000, 1000, 4, "rp1", "vbp", "VDD"),
                              fet(2000, 1000, 1, "atail", "vbp", "VDD"),
                              fet(840, 150, 4, "rp2", "VSS", "rp1"),
                              fet(500, 150, 4, "vrep", "VSS", "rp2"),
                              fet(500, 150, 4, "vrep", "VSS", "rn2")]),
    "up_a":     ("p", True,  steering("p", "a")),
    "up_b":     ("p", False, steering("p", "b")),
    "dn_a":     ("n", True,  steering("n", "a")),
    "dn_b":     ("n", False, steering("n", "b")),
    "dn":       ("n", True,  [fet(1000, 1000, 4, "rn1", "vbn", "VSS"),
                              fet(420, 150, 4, "rn2", "VDD", "rn1"),
                              fet(420, 150, 4, "vrep", "VDD", "rn2"),
                              fet(420, 150, 4, "vrep", "VDD", "rp2"),
                              fet(1000, 1000, 1, "am", "am", "VSS"),
                              fet(1000, 1000, 1, "vbn", "am", "VSS")]),
    "mirror":   ("n", True,  [fet(500, 2000, 32, "ibias", "ibias", "VSS")]),
    "dac4":     ("n", True,  [fet(500, 2000, 16, "vbp", "ibias", "VSS"),
                              fet(500, 2000, 16, "dac4", "ibias", "VSS"),
                              fet(1680, 150, 4, "vbp", "pump4", "dac4")]),
    "dac":      ("n", True,  dac),
    "load":     ("n", True,  [fet(4000, 1000, 2, "bm", "bm", "VSS"), fet(4000, 1000, 2, "dump", "bm", "VSS")]),
}
# diffusion height of the rows that hold the unit cells
ARRAY_HEIGHT = {"up": 2000, "up_a": 840, "up_b": 840, "dn_a": 420, "dn_b": 420, "dn": 1000}

# The UP and DN pulse pairs of a path are kept apart by out or dump: at lock
# the UP and DN pulses of path A start together, those of path B a period
# apart, so a track shared between them would load A and B unequally.
# A grounded track parts the two paths' pulse tracks at the centre of each
# bus channel.
BUS_UP = [["bus_ua"], ["bus_da"], ["upd_a"], ["sel*", "up_a"], ["upb_a"], ["cu*", "out"], ["dn_a"], ["dnb_a"],
          ["dnd_a"], ["VSS"], ["dnd_b"], ["dnb_b"], ["dn_b"], ["dump"], ["upb_b"], ["selb*", "up_b"], ["upd_b"],
          ["bus_db"], ["bus_ub"]]
BUS_DN = [["bus_da"], ["bus_ua"], ["upd_a"], ["selb*", "up_a"], ["upb_a"], ["cd*", "out"], ["dn_a"], ["dnb_a"],
          ["dnd_a"], ["VSS"], ["dnd_b"], ["dnb_b"], ["dn_b"], ["dump"], ["upb_b"], ["sel*", "up_b"], ["upd_b"],
          ["bus_ub"], ["bus_db"]]
PULSE_SLOTS = [[n] for group in PULSE for n in group]

# top to bottom; rows send their stubs to the channel on their gate side
STACK = [
    ("row", "tail"),
    ("chan", "c_tail", [["btail"], ["vbp"]]),
    ("row", "follower"),
    ("chan", "c_follower", [["btail"], ["bm"], ["out"], ["dump"], ["am"], ["vrep"], ["atail"], ["vbn"]]),
    ("row", "trim"),
    ("chan", "c_trim", [["tp"], ["out"], ["tl*"], ["trim0"], ["trim1"], ["trim2"], ["trim3"]]),
    ("row", "trim4"),
    ("chan", "c_trim4", [["tp"], ["out"], ["tl*"], ["trim4"]]),
    ("row", "up"),
    ("chan", "c_up", [["vbp"], ["VDD"], ["cu*", "sel*", "selb*", "rp1"], ["VSS"], ["rp2"], ["vrep"],
                      ["rn2"], ["atail"]]),
    ("row", "up_a"),
    ("chan", "c_upbus", BUS_UP),
    ("row", "up_b"),
    ("gap", 400),
    ("row", "dn_a"),
    ("chan", "c_dnbus", BUS_DN),
    ("row", "dn_b"),
    ("row", "dn"),
    ("chan", "c_dn", [["vbn"], ["VSS"], ["cd*", "sel*", "selb*", "rn1"], ["VDD"], ["rn2"], ["vrep"],
                      ["rp2"], ["am"]]),
    ("row", "mirror"),
    ("chan", "c_mirror", [["ibias"]]),
    ("row", "dac4"),
    ("chan", "c_dac4", [["vbp"], ["ibias"], ["dac*"], ["pump4"]]),
    ("row", "dac"),
    ("chan", "c_dac", [["vbp"], ["ibias"], ["dac*"], ["pump0"], ["pump1"], ["pump2"], ["pump3"], ["tp"],
                       ["out"]]),
    ("row", "load"),
    ("chan", "c_load", [["bm"], ["dump"]]),
]

# A grounded shield stands between the spines of every two pulse pairs, so
# that each pulse net sees its own complement and ground and the A and B
# pulses load alike.
SHIELDS = [f"shield{k}" for k in range(len(PULSE) + 1)]
SPINES = (["VSS", "VDD", "ibias", "vbp", "vbn", "out", "dump", "btail", "bm", "am", "atail", "vrep",
           "rp2", "rn2", "tp"] + [n for k, group in enumerate(PULSE) for n in (SHIELDS[k], *group)]
          + [SHIELDS[-1]] + [f"pump{k}" for k in range(5)] + [f"trim{k}" for k in range(5)])
PORTS = ["up_a", "dn_a", "up_b", "dn_b"] + [f"pump{k}" for k in range(5)] + [f"trim{k}" for k in range(5)] \
    + ["ibias", "out", "VDD", "VSS"]


# ---------------------------------------------------------------- block
def build(path):
    spine_x = {net: 1600 + SPINE * k for k, net in enumerate(SPINES)}
    x0 = spine_x[SPINES[-1]] + 1500
    reach = {net: [] for net in SPINES}

    # rows and channels, bottom up
    rows, channels = {}, {}
    for name, (kind, flip, devices) in ROWS.items():
        height = max([d["w"] for d in devices] + [ARRAY_HEIGHT.get(name, 0)])
        rows[name] = Row(name, kind, flip, height)
    y = 6000              # room below the rows for the bias capacitor lanes
    for item in reversed(STACK):
        if item[0] == "gap":
            y += item[1]
            continue
        part = rows[item[1]] if item[0] == "row" else channels.setdefault(item[1], Channel(item[1], item[2]))
        part.place(y)
        y += part.size

    # devices from the left edge
    left_end = x0
    for name, (kind, flip, devices) in ROWS.items():
        x, lvt = x0, devices[0]["lvt"]
        for device in devices:
            if device["lvt"] != lvt:
                x, lvt = x + 800, device["lvt"]
            x = rows[name].fet(x, **device) + 400
        if name in ARRAY_HEIGHT:
            left_end = max(left_end, x)

    # bus verticals, each DN bus outside its UP bus
    bus_x = {net: left_end + 1000 + 1400 * k for k, net in enumerate(["bus_da", "bus_ua", "bus_ub", "bus_db"])}

    # unit cells in common-centroid order, a dummy source at each end
    first = bus_x["bus_db"] + 1400
    cells = [None] + ORDER + [None]
    up, dn = rows["up"], rows["dn"]
    for position, i in enumerate(cells):
        cx = first + COLUMN * position
        sources = {"d": cx + NODE, "g": cx + BIAS}
        if i is None:
            up.fet(cx, 2000, 1000, 1, "VDD", "VDD", "VDD", at=sources)
            dn.fet(cx, 1000, 1000, 1, "VSS", "VSS", "VSS", at=sources)
            continue
        switches = {"s": cx + NODE, "d": cx + BUS, "g": cx + SEL}
        inverter = {"g": cx + SEL, "d": cx + SELB}
        up.fet(cx, 2000, 1000, 1, f"cu{i}", "vbp", "VDD", at=sources)
        up.fet(cx + 1900, 840, 150, 1, f"selb{i}", f"sel{i}", "VDD", at=inverter)
        rows["up_a"].fet(cx + 700, 840, 150, 1, "bus_ua", f"sel{i}", f"cu{i}", at=switches)
        rows["up_b"].fet(cx + 700, 840, 150, 1, "bus_ub", f"selb{i}", f"cu{i}", at=switches)
        rows["dn_a"].fet(cx + 700, 420, 150, 1, "bus_da", f"selb{i}", f"cd{i}", at=switches)
        rows["dn_b"].fet(cx + 700, 420, 150, 1, "bus_db", f"sel{i}", f"cd{i}", at=switches)
        dn.fet(cx, 1000, 1000, 1, f"cd{i}", "vbn", "VSS", at=sources)
        dn.fet(cx + 1900, 420, 150, 1, f"selb{i}", f"sel{i}", "VSS", at=inverter)

    # taps, implants and well
    right = max(row.span[1] for row in rows.values())
    for row in rows.values():
        row.finish(x0 - 300, right + 300, spine_x[row.rail])
        reach[row.rail].append(row.y(205))
    p_rows = [rows[name] for name, (kind, _, _) in ROWS.items() if kind == "p"]
    rect(NWELL, x0 - 700, min(r.y0 for r in p_rows), right + 700, max(r.y0 + r.size for r in p_rows))

    # stubs into the channel on the gate side
    for k, item in enumerate(STACK):
        if item[0] == "row":
            row = rows[item[1]]
            near = STACK[k + 1] if row.flip else STACK[k - 1]
            for net, x, y in row.pins:
                channels[near[1]].stub(net, x, y)

    # cell verticals
    upbus, dnbus = channels["c_upbus"], channels["c_dnbus"]
    for position, i in enumerate(cells):
        if i is None:
            continue
        cx = first + COLUMN * position
        for net, x, names in ((f"sel{i}", cx + SEL, ["c_up", "c_upbus", "c_dnbus", "c_dn"]),
                              (f"selb{i}", cx + SELB, ["c_up", "c_upbus", "c_dnbus", "c_dn"]),
                              (f"cu{i}", cx + NODE, ["c_up", "c_upbus"]),
                              (f"cd{i}", cx + NODE, ["c_dnbus", "c_dn"])):
            ys = [channels[name].drop(net, x) for name in names]
            rect(MET3, x - 200, min(ys) - 200, x + 200, max(ys) + 200)
        label(MET3, cx + SEL, channels["c_dn"].track(f"sel{i}"), f"sel{i}")

        # Each cell node and select runs past both buses of its channel, so
        # that an A bus and its B mirror cross the same wires.
        rect(MET3, cx + NODE - 200, upbus.y0 - 1700, cx + NODE + 200, upbus.track(f"cu{i}"))
        rect(MET3, cx + NODE - 200, dnbus.track(f"cd{i}"), cx + NODE + 200, dnbus.y0 + dnbus.size + 1700)
        upbus.ends[f"sel{i}"] = dnbus.ends[f"sel{i}"] = cx + SELB

    # Every bus vertical spans both channels and the short bus tracks run on to
    # the last vertical, for the same reason.
    low, high = dnbus.track("bus_db"), upbus.track("bus_ua")
    for net, x in bus_x.items():
        upbus.drop(net, x)
        dnbus.drop(net, x)
        rect(MET3, x - 200, low - 200, x + 200, high + 200)
    upbus.ends["bus_da"] = bus_x["bus_db"]
    dnbus.ends["bus_ua"] = bus_x["bus_ub"]

    # Path B's pulse tracks run on to path A's spines, so that both paths'
    # pulse inverters drive equal lengths of track.
    for channel in (upbus, dnbus):
        for net in ("up", "upb", "upd", "dn", "dnb", "dnd"):
            channel.ends[f"{net}_b"] = spine_x[f"{net}_a"]
        channel.points["VSS"] = [spine_x["VSS"]]
        channel.ends["VSS"] = max(channel.points["dnd_a"] + channel.points["dnd_b"])

    # tracks
    for channel in channels.values():
        channel.draw(spine_x)
        for net in channel.points:
            if net in reach:
                reach[net].append(channel.track(net))

    # dump capacitor over the rows above the array
    xm, span = x0 + 1000, 3 * 31600 + 2 * 2500
    crown = rows["tail"].y0 + rows["tail"].size
    yd = crown - 500 - 31600
    for k in range(3):
        mim(xm + 34100 * k, yd, 31600, 31600)
    rect(MET3, xm, yd, xm + span, yd + 31600)
    rect(MET4, xm, yd, xm + span, yd + 31600)

    # bias capacitors over the rows below it, the right one tapped from beneath
    yb = channels["c_dn"].y0 - 2000 - 22400
    if yb - 500 < 4500 + 1200:
        raise ValueError("the bias capacitors reach the lanes beneath them")
    mim(xm, yb, 22400, 22400)
    mim(xm + 24900, yb, 22400, 22400)
    rect(MET3, xm + 24900, 3500, xm + 26900, yb)
    rect(MET4, xm + 28900, 1500, xm + 30900, yb)

    # plates to the spines
    lanes = [("VSS", MET3, yd + 2000, xm), ("dump", MET4, yd + 5000, xm),
             ("VDD", MET3, yb + 2000, xm), ("vbp", MET4, yb + 5000, xm),
             ("VSS", MET3, 3500, xm + 26900), ("vbn", MET4, 1500, xm + 30900)]
    for net, layer, y, end in lanes:
        x = spine_x[net]
        rect(layer, x - 300, y, end, y + 1000)
        if layer == MET4:
            cuts(VIA3, x - 200, y + 100, x + 200, y + 900, 200, 400)
            rect(MET3, x - 300, y, x + 300, y + 1000)
        cuts(VIA2, x - 160, y + 100, x + 160, y + 900, 200, 400)
        reach[net] += [y, y + 1000]

    # substrate tap ring inside an n-well tap ring
    xr = max(right, xm + span) + 1500
    yr = crown + 1500
    for a, plug in ((0, PSDM), (-1800, NSDM)):
        strip(a, a, xr - a, a + 410, plug)
        strip(a, yr - a - 410, xr - a, yr - a, plug)
        strip(a, a, a + 410, yr - a, plug, 600)
        strip(xr - a - 410, a, xr - a, yr - a, plug, 600)
    for x1, y1, x2, y2 in ((-2200, -2200, xr + 2200, -1000), (-2200, yr + 1000, xr + 2200, yr + 2200),
                           (-2200, -2200, -1000, yr + 2200), (xr + 1000, -2200, xr + 2200, yr + 2200)):
        rect(NWELL, x1, y1, x2, y2)
    for net, y in (("VSS", 205), ("VDD", -1595)):
        reach[net].append(y)
        square(VIA1, spine_x[net], y, 150)

    # shields over the run of the pulse spines, grounded on a DN row's rail
    pulse_ys = [y for group in PULSE for net in group for y in reach[net]]
    for shield in SHIELDS:
        reach[shield] = [min(pulse_ys), max(pulse_ys)]
        square(VIA1, spine_x[shield], rows["dn_a"].y(205), 150)

    # spines and port labels
    for net, ys in reach.items():
        x = spine_x[net]
        rect(MET2, x - 160, min(ys) - 300, x + 160, max(ys) + 300)
        if net in PORTS:
            label(MET2, x, min(ys), net)

    layout.write(path)
    return xr, yr


# ---------------------------------------------------------------- main
if __name__ == "__main__":
    if len(sys.argv) != 2 or not sys.argv[1].endswith(".gds"):
        sys.exit("usage: cp.py OUTPUT.gds")
    size = build(sys.argv[1])
    print(f"cp: {size[0] / 1000:.1f} x {size[1] / 1000:.1f} um written to {sys.argv[1]}")
