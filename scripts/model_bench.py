#!/usr/bin/env python3
import argparse
import dataclasses
import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import cal_mc  # noqa: E402
import loop as model  # noqa: E402
import measure  # noqa: E402
import run as model_run  # noqa: E402

BENCH = ROOT / "bench"
PARENT = ROOT / "spice" / "inuso_mod.spice"
V_IN = 0.45

# The counted clocks of the transistor runs take a 2 ns maximum step and
# bench/mod_bench.inc's tolerances, which is enough for the count; its
# accurate = 1, with 0.1 ns steps, is the accurate setting. mod_quiet's 5 ns
# step lost the integrator at ss_cold in this deck (design notes). The
# settled window after them runs at cal_mc's tight tolerances, which the
# window check holds against the accurate setting.
TMAX = "2n"
WINDOW_TOLERANCES = cal_mc.SETTINGS["chosen"][3]
STATE_BEFORE_P1_FALLS = 3e-9        # s; vo has settled in phase 1 by then
MODES = {"normal": "mod_normal.inc", "cal": "model_cal.inc"}

# The bench's windows: normal mode after its 128 counted clocks, calibration
# mode in a short run once the loop has settled (the calibration mode's count
# is no row)
WINDOWS = {"normal": model_run.WINDOW_FIRST, "cal": model_run.CAL_WINDOW_FIRST}

# The window check: a short run of each mode whose window starts 13 clocks
# after reset, at the bench's setting and at the accurate one throughout
CHECK_WINDOW_FIRST = model_run.CAL_WINDOW_FIRST
AGREEMENT = 0.03e-3

# 1/f fit of the input-referred density S(f) = S_w + K/f, and the white
# part's sampled variance, from the .noise run
FIT_BAND = (1.0, 1e6)               # Hz
WHITE_FROM = 1e3                    # Hz


class BenchError(Exception):
    pass


# --- DECKS --------------------------------------------------------------------

def parent_without_includes():
    """inuso_mod's subcircuit alone: its blocks come from the netlist given."""
    text = PARENT.read_text()
    return "".join(line for line in text.splitlines(keepends=True) if not re.match(r"(?i)\s*\.include\b", line))


def modulator_deck(told, folder, mode, window_first=model_run.WINDOW_FIRST, setting="bench"):
    """One mode's transistor run: reset, the counted clocks and the window of
    model_run from window_first on, swap in calibration mode rising after 64
    counted decisions and falling in the window's middle. At the bench's
    setting the tolerances tighten at the window; at the accurate one the
    whole run is accurate."""
    parent = folder / "inuso_mod_parent.inc"
    parent.write_text(parent_without_includes())
    bench = (BENCH / "mod_bench.inc").read_text()
    if not re.search(r"(?m)^\.param vin=%g\s*$" % V_IN, bench):
        raise BenchError(f"bench/mod_bench.inc does not set vin = {V_IN} V")
    swap_up = min(model_run.SWAP_AT, window_first)
    swap_down = window_first + model_run.WINDOW // 2
    end = window_first + model_run.WINDOW
    saved = "v(clk) v(rst_n) v(q) v(vcm) v(xdut.vo) v(xdut.p1)"
    body = [f'.include "{parent}"', "VSUP vsup 0 {vdd}", f'.include "{BENCH / "mod_bench.inc"}"',
            f".param swap_up={swap_up} swap_down={swap_down}", f".param sim_tmax={{accurate ? 0.1n : {TMAX}}}",
            f'.include "{BENCH / MODES[mode]}"',
            f"VTIGHT window 0 PWL(0 0 {{{window_first}/fclk}} 0 {{{window_first}/fclk+1n}} 1)",
            f".save {saved} i(vsup) v(window)", f".tran 1n {{{end}/fclk+190n}} 0 {{sim_tmax}}",
            ".control", "set num_threads=1", "option reltol=$&sim_reltol chgtol=$&sim_chgtol"]
    if setting == "bench":
        body += ["stop when v(window) > 0.5", "run", "delete all", f"option {WINDOW_TOLERANCES}", "resume"]
    else:
        body += ["run"]
    stem = f"model_{mode}" if setting == "bench" else f"model_{mode}_{setting}"
    body += ["set wr_singlescale", "set wr_vecnames", f"wrdata {stem}.txt {saved}", "quit", ".endc"]
    if setting == "accurate":
        body.append(".param accurate=1")
    path = folder / f"{stem}.sp"
    path.write_text(cal_mc.deck(f"model bench: inuso_mod at {told['corner']}, {mode} mode, {setting} setting",
                                told["header"], told["netlist"], body))
    return path


def noise_deck(told, folder):
    path = folder / "model_noise.sp"
    path.write_text(cal_mc.deck(f"model bench: amplifier noise at {told['corner']}", told["header"], told["netlist"],
                                [f'.include "{BENCH / "model_noise.inc"}"']))
    return path


# --- MEASUREMENTS ---------------------------------------------------------------

def transistor_clocks(table, vdd, fclk):
    """q of each clock's decision (taken at the next rising clk edge) and the
    integrator's state vo - vcm late in each clock's phase 1, by clock."""
    time = measure.column(table, "time")
    half = vdd / 2
    released = measure.crossings(time, measure.column(table, "v(rst_n)"), half)
    if [round(t * fclk) for t in released] != [model_run.RESET_CLOCKS]:
        raise BenchError(f"rst_n rises at {[f'{t * 1e9:.1f}' for t in released]} ns, "
                         f"not once just after clock {model_run.RESET_CLOCKS}")
    q, v = {}, {}
    for edge in measure.crossings(time, measure.column(table, "v(clk)"), half):
        level = measure.value_at(time, measure.column(table, "v(q)"), edge)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchError(f"q is {level:.3f} V at the clk edge at {edge * 1e9:.1f} ns, neither 0 nor 1")
        q[round(edge * fclk) - 1] = int(level > half)
    vo, vcm = measure.column(table, "v(xdut.vo)"), measure.column(table, "v(vcm)")
    for fall in measure.crossings(time, measure.column(table, "v(xdut.p1)"), half, rising=False):
        when = fall - STATE_BEFORE_P1_FALLS
        v[math.floor(when * fclk)] = measure.value_at(time, vo, when) - measure.value_at(time, vcm, when)
    return q, v


def transistor_mode(q, v, loop, first=model_run.FIRST, last=model_run.LAST):
    """Ones and mean effective input of clocks first .. last of one mode's
    transistor run."""
    if missing := [n for n in range(first, last + 2) if n not in v or (n <= last and n not in q)]:
        raise BenchError(f"the transistor run has no decision or state at clocks {missing[:4]}")
    qs = [q.get(n, 0) for n in range(last + 2)]
    vs = [v.get(n, 0.0) for n in range(last + 2)]
    return sum(qs[first:last + 1]), model_run.mean_input(qs, vs, first, last, loop)


def noise_fit(table):
    """S_w (V^2/Hz), K (V^2) of the input-referred density S_w + K/f, and the
    white part's variance at the output in unity feedback (V^2), which is
    what one sample takes from the amplifier."""
    frequency = np.array(measure.column(table, "frequency"))
    inoise = np.array(measure.column(table, "inoise_spectrum")) ** 2
    onoise = np.array(measure.column(table, "onoise_spectrum")) ** 2
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if band.sum() < 10:
        raise BenchError(f"the noise run holds {band.sum()} points between {FIT_BAND[0]} and {FIT_BAND[1]} Hz")
    # least squares on the relative error: 1 = S_w/S + K/(f S)
    design = np.column_stack([1 / inoise[band], 1 / (frequency[band] * inoise[band])])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(band.sum()), rcond=None)
    if -1e-9 * white * FIT_BAND[1] < flicker < 0:
        flicker = 0.0               # rounding of a density with no 1/f part
    if not (white > 0 and flicker >= 0):
        raise BenchError(f"the noise fit gives S_w = {white:.3g} V^2/Hz and K = {flicker:.3g} V^2")
    upper = frequency >= WHITE_FROM
    excess = np.clip(onoise[upper] - flicker / frequency[upper], 0, None)
    sampled = float(np.sum((excess[1:] + excess[:-1]) / 2 * np.diff(frequency[upper])))
    return float(white), float(flicker), sampled


# --- THE BENCH ------------------------------------------------------------------

def parameters(told, folder):
    """The model's Loop at this corner from the block runs, and their notes."""
    table, loop_back, bias_table, table_seconds = cal_mc.simulate_table(told, folder)
    steps, _, _, (c_sa, c_sb, c_i), steps_seconds = cal_mc.loop_steps(told, folder, "chosen", loop_back, bias_table)
    a = cal_mc.gain(loop_back)
    _, scale = cal_mc.trim_scale(table, steps)
    table = [table[16] + scale * (value - table[16]) for value in table]
    loop = cal_mc.sample_loop(table, steps, c_sa, c_sb, c_i, a, told["vref"], told["temp"], 1)

    text, noise_seconds = cal_mc.run(noise_deck(told, folder))
    white, flicker, sampled = noise_fit(measure.read_table(folder / "model_noise.txt"))
    ktc = model.kt_noise(c_sa + c_sb, told["temp"])
    loop = dataclasses.replace(loop, v_in=V_IN, noise=math.sqrt(ktc ** 2 + sampled), flicker=flicker,
                               fclk=told["fclk"])
    about = {
        "corner": told["corner"],
        "runs": "trim table (DC) and the loop's step pairs of cal_mc, nominal; the amplifier's .noise",
        "noise": "an estimate: kT/C of C_s plus the amplifier's .noise in unity feedback, white and 1/f",
        "gain_db": 20 * math.log10(a), "c_i": c_i, "trim_scale": scale,
        "noise_ktc_v": ktc, "noise_amp_white_v": math.sqrt(sampled), "density_white_v2_hz": white,
    }
    seconds = table_seconds + steps_seconds + noise_seconds
    return loop, about, seconds


def transistor_runs(told, folder, loop, windows, setting):
    """Each mode's decisions and states from its transistor run, with its
    window from windows[mode], and the CPU seconds of both (side by side)."""
    paths = [modulator_deck(told, folder, mode, windows[mode], setting) for mode in MODES]
    _, seconds = cal_mc.run_together(paths)
    found = {}
    for mode, path in zip(MODES, paths):
        table = measure.read_table(path.with_suffix(".txt"))
        found[mode] = transistor_clocks(table, told["vdd"], told["fclk"])
    return found, seconds


def measure_corner(told):
    folder = pathlib.Path(told["dir"])
    loop, about, parameter_seconds = parameters(told, folder)
    path = folder / "model_parameters.json"
    model.write_parameters(path, loop, about)
    loop, _ = model.read_parameters(path)

    runs, transient_seconds = transistor_runs(told, folder, loop, WINDOWS, "bench")
    ones_t, count_t = transistor_mode(*runs["normal"], loop)
    ones_m, count_m = model_run.one_mode(loop, False)
    sndr = model_run.sndr(loop)

    halves = {"normal": V_IN, "cal": loop.v_ref / 2}
    figures = {
        "ones_transistor": ones_t, "ones_model": ones_m, "count_error": abs(ones_m - ones_t),
        "count_veff_transistor_mv": (count_t - V_IN) * 1e3, "count_veff_model_mv": (count_m - V_IN) * 1e3,
    }
    for mode, prefix in (("normal", ""), ("cal", "cal_")):
        first = WINDOWS[mode]
        veff_t = transistor_mode(*runs[mode], loop, first, first + model_run.WINDOW - 1)[1]
        veff_m = model_run.window(loop, mode == "cal", first)
        figures |= {
            f"{prefix}veff_transistor_mv": (veff_t - halves[mode]) * 1e3,
            f"{prefix}veff_model_mv": (veff_m - halves[mode]) * 1e3,
            f"{prefix}veff_error_mv": (veff_m - veff_t) * 1e3,
        }
    inband = math.sqrt(loop.noise ** 2 * 2 * model_run.BAND / loop.fclk
                       + loop.flicker * math.log(model_run.BAND * model_run.RECORD / loop.fclk))
    figures |= {
        "sndr_db": sndr, "noise_inband_uv": inband * 1e6, "noise_clock_uv": loop.noise * 1e6,
        "flicker_v2": loop.flicker, "gain_db": about["gain_db"], "k": loop.k,
        "offset_mv": (loop.v_os + loop.charge_normal) * 1e3,
        "cpu_parameters_s": parameter_seconds, "cpu_transient_s": transient_seconds,
    }
    return figures


def window_check(told):
    """Each mode's window at the bench's setting against the accurate one,
    on short runs whose window starts at CHECK_WINDOW_FIRST."""
    folder = pathlib.Path(told["dir"])
    loop, _, _ = parameters(told, folder)
    first, last = CHECK_WINDOW_FIRST, CHECK_WINDOW_FIRST + model_run.WINDOW - 1
    found, seconds = {}, {}
    for setting in ("bench", "accurate"):
        runs, seconds[setting] = transistor_runs(told, folder, loop, dict.fromkeys(MODES, first), setting)
        found[setting] = {mode: transistor_mode(*runs[mode], loop, first, last)[1] for mode in MODES}
    halves = {"normal": V_IN, "cal": loop.v_ref / 2}
    figures = {}
    for mode in MODES:
        bench, accurate = found["bench"][mode], found["accurate"][mode]
        figures |= {f"{mode}_bench_mv": (bench - halves[mode]) * 1e3,
                    f"{mode}_accurate_mv": (accurate - halves[mode]) * 1e3,
                    f"{mode}_diff_mv": (bench - accurate) * 1e3}
    difference = abs(cal_mc.worst(*(found["bench"][mode] - found["accurate"][mode] for mode in MODES)))
    return figures | {"worst_diff_mv": difference * 1e3, "setting_pass": int(difference <= AGREEMENT),
                      "cpu_bench_s": seconds["bench"], "cpu_accurate_s": seconds["accurate"]}


def environment():
    told = cal_mc.environment()
    for name in ("VDD", "FCLK"):
        try:
            told[name.lower()] = float(os.environ[f"SIGNOFF_{name}"])
        except (KeyError, ValueError):
            raise BenchError(f"SIGNOFF_{name} is missing or not a number")
    return told


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model bench: block parameters, a transistor run in both modes, the model")
    parser.add_argument("--window-check", action="store_true",
                        help="run each mode's window at the bench's and at the accurate setting and compare them")
    args = parser.parse_args(argv)
    try:
        told = environment()
        figures = window_check(told) if args.window_check else measure_corner(told)
    except (BenchError, cal_mc.BenchError, measure.MeasureError, model.ModelError, OSError) as trouble:
        print(f"model bench: {trouble}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + cal_mc.children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
