import os
from pathlib import Path

import numpy as np

from brovtmeas import MeasureError, last_fall, overshoot_pct, read_table, read_values, settle_time
from brovtmeas.seeds import FALLBACK

folder = Path(os.environ["SIGNOFF_DIR"])
log = (folder / "run.log").read_text(errors="replace")

# the running value comes from an operating point with pd at vss, and must not be one reached past dynamic gmin stepping
if fallback := FALLBACK.search(log):
    raise MeasureError(f"run.log: {fallback.group(0)}")
final = read_values(log, required=["final_v"])["final_v"]
table = read_table(folder / "wakeup.txt", ["vref", "isi", "pd", "idd"])
times, vref, injected = table["x"], table["vref"], table["isi"]

# times from pd's last fall through half the supply
released = last_fall(times, table["pd"], float(os.environ["SIGNOFF_VDD"]) / 2)
awake = times >= released
wakeup = settle_time(times, vref, final, start=released)
tail = times >= times[-1] - 10e-6
peak = np.max(vref[awake])

print(f"wakeup_us = {wakeup * 1e6:.6g}")
print(f"peak_v = {peak:.6g}")
print(f"peak_pct = {overshoot_pct(vref[awake], final):.6g}")
print(f"inject_na = {np.mean(injected[tail]) * 1e9:.6g}")
print(f"final_error_pct = {abs(vref[-1] - final) / final * 100:.6g}")
