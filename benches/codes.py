import os

from brovtmeas.trim import CODES

from .modelrun import TEMPS, ModelRun, folder, whole_reference

corner = os.environ["SIGNOFF_CORNER"]
run = ModelRun()
model = {code: run.vref_at_code(code) for code in CODES}
whole, _ = whole_reference(CODES)

with open(folder() / "codes.csv", "w") as table:
    table.write("corner,code,temp_c,vref_v,source\n")
    for source, found in (("model", model), ("extracted", whole)):
        table.writelines(f"{corner},{code},{temp},{found[code][temp]:.6f},{source}\n" for code in CODES for temp in TEMPS)

worst = {code: max(abs(model[code][temp] - whole[code][temp]) for temp in TEMPS) for code in CODES}
for code in CODES:
    print(f"* code {code:2d}: largest difference {worst[code] * 1e3:.3f} mV, "
          f"drift {(whole[code][TEMPS[-1]] - whole[code][TEMPS[0]]) * 1e3:+.2f} mV on the transistors")
print(f"agree_mv = {max(worst.values()) * 1e3:.6g}")
