import dataclasses
import math

import numpy as np

CODES = tuple(range(-16, 16))
BOLTZMANN = 1.380649e-23

# SAR step: one reset clock, two discarded decisions, then the counted ones,
# the first half with swap = 0 and the second with swap = 1
RESET_CLOCKS = 1
DISCARDED = 2
COUNTED = 4096
THRESHOLD = 2049                    # a count above this clears the bit
START = 0b10000                     # u = c + 16 at c = 0
BITS = (0b10000, 0b01000, 0b00100, 0b00010, 0b00001)
CLOCKS_PER_STEP = RESET_CLOCKS + DISCARDED + COUNTED


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Loop:
    """The first-order loop per clock:

        v[n+1] = p v[n] + k (V_eff[n] + e[n] - V_REF q[n]),   q[n] = 1 when v[n] > 0

    normal mode:       V_eff = V_in + V_os + trim(c) + charge_normal
    calibration mode:  V_eff = V_REF C_A/(C_A + C_B) + V_os + trim(c) + charge_cal[swap]
                       (C_A is C_sa with swap = 0, C_sb with swap = 1)

    e[n] is the kT/C noise of the sampling capacitor, sqrt(2 kT/C_s) rms, drawn
    from a seeded generator. All voltages are in volts, trim holds trim(c) for
    c = -16 .. 15 in that order.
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
    seed: int = 0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            if getattr(self, field.name) is None:
                raise ModelError(f"missing parameter {field.name}")
        if len(self.trim) != len(CODES):
            raise ModelError(f"the trim table has {len(self.trim)} entries, not {len(CODES)} (codes -16 .. 15)")
        if len(self.charge_cal) != 2:
            raise ModelError(f"charge_cal takes one term for each value of swap, not {len(self.charge_cal)}")
        numbers = {"p": self.p, "k": self.k, "v_ref": self.v_ref, "v_in": self.v_in, "v_os": self.v_os,
                   "c_sa": self.c_sa, "c_sb": self.c_sb, "charge_normal": self.charge_normal, "noise": self.noise}
        numbers |= {f"trim[{code}]": value for code, value in zip(CODES, self.trim)}
        numbers |= {f"charge_cal[{swap}]": value for swap, value in enumerate(self.charge_cal)}
        for name, value in numbers.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {name} is {value!r}, not a finite number")
        if not 0 < self.p <= 1:
            raise ModelError(f"p = {self.p}: the leak must lie in (0, 1], a loop with p > 1 diverges")
        if not 0 < self.k < 1:
            raise ModelError(f"k = {self.k} lies outside (0, 1)")
        if self.v_ref <= 0 or self.c_sa <= 0 or self.c_sb <= 0 or self.noise < 0:
            raise ModelError("v_ref, c_sa and c_sb must be positive and noise not negative")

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


def count(loop, code, rng):
    """Ones among the counted decisions of one SAR step in calibration mode."""
    v_eff = (loop.v_eff(code, cal=True, swap=0), loop.v_eff(code, cal=True, swap=1))
    noise = rng.normal(0.0, loop.noise, DISCARDED + COUNTED) if loop.noise else np.zeros(DISCARDED + COUNTED)

    # reset clock
    v, ones = 0.0, 0

    for n in range(DISCARDED + COUNTED):
        swap = int(n >= DISCARDED + COUNTED // 2)
        q = 1 if v > 0 else 0
        if n >= DISCARDED:
            ones += q
        v = loop.p * v + loop.k * (v_eff[swap] + noise[n] - loop.v_ref * q)
    return ones


@dataclasses.dataclass(frozen=True)
class Search:
    code: int
    trials: tuple                   # (code, count) of each step
    clocks: int
    saturated: bool                 # the search ended at an end of the trim range


def search(loop):
    """The calibration's SAR on u = c + 16 (trim4 = NOT u4), from u = 10000."""
    rng = np.random.default_rng(loop.seed)
    u, trials = START, []
    for bit in BITS:
        u |= bit
        ones = count(loop, u - 16, rng)
        trials.append((u - 16, ones))
        if ones > THRESHOLD:
            u &= ~bit
    code = u - 16
    return Search(code, tuple(trials), len(BITS) * CLOCKS_PER_STEP, code in (CODES[0], CODES[-1]))


def trim_bits(code):
    """trim4 .. trim0 for a code: u = c + 16 with its top bit inverted."""
    if code not in CODES:
        raise ModelError(f"code {code} lies outside -16 .. 15")
    u = code + 16
    return ((u >> 4) ^ 1, (u >> 3) & 1, (u >> 2) & 1, (u >> 1) & 1, u & 1)
