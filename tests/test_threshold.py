import math

import numpy as np
import pytest

from brovtmeas import MeasureError
from brovtmeas.threshold import cc_threshold

VGS = np.arange(0.0, 1.8, 0.007)


def line_current(vgs, onset=0.3, gain=1e-5):
    return gain * np.clip(vgs - onset, 0.0, None)


@pytest.mark.parametrize(
    "w, l, expected",
    [(2.0, 1.0, 0.32), (1.0, 2.0, 0.305), (4.0, 0.5, 0.38)],
)
def test_threshold_on_known_line(w, l, expected):
    assert cc_threshold(VGS, line_current(VGS), w, l) == pytest.approx(expected, rel=1e-9)


def test_threshold_uses_magnitude():
    assert cc_threshold(VGS, -line_current(VGS), 2.0, 1.0) == pytest.approx(0.32, rel=1e-9)


def test_threshold_unit_current():
    result = cc_threshold(VGS, line_current(VGS), 1.0, 1.0, i_unit=1e-6)
    assert result == pytest.approx(0.4, rel=1e-9)


def test_threshold_first_crossing():
    vgs = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    ids = np.array([0.0, 150e-9, 50e-9, 300e-9, 400e-9])

    assert cc_threshold(vgs, ids, 1.0, 1.0) == pytest.approx(0.1 * 100 / 150, rel=1e-12)


def test_rejects_threshold_never_reached():
    with pytest.raises(MeasureError):
        cc_threshold(VGS, line_current(VGS, gain=1e-8), 100.0, 1.0)


def test_rejects_current_above_target_at_start():
    with pytest.raises(MeasureError):
        cc_threshold(VGS, line_current(VGS, onset=-0.5), 2.0, 1.0)


@pytest.mark.parametrize("w, l", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.nan, 1.0)])
def test_rejects_bad_geometry(w, l):
    with pytest.raises(MeasureError):
        cc_threshold(VGS, line_current(VGS), w, l)


def test_rejects_bad_sweeps():
    ids = line_current(VGS)

    with pytest.raises(MeasureError):
        cc_threshold(VGS[:-1], ids, 2.0, 1.0)
    with pytest.raises(MeasureError):
        cc_threshold(VGS[::-1], ids[::-1], 2.0, 1.0)
    with pytest.raises(MeasureError):
        cc_threshold([0.0], [0.0], 2.0, 1.0)

    ids[10] = np.nan
    with pytest.raises(MeasureError):
        cc_threshold(VGS, ids, 2.0, 1.0)
