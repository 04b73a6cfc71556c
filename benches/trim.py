import os

from brovtmeas import best_code, box_tc_ppm, neighbours, predict_code, read_table
from brovtmeas.trim import MID_SCALE

from .session import Session, deck, fixture, set_code

COLD, HOT, MIDDLE = -20, 120, 27
PROBES = (8, 24)
METER_OHM = 1e9
OPEN_OHM = 1e18

body = fixture() + f"""
vdd vdd 0 {{vdd}}
rmeter vref 0 {OPEN_OHM:g}
"""
session = Session(deck("brovt trim search", body), "trim")


def vref_at(code, temp):
    found = session.values(f"{set_code(code)}\noption temp={temp}\nop\nlet vref_now = v(vref)\nprint vref_now", ["vref_now"])
    return found["vref_now"]


def drift(code):
    return vref_at(code, HOT) - vref_at(code, COLD)


# code chosen with the production meter on vref
session.send(f"alter rmeter = {METER_OHM:g}")
first, second = (drift(code) for code in PROBES)
# the drift at mid-scale, from which the model's formula picks the code
drift_mid = drift(MID_SCALE)
guess = predict_code(PROBES[0], first, PROBES[1], second)
table = {code: (vref_at(code, COLD), vref_at(code, HOT)) for code in neighbours(guess)}
code = best_code(table)
metered = table[code][1]

# box at the chosen code once the meter is gone
session.send(f"alter rmeter = {OPEN_OHM:g}")
shift = vref_at(code, HOT) - metered
untrimmed = vref_at(MID_SCALE, MIDDLE)
session.send(f"{set_code(code)}\ndc temp {COLD} {HOT} 5\nwrdata trim_sweep.txt v(vref)")
session.close()
sweep = read_table(os.path.join(os.environ["SIGNOFF_DIR"], "trim_sweep.txt"), ["vref"])

print(f"code = {code}")
print(f"predicted_code = {guess}")
print(f"meter_shift_mv = {shift * 1e3:.6g}")
print(f"drift_mid_mv = {drift_mid * 1e3:.6g}")
print(f"vref_mid_v = {untrimmed:.6g}")
print(f"tc_ppm = {box_tc_ppm(sweep['x'], sweep['vref']):.6g}")
