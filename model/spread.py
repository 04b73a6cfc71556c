"""Mismatch sensitivities, the untrimmed spread they predict, and the trim code from two temperatures."""

import math
from dataclasses import replace

from brovtmeas import MeasureError
from brovtmeas.checks import scalar
from brovtmeas.trim import CODES, MID_SCALE
from model import equations

# each block figure that mismatch moves, the offset it enters the model as, and a step for the derivative
PARAMETERS = {
    "n6 threshold": ("vth6", 1e-3),
    "n4 conductance": ("beta4", 1e-2),
    "pnp area ratio": ("pnp", 1e-4),
    "p1 to p2 ratio": ("emitter_legs", 1e-2),
    "mirror ratio m": ("mirror", 1e-2),
    "sensing pair": ("pair", 1e-4),
}

RELATIVE = ("n4 conductance", "p1 to p2 ratio", "mirror ratio m")


def vref_at(point, code_scale=1.0, **offsets):
    shifted = equations.with_offsets(replace(point, mirror=point.mirror * code_scale), **offsets)
    return equations.solve(shifted).vref


def sensitivities(middle, cold, hot):
    """d vref at the middle temperature and d (vref hot - vref cold) for a unit of each parameter."""
    found = {}
    for name, (field, step) in PARAMETERS.items():
        change = {field: step}
        vref = (vref_at(middle, **change) - vref_at(middle)) / step
        drift = ((vref_at(hot, **change) - vref_at(cold, **change)) - (vref_at(hot) - vref_at(cold))) / step
        found[name] = (vref, drift)
    return found


def predicted_sigma(sensitivity, sigmas):
    """The root sum of squares of each parameter's sigma times its sensitivity; every parameter must be given."""
    if set(sensitivity) != set(sigmas):
        raise MeasureError(f"sigmas for {sorted(sigmas)} do not match the sensitivities of {sorted(sensitivity)}")
    total = 0.0
    for name, slope in sensitivity.items():
        sigma = scalar(sigmas[name], f"sigma of {name}")
        if sigma < 0:
            raise MeasureError(f"sigma of {name} is negative")
        total += (scalar(slope, f"sensitivity to {name}") * sigma) ** 2
    return math.sqrt(total)


def code_from_drift(drift, per_code, measured_at=MID_SCALE):
    """The code whose drift (vref at 120 C less vref at -20 C) is nearest zero, from one code measured at both ends."""
    drift = scalar(drift, "drift")
    per_code = scalar(per_code, "drift per code")
    if per_code == 0:
        raise MeasureError("the drift does not change with code")
    target = measured_at - drift / per_code
    return min(max(round(target), CODES[0]), CODES[-1])
