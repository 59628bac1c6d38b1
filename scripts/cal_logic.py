#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "cal_logic"
MODEL = ROOT / "model"
RTL = ROOT / "rtl" / "inuso_cal.sv"
TEST_MODULE = "cal_logic_tb"

# one SAR step: reset clock, two discarded decisions, 2048 counted with
# swap = 0, 2048 with swap = 1, then q_next with swap = 1 (as model/loop.py)
RESET_CLOCKS = 1
DISCARDED = 2
HALF = 2048
NEXT = 1
STEP = RESET_CLOCKS + DISCARDED + 2 * HALF + NEXT
SWAP_PATTERN = (0,) * (RESET_CLOCKS + DISCARDED + HALF) + (1,) * (HALF + NEXT)
HELD = 8                            # clocks checked after done

CAL, SWAP, CODE, MOD_RST_N, DONE, Q = range(6)


class BenchError(Exception):
    pass


# --- ONE CASE -----------------------------------------------------------------

def check_case(samples, code, trials, clocks):
    """Misses of one search against the reference SAR's code, trials and
    clocks. Each trial is a (code, half count), the half count being twice
    the ones of the counted decisions plus q_next, the decision in the step's
    last clock. samples holds one entry a clock from the first rising edge
    after rst_n's release: (cal, swap, code, mod_rst_n, done, q) as the
    outputs read in that clock and the q that the model gave back, or None
    where an output was unknown. Returns the clocks from release to done (the
    clocks waited where done never rose) and the misses, one string for each
    failed check."""
    misses = []
    unknown = [n for n, sample in enumerate(samples) if sample is None]
    if unknown:
        misses.append(f"known: {len(unknown)} clocks with an unknown output, the first {unknown[0] + 1} clocks after release")
    samples = [sample if sample is not None else (-1,) * 6 for sample in samples]

    done_at = next((n for n, sample in enumerate(samples) if sample[DONE] == 1), None)
    if done_at is None:
        misses.append(f"done: never asserted in {len(samples)} clocks after release")
        return len(samples), misses
    start = next((n for n, sample in enumerate(samples[:done_at]) if sample[CAL] == 1), None)
    if start is None:
        misses.append("cal: never asserted before done")
        return done_at + 1, misses

    # before the search
    idle = samples[:start]
    if any(sample[SWAP] != 0 or sample[MOD_RST_N] != 0 for sample in idle):
        misses.append("idle: swap or mod_rst_n not low between release and the search")

    # clocks and cal
    search = samples[start:done_at]
    if len(search) != clocks:
        misses.append(f"clocks: the search took {len(search)} clocks, the reference {clocks}")
    if any(sample[CAL] != 1 for sample in search):
        misses.append("cal: low during the search")

    # steps, each opened by one reset clock
    openings = [n for n, sample in enumerate(search)
                if sample[MOD_RST_N] == 0 and (n == 0 or search[n - 1][MOD_RST_N] != 0)]
    if not openings or openings[0] != 0:
        misses.append("mod_rst_n: the search does not open with a reset clock")
        openings = [0] + openings
    steps = [search[a:b] for a, b in zip(openings, openings[1:] + [len(search)])]
    low_runs = [next((n for n, sample in enumerate(step) if sample[MOD_RST_N] != 0), len(step)) for step in steps]
    if any(run != RESET_CLOCKS for run in low_runs) or any(s[MOD_RST_N] != 1 for step in steps for s in step[RESET_CLOCKS:]):
        misses.append(f"mod_rst_n: low for {low_runs} clocks at the step openings, not {RESET_CLOCKS} each")
    lengths = [len(step) for step in steps]
    if len(steps) != len(trials) or any(length != STEP for length in lengths):
        misses.append(f"steps: {len(steps)} steps of {lengths} clocks, the reference {len(trials)} of {STEP}")

    # trim, swap and counts within each step
    if any(len({sample[CODE] for sample in step}) != 1 for step in steps):
        misses.append("trim: the code changes within a step")
    wrong_swap = [k + 1 for k, step in enumerate(steps) if tuple(sample[SWAP] for sample in step) != SWAP_PATTERN]
    if wrong_swap:
        misses.append(f"swap: steps {wrong_swap} do not hold swap low for the reset clock, the two discarded and "
                      f"{HALF} counted decisions, then high for {HALF} and q_next")
    found = [(step[0][CODE], 2 * sum(sample[Q] for sample in step[RESET_CLOCKS + DISCARDED:-NEXT]) + step[-1][Q])
             for step in steps]
    if found != [tuple(trial) for trial in trials]:
        misses.append(f"trials: {found}, the reference {[tuple(trial) for trial in trials]}")

    # the code held after done
    held = samples[done_at:]
    if held[0][CODE] != code:
        misses.append(f"code: {held[0][CODE]}, the reference {code}")
    if (len(held) < HELD or any(s[DONE] != 1 or s[CAL] != 0 or s[SWAP] != 0 or s[CODE] != held[0][CODE] for s in held)
            or held[0][MOD_RST_N] != 0 or any(s[MOD_RST_N] != 1 for s in held[1:])):
        misses.append(f"held: done, cal = 0, swap = 0, the code and one reset clock into normal mode "
                      f"not held over the {len(held)} clocks read after done (at least {HELD})")
    return done_at + 1, misses


# --- THE RESULTS OF ALL CASES ---------------------------------------------------

def summarise(results):
    """(cal_clocks, failures, lines) from the bench's results: the worst
    clocks from release to done and the failed checks over every planned
    case. A missing case, a case without its figures or a garbled entry is
    a BenchError."""
    if not isinstance(results, dict) or not isinstance(results.get("planned"), list) or not results["planned"]:
        raise BenchError("the results name no planned case")
    cases = results.get("cases")
    if not isinstance(cases, list):
        raise BenchError("the results hold no list of cases")
    by_name = {}
    for case in cases:
        if not isinstance(case, dict) or not isinstance(case.get("name"), str):
            raise BenchError(f"garbled case entry {case!r}")
        if case["name"] in by_name:
            raise BenchError(f"case {case['name']} appears twice")
        clocks, misses = case.get("clocks"), case.get("misses")
        if not isinstance(clocks, int) or isinstance(clocks, bool) or clocks <= 0:
            raise BenchError(f"case {case['name']} has no clock count")
        if not isinstance(misses, list) or not all(isinstance(miss, str) for miss in misses):
            raise BenchError(f"case {case['name']} has no list of misses")
        by_name[case["name"]] = case
    if missing := [name for name in results["planned"] if name not in by_name]:
        raise BenchError(f"no result for the cases {', '.join(missing)}")
    if extra := [name for name in by_name if name not in results["planned"]]:
        raise BenchError(f"results for unplanned cases {', '.join(extra)}")

    lines, worst, failures = [], 0, 0
    for name in results["planned"]:
        case = by_name[name]
        worst = max(worst, case["clocks"])
        failures += len(case["misses"])
        lines.append(f"case {name}: code {case.get('code')} (reference {case.get('reference_code')}), "
                     f"{case['clocks']} clocks from release to done, {len(case['misses'])} failed checks")
    for name in results["planned"]:
        lines += [f"miss {name}: {miss}" for miss in by_name[name]["misses"]]
    return worst, failures, lines


def read_results(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no results: {error}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled results in {path}: {error}") from None


# --- ICARUS THROUGH COCOTB ------------------------------------------------------

def simulate(out):
    """Builds the RTL and runs the cocotb cases; returns the results file."""
    from cocotb_tools.runner import get_runner

    # PYTHONPATH of the simulator is this process's path
    sys.path[:0] = [str(BENCH), str(MODEL), str(ROOT / "scripts")]
    results = out / "cal_logic.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="inuso_cal", build_dir=out / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=out / "build.log")
    # Trusted writes take q at once in place of a scheduled write a clock,
    # which costs as much again as the read of the outputs. The bench drives q
    # on the falling edge, half a clock before the RTL takes it.
    environment = {"CAL_LOGIC_RESULTS": str(results), "COCOTB_TRUST_INERTIAL_WRITES": "1"}
    runner.test(test_module=TEST_MODULE, hdl_toplevel="inuso_cal", build_dir=out / "sim_build", test_dir=out,
                extra_env=environment, log_file=out / "sim.log")
    return results


def main():
    parser = argparse.ArgumentParser(description="cal_logic: the calibration logic against the reference SAR")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic/cal_logic"))
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        results = simulate(out)
        cal_clocks, failures, lines = summarise(read_results(results))
    except (BenchError, RuntimeError, OSError) as error:
        print(f"cal_logic: {error} (logs in {out})", file=sys.stderr)
        return 1
    print("\n".join(lines))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {usage.ru_utime + usage.ru_stime:.1f} s in Icarus and cocotb")
    print(f"cal_clocks = {cal_clocks}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
