from brovtmeas import MeasureError
from brovtmeas.checks import increasing, pair, scalar, series

SPAN_TOLERANCE = 0.01


def box_tc_ppm(temps, values, span=(-20.0, 120.0)):
    temps = series(temps, "temps")
    values = series(values, "values")
    pair(temps, values, "temps", "values", least=3)
    increasing(temps, "temps")

    cold, hot = (scalar(end, "span") for end in span)
    if hot <= cold:
        raise MeasureError(f"span {span} is empty")

    # points outside the span are left out of the box
    inside = (temps >= cold - SPAN_TOLERANCE) & (temps <= hot + SPAN_TOLERANCE)
    temps, values = temps[inside], values[inside]
    if len(temps) < 3:
        raise MeasureError(f"{len(temps)} points inside {cold:g}..{hot:g} C, at least 3 needed")
    if temps[0] > cold + SPAN_TOLERANCE or temps[-1] < hot - SPAN_TOLERANCE:
        raise MeasureError(
            f"sweep {temps[0]:g}..{temps[-1]:g} C does not cover {cold:g}..{hot:g} C"
        )

    mean = values.mean()
    if mean <= 0:
        raise MeasureError(f"mean value {mean:g} is not positive")
    return float((values.max() - values.min()) / (mean * (temps[-1] - temps[0])) * 1e6)
