import json
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "layout" / "check_placement.py"
# The klayout module is $PYTHON_EXE's, so the script and the check run as its subprocesses.
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


def run(*args, cwd=None):
    return subprocess.run([PYTHON, *map(str, args)], cwd=cwd, capture_output=True, text=True, timeout=300)


def draw(folder, patch=None):
    """Draws a copy of the core in folder (its own build/gds and doc/plots), with patch applied."""
    (folder / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "inuso_core.py", folder / "layout")
    if patch:
        done = subprocess.run(["patch", "-p1", "-i", str(CASES / patch)], cwd=folder, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = run(folder / "layout" / "inuso_core.py", cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    gds = folder / "build" / "gds" / "inuso_core.gds"
    assert gds.is_file()
    return gds


def test_clean_copy_passes(tmp_path):
    done = run(CHECK, draw(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.strip().endswith(": pass")


def test_pair_bottom_row_like_top_fails(tmp_path):
    done = run(CHECK, draw(tmp_path, "pair_bottom_aabbbbaa.patch"))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "input pair: rows drawn ['-AABBBBAA-', '-AABBBBAA-']" in done.stdout
    assert "input pair: fingers beside the end dummies A 4, B 0" in done.stdout
    assert "centroid" not in done.stdout        # the slip that centroids alone pass
    assert "mirror" not in done.stdout and "trim" not in done.stdout


def test_trim_bits_on_one_side_fail(tmp_path):
    done = run(CHECK, draw(tmp_path, "trim_bits_one_side.patch"))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "trim units: places 18 and 21 hold bit1 and bit2" in done.stdout
    assert "trim units: places 17 and 22 hold bit1 and bit2" in done.stdout
    assert "counts" not in done.stdout


def test_missing_gds_fails(tmp_path):
    done = run(CHECK, tmp_path / "inuso_core.gds")
    assert done.returncode == 2
    assert "cannot check" in done.stdout and "no such GDS" in done.stdout


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "inuso_core.gds"
    gds.write_text("not a GDS stream\n")
    done = run(CHECK, gds)
    assert done.returncode == 2
    assert "cannot check" in done.stdout


# Rows of six fingers at a pitch of 1 um: the group's own arithmetic, in both orders.
KNOWN = """
import json, sys
sys.path.insert(0, {layout!r})
import check_placement as c
def row(letters, y=0.0):
    nets = {{"A": "a", "B": "b", "-": "d"}}
    return [c.Finger("n", float(i), y, 1.0, 1.0, nets[s], {{"t", nets[s]}}) for i, s in enumerate(letters)]
def letter(f):
    return {{"a": "A", "b": "B"}}.get(f.gate, "-")
cases = {{
    "left": c.check_group("g", [row("-AABB-")], letter, ["AABB"]),
    "right": c.check_group("g", [row("-BBAA-")], letter, ["BBAA"]),
    "quad": c.check_group("g", [row("-ABBA-", 1.0), row("-BAAB-")], letter, ["ABBA", "BAAB"]),
    "ends": c.check_group("g", [row("-ABBA-", 1.0), row("-ABBA-")], letter, ["ABBA", "ABBA"]),
    "order": c.check_group("g", [row("-ABBA-")], letter, ["BAAB"]),
}}
print(json.dumps(cases))
"""


def test_group_known_answers():
    done = run("-c", KNOWN.format(layout=str(ROOT / "layout")))
    assert done.returncode == 0, done.stdout + done.stderr
    cases = json.loads(done.stdout)
    assert cases["left"] == ["g: centroid of A less B is (-2.000, +0.000) um"]
    assert cases["right"] == ["g: centroid of A less B is (+2.000, +0.000) um"]
    assert cases["quad"] == []
    assert cases["ends"] == ["g: fingers beside the end dummies A 4, B 0"]
    assert cases["order"][0].startswith("g: rows drawn ['-ABBA-'], intended ['-BAAB-']")


@pytest.mark.parametrize("name", ["pair_bottom_aabbbbaa.patch", "trim_bits_one_side.patch"])
def test_planted_cases_say_so(name):
    assert (CASES / name).read_text().startswith("Deliberate test bug")
