#!/usr/bin/env python3
"""Agreement of a long transient bench's integration setting with the
accurate one, on the bench's own figures: the folder of one bench's runs from
`signoff sim ... --at accurate=0,1` holds CORNER_accurate_0.0 (the bench's
setting) and CORNER_accurate_1.0 (the accurate one) for each corner, where other --at
values may follow (CORNER_accurate_0.0_vin_1.05).

    modulator  mod_quiet, mod_ripple: the count of ones must be equal and the
               mean effective input over the settled window within VEFF_MV
               (measure.modulator, from mod_q.txt)
    settle     int_step: the settling time within SETTLE_NS (measure.settle,
               from int_vo.txt)
    source     pin_source: the source's share within SOURCE_MV (measure.source,
               from pin_source.txt)

Prints each corner's figures, their difference, the runs' elapsed seconds
(one ngspice thread a run) and a verdict; exits 1 on a disagreement or on a
corner, table or figure that is missing.
"""
import argparse
import pathlib
import re
import subprocess
import sys

import measure

VEFF_MV = 0.1
SETTLE_NS = 1.0
SOURCE_MV = 0.03
TABLES = {"modulator": "mod_q.txt", "settle": "int_vo.txt", "source": "pin_source.txt"}


class SettingError(Exception):
    pass


def pairs(folder):
    """{corner: (bench run, accurate run)} of a bench's run folder."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise SettingError(f"{folder} is no folder of runs")
    found = {}
    for run in sorted(folder.iterdir()):
        match = re.fullmatch(r"(.+?)_accurate_([01])(?:\.0)?(_.+)?", run.name)
        if match:
            found.setdefault(match[1] + (match[3] or ""), {})[int(match[2])] = run
    if not found:
        raise SettingError(f"{folder} holds no CORNER_accurate_0.0 or CORNER_accurate_1.0 run")
    if lone := [corner for corner, runs in found.items() if len(runs) != 2]:
        raise SettingError(f"corner {', '.join(lone)} has no run at one of the two settings")
    return {corner: (runs[0], runs[1]) for corner, runs in found.items()}


def elapsed(run):
    """Seconds from the run's start to its end: run.log is born when ngspice
    starts and last written when it ends (signoff writes run.log.cmd for
    every run at once, before the queued ones start). None where the file
    system keeps no birth time or the log is missing."""
    try:
        born = int(subprocess.run(["stat", "-c", "%W", str(run / "run.log")], capture_output=True,
                                  text=True, check=True).stdout)
        ended = (run / "run.log").stat().st_mtime
    except (OSError, ValueError, subprocess.CalledProcessError):
        return None
    return ended - born if born > 0 else None


def shown_seconds(seconds):
    return "unknown" if seconds is None else f"{seconds:.0f} s"


def figures(what, run, vdd):
    table = measure.read_table(run / TABLES[what])
    if what == "modulator":
        ones, error = measure.modulator(table, vdd)
        return {"ones": ones, "veff_mv": error * 1e3}
    if what == "source":
        reference, under_test = measure.source(table, vdd)
        return {"source_mv": (under_test - reference) * 1e3}
    return {"settle_ns": max(seconds for _, seconds in measure.settle(table, vdd, min_step=0.2)) * 1e9}


def compare(what, bench, accurate):
    """The differences and whether they agree."""
    if what == "modulator":
        difference = bench["veff_mv"] - accurate["veff_mv"]
        return {"veff_diff_mv": difference}, bench["ones"] == accurate["ones"] and abs(difference) <= VEFF_MV
    if what == "source":
        difference = bench["source_mv"] - accurate["source_mv"]
        return {"source_diff_mv": difference}, abs(difference) <= SOURCE_MV
    difference = bench["settle_ns"] - accurate["settle_ns"]
    return {"settle_diff_ns": difference}, abs(difference) <= SETTLE_NS


def vdd_of(run):
    """The supply of a run, from the .param that signoff appends last."""
    try:
        values = re.findall(r"(?m)^\.param vdd=(\S+)\s*$", (run / "run.sp").read_text())
        return float(values[-1])
    except (OSError, IndexError, ValueError):
        raise SettingError(f"{run / 'run.sp'} gives no supply")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("what", choices=sorted(TABLES))
    parser.add_argument("runs", help="the folder OUT/spec/BENCH of signoff sim --at accurate=0,1")
    args = parser.parse_args(argv)
    agreed = True
    try:
        for corner, (bench_run, accurate_run) in pairs(args.runs).items():
            vdd = vdd_of(bench_run)
            bench, accurate = figures(args.what, bench_run, vdd), figures(args.what, accurate_run, vdd)
            differences, agrees = compare(args.what, bench, accurate)
            agreed &= agrees
            shown = [f"{name} {value:.4g} (accurate {accurate[name]:.4g})" for name, value in bench.items()]
            shown += [f"{name} {value:+.4f}" for name, value in differences.items()]
            shown += [f"elapsed {shown_seconds(elapsed(bench_run))} (accurate {shown_seconds(elapsed(accurate_run))})"]
            print(f"{corner}: {', '.join(shown)}: {'agrees' if agrees else 'DISAGREES'}")
    except (SettingError, measure.MeasureError) as trouble:
        print(f"long_setting: {trouble}", file=sys.stderr)
        return 1
    limits = {"modulator": f"ones equal, veff within {VEFF_MV} mV", "settle": f"settle within {SETTLE_NS} ns",
              "source": f"source share within {SOURCE_MV} mV"}[args.what]
    print(f"setting {'agrees' if agreed else 'DISAGREES'} ({limits})")
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
