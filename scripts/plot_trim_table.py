#!/usr/bin/env python3
"""usage: plot_trim_table.py RUN_FOLDER OUT.png

RUN_FOLDER is the --out of `signoff sim ... trim_table --corner tt,ss_cold,ss_hot,ff_hot`."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plot_runs import save, CORNERS, PlotError, corner_run, one_netlist, table, trim_curve  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, out = argv
    try:
        runs = {corner: corner_run(folder, "trim_table", corner) for corner in CORNERS}
        curves = {corner: trim_curve(table(run, "trim_table.txt")) for corner, run in runs.items()}
        netlist = one_netlist(runs.values())
    except PlotError as error:
        print(f"plot_trim_table.py: {error}", file=sys.stderr)
        return 1

    fig, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for corner, (codes, offsets) in curves.items():
        axis.plot(codes, offsets, marker="o", markersize=2.5, lw=0.8, label=corner)
    codes = list(range(-16, 16))
    axis.plot(codes, [0.5 * code for code in codes], "k--", lw=0.6, label="0.5 mV a code")
    axis.axhline(0, color="gray", lw=0.4)
    axis.axvline(0, color="gray", lw=0.4)
    axis.set_xlabel("trim code c (trim4 the sign)")
    axis.set_ylabel("input-referred offset V(inn) - V(inp) (mV)")
    axis.set_title(f"trim_table, four corners, {netlist} ({folder})", fontsize=10)
    axis.set_xlim(-16.5, 15.5)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    save(fig, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
