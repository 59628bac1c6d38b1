"""Known answers for scripts/cal_mc.py: the loop equation inverted over vo's
reads, the figures of one sample, and the refusal of garbled or missing
ngspice output and cells."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cal_mc  # noqa: E402

MV = 1e-3
V_REF = 1.2


def reads_of(v_eff, k=0.2496, leak=4e-5, start=0.9):
    """vo at reads 1..7 from the loop equation, for V_eff of steps 1..6 and
    q = 1 in the odd steps (the bench's sequence)."""
    reads, v = {1: start}, 0.0
    for n in range(1, 7):
        v = (1 - leak) * v + k * (v_eff[n] - V_REF * (n % 2))
        reads[n + 1] = start + v
    return reads


SEQUENCE = {1: 0.6 + 0.4 * MV, 2: 0.6 + 0.4 * MV,        # normal mode, code 0
            3: 0.6 + 0.9 * MV, 4: 0.6 + 0.5 * MV,        # calibration, swap 0 and 1
            5: 0.9, 6: 0.6 + 8.1 * MV}                    # unused, then code +15


def test_extract_inverts_the_loop_equation():
    found = cal_mc.extract(reads_of(SEQUENCE), V_REF, 4e-5)
    assert found["k"] == pytest.approx(0.2496, rel=1e-9)
    assert found["offset"] == pytest.approx(0.4 * MV, abs=1e-9)
    assert found["cal0"] == pytest.approx(0.9 * MV, abs=1e-9)
    assert found["cal1"] == pytest.approx(0.5 * MV, abs=1e-9)
    assert found["cal"] == pytest.approx(0.7 * MV, abs=1e-9)
    assert found["halves"] == pytest.approx(0.2 * MV, abs=1e-9)
    assert found["step_p15"] == pytest.approx(7.7 * MV, abs=1e-9)


def test_extract_swapped_halves_change_sign():
    swapped = dict(SEQUENCE) | {3: SEQUENCE[4], 4: SEQUENCE[3]}
    assert cal_mc.extract(reads_of(swapped), V_REF, 4e-5)["halves"] == pytest.approx(-0.2 * MV, abs=1e-9)


def test_extract_needs_the_leak():
    # without the leak term the normal-mode figure reads high by leak x 0.15 V
    # / 2k: the leak pulls v back from -0.15 V after the first step
    found = cal_mc.extract(reads_of(SEQUENCE), V_REF, 0.0)
    assert found["offset"] - 0.4 * MV == pytest.approx(4e-5 * 0.1497 / (2 * 0.2496), rel=0.05)


def test_extract_refuses_missing_reads_and_a_dead_loop():
    reads = reads_of(SEQUENCE)
    del reads[7]
    with pytest.raises(cal_mc.BenchError, match="reads 1 .. 7"):
        cal_mc.extract(reads, V_REF, 0.0)
    with pytest.raises(cal_mc.BenchError, match="does not integrate"):
        cal_mc.extract({n: 0.9 for n in range(1, 8)}, V_REF, 0.0)


def test_worst_picks_the_larger_magnitude_in_either_order():
    assert cal_mc.worst(0.1, -0.3) == -0.3
    assert cal_mc.worst(-0.3, 0.1) == -0.3
    assert cal_mc.worst(0.2, -0.1) == 0.2


def test_gain_from_the_loop_back():
    assert cal_mc.gain(-1e-4) == pytest.approx(9999)
    with pytest.raises(cal_mc.BenchError):
        cal_mc.gain(1e-4)
    with pytest.raises(cal_mc.BenchError):
        cal_mc.gain(-1.0)


# --- NGSPICE OUTPUT -----------------------------------------------------------

LOG = """Circuit: cal_mc table
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: True gmin stepping completed
table_u0 = -0.00952
loop_back = -1.024390236e-04
read1               =  8.996688e-01
"""


def test_figures_reads_named_values():
    assert cal_mc.figures(LOG, ["loop_back", "read1"]) == {"loop_back": -1.024390236e-04, "read1": 0.8996688}
    assert cal_mc.failures(LOG) == []


@pytest.mark.parametrize("text, words", [
    (LOG, "no read2"),
    (LOG + "read2 = 0.9x\n", "not a number"),
    (LOG + "read2 = nan\n", "printed twice"),
    (LOG + "read1 = 0.9\n", "printed twice"),
])
def test_figures_refuse_missing_or_garbled_values(text, words):
    with pytest.raises(cal_mc.BenchError, match=words):
        cal_mc.figures(text, ["read1", "read2"])


@pytest.mark.parametrize("line", ["Error: measure  read2  find(AT) : out of interval", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted", "Warning: singular matrix:  check node sum"])
def test_failures_are_found(line):
    assert cal_mc.failures(LOG + line + "\n") == [line.strip()]


def test_table_of_orders_the_codes():
    text = "".join(f"table_u{u} = {(u - 16) * 0.5e-3 + 1e-4:.6g}\n" for u in range(32))
    text += "loop_back = -2e-4\n@c.xbias.xcf1.c1[capacitance] = 1.29e-13\n@c.xbias.xcf2.c1[capacitance] = 1.30e-13\n"
    table, loop_back, bias = cal_mc.table_of(text)
    assert table[0] == pytest.approx(-8.0e-3 + 1e-4) and table[16] == pytest.approx(1e-4) and table[31] == pytest.approx(7.6e-3)
    assert (loop_back, bias) == (-2e-4, [1.29e-13, 1.30e-13])
    with pytest.raises(cal_mc.BenchError, match="table_u7"):
        cal_mc.table_of(text.replace("table_u7 ", "table_x7 "))


def test_same_draw_refuses_other_samples():
    cal_mc.same_draw([1.29e-13, 1.30e-13], [1.29e-13, 1.30e-13])
    with pytest.raises(cal_mc.BenchError, match="different samples"):
        cal_mc.same_draw([1.29e-13, 1.30e-13], [1.30e-13, 1.29e-13])


# --- CELLS --------------------------------------------------------------------

LEAVES = "".join(f".subckt {name} a b\n.ends {name}\n" for name in ("inuso_bias", "inuso_clkgen", "inuso_sw", "inuso_comp"))


def test_cells_given_takes_the_five_blocks():
    cal_mc.cells_given(LEAVES + ".subckt inuso_core a\n.ends\n")


def test_cells_given_refuses_missing_cells():
    with pytest.raises(cal_mc.BenchError, match="inuso_core"):
        cal_mc.cells_given(LEAVES + ".subckt inuso_amp a\n.ends\n.subckt inuso_trim a\n.ends\n")
    with pytest.raises(cal_mc.BenchError, match="inuso_clkgen"):
        cal_mc.cells_given(LEAVES.replace("inuso_clkgen", "inuso_clk") + ".subckt inuso_core a\n.ends\n")


def test_core_first_moves_the_core_behind_the_bias():
    loop = "* loop\nXBIAS ibias vbn vdd 0 inuso_bias\nXCLK clk inuso_clkgen\nXCORE vcm sum vo inuso_core\nCW vo 0 5f\n"
    assert cal_mc.core_first(loop).splitlines()[1:4] == ["XBIAS ibias vbn vdd 0 inuso_bias", "XCORE vcm sum vo inuso_core",
                                                         "XCLK clk inuso_clkgen"]
    with pytest.raises(cal_mc.BenchError, match="XCORE"):
        cal_mc.core_first(loop.replace("XCORE", "XAMP"))


def test_the_loop_bench_holds_both_lines():
    assert "XCORE" in cal_mc.core_first(cal_mc.LOOP.read_text())


# --- ONE SAMPLE ---------------------------------------------------------------

def sample_figures(normal_mv, cal_mv, p15_mv=7.5):
    table = [(c * 0.5 + 0.2) * MV for c in range(-16, 16)]
    steps = {"k": 0.25, "offset": normal_mv * MV, "cal0": cal_mv * MV, "cal1": cal_mv * MV, "cal": cal_mv * MV,
             "halves": 0.0, "step_p15": p15_mv * MV}
    return cal_mc.sample(table, -1e-4, steps, 125e-15, 125e-15, 1e-12, V_REF, 27, 1)


def test_sample_residual_is_the_normal_error_at_the_found_code():
    # calibration mode reads +3.3 mV, above c = -6's decision at +3.29 mV, so
    # c = -7 (-3.5 mV); normal mode reads 0.5 mV less, so -0.7 mV is left
    figures = sample_figures(2.8, 3.3)
    assert figures["code"] == -7
    assert figures["residual_signed_mv"] == pytest.approx(-0.7, abs=1e-9)
    assert figures["residual_mv"] == pytest.approx(0.7, abs=1e-9)
    assert figures["mode_mv"] == pytest.approx(0.5)
    assert figures["offset_mv"] == pytest.approx(2.8)


def test_sample_trim_figures():
    figures = sample_figures(2.8, 3.3, 7.8)
    assert figures["trim_slope_mv"] == pytest.approx(7.8 / 15)
    # the table reaches +7.5 mV at +15: the loop's step is 0.3 mV above it
    assert figures["table_vs_step_mv"] == pytest.approx(0.3)
    assert figures["gain_db"] == pytest.approx(80.0, abs=1e-3)


def test_main_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VREF", "TEMP", "SEED"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert cal_mc.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_the_table_takes_the_transients_scale():
    # the loop's steps are 10 % larger than the table's, 0.55 mV a code:
    # c = -6 takes the +3.3 mV of calibration mode to 0, and normal mode,
    # 0.5 mV lower, keeps -0.5 mV
    table = [(c * 0.5 + 0.2) * MV for c in range(-16, 16)]
    steps = {"k": 0.25, "offset": 2.8 * MV, "cal0": 3.3 * MV, "cal1": 3.3 * MV, "cal": 3.3 * MV,
             "halves": 0.0, "step_p15": 1.1 * 7.5 * MV}
    figures = cal_mc.sample(table, -1e-4, steps, 125e-15, 125e-15, 1e-12, V_REF, 27, 1)
    assert figures["trim_scale"] == pytest.approx(1.1)
    assert figures["code"] == -6
    assert figures["residual_signed_mv"] == pytest.approx(2.8 - 3.3, abs=1e-9)


def test_a_reversed_dac_keeps_the_table_and_reads_a_negative_scale():
    table = [(c * 0.5 + 0.2) * MV for c in range(-16, 16)]
    steps = {"k": 0.25, "offset": 0.0, "cal0": 0.0, "cal1": 0.0, "cal": 0.0,
             "halves": 0.0, "step_p15": -7.5 * MV}
    figures = cal_mc.sample(table, -1e-4, steps, 125e-15, 125e-15, 1e-12, V_REF, 27, 1)
    assert figures["trim_scale"] == pytest.approx(-1.0)
    assert figures["trim_slope_mv"] < 0


def test_a_dead_table_fails():
    steps = {"k": 0.25, "offset": 0.0, "cal0": 0.0, "cal1": 0.0, "cal": 0.0,
             "halves": 0.0, "step_p15": 7.5 * MV}
    with pytest.raises(cal_mc.BenchError, match="does not move"):
        cal_mc.sample([0.1 * MV] * 32, -1e-4, steps, 125e-15, 125e-15, 1e-12, V_REF, 27, 1)


def test_decks_run_side_by_side_and_a_failed_one_is_refused(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("divider\nV1 a 0 1.2\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\nquit\n.endc\n.end\n")
    other = tmp_path / "other" / "good2.sp"
    other.parent.mkdir()
    other.write_text(good.read_text().replace("3k", "1k"))
    (first, second), seconds = cal_mc.run_together([good, other])
    assert "v(b) = 9.0" in first.replace("0000e-01", "") and "v(b) = 6.0" in second.replace("0000e-01", "")
    assert seconds >= 0
    bad = tmp_path / "bad.sp"
    bad.write_text("broken\nV1 a 0 1.2\nR1 a b 1k\nXU a b nosuchsub\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(cal_mc.BenchError, match="bad.sp"):
        cal_mc.run_together([good, bad])


# --- SETTLED PAIRS ------------------------------------------------------------

def trace_of(settling_mv, measured, k=0.2496, leak=4e-5, start=0.9):
    """vo in clocks 1 .. S + 7: a settling step with q = 0 at V_REF/2, the
    settling pairs at V_REF/2 plus the offsets given (mV, one a pair, q = 1
    in even clocks), then the measured sequence."""
    v_eff = [0.6] + [0.6 + mv * MV for mv in settling_mv for _ in range(2)] + [measured[n] for n in range(1, 7)]
    trace, v = [start], 0.0
    for n, value in enumerate(v_eff, 1):
        v = (1 - leak) * v + k * (value - V_REF * (1 - n % 2))
        trace.append(start + v)
    return trace


def test_pair_offsets_follow_the_settling():
    trace = trace_of([0.30, -0.05, 0.12], SEQUENCE)
    offsets = cal_mc.pair_offsets(trace[:10], V_REF, 4e-5)
    assert sorted(offsets) == [2, 4, 6, 8]
    assert [offsets[n] / MV for n in (2, 4, 6, 8)] == pytest.approx([0.30, -0.05, 0.12, 0.4], abs=1e-6)


def test_pair_offsets_refuse_a_dead_loop_and_a_short_trace():
    with pytest.raises(cal_mc.BenchError, match="does not integrate"):
        cal_mc.pair_offsets([0.9, 0.9, 0.9, 0.9], V_REF, 0.0)
    with pytest.raises(cal_mc.BenchError, match="no step pair"):
        cal_mc.pair_offsets([0.9, 1.05, 0.9], V_REF, 0.0)


def test_extract_after_settling_takes_the_rest_level():
    trace = trace_of([0.2] * 4, SEQUENCE)
    reads = {n: trace[9 + n - 1] for n in range(1, 8)}
    found = cal_mc.extract(reads, V_REF, 4e-5, trace[0])
    assert found["offset"] == pytest.approx(0.4 * MV, abs=1e-9)
    assert found["halves"] == pytest.approx(0.2 * MV, abs=1e-9)
    assert found["step_p15"] == pytest.approx(7.7 * MV, abs=1e-9)
    # taken as if the settling step were not there, the reads are two steps
    # of the wrong sign
    with pytest.raises(cal_mc.BenchError, match="does not integrate"):
        cal_mc.extract({n: trace[8 + n - 1] for n in range(1, 8)}, V_REF, 4e-5, trace[0])


def steps_text(settle):
    text = "".join(f"vo_clock{n} = {0.9 + 0.15 * (n % 2 == 0):.6g}\n" for n in range(1, settle + 8))
    return text + ("c_sa = 1.25e-13\nc_sb = 1.26e-13\nc_i = 1.0e-12\n"
                   "@c.xbias.xcf1.c1[capacitance] = 1.29e-13\n@c.xbias.xcf2.c1[capacitance] = 1.30e-13\n")


def test_steps_of_takes_the_reads_after_the_settling_clocks():
    text = steps_text(3).replace("vo_clock4 = 1.05", "vo_clock4 = 1.06")
    reads, trace, c_sa, c_sb, c_i, bias = cal_mc.steps_of(text, 3)
    assert len(trace) == 10 and trace[3] == 1.06
    assert reads[1] == 1.06 and reads[7] == trace[9]
    assert (c_sa, c_sb, c_i) == (1.25e-13, 1.26e-13, 1.0e-12)


@pytest.mark.parametrize("text, settle, words", [
    (steps_text(3), 5, "no vo_clock11"),
    (steps_text(3).replace("vo_clock3 = ", "vo_clock3 = x"), 3, "not a number"),
    (steps_text(3).replace("c_i = ", "c_x = "), 3, "no c_i"),
    (steps_text(3), 2, "must be odd"),
    (steps_text(3), -1, "must be odd"),
])
def test_steps_of_refuses_missing_or_garbled_output(text, settle, words):
    with pytest.raises(cal_mc.BenchError, match=words):
        cal_mc.steps_of(text, settle)


def test_compared_charge_terms_stand_on_the_table():
    steps = {"offset": 0.4 * MV, "cal": 0.7 * MV, "halves": 0.2 * MV, "step_p15": 7.7 * MV, "k": 0.25}
    table = [(c * 0.5 + 0.3) * MV for c in range(-16, 16)]
    found = cal_mc.compared(steps, table)
    assert found["charge_normal"] == pytest.approx(0.1 * MV)
    assert found["charge_cal"] == pytest.approx(0.4 * MV)
    assert set(found) == set(cal_mc.COMPARED)


def test_the_reference_settles_longest():
    chosen, accurate = cal_mc.SETTINGS["chosen"], cal_mc.SETTINGS["accurate"]
    assert accurate[4] > chosen[4] >= 1
    assert accurate[:4] == ("0.1n", "method=trap klu", "reltol=1e-4 chgtol=1e-16", "reltol=1e-4 chgtol=1e-16")
