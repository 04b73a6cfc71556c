from pathlib import Path

import pytest

from brovtmeas import MeasureError
from brovtmeas.netlist import Netlist, find_breaks, insert_probes, instances, levels_of

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FLAT = (CASES / "loops_flat_core.spice").read_text()
LEVELS = (CASES / "loops_levels.spice").read_text()
TOP = "xdut vdd 0 vsi vref t0 t1 t2 t3 t4 i1 i2 0 brovt\nvsi vsi 0 0\ncload vref 0 1p\n"
BENCH = "xdut vdd 0 vsi vref t0 t1 t2 t3 t4 i1 i2 0 brovt\nvsi vsi 0 0\ncload vref 0 1p\n"


def whole(core):
    return "\n".join([core, LEVELS, BENCH])


def cells(*names):
    return [(ROOT / f"cells/{name}.spice").read_text() for name in names]



def device(text, name):
    return next(line.lower().split() for line in text.splitlines() if line.lower().split()[:1] == [name])


def test_cells_give_the_core_nets():
    _, nets, moves = find_breaks(Netlist((ROOT / "cells/ptat_core.spice").read_text()))

    assert nets == {"bq": "bq", "bc": "bc", "ed": "ed", "ea": "ea", "vss": "vss", "nb": "nb", "pg": "pg", "vref": "vref"}
    assert [len(terminals) > 0 for _, terminals in moves.values()] == [True] * 4


def test_flat_core_by_connectivity():
    subckt, nets, moves = find_breaks(Netlist(FLAT))

    assert subckt.name == "core"
    assert nets == {"bq": "bq", "bc": "a_40#", "ed": "a_30#", "ea": "a_20#", "vss": "vss", "nb": "nb", "pg": "pg", "vref": "vref"}
    assert {key: sorted(device.name for device, _ in terminals) for key, (_, terminals) in moves.items()} == {
        "a": ["x2", "x3"],
        "b": ["x4", "x5", "x6", "x7"],
        "c": ["x11", "x12", "x13", "x14"],
        "d": ["x2", "x3"],
    }


def test_probed_flat_core():
    probed = insert_probes(whole(FLAT))
    text = probed.text

    assert {key: (probe["where"], probe["devices"]) for key, probe in probed.probes.items()} == {
        "a": ("xdut.xcore", 2), "b": ("xdut.xcore", 4), "c": ("xdut.xcore", 4), "d": ("xdut", 4),
    }
    assert device(text, "x2")[1:5] == ["loops_cut_a", "loops_cut_d", "pg", "vss"]
    assert device(text, "x3")[1:5] == ["pg", "loops_cut_d", "loops_cut_a", "vss"]
    assert device(text, "x4")[1:5] == ["vdd", "loops_cut_b", "a_20#", "vdd"]
    assert device(text, "x14")[1:5] == ["a_60#", "loops_cut_c", "vss", "vss"]
    assert device(text, "x15")[1:5] == ["vss", "vss", "bq", "vss"]
    assert device(text, "x23")[1:5] == ["vref", "vref", "a_90#", "vss"]
    assert device(text, "x25")[1:5] == ["a_95#", "pg", "vdd", "vdd"]
    assert "vloops_c loops_cut_c vref dc 0 ac 0" in text
    assert "iloops_c 0 loops_cut_c dc 0 ac 0" in text
    assert text.index("vloops_c") < text.index(".ends core") < text.index("vloops_d") < text.index(".ends brovt")
    assert probed.sensed == {"vref": "vref", "nb": "xdut.nb"}
    assert probed.injections == {
        "nb": {"source": "iinject_nb", "where": "xdut", "node": "xdut.nb"},
        "pg": {"source": "iinject_pg", "where": "xdut", "node": "xdut.pg"},
    }


def test_break_d_moves_the_start_up_replicas_through_a_port():
    text = insert_probes(whole(FLAT)).text
    kick = text[text.index(".subckt kick"):text.index(".ends kick")]

    assert device(text, ".subckt")[:3] == [".subckt", "core", "vdd"] and device(text, ".subckt")[-1] == "loops_cut_d"
    assert device(kick, ".subckt") == [".subckt", "kick", "vdd", "vss", "pd", "sense", "inj", "loops_cut_d"]
    assert device(kick, "x0")[1:5] == ["a_1#", "loops_cut_d", "a_2#", "vss"]
    assert device(kick, "x2")[1:5] == ["a_1#", "loops_cut_d", "a_3#", "vss"]
    assert device(kick, "x4")[1:5] == ["a_1#", "pd", "vdd", "vdd"]
    assert "C0 sense vss 2f" in kick
    assert device(text, "xkick") == ["xkick", "vdd", "vss", "pd", "nb", "pg", "loops_cut_d", "kick"]
    assert device(text, "xcore")[-2:] == ["loops_cut_d", "core"]
    assert device(text, "xtap1") == ["xtap1", "vdd", "vss", "pg", "isink1", "tap"]
    assert "cw_nb nb vss 10f" in text
    assert "vloops_d loops_cut_d nb dc 0 ac 0" in text


def test_a_block_used_off_the_broken_net_keeps_its_node():
    text = whole(FLAT).replace("xtap2 vdd vss pg isink2 tap", "xkick2 vdd vss pd isink2 pg kick")

    probed = insert_probes(text)

    assert probed.probes["d"]["devices"] == 4
    assert device(probed.text, "xkick2") == ["xkick2", "vdd", "vss", "pd", "isink2", "pg", "isink2", "kick"]
    assert device(probed.text, "xkick")[-2:] == ["loops_cut_d", "kick"]


def test_whole_extraction_in_one_level():
    flat = FLAT.replace(".subckt core vdd vss pg nb vref", ".subckt brovt vdd vss vref").replace(".ends core", "")
    replica = "X90 a_91# nb a_92# vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1\n.ends brovt\n"
    text = flat + replica + "xdut vdd 0 vref t0 t1 t2 t3 t4 brovt\n"

    probed = insert_probes(text)

    assert {key: probe["where"] for key, probe in probed.probes.items()} == dict.fromkeys("abcd", "xdut")
    assert probed.probes["d"]["devices"] == 3
    assert device(probed.text, "x90")[1:5] == ["a_91#", "loops_cut_d", "a_92#", "vss"]
    assert device(probed.text, ".subckt") == [".subckt", "brovt", "vdd", "vss", "vref"] + [f"trim{bit}" for bit in range(5)]
    assert probed.sensed == {"vref": "vref", "nb": "xdut.nb"}


def test_probed_cells_keep_other_lines():
    text = "\n".join(cells("ptat_core", "out_pair", "startup", "outlets", "core", "brovt") + [TOP])
    _, _, moves = find_breaks(Netlist(cells("ptat_core")[0]))
    moved = {device.name for _, terminals in moves.values() for device, _ in terminals}

    probed = insert_probes(text)

    after = probed.text.splitlines()
    changed = {line.split()[0] for line in text.splitlines() if line not in after}
    # break d moves every gate on nb: nf, the start-up's replica and hysteresis, and its injection-limit starver
    assert changed == moved | {"xmr", "xmh1", "xks2", ".subckt", "xptat", "xcore", "xstart"}
    assert probed.probes["d"]["devices"] == 4
    assert len(after) == len(text.splitlines()) + 3 * 4 + 2 * 2


def test_levels_through_the_project_cells():
    text = "\n".join(cells("ptat_core", "out_pair", "startup", "outlets", "core", "brovt") + [TOP])
    netlist = Netlist(text)
    levels = levels_of(netlist)

    assert sorted(levels) == sorted([("xdut",), ("xdut", "xcore"), ("xdut", "xcore", "xptat"), ("xdut", "xcore", "xout"),
                                     ("xdut", "xstart"), ("xdut", "xoutlets")])
    _, ptat, nets = levels[("xdut", "xcore", "xptat")]
    assert ptat.name == "ptat_core"
    assert nets["nb"] == (("xdut",), "nb")
    assert nets["vref"] == ((), "vref")
    assert nets["vss"] == ((), "0")
    assert {model for _, model in instances(netlist)} == {"brovt", "core", "ptat_core", "out_pair", "startup", "outlets"}


def test_unused_pnp_holder_is_ignored():
    spare = FLAT.replace(".subckt core", ".subckt spare").replace(".ends core", ".ends spare")
    with pytest.raises(MeasureError):
        find_breaks(Netlist(FLAT + spare))

    subckt, _, _ = find_breaks(Netlist(FLAT + spare), {"core", "brovt"})
    assert subckt.name == "core"


def without(*names):
    return "\n".join(line for line in FLAT.splitlines() if line.split()[:1] not in [[name] for name in names])


@pytest.mark.parametrize(
    "core",
    [
        without("X2", "X3"),
        without("X4", "X5"),
        without("X6", "X7"),
        without("X13", "X14"),
        without("X12"),
        without("X9"),
        without("X9", "X10"),
        FLAT.replace("X10 vss bq a_30# sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8", "X10 vss bq a_30# sky130_fd_pr__pnp_05v5_W3p40L3p40"),
        FLAT.replace("X14 a_60# vref vss", "X14 a_60# nbias vss"),
        FLAT.replace("X3 pg nb bq", "X3 pg sg bq"),
        FLAT.replace("C1 a_50# vss", "X30 a_50# vss"),
        FLAT.replace("X12 vss vref a_50# vss sky130_fd_pr__nfet_01v8 ad", "X12 vss vref a_50# sky130_fd_pr__nfet_01v8 ad"),
        FLAT.replace(".ends core", ""),
        "",
    ],
)
def test_missing_or_wrong_device_fails(core):
    with pytest.raises(MeasureError):
        insert_probes(whole(core))


@pytest.mark.parametrize(
    "text",
    [
        whole(FLAT.replace("a_95#", "loops_cut_b")),
        whole(FLAT).replace("a_3#", "loops_cut_d"),
        whole(FLAT).replace("cw_nb nb vss", "iinject_nb nb vss"),
    ],
)
def test_probe_names_already_taken_fail(text):
    with pytest.raises(MeasureError):
        insert_probes(text)


@pytest.mark.parametrize(
    "text",
    [
        FLAT,
        whole(FLAT) + BENCH.replace("xdut", "xtwo"),
        whole(FLAT).replace("xkick vdd vss pd nb pg kick", "xkick vdd vss pd nb nb kick"),
        whole(FLAT).replace("xtap2 vdd vss pg isink2 tap", "xtap2 vdd vss pg tap"),
    ],
)
def test_levels_that_cannot_be_probed_fail(text):
    with pytest.raises(MeasureError):
        insert_probes(text)
