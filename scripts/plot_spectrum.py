#!/usr/bin/env python3
import argparse
import csv
import json
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


class PlotError(Exception):
    pass


def read_spectrum(path):
    """(frequencies in Hz, powers in dBFS) from the model's spectrum CSV."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    if not rows or rows[0] != ["frequency_hz", "power_dbfs"] or len(rows) < 10:
        raise PlotError(f"{path} is no spectrum of the model (header frequency_hz, power_dbfs and its bins)")
    try:
        values = [(float(f), float(p)) for f, p in rows[1:]]
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if not all(math.isfinite(f) and math.isfinite(p) for f, p in values):
        raise PlotError(f"{path}: a value is not finite")
    if any(b[0] <= a[0] for a, b in zip(values, values[1:])):
        raise PlotError(f"{path}: the frequencies do not rise")
    return [f for f, _ in values], [p for _, p in values]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's output spectrum for the datasheet")
    parser.add_argument("spectrum", help="CSV written by model/run.py --spectrum")
    parser.add_argument("results", help="JSON written by model/run.py --out")
    parser.add_argument("png")
    parser.add_argument("--band", type=float, default=1e3)
    args = parser.parse_args(argv)
    try:
        frequency, power = read_spectrum(args.spectrum)
        with open(args.results) as stream:
            results = json.load(stream)
        sndr, corner = results["sndr_db"], results["about"]["corner"]
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"plot_spectrum: {error}", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    axes.semilogx(frequency, power, linewidth=0.6)
    axes.axvline(args.band, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS, Hann window)")
    axes.set_title(f"Model at {corner}: -6 dBFS sine, 2^20 clocks, SNDR {sndr:.1f} dB in 1 kHz\n"
                   "(noise from kT/C and the amplifier's .noise, an estimate)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
