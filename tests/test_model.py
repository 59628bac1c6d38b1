"""Known answers of the loop equation and the reference SAR (model/loop.py)
with an ideal loop: p = 1, k = 1/4, trim(c) = 0.5 mV x c, equal halves."""
import dataclasses
import math
import pathlib
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402

MV = 1e-3


def ideal(offset_mv, **changes):
    values = dict(p=1.0, k=0.25, v_ref=1.2, v_in=0.6, v_os=offset_mv * MV,
                  trim=tuple(0.5 * MV * code for code in loop.CODES), c_sa=125e-15, c_sb=125e-15,
                  charge_normal=0.0, charge_cal=(0.0, 0.0))
    return loop.Loop(**(values | changes))


def test_positive_offset_is_trimmed_by_a_negative_code():
    found = loop.search(ideal(+3))
    assert found.code == -6
    assert [code for code, _ in found.trials] == [0, -8, -4, -6, -5]
    assert not found.saturated


def test_negative_offset_is_trimmed_by_a_positive_code():
    found = loop.search(ideal(-3))
    assert found.code == +6
    assert [code for code, _ in found.trials] == [0, 8, 4, 6, 7]


def test_a_half_count_of_4099_clears_the_bit():
    # +3.3 mV leaves +0.3 mV at c = -6: 4096 x 0.3/1200 = 1.02 counts above
    # 2048, so 2049 ones with q_next = 1, a half count of 4099 that clears the
    # bit; c = -7 then leaves -0.2 mV and keeps its bit
    assert loop.count(ideal(+3.3), -6, None) == (2049, 1)
    found = loop.search(ideal(+3.3))
    assert found.code == -7
    assert found.trials[3:] == ((-6, 4099), (-7, 4095))


def test_the_search_without_q_next_ends_one_code_high(monkeypatch):
    monkeypatch.setattr(loop, "half_count", lambda ones, q_next: 2 * ones)
    monkeypatch.setattr(loop, "THRESHOLD", 4099)
    assert loop.search(ideal(+3.3)).code == -6


def test_the_half_count_decides_one_count_above_half():
    # one count is 1200/4096 = 0.293 mV: 0.28 mV keeps the bit, 0.31 mV clears it
    assert loop.half_count(*loop.count(ideal(+0.28), 0, None)) == 4098
    assert loop.half_count(*loop.count(ideal(+0.31), 0, None)) == 4099
    assert loop.search(ideal(+0.28)).code == 0
    assert loop.search(ideal(+0.31)).code == -1


def test_zero_offset_keeps_code_zero():
    # c = 0 gives 2048 ones and q_next = 0 (kept); +8, +4, +2 and +1 give half
    # counts of 4124, 4110, 4103 and 4100, above 4098, so each is cleared again
    found = loop.search(ideal(0))
    assert found.code == 0
    assert found.trials == ((0, 4096), (8, 4124), (4, 4110), (2, 4103), (1, 4100))


def test_offsets_beyond_the_range_saturate_and_say_so():
    high, low = loop.search(ideal(+10)), loop.search(ideal(-10))
    assert (high.code, high.saturated) == (-16, True)
    assert (low.code, low.saturated) == (15, True)


def test_search_takes_five_steps_of_4100_clocks_quickly():
    start = time.process_time()
    found = loop.search(ideal(+1.7))
    assert time.process_time() - start < 1.0
    assert found.clocks == 20500


def test_count_follows_the_effective_input():
    # 0.5 mV above V_REF/2 is 1.7 counts above 2048, so 2050 ones and a
    # negative final state; 0.5 mV below, 1.7 under, and a positive one
    assert loop.count(ideal(+0.5), 0, None) == (2050, 0)
    assert loop.count(ideal(-0.5), 0, None) == (2046, 1)


def test_trim_and_halves_enter_v_eff_with_their_sign():
    model = ideal(0, c_sa=135e-15, c_sb=115e-15, charge_cal=(0.1 * MV, 0.3 * MV), charge_normal=-0.2 * MV)
    assert model.v_eff(4) - model.v_eff(0) == pytest.approx(2 * MV)
    assert model.v_eff(0) == pytest.approx(0.6 - 0.2 * MV)
    assert model.v_eff(0, cal=True, swap=0) == pytest.approx(1.2 * 135 / 250 + 0.1 * MV)
    assert model.v_eff(0, cal=True, swap=1) == pytest.approx(1.2 * 115 / 250 + 0.3 * MV)


def test_swapped_halves_cancel_in_the_search():
    # 20 fF of mismatch between the halves: either way round the code is the
    # equal halves' one
    equal = loop.search(ideal(+3)).code
    assert loop.search(ideal(+3, c_sa=135e-15, c_sb=115e-15)).code == equal
    assert loop.search(ideal(+3, c_sa=115e-15, c_sb=135e-15)).code == equal


def test_trim_bits_invert_only_the_top_bit():
    assert loop.trim_bits(0) == (0, 0, 0, 0, 0)
    assert loop.trim_bits(-1) == (1, 1, 1, 1, 1)
    assert loop.trim_bits(-16) == (1, 0, 0, 0, 0)
    assert loop.trim_bits(15) == (0, 1, 1, 1, 1)


def test_kt_noise_of_the_sampling_capacitor():
    # 2 kT/C at 27 C on 250 fF: 182 uV rms
    assert loop.kt_noise(250e-15, 27) == pytest.approx(182.0e-6, rel=2e-3)


def test_noise_is_seeded_and_moves_the_search():
    # +0.29 mV sits 3 uV under the decision point, about the rms of the kT/C
    # noise's mean over one step: seed 5 clears the first bit, seed 7 keeps it
    # as the quiet loop does
    quiet = loop.search(ideal(+0.29))
    five, seven = (loop.search(ideal(+0.29, noise=182e-6, seed=seed)) for seed in (5, 7))
    assert (quiet.code, quiet.trials[0]) == (0, (0, 4098))
    assert (five.code, five.trials[0]) == (-1, (0, 4099))
    assert (seven.code, seven.trials[0]) == (0, (0, 4098))
    assert five.trials != seven.trials
    assert loop.search(ideal(+0.29, noise=182e-6, seed=5)) == five


@pytest.mark.parametrize("change, words", [
    (dict(k=None), "missing parameter k"),
    (dict(v_os=math.nan), "v_os"),
    (dict(trim=(0.0,) * 31), "31 entries"),
    (dict(p=1.0001), "p > 1"),
    (dict(charge_cal=(0.0,)), "each value of swap"),
    (dict(trim=(0.0,) * 31 + ("x",)), "trim[15]"),
])
def test_bad_parameters_fail_clearly(change, words):
    with pytest.raises(loop.ModelError, match=words.replace("[", r"\[").replace("]", r"\]")):
        ideal(0, **change)


def test_codes_outside_the_range_fail():
    with pytest.raises(loop.ModelError):
        ideal(0).v_eff(16)
    with pytest.raises(loop.ModelError):
        loop.trim_bits(-17)


def test_parameters_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        ideal(0).k = 0.5
