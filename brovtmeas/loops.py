import numpy as np

from brovtmeas import MeasureError
from brovtmeas.checks import increasing, scalar
from brovtmeas.records import numeric_rows

LEAST_POINTS = 10
REFERENCE_HZ = 1.0


def read_run(path):
    # wrdata writes frequency, real part and imaginary part for each of two vectors
    rows = []
    for where, values in numeric_rows(path, 6, "(frequency, re, im of each of two vectors)"):
        if values[0] != values[3]:
            raise MeasureError(f"{where}: frequency columns disagree ({values[0]:g}, {values[3]:g})")
        rows.append(values)

    if len(rows) < LEAST_POINTS:
        raise MeasureError(f"{path} holds {len(rows)} points, at least {LEAST_POINTS} needed")
    data = np.array(rows)
    frequency = data[:, 0]
    increasing(frequency, f"{path} frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive, starts at {frequency[0]:g}")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def return_ratio(voltage_run, current_run):
    frequency, v1, i1 = (np.asarray(part) for part in voltage_run)
    other, v2, i2 = (np.asarray(part) for part in current_run)
    if frequency.shape != other.shape or not np.array_equal(frequency, other):
        raise MeasureError("the voltage and current injection runs have different frequencies")
    if not all(part.shape == frequency.shape for part in (v1, i1, v2, i2)):
        raise MeasureError("the injection runs hold vectors of unequal length")

    # tian's return ratio t = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), where v is the voltage at the
    # injected node and i the current through the series source, run 1 by voltage and run 2 by current injection
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
    if not np.all(np.isfinite(ratio)):
        raise MeasureError("the return ratio is not finite at every frequency")
    return frequency, ratio


def phase_deg(ratio):
    # the phase starts in (-270, 90] degrees, so a loop that is positive at the lowest
    # frequency starts near -180 whatever the sign of its small imaginary part
    phase = np.unwrap(np.angle(ratio))
    start = np.angle(ratio[0])
    if start > np.pi / 2:
        phase -= 2 * np.pi
    return np.degrees(phase)


def checked(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < LEAST_POINTS:
        raise MeasureError(f"expected two equal series of at least {LEAST_POINTS} points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise MeasureError("frequency or response contains NaN or inf")
    increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"frequency must be positive, starts at {frequency[0]:g}")
    return frequency, values


def gain_margin_db(ratio):
    # wherever t is real and negative, dc included for a loop that is positive there
    points = [abs(ratio[0])] if ratio[0].real < 0 else []
    imaginary = ratio.imag
    for index in np.flatnonzero(np.sign(imaginary[:-1]) * np.sign(imaginary[1:]) < 0):
        share = imaginary[index] / (imaginary[index] - imaginary[index + 1])
        value = ratio[index] + share * (ratio[index + 1] - ratio[index])
        if value.real < 0:
            points.append(abs(value))
    if not points:
        raise MeasureError("the return ratio is never real and negative, so it has no gain margin")
    return float(-20 * np.log10(max(points)))


def loop_figures(frequency, ratio):
    """T at the lowest frequency (low), its peak, and where it reaches unity: the least phase margin for a loop
    that is negative at DC (low > 0), or the gain margin for one that is positive there, which has no phase margin."""
    frequency, ratio = checked(frequency, ratio)
    gain = np.abs(ratio)
    peak, low = float(gain.max()), float(ratio[0].real)
    found = {"low": low, "peak": peak, "unity_hz": None, "pm_deg": None, "gm_db": None}
    if peak < 1:
        return found
    if gain[-1] >= 1:
        raise MeasureError(f"|T| is still {gain[-1]:.3g} at {frequency[-1]:g} Hz, so a crossing may lie above the sweep")

    # every unity crossing counts, and the least margin stands
    phase = phase_deg(ratio)
    log_f, log_gain = np.log(frequency), np.log(gain)
    crossings = []
    for index in np.flatnonzero((log_gain[:-1] >= 0) != (log_gain[1:] >= 0)):
        share = log_gain[index] / (log_gain[index] - log_gain[index + 1])
        unity = np.exp(log_f[index] + share * (log_f[index + 1] - log_f[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((float(margin), float(unity)))

    if low > 0:
        found["pm_deg"], found["unity_hz"] = min(crossings)
    else:
        found["unity_hz"] = min(unity for _, unity in crossings)
        found["gm_db"] = gain_margin_db(ratio)
    return found


def describe(found):
    head = f"T(0) {found['low']:.4g}"
    if found["unity_hz"] is None:
        return f"{head}, peak |T| {found['peak']:.4g}, never reaches unity"
    if found["pm_deg"] is None:
        return (f"{head}, positive at DC, unity at {found['unity_hz']:.4g} Hz, gain margin {found['gm_db']:.2f} dB, "
                "no phase margin")
    return f"{head}, unity at {found['unity_hz']:.4g} Hz, phase margin {found['pm_deg']:.2f} deg"


def loop_summary(breaks):
    """The least phase margin over the breaks that have one, the break that sets it, and the largest peak
    of the breaks that never reach unity (None if every break does)."""
    if not breaks:
        raise MeasureError("no breaks given")
    crossing, below = [], []
    for name, figures in breaks.items():
        try:
            peak, margin, unity = figures["peak"], figures["pm_deg"], figures["unity_hz"]
        except (TypeError, KeyError):
            raise MeasureError(f"break {name}: expected peak, unity_hz and pm_deg, got {figures!r}") from None
        peak = scalar(peak, f"break {name} peak")
        if margin is not None:
            crossing.append((scalar(margin, f"break {name} margin"), name))
        elif unity is None:
            below.append((peak, name))
    if not crossing:
        raise MeasureError("no break that is negative at DC reaches unity gain, so there is no phase margin to report")

    margin, limiting = min(crossing)
    output_peak = max(below)[0] if below else None
    return margin, limiting, output_peak


def peaking_db(frequency, response, reference_hz=REFERENCE_HZ):
    """Peak gain at and above reference_hz over the gain there, in dB."""
    frequency, response = checked(frequency, response)
    near = np.flatnonzero(np.isclose(frequency, reference_hz, rtol=1e-3, atol=0))
    if not near.size:
        raise MeasureError(f"the sweep has no point at {reference_hz:g} Hz")
    gain = np.abs(response[near[0]:])
    if gain[0] <= 0:
        raise MeasureError(f"the response is zero at {reference_hz:g} Hz")
    return float(20 * np.log10(gain.max() / gain[0]))


def worst_peaking(responses):
    if not responses:
        raise MeasureError("no responses given")
    return max((scalar(value, f"peaking of {name}"), name) for name, value in responses.items())
