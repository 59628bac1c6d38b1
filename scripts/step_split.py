#!/usr/bin/env python3
"""supply_split's probes: the stepped copy less the quiet one at the
sampling instants of the window's clocks (decisions 8 to 15 after reset).
Prints, averaged over those clocks: sum_mv, (sum - vcm) at the instant p2
falls; vcm_mv and vin_mv at the instant p1 falls; vin_d_mv at p1d's fall;
vbn_mv at p2's fall; and the shift of each phase edge in ns (p1_ns, p2_ns,
p1d_ns, p2d_ns; positive: later in the stepped copy)."""
import sys

from measure import MeasureError, WINDOW, column, crossings, read_table, value_at

NAMES = {
    "dut": ("v(clk)", "v(rst_n)", "v(xdut.", "v(vcm)", "v(vin)"),
    "ref": ("v(clk_r)", "v(rst_r)", "v(xref.", "v(vcm_r)", "v(vin_r)"),
}


def probes(table, vdd, copy, first=8, count=WINDOW):
    clk, rst, prefix, vcm, vin = NAMES[copy]
    time = column(table, "time")
    released = crossings(time, column(table, rst), vdd / 2)[-1]
    edges = [edge for edge in crossings(time, column(table, clk), vdd / 2) if edge > released]
    start, stop = edges[first] - (edges[1] - edges[0]), edges[first + count - 1]
    falls = {}
    for phase in ("p1", "p2", "p1d", "p2d"):
        found = [t for t in crossings(time, column(table, prefix + phase + ")"), vdd / 2, rising=False)
                 if start < t < stop]
        falls[phase] = found
    if len(falls["p1"]) != count or len(falls["p2"]) != count:
        raise MeasureError(f"{copy}: {len(falls['p1'])} falls of p1, {len(falls['p2'])} of p2 in the window")
    sum_node, vo, vbn = (column(table, prefix + name + ")") for name in ("sum", "vo", "vbn"))
    at = lambda values, when: value_at(time, values, when)
    return {
        "sum": [at(sum_node, t) - at(column(table, vcm), t) for t in falls["p2"]],
        "vbn": [at(vbn, t) for t in falls["p2"]],
        "vcm": [at(column(table, vcm), t) for t in falls["p1"]],
        "vin": [at(column(table, vin), t) for t in falls["p1"]],
        "vin_d": [at(column(table, vin), t) for t in falls["p1d"]],
        "p1": falls["p1"], "p2": falls["p2"], "p1d": falls["p1d"], "p2d": falls["p2d"],
    }


def main(argv):
    table = read_table(argv[0])
    vdd = float(argv[1]) if len(argv) > 1 else 1.8
    dut, ref = probes(table, vdd, "dut"), probes(table, vdd, "ref")
    for name in ("sum", "vcm", "vin", "vin_d", "vbn"):
        diffs = [a - b for a, b in zip(dut[name], ref[name])]
        print(f"{name}_mv = {sum(diffs) / len(diffs) * 1e3:.4f}")
    for name in ("p1", "p2", "p1d", "p2d"):
        diffs = [a - b for a, b in zip(dut[name], ref[name])]
        print(f"{name}_ns = {sum(diffs) / len(diffs) * 1e9:.4f}")
    # the quiet copy's sampling instants after the clk edges, first window clock
    period = 1 / float(argv[2]) if len(argv) > 2 else 200e-9
    print(f"p2_fall_ns = {(ref['p2'][0] % period) * 1e9:.2f}")
    print(f"p1_fall_ns = {(ref['p1'][0] % period) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"step_split.py: {error}", file=sys.stderr)
        sys.exit(1)
