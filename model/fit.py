"""Block parameters of the model, taken from block sweeps at one temperature and corner."""

import math

import numpy as np

from brovtmeas import MeasureError
from brovtmeas.checks import pair, scalar, series

from model.equations import saturation, triode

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


def saturation_span_fit(voltage, current, low, high, vt):
    """V_TH and K6 of I = K6 g (g + 2 V_T), least squares in relative error over every point from low to high."""
    voltage, current = series(voltage, "saturation voltage"), series(current, "saturation current")
    pair(voltage, current, "saturation voltage", "saturation current", 3)
    low, high, vt = scalar(low, "low current"), scalar(high, "high current"), scalar(vt, "vt")
    if not 0 < low < high:
        raise MeasureError(f"the current span {low:g} to {high:g} A is empty")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("saturation voltages must rise")
    inside = (current >= low) & (current <= high)
    if inside.sum() < 5:
        raise MeasureError(f"fewer than five saturation points from {low:g} to {high:g} A")
    if current[0] > low or current[-1] < high:
        raise MeasureError(f"the saturation sweep ({current[0]:g} to {current[-1]:g} A) does not cover {low:g} to {high:g} A")
    if np.any(np.diff(current[inside]) <= 0):
        raise MeasureError(f"saturation current does not rise from {low:g} to {high:g} A")
    volts, amps = voltage[inside], current[inside]

    def fitted(vth):
        shape = saturation(volts - vth, 1.0, vt) / amps
        k6 = shape.sum() / (shape * shape).sum()
        return float(np.sum((k6 * shape - 1) ** 2)), k6

    # K6 is linear for a given V_TH, so only V_TH is searched, on a grid and then by golden section
    candidates = volts[0] - np.linspace(1e-4, 1.0, 2001)
    errors = [fitted(vth)[0] for vth in candidates]
    best = int(np.argmin(errors))
    if best in (0, candidates.size - 1):
        raise MeasureError(f"no threshold fits the saturation sweep from {low:g} to {high:g} A")
    left, right = candidates[best + 1], candidates[best - 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first, second = right - golden * (right - left), left + golden * (right - left)
        if fitted(first)[0] < fitted(second)[0]:
            right = second
        else:
            left = first
    vth = 0.5 * (left + right)
    return vth, fitted(vth)[1]


def triode_span_fit(vds, gates, table, vth, vt, drains, overdrives):
    """beta and Abulk of I = beta g V_ds (1 - Abulk V_ds / (2 (g + 2 V_T))), least squares over a span of V_ds and gates.

    I / (g V_ds) is linear in V_ds / (2 (g + 2 V_T)), so the fit is linear: beta is the intercept, and Abulk the slope over it.
    """
    vds, gates = series(vds, "triode vds"), series(gates, "triode gates")
    table = np.asarray(table, dtype=float)
    if table.shape != (gates.size, vds.size):
        raise MeasureError(f"triode table has shape {table.shape} for {gates.size} gates and {vds.size} drain voltages")
    if not np.all(np.isfinite(table)):
        raise MeasureError("triode table holds a value that is not a finite number")
    vth, vt = scalar(vth, "vth"), scalar(vt, "vt")
    (vds_low, vds_high), (gate_low, gate_high) = drains, overdrives
    columns = (vds >= vds_low) & (vds <= vds_high) & (vds > 0)
    rows = (gates >= gate_low) & (gates <= gate_high)
    if columns.sum() < 3 or rows.sum() < 2:
        raise MeasureError(f"the triode sweep has {columns.sum()} drain voltages in {vds_low:g} to {vds_high:g} V "
                           f"and {rows.sum()} gates in {gate_low:g} to {gate_high:g} V")
    g = gates[rows][:, None] - vth
    if np.any(g <= 0):
        raise MeasureError(f"a gate of {gate_low:g} V leaves no overdrive above {vth:g} V")
    volts = vds[columns][None, :]
    spread = volts / (2 * (g + 2 * vt)) + 0 * g
    ratio = table[np.ix_(rows, columns)] / (g * volts)
    slope, intercept = np.polyfit(spread.ravel(), ratio.ravel(), 1)
    if intercept <= 0:
        raise MeasureError("triode conductance is not positive")
    return float(intercept), float(-slope / intercept)


def triode_threshold_fit(vds, gates, table, guess, vt, drains, overdrives, reach=0.08):
    """V_TH, beta and Abulk of the triode form, with V_TH the one whose linear fit leaves the least relative error."""
    guess, reach = scalar(guess, "threshold guess"), scalar(reach, "threshold reach")
    gate_low = overdrives[0]

    def error(vth):
        beta, abulk = triode_span_fit(vds, gates, table, vth, vt, drains, overdrives)
        columns = (vds >= drains[0]) & (vds <= drains[1]) & (vds > 0)
        rows = (gates >= overdrives[0]) & (gates <= overdrives[1])
        g = gates[rows][:, None] - vth
        volts = vds[columns][None, :]
        model = triode(g, volts, beta, abulk, vt)
        measured = np.asarray(table, dtype=float)[np.ix_(rows, columns)]
        return float(np.sum((model / measured - 1) ** 2))

    # the gate dependence sets the threshold, so search it on a grid and then by golden section
    candidates = np.linspace(guess - reach, min(guess + reach, gate_low - 0.02), 301)
    errors = [error(vth) for vth in candidates]
    best = int(np.argmin(errors))
    if best in (0, candidates.size - 1):
        raise MeasureError(f"no threshold within {reach:g} V of {guess:g} V fits the triode sweep")
    left, right = candidates[best - 1], candidates[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = right - golden * (right - left), left + golden * (right - left)
        if error(first) < error(second):
            right = second
        else:
            left = first
    vth = 0.5 * (left + right)
    return (vth, *triode_span_fit(vds, gates, table, vth, vt, drains, overdrives))


def threshold_and_beta(gates, currents, vds, vth, abulk, vt):
    """V_TH and beta of a triode device from its current at two gate voltages, on the triode form with a known Abulk."""
    (gate_low, gate_high), (low, high) = series(gates, "gates"), series(currents, "currents")
    vds, vth, abulk, vt = scalar(vds, "vds"), scalar(vth, "vth"), scalar(abulk, "abulk"), scalar(vt, "vt")
    if gate_low == gate_high:
        raise MeasureError(f"both gates are at {gate_low:g} V")
    if gate_low > gate_high:
        (gate_low, low), (gate_high, high) = (gate_high, high), (gate_low, low)
    if not 0 < low < high:
        raise MeasureError(f"triode currents {low:g} and {high:g} A do not rise with the gate")

    def shape(gate, threshold):
        return triode(gate - threshold, vds, 1.0, abulk, vt)

    # the ratio of the two currents falls as the threshold rises, so bisect on it
    def excess(threshold):
        return shape(gate_low, threshold) / shape(gate_high, threshold) - low / high

    below, above = vth - 0.2, gate_low - 1e-4
    if shape(gate_low, above) <= 0 or excess(below) < 0 or excess(above) > 0:
        raise MeasureError(f"no threshold near {vth:g} V gives the triode currents {low:g} and {high:g} A")
    for _ in range(200):
        middle = 0.5 * (below + above)
        below, above = (middle, above) if excess(middle) > 0 else (below, middle)
    threshold = 0.5 * (below + above)
    return threshold, low / shape(gate_low, threshold)
