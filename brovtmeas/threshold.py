import numpy as np

from brovtmeas import MeasureError
from brovtmeas.checks import increasing, pair, scalar, series


def cc_threshold(vgs, ids, w, l, i_unit=100e-9):
    vgs = series(vgs, "vgs")
    current = np.abs(series(ids, "ids"))
    pair(vgs, current, "vgs", "ids", least=2)
    increasing(vgs, "vgs")

    w = scalar(w, "w")
    l = scalar(l, "l")
    i_unit = scalar(i_unit, "i_unit")
    if w <= 0 or l <= 0 or i_unit <= 0:
        raise MeasureError(f"w {w:g}, l {l:g} and i_unit {i_unit:g} must be positive")

    target = i_unit * w / l
    if current[0] >= target:
        raise MeasureError(
            f"|ids| {current[0]:g} A at vgs {vgs[0]:g} V is already at or above {target:g} A"
        )
    reached = np.flatnonzero(current >= target)
    if reached.size == 0:
        raise MeasureError(f"|ids| never reaches {target:g} A (largest {current.max():g} A)")

    above = int(reached[0])
    below = above - 1
    slope = (vgs[above] - vgs[below]) / (current[above] - current[below])
    return float(vgs[below] + (target - current[below]) * slope)
