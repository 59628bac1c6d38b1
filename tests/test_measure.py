"""Known answers for scripts/measure.py, on tables made here (and one
garbled file in tests/cases/)."""
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

VDD = 1.8
T = 200e-9


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12g}" for v in row) for row in rows) + "\n")
    return path


def square(t, period, high_from, high_to, edge=1e-9):
    """0..VDD, high from high_from to high_to within each period, with linear edges."""
    phase = t % period
    if phase < high_from:
        return 0.0
    if phase < high_from + edge:
        return VDD * (phase - high_from) / edge
    if phase < high_to:
        return VDD
    if phase < high_to + edge:
        return VDD * (1 - (phase - high_to) / edge)
    return 0.0


def modulator_table(path, bits, release_clock=2, q_delay=160e-9):
    """clk, rst_n and q as a modulator gives them: q takes bit k at D after the
    falling clk edge of clock release_clock + k, so that the rising edge of
    clock release_clock + k + 1 samples bit k."""
    rows, step = [], 0.5e-9
    clocks = release_clock + len(bits) + 2
    for n in range(int(clocks * T / step)):
        t = n * step
        clk = square(t, T, 0, T / 2)
        rst = VDD if t > release_clock * T + 5e-9 else 0.0
        k = int((t - q_delay) // T) - release_clock
        q = VDD if 0 <= k < len(bits) and bits[k] else 0.0
        rows.append((t, clk, rst, q))
    return write(path, ["time", "v(clk)", "v(rst_n)", "v(q)"], rows)


def test_ones_counts_the_bits_after_the_discarded_two(tmp_path):
    # two discarded ones, then 48 ones among 128, then ones that must not count
    body = [1 if (3 * k) % 8 < 3 else 0 for k in range(128)]
    assert sum(body) == 48
    bits = [1, 1] + body + [1] * 6
    table = measure.read_table(modulator_table(tmp_path / "q.txt", bits))
    assert measure.ones(table, VDD) == 48
    # counting from the first edge would take the two discarded ones in
    assert measure.ones(table, VDD, discard=0) == 48 + 2 - body[-1] - body[-2]


def test_ones_samples_the_rising_edge(tmp_path):
    # q high only within 30 ns of each rising clk edge after reset: sampled on
    # the rising edge every decision is a one, on the falling edge none is
    rows, step = [], 0.5e-9
    for n in range(int(140 * T / step)):
        t = n * step
        near_rise = min(t % T, T - t % T) < 30e-9
        rows.append((t, square(t, T, 0, T / 2), VDD if t > 2 * T + 5e-9 else 0.0, VDD if near_rise else 0.0))
    table = measure.read_table(write(tmp_path / "q.txt", ["time", "v(clk)", "v(rst_n)", "v(q)"], rows))
    assert measure.ones(table, VDD) == 128
    assert measure.ones(table, VDD, count=100) == 100


def test_ones_refuses_a_half_level(tmp_path):
    path = modulator_table(tmp_path / "q.txt", [1] * 140)
    text = path.read_text().split("\n")
    rows = [line.split() for line in text[1:] if line]
    # put q at mid-rail around the fifth counted edge
    for row in rows:
        t = float(row[0])
        if abs(t - 9 * T) < 20e-9:
            row[3] = str(VDD / 2)
    path.write_text(text[0] + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")
    with pytest.raises(measure.MeasureError, match="neither 0 nor 1"):
        measure.ones(measure.read_table(path), VDD)


def test_ones_needs_enough_edges(tmp_path):
    table = measure.read_table(modulator_table(tmp_path / "q.txt", [1] * 20))
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.ones(table, VDD)


def integrator_table(path, steps, tau, kick=0.0, step=0.1e-9):
    """vo settles exponentially with time constant tau[k] after p2d rises in
    clock k; kick volts are added to vo while p2 falls below 80 % of VDD, as
    the switches' turn-off kicks it."""
    rows = []
    p2_rise, p2_fall, delay = 163e-9, 260e-9, 1.5e-9
    level = 0.9
    for n in range(int(len(steps) * T / step)):
        t = n * step
        k, phase = int(t // T), t % T
        p2 = square(t + T - p2_rise % T, T, 0, p2_fall - p2_rise)
        falling = square(t + 1e-12 + T - p2_rise % T, T, 0, p2_fall - p2_rise) < p2
        p2d = square(t + T - (p2_rise + delay) % T, T, 0, p2_fall - p2_rise + delay)
        start = k * T + p2_rise + delay - T
        before = 0.9 + sum(steps[:k - 1]) if k >= 1 else 0.9
        if k >= 1 and t >= start:
            level = before + steps[k - 1] * (1 - math.exp(-(t - start) / tau[k - 1]))
        rows.append((t, p2, p2d, level + (kick if falling and p2 < 0.8 * VDD else 0.0)))
    return write(path, ["time", "v(p2)", "v(p2d)", "v(vo)"], rows)


def test_settle_of_exponential_steps_both_signs_and_orders(tmp_path):
    # 0.1 % of the step: tau * ln(1000) = 6.908 tau
    for taus in ([5e-9, 8e-9], [8e-9, 5e-9]):
        path = integrator_table(tmp_path / "vo.txt", [0.3, -0.3, 0.0], taus + [1e-9])
        found = measure.settle(measure.read_table(path), VDD)
        assert [round(step, 3) for step, _ in found] == [0.3, -0.3]
        for (_, seconds), tau in zip(found, taus):
            assert seconds == pytest.approx(tau * math.log(1000), rel=0.02)
        assert max(seconds for _, seconds in found) == pytest.approx(8e-9 * math.log(1000), rel=0.02)


def test_settle_takes_vo_before_p2_falls(tmp_path):
    # a 3 mV kick on p2's falling edge is outside the 0.3 mV band, but it
    # comes after the held value; a figure that read vo mid-edge would be a
    # whole phase long
    path = integrator_table(tmp_path / "vo.txt", [0.3, -0.3, 0.0], [5e-9, 5e-9, 1e-9], kick=-3e-3)
    found = measure.settle(measure.read_table(path), VDD)
    assert [round(step, 4) for step, _ in found] == [0.3, -0.3]
    assert max(seconds for _, seconds in found) == pytest.approx(5e-9 * math.log(1000), rel=0.02)


def test_settle_refuses_a_table_too_coarse_for_the_p2_edge(tmp_path):
    # 1.5 ns points step over the 1 ns edge of p2
    path = integrator_table(tmp_path / "vo.txt", [0.3, -0.3, 0.0], [5e-9, 5e-9, 1e-9], step=1.5e-9)
    with pytest.raises(measure.MeasureError, match="too coarse"):
        measure.settle(measure.read_table(path), VDD)


def test_settle_ignores_small_steps(tmp_path):
    path = integrator_table(tmp_path / "vo.txt", [0.01, 0.0], [5e-9, 1e-9])
    with pytest.raises(measure.MeasureError, match="no phase 2"):
        measure.settle(measure.read_table(path), VDD)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(ROOT / "tests" / "cases" / "garbled_wrdata.txt")
    short = write(tmp_path / "short.txt", ["time", "v(q)"], [(0, 0), (1, 0), (2, 0)])
    (tmp_path / "short.txt").write_text(short.read_text() + "3\n")
    with pytest.raises(measure.MeasureError, match="values for"):
        measure.read_table(short)
    backwards = write(tmp_path / "back.txt", ["time", "v(q)"], [(0, 0), (2, 0), (1, 0)])
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.read_table(backwards)
    # a time printed twice (two points at a breakpoint) keeps the later row
    twice = write(tmp_path / "twice.txt", ["time", "v(q)"], [(0, 0), (1, 0.2), (1, 0.7), (2, 0)])
    assert measure.read_table(twice) == {"time": [0, 1, 2], "v(q)": [0, 0.7, 0]}
    nocol = write(tmp_path / "nocol.txt", ["time", "v(clk)"], [(0, 0), (1, 0), (2, 0)])
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.ones(measure.read_table(nocol), VDD)


def test_command_exits_non_zero_on_failure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "ones", str(tmp_path / "absent.txt"), "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "ones =" not in done.stdout
    path = modulator_table(tmp_path / "q.txt", [0, 0] + [1, 0, 0] * 43)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "ones", str(path), "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "ones = 43"


def loop_table(path, v_in, v_ref=1.2, k=0.25, v_os=0.0, clocks=150, release_clock=3, vcm=0.9, delay=60e-9,
               late=(None, 0.0)):
    """The modulator's table from the ideal loop v[n+1] = v[n] + k (V_in + V_os - V_REF q[n]),
    q[n] = v[n] > 0: vo - vcm holds v[n] through phase 1 of clock n, q changes D after the
    falling clk edge, p1 falls D after it. late = (clock, V_os) changes the offset from that
    clock on."""
    v, q = [0.0], []
    for n in range(clocks):
        offset = late[1] if late[0] is not None and n >= late[0] else v_os
        q.append(int(v[n] > 0) if n >= release_clock else 0)
        v.append(v[n] + k * (v_in + offset - v_ref * q[n]) if n >= release_clock else 0.0)
    rows, step = [], 1e-9
    for m in range(int(clocks * T / step)):
        t = m * step
        n, within = int(t // T), t % T
        p1 = VDD if delay <= within < T / 2 + delay else 0.0
        state = v[n] if within < T / 2 + delay else v[n] + 0.5 * (v[n + 1] - v[n])
        decided = q[n] if within >= T / 2 + delay else (q[n - 1] if n else 0)
        rows.append((t, square(t, T, 0, T / 2), VDD if t > release_clock * T + 2e-9 else 0.0, VDD * decided,
                     p1, vcm + state, vcm, v_in, v_ref))
    names = ["time", "v(clk)", "v(rst_n)", "v(q)", "v(xdut.p1)", "v(xdut.vo)", "v(vcm)", "v(vin_s)", "v(vref_s)"]
    return write(path, names, rows)


@pytest.mark.parametrize("v_os_mv", [+0.37, -0.21])
def test_mean_input_finds_the_loop_s_offset_below_a_count(tmp_path, v_os_mv):
    # a count of 128 resolves 9.4 mV; the state term brings the offset back
    # to its sign and size, over the counted decisions and over the window
    table = measure.read_table(loop_table(tmp_path / "m.txt", 0.45, v_os=v_os_mv * 1e-3))
    assert measure.mean_input(table, VDD, 2, 128) == pytest.approx(v_os_mv * 1e-3, abs=1e-9)
    counted, error = measure.modulator(table, VDD)
    assert counted == 48
    assert error == pytest.approx(v_os_mv * 1e-3, abs=1e-9)
    # the state term read with twice the step gives half of it, not the offset
    assert measure.modulator(table, VDD, k=0.5)[1] != pytest.approx(v_os_mv * 1e-3, abs=0.05e-3)


@pytest.mark.parametrize("clock, in_window", [(133, True), (134, True), (135, False), (141, False), (142, False)])
def test_the_window_is_clocks_134_to_141(tmp_path, clock, in_window):
    # counted decisions are clocks 5 to 132 (reset released in clock 3, two
    # dropped), one clock more, then the window of eight; an offset that
    # changes from `clock` on moves the whole window, part of it, or none
    table = measure.read_table(loop_table(tmp_path / "m.txt", 0.45, v_os=0.2e-3, late=(clock, -0.3e-3)))
    counted, error = measure.modulator(table, VDD)
    assert counted == 48
    if in_window:
        assert error == pytest.approx(-0.3e-3, abs=1e-9)
    elif clock < 142:
        assert -0.3e-3 + 1e-6 < error < 0.2e-3 - 1e-6
    else:
        assert error == pytest.approx(0.2e-3, abs=1e-9)


def test_mean_input_refuses_a_table_without_the_state(tmp_path):
    path = loop_table(tmp_path / "m.txt", 0.45)
    lines = path.read_text().splitlines()
    names = lines[0].split()
    keep = [k for k, name in enumerate(names) if name != "v(xdut.vo)"]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    with pytest.raises(measure.MeasureError, match="no column v\\(xdut.vo\\)"):
        measure.modulator(measure.read_table(path), VDD)
    with pytest.raises(measure.MeasureError, match="k must"):
        measure.modulator(measure.read_table(loop_table(tmp_path / "n.txt", 0.45)), VDD, k=0)


def test_a_table_that_ends_before_the_window_fails(tmp_path):
    table = measure.read_table(loop_table(tmp_path / "m.txt", 0.45, clocks=140))
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.modulator(table, VDD)


def test_modulator_command_prints_both_figures(tmp_path):
    path = loop_table(tmp_path / "m.txt", 0.6, v_os=0.1e-3)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "modulator", str(path), "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:2] == ["ones = 64", "veff_mv = 0.1000"]


def pair_table(path, reference_mv, under_test_mv, v_in=0.45, clocks=22, late_clock=None):
    """pin_source's table: the copy through 1 kohm (columns of REFERENCE) and
    the copy under test, each an ideal loop with its own offset; the copy under
    test's offset becomes -0.3 mV from late_clock on."""
    ref = measure.read_table(loop_table(path.with_suffix(".r"), v_in, v_os=reference_mv * 1e-3, clocks=clocks))
    dut = measure.read_table(loop_table(path.with_suffix(".d"), v_in, v_os=under_test_mv * 1e-3, clocks=clocks,
                                        late=(late_clock, -0.3e-3)))
    names = ["time", *measure.UNDER_TEST, *measure.REFERENCE, "v(vin_s)", "v(vref_s)"]
    columns = [dut["time"], *(dut[name] for name in measure.UNDER_TEST), *(ref[name] for name in measure.UNDER_TEST),
               dut["v(vin_s)"], dut["v(vref_s)"]]
    return write(path, names, zip(*columns))


@pytest.mark.parametrize("reference_mv, under_test_mv", [(0.17, -0.98), (-0.98, 0.17)])
def test_source_is_the_copy_under_test_less_the_reference(tmp_path, reference_mv, under_test_mv):
    # unequal offsets in both orders: a swapped pair flips the sign
    table = measure.read_table(pair_table(tmp_path / "p.txt", reference_mv, under_test_mv))
    reference, under_test = measure.source(table, VDD)
    assert reference == pytest.approx(reference_mv * 1e-3, abs=1e-9)
    assert under_test == pytest.approx(under_test_mv * 1e-3, abs=1e-9)
    for what in ("source", "step"):
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), what, str(tmp_path / "p.txt"),
                               "--vdd", "1.8"], capture_output=True, text=True)
        assert done.returncode == 0
        assert done.stdout.split("\n")[2] == f"{what}_mv = {under_test_mv - reference_mv:.4f}"


def test_source_window_is_decisions_4_to_11(tmp_path):
    # reset is released in clock 3, so decision 4 is clock 7's: an offset
    # that changes from clock 7 moves the whole window, from clock 8 a part
    for clock, whole in ((7, True), (8, False)):
        table = measure.read_table(pair_table(tmp_path / f"m{clock}.txt", 0.2, 0.2, clocks=22, late_clock=clock))
        error = measure.source(table, VDD)[1]
        assert (error == pytest.approx(-0.3e-3, abs=1e-9)) is whole


def test_step_window_is_decisions_8_to_15(tmp_path):
    # decision 8 is clock 11's: an offset from clock 11 on moves step's whole
    # window and only half of source's (decisions 4 to 11)
    path = pair_table(tmp_path / "m.txt", 0.2, 0.2, clocks=22, late_clock=11)
    printed = {}
    for what in ("source", "step"):
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), what, str(path), "--vdd", "1.8"],
                              capture_output=True, text=True)
        assert done.returncode == 0
        printed[what] = float(done.stdout.split("\n")[2].split("=")[1])
    assert printed["step"] == pytest.approx(-0.5, abs=1e-4)
    assert -0.5 + 1e-3 < printed["source"] < -1e-3


def test_source_fails_without_the_reference_copy(tmp_path):
    path = loop_table(tmp_path / "m.txt", 0.45, clocks=22)
    with pytest.raises(measure.MeasureError, match="no column v\\(rst_r\\)"):
        measure.source(measure.read_table(path), VDD)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "source", str(path), "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "source_mv" not in done.stdout


def test_veff_command_averages_the_counted_decisions(tmp_path):
    # counted decisions are clocks 5 to 132: an offset of +0.1 mV from clock
    # 13 on (the ninth counted) covers 120 of the 128
    path = loop_table(tmp_path / "m.txt", 0.6, v_os=0.0, late=(5 + 8, 0.1e-3))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), "veff", str(path), "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split("\n")[:2] == ["ones = 64", f"veff_mv = {0.1 * 120 / 128:.4f}"]
