"""Known answers for scripts/cal_logic.py (the sequence checks of one search
and the summary of all cases) and scripts/cal_reset.py (the testbench's
printout), on sequences and printouts made here and one garbled file in
tests/cases/."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cal_logic  # noqa: E402
import cal_reset  # noqa: E402

# the reference SAR at +3.3 mV on the ideal loop: (code, 2 ones + q_next)
CODE = -7
TRIALS = ((0, 4119), (-8, 4092), (-4, 4105), (-6, 4099), (-7, 4095))
CLOCKS = 20500


def trace(code=CODE, trials=TRIALS, lead=2, held=8):
    """The outputs and q of a correct search, one tuple a clock from the first
    rising edge after release: lead idle clocks, the steps, then the held
    code. Both discarded decisions are ones, so that counting them shows."""
    samples = [(0, 0, 0, 0, 0, 0)] * lead
    for trial, half_count in trials:
        ones, q_next = divmod(half_count, 2)
        for i in range(cal_logic.STEP):
            counted = i - 3
            q = 1 if i in (1, 2) or 0 <= counted < ones else 0
            if i == cal_logic.STEP - 1:
                q = q_next
            samples.append((1, int(i >= 2051), trial, int(i != 0), 0, q))
    samples.append((0, 0, code, 0, 1, 0))
    samples += [(0, 0, code, 1, 1, 0)] * (held - 1)
    return samples


def changed(samples, index, field, value):
    sample = list(samples[index])
    sample[field] = value
    return samples[:index] + [tuple(sample)] + samples[index + 1:]


def names(misses):
    return [miss.split(":")[0] for miss in misses]


# --- ONE CASE -----------------------------------------------------------------

def test_a_correct_search_has_no_miss_and_counts_its_clocks():
    # two clocks of the synchroniser, the start, 5 x 4100, done seen after the next edge
    assert cal_logic.check_case(trace(), CODE, TRIALS, CLOCKS) == (2 + 20500 + 1, [])


def test_clocks_follow_the_lead():
    assert cal_logic.check_case(trace(lead=5), CODE, TRIALS, CLOCKS)[0] == 5 + 20500 + 1


def test_a_wrong_code_or_trial_is_a_miss():
    # the half count dropped at +3.3 mV: c = -6 kept on its 2049 ones, then
    # c = -5 tried and cleared
    trials = TRIALS[:4] + ((-5, 4102),)
    clocks, misses = cal_logic.check_case(trace(code=-6, trials=trials), CODE, TRIALS, CLOCKS)
    assert names(misses) == ["trials", "code"]
    assert "(-5, 4102)" in misses[0]


def test_a_counted_discarded_decision_shows_in_the_trials():
    shifted = [(trial, half_count + 2) for trial, half_count in TRIALS]
    assert names(cal_logic.check_case(trace(), CODE, shifted, CLOCKS)[1]) == ["trials"]


def test_q_next_enters_the_half_count_once():
    # q_next of the fourth step read as 0: (-6, 4098) in place of (-6, 4099)
    samples = changed(trace(), 2 + 4 * cal_logic.STEP - 1, cal_logic.Q, 0)
    misses = cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)[1]
    assert names(misses) == ["trials"]
    assert "(-6, 4098)" in misses[0]


def test_swap_low_for_q_next():
    samples = changed(trace(), 2 + cal_logic.STEP - 1, cal_logic.SWAP, 0)
    misses = cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)[1]
    assert names(misses) == ["swap"]
    assert "steps [1]" in misses[0]


def test_swap_one_clock_late_in_one_step():
    start = 2 + cal_logic.STEP + 2051          # step 2's first swap = 1 clock
    samples = changed(trace(), start, cal_logic.SWAP, 0)
    misses = cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)[1]
    assert names(misses) == ["swap"]
    assert "steps [2]" in misses[0]


def test_swap_one_clock_early():
    samples = changed(trace(), 2 + 2050, cal_logic.SWAP, 1)
    assert names(cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)[1]) == ["swap"]


def test_a_second_reset_clock_is_a_miss():
    samples = changed(trace(), 2 + 3 * cal_logic.STEP + 1, cal_logic.MOD_RST_N, 0)
    assert "mod_rst_n" in names(cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)[1])


def test_a_short_search_misses_clocks_and_steps():
    samples = trace()
    del samples[2 + 100]
    misses = names(cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)[1])
    assert "clocks" in misses and "steps" in misses


def test_cal_low_inside_the_search():
    samples = changed(trace(), 2 + 7000, cal_logic.CAL, 0)
    assert names(cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)[1]) == ["cal"]


def test_the_code_must_be_held_with_one_reset_clock():
    done_at = 2 + 5 * cal_logic.STEP
    for field, value in ((cal_logic.CODE, 3), (cal_logic.MOD_RST_N, 0), (cal_logic.DONE, 0), (cal_logic.SWAP, 1)):
        samples = changed(trace(), done_at + 4, field, value)
        assert names(cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)[1]) == ["held"]
    assert names(cal_logic.check_case(trace(held=3), CODE, TRIALS, CLOCKS)[1]) == ["held"]


def test_an_unknown_output_is_a_miss():
    samples = trace()
    samples[2 + 500] = None
    misses = cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)[1]
    assert names(misses)[0] == "known"
    assert "the first 503 clocks after release" in misses[0]


def test_done_that_never_rises_counts_the_clocks_waited():
    samples = [sample[:4] + (0,) + sample[5:] for sample in trace()]
    clocks, misses = cal_logic.check_case(samples, CODE, TRIALS, CLOCKS)
    assert clocks == len(samples)
    assert names(misses) == ["done"]


# --- ALL CASES ----------------------------------------------------------------

def case(name, clocks=20503, misses=()):
    return dict(name=name, clocks=clocks, code=0, reference_code=0, misses=list(misses))


def test_summary_takes_the_worst_clocks_in_either_order():
    for cases in ([case("a", 20503), case("b", 20510, ["code: 1"])], [case("b", 20510, ["code: 1"]), case("a", 20503)]):
        worst, failures, lines = cal_logic.summarise(dict(planned=["a", "b"], cases=cases))
        assert (worst, failures) == (20510, 1)
        assert "miss b: code: 1" in lines


def test_summary_adds_the_misses_of_every_case():
    cases = [case("a", misses=["code: 1", "trials: x"]), case("b", misses=["swap: y"])]
    assert cal_logic.summarise(dict(planned=["a", "b"], cases=cases))[1] == 3


@pytest.mark.parametrize("results, words", [
    (dict(planned=["a", "b"], cases=[case("a")]), "no result for the cases b"),
    (dict(planned=[], cases=[]), "no planned case"),
    (dict(planned=["a"], cases=[case("a"), case("a")]), "twice"),
    (dict(planned=["a"], cases=[case("a", clocks="20503")]), "no clock count"),
    (dict(planned=["a"], cases=[case("a", clocks=0)]), "no clock count"),
    (dict(planned=["a"], cases=[dict(case("a"), misses="none")]), "no list of misses"),
    (dict(planned=["a"], cases=[case("a"), case("z")]), "unplanned"),
    (dict(planned=["a"]), "no list of cases"),
    ([], "no planned case"),
])
def test_summary_refuses_missing_and_garbled_results(results, words):
    with pytest.raises(cal_logic.BenchError, match=words):
        cal_logic.summarise(results)


def test_results_file_missing_or_garbled(tmp_path):
    with pytest.raises(cal_logic.BenchError, match="no results"):
        cal_logic.read_results(tmp_path / "none.json")
    with pytest.raises(cal_logic.BenchError, match="garbled"):
        cal_logic.read_results(ROOT / "tests" / "cases" / "garbled_cal_logic.json")
    good = tmp_path / "good.json"
    good.write_text(json.dumps(dict(planned=["a"], cases=[case("a")])))
    assert cal_logic.summarise(cal_logic.read_results(good))[:2] == (20503, 0)


# --- THE RESET TEST'S PRINTOUT ----------------------------------------------------

PRINTOUT = """unknown at 755000 ns (power-up: just after rst_n fell): cal 0 swap x trim 00000 mod_rst_n 0 done 0
checked 29610 samples of 9 output bits
unknown_bits = 17
cal_reset_tb.sv:76: $finish called at 5922520000 (1ps)
"""


def test_reset_printout_known_answer():
    assert cal_reset.parse(PRINTOUT) == (17, 29610)


@pytest.mark.parametrize("printout", [
    "",
    PRINTOUT.replace("unknown_bits = 17\n", ""),
    PRINTOUT.replace("checked 29610 samples of 9 output bits\n", ""),
    PRINTOUT + "unknown_bits = 0\n",
    PRINTOUT.replace("unknown_bits = 17", "unknown_bits = x"),
    PRINTOUT.replace("unknown_bits = 17", "unknown_bits = -1"),
    PRINTOUT.replace("checked 29610", "checked 0"),
])
def test_reset_printout_cut_short_or_garbled_fails(printout):
    with pytest.raises(cal_reset.BenchError):
        cal_reset.parse(printout)
