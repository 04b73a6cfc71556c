"""vref(T) of brovt from the derivation, on the long-channel BSIM4 forms with Abulk and the 2 V_T term.

N6 is saturated at m I and N4 is in deep triode at V_DS = V(bq), both with vref on their gates:

    m I        = K6 g6 (g6 + 2 V_T)                                  g6 = vref - V_TH6
    I + I_B3   = beta4 g4 V_bq (1 - Abulk V_bq / (2 (g4 + 2 V_T)))    g4 = vref - V_TH4
    V_bq       = dV_EB(I_E) - V_os + V_bc,   V_bc = I_B2 / G4c,   I_E = k_E I

and V_os is the sensing pair's offset, ea above ed, where SA balances its sink with nb at NF's gate.

where K6 = beta6 / (2 Abulk). With one unit device in N4 and N6 (V_TH4 = V_TH6, beta4 = beta6 K4/K6)
the overdrive has the closed form of overdrive_first_order(), so vref is V_TH plus a PTAT term set
by m K4/K6 and V_T ln 8.
"""

import math
from dataclasses import dataclass, field, replace

from brovtmeas import MeasureError

EMITTER_RATIO = 8
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def saturation(g, k6, vt):
    return k6 * g * (g + 2 * vt)


def triode(g, vds, beta, abulk, vt):
    return beta * g * vds * (1 - abulk * vds / (2 * (g + 2 * vt)))


def overdrive_for(current, k6, vt):
    """g6 of N6 at a current, the positive root of the saturation form."""
    if current <= 0 or k6 <= 0:
        raise MeasureError(f"no overdrive for current {current:g} A and K6 {k6:g} A/V^2")
    return -vt + math.sqrt(vt * vt + current / k6)


def overdrive_first_order(ratio, abulk, vds, vt):
    """g of the pair for one unit device: (g + 2 V_T) = Abulk k V_ds (1 + sqrt(1 - 1/k)), k = m K4/K6 I/I4."""
    if ratio <= 1:
        raise MeasureError(f"m K4/K6 of {ratio:g} leaves no overdrive")
    return abulk * ratio * vds * (1 + math.sqrt(1 - 1 / ratio)) - 2 * vt


@dataclass
class Offsets:
    """Mismatch of the blocks, as the model takes it: thresholds in V, ratios as relative errors."""
    vth6: float = 0.0
    vth4: float = 0.0
    beta4: float = 0.0
    mirror: float = 0.0
    emitter_area: float = 0.0
    emitter_legs: float = 0.0
    pnp: float = 0.0
    pair: float = 0.0


@dataclass
class Point:
    """Block parameters at one temperature and corner; mirror (m) and emitter (k_E) are functions of I."""
    temp_c: float
    vth: float
    k6: float
    beta4: float
    abulk: float
    beta4c: float
    mirror: object
    emitter: object
    delta_veb: object
    gain_small: object
    gain_large: object
    pair_offset: float = 0.0
    code_scale: float = 1.0
    offsets: Offsets = field(default_factory=Offsets)
    # n4's own threshold from its triode sweep; the chain's units sit at other bodies than n6's
    vth4: float | None = None

    @property
    def n4_threshold(self):
        return self.vth if self.vth4 is None else self.vth4

    @property
    def vt(self):
        return thermal_voltage(self.temp_c)


@dataclass
class Solution:
    vref: float
    current: float
    vbq: float
    vbc: float
    overdrive: float
    delta_veb: float
    n4: float


def base_drop(point, current, g4, vbc_guess=0.0):
    """V_bc: Q2's base current through N4c, which shares N4's gate and unit."""
    emitter = point.emitter(current) * current
    base = emitter / (point.gain_small(emitter) + 1)
    vbc = vbc_guess
    for _ in range(50):
        vbc_next = base / (point.beta4c * g4 * (1 - point.abulk * vbc / (2 * (g4 + 2 * point.vt))))
        if abs(vbc_next - vbc) < 1e-9:
            return vbc_next
        vbc = vbc_next
    raise MeasureError(f"V_bc does not settle at {point.temp_c:g} C")


def balance(point, current):
    """N4's current less the injected current and Q3's base current, with vref set by N6 at m I."""
    offsets, vt = point.offsets, point.vt
    emitter = point.emitter(current) * current
    mirror = point.mirror(current) * point.code_scale * (1 + offsets.mirror)
    g6 = overdrive_for(mirror * current, point.k6, vt)
    vref = point.vth + offsets.vth6 + g6
    g4 = vref - point.n4_threshold - offsets.vth4
    if g4 <= 0:
        return None
    # ratio errors of the pnp branches turn V_T ln 8 into V_T ln 8 r, and the pair's offset (ea above ed) comes off
    ratios = vt * math.log((1 + offsets.emitter_area) * (1 + offsets.emitter_legs))
    delta = point.delta_veb(emitter) + ratios + offsets.pnp - point.pair_offset - offsets.pair
    vbc = base_drop(point, current, g4)
    vbq = delta + vbc
    drawn = triode(g4, vbq, point.beta4 * (1 + offsets.beta4), point.abulk, vt)
    base = emitter / (point.gain_large(emitter) + 1)
    return drawn - current - base, Solution(vref, current, vbq, vbc, g6, delta, drawn)


def solve(point, low=2.5e-7, high=4e-6):
    """The running state: the one current between the zero-current state and a full-scale current where N4 balances."""
    def residual(current):
        found = balance(point, current)
        return (found[0] if found else -current), found

    value_low, _ = residual(low)
    value_high, _ = residual(high)
    if value_low <= 0 or value_high >= 0:
        raise MeasureError(f"no running state between {low:g} and {high:g} A at {point.temp_c:g} C")
    for _ in range(200):
        middle = math.sqrt(low * high)
        value, found = residual(middle)
        if value > 0:
            low = middle
        else:
            high = middle
        if high / low - 1 < 1e-10:
            break
    value, found = residual(math.sqrt(low * high))
    if not found:
        raise MeasureError(f"N4 has no overdrive at {point.temp_c:g} C")
    return found[1]


def with_offsets(point, **changes):
    return replace(point, offsets=replace(point.offsets, **changes))
