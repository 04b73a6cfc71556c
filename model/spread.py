"""Mismatch sensitivities, the spread they predict, and the trim code from two temperatures."""

import math
from dataclasses import replace

import numpy as np

from brovtmeas import MeasureError
from brovtmeas.checks import scalar
from brovtmeas.trim import CODES, MID_SCALE
from model import equations

# each block figure that mismatch moves, the offset it enters the model as, and a step for the derivative
PARAMETERS = {
    "n6 threshold": ("vth6", 1e-3),
    "n4 threshold": ("vth4", 1e-3),
    "n4 beta": ("beta4", 1e-2),
    "pnp area ratio": ("pnp", 1e-4),
    "p1 to p2 ratio": ("emitter_legs", 1e-2),
    "mirror ratio m": ("mirror", 1e-2),
    "sensing pair": ("pair", 1e-4),
}

RELATIVE = ("n4 beta", "p1 to p2 ratio", "mirror ratio m")


def vref_at(point, code_scale=1.0, **offsets):
    shifted = equations.with_offsets(replace(point, code_scale=point.code_scale * code_scale), **offsets)
    return equations.solve(shifted).vref


def sensitivities(points):
    """d vref / d parameter at each temperature, {parameter: {temp: slope}}."""
    found = {}
    for name, (field, step) in PARAMETERS.items():
        found[name] = {temp: (vref_at(point, **{field: step}) - vref_at(point)) / step for temp, point in points.items()}
    return found


def offsets_from(samples, temps):
    """Each sample's offset from the mean of the samples, per parameter and temperature; ratios as relative errors.

    samples holds one {temp: {parameter: value}} per seed."""
    if len(samples) < 2:
        raise MeasureError("offsets need two samples or more")
    found = {}
    for name in PARAMETERS:
        found[name] = {}
        for temp in temps:
            try:
                values = np.array([float(sample[temp][name]) for sample in samples])
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"a sample lacks {name} at {temp:g} C") from None
            if not np.all(np.isfinite(values)):
                raise MeasureError(f"{name} at {temp:g} C holds a value that is not a finite number")
            mean = values.mean()
            if name in RELATIVE:
                if mean == 0:
                    raise MeasureError(f"{name} at {temp:g} C has a mean of zero")
                found[name][temp] = values / mean - 1
            else:
                found[name][temp] = values - mean
    return found


def sigma_of(sensitivity, offsets, temp):
    """Sigma of vref at one temperature that each parameter gives, {parameter: sigma}."""
    return {name: float(np.std(sensitivity[name][temp] * offsets[name][temp], ddof=1)) for name in PARAMETERS}


def drift_sigma_of(sensitivity, offsets, cold, hot):
    """Sigma of vref(hot) - vref(cold) that each parameter gives, its offsets taken at both temperatures."""
    found = {}
    for name in PARAMETERS:
        low, high = np.asarray(offsets[name][cold]), np.asarray(offsets[name][hot])
        if low.shape != high.shape:
            raise MeasureError(f"{name} has {low.size} samples at {cold:g} C and {high.size} at {hot:g} C")
        found[name] = float(np.std(sensitivity[name][hot] * high - sensitivity[name][cold] * low, ddof=1))
    return found


def root_sum_square(parts):
    """The root sum of squares of each parameter's part; every part must be a finite number, not negative."""
    total = 0.0
    for name, part in parts.items():
        part = scalar(part, f"part of {name}")
        if part < 0:
            raise MeasureError(f"part of {name} is negative")
        total += part * part
    return math.sqrt(total)


def drift_error(model_cold, model_hot, whole_cold, whole_hot):
    """Absolute difference between the model's drift and the transistors' drift, hot less cold."""
    values = [scalar(value, name) for value, name in ((model_cold, "model cold"), (model_hot, "model hot"),
                                                      (whole_cold, "whole cold"), (whole_hot, "whole hot"))]
    return abs((values[1] - values[0]) - (values[3] - values[2]))


def code_from_drift(drift, per_code, measured_at=MID_SCALE):
    """The code whose drift (vref at 120 C less vref at -20 C) is nearest zero, from one code measured at both ends."""
    drift = scalar(drift, "drift")
    per_code = scalar(per_code, "drift per code")
    if per_code == 0:
        raise MeasureError("the drift does not change with code")
    target = measured_at - drift / per_code
    return min(max(round(target), CODES[0]), CODES[-1])
