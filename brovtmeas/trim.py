from brovtmeas import MeasureError
from brovtmeas.checks import code_list, scalar, trim_code

CODES = range(32)
MID_SCALE = 16


def predict_code(code_a, drift_a, code_b, drift_b, codes=CODES):
    code_a = scalar(code_a, "code_a")
    code_b = scalar(code_b, "code_b")
    drift_a = scalar(drift_a, "drift_a")
    drift_b = scalar(drift_b, "drift_b")
    if code_a == code_b:
        raise MeasureError(f"both drift points are at code {code_a:g}")
    if drift_a == drift_b:
        raise MeasureError(f"drift {drift_a:g} V is the same at both codes, no slope")

    slope = (drift_b - drift_a) / (code_b - code_a)
    return min(
        code_list(codes),
        key=lambda candidate: (
            abs(drift_a + slope * (candidate - code_a)),
            abs(candidate - MID_SCALE),
            candidate,
        ),
    )


def best_code(table):
    if not table:
        raise MeasureError("empty trim table")

    ranked = []
    for key, entry in table.items():
        candidate = trim_code(key)
        try:
            cold, hot = entry
        except (TypeError, ValueError):
            raise MeasureError(f"code {candidate}: expected (v_cold, v_hot), got {entry!r}") from None
        cold = scalar(cold, f"code {candidate} v_cold")
        hot = scalar(hot, f"code {candidate} v_hot")
        ranked.append((abs(hot - cold), abs(candidate - MID_SCALE), candidate))
    return min(ranked)[2]


def neighbours(code, codes=CODES):
    allowed = code_list(codes)
    centre = trim_code(code)
    if centre not in allowed:
        raise MeasureError(f"code {centre} is outside {allowed[0]}..{allowed[-1]}")
    return [candidate for candidate in (centre - 1, centre, centre + 1) if candidate in allowed]
