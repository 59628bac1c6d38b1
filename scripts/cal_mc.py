#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop as model  # noqa: E402

LOOP = ROOT / "bench" / "loop_bench.inc"
TABLE = ROOT / "bench" / "cal_mc_table.inc"
STEPS = ROOT / "bench" / "cal_mc_steps.inc"
BLOCKS = ("inuso_bias", "inuso_clkgen", "inuso_sw", "inuso_core", "inuso_comp")

# Integration settings of the transient: tmax, the .option line, the
# tolerances of the reset clock (loose) and from clock 1 on (tight), and the
# settling clocks after reset. The chosen one agrees with the reference, a
# long run at the accurate setting throughout, within AGREEMENT at every
# corner, nominal and on mismatch samples 1 and 2 (make cal-mc-setting,
# doc/results/cal_mc_setting.txt). One settling clock is enough: each vo
# step kicks the bias line through the second stage's sink, so a pair needs
# one step of the other sign before it, and the first pair straight after
# reset reads 0.05 mV off at ss_cold. Loose tolerances past the reset clock
# left their error in the slow nodes; reltol 1e-3 on the reset clock put
# ff_hot's +15 step 0.042 mV off (design notes).
SETTINGS = {
    "chosen": ("5n", "method=trap klu noopiter", "reltol=3e-4 chgtol=1e-14", "reltol=3e-4 chgtol=1e-15", 1),
    "accurate": ("0.1n", "method=trap klu", "reltol=1e-4 chgtol=1e-16", "reltol=1e-4 chgtol=1e-16", 21),
}
AGREEMENT = 0.03e-3
COMPARED = ("offset", "cal", "halves", "step_p15", "charge_normal", "charge_cal")

# step n runs from read n to read n + 1; q = 1 in the first
READS = 7
NORMAL_STEPS = (1, 2)
CAL_STEPS = (3, 4)                  # swap = 0, then swap = 1
P15_STEP = 6


class BenchError(Exception):
    pass


# --- CELLS AND DECKS ----------------------------------------------------------

def defined(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def cells_given(netlist):
    """Refuses a netlist that lacks one of the loop's blocks."""
    if missing := [name for name in BLOCKS if name not in defined(netlist)]:
        raise BenchError(f"the cells given do not define {', '.join(missing)}")


def core_first(text):
    """The loop's netlist with the core's instance moved behind the bias."""
    lines = text.splitlines()
    bias = [k for k, line in enumerate(lines) if re.match(r"(?i)XBIAS\s.*\sinuso_bias\s*$", line)]
    core = [k for k, line in enumerate(lines) if re.match(r"(?i)XCORE\s.*\sinuso_core\s*$", line)]
    if len(bias) != 1 or len(core) != 1:
        raise BenchError("the loop's netlist needs exactly one XBIAS (inuso_bias) and one XCORE (inuso_core) line")
    line = lines.pop(core[0])
    lines.insert(bias[0] + 1 if bias[0] < core[0] else bias[0], line)
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, body):
    cells_given(pathlib.Path(netlist).read_text())
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


# --- NGSPICE ------------------------------------------------------------------

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(path):
    """Run a deck in its folder; returns its printout and the CPU seconds."""
    (text,), seconds = run_together([path])
    return text, seconds


def run_together(paths):
    """Run decks side by side, one ngspice thread each, each in its folder;
    returns their printouts and the CPU seconds of all. The messages go to a
    file of their own, since a note on stderr can land in the middle of a
    printed line."""
    before = children_cpu()
    started = []
    for path in paths:
        out, err = open(path.with_suffix(".log"), "w"), open(path.with_suffix(".err"), "w")
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=err)
        started.append((path, process, out, err))
    for _, process, out, err in started:
        process.wait()
        out.close()
        err.close()
    texts = []
    for path, process, _, _ in started:
        log, messages = path.with_suffix(".log"), path.with_suffix(".err")
        text = log.read_text(errors="replace")
        if process.returncode != 0:
            raise BenchError(f"ngspice exited with {process.returncode} on {path}; see {log}")
        if trouble := failures(text + messages.read_text(errors="replace")):
            raise BenchError(f"ngspice on {path}: {trouble[0]}; see {log} and {messages}")
        texts.append(text)
    return texts, children_cpu() - before


def failures(text):
    return [line.strip() for line in text.splitlines()
            if re.search(r"(?i)\berror\b|timestep too small|aborted|singular matrix|failed", line)
            and not re.search(r"(?i)gmin stepping failed|source stepping failed", line)]


def figures(text, names):
    """{name: value} of the lines 'name = number' that ngspice printed; each name once, finite."""
    found = {}
    for name, word in re.findall(r"(?m)^\s*(\S+)\s*=\s*(\S+)\s*$", text):
        if name.lower() in names:
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{name} = {word} is not a number")
            if not math.isfinite(value) or name.lower() in found:
                raise BenchError(f"{name} is {word}, or printed twice")
            found[name.lower()] = value
    if missing := [name for name in names if name not in found]:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


BIAS_CAPS = ("@c.xbias.xcf1.c1[capacitance]", "@c.xbias.xcf2.c1[capacitance]")


def table_of(text):
    """T(c) for c = -16 .. 15 in volts, the loop-back gain and the bias capacitors."""
    values = figures(text, [f"table_u{u}" for u in range(32)] + ["loop_back", *BIAS_CAPS])
    return [values[f"table_u{u}"] for u in range(32)], values["loop_back"], [values[name] for name in BIAS_CAPS]


def steps_of(text, settle):
    """vo at the measured reads 1 .. READS (clocks settle + 1 on), vo in the
    first clock after reset, and the sample's capacitors."""
    if settle < 1 or settle % 2 == 0:
        raise BenchError(f"{settle} settling clocks: the count must be odd, so that q = 1 (even clocks) leads each pair")
    clocks = [f"vo_clock{n}" for n in range(1, settle + READS + 1)]
    values = figures(text, clocks + ["c_sa", "c_sb", "c_i", *BIAS_CAPS])
    trace = [values[name] for name in clocks]
    reads = {n: trace[settle + n - 1] for n in range(1, READS + 1)}
    return reads, trace, values["c_sa"], values["c_sb"], values["c_i"], [values[name] for name in BIAS_CAPS]


# --- MEASUREMENT --------------------------------------------------------------

def gain(loop_back):
    """The amplifier's DC gain A from d V(sum)/d V_FB = -1/(1 + A)."""
    if not -0.5 < loop_back < 0:
        raise BenchError(f"the loop-back gain {loop_back} is no closed loop of a gain above 1")
    return -1 / loop_back - 1


def extract(reads, v_ref, leak, rest=None):
    """V_eff of each measured step, from the loop equation
    v[n+1] = p v[n] + k (V_eff - V_REF q[n]) with p = 1 - leak and v taken from
    the rest level (vo in the first clock after reset; the first read unless
    given): each step's k (V_eff - V_REF q) is its increment plus leak v[n].
    Returns k and each V_eff less V_REF/2 (step_p15 relative to normal mode
    at code 0) in volts."""
    if sorted(reads) != list(range(1, READS + 1)):
        raise BenchError(f"reads 1 .. {READS} are needed, not {sorted(reads)}")
    rest = reads[1] if rest is None else rest
    d = {n: reads[n + 1] - reads[n] + leak * (reads[n] - rest) for n in range(1, READS)}
    first, second = NORMAL_STEPS
    k = (d[second] - d[first]) / v_ref
    if not 0 < k < 1:
        raise BenchError(f"the normal-mode step pair gives k = {k:.4g}: the loop does not integrate")
    cal0, cal1 = CAL_STEPS
    found = {
        "k": k,
        "offset": (d[first] + d[second]) / (2 * k),
        "cal0": d[cal0] / k + v_ref / 2,
        "cal1": d[cal1] / k - v_ref / 2,
        "step_p15": (d[P15_STEP] - d[second]) / k,
    }
    found["cal"] = (found["cal0"] + found["cal1"]) / 2
    found["halves"] = (found["cal0"] - found["cal1"]) / 2
    return found


def pair_offsets(trace, v_ref, leak):
    """The normal-mode V_eff less V_REF/2 of each settling pair (q = 1 in the
    even clock, 0 in the next), by the pair's first clock, from vo in clocks
    1, 2, ...: how far the loop has settled."""
    if len(trace) < 4:
        raise BenchError(f"{len(trace)} reads hold no step pair")
    rest = trace[0]
    offsets = {}
    for first in range(2, len(trace) - 1, 2):
        one, two, three = trace[first - 1:first + 2]
        high = two - one + leak * (one - rest)
        low = three - two + leak * (two - rest)
        k = (low - high) / v_ref
        if not 0 < k < 1:
            raise BenchError(f"the pair at clock {first} gives k = {k:.4g}: the loop does not integrate")
        offsets[first] = (high + low) / (2 * k)
    return offsets


def worst(*differences):
    return max(differences, key=abs)


def trim_scale(table, steps):
    """The transient's step from code 0 to +15 over the table's. In the
    clocked loop the trim reference sits a little off its DC level, so the
    loop's steps are a few percent larger than the DC table's (2.8 % at tt);
    the table's shape is kept and its scale taken from the transient. A
    reversed or dead DAC (a ratio of zero or less) leaves the table as it is,
    and trim_sign fails it."""
    span = table[31] - table[16]
    if span == 0:
        raise BenchError("the trim table does not move with the code")
    ratio = steps["step_p15"] / span
    return ratio, (ratio if ratio > 0 else 1.0)


def sample_loop(table, steps, c_sa, c_sb, c_i, a, v_ref, temp, seed):
    """The model's loop with this sample's figures; at code 0 its V_eff in each
    mode is the transient's."""
    c_s = c_sa + c_sb
    v_os = table[16]
    return model.Loop(
        p=1 - (c_s / c_i) / a, k=steps["k"], v_ref=v_ref, v_in=v_ref / 2, v_os=v_os,
        trim=tuple(value - v_os for value in table), c_sa=c_sa, c_sb=c_sb,
        charge_normal=steps["offset"] - v_os,
        charge_cal=(steps["cal0"] + v_ref / 2 - v_ref * c_sa / c_s - v_os,
                    steps["cal1"] + v_ref / 2 - v_ref * c_sb / c_s - v_os),
        noise=model.kt_noise(c_s, temp), seed=seed)


def sample(table, loop_back, steps, c_sa, c_sb, c_i, v_ref, temp, seed):
    """Every figure of one sample, in mV where it is a voltage."""
    a = gain(loop_back)
    table_p15 = table[31] - table[16]
    ratio, scale = trim_scale(table, steps)
    table = [table[16] + scale * (value - table[16]) for value in table]
    loop = sample_loop(table, steps, c_sa, c_sb, c_i, a, v_ref, temp, seed)
    found = model.search(loop)
    signed = steps["offset"] + table[found.code + 16] - table[16]
    figures = {
        "residual_mv": abs(signed) * 1e3,
        "residual_signed_mv": signed * 1e3,
        "offset_mv": steps["offset"] * 1e3,
        "code": found.code,
        "saturated": int(found.saturated),
        "halves_mv": steps["halves"] * 1e3,
        "trim_slope_mv": steps["step_p15"] / 15 * 1e3,
        "table_vs_step_mv": (steps["step_p15"] - table_p15) * 1e3,
        "step_p15_mv": steps["step_p15"] * 1e3,
        "table_p15_mv": table_p15 * 1e3,
        "trim_scale": ratio,
        "charge_normal_mv": loop.charge_normal * 1e3,
        "charge_cal_mv": (loop.charge_cal[0] + loop.charge_cal[1]) / 2 * 1e3,
        "mode_mv": (steps["cal"] - steps["offset"]) * 1e3,
        "k_step": steps["k"],
        "k_caps": (c_sa + c_sb) / c_i,
        "gain_db": 20 * math.log10(a),
    }
    figures |= {f"trial{n}_count": count for n, (_, count) in enumerate(found.trials, 1)}
    return figures


# --- RUNS ---------------------------------------------------------------------

def environment():
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VREF", "TEMP", "SEED")
    missing = [name for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise BenchError(f"not run by signoff: no {', '.join('SIGNOFF_' + name for name in missing)}")
    told = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    try:
        told["vref"], told["temp"] = float(told["vref"]), float(told["temp"])
        told["seed"] = int(told["seed"] or 0)
    except ValueError as error:
        raise BenchError(f"a SIGNOFF_ setting is garbled: {error}")
    return told


def simulate_table(told, folder):
    path = folder / "cal_mc_table.sp"
    path.write_text(deck(f"cal_mc table: {told['corner']} sample {told['seed']}", told["header"], told["netlist"],
                         [f'.include "{TABLE}"']))
    text, seconds = run(path)
    return (*table_of(text), seconds)


def simulate_steps(told, folder, setting):
    tmax, options, loose, tight, settle = SETTINGS[setting]
    loop_path = folder / "cal_mc_loop.inc"
    loop_path.write_text(core_first(LOOP.read_text()))
    path = folder / f"cal_mc_steps_{setting}.sp"
    path.write_text(deck(f"cal_mc steps: {told['corner']} sample {told['seed']}, {setting} setting",
                         told["header"], told["netlist"],
                         [f'.include "{loop_path}"', f".param tmax={tmax} settle={settle}", f".option {options}",
                          ".control", f"set loose = ( {loose} )", f"set tight = ( {tight} )", f"set settle = {settle}",
                          ".endc", f'.include "{STEPS}"']))
    text, seconds = run(path)
    return (*steps_of(text, settle), seconds)


def same_draw(first, second):
    if any(abs(a - b) > 1e-9 * abs(a) for a, b in zip(first, second)):
        raise BenchError(f"the two runs drew different samples (bias capacitors {first} against {second})")


def loop_steps(told, folder, setting, loop_back, bias_table):
    """The transient's steps at a setting, on the same draw as the table:
    the extracted figures, vo by clock, the leak, C_sa, C_sb, C_i and the
    CPU seconds."""
    reads, trace, c_sa, c_sb, c_i, bias_steps, seconds = simulate_steps(told, folder, setting)
    same_draw(bias_table, bias_steps)
    leak = (c_sa + c_sb) / c_i / gain(loop_back)
    steps = extract(reads, told["vref"], leak, trace[0])
    return steps, trace, leak, (c_sa, c_sb, c_i), seconds


def measure(told):
    folder = pathlib.Path(told["dir"])
    table, loop_back, bias_table, table_seconds = simulate_table(told, folder)
    steps, _, _, caps, steps_seconds = loop_steps(told, folder, "chosen", loop_back, bias_table)
    figures = sample(table, loop_back, steps, *caps, told["vref"], told["temp"], told["seed"])
    return figures | {"cpu_table_s": table_seconds, "cpu_steps_s": steps_seconds}


def compared(steps, table):
    """The figures that the setting check compares, in volts: the steps'
    own and each mode's charge term (its V_eff less the table's offset at
    code 0)."""
    return {name: steps[name] for name in ("offset", "cal", "halves", "step_p15")} | {
        "charge_normal": steps["offset"] - table[16], "charge_cal": steps["cal"] - table[16]}


def setting_check(told):
    """The transient's figures at the chosen setting and clocks against the
    reference's, and the reference's settling pairs."""
    folder = pathlib.Path(told["dir"])
    table, loop_back, bias_table, _ = simulate_table(told, folder)
    found, seconds, traces = {}, {}, {}
    for setting in ("chosen", "accurate"):
        steps, trace, leak, _, seconds[setting] = loop_steps(told, folder, setting, loop_back, bias_table)
        found[setting] = compared(steps, table)
        traces[setting] = pair_offsets(trace[:SETTINGS[setting][4] + 3], told["vref"], leak)
    figures = {}
    for name in COMPARED:
        chosen, accurate = found["chosen"][name], found["accurate"][name]
        figures |= {f"{name}_chosen_mv": chosen * 1e3, f"{name}_accurate_mv": accurate * 1e3,
                    f"{name}_diff_mv": (chosen - accurate) * 1e3}
    difference = abs(worst(*(found["chosen"][name] - found["accurate"][name] for name in COMPARED)))
    figures |= {"worst_diff_mv": difference * 1e3, "setting_pass": int(difference <= AGREEMENT),
                "cpu_chosen_s": seconds["chosen"], "cpu_accurate_s": seconds["accurate"]}
    figures |= {f"settling_{setting}_clock{first}_mv": offset * 1e3
                for setting in ("chosen", "accurate") for first, offset in traces[setting].items()}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="cal_mc: one mismatch sample's calibration on its transistor figures")
    parser.add_argument("--setting-check", action="store_true",
                        help="run the transient at the chosen and the accurate setting and compare them")
    args = parser.parse_args(argv)
    try:
        told = environment()
        figures = setting_check(told) if args.setting_check else measure(told)
    except (BenchError, model.ModelError, OSError) as trouble:
        print(f"cal_mc: {trouble}", file=sys.stderr)
        return 1
    if args.setting_check:
        for setting, (tmax, options, loose, tight, settle) in SETTINGS.items():
            print(f"{setting} setting: tmax {tmax}, {options}, {settle} settling clocks; "
                  f"from the first measured read {tight}, before it {loose}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
