#!/usr/bin/env python3
"""usage: plot_count_curve.py COUNT_CURVE.txt MODEL.csv VALUES.csv OUT.png

COUNT_CURVE.txt is doc/results/count_curve.tt.txt (make count-curve),
MODEL.csv the model's points (columns vin_v and ones), VALUES.csv the
spec/values.csv of the sign-off run whose mod_quiet gives the point at
0.45 V (row count_typ)."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plot_runs import (save, PlotError, corner_value, netlist_beside, read_count_curve,  # noqa: E402
                       read_model_points, read_values)

TYPICAL_VIN = 0.45                      # mod_quiet's own input
CLOCKS = 128                            # clocks counted a run


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    curve_path, model_path, values_path, out = argv
    try:
        points, netlist = read_count_curve(curve_path)
        typical = read_values(values_path, "count_typ")
        if "tt" not in typical:
            raise PlotError(f"{values_path}: no count_typ at tt")
        if netlist_beside(values_path, "mod_quiet", "tt") != netlist:
            raise PlotError(f"{values_path}'s mod_quiet and {curve_path} differ in netlist")
        if any(abs(vin - TYPICAL_VIN) < 1e-9 for vin, _ in points):
            raise PlotError(f"{curve_path} holds {TYPICAL_VIN} V too")
        points = sorted(points + [(TYPICAL_VIN, typical["tt"])])
        model = read_model_points(model_path)
        vref = corner_value("tt", "vref")
    except PlotError as error:
        print(f"plot_count_curve.py: {error}", file=sys.stderr)
        return 1

    fig, (axis, below) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    span = [0, vref]
    axis.plot(span, [CLOCKS * v / vref for v in span], color="gray", lw=0.6, ls="--",
              label=f"{CLOCKS} V_in / V_REF")
    axis.plot([v for v, _ in model], [n for _, n in model], lw=0.9, marker=".", markersize=3,
              label=f"model ({model_path})")
    axis.plot([v for v, _ in points], [n for _, n in points], "o", markersize=5, mfc="none",
              label=f"transistors, {netlist} (mod_quiet)")
    axis.set_ylabel(f"ones in {CLOCKS} clocks")
    axis.set_title(f"mod_quiet, tt, trim 0: {curve_path} and {TYPICAL_VIN} V from {values_path}", fontsize=8)
    axis.set_xlim(0, vref)
    axis.set_ylim(0, CLOCKS)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8, loc="upper left")

    # model less transistors where both have a point
    shared = [(vin, ones, next(n for v, n in model if abs(v - vin) < 1e-6)) for vin, ones in points
              if any(abs(v - vin) < 1e-6 for v, _ in model)]
    below.plot([vin for vin, _, _ in shared], [n - ones for _, ones, n in shared], "s", markersize=4)
    for level in (1, -1):
        below.axhline(level, color="red", lw=0.6, ls="--")
    below.axhline(0, color="gray", lw=0.4)
    below.set_ylim(-3, 3)
    below.set_ylabel("model less\ntransistors", fontsize=8)
    below.set_xlabel("V_in (V)")
    below.grid(True, lw=0.3)
    save(fig, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
