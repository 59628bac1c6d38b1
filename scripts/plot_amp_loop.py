#!/usr/bin/env python3
"""usage: plot_amp_loop.py RUN_FOLDER OUT.png [CORNER]

RUN_FOLDER is the --out of `signoff sim ... amp_loop --corner tt`."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plot_runs import save, PlotError, corner_run, crossover, netlist_of, table  # noqa: E402


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    folder, out = argv[:2]
    corner = argv[2] if len(argv) == 3 else "tt"
    try:
        run = corner_run(folder, "amp_loop", corner)
        data = table(run, "amp_loop_t.txt")
        ugf, margin = crossover(data)
        netlist = netlist_of(run)
    except PlotError as error:
        print(f"plot_amp_loop.py: {error}", file=sys.stderr)
        return 1

    frequency = data["frequency"]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    top.semilogx(frequency, data["tadb"], lw=0.9)
    top.axhline(0, color="gray", lw=0.5)
    top.axvline(ugf, color="gray", lw=0.5, ls="--")
    top.set_ylabel("|T| (dB)")
    top.set_title(f"amp_loop, phase-2 loop, {corner}, {netlist} ({folder})", fontsize=10)
    top.grid(True, which="both", lw=0.3)
    bottom.semilogx(frequency, data["taph"], lw=0.9)
    bottom.axhline(-180, color="gray", lw=0.5)
    bottom.axvline(ugf, color="gray", lw=0.5, ls="--")
    bottom.annotate(f"crossover {ugf / 1e6:.1f} MHz, phase margin {margin:.1f} deg",
                    xy=(ugf, margin - 180), xytext=(0.25, 0.45), textcoords="axes fraction", fontsize=8,
                    arrowprops={"arrowstyle": "->", "lw": 0.5})
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", lw=0.3)
    save(fig, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
