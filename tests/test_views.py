import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PORTS = (ROOT / "cells/brovt.spice").read_text().split("\n", 1)[0].split()[2:]
SUPPLIES = ["vdd", "vss", "vsi"]
DIRECTIONS = {"vdd": "inout", "vss": "inout", "vsi": "inout", "vref": "output", **{f"trim{bit}": "input" for bit in range(5)},
              "isink1": "inout", "isink2": "inout", "pd": "input"}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def verilog_ports(tmp_path, *defines):
    target = tmp_path / "brovt.json"
    script = f"read_slang {' '.join(defines)} {ROOT / 'views/brovt.v'}; write_json {target}"
    subprocess.run([tool("yosys"), "-q", "-p", script], check=True)
    return json.loads(target.read_text())["modules"]["brovt"]["ports"]


def test_verilog_ports_with_power_pins(tmp_path):
    ports = verilog_ports(tmp_path, "-DUSE_POWER_PINS")

    assert list(ports) == PORTS
    assert {name: port["direction"] for name, port in ports.items()} == DIRECTIONS


def test_verilog_ports_without_power_pins(tmp_path):
    assert list(verilog_ports(tmp_path)) == [port for port in PORTS if port not in SUPPLIES]


def test_symbol_pin_order(tmp_path):
    home, netlists = tmp_path / "home", tmp_path / "netlists"
    home.mkdir()
    command = [tool("xschem"), "--rcfile", str(CASES / "xschemrc"), "-n", "-s", "-q", "-x", "-o", str(netlists),
               str(CASES / "brovt_instance.sch")]
    subprocess.run(command, check=True, cwd=tmp_path, env={**os.environ, "HOME": str(home)})

    lines = (netlists / "brovt_instance.spice").read_text().splitlines()
    instance = [line.split() for line in lines if line.split()[:1] == ["x1"]]
    assert instance == [["x1", *PORTS, "brovt"]]


# a block of the drawn interface: met3 rails at the top and bottom, pads at the sides
def block(path, labels=PORTS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("brovt")
    met1, met2, met3 = (layout.layer(number, 20) for number in (68, 69, 70))
    text = layout.layer(70, 5)
    width, height = 40000, 30000
    cell.shapes(met3).insert(db.Box(0, height - 1500, width, height))
    cell.shapes(met3).insert(db.Box(0, 0, width, 1500))
    cell.shapes(met3).insert(db.Box(10000, 10000, 30000, 12000))
    cell.shapes(met2).insert(db.Box(5000, 3000, 6000, 27000))
    cell.shapes(met1).insert(db.Box(2000, 2000, 38000, 2500))
    pads = {"vdd": db.Box(0, height - 1500, width, height), "vss": db.Box(0, 0, width, 1500)}
    for index, port in enumerate(port for port in PORTS if port not in ("vdd", "vss")):
        left = index % 2 == 0
        bottom = 3000 + (index // 2) * 3000
        pads[port] = db.Box(0 if left else width - 1000, bottom, 1000 if left else width, bottom + 1000)
        cell.shapes(met3).insert(pads[port])
    for port in labels:
        cell.shapes(text).insert(db.Text(port, db.Trans(pads[port].center())))
    layout.write(str(path))
    return pads


def write_lef(gds, target):
    command = [sys.executable, "-m", "views.lef", str(gds), "brovt", "cells/brovt.spice", str(target)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def test_lef_pins_on_pads(tmp_path):
    pads = block(tmp_path / "brovt.gds")
    for name in ("first.lef", "second.lef"):
        assert write_lef(tmp_path / "brovt.gds", tmp_path / name).returncode == 0
    text = (tmp_path / "first.lef").read_text()

    assert text == (tmp_path / "second.lef").read_text()
    assert str(tmp_path) not in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == PORTS
    assert "SIZE 40 BY 30 ;" in text and "ORIGIN 0 0 ;" in text
    for port, pad in pads.items():
        body = text.split(f"  PIN {port}\n")[1].split(f"  END {port}\n")[0]
        rects = [line.split()[1:5] for line in body.splitlines() if line.split()[:1] == ["RECT"]]
        assert "LAYER met3 ;" in body
        assert rects == [[f"{value / 1000:g}" for value in (pad.left, pad.bottom, pad.right, pad.top)]]


def rectangles(lines):
    found = db.Region()
    for line in lines:
        if line.split()[:1] == ["RECT"]:
            found.insert(db.Box(*(round(float(value) * 1000) for value in line.split()[1:5])))
    return found


def test_lef_hides_the_inside(tmp_path):
    pads = block(tmp_path / "brovt.gds")
    assert write_lef(tmp_path / "brovt.gds", tmp_path / "brovt.lef").returncode == 0
    obstructions = (tmp_path / "brovt.lef").read_text().split("  OBS\n")[1].split("  END\n")[0]
    by_layer = dict(part.split(" ;\n", 1) for part in obstructions.split("    LAYER ")[1:])

    assert list(by_layer) == ["met1", "met2", "met3"]
    assert by_layer["met1"].split() == ["RECT", "0", "0", "40", "30", ";"]
    met3 = rectangles(by_layer["met3"].splitlines())
    assert (db.Region(db.Box(10000, 10000, 30000, 12000)) - met3).is_empty()
    for pad in pads.values():
        assert (met3 & db.Region(pad.enlarged(299, 299))).is_empty()
        assert not (met3 & db.Region(pad.enlarged(301, 301))).is_empty()


@pytest.mark.parametrize("missing", ["vref", "pd"])
def test_lef_refuses_a_port_without_label(tmp_path, missing):
    block(tmp_path / "brovt.gds", [port for port in PORTS if port != missing])
    run = write_lef(tmp_path / "brovt.gds", tmp_path / "brovt.lef")

    assert run.returncode != 0 and missing in run.stderr
    assert not (tmp_path / "brovt.lef").exists()
