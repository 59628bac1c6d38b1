#!/usr/bin/env python3
"""The source's share of the mean effective input, tabulated from the lines
that `signoff sim ... mod_veff --at rsrc=... --at vin=...` prints: for each
corner and V_in, veff_mv through each source less veff_mv through 1 kohm, and
the pin's mean current through each. A run that printed no figure, a missing
1 kohm run or a garbled line fails."""
import re
import sys

LINE = re.compile(r"^mod_veff (\S+) (.*?): (.*)$")
REFERENCE = "1k"


class TableError(Exception):
    pass


def ohms(text):
    match = re.fullmatch(r"([0-9.]+)([kM]?)", text)
    if not match:
        raise TableError(f"not a resistance: {text}")
    return float(match.group(1)) * {"": 1, "k": 1e3, "M": 1e6}[match.group(2)]


def read(lines):
    """{(corner, vin): {rsrc: (veff_mv, iin_na)}} from signoff's printout."""
    runs = {}
    for line in lines:
        if not line.startswith("mod_veff "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise TableError(f"cannot read: {line.strip()}")
        corner, where, printed = match.groups()
        at = dict(item.split("=", 1) for item in where.split())
        if set(at) != {"rsrc", "vin"}:
            raise TableError(f"a run at {where}: rsrc and vin must both be set")
        figures = dict(item.split("=", 1) for item in printed.split(", ") if "=" in item)
        try:
            veff, iin = float(figures["veff_mv"]), float(figures["iin_na"])
        except (KeyError, ValueError):
            raise TableError(f"mod_veff {corner} {where} printed no veff_mv and iin_na: {printed}")
        key = (corner, float(at["vin"]))
        if at["rsrc"] in runs.setdefault(key, {}):
            raise TableError(f"two runs of {corner} {where}")
        runs[key][at["rsrc"]] = (veff, iin)
    if not runs:
        raise TableError("no mod_veff run in the printout")
    return runs


def shares(runs):
    """[(corner, vin, rsrc, share_mv, iin_na)], the share less the 1 kohm run."""
    rows = []
    for (corner, vin), by_source in runs.items():
        if REFERENCE not in by_source:
            raise TableError(f"{corner} at V_in = {vin} V has no run through {REFERENCE}")
        base = by_source[REFERENCE][0]
        for rsrc in sorted(by_source, key=ohms):
            veff, iin = by_source[rsrc]
            rows.append((corner, vin, rsrc, veff - base, iin))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: source_table.py PRINTOUT", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as stream:
            rows = shares(read(stream))
    except (OSError, TableError) as error:
        print(f"source_table.py: {error}", file=sys.stderr)
        return 1
    print("| Corner | V_in (V) | Source | Share (mV) | Pin current (nA) |")
    print("|---|---|---|---|---|")
    for corner, vin, rsrc, share, iin in rows:
        print(f"| {corner} | {vin:g} | {rsrc} | {share:+.3f} | {iin:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
