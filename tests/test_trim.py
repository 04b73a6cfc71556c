import math

import pytest

from brovtmeas import MeasureError
from brovtmeas.trim import best_code, neighbours, predict_code


def drift_line(crossing, slope=2e-3):
    return lambda code: slope * (code - crossing)


@pytest.mark.parametrize(
    "crossing, expected",
    [(11.3, 11), (11.7, 12), (0.2, 0), (40.0, 31), (-5.0, 0), (31.4, 31)],
)
@pytest.mark.parametrize("slope", [2e-3, -2e-3])
def test_predict_crossing_code(crossing, expected, slope):
    drift = drift_line(crossing, slope)

    assert predict_code(4, drift(4), 20, drift(20)) == expected
    assert predict_code(20, drift(20), 4, drift(4)) == expected


@pytest.mark.parametrize("crossing, expected", [(13.5, 14), (17.5, 17)])
def test_predict_tie_goes_to_mid_scale(crossing, expected):
    # a binary slope keeps both candidates exactly equal
    drift = drift_line(crossing, slope=2.0**-10)

    assert predict_code(4, drift(4), 20, drift(20)) == expected


def test_predict_within_given_codes():
    drift = drift_line(11.3)
    assert predict_code(0, drift(0), 7, drift(7), codes=range(8)) == 7


def test_predict_returns_int():
    drift = drift_line(9.1)
    assert type(predict_code(4, drift(4), 20, drift(20))) is int


@pytest.mark.parametrize(
    "arguments",
    [
        (8, 1e-3, 8, -1e-3),
        (4, 1e-3, 20, 1e-3),
        (4, math.nan, 20, 1e-3),
        (4, 1e-3, math.nan, 1e-3),
    ],
)
def test_predict_rejects_bad_points(arguments):
    with pytest.raises(MeasureError):
        predict_code(*arguments)


def test_best_code_first_and_last():
    table = {
        3: (0.860, 0.8621),
        9: (0.860, 0.8604),
        21: (0.860, 0.8573),
        27: (0.860, 0.8552),
    }
    best_first = {9: table[9], 3: table[3], 21: table[21], 27: table[27]}
    best_last = {3: table[3], 21: table[21], 27: table[27], 9: table[9]}

    assert best_code(table) == 9
    assert best_code(best_first) == 9
    assert best_code(best_last) == 9


def test_best_code_uses_magnitude():
    assert best_code({10: (0.860, 0.861), 22: (0.860, 0.8595)}) == 22
    assert best_code({10: (0.861, 0.860), 22: (0.8595, 0.860)}) == 22


def test_best_code_tie_goes_to_mid_scale_then_lower():
    pair = (0.860, 0.8605)

    assert best_code({13: pair, 17: pair}) == 17
    assert best_code({17: pair, 13: pair}) == 17
    assert best_code({18: pair, 14: pair}) == 14
    assert best_code({14: pair, 18: pair, 16: pair}) == 16


@pytest.mark.parametrize(
    "table",
    [{}, {4: (0.86, math.nan)}, {4: (math.nan, 0.86)}, {4: (0.86,)}, {4.5: (0.86, 0.87)}],
)
def test_best_code_rejects_bad_table(table):
    with pytest.raises(MeasureError):
        best_code(table)


@pytest.mark.parametrize(
    "code, expected",
    [(16, [15, 16, 17]), (0, [0, 1]), (31, [30, 31]), (1, [0, 1, 2])],
)
def test_neighbours(code, expected):
    assert neighbours(code) == expected


def test_neighbours_within_given_codes():
    assert neighbours(7, codes=range(8)) == [6, 7]


@pytest.mark.parametrize("code", [-1, 32, 2.5])
def test_neighbours_rejects_code_outside_range(code):
    with pytest.raises(MeasureError):
        neighbours(code)
