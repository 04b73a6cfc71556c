import os
from pathlib import Path

import numpy as np

from brovtmeas import MeasureError, overshoot_pct, read_table, read_values, settle_time
from brovtmeas.seeds import FALLBACK

folder = Path(os.environ["SIGNOFF_DIR"])
log = (folder / "run.log").read_text(errors="replace")

# the final value comes from an operating point, which must not be one reached past dynamic gmin stepping
if fallback := FALLBACK.search(log):
    raise MeasureError(f"run.log: {fallback.group(0)}")
final = read_values(log, required=["final_v"])["final_v"]
table = read_table(folder / "startup.txt", ["vref", "isi"])
times, vref, injected = table["x"], table["vref"], table["isi"]

settle = settle_time(times, vref, final)
tail = times >= times[-1] - 10e-6
error = abs(vref[-1] - final) / final * 100

print(f"settle_us = {settle * 1e6:.6g}")
print(f"inject_na = {np.mean(injected[tail]) * 1e9:.6g}")
print(f"final_error_pct = {error:.6g}")
print(f"peak_v = {np.max(vref):.6g}")
print(f"peak_pct = {overshoot_pct(vref, final):.6g}")
