import math

import pytest

from brovtmeas import MeasureError
from brovtmeas.headroom import least_margin

WORST = ("mp3", (-0.25, -0.20))
OTHERS = [("mn1", (0.30, 0.12)), ("mp1", (-0.40, -0.15)), ("mn2", (0.62, 0.09))]


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_device(order):
    entries = [WORST] + OTHERS if order == "first" else OTHERS + [WORST]

    margin, name = least_margin(dict(entries))

    assert name == "mp3"
    assert margin == pytest.approx(0.05, rel=1e-9)


def test_nmos_worst():
    margin, name = least_margin({"mp1": (-0.40, -0.15), "mn4": (0.16, 0.13)})

    assert name == "mn4"
    assert margin == pytest.approx(0.03, rel=1e-9)


def test_zero_vds_is_allowed():
    margin, name = least_margin({"mn1": (0.0, 0.1), "mp1": (-0.4, -0.1)})

    assert name == "mn1"
    assert margin == pytest.approx(-0.1, rel=1e-9)


def test_triode_gives_negative_margin():
    margin, name = least_margin(dict(OTHERS + [("mn9", (0.05, 0.12))]))

    assert name == "mn9"
    assert margin == pytest.approx(-0.07, rel=1e-9)


@pytest.mark.parametrize(
    "devices",
    [
        {},
        {"mp1": (0.40, -0.15)},
        {"mn1": (0.30, -0.12)},
        {"mn1": (math.nan, 0.12)},
        {"mn1": (0.30, math.nan)},
        {"mn1": (0.30,)},
    ],
)
def test_rejects_bad_devices(devices):
    with pytest.raises(MeasureError):
        least_margin(devices)
