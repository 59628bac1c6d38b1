#!/usr/bin/env python3
"""usage: plot_int_step.py RUN_FOLDER OUT.png [CORNER ...]

RUN_FOLDER is the --out of `signoff sim ... int_step --corner tt,ss_hot`
(the corners drawn by default)."""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plot_runs import save, PlotError, corner_run, corner_value, one_netlist, step_traces, table  # noqa: E402


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    folder, out = argv[:2]
    corners = argv[2:] or ["tt", "ss_hot"]
    try:
        runs = {corner: corner_run(folder, "int_step", corner) for corner in corners}
        traces = {corner: step_traces(table(run, "int_vo.txt"), corner_value(corner, "vdd")) for corner, run in runs.items()}
        netlist = one_netlist(runs.values())
        if any(len(found) != 2 for found in traces.values()):
            raise PlotError("int_step must show two steps of 0.2 V or more at each corner")
    except PlotError as error:
        print(f"plot_int_step.py: {error}", file=sys.stderr)
        return 1

    fig, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for side, axis in enumerate(axes):
        band = None
        for corner, found in traces.items():
            trace = found[side]
            band = trace["band_v"] * 1e3
            axis.plot([t * 1e9 for t in trace["time_s"]], [e * 1e3 for e in trace["error_v"]], lw=0.9,
                      label=f"{corner}: settles in {trace['settle_s'] * 1e9:.1f} ns")
        axis.axhspan(-band, band, color="green", alpha=0.15, lw=0, label="0.1 % of the step")
        axis.set_title("+0.3 V step" if found[side]["step_v"] > 0 else "-0.3 V step", fontsize=9)
        axis.set_xlabel("time after p2d rises (ns)")
        axis.set_ylim(-3, 3)
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_ylabel("vo less its value as p2 falls (mV)")
    fig.suptitle(f"int_step, {', '.join(corners)}, {netlist} ({folder})", fontsize=10)
    save(fig, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
