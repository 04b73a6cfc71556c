import math
from pathlib import Path

import numpy as np
import pytest

from brovtmeas import MeasureError
from brovtmeas.loops import describe, loop_figures, loop_summary, peaking_db, read_run, return_ratio, worst_peaking

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(-3, 10, 521)
S = 2j * np.pi * FREQUENCY


def probe_runs(ratio, series=1e3, shunt=3e3):
    # a gain stage drives the probe through series, and shunt loads the far side
    gain = ratio * (series + shunt) / shunt
    far = -1 / (1 + gain + series / shunt)
    voltage_run = (FREQUENCY, far + 1, far / shunt)
    far = 1 / (1 / shunt + (1 + gain) / series)
    current_run = (FREQUENCY, far, far / shunt)
    return voltage_run, current_run


def two_pole(gain, first_hz, second_hz):
    ratio = gain / ((1 + S / (2 * np.pi * first_hz)) * (1 + S / (2 * np.pi * second_hz)))
    first, second = (2 * np.pi * hz for hz in (first_hz, second_hz))
    a, b = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - gain * gain))) / (2 * a))
    margin = 180 - math.degrees(math.atan(omega / first) + math.atan(omega / second))
    return ratio, omega / (2 * np.pi), margin


@pytest.mark.parametrize("series, shunt", [(1e3, 3e3), (5e5, 100.0)])
def test_tian_recovers_return_ratio(series, shunt):
    ratio, _, _ = two_pole(1000, 100, 150e3)
    positive = -0.6 / (1 + S / (2 * np.pi * 40e3))

    for expected in (ratio, positive):
        frequency, found = return_ratio(*probe_runs(expected, series, shunt))
        np.testing.assert_array_equal(frequency, FREQUENCY)
        np.testing.assert_allclose(found, expected, rtol=1e-5)


def test_two_pole_margin():
    ratio, unity, margin = two_pole(1000, 100, 150e3)

    found = loop_figures(*return_ratio(*probe_runs(ratio)))

    assert 55 < margin < 65
    assert found["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert found["unity_hz"] == pytest.approx(unity, rel=2e-3)
    assert found["peak"] == pytest.approx(1000, rel=1e-6)
    assert found["low"] == pytest.approx(1000, rel=1e-6)


def test_three_poles_past_minus_180_give_negative_margin():
    pole = 2 * np.pi * 1e3
    ratio = 100 / (1 + S / pole) ** 3
    omega = pole * math.sqrt(100 ** (2 / 3) - 1)

    found = loop_figures(FREQUENCY, ratio)

    assert found["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(omega / pole)), abs=0.1)
    assert found["pm_deg"] < -50


@pytest.mark.parametrize("sign", [1, -1])
def test_return_ratio_below_minus_one_gives_gain_margin_not_phase_margin(sign):
    pole = 2 * np.pi * 1e4
    ratio = -1.45 / (1 + sign * S / pole)

    found = loop_figures(*return_ratio(*probe_runs(ratio)))

    assert found["low"] == pytest.approx(-1.45, rel=1e-5)
    assert found["pm_deg"] is None
    assert found["gm_db"] == pytest.approx(-20 * math.log10(1.45), abs=1e-3)
    assert found["unity_hz"] == pytest.approx(1e4 * math.sqrt(1.45**2 - 1), rel=2e-3)
    text = describe(found)
    assert "T(0) -1.45," in text and "gain margin -3.23 dB" in text and "no phase margin" in text
    assert "deg" not in text


def test_positive_loop_that_reaches_unity_by_resonance_has_no_phase_margin():
    centre, damping = 2 * np.pi * 50e3, 0.1
    ratio = -0.6 * centre**2 / (S**2 + 2 * damping * centre * S + centre**2)

    found = loop_figures(FREQUENCY, ratio)

    assert found["peak"] > 2.5 and found["pm_deg"] is None
    assert found["gm_db"] == pytest.approx(-20 * math.log10(0.6), abs=1e-3)


def test_gain_margin_at_a_phase_crossing_above_dc():
    # three resonant pairs of q 5 bring t back to real and negative where each lags by 120 degrees
    centre, quality = 2 * np.pi * 1e4, 5.0
    ratio = -0.5 * (centre**2 / (S**2 + centre / quality * S + centre**2)) ** 3
    x = (1 / quality + math.sqrt(1 / quality**2 + 12)) / (2 * math.sqrt(3))
    crossing_gain = 0.5 / ((1 - x * x) ** 2 + (x / quality) ** 2) ** 1.5

    found = loop_figures(FREQUENCY, ratio)

    assert found["low"] == pytest.approx(-0.5, rel=1e-6)
    assert found["pm_deg"] is None
    assert found["gm_db"] == pytest.approx(-20 * math.log10(crossing_gain), abs=0.3)


def test_loop_negative_at_dc_gives_phase_margin():
    ratio, unity, margin = two_pole(50, 1e3, 1e6)

    found = loop_figures(*return_ratio(*probe_runs(ratio)))

    assert found["low"] == pytest.approx(50, rel=1e-5)
    assert found["gm_db"] is None
    assert found["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert describe(found) == f"T(0) 50, unity at {found['unity_hz']:.4g} Hz, phase margin {found['pm_deg']:.2f} deg"


def test_positive_loop_reports_peak_not_margin():
    centre, damping = 2 * np.pi * 50e3, 0.5
    ratio = -0.6 * centre**2 / (S**2 + 2 * damping * centre * S + centre**2)

    found = loop_figures(*return_ratio(*probe_runs(ratio)))

    assert found["pm_deg"] is None and found["unity_hz"] is None
    assert found["peak"] == pytest.approx(0.6 / (2 * damping * math.sqrt(1 - damping**2)), rel=1e-3)


def crossing(margin_deg):
    return {"low": 30.0, "peak": 30.0, "unity_hz": 1e5, "pm_deg": margin_deg, "gm_db": None}


def below(peak):
    return {"low": peak, "peak": peak, "unity_hz": None, "pm_deg": None, "gm_db": None}


def positive(low):
    return {"low": low, "peak": abs(low), "unity_hz": 1e5, "pm_deg": None, "gm_db": -20 * math.log10(abs(low))}


@pytest.mark.parametrize("order", ["first", "last"])
def test_least_margin_and_largest_peak(order):
    entries = [("a", positive(-1.42)), ("c", below(0.70)), ("d", crossing(63.9)), ("e", crossing(50.7)), ("b", below(0.08))]
    if order == "last":
        entries.reverse()

    assert loop_summary(dict(entries)) == (50.7, "e", 0.70)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_skips_a_break_positive_at_dc(order):
    breaks = {
        "a": loop_figures(FREQUENCY, -1.45 / (1 + S / (2 * np.pi * 1e5))),
        "c": loop_figures(FREQUENCY, -0.7 / (1 + S / (2 * np.pi * 1e4))),
        "d": loop_figures(FREQUENCY, two_pole(50, 1e3, 1e6)[0]),
    }
    margin, limiting, output_peak = loop_summary(dict(list(breaks.items())[::order]))

    assert limiting == "d"
    assert margin == pytest.approx(two_pole(50, 1e3, 1e6)[2], abs=0.1)
    assert output_peak == pytest.approx(0.7, rel=1e-6)


def test_only_a_break_positive_at_dc_reaching_unity_fails():
    with pytest.raises(MeasureError):
        loop_summary({"a": positive(-1.42), "c": below(0.70)})


def test_summary_from_two_pole_breaks_in_both_orders():
    slow, _, slow_margin = two_pole(1000, 100, 150e3)
    fast, _, fast_margin = two_pole(1000, 100, 60e3)
    breaks = {"slow": loop_figures(FREQUENCY, slow), "fast": loop_figures(FREQUENCY, fast)}

    for entries in (breaks, dict(reversed(list(breaks.items())))):
        margin, limiting, output_peak = loop_summary(entries)
        assert limiting == "fast"
        assert margin == pytest.approx(fast_margin, abs=0.1)
        assert margin < slow_margin - 5
        assert output_peak is None


def test_no_break_reaching_unity_fails():
    with pytest.raises(MeasureError):
        loop_summary({"b": below(0.08), "c": below(0.70)})


def test_crossing_above_the_sweep_fails():
    ratio = 1e9 / (1 + S / (2 * np.pi * 1e3))
    with pytest.raises(MeasureError):
        loop_figures(FREQUENCY, ratio)


def test_reads_a_wrdata_run():
    frequency, voltage, current = read_run(CASES / "loops_run.txt")

    assert len(frequency) == 14
    assert frequency[0] == 1e-3 and frequency[-1] == 1e10
    assert voltage[4] == pytest.approx(9.88891655e-01 - 3.19106197e-05j, rel=1e-12)
    assert current[4] == pytest.approx(-3.01024017e-07 - 8.08422595e-10j, rel=1e-12)


@pytest.mark.parametrize(
    "name",
    ["loops_nan_field.txt", "loops_short_row.txt", "loops_scale_mismatch.txt", "loops_bad_field.txt",
     "loops_few_points.txt", "empty.txt", "sweep.txt"],
)
def test_garbled_run_fails(name):
    with pytest.raises(MeasureError):
        read_run(CASES / name)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_run(tmp_path / "absent.txt")


def test_runs_at_different_frequencies_fail():
    voltage_run, (frequency, far, current) = probe_runs(two_pole(1000, 100, 150e3)[0])
    with pytest.raises(MeasureError):
        return_ratio(voltage_run, (frequency * 1.01, far, current))
    with pytest.raises(MeasureError):
        return_ratio(voltage_run, (frequency, far[:-1], current))


def test_singular_probe_fails():
    zeros = np.zeros_like(FREQUENCY, dtype=complex)
    with pytest.raises(MeasureError):
        return_ratio((FREQUENCY, zeros + 1, zeros), (FREQUENCY, zeros, zeros))


@pytest.mark.parametrize(
    "frequency, ratio",
    [
        (FREQUENCY[:5], np.ones(5)),
        (FREQUENCY, np.full(len(FREQUENCY), np.nan)),
        (FREQUENCY[::-1], np.ones(len(FREQUENCY))),
        (FREQUENCY - 1, np.ones(len(FREQUENCY))),
        (FREQUENCY, np.ones(10)),
    ],
)
def test_bad_series_fail(frequency, ratio):
    with pytest.raises(MeasureError):
        loop_figures(frequency, ratio)


@pytest.mark.parametrize(
    "breaks",
    [{}, {"a": None}, {"a": {"peak": 2.0}}, {"a": 45.0}, {"a": crossing(math.nan)}, {"a": crossing(45.0), "c": below("high")},
     {"a": {"peak": 30.0, "pm_deg": 45.0}}],
)
def test_bad_summary_input_fails(breaks):
    with pytest.raises(MeasureError):
        loop_summary(breaks)


def low_pass(quality, centre_hz=10e3, scale=1e6):
    centre = 2 * np.pi * centre_hz
    return scale * centre**2 / (S**2 + centre / quality * S + centre**2)


def quality_for(peaking):
    # a second-order low-pass peaks at q / sqrt(1 - 1 / (4 q^2)) for q above 1/sqrt(2)
    ratio = 10 ** (peaking / 20)
    return math.sqrt((ratio**2 + ratio * math.sqrt(ratio**2 - 1)) / 2)


@pytest.mark.parametrize("peaking", [0.0, 3.0])
def test_second_order_peaking(peaking):
    quality = 1 / math.sqrt(2) if peaking == 0 else quality_for(peaking)

    assert peaking_db(FREQUENCY, low_pass(quality)) == pytest.approx(peaking, abs=0.01)


@pytest.mark.parametrize("step", [10.0, 0.1])
def test_peaking_is_read_against_1_hz(step):
    # a step of 20 dB up or down near 10 mHz is no peaking
    response = low_pass(quality_for(3.0)) * (1 + S / (2 * np.pi * 1e-3)) / (1 + S / (2 * np.pi * 1e-3 * step))
    found = peaking_db(FREQUENCY, response)

    assert found == pytest.approx(3.0, abs=0.01)
    assert peaking_db(FREQUENCY[120:], response[120:]) == found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_peaking_in_both_orders(order):
    responses = {("vref", "nb"): 0.2, ("nb", "nb"): 1.4, ("vref", "pg"): 0.0, ("nb", "pg"): 0.9}

    assert worst_peaking(dict(list(responses.items())[::order])) == (1.4, ("nb", "nb"))


@pytest.mark.parametrize(
    "frequency, response",
    [
        (FREQUENCY[130:], low_pass(1.0)[130:]),
        (FREQUENCY, np.where(FREQUENCY > 1e3, np.nan, low_pass(1.0))),
        (FREQUENCY, low_pass(1.0) * (FREQUENCY > 2)),
        (FREQUENCY[::-1], low_pass(1.0)),
        (FREQUENCY, low_pass(1.0)[:-1]),
    ],
)
def test_bad_peaking_input_fails(frequency, response):
    with pytest.raises(MeasureError):
        peaking_db(frequency, response)


@pytest.mark.parametrize("responses", [{}, {("vref", "nb"): math.nan}, {("vref", "nb"): "flat"}, {("vref", "nb"): None}])
def test_bad_worst_peaking_input_fails(responses):
    with pytest.raises(MeasureError):
        worst_peaking(responses)


def test_garbled_injection_run_fails():
    with pytest.raises(MeasureError):
        read_run(CASES / "loops_inject_garbled.txt")


def test_reads_an_injection_run():
    frequency, at_vref, at_nb = read_run(CASES / "loops_inject_run.txt")

    assert len(frequency) == 11 and frequency[0] == 1.0
    assert at_vref[0] == pytest.approx(1.0408635764e06 - 3.2364139646e01j, rel=1e-12)
    assert at_nb[4] == pytest.approx(6.3316338647e05 - 1.2128517296e05j, rel=1e-12)
    assert peaking_db(frequency, at_vref) == 0.0
    assert peaking_db(frequency, at_nb) == 0.0
