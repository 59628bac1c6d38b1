#!/usr/bin/env python3
"""usage: plot_cal_mc.py VALUES.csv OUT.png

VALUES.csv is the spec/values.csv of a `signoff run signoff/inuso.toml`,
with the cal_mc folder of that run beside it."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plot_runs import save, CORNERS, PlotError, by_sample, netlist_beside, read_values  # noqa: E402

RESIDUAL_LIMIT_MV = 1.2                 # the residual row's max


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    path, out = argv
    try:
        residual = by_sample(read_values(path, "residual"))
        before = by_sample(read_values(path, "offset_before"))
        for corner in CORNERS:
            if corner not in residual or corner not in before:
                raise PlotError(f"{path}: no cal_mc samples at {corner}")
            if len(residual[corner]) != len(before[corner]):
                raise PlotError(f"{path}: {corner} has {len(residual[corner])} residuals "
                                f"and {len(before[corner])} offsets")
        netlists = {netlist_beside(path, "cal_mc", f"{corner}_sample_1") for corner in CORNERS}
        if len(netlists) != 1:
            raise PlotError(f"the corners' cal_mc runs differ in netlist: {', '.join(sorted(netlists))}")
    except PlotError as error:
        print(f"plot_cal_mc.py: {error}", file=sys.stderr)
        return 1

    fig, axes = plt.subplots(2, 2, figsize=(8, 5), dpi=100, sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        samples = range(1, len(residual[corner]) + 1)
        axis.plot(samples, before[corner], "o", markersize=3, mfc="none", lw=0, label="offset before (transistor loop)")
        axis.plot(samples, residual[corner], "s", markersize=3, lw=0, label="|residual| after (model)")
        for level in (RESIDUAL_LIMIT_MV, -RESIDUAL_LIMIT_MV):
            axis.axhline(level, color="red", lw=0.6, ls="--")
        axis.axhline(0, color="gray", lw=0.4)
        axis.set_title(f"{corner}: worst residual {max(residual[corner]):.3f} mV", fontsize=8)
        axis.grid(True, lw=0.3)
    axes[0][0].legend(fontsize=7, loc="lower left")
    for axis in axes[1]:
        axis.set_xlabel("mismatch sample")
    for axis in axes[:, 0]:
        axis.set_ylabel("input offset (mV)")
    fig.suptitle(f"cal_mc, model on each sample's parameters from the {netlists.pop()} ({path}); "
                 f"dashed: +/-{RESIDUAL_LIMIT_MV} mV", fontsize=9)
    save(fig, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
