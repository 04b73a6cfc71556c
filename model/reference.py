"""Block sweeps to model parameters at each temperature, refitted at the model's own operating point."""

import numpy as np

from brovtmeas import MeasureError
from model import equations
from model.equations import Point, thermal_voltage
from model.fit import log_curve, ratio_at, row_at, saturation_fit, triode_fit

ROUNDS = 5
START = dict(current=1.1e-6, vref=0.74, vbq=0.065)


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


def point_at(temp, n6, n4, gates, pnp, mirror, state, scale=1.0):
    vt = thermal_voltage(temp)
    current, vref, vbq = state["current"], state["vref"], state["vbq"]
    ipg = mirror["x"]
    ratio = ratio_at(ipg, mirror["iout"], current, "m") * scale
    emitter = ratio_at(ipg, (mirror["ip1"] - mirror["isa"] + mirror["ip2"] - mirror["isd"]) / 2, current, "k_E")
    vth, k6 = saturation_fit(n6["x"], n6["id"], ratio * current, vt)
    vds, drain = grid(n4, "id4", gates)
    _, copy = grid(n4, "id4c", gates)
    beta4, abulk = triode_fit(vds, row_at(drain, vref, gates, "n4"), vref - vth, vt, vbq)
    beta4c, _ = triode_fit(vds, row_at(copy, vref, gates, "n4c"), vref - vth, vt, vbq)
    delta, gain_small, gain_large = pnp_curves(pnp["small"], pnp["large"])
    return Point(temp, vth, k6, beta4, abulk, beta4c, ratio, emitter, delta, gain_small, gain_large)


def build(temps, n6, n4, gates, pnp, mirror, offsets=None, scale=1.0):
    """One Point per temperature, fitted where the model's own solution sits; scale moves m to another code."""
    points = []
    for temp in temps:
        offset = offsets[temp] if offsets else 0.0
        state = dict(START)
        for _ in range(ROUNDS):
            point = point_at(temp, n6[temp], n4[temp], gates, {key: value[temp] for key, value in pnp.items()},
                             mirror[temp], state, scale)
            point.pair_offset = offset
            found = equations.solve(point)
            state = dict(current=found.current, vref=found.vref, vbq=found.vbq)
        points.append(point)
    return points


def solve(point):
    return equations.solve(point)
