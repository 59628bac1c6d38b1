import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_runs  # noqa: E402
from plot_runs import PlotError  # noqa: E402


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in rows) + "\n")
    return path


# VALUES.CSV

VALUES = """row,where,value,unit,netlist
count_typ,tt,48.0,,schematic
residual,tt sample 2,0.9,mV,schematic
residual,ss_cold sample 1,0.2,mV,schematic
residual,tt sample 1,0.1,mV,schematic
residual,ss_cold sample 2,0.05,mV,schematic
offset_before,tt sample 1,-2.5,mV,schematic
offset_before,tt sample 2,1.5,mV,schematic
"""


def test_values_by_corner_and_sample(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    residual = plot_runs.by_sample(plot_runs.read_values(path, "residual"))
    assert residual == {"tt": [0.1, 0.9], "ss_cold": [0.2, 0.05]}
    assert plot_runs.by_sample(plot_runs.read_values(path, "offset_before")) == {"tt": [-2.5, 1.5]}
    assert plot_runs.read_values(path, "count_typ") == {"tt": 48.0}


@pytest.mark.parametrize("text", [
    "where,row,value\nresidual,tt sample 1,0.1\n",                     # header out of order
    "row,where,value\nresidual,tt sample 1,0.1mV\n",                   # not a number
    "row,where,value\nresidual,tt sample 1,nan\n",
    "row,where,value\nresidual,tt sample 1\n",                         # a field short
    "row,where,value\nresidual,tt sample 1,0.1\nresidual,tt sample 1,0.2\n",
    "row,where,value\ngain,tt,79.5\n",                                 # no such row
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(PlotError):
        plot_runs.read_values(path, "residual")


def test_missing_values_fail(tmp_path):
    with pytest.raises(PlotError):
        plot_runs.read_values(tmp_path / "none.csv", "residual")


@pytest.mark.parametrize("values", [
    {"tt sample 1": 0.1, "tt sample 3": 0.3},                          # sample 2 missing
    {"tt sample 2": 0.1},
    {"tt": 0.1},                                                       # not a sample
])
def test_samples_with_gaps_fail(values):
    with pytest.raises(PlotError):
        plot_runs.by_sample(values)


# RUN FOLDERS

def test_netlist_of(tmp_path):
    extracted, schematic = tmp_path / "a", tmp_path / "b"
    extracted.mkdir()
    schematic.mkdir()
    (extracted / "cells.spice").write_text("* The cells\n* inuso_core, extracted by Magic\n.subckt inuso_core a b\n.ends\n")
    (schematic / "cells.spice").write_text("* The cells\n.subckt inuso_core a b\n.ends\n")
    assert plot_runs.netlist_of(extracted) == "extracted core"
    assert plot_runs.netlist_of(schematic) == "schematic"
    with pytest.raises(PlotError):
        plot_runs.one_netlist([extracted, schematic])
    with pytest.raises(PlotError):
        plot_runs.netlist_of(tmp_path)
    (tmp_path / "cells.spice").write_text("garbage\n")
    with pytest.raises(PlotError):
        plot_runs.netlist_of(tmp_path)


def test_corner_run_missing(tmp_path):
    with pytest.raises(PlotError):
        plot_runs.corner_run(tmp_path, "trim_table", "tt")


def test_corner_values_from_the_limits():
    assert plot_runs.corner_value("tt", "vdd") == 1.8
    assert plot_runs.corner_value("ss_hot", "vdd") == 1.62
    assert plot_runs.corner_value("ff_hot", "vdd") == 1.98
    assert plot_runs.corner_value("tt", "vref") == 1.2
    with pytest.raises(PlotError):
        plot_runs.corner_value("nokit_corner", "vdd")


# TRIM TABLE

def test_trim_curve(tmp_path):
    rows = [(code, 0.1 + 0.5 * code) for code in range(-16, 16)]
    data = plot_runs.table(tmp_path, write_table(tmp_path / "trim_table.txt", ["code", "offset_mv"], rows).name)
    codes, offsets = plot_runs.trim_curve(data)
    assert codes[0] == -16 and codes[-1] == 15
    assert offsets[codes.index(0)] == pytest.approx(0.1)
    assert offsets[codes.index(15)] == pytest.approx(7.6)


def test_trim_curve_with_a_code_missing(tmp_path):
    rows = [(code, 0.5 * code) for code in range(-16, 16) if code != 7]
    data = plot_runs.table(tmp_path, write_table(tmp_path / "t.txt", ["code", "offset_mv"], rows).name)
    with pytest.raises(PlotError):
        plot_runs.trim_curve(data)


def test_garbled_table_fails():
    with pytest.raises(PlotError):
        plot_runs.table(ROOT / "tests" / "cases", "garbled_wrdata.txt")


# LOOP GAIN

def two_pole_loop(gain, pole1, pole2, frequencies):
    rows = []
    for f in frequencies:
        t = gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
        rows.append((f, 20 * math.log10(abs(t)), math.degrees(-math.atan(f / pole1) - math.atan(f / pole2))))
    return rows


def test_crossover_of_a_two_pole_loop(tmp_path):
    gain, pole1, pole2 = 1e4, 1e3, 20e6
    frequencies = [1e3 * 10 ** (k / 40) for k in range(281)]
    path = write_table(tmp_path / "t.txt", ["frequency", "tadb", "taph"], two_pole_loop(gain, pole1, pole2, frequencies))
    ugf, margin = plot_runs.crossover(plot_runs.table(tmp_path, path.name))
    # |T| = 1: f^2 = (-(p1^2 + p2^2) + sqrt((p1^2 + p2^2)^2 + 4 (A^2 - 1) p1^2 p2^2)) / 2
    s = pole1 ** 2 + pole2 ** 2
    exact = math.sqrt((-s + math.sqrt(s * s + 4 * (gain ** 2 - 1) * pole1 ** 2 * pole2 ** 2)) / 2)
    exact_margin = 180 - math.degrees(math.atan(exact / pole1) + math.atan(exact / pole2))
    assert ugf == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.3)
    assert 60 < exact_margin < 70


def test_crossover_without_loop_gain(tmp_path):
    rows = [(f, -3.0 - k, -10.0 * k) for k, f in enumerate((1e3, 1e4, 1e5))]
    path = write_table(tmp_path / "t.txt", ["frequency", "tadb", "taph"], rows)
    with pytest.raises(PlotError):
        plot_runs.crossover(plot_runs.table(tmp_path, path.name))
    path = write_table(tmp_path / "u.txt", ["frequency", "vdb"], [(1e3, 3.0), (1e4, 2.0), (1e5, 1.0)])
    with pytest.raises(PlotError):
        plot_runs.crossover(plot_runs.table(tmp_path, path.name))


# INTEGRATOR STEP

VDD = 1.8


def level(t, rise, fall, edge=0.3e-9):
    """0..VDD, rising at rise and falling at fall, linear edges."""
    if t < rise:
        return 0.0
    if t < rise + edge:
        return VDD * (t - rise) / edge
    if t < fall:
        return VDD
    if t < fall + edge:
        return VDD * (1 - (t - fall) / edge)
    return 0.0


def step_table(path, tau, steps):
    """Phase 2 of each clock: p2 from 100 to 190 ns, p2d from 101 ns; vo moves by
    the clock's step with time constant tau after p2d rises."""
    rows, vo, start = [], 0.9, 0.9
    for clock, step in enumerate(steps):
        base = clock * 200e-9
        for k in range(2000):
            t = base + k * 0.1e-9
            p2 = level(t - base, 100e-9, 190e-9)
            p2d = level(t - base, 101e-9, 191e-9)
            after = t - base - 101e-9
            vo = start + step * (1 - math.exp(-after / tau)) if after > 0 else start
            rows.append((t, p2, p2d, vo))
        start = vo
    return write_table(path, ["time", "v(p2)", "v(p2d)", "v(vo)"], rows)


def test_step_traces_settle_in_seven_time_constants(tmp_path):
    tau = 4e-9
    path = step_table(tmp_path / "int_vo.txt", tau, [0.3, -0.3])
    traces = plot_runs.step_traces(plot_runs.table(tmp_path, path.name), VDD)
    assert [round(trace["step_v"], 4) for trace in traces] == [0.3, -0.3]
    for trace in traces:
        # the first time constant after p2d's 50 % point, less the 0.15 ns to it
        assert trace["settle_s"] == pytest.approx(tau * math.log(1000) - 0.15e-9, abs=0.2e-9)
        assert trace["band_v"] == pytest.approx(0.3e-3, rel=1e-3)
        assert abs(trace["error_v"][-1]) < 1e-6
        assert trace["time_s"][0] > 0


def test_step_traces_pick_only_large_steps(tmp_path):
    path = step_table(tmp_path / "int_vo.txt", 4e-9, [0.05, -0.3])
    traces = plot_runs.step_traces(plot_runs.table(tmp_path, path.name), VDD)
    assert len(traces) == 1 and traces[0]["step_v"] == pytest.approx(-0.3, abs=1e-4)


def test_step_traces_need_the_phases(tmp_path):
    path = write_table(tmp_path / "t.txt", ["time", "v(vo)"], [(k * 1e-9, 0.9) for k in range(10)])
    with pytest.raises(PlotError):
        plot_runs.step_traces(plot_runs.table(tmp_path, path.name), VDD)


# COUNT CURVE

CURVE = """Written by make count-curve: mod_quiet through signoff sim at tt, trim 0, 128 clocks, V_in = 0.15,0.6 V.
signoff sim's exit 1 is its verdict on row count_typ, whose 48 +- 2 holds at 0.45 V alone.
mod_quiet tt vin=0.6: idd_avg=-0.0001956, idd_ua=195.6, ones=64
mod_quiet tt vin=0.15: idd_avg=-0.0001950, idd_ua=195.0, ones=16
Not a sign-off. Schematic of inuso_bias; runs in build/plots/count_curve/spec
cpu mod_quiet tt, 2 inputs: 960.1 s user, 3.2 s system, 500.0 s wall (-j 2)
exit 1
cells of tt_vin_0.15: * inuso_core, extracted by Magic
cells of tt_vin_0.6: * inuso_core, extracted by Magic
"""


def test_count_curve(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text(CURVE)
    assert plot_runs.read_count_curve(path) == ([(0.15, 16), (0.6, 64)], "extracted core")
    path.write_text(CURVE.replace("* inuso_core, extracted by Magic", "* The cells of bench mod_quiet"))
    assert plot_runs.read_count_curve(path)[1] == "schematic"


@pytest.mark.parametrize("text", [
    CURVE.replace("exit 1\n", ""),                                     # the run did not finish
    CURVE.replace("ones=64", "ones=6x"),
    CURVE.replace("ones=64", "errors=1"),
    CURVE.replace("mod_quiet tt vin=0.6: idd_avg=-0.0001956, idd_ua=195.6, ones=64\n", ""),
    CURVE.replace("vin=0.6:", "vin=0.15:"),                             # printed twice
    CURVE.replace("vin=0.6:", "vin=0.9:"),                              # an input not named
    CURVE.replace("cells of tt_vin_0.6: * inuso_core, extracted by Magic\n", ""),
    CURVE.replace("cells of tt_vin_0.6: * inuso_core, extracted by Magic", "cells of tt_vin_0.6: * other"),
    CURVE.replace("V_in = 0.15,0.6 V", "V_in = 0.15,x V"),
    CURVE.split("\n", 1)[1],                                           # no header
    "",
])
def test_garbled_count_curve_fails(tmp_path, text):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(PlotError):
        plot_runs.read_count_curve(path)


def test_missing_count_curve_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_runs.read_count_curve(tmp_path / "none.txt")


# THE PLOTS' INPUTS TOGETHER

EXTRACTED_CELLS = "* The cells\n* inuso_core, extracted by Magic\n.subckt inuso_core a b\n.ends\n"


def signoff_folder(tmp_path, corners=plot_runs.CORNERS, samples=3):
    spec = tmp_path / "spec"
    lines = ["row,where,value,unit,netlist", "count_typ,tt,48.0,,schematic"]
    for corner in corners:
        for sample in range(1, samples + 1):
            lines.append(f"residual,{corner} sample {sample},{0.1 * sample},mV,schematic")
            lines.append(f"offset_before,{corner} sample {sample},{-0.5 * sample},mV,schematic")
        run = spec / "cal_mc" / f"{corner}_sample_1"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text(EXTRACTED_CELLS)
    (spec / "mod_quiet" / "tt").mkdir(parents=True)
    (spec / "mod_quiet" / "tt" / "cells.spice").write_text(EXTRACTED_CELLS)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return spec / "values.csv"


def test_cal_mc_plot_needs_every_corner(tmp_path):
    import plot_cal_mc
    values = signoff_folder(tmp_path)
    assert plot_cal_mc.main([str(values), str(tmp_path / "cal_mc.png")]) == 0
    assert (tmp_path / "cal_mc.png").stat().st_size > 0
    other = signoff_folder(tmp_path / "three", corners=("tt", "ss_cold", "ss_hot"))
    assert plot_cal_mc.main([str(other), str(tmp_path / "other.png")]) == 1


def test_count_curve_plot_takes_0v45_from_the_sign_off(tmp_path):
    import plot_count_curve
    values = signoff_folder(tmp_path)
    curve, model = tmp_path / "curve.txt", tmp_path / "model.csv"
    curve.write_text(CURVE)
    model.write_text("vin_v,ones\n0.15,16.2\n0.45,47.9\n0.6,64.1\n")
    out = tmp_path / "curve.png"
    assert plot_count_curve.main([str(curve), str(model), str(values), str(out)]) == 0
    curve.write_text(CURVE.replace("V_in = 0.15,0.6 V", "V_in = 0.15,0.45 V").replace("vin=0.6:", "vin=0.45:")
                     .replace("tt_vin_0.6:", "tt_vin_0.45:"))
    assert plot_count_curve.main([str(curve), str(model), str(values), str(out)]) == 1
    curve.write_text(CURVE.replace("* inuso_core, extracted by Magic", "* The cells of bench mod_quiet"))
    assert plot_count_curve.main([str(curve), str(model), str(values), str(out)]) == 1


def test_model_points(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("vin_v,ones,other\n0.9,96,1\n0.3,32.5,2\n")
    assert plot_runs.read_model_points(path) == [(0.3, 32.5), (0.9, 96.0)]
    for text in ("vin,ones\n0.3,32\n", "vin_v,ones\n0.3,x\n", "vin_v,ones\n", "vin_v,ones\n0.3\n"):
        path.write_text(text)
        with pytest.raises(PlotError):
            plot_runs.read_model_points(path)
    with pytest.raises(PlotError):
        plot_runs.read_model_points(tmp_path / "none.csv")


# THE SUPPLY SQUARE'S SWEEP

import plot_step_sweep  # noqa: E402


def sweep_line(corner, delay, step):
    return f"supply_step {corner} ripple_delay={delay}: ripple_mv=50, veff_ref_mv=0.14, step_mv={step}\n"


def test_step_sweep_sorts_delays_in_ns():
    lines = [sweep_line("tt", "48n", -17.8), sweep_line("tt", "0.0", -0.11), sweep_line("ss_hot", "154n", 25.0),
             "cpu tt: 9309 s user\n"]
    assert plot_step_sweep.read(lines) == {"tt": [(0.0, -0.11), (48.0, -17.8)], "ss_hot": [(154.0, 25.0)]}


@pytest.mark.parametrize("lines, message", [
    ([sweep_line("tt", "48n", -17.8), sweep_line("tt", "48n", -1.0)], "two runs"),
    (["supply_step tt ripple_delay=48n: ngspice: no such vector\n"], "no step_mv"),
    (["supply_step tt: step_mv=1\n"], "cannot read"),
    (["exit 0\n"], "no supply_step run"),
])
def test_step_sweep_refuses_a_garbled_printout(lines, message):
    with pytest.raises(plot_step_sweep.SweepError, match=message):
        plot_step_sweep.read(lines)


def test_step_sweep_plot_is_written(tmp_path):
    printout = tmp_path / "sweep.txt"
    printout.write_text("".join(sweep_line("tt", f"{d}n", s) for d, s in ((0, -0.1), (47, -25.2), (147, 27.0))))
    assert plot_step_sweep.main([str(printout), str(tmp_path / "sweep.png")]) == 0
    assert (tmp_path / "sweep.png").stat().st_size > 0
    assert plot_step_sweep.main([str(tmp_path / "none.txt"), str(tmp_path / "other.png")]) == 1
