"""Known answers for scripts/source_table.py on printouts typed here."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import source_table  # noqa: E402


def line(corner, rsrc, vin, veff, iin=95.0):
    return f"mod_veff {corner} rsrc={rsrc} vin={vin}: iin_na={iin}, ripple_mv=0, ones=64, veff_mv={veff}\n"


def test_share_is_each_source_less_1k_in_both_orders():
    lines = [line("tt", "30k", 0.6, -0.9882), line("tt", "1k", 0.6, 0.1657), line("ss_cold", "1k", 0.6, -0.2),
             line("ss_cold", "30k", 0.6, 0.3)]
    rows = source_table.shares(source_table.read(lines))
    found = {(corner, rsrc): share for corner, _, rsrc, share, _ in rows}
    assert found[("tt", "1k")] == 0
    assert found[("tt", "30k")] == pytest.approx(-1.1539)
    assert found[("ss_cold", "30k")] == pytest.approx(+0.5)


def test_sources_sort_by_resistance():
    lines = [line("tt", rsrc, 0.15, 0.1) for rsrc in ("100k", "10k", "1k", "30k")]
    assert [row[2] for row in source_table.shares(source_table.read(lines))] == ["1k", "10k", "30k", "100k"]


@pytest.mark.parametrize("lines, message", [
    ([line("tt", "30k", 0.6, -1.0)], "no run through 1k"),
    (["mod_veff tt rsrc=1k vin=0.6: ngspice: no such vector\n"], "printed no veff_mv"),
    (["mod_veff tt rsrc=1k: veff_mv=0.1, iin_na=9\n"], "rsrc and vin"),
    ([line("tt", "1k", 0.6, 0.1), line("tt", "1k", 0.6, 0.2)], "two runs"),
    (["Not a sign-off.\n"], "no mod_veff run"),
])
def test_missing_or_garbled_printouts_fail(lines, message):
    with pytest.raises(source_table.TableError, match=message):
        source_table.shares(source_table.read(lines))


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "source_table.py"), str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "|" not in done.stdout
