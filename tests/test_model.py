import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from brovtmeas import MeasureError
from brovtmeas.netlist import Netlist, flatten
from model import equations
from model.blocks import Blocks, count_slips, series_units
from model.equations import Point, overdrive_first_order, saturation, thermal_voltage, triode
from model.fit import (level_at, log_curve, ratio_at, row_at, saturation_fit, saturation_span_fit, threshold_and_beta,
                       triode_fit, triode_span_fit, triode_threshold_fit)
from model.reference import CURRENT_SPAN, GATE_SPAN, VBQ_SPAN, coverage, crossing, grid
from model.spread import (code_from_drift, drift_error, drift_sigma_of, offsets_from, root_sum_square, sensitivities,
                          sigma_of)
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
    mirror, emitter = values["mirror"], values["emitter"]
    values.update(mirror=lambda current: mirror, emitter=lambda current: emitter)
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


def test_root_sum_square():
    assert root_sum_square({"a": 2.0, "b": 3.0}) == pytest.approx(math.sqrt(13))
    assert root_sum_square({"a": 1.0, "b": 0.0}) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        root_sum_square({"a": float("nan")})
    with pytest.raises(MeasureError):
        root_sum_square({"a": -1.0})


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
    found = sensitivities({-20: flat_point(temp_c=-20), 27: flat_point(), 120: flat_point(temp_c=120)})
    assert found["n6 threshold"][27] > 0.9
    assert found["mirror ratio m"][27] > 0.05
    assert found["sensing pair"][27] < -3
    assert found["pnp area ratio"][27] > 3
    # a higher n4 threshold starves n4, so the loop settles at less current and a lower vref; a larger beta feeds it
    assert found["n4 threshold"][27] < -1
    assert found["n4 beta"][27] > 1e-3
    # the overdrive is ptat, so a larger m also steepens the drift
    assert found["mirror ratio m"][120] > found["mirror ratio m"][-20]


def test_model_report_on_a_known_run():
    model, samples, nominal = collect(ROOT / "tests/cases/model_run")
    assert sorted(samples["tt"]) == [1, 2, 3]
    assert nominal == {"tt": 16}
    [row] = compare(model, samples, nominal)
    assert row["simulated_mv"] == pytest.approx(4.0)
    assert row["predicted_mv"] == 2.5
    # drift_mid_mv of the three samples is -1.2, 2.4 and -2.6 mV
    assert row["simulated_drift_mv"] == pytest.approx(2.57941, abs=1e-5)
    assert row["predicted_drift_mv"] == 1.5
    assert (row["model_code"], row["trim_code"]) == (17, 16)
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


def test_model_report_fails_without_the_nominal_trim_run(tmp_path):
    shutil.copytree(ROOT / "tests/cases/model_run", tmp_path / "run")
    shutil.rmtree(tmp_path / "run/spec/trim/tt")
    with pytest.raises(MeasureError, match="without a mismatch sample at tt"):
        collect(tmp_path / "run")
    (tmp_path / "run/spec/trim/tt").mkdir()
    (tmp_path / "run/spec/trim/tt/command.log").write_text("drift_mid_mv = 0.1\n")
    with pytest.raises(MeasureError):
        collect(tmp_path / "run")
    (tmp_path / "run/spec/trim/tt/command.log").write_text("code = x\n")
    with pytest.raises(MeasureError):
        collect(tmp_path / "run")


def test_model_report_needs_the_model_drift_sigma(tmp_path):
    shutil.copytree(ROOT / "tests/cases/model_run", tmp_path / "run")
    (tmp_path / "run/spec/model/tt/command.log").write_text("sigma_mv = 2.5\ndrift_per_code_mv = 1.0\ndrift_mid_mv = -1.0\ncode = 17\n")
    with pytest.raises(MeasureError):
        collect(tmp_path / "run")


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


def test_saturation_span_fit_recovers_known_constants():
    voltage = np.arange(0.2, 1.2, 0.002)
    for vth, k6 in ((0.55, 60e-6), (0.48, 35e-6)):
        current = saturation(np.clip(voltage - vth, 0, None), k6, VT)
        found = saturation_span_fit(voltage, current, 0.8e-6, 5e-6, VT)
        assert found[0] == pytest.approx(vth, abs=2e-5)
        assert found[1] == pytest.approx(k6, rel=1e-4)


def test_saturation_span_fit_fails_on_short_garbled_or_reversed_input():
    voltage = np.arange(0.2, 1.2, 0.002)
    current = saturation(np.clip(voltage - 0.55, 0, None), 60e-6, VT)
    with pytest.raises(MeasureError):
        saturation_span_fit(voltage[:200], current[:200], 0.8e-6, 5e-6, VT)
    with pytest.raises(MeasureError):
        saturation_span_fit(voltage, current, 5e-6, 0.8e-6, VT)
    with pytest.raises(MeasureError):
        saturation_span_fit(voltage[::-1], current[::-1], 0.8e-6, 5e-6, VT)
    garbled = current.copy()
    garbled[250] = np.nan
    with pytest.raises(MeasureError):
        saturation_span_fit(voltage, garbled, 0.8e-6, 5e-6, VT)


def triode_table(vth, beta, abulk, gates, vds):
    return np.array([triode(gate - vth, vds, beta, abulk, VT) if gate > vth else 0 * vds for gate in gates])


def test_triode_span_fit_recovers_known_constants():
    vds, gates = np.arange(0, 0.2, 0.0025), np.round(np.arange(0.4, 1.1001, 0.005), 4)
    for beta, abulk in ((150e-6, 1.45), (300e-6, 1.2)):
        found = triode_span_fit(vds, gates, triode_table(0.56, beta, abulk, gates, vds), 0.56, VT, VBQ_SPAN, GATE_SPAN)
        assert found[0] == pytest.approx(beta, rel=1e-9)
        assert found[1] == pytest.approx(abulk, rel=1e-9)


def test_triode_span_fit_fails_without_overdrive_points_or_numbers():
    vds, gates = np.arange(0, 0.2, 0.0025), np.round(np.arange(0.4, 1.1001, 0.005), 4)
    table = triode_table(0.56, 150e-6, 1.45, gates, vds)
    with pytest.raises(MeasureError):
        triode_span_fit(vds, gates, table, 0.7, VT, VBQ_SPAN, GATE_SPAN)
    with pytest.raises(MeasureError):
        triode_span_fit(vds, gates, table, 0.56, VT, (0.3, 0.4), GATE_SPAN)
    with pytest.raises(MeasureError):
        triode_span_fit(vds, gates, table[:10], 0.56, VT, VBQ_SPAN, GATE_SPAN)
    table[100, 20] = np.nan
    with pytest.raises(MeasureError):
        triode_span_fit(vds, gates, table, 0.56, VT, VBQ_SPAN, GATE_SPAN)


def test_triode_threshold_fit_finds_n4_own_threshold():
    vds, gates = np.arange(0, 0.2, 0.0025), np.round(np.arange(0.4, 1.1001, 0.005), 4)
    for vth, guess, beta in ((0.57, 0.55, 150e-6), (0.55, 0.57, 300e-6)):
        found = triode_threshold_fit(vds, gates, triode_table(vth, beta, 1.4, gates, vds), guess, VT, VBQ_SPAN, (0.66, 0.80))
        assert found[0] == pytest.approx(vth, abs=1e-4)
        assert found[1] == pytest.approx(beta, rel=1e-3)
        assert found[2] == pytest.approx(1.4, rel=1e-2)


def test_triode_threshold_fit_fails_out_of_reach_or_garbled():
    vds, gates = np.arange(0, 0.2, 0.0025), np.round(np.arange(0.4, 1.1001, 0.005), 4)
    table = triode_table(0.57, 150e-6, 1.4, gates, vds)
    with pytest.raises(MeasureError):
        triode_threshold_fit(vds, gates, table, 0.40, VT, VBQ_SPAN, (0.66, 0.80))
    table[60, 20] = np.nan
    with pytest.raises(MeasureError):
        triode_threshold_fit(vds, gates, table, 0.56, VT, VBQ_SPAN, (0.66, 0.80))


def test_threshold_and_beta_apart_in_either_gate_order():
    gates = (0.70, 0.78)
    for vth, beta in ((0.565, 150e-6), (0.545, 170e-6)):
        currents = [triode(gate - vth, 0.06, beta, 1.45, VT) for gate in gates]
        for order in (slice(None), slice(None, None, -1)):
            found = threshold_and_beta(gates[order], currents[order], 0.06, 0.56, 1.45, VT)
            assert found[0] == pytest.approx(vth, abs=1e-9)
            assert found[1] == pytest.approx(beta, rel=1e-9)
    with pytest.raises(MeasureError):
        threshold_and_beta((0.7, 0.7), (1e-6, 2e-6), 0.06, 0.56, 1.45, VT)
    with pytest.raises(MeasureError):
        threshold_and_beta(gates, (2e-6, 1e-6), 0.06, 0.56, 1.45, VT)
    with pytest.raises(MeasureError):
        threshold_and_beta(gates, (1e-6, float("nan")), 0.06, 0.56, 1.45, VT)


def test_counts_of_the_schematic_match_the_derivation():
    blocks = Blocks(schematic())
    assert blocks.counts() == {"n4": 3, "n4c": 3, "n6": 3, "q2": 1, "q3": 8}
    assert count_slips(blocks.counts()) == []


def test_a_short_chain_is_a_count_slip():
    text = schematic()
    lines = [line for line in text.splitlines() if line.lower().startswith("xn4_")]
    assert len(lines) == 3
    # n4 typed out with two units: the second unit's source goes to vss and the third is dropped
    second, third = lines[1].split(), lines[2].split()
    shorted = text.replace(lines[2] + "\n", "").replace(lines[1], " ".join(second[:3] + third[3:4] + second[4:]))
    blocks = Blocks(shorted)
    assert blocks.counts()["n4"] == 2
    [slip] = count_slips(blocks.counts())
    assert slip == "n4 has 2 units in series in the netlist, the derivation 3"


def test_count_slips_name_each_device_and_refuse_a_garbled_set():
    good = {"n4": 3, "n4c": 3, "n6": 3, "q2": 1, "q3": 8}
    assert count_slips(good) == []
    slips = count_slips(good | {"n6": 4, "q3": 7})
    assert slips == ["n6 has 4 units in series in the netlist, the derivation 3", "q3 has 7 emitters in the netlist, the derivation 8"]
    with pytest.raises(MeasureError):
        count_slips({"n4": 3})


def test_series_units_count_parallel_fingers_once():
    text = """.subckt chain top g vss
x1 top g m1 vss sky130_fd_pr__nfet_01v8 w=1 l=1
x2 top g m1 vss sky130_fd_pr__nfet_01v8 w=1 l=1
x3 m1 g m2 vss sky130_fd_pr__nfet_01v8 w=1 l=1
x4 m2 g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends chain
"""
    chain = flatten(Netlist(text), "chain").elements
    assert series_units(chain, "top", "vss") == 3
    assert series_units(chain[2:], "m1", "vss") == 2


def test_drift_error_from_known_numbers():
    assert drift_error(0.7354, 0.7334, 0.7350, 0.7341) * 1e3 == pytest.approx(1.1)
    assert drift_error(0.7334, 0.7354, 0.7350, 0.7341) * 1e3 == pytest.approx(2.9)
    assert drift_error(0.7350, 0.7341, 0.7354, 0.7334) * 1e3 == pytest.approx(1.1)
    with pytest.raises(MeasureError):
        drift_error(0.7354, None, 0.7350, 0.7341)
    with pytest.raises(MeasureError):
        drift_error(0.7354, 0.7334, float("nan"), 0.7341)


def samples_of(values):
    """One sample per seed from {temp: {parameter: [value per seed]}}, every other parameter held at 1."""
    count = len(next(iter(next(iter(values.values())).values())))
    from model.spread import PARAMETERS
    return [{temp: {name: values[temp].get(name, [1.0] * count)[seed] for name in PARAMETERS} for temp in values}
            for seed in range(count)]


def test_offsets_move_with_temperature():
    samples = samples_of({-20: {"n4 threshold": [0.59, 0.60, 0.61], "n4 beta": [1.0, 1.1, 1.2]},
                          120: {"n4 threshold": [0.50, 0.50, 0.53], "n4 beta": [1.0, 1.0, 1.3]}})
    offsets = offsets_from(samples, (-20, 120))
    assert offsets["n4 threshold"][-20] == pytest.approx([-0.01, 0.0, 0.01])
    assert offsets["n4 threshold"][120] == pytest.approx([-0.01, -0.01, 0.02])
    assert offsets["n4 beta"][-20] == pytest.approx([-1 / 11, 0.0, 1 / 11])
    with pytest.raises(MeasureError):
        offsets_from(samples[:1], (-20, 120))
    with pytest.raises(MeasureError):
        offsets_from(samples, (-20, 27))
    samples[1][120]["n4 beta"] = float("nan")
    with pytest.raises(MeasureError):
        offsets_from(samples, (-20, 120))


def test_drift_sigma_from_offsets_that_move_with_temperature():
    from model.spread import PARAMETERS
    zero = {name: {-20: 0.0, 27: 0.0, 120: 0.0} for name in PARAMETERS}
    sensitivity = zero | {"n4 threshold": {-20: -2.0, 27: -2.0, 120: -1.0}}
    still = {name: {temp: np.zeros(3) for temp in (-20, 27, 120)} for name in PARAMETERS}
    # the same offset at both ends, weighted -2 cold and -1 hot, leaves a drift of +1 per volt
    moving = still | {"n4 threshold": {temp: np.array([-1e-3, 0.0, 1e-3]) for temp in (-20, 27, 120)}}
    assert drift_sigma_of(sensitivity, moving, -20, 120)["n4 threshold"] == pytest.approx(1e-3)
    assert sigma_of(sensitivity, moving, 27)["n4 threshold"] == pytest.approx(2e-3)
    # an offset that turns over with temperature adds at both ends
    turning = still | {"n4 threshold": {-20: np.array([-1e-3, 0.0, 1e-3]), 27: np.zeros(3), 120: np.array([1e-3, 0.0, -1e-3])}}
    assert drift_sigma_of(sensitivity, turning, -20, 120)["n4 threshold"] == pytest.approx(3e-3)
    assert drift_sigma_of(sensitivity, turning, 120, -20)["n4 threshold"] == pytest.approx(3e-3)
    short = still | {"n4 threshold": {-20: np.zeros(3), 27: np.zeros(3), 120: np.zeros(2)}}
    with pytest.raises(MeasureError):
        drift_sigma_of(sensitivity, short, -20, 120)


def test_coverage_fails_outside_the_fitted_spans():
    point = flat_point()
    solution = equations.solve(point)
    assert CURRENT_SPAN[0] < point.mirror(solution.current) * solution.current < CURRENT_SPAN[1]
    coverage(solution, point, 27, 16)
    with pytest.raises(MeasureError, match="v\\(bq\\)"):
        coverage(equations.replace(solution, vbq=VBQ_SPAN[1] + 1e-3), point, 27, 31)
    with pytest.raises(MeasureError, match="m I"):
        coverage(solution, equations.replace(point, code_scale=10.0), 27, 31)
