#!/usr/bin/env python3
"""Types out the regular netlists of brovt: ptat_core, out_pair and outlets."""

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent
KIT = "sky130_fd_pr__"
DIFFUSION = 0.29

# pg mirror unit, shared by every mirror leg
UNIT_W, UNIT_L = 1.0, 10.0
CASCODE_L = 1.0
CASCODE_K = 4
# the drawn core puts two pg units in each finger, and a finger's width moves the lvt threshold,
# so every pg leg is typed out in the same fingers
FINGER_UNITS = 2
# resistor and output unit, shared by N4, N4c and N6
RES_W, RES_L = 5.0, 3.0

MIRROR_UNITS_PF = 50
EMITTER_UNITS = 75
SINK_BIAS_UNITS = 9
SINK_BIAS_DIODES = 2
SINK_UNITS_PAIR = 3
SINK_W, SINK_L = 8, 4
SINK_UPPER_W, SINK_UPPER_L = 16, 2
PAIR_W, PAIR_L = 40, 2
PAIR_UPPER_W, PAIR_UPPER_L = 48, 2
OUT_BASE_UNITS = 85
TRIM_BITS = 5
N4_SERIES = 3
N6_SERIES = 3
OUTLET_UNITS = 50
SINK_UNITS = 9


def mos(name, drain, gate, source, body, model, width, length, note=""):
    area = round(width * DIFFUSION, 4)
    perimeter = round(2 * (width + DIFFUSION), 4)
    line = (f"x{name} {drain} {gate} {source} {body} {KIT}{model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return line + (f" ; {note}" if note else "")


def units(prefix, count, drain, gate="pg", source="vdd", note="", per_finger=FINGER_UNITS):
    """count pg units in fingers of per_finger units, as drawn, and an odd unit in a finger of its own."""
    full, odd = divmod(count, per_finger)
    widths = [UNIT_W * per_finger] * full + [UNIT_W * odd] * bool(odd)
    return [mos(f"{prefix}{index}", drain, gate, source, "vdd", "pfet_01v8_lvt", width, UNIT_L, note if index == 1 else "")
            for index, width in enumerate(widths, 1)]


def cascode(name, source, drain, count, note=""):
    """Short cascodes at four times the unit's W/L keep the gate load on vcas small and their vdsat low."""
    width, length = CASCODE_K * UNIT_W * count * CASCODE_L / UNIT_L, CASCODE_L
    if width < 0.42:
        width, length = 0.42, 0.42 * UNIT_L / (CASCODE_K * UNIT_W * count)
    return mos(name, drain, "vcas", source, "vdd", "pfet_01v8_lvt", round(width, 3), round(length, 3), note)


def chain(prefix, top, gate, count, note=""):
    lines, upper = [], top
    for index in range(1, count + 1):
        lower = "vss" if index == count else f"{prefix}_{index}"
        lines.append(mos(f"{prefix}{index}", upper, gate, lower, "vss", "nfet_01v8", RES_W, RES_L,
                         note if index == 1 else ""))
        upper = lower
    return lines


def cascode_bias(tag):
    """vcas: a diode unit over a diode copy of the cascodes, so every leg's unit drain sits at pg as pf's does."""
    return [
        "* cascode bias",
        *units(f"pcb{tag}", 1, "ub", note="one unit sets the stack current"),
        mos(f"ncbd{tag}", "ub", "ub", "vss", "vss", "nfet_01v8", 1, 8),
        mos(f"ncbs{tag}", "vcas", "ub", "vss", "vss", "nfet_01v8", 1, 8),
        mos(f"pcbx{tag}", "xb", "xb", "vdd", "vdd", "pfet_01v8_lvt", UNIT_W, UNIT_L, "a diode unit stands for pf"),
        cascode(f"pcbd{tag}", "xb", "vcas", 1, "and a one-unit cascode for the legs' cascodes"),
    ]


def ptat_core():
    lines = [".subckt ptat_core vdd vss pg nb vref", ""]
    lines += ["* pf: reference of the pg mirror, the injected current i",
              *units("pf", MIRROR_UNITS_PF, "pg", note="a plain diode, so every leg's unit drain sits at pg"), ""]
    lines += ["* nf: injector into bq",
              mos("nf", "pg", "nb", "bq", "vss", "nfet_01v8_lvt", 400, 1, "w/l of 400 keeps nb low enough for sau at ss and 120 C"), ""]
    lines += ["* p1 and p2: emitter legs of the pf unit, no cascode for headroom"]
    for side, node in (("1", "ea"), ("2", "ed")):
        lines += units(f"p{side}_", EMITTER_UNITS, node,
                       note="1.5 i each, of which the sinks take 0.18" if side == "1" else "")
    lines += ["", "* q2 and q3: one and eight emitters",
              f"xq2 vss bc ea {KIT}pnp_05v5_W3p40L3p40",
              *(f"xq3_{index} vss bq ed {KIT}pnp_05v5_W3p40L3p40" for index in range(1, 9)), ""]
    lines += ["* n4 and n4c: triode resistors from the shared unit",
              *chain("n4_", "bq", "vref", N4_SERIES, "three units in series, as in n6, so k4/k6 holds whatever the diffusion resistance"),
              *chain("n4c_", "bc", "vref", N4_SERIES, "copy of n4 in the base of q2"), ""]
    lines += ["* sensing pair, each side a self-cascode in its own well",
              mos("sa", "na", "sg", "ea", "ea", "pfet_01v8_lvt", PAIR_W, PAIR_L, "the lower halves sit at one vsd on both sides"),
              mos("sau", "nb", "sg", "na", "ea", "pfet_01v8_lvt", PAIR_UPPER_W, PAIR_UPPER_L,
                  "five lower fingers to six upper, since the lower half carries most of the offset"),
              mos("sd", "nd", "sg", "ed", "ed", "pfet_01v8_lvt", PAIR_W, PAIR_L),
              mos("sdu", "sg", "sg", "nd", "ed", "pfet_01v8_lvt", PAIR_UPPER_W, PAIR_UPPER_L)]
    for side, node in (("a", "nb"), ("d", "sg")):
        for index in range(1, SINK_UNITS_PAIR + 1):
            lower = f"ys{side}"
            lines.append(mos(f"ns{side}_{index}", lower, "nbias", "vss", "vss", "nfet_01v8", SINK_W, SINK_L,
                             "the lower halves sit at one vds although nb and sg differ" if index == 1 and side == "a" else ""))
            lines.append(mos(f"ns{side}u_{index}", node, "nbias", lower, "vss", "nfet_01v8", SINK_UPPER_W, SINK_UPPER_L))
    lines += ["", "* sink bias",
              *units("pb", SINK_BIAS_UNITS, "nbias",
                     note="nine units into two diode units, so each sink unit takes 4.5 units, which holds sd's sink at ss and 120 C and sd's upper half at ff_hot"),
              *(mos(f"nb0_{index}", "yb", "nbias", "vss", "vss", "nfet_01v8", SINK_W, SINK_L) for index in range(1, SINK_BIAS_DIODES + 1)),
              *(mos(f"nb0u_{index}", "nbias", "nbias", "yb", "vss", "nfet_01v8", SINK_UPPER_W, SINK_UPPER_L)
                for index in range(1, SINK_BIAS_DIODES + 1)), ""]
    lines += ["* compensation", f"xcb nb vss {KIT}cap_mim_m3_1 w=8 l=8 ; about 0.13 pF, since nf's gate already loads nb", ""]
    return lines + [".ends ptat_core"]


def out_pair():
    lines = [".subckt out_pair vdd vss pg trim0 trim1 trim2 trim3 trim4 vref", ""]
    lines += cascode_bias("o") + [""]
    lines += ["* base leg",
              *units("pm", OUT_BASE_UNITS, "obx", note="85 units centre the typical corner at mid-scale"),
              cascode("pmc", "obx", "vref", OUT_BASE_UNITS), ""]
    for bit in range(TRIM_BITS):
        count = 2 ** bit
        lines += [f"* trim leg {bit}",
                  *units(f"pt{bit}_", count, f"tx{bit}", note=f"{count} units"),
                  cascode(f"ptc{bit}", f"tx{bit}", f"ts{bit}", count),
                  mos(f"son{bit}", "vref", f"tb{bit}", f"ts{bit}", "vdd", "pfet_01v8_lvt", 1, 0.5),
                  mos(f"soff{bit}", "vss", f"tt{bit}", f"ts{bit}", "vdd", "pfet_01v8_lvt", 1, 0.5),
                  mos(f"ib{bit}p", f"tb{bit}", f"trim{bit}", "vdd", "vdd", "pfet_01v8", 1, 0.5),
                  mos(f"ib{bit}n", f"tb{bit}", f"trim{bit}", "vss", "vss", "nfet_01v8", 0.5, 0.5),
                  mos(f"it{bit}p", f"tt{bit}", f"tb{bit}", "vdd", "vdd", "pfet_01v8", 1, 0.5),
                  mos(f"it{bit}n", f"tt{bit}", f"tb{bit}", "vss", "vss", "nfet_01v8", 0.5, 0.5), ""]
    lines += ["* n6: output device from the resistor unit",
              *chain("n6_", "vref", "vref", N6_SERIES, "sets k6 against n4"), ""]
    return lines + [".ends out_pair"]


def outlets():
    lines = [".subckt outlets vdd vss pg isink1 isink2 pd", ""]
    lines += cascode_bias("s") + [""]
    lines += ["* reference leg",
              *units("po", OUTLET_UNITS, "ox", note="50 units copy i, in fingers of two as the drawn core's mirror has them"),
              cascode("poc", "ox", "od", OUTLET_UNITS),
              *(mos(f"nod{index}", "od", "od", "vss", "vss", "nfet_01v8", 2, 4, "two diode units" if index == 1 else "")
                for index in range(1, 3)),
              mos("nodoff", "od", "pd", "vss", "vss", "nfet_01v8", 1, 0.5,
                  "in power-down the sinks would copy the leg's leakage 4.5 times, so od is held at vss"), ""]
    for sink in ("isink1", "isink2"):
        lines += [f"* {sink}: {SINK_UNITS} units on the two diode units",
                  *(mos(f"n{sink}_{index}", sink, "od", "vss", "vss", "nfet_01v8", 2, 4,
                        "4.5 times the reference leg" if index == 1 else "")
                    for index in range(1, SINK_UNITS + 1)), ""]
    return lines + [".ends outlets"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a committed netlist differs")
    arguments = parser.parse_args()
    stale = []
    for name, build in (("ptat_core", ptat_core), ("out_pair", out_pair), ("outlets", outlets)):
        text = "* generated by cells/generate.py, edit that script\n" + "\n".join(build()) + "\n"
        path = HERE / f"{name}.spice"
        if arguments.check:
            stale += [path.name] * (not path.exists() or path.read_text() != text)
        else:
            path.write_text(text)
    if stale:
        raise SystemExit("stale: " + " ".join(stale))


if __name__ == "__main__":
    main()
