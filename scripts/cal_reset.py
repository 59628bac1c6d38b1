#!/usr/bin/env python3
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "bench" / "cal_reset_tb.sv"
RTL = ROOT / "rtl" / "inuso_cal.sv"
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = (CELLS / "verilog" / "primitives.v", CELLS / "verilog" / "sky130_fd_sc_hd.v")
# low-power cells that the flow does not place either
DONT_USE = ("sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*")


class BenchError(Exception):
    pass


def parse(printout):
    """(unknown_bits, samples) from one run of the testbench. The run must
    end with both lines, once each, so that a run cut short fails."""
    unknown = re.findall(r"(?m)^unknown_bits = (\d+)\s*$", printout)
    samples = re.findall(r"(?m)^checked (\d+) samples of 9 output bits\s*$", printout)
    if len(unknown) != 1 or len(samples) != 1:
        raise BenchError(f"the testbench printed {len(unknown)} unknown_bits lines and {len(samples)} sample counts, not one each")
    if int(samples[0]) == 0:
        raise BenchError("the testbench checked no sample")
    return int(unknown[0]), int(samples[0])


def run(command, log, cwd):
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log})")
    return pathlib.Path(log).read_text()


def synthesise(out):
    """The gate-level netlist of inuso_cal on the kit's cells, by Yosys."""
    for path in (LIBERTY, *CELL_MODELS):
        if not path.is_file():
            raise BenchError(f"the kit has no {path}")
    netlist = out / "inuso_cal.netlist.v"
    avoid = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    script = "; ".join([
        f"read_slang {RTL}",
        "synth -top inuso_cal -flatten",
        f"dfflibmap {avoid} -liberty {LIBERTY}",
        f"abc {avoid} -liberty {LIBERTY}",
        "opt_clean -purge",
        f"tee -o {out / 'synth_stat.txt'} stat -liberty {LIBERTY}",
        f"write_verilog -noattr {netlist}",
    ])
    run(["yosys", "-q", "-p", script], out / "synth.log", out)
    flops = len(re.findall(r"(?m)^\s*sky130_fd_sc_hd__df\w+\s", netlist.read_text()))
    if flops == 0:
        raise BenchError("the netlist holds no flip-flop")
    return netlist, flops


def simulate(out, name, sources, defines=()):
    image = out / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", image, TESTBENCH, *sources], out / f"{name}.compile.log", out)
    return parse(run(["vvp", "-n", image], out / f"{name}.log", out))


def main():
    parser = argparse.ArgumentParser(description="cal_reset: unknown output bits of inuso_cal after reset")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic/cal_reset"))
    parser.add_argument("--rtl-only", action="store_true", help="skip the gate-level netlist")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        runs = {"rtl": simulate(out, "rtl", [RTL])}
        if not args.rtl_only:
            netlist, flops = synthesise(out)
            print(f"netlist: {flops} flip-flops in {netlist.name} (Yosys, sky130_fd_sc_hd tt Liberty)")
            # functional cell models with a unit delay on each flip-flop
            runs["gates"] = simulate(out, "gates", [netlist, *CELL_MODELS], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    except (BenchError, OSError) as error:
        print(f"cal_reset: {error}", file=sys.stderr)
        return 1
    for name, (unknown, samples) in runs.items():
        print(f"{name}: {unknown} unknown bits in {samples} samples of 9 output bits")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu: {usage.ru_utime + usage.ru_stime:.1f} s in Yosys and Icarus")
    print(f"unknown_bits = {sum(unknown for unknown, _ in runs.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
