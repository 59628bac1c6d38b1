import csv
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_table, settle, value_at  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "inuso.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
EXTRACTED_MARK = "inuso_core, extracted by Magic"


def save(figure, out):
    figure.tight_layout()
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


class PlotError(Exception):
    """A missing or garbled input: no plot is drawn from part of a run."""


# RUN FOLDERS

def corner_run(folder, bench, corner):
    run = pathlib.Path(folder) / "spec" / bench / corner
    if not run.is_dir():
        raise PlotError(f"no run of {bench} at {corner} in {folder}")
    return run


def netlist_of(run):
    """'extracted core' where the run simulated inuso_core from its layout, else 'schematic'."""
    cells = pathlib.Path(run) / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {cells}: {error}")
    if ".subckt" not in text.lower():
        raise PlotError(f"{cells} holds no subcircuit")
    return "extracted core" if EXTRACTED_MARK in text else "schematic"


def one_netlist(runs):
    names = {netlist_of(run) for run in runs}
    if len(names) != 1:
        raise PlotError(f"the runs differ in netlist: {', '.join(sorted(names))}")
    return names.pop()


def table(run, name):
    try:
        return read_table(pathlib.Path(run) / name)
    except MeasureError as error:
        raise PlotError(str(error))


def corner_value(corner, key, limits=LIMITS):
    """A corner's vdd, temp or one of its params (vref, vcm, ...) from the locked limits."""
    try:
        with open(limits, "rb") as stream:
            entries = tomllib.load(stream).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the corners of {limits}: {error}")
    for entry in entries:
        if entry.get("name") == corner:
            value = entry.get(key, entry.get("params", {}).get(key))
            if value is None:
                raise PlotError(f"{limits}: corner {corner} has no {key}")
            return float(value)
    raise PlotError(f"{limits} has no corner {corner}")


# TRIM TABLE

def trim_curve(data):
    """(codes, offsets in mV) of trim_table.txt; every code from -16 to 15 once, in order."""
    try:
        codes, offsets = data["code"], data["offset_mv"]
    except KeyError:
        raise PlotError(f"the trim table needs the columns code and offset_mv, not {', '.join(data)}")
    if [round(code) for code in codes] != list(range(-16, 16)) or any(abs(code - round(code)) > 1e-6 for code in codes):
        raise PlotError("the trim table does not hold the codes -16 to 15 once each")
    return [round(code) for code in codes], list(offsets)


# LOOP GAIN

def crossover(data):
    """(f in Hz, phase margin in degrees) where |T| first falls through 0 dB."""
    try:
        frequency, magnitude, phase = data["frequency"], data["tadb"], data["taph"]
    except KeyError:
        raise PlotError(f"the loop gain needs the columns frequency, tadb and taph, not {', '.join(data)}")
    if magnitude[0] <= 0:
        raise PlotError(f"|T| is {magnitude[0]:.1f} dB at {frequency[0]:.3g} Hz, no loop gain to cross over")
    for k in range(1, len(frequency)):
        if magnitude[k - 1] > 0 >= magnitude[k]:
            share = magnitude[k - 1] / (magnitude[k - 1] - magnitude[k])
            where = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
            return where, 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    raise PlotError("|T| never falls through 0 dB")


# INTEGRATOR STEP

def step_traces(data, vdd, min_step=0.2, tol=1e-3):
    """Each phase 2 with a step of at least min_step volts, as measure.py's settle reads
    it: {step_v, settle_s, time_s (after p2d rises), error_v (vo less its held value), band_v}."""
    try:
        time, vo = data["time"], data["v(vo)"]
        p2, p2d = data["v(p2)"], data["v(p2d)"]
        times = settle(data, vdd, tol=tol, min_step=min_step)
    except KeyError as error:
        raise PlotError(f"the step table needs time, v(p2), v(p2d) and v(vo): no {error}")
    except MeasureError as error:
        raise PlotError(str(error))
    ends = crossings(time, p2, 0.9 * vdd, rising=False)
    opens = crossings(time, p2, vdd / 2, rising=True)
    traces = []
    for start in crossings(time, p2d, vdd / 2, rising=True):
        end = next((edge for edge in ends if edge > start), None)
        opened = [edge for edge in opens if edge <= start]
        if end is None or not opened:
            continue
        final = value_at(time, vo, end)
        step = final - value_at(time, vo, opened[-1])
        if abs(step) < min_step:
            continue
        window = [k for k, when in enumerate(time) if start < when <= end]
        traces.append({"step_v": step, "band_v": tol * abs(step),
                       "time_s": [time[k] - start for k in window],
                       "error_v": [vo[k] - final for k in window]})
    if len(traces) != len(times):
        raise PlotError(f"{len(traces)} steps traced against {len(times)} measured")
    for trace, (step, seconds) in zip(traces, times):
        if abs(trace["step_v"] - step) > 1e-12:
            raise PlotError("the traced steps are not the measured ones")
        trace["settle_s"] = seconds
    return traces


# SIGN-OFF VALUES

def read_values(path, row):
    """{where: value} of one row of a sign-off run's spec/values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    if not lines or [word.strip() for word in lines[0][:3]] != ["row", "where", "value"]:
        raise PlotError(f"{path}: the first line is not the header row,where,value,...")
    values = {}
    for number, words in enumerate(lines[1:], 2):
        if len(words) < 3:
            raise PlotError(f"{path}:{number}: {len(words)} fields, fewer than 3")
        if words[0] != row:
            continue
        try:
            value = float(words[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: '{words[2]}' is not a number")
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {value} is not finite")
        if words[1] in values:
            raise PlotError(f"{path}:{number}: {row} at '{words[1]}' twice")
        values[words[1]] = value
    if not values:
        raise PlotError(f"{path}: no row {row}")
    return values


def by_sample(values):
    """{corner: [sample 1, 2, ...]} from {'CORNER sample N': value}; no sample may be missing."""
    samples = {}
    for where, value in values.items():
        found = re.fullmatch(r"(\w+) sample (\d+)", where)
        if not found:
            raise PlotError(f"'{where}' is not 'CORNER sample N'")
        samples.setdefault(found.group(1), {})[int(found.group(2))] = value
    result = {}
    for corner, numbered in samples.items():
        if sorted(numbered) != list(range(1, len(numbered) + 1)):
            raise PlotError(f"{corner} lacks some of samples 1 to {max(numbered)}")
        result[corner] = [numbered[k] for k in sorted(numbered)]
    return result


def netlist_beside(values_path, bench, run):
    """The netlist of one run of a sign-off, from its folder beside values.csv (run: tt, tt_sample_1)."""
    return netlist_of(pathlib.Path(values_path).parent / bench / run)


# COUNT CURVE

def read_count_curve(path, bench="mod_quiet", corner="tt"):
    """([(V_in, ones)], netlist) from make count-curve's record: a count for each input that its
    first line names, and the cells of each run, all extracted or all schematic."""
    try:
        lines = [line.strip() for line in pathlib.Path(path).read_text().splitlines()]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    header = re.search(r"V_in = ([0-9.,]+) V", lines[0]) if lines else None
    if not header or not lines[0].startswith("Written by make count-curve"):
        raise PlotError(f"{path}: the first line does not name make count-curve's inputs")
    try:
        inputs = sorted(float(word) for word in header.group(1).split(","))
    except ValueError:
        raise PlotError(f"{path}: garbled inputs '{header.group(1)}'")
    if not any(line.startswith("exit ") for line in lines):
        raise PlotError(f"{path}: no exit line, the run did not finish")

    counts, cells = {}, {}
    start = re.compile(rf"{bench} {corner} vin=(\S+): (.*)")
    for line in lines:
        found = start.fullmatch(line)
        if found:
            figures = dict(item.split("=", 1) for item in found.group(2).split(", ") if "=" in item)
            try:
                vin, ones = float(found.group(1)), int(figures["ones"])
            except (KeyError, ValueError):
                raise PlotError(f"{path}: no whole count of ones in '{line}'")
            if vin in counts:
                raise PlotError(f"{path}: V_in = {vin} printed twice")
            counts[vin] = ones
        found = re.fullmatch(rf"cells of {corner}_vin_(\S+): (.*)", line)
        if found:
            try:
                cells[float(found.group(1))] = EXTRACTED_MARK in found.group(2)
            except ValueError:
                raise PlotError(f"{path}: garbled run name in '{line}'")
    for vin in inputs:
        if vin not in counts:
            raise PlotError(f"{path}: no count at V_in = {vin}")
        if vin not in cells:
            raise PlotError(f"{path}: no cells recorded for V_in = {vin}")
    if sorted(counts) != inputs:
        raise PlotError(f"{path}: counts at inputs that the first line does not name")
    kinds = {cells[vin] for vin in inputs}
    if len(kinds) != 1:
        raise PlotError(f"{path}: the runs differ in netlist")
    return [(vin, counts[vin]) for vin in inputs], "extracted core" if kinds.pop() else "schematic"


def read_model_points(path):
    """[(V_in, ones)] from a CSV with the columns vin_v and ones."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}")
    points = []
    for number, row in enumerate(rows, 2):
        try:
            vin, ones = float(row["vin_v"]), float(row["ones"])
        except KeyError:
            raise PlotError(f"{path}: the columns vin_v and ones are needed")
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{number}: not a number in {row}")
        if not (math.isfinite(vin) and math.isfinite(ones)):
            raise PlotError(f"{path}:{number}: a value is not finite")
        points.append((vin, ones))
    if not points:
        raise PlotError(f"{path}: no model points")
    return sorted(points)


# RECORD CHECK

def main(argv):
    if len(argv) != 2 or argv[0] != "count-curve":
        print("usage: plot_runs.py count-curve RECORD.txt", file=sys.stderr)
        return 2
    try:
        points, netlist = read_count_curve(argv[1])
    except PlotError as error:
        print(f"plot_runs.py: {error}", file=sys.stderr)
        return 1
    for vin, ones in points:
        print(f"vin {vin:g} V: ones {ones} ({netlist})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
