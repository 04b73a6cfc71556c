from pathlib import Path

import numpy as np
import pytest

from brovtmeas import MeasureError
from brovtmeas.records import read_table, read_values

CASES = Path(__file__).parent / "cases"


def test_table_columns_in_order():
    table = read_table(CASES / "sweep.txt", ["vref", "ids"])

    assert sorted(table) == ["ids", "vref", "x"]
    np.testing.assert_array_equal(table["x"], [-20.0, 50.0, 120.0])
    np.testing.assert_array_equal(table["vref"], [0.864, 0.861, 0.8625])
    np.testing.assert_array_equal(table["ids"], [1.0e-6, 1.05e-6, 1.1e-6])


def test_table_accepts_string_path():
    table = read_table(str(CASES / "sweep.txt"), ("vref", "ids"))
    assert table["vref"][1] == 0.861


@pytest.mark.parametrize(
    "name",
    ["empty.txt", "short_row.txt", "bad_field.txt", "nan_field.txt", "scale_mismatch.txt"],
)
def test_table_rejects_garbled_file(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["vref", "ids"])


def test_table_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt", ["vref"])


def test_table_rejects_wrong_vector_count():
    with pytest.raises(MeasureError):
        read_table(CASES / "sweep.txt", ["vref"])
    with pytest.raises(MeasureError):
        read_table(CASES / "sweep.txt", ["vref", "ids", "iq"])


@pytest.mark.parametrize("columns", [[], ["vref", "vref"], ["x", "vref"]])
def test_table_rejects_bad_names(columns):
    with pytest.raises(MeasureError):
        read_table(CASES / "sweep.txt", columns)


def test_table_is_a_measure_error_and_value_error():
    assert issubclass(MeasureError, ValueError)


def test_values_from_simulator_output():
    values = read_values((CASES / "meas_output.txt").read_text())

    assert values == {"vref_v": 0.8612, "tsettle": 1.234e-6, "iq_a": 1.2e-6}


def test_values_plain_print_line():
    assert read_values("vref_v = 8.61e-01\n") == {"vref_v": 0.861}


def test_values_required_names():
    text = "vref_v = 8.61e-01\n"
    assert read_values(text, required=["VREF_V"]) == {"vref_v": 0.861}
    with pytest.raises(MeasureError):
        read_values(text, required=["tsettle"])


def test_values_rejects_failed_measurement():
    with pytest.raises(MeasureError):
        read_values((CASES / "meas_failed.txt").read_text())


@pytest.mark.parametrize(
    "text",
    ["vref_v = nan\n", "vref_v = 8.61e-01V\n", "vref_v =\n", "vref_v = inf\n"],
)
def test_values_rejects_garbled_number(text):
    with pytest.raises(MeasureError):
        read_values(text)


def test_values_rejects_output_without_values():
    with pytest.raises(MeasureError):
        read_values("Circuit: brovt reference\n\nDoing analysis at TEMP = 27.0\n")
    with pytest.raises(MeasureError):
        read_values("")
