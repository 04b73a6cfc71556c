import os
import re
from pathlib import Path

import numpy as np

from brovtmeas import MeasureError, box_tc_ppm, read_table
from brovtmeas.trim import CODES, MID_SCALE
from model import reference, spread
from model.fit import level_at

from .modelrun import COLD, HOT, MIDDLE, TEMPS, ModelRun, folder, whole_reference
from .noiseshare import noise_by_role
from .session import Session

SEEDS = range(1, 31)
PAIR_STEP = 1e-3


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


def block_sample(run, seed, state):
    """The mismatch of every block at the middle temperature, in the units that the model's offsets take."""
    blocks, header = run.blocks, sample_header(seed)
    body = "\n".join([blocks.n6_deck(), blocks.n4_deck(), blocks.pnp_deck()])
    session = Session("\n".join([f"* brovt model blocks, mismatch seed {seed}", header, body, ".end", ""]), f"model_sample_{seed}")
    session.send(f"option temp={MIDDLE}\ndc vg6 0.2 1.2 0.002\nlet model_id = -i(vg6)\nwrdata model_sample_n6.txt model_id")
    chain = read_table(folder() / "model_sample_n6.txt", ["id"])
    found = session.values(
        f"alter vg4 dc = {state['vref']:.6g}\nalter vd4 dc = {state['vbq']:.6g}\n"
        f"alter ie2 dc = {state['emitter']:.6g}\nalter ie3 dc = {state['emitter']:.6g}\n"
        "op\nlet model_n4 = i(vd4c)-i(vd4)\nlet model_pnp = v(e2)-v(e3)\nprint model_n4 model_pnp", ["model_n4", "model_pnp"])
    session.close()

    body = blocks.mirror_deck(run.vdd, MID_SCALE, state["vref"])
    session = Session("\n".join([f"* brovt model mirror, mismatch seed {seed}", header, body, ".end", ""]), f"model_sample_mirror_{seed}")
    found.update(session.values(
        f"option temp={MIDDLE}\nalter ipg dc = {state['current']:.6g}\nop\nlet model_m = i(vvref)\n"
        "let model_legs = (i(vmp1)-i(vmsa))/(i(vmp2)-i(vmsd))\nprint model_m model_legs", ["model_m", "model_legs"]))
    session.close()

    body = blocks.mirror_deck(run.vdd, MID_SCALE, state["vref"], pair=True)
    session = Session("\n".join([f"* brovt model pair, mismatch seed {seed}", header, body, ".end", ""]), f"model_sample_pair_{seed}")
    balance = [session.values(
        f"option temp={MIDDLE}\nalter ipg dc = {state['current']:.6g}\nalter vnb dc = {state['nb']:.6g}\n"
        f"alter vea dc = {state['ea']:.6g}\nalter voffset dc = {offset:g}\nop\nlet model_inb = i(vnb)\nprint model_inb",
        ["model_inb"])["model_inb"] for offset in (0.0, PAIR_STEP)]
    session.close()
    return {
        "n6 threshold": level_at(chain["x"], chain["id"], state["mirror"] * state["current"], "n6 sample"),
        "n4 conductance": found["model_n4"],
        "pnp area ratio": found["model_pnp"],
        "p1 to p2 ratio": found["model_legs"],
        "mirror ratio m": found["model_m"] / state["current"],
        "sensing pair": reference.line_zero((0.0, PAIR_STEP), balance, f"sa's balance, seed {seed}"),
    }


run = ModelRun()
points, solutions = run.points, run.solutions

# agreement with the whole reference at mid-scale
whole = whole_reference()[MID_SCALE]
for temp in TEMPS:
    point, solution = points[temp], solutions[temp]
    print(f"* {temp:4g} C  model {solution.vref:.5f} V  whole {whole[temp]:.5f} V  I {solution.current * 1e6:.4f} uA  "
          f"V_TH {point.vth:.4f} V  K6 {point.k6 * 1e6:.2f} uA/V2  beta4 {point.beta4 * 1e6:.1f} uA/V2  Abulk {point.abulk:.3f}  "
          f"m {point.mirror:.4f}  k_E {point.emitter:.4f}  beta {point.gain_large(point.emitter * solution.current):.2f}  "
          f"v(bq) {solution.vbq * 1e3:.3f} mV  v(bc) {solution.vbc * 1e3:.3f} mV  dV_EB {solution.delta_veb * 1e3:.3f} mV  "
          f"V_os {point.pair_offset * 1e3:.3f} mV")
print(f"agree_mv = {max(abs(solutions[temp].vref - whole[temp]) for temp in TEMPS) * 1e3:.6g}")
corner_temp = float(os.environ["SIGNOFF_TEMP"])
if corner_temp not in solutions:
    raise MeasureError(f"the corner's {corner_temp:g} C is not among the model's temperatures {TEMPS}")
print(f"vref_v = {solutions[corner_temp].vref:.6g}")
print(f"vth_v = {points[MIDDLE].vth:.6g}")
print(f"vth_slope_mv_per_c = {(points[HOT].vth - points[COLD].vth) / (HOT - COLD) * 1e3:.6g}")

# vref at every code, and the code from two temperatures
codes = {code: run.vref_at_code(code) for code in CODES}
with open(folder() / "codes.csv", "w") as table:
    table.write("corner,code,temp_c,vref_v,source\n")
    for code, vref in codes.items():
        table.writelines(f"{os.environ['SIGNOFF_CORNER']},{code},{temp},{vref[temp]:.6f},model\n" for temp in TEMPS)


def drift(code):
    return codes[code][HOT] - codes[code][COLD]


per_code = (drift(MID_SCALE + 1) - drift(MID_SCALE - 1)) / 2
print(f"drift_mid_mv = {drift(MID_SCALE) * 1e3:.6g}")
print(f"drift_per_code_mv = {per_code * 1e3:.6g}")
code = spread.code_from_drift(drift(MID_SCALE), per_code)
print(f"code = {code}")
print(f"tc_ppm = {box_tc_ppm(TEMPS, [codes[MID_SCALE][temp] for temp in TEMPS]):.6g}")
print(f"tc_trimmed_ppm = {box_tc_ppm(TEMPS, [codes[code][temp] for temp in TEMPS]):.6g}")

# mismatch: block sigmas from fixed seeds, the model's sensitivities, the spread at the middle temperature
middle = solutions[MIDDLE]
state = dict(current=middle.current, vref=middle.vref, vbq=middle.vbq, emitter=run.emitter[MIDDLE], nb=run.nb[MIDDLE],
             ea=run.ea[MIDDLE], mirror=points[MIDDLE].mirror)
samples = [block_sample(run, seed, state) for seed in SEEDS]
sigmas = {}
for name in spread.PARAMETERS:
    values = np.array([sample[name] for sample in samples])
    # ratios enter the model as relative errors, thresholds and offsets in volts
    sigmas[name] = float(np.std(values, ddof=1) / (abs(np.mean(values)) if name in spread.RELATIVE else 1))
sensitivity = spread.sensitivities(points[MIDDLE], points[COLD], points[HOT])
with open(folder() / "model_mismatch.csv", "w") as table:
    table.write("parameter,sigma,vref_mv_per_sigma,drift_mv_per_sigma\n")
    for name, (vref, change) in sensitivity.items():
        table.write(f"{name},{sigmas[name]:.6g},{vref * sigmas[name] * 1e3:.6g},{change * sigmas[name] * 1e3:.6g}\n")
        print(f"* mismatch {name}: sigma {sigmas[name]:.4g}, {vref * sigmas[name] * 1e3:+.3f} mV on vref at {MIDDLE} C and "
              f"{change * sigmas[name] * 1e3:+.3f} mV on the drift from {COLD} to {HOT} C per sigma")
print(f"sigma_mv = {spread.predicted_sigma({name: value[0] for name, value in sensitivity.items()}, sigmas) * 1e3:.6g}")
print(f"drift_sigma_mv = {spread.predicted_sigma({name: value[1] for name, value in sensitivity.items()}, sigmas) * 1e3:.6g}")

# noise at the corner's own temperature
total, shares = noise_by_role()
print(f"noise_uv = {total:.6g}")
with open(folder() / "model_noise.csv", "w") as table:
    table.write("role,share\n")
    table.writelines(f"{role},{share:.6g}\n" for role, share in shares)
for role, share in shares[:5]:
    print(f"* noise {role}: {share * 100:.1f} % of the output noise power at 10 kHz")
