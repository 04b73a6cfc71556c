import math
from pathlib import Path

import pytest

from brovtmeas import MeasureError
from brovtmeas.noise import ROLES, device_roles, element_of, noise_shares, read_noise

CASES = Path(__file__).parent / "cases"
BLOCKS = (CASES / "noise_blocks.spice").read_text()
SCHEMATIC = (CASES / "noise_schematic_core.spice").read_text() + BLOCKS
EXTRACTED = (CASES / "noise_extracted_core.spice").read_text() + BLOCKS
RAW = (CASES / "noise_raw.txt").read_text()

LVT_P, NMOS, PNP = "msky130_fd_pr__pfet_01v8_lvt", "msky130_fd_pr__nfet_01v8", "qsky130_fd_pr__pnp_05v5_w3p40l3p40"
SA = f"m.xdut.xcore.xptat.xsa.{LVT_P}"
SAU = f"m.xdut.xcore.xptat.xsau.{LVT_P}"
Q3 = f"q.xdut.xcore.xptat.xq3_1.{PNP}"
N6 = f"m.xdut.xcore.xout.xn6_1.{NMOS}"


def test_schematic_roles():
    roles = device_roles(SCHEMATIC)

    expected = {
        "xpf1": "pf", "xnf": "nf", "xp1_1": "p1 and p2", "xp2_1": "p1 and p2", "xq2": "q2 and q3", "xq3_2": "q2 and q3",
        "xn4_2": "n4 and n4c", "xn4c_1": "n4 and n4c", "xsa": "sensing pair", "xsdu": "sensing pair",
        "xnsa": "pair sinks and bias", "xnsdu": "pair sinks and bias", "xpb1": "pair sinks and bias",
        "xnb0u": "pair sinks and bias", "xcb": "other",
    }
    assert {name: roles[f"xdut.xcore.xptat.{name}"] for name in expected} == expected
    expected = {
        "xpcbo": "cascode bias", "xpcbdo": "cascode bias", "xncbso": "cascode bias", "xpm1": "output legs",
        "xpmc": "output legs", "xptc0": "output legs", "xson0": "output legs", "xsoff0": "output legs",
        "xib0n": "output legs", "xit0p": "output legs", "xn6_1": "n6", "xn6_2": "n6",
    }
    assert {name: roles[f"xdut.xcore.xout.{name}"] for name in expected} == expected
    assert {roles[f"xdut.xstart.{name}"] for name in ("xmr", "xpsc1", "xmv1", "xpu1", "xmi")} == {"start-up"}
    assert {roles[f"xdut.xoutlets.{name}"] for name in ("xpcbs1", "xpcbds", "xpo1", "xpoc", "xnisink1_1")} == {"outlets"}
    assert roles["xload1"] == roles["rtrimh0"] == "other"


def test_extracted_roles():
    roles = device_roles(EXTRACTED)

    expected = [
        "pf", "nf", "nf", "p1 and p2", "p1 and p2", "q2 and q3", "q2 and q3", "q2 and q3",
        "n4 and n4c", "n4 and n4c", "n4 and n4c", "n4 and n4c", "sensing pair", "sensing pair", "sensing pair", "sensing pair",
        *["pair sinks and bias"] * 7, *["cascode bias"] * 5, *["output legs"] * 10, "n6", "n6",
        "other", "other", "other", "other",
    ]
    assert [roles[f"xdut.xcore.x{index}"] for index in range(44)] == expected


def test_every_role_is_found_on_both_cores():
    for text in (SCHEMATIC, EXTRACTED):
        assert set(device_roles(text).values()) == set(ROLES) | {"other"}


def test_known_shares():
    contributions = {SAU: 3e-7, Q3: 4e-7, SA: 2e-7, N6: 1e-7, "rtrimh0": 1e-7}

    shares = noise_shares(contributions, SCHEMATIC)

    # densities add in power: 9, 16, 4, 1 and 1 parts of 31
    assert shares[:2] == [("q2 and q3", pytest.approx(16 / 31, rel=1e-12)), ("sensing pair", pytest.approx(13 / 31, rel=1e-12))]
    assert dict(shares)["n6"] == pytest.approx(1 / 31, rel=1e-12)
    assert dict(shares)["other"] == pytest.approx(1 / 31, rel=1e-12)
    assert dict(shares)["nf"] == 0
    assert len(shares) == len(ROLES) + 1


def test_known_shares_on_the_extracted_core():
    contributions = {
        f"m.xdut.xcore.x13.{LVT_P}": 2e-7, f"q.xdut.xcore.x6.{PNP}": 1e-7, f"q.xdut.xcore.x7.{PNP}": 1e-7,
        f"m.xdut.xcore.x29.{LVT_P}": 1e-7, f"m.xdut.xcore.x40.{LVT_P}": 1e-7,
    }

    shares = dict(noise_shares(contributions, EXTRACTED))

    assert shares["sensing pair"] == pytest.approx(0.5, rel=1e-12)
    assert shares["q2 and q3"] == pytest.approx(0.25, rel=1e-12)
    assert shares["output legs"] == pytest.approx(0.125, rel=1e-12)
    assert shares["other"] == pytest.approx(0.125, rel=1e-12)


def test_shares_add_up_to_one():
    contributions = {SAU: 3.1e-7, Q3: 4.7e-8, SA: 2.2e-9, N6: 1.3e-7, f"m.xdut.xstart.xmi.{NMOS}": 5e-8}

    shares = noise_shares(contributions, SCHEMATIC)

    assert math.fsum(share for _, share in shares) == pytest.approx(1, abs=1e-12)
    assert all(share >= 0 for _, share in shares)
    assert [share for _, share in shares] == sorted((share for _, share in shares), reverse=True)


@pytest.mark.parametrize("order", ["first", "last"])
@pytest.mark.parametrize("larger", ["sensing pair", "q2 and q3"])
def test_two_roles_in_both_orders(order, larger):
    densities = {SA: 2e-7, Q3: 1e-7} if larger == "sensing pair" else {SA: 1e-7, Q3: 2e-7}
    entries = list(densities.items())
    if order == "last":
        entries.reverse()

    shares = noise_shares(dict(entries), SCHEMATIC)

    smaller = ({"sensing pair", "q2 and q3"} - {larger}).pop()
    assert shares[:2] == [(larger, pytest.approx(0.8, rel=1e-12)), (smaller, pytest.approx(0.2, rel=1e-12))]


def test_noise_source_names():
    roles = device_roles(EXTRACTED)

    assert element_of(f"m.xdut.xcore.x12.{LVT_P}", roles) == "xdut.xcore.x12"
    assert element_of(f"M.XDUT.XCORE.X1.{NMOS}", roles) == "xdut.xcore.x1"
    assert element_of("rtrimh0", roles) == "rtrimh0"


def test_reads_a_noise_run():
    total, contributions = read_noise(CASES / "noise_raw.txt", 10e3)

    assert total == pytest.approx(5e-7, rel=1e-12)
    assert contributions == {SA: pytest.approx(3e-7, rel=1e-12), Q3: pytest.approx(4e-7, rel=1e-12), "rtrimh0": 0.0}
    assert read_noise(CASES / "noise_raw.txt", 1e5)[0] == pytest.approx(2e-7, rel=1e-12)


def test_run_and_netlist_give_shares():
    _, contributions = read_noise(CASES / "noise_raw.txt", 10e3)

    shares = noise_shares(contributions, SCHEMATIC)

    assert shares[:2] == [("q2 and q3", pytest.approx(0.64, rel=1e-12)), ("sensing pair", pytest.approx(0.36, rel=1e-12))]


@pytest.mark.parametrize(
    "contributions",
    [
        {},
        {SA: 0.0, Q3: 0.0},
        {SA: 3e-7, Q3: math.nan},
        {SA: 3e-7, Q3: -4e-7},
        {SA: 3e-7, Q3: "high"},
        {SA: 3e-7, f"m.xdut.xcore.xptat.xsx.{LVT_P}": 1e-7},
        [(SA, 3e-7)],
    ],
)
def test_bad_contributions_fail(contributions):
    with pytest.raises(MeasureError):
        noise_shares(contributions, SCHEMATIC)


@pytest.mark.parametrize(
    "text",
    [
        SCHEMATIC.replace(".ends out_pair", ""),
        SCHEMATIC.replace("xstart vdd vss vsi nb pg startup", ""),
        SCHEMATIC.replace("xq3_2 vss bq ed", "* xq3_2 vss bq ed"),
        SCHEMATIC.replace("xcore vdd vss pg nb vref trim0 core", "xcore vdd vss pg nb vref core"),
        "",
    ],
)
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        noise_shares({SA: 3e-7}, text)


@pytest.mark.parametrize(
    "old, new",
    [
        ("\t4.000000000000000e-07\n", "\t4.0000000000000e-0x\n"),
        ("onoise_spectrum", "inoise_total"),
        (" 1\t1.000000000000000e+04", " 1\t1.100000000000000e+04"),
        ("\t4.000000000000000e-07\n\t0.000000000000000e+00\n\t4.000000000000000e-07",
         "\t4.400000000000000e-07\n\t0.000000000000000e+00\n\t4.400000000000000e-07"),
        ("onoise_rtrimh0_thermal", "onoise_rtrimh1_thermal"),
        ("Flags: real", "Flags: complex"),
        ("No. Points: 3", "No. Points: 4"),
        ("\n\n", "\n"),
    ],
)
def test_garbled_run_fails(tmp_path, old, new):
    assert old in RAW
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace(old, new, 1))
    with pytest.raises(MeasureError):
        read_noise(path, 10e3)


def test_truncated_or_missing_run_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW[: RAW.rindex(" 2\t")])
    with pytest.raises(MeasureError):
        read_noise(path, 10e3)
    with pytest.raises(MeasureError):
        read_noise(tmp_path / "absent.raw", 10e3)
    with pytest.raises(MeasureError):
        read_noise(CASES / "empty.txt", 10e3)


def test_run_without_device_parts_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("\n".join([
        "Title: brovt noise by role", "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 2",
        "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency grid=3", "\t1\tonoise_spectrum\tvoltage-density",
        "Values:", " 0\t1.000000000000000e+04", "\t5.000000000000000e-07", "", "",
    ]))
    with pytest.raises(MeasureError, match="per-device"):
        read_noise(path, 10e3)


def test_power_down_switches_take_no_core_role():
    blocks = BLOCKS.replace(".subckt startup vdd vss vsi nb pg\n",
                            ".subckt startup vdd vss vsi nb pg vref pd\n"
                            "xoffvr vref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"
                            "xoffnb nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1\n")
    blocks = blocks.replace(".subckt outlets vdd vss pg isink1\n",
                            ".subckt outlets vdd vss pg isink1 pd\nxclamp od pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1\n")
    blocks = blocks.replace(".subckt brovt vdd vss vsi vref trim0 isink1", ".subckt brovt vdd vss vsi vref trim0 isink1 pd")
    blocks = blocks.replace("xstart vdd vss vsi nb pg startup", "xstart vdd vss vsi nb pg vref pd startup")
    blocks = blocks.replace("xoutlets vdd vss pg isink1 outlets", "xoutlets vdd vss pg isink1 pd outlets")
    blocks = blocks.replace("xdut vdd 0 vsi vref trim0 isink1 brovt", "xdut vdd 0 vsi vref trim0 isink1 pd brovt\nvpd pd 0 0")
    assert blocks.count(" pd") == 10
    roles = device_roles((CASES / "noise_schematic_core.spice").read_text() + blocks)
    assert [name for name, role in roles.items() if role == "n6"] == ["xdut.xcore.xout.xn6_1", "xdut.xcore.xout.xn6_2"]
    assert roles["xdut.xstart.xoffvr"] != "n6"
    assert roles["xdut.xstart.xoffnb"] == roles["xdut.xstart.xmr"] == "start-up"
    assert roles["xdut.xoutlets.xclamp"] == roles["xdut.xoutlets.xpo1"] == "outlets"


def flat_brovt():
    """The bench of test_power_down_switches_take_no_core_role with brovt as one flat extraction: devices
    renumbered and inner nets named after their schematic path (xcore_xptat_bq, xstart_sx), as signoff writes it."""
    core = (CASES / "noise_extracted_core.spice").read_text()
    blocks = BLOCKS.replace(".subckt startup vdd vss vsi nb pg\n",
                            ".subckt startup vdd vss vsi nb pg vref pd\nxoffnb nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1\n")
    blocks = blocks.replace(".subckt outlets vdd vss pg isink1\n",
                            ".subckt outlets vdd vss pg isink1 pd\nxclamp od pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1\n")
    pins = set("vdd vss vsi vref trim0 isink1 pd pg nb".split())
    lines = []
    for name, prefix, text in (("core", "xcore_", core), ("startup", "xstart_", blocks), ("outlets", "xoutlets_", blocks)):
        body = text.split(f".subckt {name} ")[1].split(f".ends {name}")[0].splitlines()[1:]
        for line in body:
            tokens = line.split()
            if not tokens or tokens[0][0] in "*.":
                continue
            count = next(index for index, token in enumerate(tokens) if token.startswith("sky130") or index > 0 and
                         tokens[0][0] in "cC" and index == 3) - 1
            nodes = [node if node in pins else prefix + node for node in tokens[1:1 + count]]
            lines.append(" ".join([f"{tokens[0][0].upper()}{len(lines)}"] + nodes + tokens[1 + count:]))
    top = BLOCKS.split(".ends brovt")[1]
    top = top.replace("xdut vdd 0 vsi vref trim0 isink1 brovt", "xdut vdd 0 vsi vref trim0 isink1 pd brovt\nvpd pd 0 0")
    return "\n".join([".subckt brovt vdd vss vsi vref trim0 isink1 pd"] + lines + [".ends brovt", top])


def test_roles_on_one_flat_extraction_of_brovt():
    flat = device_roles(flat_brovt())
    nested = device_roles(EXTRACTED)
    counts = {}
    for role in ROLES:
        counts[role] = sum(1 for value in flat.values() if value == role)
    core_roles = [role for role in ROLES if role not in ("start-up", "outlets")]
    assert {role: counts[role] for role in core_roles} == \
        {role: sum(1 for value in nested.values() if value == role) for role in core_roles}
    assert counts["start-up"] == 7 and counts["outlets"] == 10


def test_core_of_one_flat_extraction_keeps_the_core_alone():
    from brovtmeas.netlist import Netlist, core_of, flatten

    core, path = core_of(Netlist(flat_brovt()))
    nested = flatten(Netlist((CASES / "noise_extracted_core.spice").read_text()), "core")
    assert path == ""
    assert sorted(len(element.nodes) for element in core.elements) == sorted(len(element.nodes) for element in nested.elements)
    assert not any(node.startswith(("xstart", "xoutlets")) or node == "pd" for element in core.elements for node in element.nodes)
    assert core_of(Netlist(EXTRACTED))[1] == "xcore"
