import os
from dataclasses import replace
from pathlib import Path

import numpy as np

from brovtmeas import read_table
from brovtmeas.trim import CODES, MID_SCALE
from model import reference
from model.blocks import Blocks
from model.fit import level_at, log_curve

from .session import Session, deck, fixture, models, netlist_text, set_code

COLD, HOT, MIDDLE = -20, 120, 27
TEMPS = sorted(set(range(COLD, HOT + 1, 10)) | {MIDDLE})
# vref held on the out legs' cascodes while the mirror ratio is swept; the cascodes make it a small matter
MIRROR_VREF = 0.74
GATES = np.round(np.arange(0.4, 1.1001, 0.005), 4)
# codes 0 and 1, 2, 4 and 8 give each trim leg's own weight, and mid-scale gives the 16-unit leg's
LEG_CODES = (0, 1, 2, 4, 8)
MIRROR_SWEEP = "dc ipg 0.2u 4.2u 0.1u"


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def sweep(name, body, commands, columns, temps=TEMPS, header=None):
    """One block in one ngspice process, a sweep per temperature."""
    session = Session("\n".join([f"* brovt model block, {name}", models(header), body, ".end", ""]), f"model_{name}")
    tables = {}
    for temp in temps:
        path = folder() / f"model_{name}_{temp}.txt"
        step = commands(temp) if callable(commands) else commands
        vectors = "\n".join(f"let model_{column} = {expression}" for column, expression in columns.items())
        session.send(f"option temp={temp}\n{step}\n{vectors}\nwrdata {path.name} {' '.join('model_' + column for column in columns)}")
        tables[temp] = read_table(path, list(columns))
    session.close()
    return tables


MIRROR_COLUMNS = {"iout": "i(vvref)", "ip1": "i(vmp1)", "ip2": "i(vmp2)", "isa": "i(vmsa)", "isd": "i(vmsd)"}


def whole_reference(codes=(MID_SCALE,), meter=None):
    """vref of the whole reference at each code, one operating point per temperature, and the current that meter reads."""
    body = fixture() + "\nvdd vdd 0 {vdd}\n"
    session = Session(deck("brovt model, whole reference", body), "model_whole")
    vref, current = {}, {}
    for code in codes:
        session.send(set_code(code))
        vref[code], current[code] = {}, {}
        for temp in TEMPS:
            reading = f"\nlet meter_now = {meter}\nprint vref_now meter_now" if meter else "\nprint vref_now"
            found = session.values(f"option temp={temp}\nop\nlet vref_now = v(vref){reading}",
                                   ["vref_now", "meter_now"] if meter else ["vref_now"])
            vref[code][temp] = found["vref_now"]
            if meter:
                current[code][temp] = found["meter_now"]
    session.close()
    return vref, current


def device_current(device, path):
    """The ngspice vector of a core device's drain current in the bench fixture, brovt as xdut and path the core's
    instance within it (xcore, or nothing in one extraction of the whole)."""
    inner = ".".join(part for part in ("xdut", path, device.name.replace("/", ".")) if part)
    return f"@m.{inner}.m{device.model}[id]"


class ModelRun:
    """The block sweeps of one corner and the model fitted to them."""

    def __init__(self):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.blocks = blocks = Blocks(netlist_text(""))

        # devices and blocks
        self.n6 = sweep("n6", blocks.n6_deck(), "dc vg6 0.2 1.2 0.002", {"id": "-i(vg6)"})
        self.n4 = sweep("n4", blocks.n4_deck(), f"dc vd4 0 0.2 0.0025 vg4 {GATES[0]} {GATES[-1]} 0.005",
                        {"id4": "i(vd4c)-i(vd4)", "id4c": "-i(vd4c)"})
        self.pnp = {}
        for label, source, meter, emitter in (("small", "ie2", "vb2", "e2"), ("large", "ie3", "vb3", "e3")):
            self.pnp[label] = sweep(f"pnp_{label}", blocks.pnp_deck(), f"dc {source} 0.1u 8u 0.02u",
                                    {"veb": f"v({emitter})", "ib": f"i({meter})"})
        self.mirror = sweep("mirror", blocks.mirror_deck(self.vdd, MID_SCALE, MIRROR_VREF), MIRROR_SWEEP, MIRROR_COLUMNS)
        first = {temp: reference.solve(point) for temp, point in zip(TEMPS, self.build())}

        # the sensing pair where the first solution puts it: nb at nf's gate, ea on q2's emitter
        injector = sweep("nf", blocks.injector_deck(), lambda temp: f"alter vsnf dc = {first[temp].vbq:.6g}\ndc vgnf 0 1.2 0.002",
                         {"id": "-i(vdnf)"})
        self.nb = {temp: level_at(injector[temp]["x"], injector[temp]["id"], first[temp].current, "nf") for temp in TEMPS}
        self.emitter = {}
        self.ea = {}
        for temp in TEMPS:
            table = self.mirror[temp]
            share = float(np.interp(first[temp].current, table["x"], (table["ip1"] - table["isa"]) / table["x"]))
            self.emitter[temp] = share * first[temp].current
            self.ea[temp] = first[temp].vbc + log_curve(self.pnp["small"][temp]["x"], self.pnp["small"][temp]["veb"], "q2")(self.emitter[temp])

        def pair_step(temp):
            return (f"alter ipg dc = {first[temp].current:.6g}\nalter vnb dc = {self.nb[temp]:.6g}\n"
                    f"alter vea dc = {self.ea[temp]:.6g}\nalter vvref dc = {first[temp].vref:.6g}\n"
                    "dc voffset -0.005 0.005 0.0005")

        pair = sweep("pair", blocks.mirror_deck(self.vdd, MID_SCALE, MIRROR_VREF, pair=True), pair_step, {"inb": "i(vnb)"})
        self.offsets = {temp: reference.crossing(pair[temp]["x"], pair[temp]["inb"], f"sa's balance at {temp} C") for temp in TEMPS}
        self.points = dict(zip(TEMPS, self.build()))
        self.solutions = {temp: reference.solve(point) for temp, point in self.points.items()}

        # m of each trim leg at the middle temperature, for the other codes
        middle = self.solutions[MIDDLE]
        self.legs = {}
        for code in LEG_CODES:
            table = sweep(f"mirror_code_{code}", blocks.mirror_deck(self.vdd, code, MIRROR_VREF), MIRROR_SWEEP,
                          MIRROR_COLUMNS, temps=[MIDDLE])[MIDDLE]
            self.legs[code] = float(np.interp(middle.current, table["x"], table["iout"] / table["x"]))
        table = self.mirror[MIDDLE]
        self.legs[MID_SCALE] = float(np.interp(middle.current, table["x"], table["iout"] / table["x"]))

    def build(self):
        return reference.build(TEMPS, self.n6, self.n4, GATES, self.pnp, self.mirror, getattr(self, "offsets", None))

    def code_scale(self, code):
        """m at a code over m at mid-scale, each trim leg adding its own measured weight."""
        base = self.legs[0]
        weights = {1 << bit: self.legs[1 << bit] - base for bit in range(5)}
        return (base + sum(weight for leg, weight in weights.items() if code & leg)) / self.legs[MID_SCALE]

    def solutions_at_code(self, code):
        """The model's solution at each temperature at a code, on the same device constants."""
        if code == MID_SCALE:
            return dict(self.solutions)
        scale = self.code_scale(code)
        return {temp: reference.solve(replace(point, code_scale=scale)) for temp, point in self.points.items()}

    def vref_at_code(self, code):
        return {temp: solution.vref for temp, solution in self.solutions_at_code(code).items()}

    def check_coverage(self, codes=(CODES[0], CODES[-1])):
        """Each code's solution must lie within the spans that the device constants were fitted over."""
        for code in codes:
            scale = self.code_scale(code)
            for temp, solution in self.solutions_at_code(code).items():
                reference.coverage(solution, replace(self.points[temp], code_scale=scale), temp, code)
