#!/usr/bin/env python3
"""Figures of INUSO's transient benches, read from the table that a deck
writes with ngspice's wrdata (set wr_singlescale, set wr_vecnames): a header
line of vector names, then one row of numbers a time point.

    ones    q at each rising clk edge after rst_n rises: the first `discard`
            decisions are dropped (as the calibration logic drops two), the
            next `count` are counted. Prints ones = N.
    modulator  mod_quiet's and mod_ripple's figures: ones as above, and the
            mean effective input less V_in (V_REF ones/N plus the integrator's
            change over k N, the state read in phase 1) over the 8 decisions
            after the counted ones and one more, which the decks run at tight
            tolerances. Prints ones = N and veff_mv.
    veff    mod_veff's figure: ones as above, and the mean effective input
            less V_in over the counted decisions themselves. Prints ones = N
            and veff_mv.
    source  pin_source's figures: the mean effective input less V_in of the
            copy through 1 kohm and of the copy through the source under
            test over 8 decisions from decision 4 after reset. Prints
            veff_ref_mv, veff_mv and source_mv, the second less the first.
    step    the same for supply_step's two copies, the reference on a quiet
            supply, over decisions 8 to 15: prints step_mv in place of
            source_mv.
    settle  the integrator's step in phase 2: its size is v(vo) as p2
            starts to fall (crosses 90 % of vdd: the held value, before the
            switches' own turn-off kicks vo) less v(vo) when p2 rose (before
            p2d's DAC edge kicks it); its settling time is the time after
            p2d rises at which v(vo) last leaves a band of +/- tol x |step|
            around the held value. Prints settle_ns = the worst of the steps
            whose size is at least min_step volts, and step_mv of each. The
            table must resolve p2's falling edge (a point between its 90 %
            and 10 % levels), or vo would be read across the edge's kick.

Every failure to read or find what is asked raises MeasureError, and the
command exits non-zero: a figure is never made up from a partial table.
"""
import argparse
import math
import sys


# the settled window of the modulator's benches, in decisions
WINDOW = 8


class MeasureError(Exception):
    pass


def read_table(path):
    """{name: [values]} from a wrdata file with a header of names."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line is not a header of distinct names")
    columns = {name: [] for name in names}
    last_time = None
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)}")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if last_time is not None and values[0] < last_time:
            raise MeasureError(f"{path}:{number}: the first column, {names[0]}, does not rise")
        # two solver points closer than wrdata's nine digits print at one
        # time (at a breakpoint); the later one stands
        if values[0] == last_time:
            for name in names:
                columns[name].pop()
        for name, value in zip(names, values):
            columns[name].append(value)
        last_time = values[0]
    return columns


def _is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no column {name} (only {', '.join(table)})")


def crossings(time, values, level, rising=True):
    """Times where values cross level in the given direction, by linear interpolation."""
    found = []
    for k in range(1, len(values)):
        a, b = values[k - 1] - level, values[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * (-a / (b - a)))
    return found


def value_at(time, values, when):
    """values at time when, linearly interpolated; when must lie inside the table."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the table ({time[0]:.4g} to {time[-1]:.4g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def ones(table, vdd, count=128, discard=2, clk="v(clk)", q="v(q)", rst="v(rst_n)", release=-1):
    """Ones among `count` decisions of q, sampled at the rising clk edges after
    rst_n rises (its last rise, or the one that release names)."""
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, not {vdd}")
    time = column(table, "time") if "time" in table else table[next(iter(table))]
    half = vdd / 2
    released = crossings(time, column(table, rst), half)
    if not released:
        raise MeasureError("rst_n never rises")
    if not -len(released) <= release < len(released):
        raise MeasureError(f"rst_n rises {len(released)} times, so it has no rise {release}")
    edges = [edge for edge in crossings(time, column(table, clk), half) if edge > released[release]]
    if len(edges) < discard + count:
        raise MeasureError(f"{len(edges)} rising clk edges after reset, fewer than {discard} + {count}")
    total = 0
    for edge in edges[discard:discard + count]:
        level = value_at(time, column(table, q), edge)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"q is {level:.3f} V at the clk edge at {edge * 1e9:.1f} ns, neither 0 nor 1")
        total += level > half
    return total


def mean_input(table, vdd, first, count, k=0.25, before=3e-9, copy=("v(clk)", "v(rst_n)", "v(q)", "v(vcm)", "v(xdut.vo)", "v(xdut.p1)")):
    """The mean effective input over `count` decisions from decision `first`
    after rst_n rises (0 is the first), from the loop equation v[n+1] = v[n]
    + k (V_eff - V_REF q[n]): V_REF ones/N plus the state's change over k N.
    The state v is vo - vcm read `before` seconds ahead of p1's fall in the
    clock of each decision (the decision itself is sampled at the next rising
    clk edge), and once more after the last one. V_REF and V_in come from the
    table's source columns. copy names one modulator's columns: clk, rst_n,
    q, vcm, vo and p1. The leak through the amplifier's finite gain is left
    out (about 0.01 mV at 80 dB). Returns V_eff - V_in in volts."""
    if not 0 < k < 1:
        raise MeasureError(f"k must lie between 0 and 1, not {k}")
    clk, rst, q, vcm_name, vo_name, p1 = copy
    time = column(table, "time")
    counted = ones(table, vdd, count, first, clk=clk, q=q, rst=rst)
    released = crossings(time, column(table, rst), vdd / 2)[-1]
    edges = [edge for edge in crossings(time, column(table, clk), vdd / 2) if edge > released]
    start_edge, last = edges[first], edges[first + count - 1]
    period = edges[1] - edges[0]
    falls = crossings(time, column(table, p1), vdd / 2, rising=False)
    start = [fall for fall in falls if start_edge - period < fall < start_edge]
    end = [fall for fall in falls if last < fall < last + period]
    if len(start) != 1 or len(end) != 1:
        raise MeasureError("p1 does not fall once in the clock of the first decision and once after the last")
    vo, vcm = column(table, vo_name), column(table, vcm_name)

    def state(fall):
        return value_at(time, vo, fall - before) - value_at(time, vcm, fall - before)

    v_ref, v_in = column(table, "v(vref_s)")[0], column(table, "v(vin_s)")[0]
    return v_ref * counted / count + (state(*end) - state(*start)) / (k * count) - v_in


def modulator(table, vdd, count=128, discard=2, k=0.25):
    """mod_quiet's and mod_ripple's figures: the ones among the `count`
    counted decisions, and the mean effective input less V_in over the
    WINDOW decisions that follow them after one more, which the decks run at
    tight tolerances. Returns (ones, V_eff - V_in in volts)."""
    return ones(table, vdd, count, discard), mean_input(table, vdd, discard + count + 1, WINDOW, k)


# the two copies of pin_source and supply_step: the reference (through 1 kohm,
# on a quiet supply), then the one under test
REFERENCE = ("v(clk_r)", "v(rst_r)", "v(q_r)", "v(vcm_r)", "v(xref.vo)", "v(xref.p1)")
UNDER_TEST = ("v(clk)", "v(rst_n)", "v(q)", "v(vcm)", "v(xdut.vo)", "v(xdut.p1)")


# the first decision of each two-copy deck's window
WINDOW_FIRST = {"source": 4, "step": 8}


def source(table, vdd, first=4, count=WINDOW, k=0.25):
    """pin_source's figures: the mean effective input less V_in of the
    reference copy and of the copy through the source under test, over
    `count` decisions from decision `first` after reset. Returns both in
    volts; the source's share is the second less the first."""
    return (mean_input(table, vdd, first, count, k, copy=REFERENCE),
            mean_input(table, vdd, first, count, k, copy=UNDER_TEST))


def settle(table, vdd, tol=1e-3, min_step=0.1, vo="v(vo)", p2="v(p2)", p2d="v(p2d)"):
    """[(step in V, settling time in s)] for each phase 2 whose step is at least min_step volts."""
    time = column(table, "time") if "time" in table else table[next(iter(table))]
    out, half = column(table, vo), vdd / 2
    starts = crossings(time, column(table, p2d), half, rising=True)
    opens = crossings(time, column(table, p2), half, rising=True)
    ends = crossings(time, column(table, p2), 0.9 * vdd, rising=False)
    lows = crossings(time, column(table, p2), 0.1 * vdd, rising=False)
    found = []
    for start in starts:
        end = next((edge for edge in ends if edge > start), None)
        opened = [edge for edge in opens if edge <= start]
        if end is None or not opened:
            continue
        low = next((edge for edge in lows if edge >= end), None)
        if low is None or not any(end < when < low for when in time):
            raise MeasureError(f"p2's falling edge at {end * 1e9:.2f} ns lies between two table points: "
                               "too coarse a time step to read vo before it")
        # the step is counted from vo as p2 rises, before p2d's DAC edge kicks
        # it, to vo as p2 starts to fall
        before = value_at(time, out, opened[-1])
        final = value_at(time, out, end)
        step = final - before
        if abs(step) < min_step:
            continue
        band = tol * abs(step)
        window = [k for k, when in enumerate(time) if start < when <= end]
        outside = [k for k in window if abs(out[k] - final) > band]
        last = start
        if outside:
            k = outside[-1]
            last = time[k]
            if k + 1 < len(time):  # it enters the band between points k and k + 1
                a, b = abs(out[k] - final) - band, abs(out[k + 1] - final) - band
                if a > 0 >= b:
                    last = time[k] + (time[k + 1] - time[k]) * a / (a - b)
        found.append((step, last - start))
    if not found:
        raise MeasureError(f"no phase 2 with a step of {min_step} V or more")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("what", choices=["ones", "modulator", "veff", "source", "step", "settle"])
    parser.add_argument("table", help="wrdata file with a header of names")
    parser.add_argument("--vdd", type=float, required=True, help="the logic level of clk, q, rst_n and the phases")
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--discard", type=int, default=2)
    parser.add_argument("--min-step", type=float, default=0.1)
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        if args.what == "ones":
            print(f"ones = {ones(table, args.vdd, args.count, args.discard)}")
        elif args.what == "modulator":
            counted, error = modulator(table, args.vdd, args.count, args.discard)
            print(f"ones = {counted}")
            print(f"veff_mv = {error * 1e3:.4f}")
        elif args.what == "veff":
            print(f"ones = {ones(table, args.vdd, args.count, args.discard)}")
            print(f"veff_mv = {mean_input(table, args.vdd, args.discard, args.count) * 1e3:.4f}")
        elif args.what in ("source", "step"):
            reference, under_test = source(table, args.vdd, first=WINDOW_FIRST[args.what])
            print(f"veff_ref_mv = {reference * 1e3:.4f}")
            print(f"veff_mv = {under_test * 1e3:.4f}")
            print(f"{args.what}_mv = {(under_test - reference) * 1e3:.4f}")
        else:
            steps = settle(table, args.vdd, min_step=args.min_step)
            for number, (step, seconds) in enumerate(steps, 1):
                print(f"step{number}_mv = {step * 1e3:.2f}")
                print(f"settle{number}_ns = {seconds * 1e9:.2f}")
            print(f"settle_ns = {max(seconds for _, seconds in steps) * 1e9:.2f}")
    except MeasureError as error:
        print(f"measure.py {args.what}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
