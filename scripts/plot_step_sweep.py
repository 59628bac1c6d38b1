#!/usr/bin/env python3
"""usage: plot_step_sweep.py PRINTOUT OUT.png

PRINTOUT is what `make step-sweep` writes (doc/results/step_sweep.txt): the
lines that signoff sim prints for supply_step at each corner and delay."""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LINE = re.compile(r"^supply_step (\S+) ripple_delay=([0-9.]+)(n?): (.*)$")


class SweepError(Exception):
    pass


def read(lines):
    """{corner: [(delay in ns, step_mv)]}, sorted by delay."""
    found = {}
    for line in lines:
        if not line.startswith("supply_step "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SweepError(f"cannot read: {line.strip()}")
        corner, number, nano, printed = match.groups()
        delay = float(number) if nano else float(number) * 1e9
        figures = dict(item.split("=", 1) for item in printed.split(", ") if "=" in item)
        try:
            step = float(figures["step_mv"])
        except (KeyError, ValueError):
            raise SweepError(f"supply_step {corner} at {delay:g} ns printed no step_mv: {printed}")
        points = found.setdefault(corner, {})
        if delay in points:
            raise SweepError(f"two runs of {corner} at {delay:g} ns")
        points[delay] = step
    if not found:
        raise SweepError("no supply_step run in the printout")
    return {corner: sorted(points.items()) for corner, points in found.items()}


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as stream:
            sweep = read(stream)
    except (OSError, SweepError) as error:
        print(f"plot_step_sweep.py: {error}", file=sys.stderr)
        return 1

    fig, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    for corner, points in sweep.items():
        axis.plot([d for d, _ in points], [s for _, s in points], marker=".", lw=0.9, label=corner)
    axis.axhspan(-2, 2, color="green", alpha=0.15, lw=0, label="±2 mV")
    axis.set_yscale("symlog", linthresh=1)
    axis.set_xlim(0, 200)
    axis.set_xlabel("delay of the square's edges after the clk edges (ns)")
    axis.set_ylabel("share of the mean effective input (mV)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    axis.set_title("supply_step: 50 mV square on VDD, V_in = 0.6 V, extracted core", fontsize=10)
    fig.tight_layout()
    fig.savefig(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
