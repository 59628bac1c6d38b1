#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = "flow/config.mk"
WORK = Path("build/flow")
RESULTS = WORK / "results/sky130hd/inuso_cal/base"
LOGS = WORK / "logs/sky130hd/inuso_cal/base"
CHECKS = WORK / "checks"
CORNERS = ("slow", "fast")
LIBERTY_PROCESS = {"slow": "__ss_", "fast": "__ff_"}
SECTIONS = ("parasitics", "constraints", "setup", "hold", "end")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


# READERS

def split_sections(text, name):
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("== "):
        key, _, value = lines[index].partition(" ")
        header[key] = value.strip()
        index += 1
    sections = {}
    current = None
    for line in lines[index:]:
        if line.startswith("== "):
            current = line[3:].strip()
            if current in sections:
                raise FlowError(f"{name}: section {current} twice")
            sections[current] = []
        else:
            sections[current].append(line)
    missing = [s for s in SECTIONS if s not in sections]
    if missing:
        raise FlowError(f"{name}: no section {', '.join(missing)} (the timing script stopped early?)")
    return header, sections


def worst_slack(lines, path_type, name):
    starts = sum(1 for line in lines if line.startswith("Startpoint:"))
    types = [line.split(":", 1)[1].strip() for line in lines if line.startswith("Path Type:")]
    slacks = []
    for line in lines:
        match = SLACK.match(line)
        if not match:
            continue
        value, verdict = float(match.group(1)), match.group(2)
        if (verdict == "MET" and value < 0) or (verdict == "VIOLATED" and value > 0):
            raise FlowError(f"{name}: slack {value} marked {verdict}")
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{name}: no {path_type} path reported")
    if not (starts == len(types) == len(slacks)):
        raise FlowError(f"{name}: {starts} paths, {len(types)} path types and {len(slacks)} slacks")
    if any(t != path_type for t in types):
        raise FlowError(f"{name}: path types {sorted(set(types))} in the {path_type} section")
    return min(slacks)


def read_corner(text, corner, name="report"):
    header, sections = split_sections(text, name)
    if header.get("corner") != corner:
        raise FlowError(f"{name}: corner {header.get('corner')!r}, expected {corner!r}")
    liberty = Path(header.get("liberty", "")).name
    if LIBERTY_PROCESS[corner] not in liberty:
        raise FlowError(f"{name}: liberty {liberty!r} is not a {corner} view")
    parasitics = [line.strip() for line in sections["parasitics"]]
    if not any(re.fullmatch(r"Found \d+ unannotated drivers\.", line) for line in parasitics):
        raise FlowError(f"{name}: no count of unannotated drivers")
    for line in ("Found 0 partially unannotated drivers.", "unannotated_loaded_drivers 0"):
        if line not in parasitics:
            raise FlowError(f"{name}: parasitics not fully annotated (no line {line!r})")
    problems = [line for line in sections["constraints"] if line.strip()]
    if problems:
        raise FlowError(f"{name}: check_setup reports {problems[0].strip()!r}")
    return {
        "setup": worst_slack(sections["setup"], "max", name),
        "hold": worst_slack(sections["hold"], "min", name),
    }


def read_router_log(text, name="route log"):
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise FlowError(f"{name}: no violation count from the detailed router")
    if "Complete detail routing." not in text.rpartition("Number of violations")[2]:
        raise FlowError(f"{name}: the detailed router did not finish after its last count")
    return int(counts[-1])


def read_checks(text, name="checks"):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, _, value = line.partition(" ")
        if not re.fullmatch(r"\d+", value.strip()):
            raise FlowError(f"{name}: unreadable line {line!r}")
        values[key] = int(value)
    if set(values) != {"drc_markers", "antenna_nets"}:
        raise FlowError(f"{name}: holds {sorted(values)}, expected drc_markers and antenna_nets")
    return values


def figures(corner_reports, router_log, checks):
    """corner_reports maps each corner to its report's text."""
    if set(corner_reports) != set(CORNERS):
        raise FlowError(f"corners {sorted(corner_reports)}, expected {sorted(CORNERS)}")
    slacks = {c: read_corner(text, c, f"{c} timing") for c, text in corner_reports.items()}
    counts = read_checks(checks)
    router = read_router_log(router_log)
    # The router's last count and the final design's markers come from one
    # checker on nearly the same layout: the larger is taken, not the sum.
    drc = max(router, counts["drc_markers"])
    result = {
        "setup_slack_ns": min(s["setup"] for s in slacks.values()),
        "hold_slack_ns": min(s["hold"] for s in slacks.values()),
        "violations": drc + counts["antenna_nets"],
        "route_drc": drc,
        "antenna_nets": counts["antenna_nets"],
    }
    for corner, s in slacks.items():
        result[f"setup_slack_{corner}_ns"] = s["setup"]
        result[f"hold_slack_{corner}_ns"] = s["hold"]
    return result


def read_work(work=WORK):
    results = work / RESULTS.relative_to(WORK)
    logs = work / LOGS.relative_to(WORK)
    checks = work / CHECKS.relative_to(WORK)
    needed = [results / "6_final.odb", results / "6_final.gds", logs / "5_2_route.log",
              checks / "final.rpt"] + [checks / f"{c}.rpt" for c in CORNERS]
    missing = [str(p) for p in needed if not p.is_file()]
    if missing:
        raise FlowError(f"missing {', '.join(missing)}")
    return figures({c: (checks / f"{c}.rpt").read_text() for c in CORNERS},
                   (logs / "5_2_route.log").read_text(), (checks / "final.rpt").read_text())


# FLOW

def make(target, log, extra=(), **variables):
    env = dict(os.environ, **variables)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    # abc hangs with a long TMPDIR when TERM is unset, as it is under CI
    env["TMPDIR"] = "/tmp"
    command = ["make", "--no-print-directory", "-f", f"{env['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=2", target, *extra]
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        raise FlowError(f"make {target} exited {status} (log {log})")


def run_flow():
    for folder in ("results", "logs", "reports", "objects", "checks"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    CHECKS.mkdir(parents=True)
    make("finish", WORK / "flow.log")
    for corner in CORNERS:
        make("run", CHECKS / f"{corner}.log",
             ["RUN_SCRIPT=flow/corner_sta.tcl", f"RUN_LOG_NAME_STEM=sta_{corner}"],
             CAL_CORNER=corner, CAL_REPORT=str(CHECKS / f"{corner}.rpt"))
    make("run", CHECKS / "final.log",
         ["RUN_SCRIPT=flow/final_checks.tcl", "RUN_LOG_NAME_STEM=final_checks"],
         CAL_REPORT=str(CHECKS / "final.rpt"))


def main():
    parser = argparse.ArgumentParser(description="inuso_cal through ORFS on sky130hd, timed at the slow and fast corners")
    parser.add_argument("--read-only", action="store_true", help="read the reports under build/flow without running the flow")
    args = parser.parse_args()
    try:
        if not args.read_only:
            run_flow()
        result = read_work()
    except FlowError as error:
        print(f"cal_flow: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
