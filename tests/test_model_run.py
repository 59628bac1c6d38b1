"""The model's parameter file, its two-mode run, the noise and the SNDR
(model/loop.py, model/run.py, model/spectrum.py)."""
import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import run  # noqa: E402
import spectrum  # noqa: E402

MV = 1e-3


def ideal(**changes):
    values = dict(p=1.0, k=0.25, v_ref=1.2, v_in=0.45, v_os=0.0,
                  trim=tuple(0.5 * MV * code for code in loop.CODES), c_sa=125e-15, c_sb=125e-15,
                  charge_normal=0.0, charge_cal=(0.0, 0.0))
    return loop.Loop(**(values | changes))


# --- parameter file

def test_parameters_survive_the_file(tmp_path):
    model = ideal(v_os=1.5 * MV, noise=190e-6, flicker=2e-11, seed=4)
    path = tmp_path / "p.json"
    loop.write_parameters(path, model, {"corner": "tt"})
    again, about = loop.read_parameters(path)
    assert again == model
    assert about == {"corner": "tt"}


@pytest.mark.parametrize("damage, words", [
    (lambda told: told["loop"].pop("k"), "missing parameters k"),
    (lambda told: told["loop"].update(gain=3), "unknown parameters gain"),
    (lambda told: told["loop"].update(p=1.5), "p > 1"),
    (lambda told: told["loop"].update(v_os=0.3), "v_os = 0.3"),
    (lambda told: told["loop"].update(trim=[0.0] * 31), "31 entries"),
    (lambda told: told["loop"].update(trim="flat"), "trim is 'flat'"),
    (lambda told: told["loop"].update(noise=-1e-6), "noise and flicker not negative"),
    (lambda told: told["loop"].update(v_in=1.5), "outside 0 .. V_REF"),
    (lambda told: told["loop"].update(c_sa=125.0), "not farads"),
    (lambda told: told["loop"].update(k="0.25"), "not a finite number"),
])
def test_a_bad_parameter_file_is_refused_and_nothing_is_written(tmp_path, damage, words):
    path, out = tmp_path / "p.json", tmp_path / "out.json"
    loop.write_parameters(path, ideal(), {})
    told = json.loads(path.read_text())
    damage(told)
    path.write_text(json.dumps(told))
    with pytest.raises(loop.ModelError, match=words.replace(".", r"\.").replace("(", r"\(")):
        loop.read_parameters(path)
    assert run.main([str(path), "--out", str(out)]) == 1
    assert not out.exists()


def test_a_missing_or_garbled_file_is_refused(tmp_path):
    out = tmp_path / "out.json"
    assert run.main([str(tmp_path / "none.json"), "--out", str(out)]) == 1
    garbled = tmp_path / "g.json"
    garbled.write_text('{"loop": {"p": 1.0,')
    with pytest.raises(loop.ModelError, match="not JSON"):
        loop.read_parameters(garbled)
    assert run.main([str(garbled), "--out", str(out)]) == 1
    assert not out.exists()


def test_the_command_writes_its_results(tmp_path):
    path, out = tmp_path / "p.json", tmp_path / "out.json"
    loop.write_parameters(path, ideal(v_os=1 * MV), {})
    assert run.main([str(path), "--out", str(out)]) == 0
    results = json.loads(out.read_text())
    assert results["normal_ones"] == 48
    assert results["cal_ones"] == 64


# --- the two modes

def test_schedule_matches_the_transistor_runs():
    normal, cal = run.schedule(False), run.schedule(True)
    assert len(normal) == len(cal) == run.CLOCKS == 143
    assert [n for n, (reset, _) in enumerate(cal) if reset] == [0, 1, 2]
    assert not any(swap for _, swap in normal)
    assert [n for n, (_, swap) in enumerate(cal) if swap] == list(range(69, 138))
    assert (run.FIRST, run.LAST) == (5, 132)
    assert (run.WINDOW_FIRST, run.WINDOW_LAST, run.SWAP_BACK_AT) == (134, 141, 138)


def test_the_short_schedule_puts_swap_in_its_window():
    cal = run.schedule(True, run.CAL_WINDOW_FIRST)
    assert len(cal) == run.CAL_WINDOW_FIRST + run.WINDOW + 1 == 25
    assert [n for n, (reset, _) in enumerate(cal) if reset] == [0, 1, 2]
    assert [n for n, (_, swap) in enumerate(cal) if swap] == [16, 17, 18, 19]
    assert run.schedule(True) == run.schedule(True, run.WINDOW_FIRST)


def test_the_window_reads_the_effective_input_without_noise():
    # the noise would move an 8-clock mean by about 190 uV / sqrt(8)
    model = ideal(v_os=2 * MV, noise=190e-6, flicker=1e-11, seed=3)
    found = run.two_windows(model)
    assert found["normal"] == pytest.approx(0.452, abs=1e-9)
    assert found["cal"] == pytest.approx(0.602, abs=1e-9)
    assert run.two_windows(ideal(v_os=-2 * MV))["normal"] == pytest.approx(0.448, abs=1e-9)


@pytest.mark.parametrize("c_sa, c_sb", [(131.25e-15, 118.75e-15), (118.75e-15, 131.25e-15)])
def test_the_window_takes_both_halves_in_calibration_mode(c_sa, c_sb):
    # four clocks with each half named: V_REF/2 +- 30 mV cancel
    assert run.window(ideal(c_sa=c_sa, c_sb=c_sb), True) == pytest.approx(0.6, abs=1e-9)
    assert run.window(ideal(charge_cal=(0.4 * MV, 0.0)), True) == pytest.approx(0.6002, abs=1e-9)
    assert run.window(ideal(charge_cal=(0.0, 0.4 * MV)), True) == pytest.approx(0.6002, abs=1e-9)


def test_the_window_follows_the_leak():
    # a leaky loop: the state's decay is put back, so the mean stays exact
    model = ideal(p=1 - 2e-3, v_os=1 * MV)
    assert run.window(model, False) == pytest.approx(0.451, abs=1e-9)
    assert run.window(model, True) == pytest.approx(0.601, abs=1e-9)


def test_mean_input_recovers_a_known_offset():
    found = run.two_modes(ideal(v_os=2 * MV))
    assert found["normal"][1] == pytest.approx(0.452, abs=1e-9)
    assert found["cal"][1] == pytest.approx(0.602, abs=1e-9)
    low = run.two_modes(ideal(v_os=-2 * MV))
    assert low["normal"][1] == pytest.approx(0.448, abs=1e-9)


def test_swap_in_calibration_mode_cancels_the_halves():
    # C_sa 10 % above C_sb: V_REF/2 +- 30 mV for each half of the counted clocks
    found = run.two_modes(ideal(c_sa=131.25e-15, c_sb=118.75e-15))
    assert found["cal"][1] == pytest.approx(0.6, abs=1e-9)
    assert found["cal"][0] == 64


def test_mean_input_takes_the_state_change():
    # two clocks, one of them a one, the state up by 0.1 V: k = 0.25, V_REF 1.2
    model = ideal()
    assert run.mean_input([1, 0], [0.0, 0.0, 0.1], 0, 1, model) == pytest.approx(0.6 + 0.1 / 0.5)
    assert run.mean_input([0, 1], [0.1, 0.0, 0.0], 0, 1, model) == pytest.approx(0.6 - 0.1 / 0.5)


def test_long_run_agrees_with_the_clocked_model():
    model = ideal(v_os=1 * MV, noise=190e-6, flicker=1e-11, seed=2)
    clocked = loop.Modulator(model)
    by_clock = [clocked.clock(False, 0, 0) for _ in range(5000)]
    q, _ = loop.simulate(model, np.full(5000, model.v_eff(0)))
    assert list(q) == by_clock


# --- noise

def test_white_noise_has_its_rms():
    model = ideal(noise=190e-6, seed=5)
    samples = loop.Noise(model).take(200_000)
    assert np.std(samples) == pytest.approx(190e-6, rel=0.01)


def test_flicker_noise_density_follows_one_over_f():
    model = ideal(flicker=1e-12, seed=3)
    x = loop.Noise(model).take(2 ** 20)
    power = spectrum.hann_spectrum(x)
    frequency = np.arange(len(power)) * model.fclk / len(x)
    bin_width = model.fclk / len(x)
    for low in (300.0, 3e3, 3e4):
        band = (frequency >= low) & (frequency < 3 * low)
        density = power[band].sum() / (band.sum() * bin_width)
        assert density * np.mean(frequency[band]) == pytest.approx(1e-12, rel=0.25)


def test_noise_streams_repeat_whatever_the_take():
    model = ideal(noise=100e-6, flicker=1e-12, seed=9)
    one, many = loop.Noise(model), loop.Noise(model)
    singles = [one.take() for _ in range(5000)]
    assert np.allclose(singles, many.take(5000))


# --- SNDR

def test_sndr_of_a_sine_with_known_noise():
    n, fclk = 2 ** 16, 5e6
    rng = np.random.default_rng(1)
    sine = 0.3 * np.sin(2 * np.pi * 43 * np.arange(n) / n)
    # white noise of 1 mV rms: in a band of 1/8 of fclk/2 it holds 1e-6/8 V^2
    noisy = sine + rng.normal(0, 1e-3, n)
    expected = 10 * math.log10(0.045 / (1e-6 / 8))
    assert spectrum.sndr(noisy, fclk, 43, fclk / 16) == pytest.approx(expected, abs=0.3)


def test_sndr_counts_a_harmonic_as_distortion():
    n, fclk = 2 ** 14, 1e6
    t = np.arange(n)
    clean = np.sin(2 * np.pi * 21 * t / n)
    harmonic = clean + 0.01 * np.sin(2 * np.pi * 63 * t / n)
    assert spectrum.sndr(harmonic, fclk, 21, fclk / 8) == pytest.approx(40.0, abs=0.2)


def test_sndr_refuses_a_bad_record():
    with pytest.raises(spectrum.SpectrumError, match="power of two"):
        spectrum.sndr(np.zeros(3000), 5e6, 43, 1e3)
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.sndr(np.full(4096, np.nan), 5e6, 43, 1e3)
    with pytest.raises(spectrum.SpectrumError, match="inside the band"):
        spectrum.sndr(np.zeros(4096), 5e6, 43, 1e3)


def test_model_sndr_of_the_ideal_loop_is_the_quantiser_s():
    # First-order loop, OSR 2500 at -6 dBFS: 94.4 dB without noise, 93.0 dB
    # with 190 uV a clock of white noise (3.8 uV in the band). Full scale off
    # by 2 gives 87.8 dB at half the amplitude and an overloaded loop (79.1 dB)
    # at twice, and a DAC step of 2 V_REF gives 91.7 dB, so 1 dB catches each.
    quiet = run.sndr(ideal(v_in=0.6))
    noisy = run.sndr(ideal(v_in=0.6, noise=190e-6, seed=1))
    assert quiet == pytest.approx(94.4, abs=1.0)
    assert noisy == pytest.approx(93.0, abs=1.0)
    assert noisy < quiet


# --- the spectrum plot's reader

sys.path.insert(0, str(ROOT / "scripts"))
import plot_spectrum  # noqa: E402


def test_spectrum_reader_takes_the_model_s_file(tmp_path):
    path = tmp_path / "s.csv"
    path.write_text("frequency_hz,power_dbfs\n" + "".join(f"{4.77 * k},{-120 + k}\n" for k in range(1, 20)))
    frequency, power = plot_spectrum.read_spectrum(path)
    assert frequency[0] == pytest.approx(4.77) and power[-1] == pytest.approx(-101)


@pytest.mark.parametrize("text", ["", "f,p\n1,2\n", "frequency_hz,power_dbfs\n" + "1,x\n" * 12,
                                  "frequency_hz,power_dbfs\n" + "".join(f"{20 - k},1\n" for k in range(12))])
def test_spectrum_reader_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "s.csv"
    path.write_text(text)
    with pytest.raises(plot_spectrum.PlotError):
        plot_spectrum.read_spectrum(path)
    assert plot_spectrum.main([str(path), str(tmp_path / "r.json"), str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()
