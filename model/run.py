#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop as model  # noqa: E402
import spectrum  # noqa: E402

# Each mode's run, as the model bench's transistor runs drive it: three reset
# clocks, two discarded decisions, 128 counted and one clock more for the end
# state; in calibration mode swap rises after 64 counted decisions. A settled
# window of 8 clocks follows for the mean effective input at 0.1 mV (swap
# falls after its first 4 in calibration mode), and one clock more for its
# end state. The model bench runs calibration mode on the transistors as a
# short run whose window starts at CAL_WINDOW_FIRST, once the loop has
# settled (swap then rises at the window).
RESET_CLOCKS = 3
DISCARDED = 2
COUNTED = 128
SWAP_AFTER = 64
FIRST = RESET_CLOCKS + DISCARDED
LAST = FIRST + COUNTED - 1
SWAP_AT = FIRST + SWAP_AFTER
WINDOW = 8
WINDOW_FIRST = LAST + 2
WINDOW_LAST = WINDOW_FIRST + WINDOW - 1
SWAP_BACK_AT = WINDOW_FIRST + WINDOW // 2
CLOCKS = WINDOW_LAST + 2
CAL_WINDOW_FIRST = 16

# SNDR record: 2^20 clocks, a -6 dBFS sine at bin 43 (205 Hz at 5 MHz), a 1 kHz band
RECORD = 2 ** 20
SIGNAL_BIN = 43
BAND = 1e3
AMPLITUDE_DBFS = -6


def schedule(cal, window_first=WINDOW_FIRST):
    """(reset, swap) of every clock of one mode's run, with its window from
    window_first."""
    swap_up, swap_down = min(SWAP_AT, window_first), window_first + WINDOW // 2
    return [(n < RESET_CLOCKS, int(cal and swap_up <= n < swap_down)) for n in range(window_first + WINDOW + 1)]


def mean_input(q, v, first, last, loop):
    """The mean effective input over clocks first .. last from the loop
    equation: the ones plus the state's change, less the leak."""
    n = last - first + 1
    ones = sum(q[first:last + 1])
    drift = v[last + 1] - v[first] - (loop.p - 1) * sum(v[first:last + 1])
    return loop.v_ref * ones / n + drift / (loop.k * n)


def states(loop, cal, window_first=WINDOW_FIRST):
    """q and the state v at each clock of one mode's run of the model."""
    modulator = model.Modulator(loop)
    q, v = [], []
    for reset, swap in schedule(cal, window_first):
        v.append(modulator.v)
        q.append(modulator.clock(cal, swap, 0, reset))
    return q, v


def one_mode(loop, cal):
    """Ones and mean effective input of the counted clocks of one mode's run."""
    q, v = states(loop, cal)
    return sum(q[FIRST:LAST + 1]), mean_input(q, v, FIRST, LAST, loop)


def window(loop, cal, window_first=WINDOW_FIRST):
    """Mean effective input over the settled window of one mode's run,
    without noise: the transistor runs have none."""
    q, v = states(dataclasses.replace(loop, noise=0.0, flicker=0.0), cal, window_first)
    return mean_input(q, v, window_first, window_first + WINDOW - 1, loop)


def two_modes(loop):
    return {"normal": one_mode(loop, False), "cal": one_mode(loop, True)}


def two_windows(loop):
    return {"normal": window(loop, False), "cal": window(loop, True)}


def sine_record(loop):
    """The model's bitstream for the SNDR sine."""
    amplitude = loop.v_ref / 2 * 10 ** (AMPLITUDE_DBFS / 20)
    n = np.arange(RECORD)
    v_in = loop.v_ref / 2 + amplitude * np.sin(2 * np.pi * SIGNAL_BIN * n / RECORD)
    q, _ = model.simulate(loop, v_in + loop.v_eff(0) - loop.v_in)
    return q


def sndr(loop):
    return spectrum.sndr(loop.v_ref * sine_record(loop), loop.fclk, SIGNAL_BIN, BAND)


def count_curve(loop, inputs):
    """Ones of 128 counted clocks in normal mode at each V_in."""
    return [one_mode(dataclasses.replace(loop, v_in=v_in), False)[0] for v_in in inputs]


CURVE_INPUTS = [round(0.05 * n, 3) for n in range(1, 24)]     # 0.05 .. 1.15 V


def main(argv=None):
    parser = argparse.ArgumentParser(description="The INUSO loop model on a parameter file from the model bench")
    parser.add_argument("parameters", help="JSON parameter file")
    parser.add_argument("--out", required=True, help="file for the results (JSON), written only when every step passes")
    parser.add_argument("--sndr", action="store_true", help="also the SNDR of a -6 dBFS sine in a 1 kHz band")
    parser.add_argument("--spectrum", help="CSV of the sine's in-band spectrum (frequency_hz, power_dbfs)")
    parser.add_argument("--curve", help="CSV of the count against V_in (vin_v, ones)")
    args = parser.parse_args(argv)
    try:
        loop, about = model.read_parameters(args.parameters)
        found, settled = two_modes(loop), two_windows(loop)
        results = {"normal_ones": found["normal"][0], "normal_veff_v": found["normal"][1],
                   "normal_window_veff_v": settled["normal"],
                   "cal_ones": found["cal"][0], "cal_veff_v": found["cal"][1], "cal_window_veff_v": settled["cal"]}
        if args.sndr or args.spectrum:
            record = loop.v_ref * sine_record(loop)
            results["sndr_db"] = float(spectrum.sndr(record, loop.fclk, SIGNAL_BIN, BAND))
            power = spectrum.hann_spectrum(record)
            full_scale = (loop.v_ref / 2) ** 2 / 2
            top = int(4 * BAND * RECORD / loop.fclk)
            rows = [(k * loop.fclk / RECORD, 10 * np.log10(max(power[k], 1e-30) / full_scale)) for k in range(1, top)]
        if args.curve:
            curve = list(zip(CURVE_INPUTS, count_curve(loop, CURVE_INPUTS)))
    except (model.ModelError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if args.spectrum:
        with open(args.spectrum, "w", newline="") as stream:
            csv.writer(stream).writerows([("frequency_hz", "power_dbfs"), *((f"{f:.4f}", f"{p:.3f}") for f, p in rows)])
    if args.curve:
        with open(args.curve, "w", newline="") as stream:
            csv.writer(stream).writerows([("vin_v", "ones"), *curve])
    pathlib.Path(args.out).write_text(json.dumps(results | {"about": about}, indent=1) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
