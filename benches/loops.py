import os
import re
from pathlib import Path

from brovtmeas import (MeasureError, describe, loop_figures, loop_summary, peaking_db, read_run, return_ratio,
                       worst_peaking)
from brovtmeas.netlist import BREAKS, insert_probes

from .session import Session, fixture, models, netlist_text

START, STOP = "1m", "10g"
SWEEP = f"ac dec 40 {START} {STOP}"
# the peaking is read against 1 Hz, so the injection sweeps start there
INJECTION_SWEEP = f"ac dec 40 1 {STOP}"
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def element(where, name):
    return f"{name[0]}.{where}.{name}" if where else name


def node(where, name):
    return f"{where}.{name}" if where else name


def probed_deck(folder):
    body = fixture(trim_sources=False) + "\nvdd vdd 0 {vdd}\n"
    probed = insert_probes(netlist_text(body))
    path = folder / "loops_netlist.spice"
    path.write_text(f"* written by benches/loops.py: the bench netlist with tian probes and injection sources\n{probed.text}")
    return "\n".join(["* brovt loops", models(), f'.include "{path}"', ".end", ""]), probed


def ac_run(session, source, sweep, vectors, record):
    session.send(f"alter @{source}[acmag]=1\n{sweep}\nwrdata {record} {vectors}\nalter @{source}[acmag]=0\ndestroy all")


def measure():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    deck, probed = probed_deck(folder)

    session = Session(deck, "loops")
    found = session.send("op\nlet vref_now = v(vref)\nprint vref_now")
    analysed = [float(value) for value in TEMP_LINE.findall(found)]
    if not analysed or any(abs(value - temp) > 1e-6 for value in analysed):
        raise MeasureError(f"operating point at TEMP {analysed}, expected {temp:g} C")
    vref = session.values("print vref_now", ["vref_now"])["vref_now"]

    for key, probe in probed.probes.items():
        source = element(probe["where"], probe["source"])
        vectors = f"v({node(probe['where'], probe['cut'])}) i({source})"
        ac_run(session, source, SWEEP, vectors, f"loops_{key}_voltage.txt")
        ac_run(session, element(probe["where"], probe["current"]), SWEEP, vectors, f"loops_{key}_current.txt")

    sensed = " ".join(f"v({probed.sensed[name]})" for name in ("vref", "nb"))
    for name, injection in probed.injections.items():
        ac_run(session, element(injection["where"], injection["source"]), INJECTION_SWEEP, sensed, f"loops_inject_{name}.txt")
    session.close()

    figures = {}
    for key in probed.probes:
        runs = [read_run(folder / f"loops_{key}_{kind}.txt") for kind in ("voltage", "current")]
        figures[key] = loop_figures(*return_ratio(*runs))

    responses = {}
    for name in probed.injections:
        frequency, at_vref, at_nb = read_run(folder / f"loops_inject_{name}.txt")
        responses[("vref", name)] = peaking_db(frequency, at_vref)
        responses[("nb", name)] = peaking_db(frequency, at_nb)
    return probed, vref, figures, responses


try:
    probed, vref, figures, responses = measure()
    margin, limiting, output_peak = loop_summary(figures)
    peaking, worst = worst_peaking(responses)
except MeasureError as error:
    raise SystemExit(f"loops: {error}") from None

print("* nets of the core: " + ", ".join(f"{name} {net}" for name, net in probed.nets.items()))
print(f"* vref at the operating point {vref:.5f} V")
for key, probe in probed.probes.items():
    moved = f"{probe['devices']} terminal{'' if probe['devices'] == 1 else 's'} moved"
    print(f"* break {key}, {BREAKS[key]} at {node(probe['where'], probe['net'])} ({moved}): {describe(figures[key])}")
for (sensed, injected), value in responses.items():
    print(f"* peaking of {sensed} for a current injected at {injected}: {value:.3f} dB")
print(f"* least phase margin at break {limiting}, most peaking of {worst[0]} for a current injected at {worst[1]}")
if output_peak is None:
    print("* every break reaches unity gain, so output_peak has no value")
else:
    print(f"output_peak = {output_peak:.6g}")
print(f"pm_deg = {margin:.6g}")
print(f"peaking_db = {peaking:.6g}")
