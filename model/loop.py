import dataclasses
import json
import math
import pathlib

import numpy as np
from scipy import signal

CODES = tuple(range(-16, 16))
BOLTZMANN = 1.380649e-23

# SAR step: one reset clock, two discarded decisions, the counted ones (the
# first half with swap = 0, the second with swap = 1), then one decision more,
# q_next, on the integrator's final state
RESET_CLOCKS = 1
DISCARDED = 2
COUNTED = 4096
NEXT = 1
THRESHOLD = 4098                    # a half count 2 ones + q_next above this clears the bit
START = 0b10000                     # u = c + 16 at c = 0
BITS = (0b10000, 0b01000, 0b00100, 0b00010, 0b00001)
CLOCKS_PER_STEP = RESET_CLOCKS + DISCARDED + COUNTED + NEXT


class ModelError(ValueError):
    pass


LARGEST_ERROR = 0.1                 # V, beyond any offset, trim or charge term


@dataclasses.dataclass(frozen=True)
class Loop:
    """The first-order loop per clock:

        v[n+1] = p v[n] + k (V_eff[n] + e[n] - V_REF q[n]),   q[n] = 1 when v[n] > 0

    normal mode:       V_eff = V_in + V_os + trim(c) + charge_normal
    calibration mode:  V_eff = V_REF C_A/(C_A + C_B) + V_os + trim(c) + charge_cal[swap]
                       (C_A is C_sa with swap = 0, C_sb with swap = 1)

    e[n] is the input-referred noise: white with `noise` rms per clock (kT/C
    of the sampling capacitor and the amplifier's white part) plus the
    amplifier's 1/f noise of one-sided density flicker/f, both from a seeded
    generator. All voltages are in volts, trim holds trim(c) for c = -16 .. 15
    in that order.
    """

    p: float = None                 # leak per clock, 1 - (C_s/C_i)/A
    k: float = None                 # C_s/C_i less the settling error
    v_ref: float = None
    v_in: float = None
    v_os: float = None
    trim: tuple = None
    c_sa: float = None
    c_sb: float = None
    charge_normal: float = None
    charge_cal: tuple = None        # (swap = 0, swap = 1)
    noise: float = 0.0
    flicker: float = 0.0            # V^2: density flicker/f in V^2/Hz
    fclk: float = 5e6
    seed: int = 0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            if getattr(self, field.name) is None:
                raise ModelError(f"missing parameter {field.name}")
        if isinstance(self.trim, (str, bytes)) or not hasattr(self.trim, "__len__"):
            raise ModelError(f"the trim table is {self.trim!r}, not a list of {len(CODES)} numbers")
        if len(self.trim) != len(CODES):
            raise ModelError(f"the trim table has {len(self.trim)} entries, not {len(CODES)} (codes -16 .. 15)")
        if isinstance(self.charge_cal, (str, bytes)) or not hasattr(self.charge_cal, "__len__") \
                or len(self.charge_cal) != 2:
            raise ModelError(f"charge_cal takes one term for each value of swap, not {self.charge_cal!r}")
        numbers = {"p": self.p, "k": self.k, "v_ref": self.v_ref, "v_in": self.v_in, "v_os": self.v_os,
                   "c_sa": self.c_sa, "c_sb": self.c_sb, "charge_normal": self.charge_normal, "noise": self.noise,
                   "flicker": self.flicker, "fclk": self.fclk}
        numbers |= {f"trim[{code}]": value for code, value in zip(CODES, self.trim)}
        numbers |= {f"charge_cal[{swap}]": value for swap, value in enumerate(self.charge_cal)}
        for name, value in numbers.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value!r}, not a finite number")
        if not isinstance(self.seed, int) or isinstance(self.seed, bool) or self.seed < 0:
            raise ModelError(f"seed {self.seed!r} is not a whole number of 0 or more")
        if not 0 < self.p <= 1:
            raise ModelError(f"p = {self.p}: the leak must lie in (0, 1], a loop with p > 1 diverges")
        if not 0 < self.k < 1:
            raise ModelError(f"k = {self.k} lies outside (0, 1)")
        if self.v_ref <= 0 or self.c_sa <= 0 or self.c_sb <= 0 or self.noise < 0 or self.flicker < 0 \
                or self.fclk <= 0:
            raise ModelError("v_ref, c_sa, c_sb and fclk must be positive, noise and flicker not negative")
        if not 0 <= self.v_in <= self.v_ref:
            raise ModelError(f"v_in = {self.v_in} V lies outside 0 .. V_REF = {self.v_ref} V")
        for name in ("v_os", "charge_normal", "charge_cal[0]", "charge_cal[1]", *(f"trim[{c}]" for c in CODES)):
            if abs(numbers[name]) > LARGEST_ERROR:
                raise ModelError(f"{name} = {numbers[name]} V: more than {LARGEST_ERROR * 1e3:.0f} mV, "
                                 "no offset, trim or charge term of this loop")
        if not (10e-15 < min(self.c_sa, self.c_sb) and max(self.c_sa, self.c_sb) < 10e-12):
            raise ModelError(f"c_sa = {self.c_sa}, c_sb = {self.c_sb}: not farads of a sampling capacitor")

    def v_eff(self, code, cal=False, swap=0):
        if code not in CODES:
            raise ModelError(f"code {code} lies outside -16 .. 15")
        trim = self.trim[code + 16]
        if not cal:
            return self.v_in + self.v_os + trim + self.charge_normal
        named = self.c_sb if swap else self.c_sa
        return self.v_ref * named / (self.c_sa + self.c_sb) + self.v_os + trim + self.charge_cal[swap]


def kt_noise(c_s, temp_c):
    """Input-referred kT/C noise per clock, sampled once in each phase."""
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / c_s)


# 1/f noise as a sum of first-order processes, two corners a decade from
# 1 Hz up to a fifth of the clock: with a variance of flicker ln(10)/2 each,
# their densities add up to flicker/f between the outer corners
FLICKER_CORNERS_PER_DECADE = 2
FLICKER_LOWEST = 1.0                # Hz
BLOCK = 4096                        # samples drawn at a time


class Noise:
    """The loop's input-referred noise, one sample a clock, from a seeded
    generator. Samples are drawn in blocks of BLOCK, so every consumer that
    takes the same number gets the same sequence."""

    def __init__(self, loop, rng=None):
        self.white = loop.noise
        self.rng = rng if rng is not None else np.random.default_rng(loop.seed)
        self.buffer, self.used = np.zeros(0), 0
        corners = []
        if loop.flicker > 0:
            corner = FLICKER_LOWEST
            while corner <= loop.fclk / 5:
                corners.append(corner)
                corner *= 10 ** (1 / FLICKER_CORNERS_PER_DECADE)
        self.pole = np.exp(-2 * np.pi * np.array(corners) / loop.fclk)
        self.sigma = math.sqrt(loop.flicker * math.log(10) / FLICKER_CORNERS_PER_DECADE)
        self.state = self.rng.normal(0.0, self.sigma, len(corners)) if corners else np.zeros(0)

    def block(self):
        drawn = self.rng.normal(0.0, self.white, BLOCK) if self.white else np.zeros(BLOCK)
        if len(self.pole):
            kicks = self.rng.normal(0.0, 1.0, (len(self.pole), BLOCK))
            kicks *= (self.sigma * np.sqrt(1 - self.pole ** 2))[:, None]
            for i, a in enumerate(self.pole):
                out, _ = signal.lfilter([1.0], [1.0, -a], kicks[i], zi=[a * self.state[i]])
                self.state[i] = out[-1]
                drawn += out
        return drawn

    def take(self, n=None):
        """One sample, or an array of n."""
        want = 1 if n is None else n
        while len(self.buffer) - self.used < want:
            self.buffer = np.concatenate([self.buffer[self.used:], self.block()])
            self.used = 0
        out = self.buffer[self.used:self.used + want]
        self.used += want
        return float(out[0]) if n is None else out


class Modulator:
    """The loop clock by clock, as the calibration logic drives it: the
    comparator decides on the integrator's state, then phase 2 takes the step
    with this clock's cal, swap and code. A reset clock empties C_i and
    resets the output flip-flop, and takes no step and no noise sample (the
    sum switch stays open through its phase 2)."""

    def __init__(self, loop, noise=None):
        self.loop = loop
        self.noise = noise if noise is not None else Noise(loop)
        self.v = 0.0

    def clock(self, cal, swap, code, reset=False):
        if reset:
            self.v = 0.0
            return 0
        loop = self.loop
        q = 1 if self.v > 0 else 0
        self.v = loop.p * self.v + loop.k * (loop.v_eff(code, cal, swap) + self.noise.take() - loop.v_ref * q)
        return q


def simulate(loop, v_eff, noise=None):
    """q[n] and the state v[n] at each decision for a sequence of effective
    inputs (volts, one a clock), from an emptied integrator: the long runs
    of normal mode, as Modulator.clock would give them."""
    v_eff = np.asarray(v_eff, dtype=float)
    e = (noise if noise is not None else Noise(loop)).take(len(v_eff)) + v_eff
    p, k, v_ref = loop.p, loop.k, loop.v_ref
    q, state, v = np.zeros(len(e), dtype=np.int8), np.zeros(len(e)), 0.0
    for n, value in enumerate(e.tolist()):
        state[n] = v
        one = v > 0
        q[n] = one
        v = p * v + k * (value - v_ref * one)
    return q, state


def count(loop, code, noise):
    """(ones, q_next) of one SAR step in calibration mode: the ones among the
    counted decisions and the decision after them, which is the sign of the
    integrator's final state. q_next's clock takes its step with swap = 1
    like any other, so that the noise stays in step with the logic's run."""
    modulator = Modulator(loop, noise)
    modulator.clock(True, 0, code, reset=True)
    ones = 0
    for n in range(DISCARDED + COUNTED):
        q = modulator.clock(True, int(n >= DISCARDED + COUNTED // 2), code)
        if n >= DISCARDED:
            ones += q
    q_next = modulator.clock(True, 1, code)
    return ones, q_next


def half_count(ones, q_next):
    return 2 * ones + q_next


@dataclasses.dataclass(frozen=True)
class Search:
    """The code found, and each step's trial as a pair (code, half count),
    the half count being 2 ones + q_next of that step."""

    code: int
    trials: tuple                   # (code, half count) of each step
    clocks: int
    saturated: bool                 # the search ended at an end of the trim range


def search(loop):
    """The calibration's SAR on u = c + 16 (trim4 = NOT u4), from u = 10000.
    A half count 2 ones + q_next above THRESHOLD clears the bit on trial.
    From an emptied integrator a plain count rounds 4096 V_eff/V_REF, so
    clearing above 2049 ones would decide at +0.44 mV; the half count decides
    one count (+0.29 mV) above V_REF/2, which leaves -0.21 to +0.29 mV at
    0.5 mV steps."""
    noise = Noise(loop)
    u, trials = START, []
    for bit in BITS:
        u |= bit
        figure = half_count(*count(loop, u - 16, noise))
        trials.append((u - 16, figure))
        if figure > THRESHOLD:
            u &= ~bit
    code = u - 16
    return Search(code, tuple(trials), len(BITS) * CLOCKS_PER_STEP, code in (CODES[0], CODES[-1]))


def trim_bits(code):
    """trim4 .. trim0 for a code: u = c + 16 with its top bit inverted."""
    if code not in CODES:
        raise ModelError(f"code {code} lies outside -16 .. 15")
    u = code + 16
    return ((u >> 4) ^ 1, (u >> 3) & 1, (u >> 2) & 1, (u >> 1) & 1, u & 1)


def code_of(trim):
    """The code that trim4 .. trim0 select."""
    if len(trim) != 5 or any(bit not in (0, 1) for bit in trim):
        raise ModelError(f"trim bits {trim!r} are not five of 0 and 1")
    u = ((trim[0] ^ 1) << 4) | (trim[1] << 3) | (trim[2] << 2) | (trim[3] << 1) | trim[4]
    return u - 16


# --- PARAMETER FILE -------------------------------------------------------------


def read_parameters(path):
    """The Loop and the file's notes (its "about" table) from a JSON parameter
    file that the model bench writes. A missing, garbled or out-of-range file
    raises ModelError."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error.strerror}")
    try:
        told = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}")
    if not isinstance(told, dict) or not isinstance(told.get("loop"), dict):
        raise ModelError(f"{path} holds no table \"loop\" of parameters")
    values = told["loop"]
    known = {field.name for field in dataclasses.fields(Loop)}
    if unknown := sorted(set(values) - known):
        raise ModelError(f"{path}: unknown parameters {', '.join(unknown)}")
    if missing := sorted(known - set(values)):
        raise ModelError(f"{path}: missing parameters {', '.join(missing)}")
    values = dict(values)
    for name in ("trim", "charge_cal"):
        if not isinstance(values[name], list):
            raise ModelError(f"{path}: {name} is {values[name]!r}, not a list")
        values[name] = tuple(values[name])
    try:
        loop = Loop(**values)
    except ModelError as error:
        raise ModelError(f"{path}: {error}")
    about = told.get("about", {})
    if not isinstance(about, dict):
        raise ModelError(f"{path}: \"about\" is not a table")
    return loop, about


def write_parameters(path, loop, about):
    values = dataclasses.asdict(loop)
    values["trim"], values["charge_cal"] = list(loop.trim), list(loop.charge_cal)
    pathlib.Path(path).write_text(json.dumps({"loop": values, "about": about}, indent=1) + "\n")
