import numpy as np
import pytest

from brovtmeas import MeasureError
from brovtmeas.boxtc import box_tc_ppm

TEMPS = np.arange(-20.0, 120.0 + 1e-9, 5.0)


@pytest.mark.parametrize("slope", [-50e-6, 50e-6])
def test_linear_reference(slope):
    # centred on 50 C so the mean is exactly 0.86 V
    values = 0.86 + slope * (TEMPS - 50.0)

    assert box_tc_ppm(TEMPS, values) == pytest.approx(abs(slope) / 0.86 * 1e6, rel=1e-9)


@pytest.mark.parametrize("curvature", [-2e-7, 2e-7])
def test_curved_reference(curvature):
    offsets = TEMPS - 50.0
    values = 0.86 + curvature * offsets**2
    mean = 0.86 + curvature * sum(offset**2 for offset in offsets) / len(offsets)
    expected = abs(curvature) * 70.0**2 / (mean * 140.0) * 1e6

    assert box_tc_ppm(TEMPS, values) == pytest.approx(expected, rel=1e-9)


def test_points_outside_span_are_ignored():
    temps = np.concatenate(([-40.0, -30.0], TEMPS, [125.0]))
    values = 0.86 - 50e-6 * (temps - 50.0)

    assert box_tc_ppm(temps, values) == pytest.approx(50e-6 / 0.86 * 1e6, rel=1e-9)


def test_custom_span():
    temps = np.linspace(0.0, 100.0, 11)
    values = 1.0 + 1e-5 * temps

    assert box_tc_ppm(temps, values, span=(0.0, 100.0)) == pytest.approx(
        1e-5 * 100.0 / (1.0005 * 100.0) * 1e6, rel=1e-9
    )


def test_ends_within_tolerance():
    temps = TEMPS.copy()
    temps[0], temps[-1] = -20.005, 120.005
    values = np.full_like(temps, 0.86)
    values[3] = 0.87
    expected = 0.01 / ((0.86 + 0.01 / len(temps)) * 140.01) * 1e6

    assert box_tc_ppm(temps, values) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "temps",
    [np.arange(0.0, 121.0, 10.0), np.arange(-20.0, 101.0, 10.0), np.linspace(-19.98, 120.0, 15), np.linspace(-20.0, 119.98, 15)],
)
def test_rejects_sweep_short_of_span(temps):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, np.full_like(temps, 0.86))


def test_rejects_two_points():
    with pytest.raises(MeasureError):
        box_tc_ppm([-20.0, 120.0], [0.86, 0.861])


def test_rejects_length_mismatch():
    with pytest.raises(MeasureError):
        box_tc_ppm(TEMPS, np.full(len(TEMPS) - 1, 0.86))


def test_rejects_nan():
    values = np.full_like(TEMPS, 0.86)
    values[4] = np.nan
    with pytest.raises(MeasureError):
        box_tc_ppm(TEMPS, values)


def test_rejects_unordered_temperatures():
    temps = TEMPS.copy()
    temps[[3, 4]] = temps[[4, 3]]
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, np.full_like(temps, 0.86))
    with pytest.raises(MeasureError):
        box_tc_ppm([-20.0, 50.0, 50.0, 120.0], [0.86] * 4)


def test_rejects_non_positive_mean():
    with pytest.raises(MeasureError):
        box_tc_ppm(TEMPS, np.full_like(TEMPS, -0.86))
    with pytest.raises(MeasureError):
        box_tc_ppm(TEMPS, np.zeros_like(TEMPS))
