"""Known answers for scripts/step_split.py on two-copy tables typed here."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import step_split  # noqa: E402
from test_measure import VDD, T, square, write  # noqa: E402


def copy_columns(prefix, clk, rst, vcm, vin, sum_offset, p2_late):
    """One copy's columns: p1 high 52 to 152 ns after the rising clk edge,
    p2 from 155 ns to 52 ns (+ p2_late) of the next, each d phase 1.5 ns
    later; sum sits sum_offset above vcm."""
    def columns(t):
        phase = t % T
        p1 = VDD if 52e-9 <= phase < 152e-9 else 0.0
        p1d = VDD if 53.5e-9 <= phase < 153.5e-9 else 0.0
        p2 = VDD if phase >= 155e-9 or phase < 52e-9 + p2_late else 0.0
        p2d = VDD if phase >= 156.5e-9 or phase < 53.5e-9 + p2_late else 0.0
        return [square(t, T, 0, T / 2), VDD if t > 3 * T + 2e-9 else 0.0, p1, p2, p1d, p2d,
                0.9 + sum_offset, 1.0, 0.8, 0.9, 0.6]
    names = [clk, rst, prefix + "p1)", prefix + "p2)", prefix + "p1d)", prefix + "p2d)", prefix + "sum)",
             prefix + "vo)", prefix + "vbn)", vcm, vin]
    return names, columns


def table(path, dut_offset, ref_offset, p2_late=0.0):
    dut_names, dut = copy_columns("v(xdut.", "v(clk)", "v(rst_n)", "v(vcm)", "v(vin)", dut_offset, p2_late)
    ref_names, ref = copy_columns("v(xref.", "v(clk_r)", "v(rst_r)", "v(vcm_r)", "v(vin_r)", ref_offset, 0.0)
    rows = [[n * 0.5e-9, *dut(n * 0.5e-9), *ref(n * 0.5e-9)] for n in range(int(22 * T / 0.5e-9))]
    return write(path, ["time", *dut_names, *ref_names], rows)


@pytest.mark.parametrize("dut_mv, ref_mv", [(1.0, -0.5), (-0.5, 1.0)])
def test_sum_is_the_stepped_copy_less_the_quiet_one(tmp_path, capsys, dut_mv, ref_mv):
    step_split.main([str(table(tmp_path / "s.txt", dut_mv * 1e-3, ref_mv * 1e-3)), "1.8", "5e6"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sum_mv"]) == pytest.approx(dut_mv - ref_mv, abs=1e-4)
    assert float(printed["vcm_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(printed["p2_fall_ns"]) == pytest.approx(52.0, abs=0.3)
    assert float(printed["p1_fall_ns"]) == pytest.approx(152.0, abs=0.3)


def test_a_later_p2_in_the_stepped_copy_reads_positive(tmp_path, capsys):
    step_split.main([str(table(tmp_path / "s.txt", 0.0, 0.0, p2_late=2e-9)), "1.8", "5e6"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["p2_ns"]) == pytest.approx(2.0, abs=0.05)
    assert float(printed["p1_ns"]) == pytest.approx(0.0, abs=0.05)


def test_a_table_without_the_quiet_copy_fails(tmp_path):
    path = table(tmp_path / "s.txt", 0.0, 0.0)
    lines = path.read_text().splitlines()
    keep = [k for k, name in enumerate(lines[0].split()) if "xref" not in name]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines) + "\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "step_split.py"), str(path), "1.8"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no column v(xref.p1)" in done.stderr
