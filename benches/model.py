import os
import re
from pathlib import Path

import numpy as np

from brovtmeas import MeasureError, box_tc_ppm, read_table
from brovtmeas.trim import CODES, MID_SCALE
from model import reference, spread
from model.blocks import count_slips
from model.equations import thermal_voltage
from model.fit import level_at, threshold_and_beta

from .modelrun import COLD, HOT, MIDDLE, TEMPS, ModelRun, device_current, folder, whole_reference
from .noiseshare import noise_by_role
from .session import Session

SEEDS = range(1, 31)
SAMPLE_TEMPS = (COLD, MIDDLE, HOT)
PAIR_STEP = 1e-3
# n4 is read at two gates around vref, so its threshold and its beta come apart
GATE_STEP = 0.04


def sample_header(seed):
    """The corner's model header with the kit's mismatch switched on and a fixed seed."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    text, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^\.option\s+seed\s*=\s*\S+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise MeasureError("the model header has no single mismatch switch and seed to set")
    path = folder() / f"model_header_{seed}.spice"
    path.write_text(text)
    return f'.include "{path}"'


def block_sample(run, seed, states):
    """The mismatch of every block at each sample temperature, one draw per seed, in the units that the model's offsets take."""
    blocks, header = run.blocks, sample_header(seed)
    found = {temp: {} for temp in states}

    # n6, n4 at two gates, and the pnp pair
    body = "\n".join([blocks.n6_deck(), blocks.n4_deck(), blocks.pnp_deck()])
    session = Session("\n".join([f"* brovt model blocks, mismatch seed {seed}", header, body, ".end", ""]), f"model_sample_{seed}")
    for temp, state in states.items():
        point = run.points[temp]
        session.send(f"option temp={temp}\ndc vg6 0.2 1.2 0.002\nlet model_id = -i(vg6)\nwrdata model_sample_n6.txt model_id")
        chain = read_table(folder() / "model_sample_n6.txt", ["id"])
        gates = (state["vref"] - GATE_STEP, state["vref"] + GATE_STEP)
        currents = []
        for gate in gates:
            values = session.values(
                f"alter vg4 dc = {gate:.6g}\nalter vd4 dc = {state['vbq']:.6g}\n"
                f"alter ie2 dc = {state['emitter']:.6g}\nalter ie3 dc = {state['emitter']:.6g}\n"
                "op\nlet model_n4 = i(vd4c)-i(vd4)\nlet model_pnp = v(e2)-v(e3)\nprint model_n4 model_pnp", ["model_n4", "model_pnp"])
            currents.append(values["model_n4"])
        threshold, beta = threshold_and_beta(gates, currents, state["vbq"], point.n4_threshold, point.abulk, thermal_voltage(temp))
        found[temp].update({
            "n6 threshold": level_at(chain["x"], chain["id"], state["mirror"] * state["current"], "n6 sample"),
            "n4 threshold": threshold, "n4 beta": beta, "pnp area ratio": values["model_pnp"]})
    session.close()

    # the pg mirror: m and the p1 to p2 ratio
    session = Session("\n".join([f"* brovt model mirror, mismatch seed {seed}", header,
                                 blocks.mirror_deck(run.vdd, MID_SCALE, states[MIDDLE]["vref"]), ".end", ""]),
                      f"model_sample_mirror_{seed}")
    for temp, state in states.items():
        values = session.values(
            f"option temp={temp}\nalter ipg dc = {state['current']:.6g}\nalter vvref dc = {state['vref']:.6g}\nop\n"
            "let model_m = i(vvref)\nlet model_legs = (i(vmp1)-i(vmsa))/(i(vmp2)-i(vmsd))\nprint model_m model_legs",
            ["model_m", "model_legs"])
        found[temp].update({"p1 to p2 ratio": values["model_legs"], "mirror ratio m": values["model_m"] / state["current"]})
    session.close()

    # the sensing pair's offset, from sa's balance at two offsets
    session = Session("\n".join([f"* brovt model pair, mismatch seed {seed}", header,
                                 blocks.mirror_deck(run.vdd, MID_SCALE, states[MIDDLE]["vref"], pair=True), ".end", ""]),
                      f"model_sample_pair_{seed}")
    for temp, state in states.items():
        balance = [session.values(
            f"option temp={temp}\nalter ipg dc = {state['current']:.6g}\nalter vnb dc = {state['nb']:.6g}\n"
            f"alter vea dc = {state['ea']:.6g}\nalter vvref dc = {state['vref']:.6g}\nalter voffset dc = {offset:g}\nop\n"
            "let model_inb = i(vnb)\nprint model_inb", ["model_inb"])["model_inb"] for offset in (0.0, PAIR_STEP)]
        found[temp]["sensing pair"] = reference.line_zero((0.0, PAIR_STEP), balance, f"sa's balance, seed {seed}, {temp} C")
    session.close()
    return found


run = ModelRun()
points, solutions = run.points, run.solutions

# the netlist's counts against the derivation's
counts = run.blocks.counts()
slips = count_slips(counts)
print("* counts in the netlist: " + ", ".join(f"{device} {count:g}" for device, count in counts.items()))
for slip in slips:
    print(f"* count slip: {slip}")
print(f"count_slips = {len(slips)}")

# agreement with the whole reference at mid-scale; n4 carries I and q3's base current in both
top = next(device for device in run.blocks.n4 if run.blocks.nets["bq"] in device.channel())
whole_vref, whole_current = whole_reference(meter=device_current(top, run.blocks.path))
whole, whole_n4 = whole_vref[MID_SCALE], {temp: abs(value) for temp, value in whole_current[MID_SCALE].items()}
for temp in TEMPS:
    point, solution = points[temp], solutions[temp]
    print(f"* {temp:4g} C  model {solution.vref:.5f} V  whole {whole[temp]:.5f} V  I {solution.current * 1e6:.4f} uA  "
          f"I(n4) model {solution.n4 * 1e6:.4f} uA  whole {whole_n4[temp] * 1e6:.4f} uA  "
          f"V_TH {point.vth:.4f} V  V_TH4 {point.n4_threshold:.4f} V  K6 {point.k6 * 1e6:.2f} uA/V2  beta4 {point.beta4 * 1e6:.1f} uA/V2  Abulk {point.abulk:.3f}  "
          f"m {point.mirror(solution.current):.4f}  k_E {point.emitter(solution.current):.4f}  "
          f"beta {point.gain_large(point.emitter(solution.current) * solution.current):.2f}  "
          f"v(bq) {solution.vbq * 1e3:.3f} mV  v(bc) {solution.vbc * 1e3:.3f} mV  dV_EB {solution.delta_veb * 1e3:.3f} mV  "
          f"V_os {point.pair_offset * 1e3:.3f} mV")
print(f"agree_mv = {max(abs(solutions[temp].vref - whole[temp]) for temp in TEMPS) * 1e3:.6g}")
print(f"current_error_pct = {max(abs(solutions[temp].n4 / whole_n4[temp] - 1) for temp in TEMPS) * 100:.6g}")
corner_temp = float(os.environ["SIGNOFF_TEMP"])
if corner_temp not in solutions:
    raise MeasureError(f"the corner's {corner_temp:g} C is not among the model's temperatures {TEMPS}")
print(f"vref_v = {solutions[corner_temp].vref:.6g}")
print(f"vth_v = {points[MIDDLE].vth:.6g}")
print(f"vth_slope_mv_per_c = {(points[HOT].vth - points[COLD].vth) / (HOT - COLD) * 1e3:.6g}")

# vref at every code on the same constants, and the code from two temperatures
run.check_coverage()
codes = {code: run.vref_at_code(code) for code in CODES}
with open(folder() / "codes.csv", "w") as table:
    table.write("corner,code,temp_c,vref_v,source\n")
    for code, vref in codes.items():
        table.writelines(f"{os.environ['SIGNOFF_CORNER']},{code},{temp},{vref[temp]:.6f},model\n" for temp in TEMPS)


def drift(code):
    return codes[code][HOT] - codes[code][COLD]


per_code = (drift(MID_SCALE + 1) - drift(MID_SCALE - 1)) / 2
print(f"drift_mid_mv = {drift(MID_SCALE) * 1e3:.6g}")
print(f"whole_drift_mid_mv = {(whole[HOT] - whole[COLD]) * 1e3:.6g}")
print(f"drift_error_mv = {spread.drift_error(codes[MID_SCALE][COLD], codes[MID_SCALE][HOT], whole[COLD], whole[HOT]) * 1e3:.6g}")
print(f"drift_per_code_mv = {per_code * 1e3:.6g}")
code = spread.code_from_drift(drift(MID_SCALE), per_code)
print(f"code = {code}")
print(f"tc_ppm = {box_tc_ppm(TEMPS, [codes[MID_SCALE][temp] for temp in TEMPS]):.6g}")
print(f"tc_trimmed_ppm = {box_tc_ppm(TEMPS, [codes[code][temp] for temp in TEMPS]):.6g}")

# mismatch: the blocks sampled with fixed seeds at three temperatures, so each offset moves with temperature
states = {temp: dict(current=solutions[temp].current, vref=solutions[temp].vref, vbq=solutions[temp].vbq,
                     emitter=run.emitter[temp], nb=run.nb[temp], ea=run.ea[temp],
                     mirror=points[temp].mirror(solutions[temp].current)) for temp in SAMPLE_TEMPS}
offsets = spread.offsets_from([block_sample(run, seed, states) for seed in SEEDS], SAMPLE_TEMPS)
sensitivity = spread.sensitivities({temp: points[temp] for temp in SAMPLE_TEMPS})
at_middle = spread.sigma_of(sensitivity, offsets, MIDDLE)
on_drift = spread.drift_sigma_of(sensitivity, offsets, COLD, HOT)
with open(folder() / "model_mismatch.csv", "w") as table:
    table.write("parameter,sigma,vref_sigma_mv,drift_sigma_mv\n")
    for name in spread.PARAMETERS:
        sigma = float(np.std(offsets[name][MIDDLE], ddof=1))
        table.write(f"{name},{sigma:.6g},{at_middle[name] * 1e3:.6g},{on_drift[name] * 1e3:.6g}\n")
        print(f"* mismatch {name}: sigma {sigma:.4g} at {MIDDLE} C, {at_middle[name] * 1e3:.3f} mV sigma on vref at {MIDDLE} C "
              f"and {on_drift[name] * 1e3:.3f} mV on the drift from {COLD} to {HOT} C")
print(f"sigma_mv = {spread.root_sum_square(at_middle) * 1e3:.6g}")
print(f"drift_sigma_mv = {spread.root_sum_square(on_drift) * 1e3:.6g}")

# the transistors' own .noise at the corner's temperature, grouped by role; no model figure
total, shares = noise_by_role()
print(f"noise_uv = {total:.6g}")
with open(folder() / "model_noise.csv", "w") as table:
    table.write("role,share\n")
    table.writelines(f"{role},{share:.6g}\n" for role, share in shares)
for role, share in shares[:5]:
    print(f"* .noise of the transistors, {role}: {share * 100:.1f} % of the output noise power at 10 kHz")
