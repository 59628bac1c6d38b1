import dataclasses
import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

import cal_logic
import loop

MV = 1e-3
PERIOD_NS = 200                     # 5 MHz clk
RESET_CLOCKS = 3                    # rst_n low with the clock running
RELEASE_NS = 30                     # after the falling edge, far from the rising one
TIMEOUT = 30000                     # clocks after release, above the 25,000 of cal_clocks
KT_NOISE = loop.kt_noise(250e-15, 27)
CODE_OF = {f"{bits:05b}": loop.code_of(tuple(int(bit) for bit in f"{bits:05b}")) for bits in range(32)}
RESET_STATE = (0, 0, 0, 0, 0)       # cal, swap, code, mod_rst_n, done


@dataclasses.dataclass
class Case:
    name: str
    loop: loop.Loop
    code: int = None                # the reference's code, from the model
    trial: tuple = None             # a (code, half count) that the reference must hold
    reset_at: int = None            # clocks after release at which rst_n falls again


def ideal(offset_mv, **changes):
    values = dict(p=1.0, k=0.25, v_ref=1.2, v_in=0.6, v_os=offset_mv * MV,
                  trim=tuple(0.5 * MV * code for code in loop.CODES), c_sa=125e-15, c_sb=125e-15,
                  charge_normal=0.0, charge_cal=(0.0, 0.0))
    return loop.Loop(**(values | changes))


# the reference's codes for spread(), from the model
SPREAD_CODES = (15, 14, 0, -8, -1, 1, -9, 7, 13, 9, 2, 14, -6, -2, 11, 14)


def spread(count=16, seed=11):
    """Offsets across the trim range on steps of 0.45 to 0.60 mV, with the
    halves mismatched; every other case carries the kT/C noise."""
    rng = np.random.default_rng(seed)
    cases = []
    for n in range(count):
        step = rng.uniform(0.45, 0.60) * MV
        halves = 125e-15 * (1 + rng.normal(0.0, 0.005, 2))
        changes = dict(v_os=float(rng.uniform(-8.5, 8.0)) * MV, trim=tuple(step * code for code in loop.CODES),
                       c_sa=float(halves[0]), c_sb=float(halves[1]))
        if n % 2:
            changes |= dict(noise=KT_NOISE, seed=100 + n)
        cases.append(Case(f"spread_{n:02d}", ideal(0, **changes), code=SPREAD_CODES[n]))
    return cases


# 50 dB of gain, below the gain row, so that the leak moves the half count:
# the trial at c = -6 gives 4098 here and keeps its bit, where the ideal loop
# gives 4099 and clears it
GAIN = 10 ** (50 / 20)
FINITE_GAIN = ideal(3.3, p=1 - 0.25 / GAIN, k=0.25 * (1 - 1e-3))

# Exactly 2049 ones with q_next = 1 (a half count of 4099) clear the bit on
# trial: at +3.3 mV the trial at c = -6 leaves +0.3 mV, and at +0.3 mV the
# first trial does.
CASES = [
    Case("offset_0", ideal(0), code=0, trial=(0, 4096)),
    Case("plus_3mv", ideal(3), code=-6, trial=(-6, 4096)),
    Case("minus_3mv", ideal(-3), code=6, trial=(6, 4096)),
    Case("plus_3p3mv", ideal(3.3), code=-7, trial=(-6, 4099)),
    Case("plus_0p3mv", ideal(0.3), code=-1, trial=(0, 4099)),
    Case("beyond_plus", ideal(10), code=-16),
    Case("beyond_minus", ideal(-10), code=15),
    *spread(),
    Case("finite_gain", FINITE_GAIN, code=-6, trial=(-6, 4098)),
    Case("reset_mid_step", ideal(3), code=-6, reset_at=2 * loop.CLOCKS_PER_STEP + 3000),
    Case("reset_last_clock", ideal(-3), code=6, reset_at=3 + loop.CLOCKS_PER_STEP - 1),
]


class Bench:
    """The model's modulator on the RTL's outputs, one call a clock: the
    outputs are read after the falling edge, and the decision is driven back
    at once, so the rising edge that ends the clock takes it."""

    def __init__(self, dut, modulator):
        self.dut = dut
        self.modulator = modulator
        self.samples = []

    def read(self):
        dut = self.dut
        values = (dut.cal.value, dut.swap.value, dut.trim.value, dut.mod_rst_n.value, dut.done.value)
        if not all(value.is_resolvable for value in values):
            return None
        cal, swap, trim, mod_rst_n, done = values
        return int(cal), int(swap), CODE_OF[str(trim)], int(mod_rst_n), int(done)

    async def clock(self):
        await FallingEdge(self.dut.clk)
        outputs = self.read()
        q = 0
        if outputs is not None:
            cal, swap, code, mod_rst_n, _ = outputs
            q = self.modulator.clock(bool(cal), swap, code, reset=not mod_rst_n)
        self.dut.q.value = q
        self.samples.append(None if outputs is None else outputs + (q,))
        return outputs

    async def reset(self, misses):
        """rst_n falls between edges and is held for RESET_CLOCKS clocks; the
        outputs must take their reset state at once and keep it."""
        await Timer(PERIOD_NS // 4, "ns")
        self.dut.rst_n.value = 0
        await Timer(1, "ns")
        if self.read() != RESET_STATE:
            misses.append(f"reset: outputs {self.read()} just after rst_n fell, not {RESET_STATE}")
        during = [await self.clock() for _ in range(RESET_CLOCKS)]
        if any(outputs != RESET_STATE for outputs in during):
            misses.append(f"reset: outputs {during} during reset, not {RESET_STATE}")
        await Timer(RELEASE_NS, "ns")
        self.dut.rst_n.value = 1
        return len(self.samples)


async def run_case(dut, case):
    reference = loop.search(case.loop)
    misses = []
    if case.code is not None and reference.code != case.code:
        misses.append(f"reference: code {reference.code}, the case expects {case.code}")
    if case.trial is not None and case.trial not in reference.trials:
        misses.append(f"reference: no trial {case.trial} in {reference.trials}")

    bench = Bench(dut, loop.Modulator(case.loop))
    start = await bench.reset(misses)
    if case.reset_at is not None:
        while len(bench.samples) - start < case.reset_at:
            await bench.clock()
        start = await bench.reset(misses)

    while len(bench.samples) - start < TIMEOUT:
        outputs = await bench.clock()
        if outputs is not None and outputs[-1] == 1:
            break
    if len(bench.samples) - start < TIMEOUT:
        for _ in range(cal_logic.HELD - 1):
            await bench.clock()

    clocks, found = cal_logic.check_case(bench.samples[start:], reference.code, reference.trials, reference.clocks)
    held = bench.samples[-1]
    return dict(name=case.name, clocks=clocks, code=None if held is None else held[2],
                reference_code=reference.code, misses=misses + found)


@cocotb.test()
async def search_cases(dut):
    path = pathlib.Path(os.environ.get("CAL_LOGIC_RESULTS", "cal_logic.json"))
    results = dict(planned=[case.name for case in CASES], cases=[])
    path.write_text(json.dumps(results))
    dut.rst_n.value = 0
    dut.q.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns", impl="gpi").start()
    for case in CASES:
        results["cases"].append(await run_case(dut, case))
        path.write_text(json.dumps(results, indent=1))
        dut._log.info("%s: %d misses", case.name, len(results["cases"][-1]["misses"]))
