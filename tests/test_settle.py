import math

import numpy as np
import pytest

from brovtmeas import MeasureError
from brovtmeas.settle import last_fall, overshoot_pct, settle_time

TAU = 200e-9
STEP = 1e-9
TIMES = np.arange(0.0, 5e-6 + STEP / 2, STEP)


def exponential(initial, final, delay=0.0):
    elapsed = np.clip(TIMES - delay, 0.0, None)
    return final + (initial - final) * np.exp(-elapsed / TAU)


@pytest.mark.parametrize("initial", [0.0, 1.2])
def test_exponential_settling(initial):
    final = 0.86
    expected = TAU * math.log(100 * abs(initial - final) / final)

    result = settle_time(TIMES, exponential(initial, final), final)

    assert abs(result - expected) < STEP


def test_measured_from_start():
    final = 0.86
    waveform = exponential(0.0, final, delay=2e-6)
    expected = TAU * math.log(100.0)

    assert abs(settle_time(TIMES, waveform, final, start=2e-6) - expected) < STEP
    assert abs(settle_time(TIMES, waveform, final) - (2e-6 + expected)) < STEP


def test_tolerance_scales_band():
    final = 0.86
    expected = TAU * math.log(1000.0)

    result = settle_time(TIMES, exponential(0.0, final), final, tol=0.001)

    assert abs(result - expected) < STEP


def test_band_follows_supplied_final():
    # the record stops short of the running value, 0.891 V is the band edge
    times = np.linspace(0.0, 0.95e-6, 96)
    values = 0.8 + 0.1e6 * times

    assert settle_time(times, values, 0.9) == pytest.approx(0.91e-6, rel=1e-9)


def test_last_entry_into_band():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 1.05, 1.0, 1.0, 1.0]

    assert settle_time(times, values, 1.0) == pytest.approx(2.8, rel=1e-12)


def test_inside_band_from_start():
    values = np.full_like(TIMES, 0.86)
    values[:100] = 0.0

    assert settle_time(TIMES, np.full_like(TIMES, 0.86), 0.86) == 0.0
    assert settle_time(TIMES, values, 0.86, start=1e-6) == 0.0


def test_rejects_waveform_that_never_settles():
    with pytest.raises(MeasureError):
        settle_time(TIMES, exponential(0.0, 0.90), 0.86)
    with pytest.raises(MeasureError):
        settle_time(TIMES, 0.2 + 0.1e6 * TIMES, 0.86)


@pytest.mark.parametrize("final", [0.3, 1.2])
def test_rejects_final_outside_valid_range(final):
    with pytest.raises(MeasureError):
        settle_time(TIMES, exponential(0.0, final), final)


def test_valid_range_can_be_widened():
    result = settle_time(TIMES, exponential(0.0, 0.3), 0.3, valid=(0.0, 2.0))
    assert abs(result - TAU * math.log(100.0)) < STEP


def test_rejects_bad_records():
    values = exponential(0.0, 0.86)

    with pytest.raises(MeasureError):
        settle_time(TIMES[:-1], values, 0.86)
    with pytest.raises(MeasureError):
        settle_time(TIMES[::-1], values, 0.86)
    with pytest.raises(MeasureError):
        settle_time([0.0, 1e-9, 1e-9, 2e-9], [0.86] * 4, 0.86)
    with pytest.raises(MeasureError):
        settle_time([0.0], [0.86], 0.86)
    with pytest.raises(MeasureError):
        settle_time(TIMES, values, math.nan)
    with pytest.raises(MeasureError):
        settle_time(TIMES, values, 0.86, start=6e-6)

    values[50] = np.nan
    with pytest.raises(MeasureError):
        settle_time(TIMES, values, 0.86)


def pd_cycle(rise, fall, level=1.8, edge=1e-9):
    """pd high from rise to fall with linear edges, sampled every nanosecond."""
    up = np.clip((TIMES - rise) / edge, 0.0, 1.0)
    down = np.clip((TIMES - fall) / edge, 0.0, 1.0)
    return level * (up - down)


def test_last_fall_finds_the_release():
    # half-way down the 1 ns falling edge that starts at 3 us
    assert last_fall(TIMES, pd_cycle(1e-6, 3e-6), 0.9) == pytest.approx(3e-6 + 0.5e-9, abs=1e-12)


def test_last_fall_takes_the_later_of_two_pulses():
    pulses = pd_cycle(0.5e-6, 1e-6) + pd_cycle(2e-6, 4e-6)

    assert last_fall(TIMES, pulses, 0.9) == pytest.approx(4e-6 + 0.5e-9, abs=1e-12)


def test_last_fall_ignores_a_rising_edge():
    # a record that only rises through the level has no release in it
    rising = pd_cycle(1e-6, 10.0)
    with pytest.raises(MeasureError, match="above"):
        last_fall(TIMES, rising, 0.9)
    with pytest.raises(MeasureError, match="never falls"):
        last_fall(TIMES, np.zeros_like(TIMES), 0.9)


def test_wakeup_from_the_release():
    # vref settles with tau from the release at 2 us, measured from pd's fall, not from the record's start
    final = 0.72
    vref = exponential(0.0, final, delay=2e-6 + 0.5e-9)
    released = last_fall(TIMES, pd_cycle(0.0, 2e-6), 0.9)

    assert settle_time(TIMES, vref, final, start=released) == pytest.approx(TAU * math.log(100.0), abs=STEP)


@pytest.mark.parametrize("times, values", [([0.0], [0.0]), ([0.0, 1.0, 2.0], [1.8, float("nan"), 0.0]),
                                           ([0.0, 2.0, 1.0], [1.8, 1.8, 0.0]), ([0.0, 1.0], [1.8])])
def test_last_fall_refuses_garbled_records(times, values):
    with pytest.raises(MeasureError):
        last_fall(times, values, 0.9)


def test_overshoot_of_a_known_peak():
    assert overshoot_pct([0.0, 0.5, 0.88, 0.81, 0.8], 0.8) == pytest.approx(10.0)
    assert overshoot_pct([0.0, 0.5, 0.96, 0.8], 0.8) == pytest.approx(20.0)


def test_no_overshoot_is_zero():
    assert overshoot_pct([0.0, 0.4, 0.79, 0.8], 0.8) == 0.0


def test_overshoot_of_a_ringing_record_takes_its_highest_peak():
    times = np.linspace(0, 10e-6, 2001)
    values = 0.8 * (1 - np.exp(-times / 1e-6) * np.cos(2 * np.pi * times / 2e-6))
    expected = (np.max(values) - 0.8) / 0.8 * 100
    assert overshoot_pct(values, 0.8) == pytest.approx(expected)
    assert 30 < expected < 50


@pytest.mark.parametrize("values, final", [([0.8], 0.8), ([0.1, float("nan"), 0.8], 0.8), ([0.1, 0.8], 0.0),
                                           ([0.1, 0.8], -0.8), ([], 0.8)])
def test_overshoot_rejects_bad_input(values, final):
    with pytest.raises(MeasureError):
        overshoot_pct(values, final)
