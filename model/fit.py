"""Block parameters of the model, taken from block sweeps at one temperature and corner."""

import math

import numpy as np

from brovtmeas import MeasureError
from brovtmeas.checks import pair, scalar, series

from model.equations import saturation

SPAN = 1.1


def level_at(x, y, target, name):
    """x where a rising y first reaches target, interpolated on log y."""
    x, y = series(x, f"{name} x"), series(y, f"{name} y")
    pair(x, y, f"{name} x", f"{name} y", 2)
    target = scalar(target, f"{name} target")
    above = np.flatnonzero((y[1:] >= target) & (y[:-1] < target) & (y[:-1] > 0))
    if not above.size:
        raise MeasureError(f"{name} never rises through {target:g}")
    index = above[0]
    low, high = math.log(y[index]), math.log(y[index + 1])
    return x[index] + (x[index + 1] - x[index]) * (math.log(target) - low) / (high - low)


def saturation_fit(voltage, current, target, vt):
    """V_TH and K6 of I = K6 g (g + 2 V_T) through the points at target/1.1 and 1.1 target."""
    vt = scalar(vt, "vt")
    low = level_at(voltage, current, target / SPAN, "saturation sweep")
    high = level_at(voltage, current, target * SPAN, "saturation sweep")
    step, ratio = high - low, SPAN * SPAN
    if step <= 0:
        raise MeasureError("saturation sweep does not rise with voltage")

    # the ratio of the two currents falls as g grows, so bisect on g at the lower point
    def excess(g):
        return (g + step) * (g + step + 2 * vt) / (g * (g + 2 * vt)) - ratio

    g_low, g_high = 1e-6, 5.0
    if excess(g_low) < 0 or excess(g_high) > 0:
        raise MeasureError(f"saturation sweep is not square-law like near {target:g} A")
    for _ in range(200):
        middle = 0.5 * (g_low + g_high)
        g_low, g_high = (middle, g_high) if excess(middle) > 0 else (g_low, middle)
    g = 0.5 * (g_low + g_high)
    k6 = target / SPAN / saturation(g, 1.0, vt)
    return low - g, k6


def triode_fit(vds, current, g, vt, centre, width=0.5):
    """beta and Abulk of I = beta g V_ds (1 - Abulk V_ds / (2 (g + 2 V_T))) from I/V_ds near V_ds = centre."""
    vds, current = series(vds, "triode vds"), series(current, "triode current")
    pair(vds, current, "triode vds", "triode current", 3)
    g, vt, centre = scalar(g, "g"), scalar(vt, "vt"), scalar(centre, "centre")
    if g <= 0 or centre <= 0:
        raise MeasureError(f"triode fit needs a positive overdrive and V_ds, got {g:g} and {centre:g}")
    window = (vds >= centre * (1 - width)) & (vds <= centre * (1 + width)) & (vds > 0)
    if window.sum() < 3:
        raise MeasureError(f"fewer than three triode points near {centre * 1e3:g} mV")
    slope, intercept = np.polyfit(vds[window], current[window] / vds[window], 1)
    if intercept <= 0:
        raise MeasureError("triode conductance is not positive")
    beta = intercept / g
    return beta, -2 * (g + 2 * vt) * slope / intercept


def row_at(grid, value, rows, name):
    """One row of a table interpolated between its two neighbouring rows."""
    rows = series(rows, f"{name} rows")
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 2 or grid.shape[0] != rows.size:
        raise MeasureError(f"{name} table has shape {grid.shape} for {rows.size} rows")
    if not rows[0] <= value <= rows[-1]:
        raise MeasureError(f"{name}: {value:g} lies outside {rows[0]:g}..{rows[-1]:g}")
    index = min(int(np.searchsorted(rows, value, side="right")) - 1, rows.size - 2)
    weight = (value - rows[index]) / (rows[index + 1] - rows[index])
    return grid[index] * (1 - weight) + grid[index + 1] * weight


def log_curve(current, values, name):
    """A function of current, interpolated on log current within the swept range."""
    current, values = series(current, f"{name} current"), series(values, f"{name} values")
    pair(current, values, f"{name} current", name, 2)
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise MeasureError(f"{name}: currents must be positive and rising")
    logs = np.log(current)

    def at(value):
        if not current[0] <= value <= current[-1]:
            raise MeasureError(f"{name}: {value:g} A lies outside the swept {current[0]:g}..{current[-1]:g} A")
        return float(np.interp(math.log(value), logs, values))
    return at


def ratio_at(reference, legs, current, name):
    """legs / reference at one reference current."""
    return log_curve(reference, series(legs, name) / series(reference, f"{name} reference"), name)(current)
