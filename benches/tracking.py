import os
from pathlib import Path

from brovtmeas import cc_threshold, read_table
from cells.generate import RES_W as UNIT_W, RES_L as UNIT_L

from .session import Session, deck, fixture, models
VDS = 0.1

pdk = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
vdd = float(os.environ["SIGNOFF_VDD"])
temp = float(os.environ["SIGNOFF_TEMP"])
typical = f".lib \"{pdk}\" tt\n.temp {temp:g}\n.param vdd={vdd:g}"

body = fixture(trim_sources=False) + "\nvdd vdd 0 {vdd}\n"
probe = f"""
* threshold probe: the n6 unit alone
vprobe_d probe_d 0 {VDS}
vprobe_g probe_g 0 0
xprobe probe_d probe_g 0 0 sky130_fd_pr__nfet_01v8 w={UNIT_W} l={UNIT_L} ad=1.45 as=1.45 pd=10.58 ps=10.58
"""


def measure(name, header=None):
    session = Session(deck(f"brovt tracking, {name}", body, header), f"tracking_{name}")
    vref = session.values("op\nlet vref_now = v(vref)\nprint vref_now", ["vref_now"])["vref_now"]
    session.close()
    session = Session("\n".join([f"* brovt threshold, {name}", models(header), probe, ".end", ""]), f"threshold_{name}")
    session.send(f"dc vprobe_g 0 1.2 0.002\nlet id_probe = -i(vprobe_d)\nwrdata threshold_{name}.txt id_probe")
    session.close()
    sweep = read_table(Path(os.environ["SIGNOFF_DIR"]) / f"threshold_{name}.txt", ["id"])
    return vref, cc_threshold(sweep["x"], sweep["id"], UNIT_W, UNIT_L)


if os.environ["SIGNOFF_PROCESS"] == "tt":
    raise SystemExit("tracking compares a slow or fast corner with tt, so it has no ratio at tt itself")

vref_corner, vth_corner = measure("corner")
vref_typical, vth_typical = measure("typical", typical)
print(f"vref_delta_mv = {(vref_corner - vref_typical) * 1e3:.6g}")
print(f"vth_delta_mv = {(vth_corner - vth_typical) * 1e3:.6g}")
print(f"ratio = {(vref_corner - vref_typical) / (vth_corner - vth_typical):.6g}")
