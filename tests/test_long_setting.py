"""Known answers for scripts/long_setting.py on run folders made here from the
ideal loop and from exponential integrator steps."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import long_setting  # noqa: E402
import test_measure  # noqa: E402


def run_folder(folder, name, table_of):
    run = folder / name
    run.mkdir(parents=True)
    table_of(run)
    (run / "run.sp").write_text(".param vdd=1.62\n* deck\n.param vdd=1.8\n")
    (run / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (run / "run.log").write_text("done\n")
    return run


def modulator_runs(tmp_path, offsets_mv, corner="tt"):
    for setting, v_os_mv in enumerate(offsets_mv):
        run_folder(tmp_path, f"{corner}_accurate_{setting}.0",
                   lambda run: test_measure.loop_table(run / "mod_q.txt", 0.45, v_os=v_os_mv * 1e-3))
    return tmp_path


def test_a_setting_within_the_bound_agrees(tmp_path, capsys):
    assert long_setting.main(["modulator", str(modulator_runs(tmp_path, [0.27, 0.21]))]) == 0
    out = capsys.readouterr().out
    assert "tt: ones 48 (accurate 48), veff_mv 0.27 (accurate 0.21), veff_diff_mv +0.0600" in out
    assert out.strip().endswith("setting agrees (ones equal, veff within 0.1 mV)")


@pytest.mark.parametrize("offsets_mv", [[0.05, 0.20], [0.20, 0.05]])
def test_a_difference_beyond_the_bound_disagrees_in_either_order(tmp_path, capsys, offsets_mv):
    assert long_setting.main(["modulator", str(modulator_runs(tmp_path, offsets_mv))]) == 1
    assert "DISAGREES" in capsys.readouterr().out


def test_a_corner_with_another_parameter_pairs_its_own_runs(tmp_path, capsys):
    # signoff names such a run sf_cold_accurate_0.0_vin_1.05
    for setting, v_os_mv in enumerate([0.27, 0.21]):
        run_folder(tmp_path, f"sf_cold_accurate_{setting}.0_vin_1.05",
                   lambda run: test_measure.loop_table(run / "mod_q.txt", 0.45, v_os=v_os_mv * 1e-3))
    run_folder(tmp_path, "sf_cold_accurate_0.0_vin_0.45",
               lambda run: test_measure.loop_table(run / "mod_q.txt", 0.45, v_os=0.0))
    assert long_setting.main(["modulator", str(tmp_path)]) == 1
    assert "sf_cold_vin_0.45 has no run at one of the two settings" in capsys.readouterr().err
    shutil.rmtree(tmp_path / "sf_cold_accurate_0.0_vin_0.45")
    assert long_setting.main(["modulator", str(tmp_path)]) == 0
    assert "sf_cold_vin_1.05: ones 48 (accurate 48)" in capsys.readouterr().out


def test_another_count_disagrees(tmp_path, capsys):
    # 9.4 mV is one count of 128 at V_REF = 1.2 V: 48 ones against 49
    folder = modulator_runs(tmp_path, [0.0, 9.6])
    assert long_setting.main(["modulator", str(folder)]) == 1
    assert "ones 48 (accurate 49)" in capsys.readouterr().out


def test_settling_times_compare_within_a_nanosecond(tmp_path, capsys):
    for setting, tau in enumerate([6e-9, 6.1e-9]):
        run_folder(tmp_path, f"ss_cold_accurate_{setting}",
                   lambda run: test_measure.integrator_table(run / "int_vo.txt", [0.3, -0.3, 0.0], [tau, tau, 1e-9]))
    assert long_setting.main(["settle", str(tmp_path)]) == 0
    shutil.rmtree(tmp_path / "ss_cold_accurate_1")
    run_folder(tmp_path, "ss_cold_accurate_1",
               lambda run: test_measure.integrator_table(run / "int_vo.txt", [0.3, -0.3, 0.0], [6.2e-9, 6.2e-9, 1e-9]))
    # 6.908 tau: 1.38 ns apart
    assert long_setting.main(["settle", str(tmp_path)]) == 1
    assert "settle_diff_ns -1.38" in capsys.readouterr().out


def test_missing_runs_tables_and_supplies_fail(tmp_path, capsys):
    assert long_setting.main(["modulator", str(tmp_path / "absent")]) == 1
    folder = modulator_runs(tmp_path, [0.1, 0.1])
    shutil.rmtree(folder / "tt_accurate_1.0")
    assert long_setting.main(["modulator", str(folder)]) == 1
    assert "has no run at one of the two settings" in capsys.readouterr().err
    modulator_runs(tmp_path / "b", [0.1, 0.1])
    (tmp_path / "b" / "tt_accurate_1.0" / "mod_q.txt").unlink()
    assert long_setting.main(["modulator", str(tmp_path / "b")]) == 1
    assert "cannot read" in capsys.readouterr().err
    modulator_runs(tmp_path / "c", [0.1, 0.1])
    (tmp_path / "c" / "tt_accurate_0.0" / "run.sp").write_text("* no supply\n")
    assert long_setting.main(["modulator", str(tmp_path / "c")]) == 1
    assert "gives no supply" in capsys.readouterr().err


def test_the_supply_is_the_last_param(tmp_path):
    # signoff appends the corner's .param after the deck's own default
    run = run_folder(tmp_path, "ss_cold_accurate_0", lambda run: None)
    (run / "run.sp").write_text(".param vdd=1.8\n* deck\n.param vdd=1.62\n")
    assert long_setting.vdd_of(run) == 1.62


def test_elapsed_runs_from_the_log_s_birth_not_from_the_queue(tmp_path):
    # signoff writes run.log.cmd for every run at once; a queued run starts later
    run = run_folder(tmp_path, "tt_accurate_0.0", lambda run: None)
    born = int(subprocess.run(["stat", "-c", "%W", str(run / "run.log")], capture_output=True, text=True).stdout)
    if born <= 0:
        # a file system without birth times: the figure is shown as unknown
        assert long_setting.elapsed(run) is None
        return
    os.utime(run / "run.log.cmd", (born - 1000, born - 1000))
    os.utime(run / "run.log", (born + 30, born + 30))
    assert long_setting.elapsed(run) == pytest.approx(30, abs=1)
    assert long_setting.shown_seconds(long_setting.elapsed(run)) == "30 s"


def test_elapsed_of_a_run_without_its_log_is_unknown(tmp_path):
    run = run_folder(tmp_path, "tt_accurate_0.0", lambda run: None)
    (run / "run.log").unlink()
    assert long_setting.elapsed(run) is None
    assert long_setting.shown_seconds(None) == "unknown"


@pytest.mark.parametrize("shares_mv, agrees", [([-0.024, -0.021], True), ([-0.021, -0.061], False),
                                               ([-0.061, -0.021], False)])
def test_the_source_share_compares_within_30_uv(tmp_path, capsys, shares_mv, agrees):
    # the copy under test carries the share on top of the reference's 0.14 mV
    for setting, share in enumerate(shares_mv):
        run_folder(tmp_path, f"tt_accurate_{setting}.0_rsrc_10k_vin_1.05",
                   lambda run: test_measure.pair_table(run / "pin_source.txt", 0.14, 0.14 + share))
    assert long_setting.main(["source", str(tmp_path)]) == (0 if agrees else 1)
    out = capsys.readouterr().out
    assert f"tt_rsrc_10k_vin_1.05: source_mv {shares_mv[0]:.4g} (accurate {shares_mv[1]:.4g})" in out
    assert out.strip().endswith("(source share within 0.03 mV)")
