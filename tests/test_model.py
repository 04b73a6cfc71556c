import math
from pathlib import Path

import numpy as np
import pytest

from brovtmeas import MeasureError
from brovtmeas.netlist import Netlist, flatten
from model import equations
from model.blocks import Blocks
from model.equations import Point, overdrive_first_order, saturation, thermal_voltage, triode
from model.fit import level_at, log_curve, ratio_at, row_at, saturation_fit, triode_fit
from model.reference import crossing, grid
from model.spread import code_from_drift, predicted_sigma, sensitivities
from tools.codes_table import gather, per_code, summary
from tools.datasheet_tables import model_runs, table
from tools.model_report import collect, compare

ROOT = Path(__file__).resolve().parents[1]
VT = thermal_voltage(27)


def schematic():
    return "\n".join((ROOT / f"cells/{name}.spice").read_text() for name in ("core", "ptat_core", "out_pair"))


def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(0.025865, abs=2e-6)
    assert thermal_voltage(-20) < thermal_voltage(120)


def test_saturation_fit_finds_threshold_and_constant():
    voltage = np.arange(0.3, 1.2, 0.002)
    current = saturation(np.clip(voltage - 0.55, 0, None), 60e-6, VT)
    vth, k6 = saturation_fit(voltage, current, 2e-6, VT)
    assert vth == pytest.approx(0.55, abs=2e-4)
    assert k6 == pytest.approx(60e-6, rel=2e-3)


def test_saturation_fit_fails_on_a_falling_sweep():
    voltage = np.arange(0.3, 1.2, 0.002)
    with pytest.raises(MeasureError):
        saturation_fit(voltage, saturation(np.clip(0.55 - voltage + 0.6, 0, None), 60e-6, VT), 2e-6, VT)


def test_saturation_fit_fails_out_of_range_and_on_nan():
    voltage = np.arange(0.3, 0.6, 0.002)
    current = saturation(np.clip(voltage - 0.55, 0, None), 60e-6, VT)
    with pytest.raises(MeasureError):
        saturation_fit(voltage, current, 2e-6, VT)
    current[10] = np.nan
    with pytest.raises(MeasureError):
        saturation_fit(voltage, current, 1e-8, VT)


def test_triode_fit_finds_beta_and_abulk():
    vds = np.arange(0, 0.2, 0.0025)
    current = triode(0.2, vds, 180e-6, 1.45, VT)
    beta, abulk = triode_fit(vds, current, 0.2, VT, 0.06)
    assert beta == pytest.approx(180e-6, rel=1e-6)
    assert abulk == pytest.approx(1.45, rel=1e-6)


def test_triode_fit_needs_points_and_a_positive_overdrive():
    vds = np.arange(0, 0.2, 0.0025)
    current = triode(0.2, vds, 180e-6, 1.45, VT)
    with pytest.raises(MeasureError):
        triode_fit(vds, current, -0.1, VT, 0.06)
    with pytest.raises(MeasureError):
        triode_fit(vds[:3], current[:3], 0.2, VT, 0.06)
    with pytest.raises(MeasureError):
        triode_fit(vds, -current, 0.2, VT, 0.06)


def test_level_and_ratio_on_known_curves():
    current = np.linspace(0.5e-6, 2e-6, 16)
    assert ratio_at(current, 2.02 * current, 1.1e-6, "m") == pytest.approx(2.02)
    assert ratio_at(current, 0.5 * current, 1.1e-6, "m") == pytest.approx(0.5)
    voltage = np.linspace(0, 1, 11)
    assert level_at(voltage, np.exp(voltage * 10) * 1e-9, 1e-9 * math.exp(4.5), "x") == pytest.approx(0.45)
    with pytest.raises(MeasureError):
        ratio_at(current, 2.02 * current, 3e-6, "m")
    with pytest.raises(MeasureError):
        log_curve(current[::-1], current, "m")


def test_row_between_rows():
    rows = np.array([0.5, 0.6])
    table = np.array([[1.0, 2.0], [3.0, 6.0]])
    assert row_at(table, 0.55, rows, "n4") == pytest.approx([2.0, 4.0])
    with pytest.raises(MeasureError):
        row_at(table, 0.7, rows, "n4")
    with pytest.raises(MeasureError):
        row_at(table[:1], 0.55, rows, "n4")


def test_grid_splits_a_two_sweep_table():
    inner = np.tile([0.0, 0.1, 0.2], 2)
    table = {"x": inner, "id": np.arange(6.0)}
    scale, values = grid(table, "id", [0.5, 0.6])
    assert list(scale) == [0.0, 0.1, 0.2]
    assert values.tolist() == [[0, 1, 2], [3, 4, 5]]
    with pytest.raises(MeasureError):
        grid(table, "id", [0.5, 0.6, 0.7])


def test_crossing_in_either_direction():
    x = np.linspace(-1e-3, 3e-3, 17)
    assert crossing(x, x - 0.7e-3, "pair") == pytest.approx(0.7e-3)
    assert crossing(x, 0.7e-3 - x, "pair") == pytest.approx(0.7e-3)
    with pytest.raises(MeasureError):
        crossing(x, x + 5e-3, "pair")


def flat_point(**changes):
    """One unit device for N4 and N6, no base current and a constant V_T ln 8."""
    vt = thermal_voltage(changes.get("temp_c", 27))
    values = dict(temp_c=27, vth=0.55, k6=180e-6 / (2 * 1.45), beta4=180e-6, abulk=1.45, beta4c=180e-6,
                  mirror=2.02, emitter=1.25, delta_veb=lambda current: vt * math.log(8),
                  gain_small=lambda current: 1e12, gain_large=lambda current: 1e12)
    values.update(changes)
    return Point(**values)


def test_solution_matches_the_closed_form():
    found = equations.solve(flat_point())
    expected = 0.55 + overdrive_first_order(2.02, 1.45, VT * math.log(8), VT)
    assert found.vref == pytest.approx(expected, abs=1e-6)
    assert found.vbq == pytest.approx(VT * math.log(8), abs=1e-9)


def test_mirror_and_pair_offset_move_vref_their_own_way():
    base = equations.solve(flat_point()).vref
    assert equations.solve(flat_point(mirror=2.2)).vref > base + 0.01
    # ea above ed lowers v(bq), so the overdrive falls by several times the offset
    lower = equations.solve(flat_point(pair_offset=1e-3)).vref
    assert -8e-3 < lower - base < -3e-3
    higher = equations.solve(equations.with_offsets(flat_point(), pair=-1e-3)).vref
    assert 3e-3 < higher - base < 8e-3


def test_base_current_raises_vbq():
    point = flat_point(gain_small=lambda current: 10.0, gain_large=lambda current: 10.0)
    found = equations.solve(point)
    assert found.vbc > 1e-3
    assert found.vbq == pytest.approx(VT * math.log(8) + found.vbc, abs=1e-9)


def test_no_running_state_fails():
    with pytest.raises(MeasureError):
        equations.solve(flat_point(mirror=0.5))


def units(devices):
    return sum(float(dict(token.split("=") for token in device.tokens if "=" in token)["w"]) for device in devices)


def test_blocks_of_the_schematic():
    blocks = Blocks(schematic())
    assert len(blocks.n4) == len(blocks.n4c) == len(blocks.n6) == 3
    # pg units come in fingers of two, and an odd count ends in a finger of one
    assert units(blocks.pf) == 50 and len(blocks.pf) == 25
    assert units(blocks.legs["p1"]) == units(blocks.legs["p2"]) == 75 and len(blocks.legs["p1"]) == 38
    assert len(blocks.injector) == 1
    assert blocks.emitters == {"small": 1, "large": 8}
    assert blocks.nets["sg"] == "sg"
    assert len(blocks.sinks["a"]) == len(blocks.sinks["d"]) == 3
    deck = blocks.n6_deck()
    assert "vref" not in deck and deck.count("sky130_fd_pr__nfet_01v8 ") == 3


def test_flatten_keeps_two_nets_of_one_name_apart():
    text = """.subckt leaf a b
x1 a n b b sky130_fd_pr__nfet_01v8 w=1 l=1
x2 n n b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends leaf
.subckt top a b
xone a b leaf
xtwo a b leaf
.ends top
"""
    with pytest.raises(MeasureError):
        flatten(Netlist(text), "top")
    assert len(flatten(Netlist(text), "leaf").elements) == 2


def test_sensitivity_spread_is_the_root_sum_of_squares():
    assert predicted_sigma({"a": 2.0, "b": -3.0}, {"a": 1.0, "b": 1.0}) == pytest.approx(math.sqrt(13))
    assert predicted_sigma({"a": 2.0, "b": 0.0}, {"a": 0.5, "b": 9.0}) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        predicted_sigma({"a": 2.0}, {"a": 1.0, "b": 1.0})
    with pytest.raises(MeasureError):
        predicted_sigma({"a": 2.0}, {"a": float("nan")})
    with pytest.raises(MeasureError):
        predicted_sigma({"a": 2.0}, {"a": -1.0})


def test_code_from_drift_follows_the_sign_of_the_slope():
    assert code_from_drift(-3.2e-3, 1e-3) == 19
    assert code_from_drift(3.2e-3, 1e-3) == 13
    assert code_from_drift(3.2e-3, -1e-3) == 19
    assert code_from_drift(-40e-3, 1e-3) == 31
    assert code_from_drift(40e-3, 1e-3) == 0
    with pytest.raises(MeasureError):
        code_from_drift(1e-3, 0.0)
    with pytest.raises(MeasureError):
        code_from_drift("x", 1e-3)


def test_sensitivities_have_the_derivation_signs():
    found = sensitivities(flat_point(), flat_point(temp_c=-20), flat_point(temp_c=120))
    assert found["n6 threshold"][0] > 0.9
    assert found["mirror ratio m"][0] > 0.05
    assert found["sensing pair"][0] < -3
    assert found["pnp area ratio"][0] > 3
    # the overdrive is ptat, so a larger m also steepens the drift
    assert found["mirror ratio m"][1] > 0


def test_model_report_on_a_known_run():
    model, samples = collect(ROOT / "tests/cases/model_run")
    assert sorted(samples["tt"]) == [1, 2, 3]
    [row] = compare(model, samples)
    assert row["simulated_mv"] == pytest.approx(4.0)
    assert row["predicted_mv"] == 2.5
    assert row["pairs"] == [(1, 17, 17), (2, 14, 15), (3, 19, 20)]
    assert (row["exact"], row["near"]) == (1, 3)


def test_model_report_fails_without_runs(tmp_path):
    with pytest.raises(MeasureError):
        collect(tmp_path)
    (tmp_path / "spec/model/tt").mkdir(parents=True)
    (tmp_path / "spec/model/tt/command.log").write_text("sigma_mv = 2.5\n")
    (tmp_path / "spec/trim/tt_sample_1").mkdir(parents=True)
    (tmp_path / "spec/trim/tt_sample_1/command.log").write_text("code = 17\n")
    with pytest.raises(MeasureError):
        collect(tmp_path)


def test_codes_table_on_a_known_run(tmp_path):
    rows, table = gather(ROOT / "tests/cases/codes_run")
    assert len(rows) == 8
    [(corner, worst, low, high)] = summary(table)
    assert corner == "tt"
    assert worst == pytest.approx(0.8e-3)
    assert low == pytest.approx(-17.3e-3)
    assert high == pytest.approx(14.9e-3)


def test_codes_per_code_on_a_known_run():
    _, table = gather(ROOT / "tests/cases/codes_run")
    [(low, vref0, drift0, error0), (high, vref31, drift31, error31)] = per_code(table, at=-20.0)
    assert (low, high) == (0, 31)
    assert vref0 == {"tt": pytest.approx(0.6825)} and vref31 == {"tt": pytest.approx(0.7759)}
    assert drift0["tt"] == pytest.approx(-17.3e-3) and drift31["tt"] == pytest.approx(14.9e-3)
    assert error0["tt"] == pytest.approx(0.8e-3) and error31["tt"] == pytest.approx(0.8e-3)
    # the largest error found at the cold end as well as at the hot end
    table[("tt", 0, -20.0, "model")] = 0.6845
    assert per_code(table, at=-20.0)[0][3]["tt"] == pytest.approx(2.0e-3)
    table[("tt", 31, 120.0, "model")] = 0.7938
    assert per_code(table, at=120.0)[1][3]["tt"] == pytest.approx(3.0e-3)


def test_codes_per_code_fails_without_its_temperature_or_model():
    _, table = gather(ROOT / "tests/cases/codes_run")
    with pytest.raises(MeasureError, match="27"):
        per_code(table)
    del table[("tt", 31, 120.0, "model")]
    with pytest.raises(MeasureError, match="model lacks"):
        per_code(table, at=-20.0)


def test_codes_table_fails_on_garbled_rows(tmp_path):
    folder = tmp_path / "spec/codes/tt"
    folder.mkdir(parents=True)
    (folder / "codes.csv").write_text("corner,code,temp_c,vref_v,source\ntt,0,-20,x,model\n")
    with pytest.raises(MeasureError):
        gather(tmp_path)
    (folder / "codes.csv").write_text("corner,code,temp_c,vref_v,source\ntt,0,-20,0.68,model\ntt,0,120,0.66,model\n")
    with pytest.raises(MeasureError):
        summary(gather(tmp_path)[1] | {("tt", 0, -20, "extracted"): 0.68})
    with pytest.raises(MeasureError):
        gather(tmp_path / "nothing")


def test_datasheet_table_rows_and_a_missing_run(tmp_path):
    lines = table(["Row", "tt"], [["agree", "0.7"], ["vref", "0.734"]], [50, 50])
    assert lines[:4] == [".. list-table::", "   :header-rows: 1", "   :widths: 50 50", ""]
    assert lines[4:10] == ["   * - Row", "     - tt", "   * - agree", "     - 0.7", "   * - vref", "     - 0.734"]
    with pytest.raises(MeasureError):
        model_runs(tmp_path)
