"""The model bench's readings of its transistor run and its noise run
(scripts/model_bench.py), on waveforms made from the model itself."""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import cal_mc  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import run  # noqa: E402

MV = 1e-3
VDD, FCLK, DELAY = 1.8, 5e6, 60e-9


def ideal(**changes):
    values = dict(p=1.0, k=0.25, v_ref=1.2, v_in=0.45, v_os=0.0,
                  trim=tuple(0.5 * MV * code for code in loop.CODES), c_sa=125e-15, c_sb=125e-15,
                  charge_normal=0.0, charge_cal=(0.0, 0.0))
    return loop.Loop(**(values | changes))


def waveforms(model, cal, vcm=0.9, window_first=run.WINDOW_FIRST):
    """The table that a transistor run would write if the circuit were the
    model: rst_n low for the reset clocks, q changing D after each falling
    clk edge to that clock's decision, vo - vcm holding the state through
    phase 1."""
    modulator, q, v = loop.Modulator(model), [], []
    for reset, swap in run.schedule(cal, window_first):
        v.append(modulator.v)
        q.append(modulator.clock(cal, swap, 0, reset))
    period, step, clocks = 1 / FCLK, 2e-9, len(q)
    time = np.arange(0, (clocks + 1) * period, step)
    clock = np.minimum((time * FCLK).astype(int), clocks - 1)
    within = time - clock * period
    clk = np.where(within < period / 2, VDD, 0.0)
    rst_n = np.where(time < run.RESET_CLOCKS * period + 2.5e-9, 0.0, VDD)
    decided = np.where(within >= period / 2 + DELAY, np.array(q)[clock], np.array([0] + q[:-1])[clock])
    p1 = np.where((within >= DELAY) & (within < period / 2 + DELAY), VDD, 0.0)
    vo = vcm + np.array(v)[clock]
    columns = {"time": time, "v(clk)": clk, "v(rst_n)": rst_n, "v(q)": decided * VDD,
               "v(vcm)": np.full(len(time), vcm), "v(xdut.vo)": vo, "v(xdut.p1)": p1}
    return {name: list(values) for name, values in columns.items()}


@pytest.mark.parametrize("offset_mv", [+2.0, -3.0])
@pytest.mark.parametrize("cal", [False, True])
def test_the_transistor_reading_gives_the_model_s_own_figures(offset_mv, cal):
    model = ideal(v_os=offset_mv * MV, c_sa=131e-15, c_sb=119e-15)
    q, v = model_bench.transistor_clocks(waveforms(model, cal), VDD, FCLK)
    assert model_bench.transistor_mode(q, v, model) == pytest.approx(run.one_mode(model, cal))
    expected = (0.6 if cal else 0.45) + offset_mv * MV
    assert run.one_mode(model, cal)[1] == pytest.approx(expected, abs=1e-9)


def test_a_reset_at_the_wrong_clock_is_refused():
    table = waveforms(ideal(), False)
    table["v(rst_n)"] = [VDD if t > 10e-9 else 0.0 for t in table["time"]]
    with pytest.raises(model_bench.BenchError, match="rst_n rises"):
        model_bench.transistor_clocks(table, VDD, FCLK)


def test_a_q_between_levels_is_refused():
    table = waveforms(ideal(), False)
    table["v(q)"] = [0.9] * len(table["time"])
    with pytest.raises(model_bench.BenchError, match="neither 0 nor 1"):
        model_bench.transistor_clocks(table, VDD, FCLK)


def test_a_run_cut_short_is_refused():
    table = waveforms(ideal(), False)
    keep = sum(1 for t in table["time"] if t < 100 / FCLK)
    short = {name: values[:keep] for name, values in table.items()}
    q, v = model_bench.transistor_clocks(short, VDD, FCLK)
    with pytest.raises(model_bench.BenchError, match="no decision or state"):
        model_bench.transistor_mode(q, v, ideal())


def noise_table(white, flicker, corner_hz=None):
    frequency = np.logspace(0, 9, 91)
    density = white + flicker / frequency
    rolloff = 1 / (1 + (frequency / corner_hz) ** 2) if corner_hz else np.ones_like(frequency)
    return {"frequency": list(frequency), "inoise_spectrum": list(np.sqrt(density)),
            "onoise_spectrum": list(np.sqrt(density * rolloff))}


def test_noise_fit_recovers_white_and_flicker():
    white, flicker, sampled = model_bench.noise_fit(noise_table(2e-16, 1.5e-11, corner_hz=50e6))
    assert white == pytest.approx(2e-16, rel=1e-3)
    assert flicker == pytest.approx(1.5e-11, rel=1e-3)
    # a one-pole roll-off at 50 MHz: (pi/2) x 50 MHz of white density
    assert sampled == pytest.approx(2e-16 * math.pi / 2 * 50e6, rel=0.05)


def test_noise_fit_tells_flicker_from_white():
    white_only = model_bench.noise_fit(noise_table(3e-16, 0.0))
    flicker_heavy = model_bench.noise_fit(noise_table(1e-17, 1e-10))
    assert white_only[1] == pytest.approx(0.0, abs=1e-20)
    assert flicker_heavy[1] == pytest.approx(1e-10, rel=1e-3)
    assert flicker_heavy[0] < white_only[0]


def test_noise_fit_refuses_a_short_run():
    table = noise_table(2e-16, 1e-11)
    short = {name: values[-5:] for name, values in table.items()}
    with pytest.raises(model_bench.BenchError, match="points"):
        model_bench.noise_fit(short)
    with pytest.raises(measure.MeasureError, match="no column"):
        model_bench.noise_fit({"frequency": table["frequency"]})


# --- the settled window

@pytest.mark.parametrize("offset_mv", [+0.3, -0.2])
@pytest.mark.parametrize("cal, first", [(False, run.WINDOW_FIRST), (True, run.WINDOW_FIRST), (True, run.CAL_WINDOW_FIRST)])
def test_the_window_reading_gives_the_model_s_own_figure(offset_mv, cal, first):
    model = ideal(v_os=offset_mv * MV, c_sa=131e-15, c_sb=119e-15, p=1 - 1e-4)
    q, v = model_bench.transistor_clocks(waveforms(model, cal, window_first=first), VDD, FCLK)
    _, settled = model_bench.transistor_mode(q, v, model, first, first + run.WINDOW - 1)
    assert settled == pytest.approx(run.window(model, cal, first), abs=1e-9)
    assert settled == pytest.approx((0.6 if cal else 0.45) + offset_mv * MV, abs=1e-9)


def test_a_window_cut_short_is_refused():
    table = waveforms(ideal(), True)
    keep = sum(1 for t in table["time"] if t < (run.WINDOW_LAST + 0.5) / FCLK)
    q, v = model_bench.transistor_clocks({name: values[:keep] for name, values in table.items()}, VDD, FCLK)
    model_bench.transistor_mode(q, v, ideal())
    with pytest.raises(model_bench.BenchError, match="no decision or state"):
        model_bench.transistor_mode(q, v, ideal(), run.WINDOW_FIRST, run.WINDOW_LAST)


TOLD = {"corner": "tt", "header": "header.spice", "netlist": None}


def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join(f".subckt {name} a\n.ends\n" for name in cal_mc.BLOCKS))
    return TOLD | {"netlist": str(path)}


def test_the_bench_deck_tightens_at_the_window(tmp_path):
    text = model_bench.modulator_deck(cells(tmp_path), tmp_path, "cal").read_text()
    assert ".param swap_up=69 swap_down=138" in text
    assert "VTIGHT window 0 PWL(0 0 {134/fclk} 0 {134/fclk+1n} 1)" in text
    assert ".tran 1n {142/fclk+190n} 0 {sim_tmax}" in text
    lines = text.splitlines()
    assert lines.index("option reltol=$&sim_reltol chgtol=$&sim_chgtol") < lines.index("stop when v(window) > 0.5") \
        < lines.index("run") < lines.index("option reltol=3e-4 chgtol=1e-15") < lines.index("resume")
    assert ".param accurate=1" not in text
    assert "wrdata model_cal.txt" in text


def test_the_check_deck_is_accurate_throughout(tmp_path):
    text = model_bench.modulator_deck(cells(tmp_path), tmp_path, "cal", 16, "accurate").read_text()
    assert ".param swap_up=16 swap_down=20" in text
    assert ".tran 1n {24/fclk+190n} 0 {sim_tmax}" in text
    assert "stop when" not in text
    lines = text.splitlines()
    assert lines.index("option reltol=$&sim_reltol chgtol=$&sim_chgtol") < lines.index("run")
    assert lines.index(".param accurate=1") > lines.index(f'.include "{ROOT / "bench" / "mod_bench.inc"}"')
    assert "wrdata model_cal_accurate.txt" in text


def test_the_bench_runs_calibration_mode_short(tmp_path):
    assert model_bench.WINDOWS == {"normal": 134, "cal": 16}
    text = model_bench.modulator_deck(cells(tmp_path), tmp_path, "cal", model_bench.WINDOWS["cal"]).read_text()
    assert ".param swap_up=16 swap_down=20" in text
    assert ".tran 1n {24/fclk+190n} 0 {sim_tmax}" in text
    assert "VTIGHT window 0 PWL(0 0 {16/fclk} 0 {16/fclk+1n} 1)" in text


def test_the_calibration_deck_takes_its_swap_clocks():
    text = (ROOT / "bench" / "model_cal.inc").read_text()
    assert "{swap_up/fclk+2n}" in text and "{swap_down/fclk+2n}" in text
