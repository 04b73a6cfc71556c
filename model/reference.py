"""Block sweeps to model parameters at each temperature, from one fixed extraction over stated spans."""

import numpy as np

from brovtmeas import MeasureError
from model import equations
from model.equations import Point, thermal_voltage
from model.fit import level_at, log_curve, saturation_span_fit, triode_span_fit, triode_threshold_fit

# The device constants are fitted once per temperature over these spans and never at the model's own solution.
# They hold what codes 0 to 31 give at tt, ss_cold and ff_hot from -20 to 120 C, with a margin, and coverage()
# fails a run whose solution at code 0 or 31 leaves them.
CURRENT_SPAN = (0.8e-6, 5.0e-6)
VBQ_SPAN = (0.035, 0.095)
GATE_SPAN = (0.62, 0.88)


def grid(table, name, rows):
    """A two-sweep wrdata table as (inner scale, values by outer row)."""
    inner = table["x"]
    count = int(np.flatnonzero(np.diff(inner) < 0)[0]) + 1 if np.any(np.diff(inner) < 0) else inner.size
    if inner.size != count * len(rows):
        raise MeasureError(f"{name}: {inner.size} points do not make {len(rows)} rows")
    values = table[name].reshape(len(rows), count)
    if not np.allclose(inner.reshape(len(rows), count), inner[:count]):
        raise MeasureError(f"{name}: the inner sweep differs between rows")
    return inner[:count], values


def pnp_curves(small, large):
    current = small["x"]
    if not np.allclose(current, large["x"]):
        raise MeasureError("the two pnp sweeps differ in emitter current")
    delta = log_curve(current, small["veb"] - large["veb"], "dV_EB")
    gain_small = log_curve(current, current / small["ib"] - 1, "current gain of q2")
    gain_large = log_curve(current, current / large["ib"] - 1, "current gain of q3")
    return delta, gain_small, gain_large


def mirror_curves(mirror):
    """m and k_E against the current forced into pg."""
    current = mirror["x"]
    ratio = log_curve(current, mirror["iout"] / current, "m")
    emitter = log_curve(current, (mirror["ip1"] - mirror["isa"] + mirror["ip2"] - mirror["isd"]) / 2 / current, "k_E")
    return ratio, emitter


def line_zero(x, y, name):
    """x where the line through two points crosses zero."""
    (x0, x1), (y0, y1) = x, y
    if y1 == y0:
        raise MeasureError(f"{name} does not move between {x0:g} and {x1:g}")
    return float(x0 - y0 * (x1 - x0) / (y1 - y0))


def crossing(x, y, name):
    """x where y first crosses zero, interpolated."""
    signs = np.sign(y)
    found = np.flatnonzero(signs[:-1] * signs[1:] <= 0)
    if not found.size:
        raise MeasureError(f"{name} does not cross zero between {x[0]:g} and {x[-1]:g}")
    index = found[0]
    if y[index + 1] == y[index]:
        return float(x[index])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def point_at(temp, n6, n4, gates, pnp, mirror):
    vt = thermal_voltage(temp)
    vth, k6 = saturation_span_fit(n6["x"], n6["id"], *CURRENT_SPAN, vt)
    vds, drain = grid(n4, "id4", gates)
    _, copy = grid(n4, "id4c", gates)
    # n4's gate is vref, which n6 sets, so its fit spans the gates that n6 takes over the current span
    gate_span = tuple(level_at(n6["x"], n6["id"], current, "n6 gate span") for current in CURRENT_SPAN)
    vth4, beta4, abulk = triode_threshold_fit(vds, np.asarray(gates, dtype=float), drain, vth, vt, VBQ_SPAN, gate_span)
    beta4c, _ = triode_span_fit(vds, gates, copy, vth4, vt, VBQ_SPAN, gate_span)
    delta, gain_small, gain_large = pnp_curves(pnp["small"], pnp["large"])
    ratio, emitter = mirror_curves(mirror)
    return Point(temp, vth, k6, beta4, abulk, beta4c, ratio, emitter, delta, gain_small, gain_large, vth4=vth4)


def build(temps, n6, n4, gates, pnp, mirror, offsets=None):
    """One Point per temperature; offsets gives the sensing pair's offset at each."""
    points = []
    for temp in temps:
        point = point_at(temp, n6[temp], n4[temp], gates, {key: value[temp] for key, value in pnp.items()}, mirror[temp])
        point.pair_offset = offsets[temp] if offsets else 0.0
        points.append(point)
    return points


def coverage(solution, point, temp, code):
    """Fails where a solution leaves the spans that the device constants were fitted over."""
    checks = (("m I", point.mirror(solution.current) * point.code_scale * solution.current, CURRENT_SPAN, "A"),
              ("v(bq)", solution.vbq, VBQ_SPAN, "V"), ("vref", solution.vref, GATE_SPAN, "V"))
    for name, value, (low, high), unit in checks:
        if not low <= value <= high:
            raise MeasureError(f"{name} of {value:.4g} {unit} at code {code} and {temp:g} C lies outside the fitted {low:g} to {high:g} {unit}")


def solve(point):
    return equations.solve(point)
