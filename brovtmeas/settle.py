import math

import numpy as np

from brovtmeas import MeasureError
from brovtmeas.checks import increasing, pair, scalar, series


def settle_time(times, values, final, tol=0.01, start=0.0, valid=(0.5, 1.1)):
    times = series(times, "times")
    values = series(values, "values")
    pair(times, values, "times", "values", least=2)
    increasing(times, "times")

    final = scalar(final, "final")
    tol = scalar(tol, "tol")
    start = scalar(start, "start")
    low, high = (scalar(end, "valid") for end in valid)
    if tol <= 0:
        raise MeasureError(f"tol {tol:g} must be positive")
    if not low <= final <= high:
        raise MeasureError(f"final value {final:g} V is outside {low:g}..{high:g} V")
    if not times[0] <= start <= times[-1]:
        raise MeasureError(f"start {start:g} s is outside the record {times[0]:g}..{times[-1]:g} s")

    band = tol * abs(final)
    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasureError(
            f"waveform ends at {values[-1]:g}, outside {final:g} +/- {band:g}"
        )
    if not outside.any():
        return 0.0

    # last entry into the band, interpolated on the edge it crosses
    last = int(np.flatnonzero(outside)[-1])
    edge = final + math.copysign(band, values[last] - final)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(max(entry - start, 0.0))


def last_fall(times, values, level):
    """Time at which values last fall through level, interpolated; the record must end below it."""
    times = series(times, "times")
    values = series(values, "values")
    pair(times, values, "times", "values", least=2)
    increasing(times, "times")
    level = scalar(level, "level")

    above = values > level
    if above[-1]:
        raise MeasureError(f"record ends at {values[-1]:g}, above {level:g}")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not falls.size:
        raise MeasureError(f"record never falls through {level:g}")
    index = int(falls[-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(times[index] + fraction * (times[index + 1] - times[index]))


def overshoot_pct(values, final):
    """How far the record's peak stands above the final value, in percent of it; zero if it never passes it."""
    values = series(values, "values")
    if values.size < 2:
        raise MeasureError("a record of fewer than two points has no peak")
    final = scalar(final, "final")
    if final <= 0:
        raise MeasureError(f"final value {final:g} must be positive")
    return float(max(np.max(values) - final, 0.0) / final * 100)
