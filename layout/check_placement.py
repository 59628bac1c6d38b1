#!/usr/bin/env python3
import argparse
import pathlib
import sys

import klayout.db as db  # the module of $PYTHON_EXE, as for layout/inuso_core.py

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "inuso_core.gds"

# LAYERS (GDS numbers of sky130A.lyp)
DIFF, POLY, LICON, LI, MCON = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44)
NSDM, PSDM = (93, 44), (94, 20)
METALS = [(68, 20), (69, 20), (70, 20), (71, 20)]
VIAS = [(68, 44), (69, 44), (70, 44)]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]

# INTENDED PLACEMENT: finger order of each matched row, top row first
PAIR_ROWS = ("AABBBBAA", "BBAAAABB")         # A: M1 (gate inp, drain x1), B: M2 (gate inn, drain x2)
MIRROR_ROWS = ("AABBBBAA", "BBAAAABB")       # A: M4 (drain x1), B: M3 (the diode, drain x2)
UNIT_COUNTS = {"bit0": 1, "bit1": 2, "bit2": 4, "bit3": 8, "bit4": 16, "fixed": 1, "diode": 8}


class PlacementError(Exception):
    pass


class Finger:
    def __init__(self, kind, x, y, width, length, gate, sides):
        self.kind, self.x, self.y, self.width, self.length = kind, x, y, width, length
        self.gate, self.sides = gate, sides

    def __repr__(self):
        return f"{self.kind} finger at ({self.x:.3f}, {self.y:.3f}) gate {self.gate} sides {sorted(self.sides)}"


def extract(path):
    """Every MOS finger of the drawn top cell with the nets of its gate and its two sides, from the
    layout's own connectivity (nets named by the labels on metal)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlacementError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlacementError(f"{path}: unreadable: {error}") from None
    if layout.cells() == 0:
        raise PlacementError(f"{path}: no cell")
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(key, name):
        return l2n.make_polygon_layer(layout.layer(*key), name)

    diff, poly = layer(DIFF, "diff"), layer(POLY, "poly")
    nsdm, psdm = layer(NSDM, "nsdm"), layer(PSDM, "psdm")
    licon, li, mcon = layer(LICON, "licon"), layer(LI, "li"), layer(MCON, "mcon")
    metals = [layer(key, f"met{i + 1}") for i, key in enumerate(METALS)]
    vias = [layer(key, f"via{i + 1}") for i, key in enumerate(VIAS)]
    labels = [l2n.make_text_layer(layout.layer(*key), f"label{i + 1}") for i, key in enumerate(LABELS)]

    ndiff, pdiff = diff & nsdm, diff & psdm
    regions = {"ngate": ndiff & poly, "pgate": pdiff & poly, "nsd": ndiff - poly, "psd": pdiff - poly}
    for name, region in regions.items():
        l2n.register(region, name)
    for kind, gate, sides in (("n", "ngate", "nsd"), ("p", "pgate", "psd")):
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": regions[sides], "G": regions[gate], "P": poly, "tG": poly})

    for region in (regions["nsd"], regions["psd"], poly):
        l2n.connect(region)
        l2n.connect(region, licon)
    chain = [licon, li, mcon, metals[0], vias[0], metals[1], vias[1], metals[2], vias[2], metals[3]]
    for region in chain:
        l2n.connect(region)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    for metal, text in zip(metals, labels):
        l2n.connect(metal, text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise PlacementError(f"{path}: no netlist for {top.name}")
    fingers = []
    for device in circuit.each_device():
        cls = device.device_class()
        terminal = {name: cls.terminal_id(name) for name in ("S", "G", "D")}
        nets = {name: device.net_for_terminal(i) for name, i in terminal.items()}
        centre = device.trans.disp
        fingers.append(Finger(cls.name, centre.x, centre.y, device.parameter("W"), device.parameter("L"),
                              net_name(nets["G"]), {net_name(nets["S"]), net_name(nets["D"])}))
    return fingers, l2n


def net_name(net):
    return net.expanded_name() if net is not None else "(none)"


# MATCHED GROUPS

def row_of(fingers, like):
    """The fingers in the row of finger like (same kind, size and height), left to right."""
    return sorted((f for f in fingers if f.kind == like.kind and abs(f.y - like.y) < 0.01
                   and abs(f.width - like.width) < 1e-3 and abs(f.length - like.length) < 1e-3), key=lambda f: f.x)


def rows_of(fingers, members):
    """Every row that holds one of members, top row first."""
    rows = {}
    for finger in members:
        rows.setdefault(round(finger.y, 2), row_of(fingers, finger))
    return [rows[y] for y in sorted(rows, reverse=True)]


def check_group(name, rows, letter, patterns):
    """Finger order of each row against its pattern (an end dummy at each end), fingers beside the
    dummies and centroids. letter(finger) gives 'A', 'B' or '-' (no device of the group)."""
    errors = []
    drawn = ["".join(letter(f) for f in row) for row in rows]
    expected = ["-" + pattern + "-" for pattern in patterns]
    if drawn != expected:
        errors.append(f"{name}: rows drawn {drawn}, intended {expected} (top row first, '-' a dummy)")
    if any(len(row) < 3 or row[0] != "-" or row[-1] != "-" or set(row[1:-1]) - set("AB") for row in drawn) \
            or not all(device in "".join(drawn) for device in "AB"):
        return errors

    beside = {"A": 0, "B": 0}
    for row in rows:
        for finger in (row[1], row[-2]):
            beside[letter(finger)] += 1
    if beside["A"] != beside["B"]:
        errors.append(f"{name}: fingers beside the end dummies A {beside['A']}, B {beside['B']}")

    centre = {}
    for device in "AB":
        members = [f for row in rows for f in row if letter(f) == device]
        centre[device] = (sum(f.x for f in members) / len(members), sum(f.y for f in members) / len(members))
    offset = (centre["A"][0] - centre["B"][0], centre["A"][1] - centre["B"][1])
    if max(abs(offset[0]), abs(offset[1])) > 0.01:
        errors.append(f"{name}: centroid of A less B is ({offset[0]:+.3f}, {offset[1]:+.3f}) um")
    return errors


def drain(finger, other):
    """The side of finger that is not on net other."""
    sides = finger.sides - {other}
    if len(sides) != 1:
        raise PlacementError(f"{finger}: no single drain beside {other}")
    return sides.pop()


def check_pair(fingers):
    members = [f for f in fingers if f.kind == "n" and f.gate in ("inp", "inn")]
    if not members:
        raise PlacementError("no nfet finger has its gate on inp or inn")
    shared = set.intersection(*(f.sides for f in members))
    if len(shared) != 1:
        raise PlacementError(f"the pair's fingers share no single tail net: {sorted(shared)}")
    tail = shared.pop()
    drains = {gate: {drain(f, tail) for f in members if f.gate == gate} for gate in ("inp", "inn")}
    if len(drains["inp"]) != 1 or len(drains["inn"]) != 1 or drains["inp"] == drains["inn"]:
        raise PlacementError(f"the pair's drains are not two nets, one a device: {drains}")
    x1, x2 = drains["inp"].pop(), drains["inn"].pop()

    def letter(finger):
        return {"inp": "A", "inn": "B"}.get(finger.gate, "-")

    return check_group("input pair", rows_of(fingers, members), letter, PAIR_ROWS), x1, x2


def check_mirror(fingers, x1, x2):
    members = [f for f in fingers if f.kind == "p" and f.gate == x2 and x2 in f.sides]
    if not members:
        raise PlacementError(f"no pfet finger is a diode on the pair's x2 drain ({x2})")
    rows = rows_of(fingers, members)

    def letter(finger):
        if finger.gate != x2 or "vdd" not in finger.sides:
            return "-"
        return {x1: "A", x2: "B"}.get(drain(finger, "vdd"), "?")

    return check_group("mirror", rows, letter, MIRROR_ROWS)


# TRIM UNITS

def check_units(fingers):
    gates = {}
    for finger in fingers:
        if finger.kind == "p":
            gates.setdefault(finger.gate, []).append(finger)
    band, members = max(gates.items(), key=lambda item: len(item[1]))
    rows = rows_of(fingers, members)
    if len(rows) != 1 or len(rows[0]) != 42:
        raise PlacementError(f"the trim units on {band} are not one row of 40 units and two dummies: {[len(r) for r in rows]}")
    row = rows[0]

    switches = {}
    for finger in fingers:
        if finger.kind == "n":
            for side in finger.sides:
                switches.setdefault(side, set()).add(finger.gate)

    def kind(finger):
        net = drain(finger, "vdd") if "vdd" in finger.sides else None
        if net == band:
            return "diode"
        steer = switches.get(net, set())
        bits = sorted(g for g in steer if g.startswith("trim"))
        if len(bits) == 1:
            return "bit" + bits[0][4:]
        return "fixed" if "vdd" in steer else "other"

    kinds = [kind(f) for f in row]
    errors = []
    if kinds[0] != "other" or kinds[-1] != "other":
        errors.append(f"trim units: the row's ends are {kinds[0]} and {kinds[-1]}, not dummies")
    units = kinds[1:-1]
    counts = {name: units.count(name) for name in UNIT_COUNTS}
    if counts != UNIT_COUNTS or len(units) != sum(UNIT_COUNTS.values()):
        errors.append(f"trim units: counts {counts}, intended {UNIT_COUNTS}")
    if sorted(units[19:21]) != ["bit0", "fixed"]:
        errors.append(f"trim units: the centre places hold {units[19:21]}, not bit 0 and the fixed unit")
    for k in range(1, 20):
        if units[19 - k] != units[20 + k]:
            errors.append(f"trim units: places {19 - k} and {20 + k} hold {units[19 - k]} and {units[20 + k]}")
    return errors


def check(path):
    fingers, _ = extract(path)
    errors, x1, x2 = check_pair(fingers)
    errors += check_mirror(fingers, x1, x2)
    errors += check_units(fingers)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks the drawn core's matched placement.")
    parser.add_argument("gds", nargs="?", default=str(GDS))
    args = parser.parse_args(argv)
    try:
        errors = check(args.gds)
    except PlacementError as error:
        print(f"placement: cannot check: {error}")
        return 2
    for error in errors:
        print(f"placement: {error}")
    print(f"placement of {args.gds}: {'FAIL' if errors else 'pass'}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
