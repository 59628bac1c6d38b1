#!/usr/bin/env python3
import os
import pathlib

import klayout.db as db  # the module of $PYTHON_EXE (make gds), not of /usr/bin/python3

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "inuso_core.gds"
PNG = ROOT / "doc" / "plots" / "inuso_core_layout.png"
LYP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# LAYERS (GDS numbers of sky130A.lyp and Magic's sky130A.tech)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON, MET1, VIA1 = (93, 44), (94, 20), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# MATCHING CHOICES
PAIR_TOP, PAIR_BOTTOM = "AABBBBAA", "BBAAAABB"  # finger by finger; fingers 2k, 2k + 1 share a drain
PAIR = {"A": ("inp", "x1"), "B": ("inn", "x2")}  # M1, M2: gate, drain
MIRROR_TOP, MIRROR_BOTTOM = "AABBBBAA", "BBAAAABB"
MIRROR_DRAIN = {"A": "x1", "B": "x2"}        # M4, M3
MIRROR_GATE = "x2"                           # the diode side
# Trim units by distance from the row's centre: each entry is the pair of positions 19 - k and 20 + k.
UNIT_PAIRS = [("n0", "nf"), "n1", "n2", "n3", "n4", "vbpt", "n4", "n3", "n2", "n4",
              "vbpt", "n4", "n3", "n4", "vbpt", "n4", "n3", "n4", "vbpt", "n4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("inuso_core")


def nm(value):
    return 5 * round(value * 200)


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def label(text, layer, x, y):
    top.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))


# VIAS AND WIRES

def via1(x, y):
    square(VIA1, x, y, 0.075)
    rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(x, y):
    square(VIA2, x, y, 0.1)
    rect(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    square(MET3, x, y, 0.2)


def via3(x, y):
    square(VIA3, x, y, 0.1)
    square(MET3, x, y, 0.2)
    square(MET4, x, y, 0.2)


def wire(x, y1, y2):
    """A vertical met1 line."""
    rect(MET1, x - 0.115, y1, x + 0.115, y2)


def drop(x, y1, y2):
    """A met1 line from y1 to a met2 track at y2."""
    wire(x, y1, y2)
    via1(x, y2)


def track(y, x1, x2):
    rect(MET2, x1 - 0.2, y - 0.16, x2 + 0.2, y + 0.16)


def riser(x, ys):
    """A met3 line joining met2 tracks of one net."""
    rect(MET3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for y in ys:
        via2(x, y)


# DEVICES

def contacts(xc, y1, y2):
    """Licon, li, mcon and met1 on a diffusion column centred at xc; returns the met1's bottom and top."""
    count = max(1, int((y2 - y1 - 0.41) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    y0 = nm((y1 + y2 - span) / 2) / 1000
    for i in range(count):
        rect(LICON, xc - 0.085, y0 + i * 0.34, xc + 0.085, y0 + i * 0.34 + 0.17)
    low, high = y0 - 0.1, y0 + span + 0.1
    rect(LI, xc - 0.085, low, xc + 0.085, high)
    count = max(1, int((high - low - 0.17) / 0.36 + 1e-6) + 1)
    span = (count - 1) * 0.36 + 0.17
    m0 = nm((low + high - span) / 2) / 1000
    for i in range(count):
        rect(MCON, xc - 0.085, m0 + i * 0.36, xc + 0.085, m0 + i * 0.36 + 0.17)
    rect(MET1, xc - 0.115, m0 - 0.06, xc + 0.115, m0 + span + 0.06)
    return m0 - 0.06, m0 + span + 0.06


def mos(x, y, kind, w, l, gates, strips, head, offset=0.0, tied=None, wide=None):
    """A row of fingers on one diffusion, its lower left corner at (x, y). gates and strips name the net of
    each finger and of each strip (None: an uncontacted node between two fingers in series). The gate
    contacts lie above ('up') or below ('down') the row, offset from each finger's centre; a tied finger
    (a dummy, tied = {finger: strip}) has its gate joined in li to a strip beside it. wide widens an end
    strip, whose contact then sits at its outer end. Returns {strip: (net, x, met1 bottom, met1 top)},
    [(net, x, y)] of the gate contacts."""
    count = len(gates)
    widths = [(wide or {}).get(i, 0.29 if net else 0.3) for i, net in enumerate(strips)]
    starts, fingers, at = [], [], x
    for i in range(count + 1):
        starts.append(at)
        at += widths[i]
        if i < count:
            fingers.append(at)
            at += l
    rect(DIFF, x, y, at, y + w)
    rect(NSDM if kind == "n" else PSDM, x - 0.13, y - 0.13, at + 0.13, y + w + 0.13)

    strip = {}
    for i, net in enumerate(strips):
        if net:
            xc = starts[i] + 0.145 if i == 0 else at - 0.145 if i == count else starts[i] + widths[i] / 2
            strip[i] = (net, xc, *contacts(xc, y, y + w))

    sign, edge = (1, y + w) if head == "up" else (-1, y)
    far = y - 0.15 if head == "up" else y + w + 0.15
    yc = edge + sign * 0.385
    heads, xs = [], []
    for i, gx in enumerate(fingers):
        xc = gx + l / 2 + (0 if i in (tied or {}) else offset)
        rect(POLY, gx, far, gx + l, edge + sign * 0.55)
        rect(POLY, min(gx, xc - 0.135), edge + sign * 0.22, max(gx + l, xc + 0.135), edge + sign * 0.55)
        square(LICON, xc, yc, 0.085)
        rect(LI, xc - 0.115, yc - 0.165, xc + 0.115, yc + 0.165)
        xs.append(xc)
        if i in (tied or {}):
            side = strip[tied[i]]
            inner = y + 0.2 if head == "down" else y + w - 0.2
            rect(LI, min(side[1] - 0.085, xc - 0.115), inner, max(side[1] + 0.085, xc + 0.115), yc + sign * 0.165)
        else:
            square(MCON, xc, yc, 0.085)
            rect(MET1, xc - 0.115, yc - 0.145, xc + 0.115, yc + 0.145)
            heads.append((gates[i], xc, yc))
    rect(NPC, min(xs) - 0.185, yc - 0.185, max(xs) + 0.185, yc + 0.185)
    return strip, heads


def route(strip, heads, tracks, up_to=None, down_to=None):
    """Joins strips and gates to the met2 tracks {net: y}; nets in up_to or down_to ({net: y}) end on a
    met1 strap (a ring's side) instead."""
    for net, xc, low, high in strip.values():
        for ends in (up_to or {}, down_to or {}):
            if net in ends:
                wire(xc, min(low, ends[net]), max(high, ends[net]))
        if net in tracks:
            y = tracks[net]
            drop(xc, high if y > high else low, y)
    for net, xc, yc in heads:
        if net in tracks:
            drop(xc, yc, tracks[net])


def ring(x1, y1, x2, y2, kind, metal):
    """A tap ring 0.45 um wide whose outer edge is the box, li all round and met1 on the named sides."""
    sides = {"bottom": (x1, y1, x2, y1 + 0.45), "top": (x1, y2 - 0.45, x2, y2),
             "left": (x1, y1, x1 + 0.45, y2), "right": (x2 - 0.45, y1, x2, y2)}
    for name, (a, b, c, d) in sides.items():
        rect(TAP, a, b, c, d)
        rect(PSDM if kind == "p" else NSDM, a - 0.13, b - 0.13, c + 0.13, d + 0.13)
        rect(LI, a + 0.06, b + 0.06, c - 0.06, d - 0.06)
        along = name in ("bottom", "top")
        length = (c - a) if along else (d - b)
        for i in range(int((length - 1.0) / 0.51)):
            p = (a if along else b) + 0.5 + i * 0.51 + 0.085
            xc, yc = (p, b + 0.225) if along else (a + 0.225, p)
            square(LICON, xc, yc, 0.085)
            if name in metal:
                square(MCON, xc, yc, 0.085)
        if name in metal:
            rect(MET1, a + 0.06, b + 0.06, c - 0.06, d - 0.06)
    if kind == "n":
        rect(NWELL, x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)


def mim(x, y):
    """One 7.9 x 7.9 um MIM unit over the met3 sheet: capm, and a 3 x 3 via3 array under a small met4
    pad in its centre. Magic counts met4 over met3 as wiring even where the capm shields it, so a met4
    plate over the whole unit would add about 5 fF to each unit's 125 fF."""
    rect(CAPM, x, y, x + 7.9, y + 7.9)
    for i in range(3):
        for j in range(3):
            square(VIA3, x + 2.95 + 1.0 * i, y + 2.95 + 1.0 * j, 0.1)
    rect(MET4, x + 2.65, y + 2.65, x + 5.25, y + 5.25)


def units(x0, y0, drains):
    """The trim DAC's long pfets, one vertical diffusion strip each (W = 0.42) under one gate band
    (L = 20) on vbpt; sources at the top, drains at the bottom. Returns [(net, x)] of the drain contacts
    (the end dummies' on vss) and the x of the band's two contact columns."""
    pitch, top_y = 0.69, y0 + 20.58
    xs = [x0 + i * pitch for i in range(len(drains))]
    for xd in xs:
        rect(DIFF, xd, y0, xd + 0.42, top_y)
        for yc in (y0 + 0.145, top_y - 0.145):
            square(LICON, xd + 0.21, yc, 0.085)
            rect(LI, xd + 0.045, yc - 0.105, xd + 0.375, yc + 0.105)
    rect(PSDM, xs[0] - 0.13, y0 - 0.13, xs[-1] + 0.55, top_y + 0.13)
    band = (xs[0] - 0.49, xs[-1] + 0.91)
    rect(POLY, band[0], y0 + 0.29, band[1], y0 + 20.29)
    columns = (xs[0] - 0.32, xs[-1] + 0.74)
    for xc in columns:
        for i in range(28):
            square(LICON, xc, y0 + 0.645 + 0.7 * i, 0.085)
            square(MCON, xc, y0 + 0.645 + 0.7 * i, 0.085)
        rect(NPC, xc - 0.185, y0 + 0.37, xc + 0.185, y0 + 20.21)
        rect(LI, xc - 0.085, y0 + 0.04, xc + 0.085, top_y - 0.04)
        rect(MET1, xc - 0.115, y0 + 0.5, xc + 0.115, y0 + 19.85)
    out = []
    for xd, net in zip(xs, drains):
        xc = xd + 0.21
        for yc in (y0 + 0.145, top_y - 0.145):
            square(MCON, xc, yc, 0.085)
            rect(MET1, xc - 0.115, yc - 0.145, xc + 0.115, yc + 0.145)
        out.append(("vss" if net == "dummy" else net, xc))
    return out, columns


# FLOORPLAN: an n-well on top (trim units, their inverters' pfets, mirror, M6) over the channel C1,
# the nfets below in one p+ ring, C_c on the right.
P_RING, W_RING = (0.0, 0.0, 96.0, 23.45), (0.0, 30.6, 89.45, 53.65)
VSS_Y, VDD_Y = 0.225, 53.425
# x1 and x2 run as mirror images: in C1 side by side between two vss shields, in C2 and C4 in the
# opposite order from the pair's rows, so that each crosses the other's and the tail's tracks as often.
C1 = {"x1": 24.5, "x2": 25.1, "vbpt": 26.3, "nf": 26.9, "n0": 27.5, "n1": 28.1, "n2": 28.7, "n3": 29.3, "n4": 29.9}
C1_SHIELDS = (23.9, 25.7)
C1_RIGHT = {"out": 27.1, "vdd": 29.9}
C2 = {"tail": 20.6, "x1": 21.3, "x2": 22.0, "out": 20.6}
C3 = {"inn": 11.6, "inp": 12.3}
C4 = {"vbn": 1.0, "x1": 2.1, "x2": 2.8, "tail": 3.5}
MIRROR_GATE_Y = 42.465                       # the mirror's upper row
MIRROR_DRAINS = {"x1": 47.25, "x2": 48.45}
ring(*P_RING, "p", {"bottom", "left", "right"})
ring(*W_RING, "n", {"top", "left", "right"})
label("vss", MET1, 30.0, VSS_Y)
label("vdd", MET1, 30.0, VDD_Y)
spans = {}


def reach(name, *xs):
    low, high = spans.get(name, (min(xs), max(xs)))
    spans[name] = (min(low, *xs), max(high, *xs))


# TRIM: steering switches and inverters, one slice per bit, and the fixed unit's switch
for bit in range(5):
    sx = 1.5 + 2.6 * bit
    on, off = ("x2", "x1") if bit < 4 else ("x1", "x2")
    strip, heads = mos(sx, 21.6, "n", 0.42, 0.5, [f"trim{bit}", f"tb{bit}"], [on, f"n{bit}", off], "down")
    route(strip, [], {on: C1[on], f"n{bit}": C1[f"n{bit}"], off: C1[off]})
    for net in (on, f"n{bit}", off):
        reach("C1." + net, strip[[on, f"n{bit}", off].index(net)][1])
    gate, tb = sx + 0.54, sx + 1.33
    low, _ = mos(gate - 0.365, 19.6, "n", 0.42, 0.15, [f"trim{bit}"], ["vss", f"tb{bit}"], "up", wide={1: 0.86})
    route(low, [], {}, down_to={"vss": VSS_Y})
    high, _ = mos(gate - 0.365, 32.2, "p", 0.84, 0.15, [f"trim{bit}"], ["vdd", f"tb{bit}"], "down", wide={1: 0.86})
    route(high, [], {}, up_to={"vdd": VDD_Y})
    wire(gate, 20.405, 31.815)
    wire(tb, low[1][2], high[1][3])
    label(f"trim{bit}", MET1, gate, 22.7)
strip, heads = mos(14.5, 21.6, "n", 0.42, 0.5, ["vdd"], ["nf", "x1"], "up")
route(strip, [], {"nf": C1["nf"], "x1": C1["x1"]})
wire(heads[0][1], heads[0][2], VDD_Y)
reach("C1.nf", strip[0][1])

# TRIM: unit row (positions 0..39 between two dummies) and the reference stack
row = [None] * 40
for k, entry in enumerate(UNIT_PAIRS):
    row[19 - k], row[20 + k] = entry if isinstance(entry, tuple) else (entry, entry)
UNITS_Y = 32.0
drains, columns = units(20.0, UNITS_Y, ["dummy"] + row + ["dummy"])
for net, xc in drains:
    drop(xc, UNITS_Y, C1_SHIELDS[1] if net == "vss" else C1[net])
    wire(xc, UNITS_Y + 20.3, VDD_Y)
    if net != "vss":
        reach("C1." + net, xc)
for xc in columns:
    drop(xc, UNITS_Y + 0.5, C1["vbpt"])
    reach("C1.vbpt", xc)
strip, heads = mos(20.6, 10.0, "n", 4.0, 2.0, ["vbn"] * 8, ["vbpt"] + [None] * 7 + ["vss"], "down")
route(strip, heads, {"vbpt": C1["vbpt"], "vbn": C4["vbn"]}, down_to={"vss": VSS_Y})
reach("C1.vbpt", strip[0][1])
reach("C4.vbn", *[xc for _, xc, _ in heads])
label("vbn", MET2, 22.0, C4["vbn"])

# AMPLIFIER: input pair, common-centroid cross-quad, with the tail M5 beside
# Each end dummy has its gate and outer side on vss, so that its two sides lie on different nets:
# Magic gives a dummy whose sides share one net that net's whole diffusion area, on top of the
# fingers' own shares. The outer strips of both rows share one line down to the ring.
CENTRE = 58.5
for letters, y, head, offset, tracks in ((PAIR_TOP, 13.7, "down", -0.25, C2), (PAIR_BOTTOM, 4.2, "up", 0.25, C4)):
    gates = ["vss"] + [PAIR[s][0] for s in letters] + ["vss"]
    strips = ["vss", "tail"] + [n for s in letters[::2] for n in (PAIR[s][1], "tail")] + ["vss"]
    strip, heads = mos(CENTRE - 6.595, y, "n", 6.0, 1.0, gates, strips, head, offset, tied={0: 0, 9: 10})
    route(strip, heads, {**tracks, **C3}, down_to={"vss": VSS_Y})
    for net, xc, _, _ in strip.values():
        if net == "tail":
            reach(f"{'C2' if tracks is C2 else 'C4'}.tail", xc)
strip, heads = mos(69.0, 4.2, "n", 5.0, 2.0, ["vbn"] * 4, ["vss", "tail", "vss", "tail", "vss"], "down")
route(strip, heads, C4, down_to={"vss": VSS_Y})
reach("C4.tail", *[s[1] for s in strip.values()])
reach("C4.vbn", *[xc for _, xc, _ in heads])
for name in ("C2.x1", "C2.x2", "C4.x1", "C4.x2", "C1.x1", "C1.x2"):
    reach(name, CENTRE - 8.0, CENTRE + 8.0)
reach("C2.tail", CENTRE - 8.0, CENTRE + 8.0)
reach("C4.tail", CENTRE - 8.0)
riser(CENTRE - 8.0, [C1["x1"], C2["x1"], C4["x1"]])
riser(CENTRE + 8.0, [C1["x2"], C2["x2"], C4["x2"]])
riser(CENTRE, [C2["tail"], C4["tail"]])

# vss shields outside the outermost x tracks of C2 and C4 (x2 above, x1 below), each joined to its ring
for y, ring_y in ((C2["x2"] + 0.6, P_RING[3] - 0.225), (C4["x1"] - 0.6, VSS_Y)):
    track(y, CENTRE - 8.0, CENTRE + 8.0)
    via1(CENTRE - 7.3, y)
    wire(CENTRE - 7.3, min(y, ring_y), max(y, ring_y))
for net, y in C3.items():
    track(y, CENTRE - 6.3, CENTRE + 6.3)
    label(net, MET2, CENTRE, y)

# AMPLIFIER: mirror, common-centroid cross-quad in the n-well
# Both rows have their gate contacts below them: the lower row's drop to C1, the upper row's join a
# met2 track between the rows, and its drains join two tracks across it, with risers of their own
# near the centre, away from the trim row's vbpt band.
# The dummies' gates are tied to their inner (vdd) strips and their outer strips are on vss, joined
# to a stretch of met1 on the p+ ring's top side.
ring_top = P_RING[3] - 0.225
for letters, y, gate_tracks, drain_tracks in ((MIRROR_BOTTOM, 31.9, C1, C1),
                                              (MIRROR_TOP, 42.85, {MIRROR_GATE: MIRROR_GATE_Y}, MIRROR_DRAINS)):
    gates = ["vdd"] + [MIRROR_GATE] * 8 + ["vdd"]
    strips = ["vss", "vdd"] + [n for s in letters[::2] for n in (MIRROR_DRAIN[s], "vdd")] + ["vss"]
    strip, heads = mos(CENTRE - 7.595, y, "p", 10.0, 1.2, gates, strips, "down", tied={0: 1, 9: 9})
    route(strip, [], drain_tracks, up_to={"vdd": VDD_Y}, down_to={"vss": ring_top})
    route({}, heads, gate_tracks)
upper = {net: [y, C1[net]] for net, y in MIRROR_DRAINS.items()}
upper[MIRROR_GATE].append(MIRROR_GATE_Y)
for y in (MIRROR_GATE_Y, *MIRROR_DRAINS.values()):
    track(y, CENTRE - 6.0, CENTRE + 6.0)
riser(CENTRE - 1.0, upper["x1"])
riser(CENTRE + 1.0, upper["x2"])
rect(MET1, CENTRE - 8.5, ring_top - 0.165, CENTRE + 8.5, ring_top + 0.165)
for i in range(33):
    square(MCON, CENTRE - 8.16 + 0.51 * i, ring_top, 0.085)

# AMPLIFIER: second stage M6 (n-well), M7, R_z and C_c
strip, heads = mos(81.0, 32.2, "p", 12.5, 0.5, ["x1"] * 8, ["vdd", "out"] * 4 + ["vdd"], "down")
route(strip, heads, {"x1": C1["x1"], "out": C1_RIGHT["out"]}, up_to={"vdd": VDD_Y})
reach("C1.x1", *[xc for _, xc, _ in heads])
reach("C1.out", *[s[1] for s in strip.values()], 90.5)
strip, heads = mos(80.0, 10.0, "n", 10.0, 2.0, ["vbn"] * 4, ["vss", "out", "vss", "out", "vss"], "down")
route(strip, heads, {"out": C2["out"], "vbn": C4["vbn"]}, down_to={"vss": VSS_Y})
reach("C2.out", *[s[1] for s in strip.values()], 90.5)
reach("C4.vbn", *[xc for _, xc, _ in heads])
strip, heads = mos(92.0, 14.0, "n", 3.5, 0.5, ["vdd"], ["x1", "cz"], "up")
route(strip, heads, {"x1": C1["x1"], "vdd": C1_RIGHT["vdd"]})
reach("C1.x1", strip[0][1])
reach("C1.vdd", heads[0][1], W_RING[2] - 0.225)
wire(W_RING[2] - 0.225, C1_RIGHT["vdd"], W_RING[1] + 0.3)
via1(W_RING[2] - 0.225, C1_RIGHT["vdd"])

cz = strip[1][1]
wire(cz, 12.5, strip[1][2])
via1(cz, 12.5)
rect(MET2, cz - 0.13, 12.34, cz + 0.6, 12.66)
via2(cz + 0.5, 12.5)
rect(MET3, cz + 0.3, 12.3, cz + 1.2, 12.7)
via3(cz + 1.0, 12.5)
rect(MET4, cz + 0.8, 12.0, 99.5, 13.0)
rect(MET4, 98.5, 12.0, 99.5, 16.35)
rect(MET4, 98.5, 15.35, 102.45, 16.35)

SHEET = (98.0, 1.0, 117.8, 40.6)
rect(MET3, *SHEET)
for col in range(2):
    for rank in range(4):
        mim(99.0 + 9.9 * col, 2.0 + 9.9 * rank)
    rect(MET4, 102.45 + 9.9 * col, 5.95, 103.45 + 9.9 * col, 35.65)
rect(MET4, 102.45, 15.35, 113.35, 16.35)
riser(90.5, [C2["out"], C1_RIGHT["out"]])
rect(MET3, 90.3, C1_RIGHT["out"] - 0.5, SHEET[0] + 0.5, C1_RIGHT["out"] + 0.5)
label("out", MET3, 107.9, 20.0)

# TRACKS: the vss shields beside x1 and x2 reach the p+ ring's left side
for y in C1_SHIELDS:
    track(y, 0.225, spans["C1.vbpt"][1])
    via1(0.225, y)
wire(0.225, P_RING[3] - 0.3, max(C1_SHIELDS))
for name, (x1, x2) in spans.items():
    channel, net = name.split(".")
    track({"C1": {**C1, **C1_RIGHT}, "C2": C2, "C4": C4}[channel][net], x1, x2)

GDS.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS))


# PICTURE
def picture():
    import klayout.lay as lay

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(LYP))
    view.max_hier()
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1000, 480)


picture()
