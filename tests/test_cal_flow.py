import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import cal_flow  # noqa: E402
from cal_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


SLOW = case("cal_flow_slow.rpt")
FAST = case("cal_flow_fast.rpt")
ROUTE = case("cal_flow_route.log")
FINAL = case("cal_flow_final.rpt")


# KNOWN ANSWERS

def test_known_reports():
    result = cal_flow.figures({"slow": SLOW, "fast": FAST}, ROUTE, FINAL)
    assert result["setup_slack_ns"] == 12.081
    assert result["hold_slack_ns"] == 0.157
    assert result["setup_slack_fast_ns"] == 17.795
    assert result["hold_slack_slow_ns"] == 0.644
    assert result["violations"] == 0


def test_one_corner():
    slacks = cal_flow.read_corner(SLOW, "slow")
    assert slacks == {"setup": 12.081, "hold": 0.644}


def test_router_takes_last_count():
    assert cal_flow.read_router_log(ROUTE) == 0
    assert cal_flow.read_router_log(ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")) == 3


def test_violations_add_antennas():
    route = ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")
    result = cal_flow.figures({"slow": SLOW, "fast": FAST}, route, "drc_markers 2\nantenna_nets 1\n")
    assert result["route_drc"] == 3
    assert result["violations"] == 4


def test_negative_slack_keeps_its_sign():
    slow = SLOW.replace("12.081   slack (MET)", "-0.250   slack (VIOLATED)")
    result = cal_flow.figures({"slow": slow, "fast": FAST}, ROUTE, FINAL)
    assert result["setup_slack_ns"] == -0.25


# WORST OF BOTH CORNERS

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_either_order(order):
    texts = {"slow": SLOW.replace("0.644   slack", "0.050   slack"),
             "fast": FAST.replace("17.795   slack", "5.000   slack")}
    result = cal_flow.figures({c: texts[c] for c in order}, ROUTE, FINAL)
    assert result["setup_slack_ns"] == 5.0
    assert result["hold_slack_ns"] == 0.05
    result = cal_flow.figures({c: {"slow": SLOW, "fast": FAST}[c] for c in order}, ROUTE, FINAL)
    assert result["setup_slack_ns"] == 12.081
    assert result["hold_slack_ns"] == 0.157


# MISSING OR GARBLED

def test_missing_files(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        cal_flow.read_work(tmp_path)


def test_exit_status_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(sys, "argv", ["cal_flow.py", "--read-only"])
    assert cal_flow.main() == 1
    assert "slack" not in capsys.readouterr().out


def test_wrong_liberty():
    with pytest.raises(FlowError, match="not a slow view"):
        cal_flow.read_corner(SLOW.replace("__ss_n40C_1v60", "__ff_n40C_1v95"), "slow")


def test_missing_corner():
    with pytest.raises(FlowError, match="corners"):
        cal_flow.figures({"slow": SLOW}, ROUTE, FINAL)


def test_cut_report():
    with pytest.raises(FlowError, match="no section"):
        cal_flow.read_corner(case("cal_flow_garbled.rpt"), "slow")


def test_swapped_corner():
    with pytest.raises(FlowError, match="corner"):
        cal_flow.figures({"slow": FAST, "fast": SLOW}, ROUTE, FINAL)


def test_lost_slack_line():
    with pytest.raises(FlowError, match="slacks"):
        cal_flow.read_corner(SLOW.replace("12.081   slack (MET)", "12.081"), "slow")


def test_no_paths():
    lines = SLOW.split("== hold\n")
    with pytest.raises(FlowError, match="no min path"):
        cal_flow.read_corner(lines[0] + "== hold\nNo paths found.\n== end\n", "slow")


def test_unannotated_load():
    with pytest.raises(FlowError, match="annotated"):
        cal_flow.read_corner(SLOW.replace("unannotated_loaded_drivers 0", "unannotated_loaded_drivers 2"), "slow")


def test_unconstrained_endpoint():
    text = SLOW.replace("== constraints\n", "== constraints\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(FlowError, match="check_setup"):
        cal_flow.read_corner(text, "slow")


def test_wrong_sign_verdict():
    with pytest.raises(FlowError, match="marked"):
        cal_flow.read_corner(SLOW.replace("12.081   slack (MET)", "-12.081   slack (MET)"), "slow")


def test_router_unfinished():
    with pytest.raises(FlowError, match="did not finish"):
        cal_flow.read_router_log(ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""))
    with pytest.raises(FlowError, match="no violation count"):
        cal_flow.read_router_log("")


@pytest.mark.parametrize("text", ["", "drc_markers 0\n", "drc_markers zero\nantenna_nets 0\n"])
def test_garbled_checks(text):
    with pytest.raises(FlowError):
        cal_flow.read_checks(text)
