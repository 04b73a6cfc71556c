import sys
from pathlib import Path

import numpy as np
import pytest

from brovtmeas import MeasureError, read_table

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from plots import code_curves, pin_span, read_codes, run_kind, run_name, tempco_data  # noqa: E402

CASES = Path(__file__).parent / "cases"
HEADER = "corner,code,temp_c,vref_v,source\n"
SWEEP = " -2.0e+01  7.35e-01\n  2.7e+01  7.34e-01\n  1.2e+02  7.36e-01\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def pin_sweep(path, top=3.3, vdd=lambda load: 1.8, vpin=lambda load: max(load - 1.25, 0.0)):
    loads = np.arange(0.3, top + 0.05, 0.1)
    rows = [(load, vpin(load), 4.0 + 0.5 * vpin(load), vdd(load)) for load in loads]
    text = "".join(
        f"{load:.4e} {pin:.4e} {load:.4e} {current:.4e} {load:.4e} {supply:.4e}\n"
        for load, pin, current, supply in rows
    )
    return read_table(write(path, text), ["vpin", "isink", "vdd"])


def tempco_run(spec, corner, core="* core, extracted by Magic\n"):
    write(spec / "tempco" / corner / "cells.spice", "* The cells of bench tempco\n" + core)
    write(spec / "tempco" / corner / "tempco.txt", SWEEP)


def test_codes_read_back_exactly():
    rows = read_codes(CASES / "plots_codes.csv")

    assert len(rows) == 7
    assert rows[1] == {"corner": "tt", "code": 31, "temp_c": -20.0, "vref_v": 0.8205, "source": "extracted"}
    assert rows[6] == {"corner": "ss_cold", "code": 16, "temp_c": 27.0, "vref_v": 0.7484, "source": "extracted"}


def test_code_curves_per_temperature():
    curves, source = code_curves(read_codes(CASES / "plots_codes.csv"))

    assert source == "extracted"
    assert sorted(curves) == [-20.0, 27.0, 120.0]
    np.testing.assert_array_equal(curves[120.0][0], [0, 31])
    np.testing.assert_array_equal(curves[120.0][1], [0.6471, 0.8229])


def test_code_curves_sorted_by_code(tmp_path):
    text = HEADER + "".join(f"tt,{code},{temp},0.{700 + code},model\n" for temp in (-20, 27, 120) for code in (31, 0))
    curves, _ = code_curves(read_codes(write(tmp_path / "codes.csv", text)))

    np.testing.assert_array_equal(curves[27.0][0], [0, 31])
    np.testing.assert_array_equal(curves[27.0][1], [0.7, 0.731])


@pytest.mark.parametrize(
    "text",
    [
        "",
        HEADER,
        "corner,code,temp,vref_v,source\ntt,0,27,0.65,model\n",
        HEADER + "tt,0,27,0.65\n",
        HEADER + "tt,32,27,0.65,model\n",
        HEADER + "tt,0,27,0.65,guess\n",
        HEADER + "tt,0,27,nan,model\n",
        HEADER + "tt,0,27,0.65,model\ntt,0,27,0.66,model\n",
    ],
)
def test_codes_reject_garbled_table(tmp_path, text):
    with pytest.raises(MeasureError):
        read_codes(write(tmp_path / "codes.csv", text))


def test_codes_reject_garbled_line_and_missing_file(tmp_path):
    with pytest.raises(MeasureError, match=":3:"):
        read_codes(CASES / "plots_codes_garbled.csv")
    with pytest.raises(MeasureError):
        read_codes(tmp_path / "absent.csv")


def test_code_curves_reject_mixed_sources_and_missing_temperature(tmp_path):
    mixed = (CASES / "plots_codes.csv").read_text().replace("tt,31,120,0.8229,extracted", "tt,31,120,0.8229,model")
    with pytest.raises(MeasureError, match="mix"):
        code_curves(read_codes(write(tmp_path / "mixed.csv", mixed)))

    short = HEADER + "tt,0,-20,0.65,model\ntt,31,-20,0.82,model\ntt,0,27,0.65,model\ntt,31,27,0.82,model\n"
    with pytest.raises(MeasureError, match="120 C"):
        code_curves(read_codes(write(tmp_path / "short.csv", short)))


@pytest.mark.parametrize(
    "name, expected",
    [
        ("tt", ("tt", None, None, None)),
        ("ss_cold_temp_-20_sample_3", ("ss_cold", None, -20.0, 3)),
        ("ff_hot_code_31_temp_120", ("ff_hot", 31, 120.0, None)),
        ("tt_sample_12", ("tt", None, None, 12)),
    ],
)
def test_run_names(name, expected):
    parsed = run_name(name)
    assert (parsed["corner"], parsed["code"], parsed["temp"], parsed["sample"]) == expected
    assert parsed["width"] is None


@pytest.mark.parametrize("name, width, temp", [("ss_cold_pd_width_1e-05_temp_-20", 1e-5, -20.0),
                                               ("ff_hot_pd_width_1e-07_temp_120.0", 1e-7, 120.0)])
def test_run_names_with_a_pulse_width(name, width, temp):
    parsed = run_name(name)
    assert (parsed["corner"], parsed["width"], parsed["temp"]) == (name.split("_pd")[0], width, temp)


@pytest.mark.parametrize("name", ["tt_temp_x", "ss_cold_sample_", "TT", "tt-temp-27", "tt_pd_width_x_temp_27",
                                  "tt_pd_width__temp_27"])
def test_run_names_reject_garbled(name):
    with pytest.raises(MeasureError):
        run_name(name)


def test_run_kind(tmp_path):
    extracted = write(tmp_path / "a" / "cells.spice", "* core, extracted by Magic\n.subckt core vdd\n")
    schematic = write(tmp_path / "b" / "cells.spice", ".subckt core vdd\n.ends\n.subckt ptat_core vdd vss\n.ends\n")

    assert run_kind(extracted.parent) == "extracted core"
    assert run_kind(schematic.parent) == "schematic"


def test_run_kind_rejects_unknown_and_missing(tmp_path):
    write(tmp_path / "a" / "cells.spice", ".subckt core vdd\n.ends\n")
    with pytest.raises(MeasureError):
        run_kind(tmp_path / "a")
    with pytest.raises(MeasureError):
        run_kind(tmp_path / "absent")


def test_tempco_data_reads_three_corners(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        tempco_run(tmp_path, corner)
    curves, kind = tempco_data(tmp_path)

    assert kind == "extracted core"
    np.testing.assert_array_equal(curves["ss_cold"]["x"], [-20.0, 27.0, 120.0])
    np.testing.assert_array_equal(curves["ss_cold"]["vref"], [0.735, 0.734, 0.736])


def test_tempco_data_rejects_missing_corner_garbled_sweep_and_mixed_runs(tmp_path):
    for corner in ("tt", "ss_cold"):
        tempco_run(tmp_path, corner)
    with pytest.raises(MeasureError, match="ff_hot"):
        tempco_data(tmp_path)

    tempco_run(tmp_path, "ff_hot", core=".subckt ptat_core vdd vss\n")
    with pytest.raises(MeasureError, match="mix"):
        tempco_data(tmp_path)

    tempco_run(tmp_path, "ff_hot")
    write(tmp_path / "tempco" / "ff_hot" / "tempco.txt", SWEEP + "  1.25e+02  7.3e-01  9\n")
    with pytest.raises(MeasureError):
        tempco_data(tmp_path)


def test_pin_span_from_low_end_to_vdd(tmp_path):
    span = pin_span(pin_sweep(tmp_path / "pin.txt"))

    assert span["vdd"] == 1.8
    assert len(span["vpin"]) == 17
    np.testing.assert_allclose(span["vpin"][[0, 1, -2, -1]], [0.3, 0.35, 1.75, 1.8], atol=1e-9)
    np.testing.assert_allclose(span["isink"][[0, 1, -1]], [4.15, 4.175, 4.9], atol=1e-9)


@pytest.mark.parametrize(
    "sweep, message",
    [
        ({"top": 2.9}, "short"),
        ({"vpin": lambda load: load + 0.1}, "starts at"),
        ({"vdd": lambda load: 1.8 if load < 2 else 1.62}, "vdd moves"),
        ({"vpin": lambda load: 0.5 if abs(load - 2.0) < 0.01 else max(load - 1.25, 0.0)}, "steadily"),
    ],
)
def test_pin_span_rejects_short_or_garbled_sweep(tmp_path, sweep, message):
    with pytest.raises(MeasureError, match=message):
        pin_span(pin_sweep(tmp_path / "pin.txt", **sweep))
