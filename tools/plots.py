"""Draws the datasheet's plots into doc/ from a signoff output folder and the trim code table."""

import argparse
import csv
import io
import re
import sys
from pathlib import Path

import numpy as np

from brovtmeas import MeasureError, read_table
from brovtmeas.checks import number

CORNERS = ("tt", "ss_cold", "ff_hot")
CODE_TEMPS = (-20.0, 27.0, 120.0)
CODES_HEADER = ["corner", "code", "temp_c", "vref_v", "source"]
SOURCES = ("model", "schematic", "extracted")
RUN_NAME = re.compile(
    r"(?P<corner>[a-z]+(?:_[a-z]+)*?)(?:_code_(?P<code>\d+))?(?:_pd_width_(?P<width>\d+(?:\.\d+)?(?:e-?\d+)?))?"
    r"(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?(?:_sample_(?P<sample>\d+))?"
)
EXTRACTED = re.compile(r"^\* core, extracted by ", re.M)
SCHEMATIC = re.compile(r"^\.subckt ptat_core ", re.M | re.I)
PIN_LOW = 0.3
WIDTH, HEIGHT, DPI = 6.4, 4.2, 100
PD_CYCLE = 1e-5
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


# run folders

def run_name(name):
    match = RUN_NAME.fullmatch(name)
    if not match:
        raise MeasureError(f"run folder {name!r} is not CORNER[_code_N][_pd_width_W][_temp_T][_sample_N]")
    if re.search(r"(^|_)(code|pd|width|temp|sample)(_|$)", match.group("corner")):
        raise MeasureError(f"run folder {name!r} has a garbled code, temperature or sample")
    code, width, temp, sample = match.group("code", "width", "temp", "sample")
    return {
        "corner": match.group("corner"),
        "code": int(code) if code else None,
        "width": float(width) if width else None,
        "temp": float(temp) if temp else None,
        "sample": int(sample) if sample else None,
    }


def bench_runs(spec, bench):
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no runs of bench {bench}")
    runs = [(path, run_name(path.name)) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not runs:
        raise MeasureError(f"{folder}: no runs of bench {bench}")
    return runs


def run_kind(run):
    path = Path(run) / "cells.spice"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    extracted, schematic = bool(EXTRACTED.search(text)), bool(SCHEMATIC.search(text))
    if extracted == schematic:
        raise MeasureError(f"{path}: cannot tell an extracted core from a schematic one")
    return "extracted core" if extracted else "schematic"


def one_kind(runs):
    kinds = {run_kind(run) for run in runs}
    if len(kinds) != 1:
        raise MeasureError(f"runs mix {' and '.join(sorted(kinds))}")
    return kinds.pop()


def only_run(runs, bench, corner, **wanted):
    found = [
        path for path, name in runs
        if name["corner"] == corner and all(name[key] == value for key, value in wanted.items())
    ]
    where = ", ".join(f"{key} {value:g}" if value is not None else f"no {key}" for key, value in wanted.items())
    if len(found) != 1:
        raise MeasureError(f"bench {bench} at {corner} ({where}): {len(found)} runs, expected 1")
    return found[0]


# tables

def read_codes(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    lines = csv.reader(io.StringIO(text))
    header = next(lines, None)
    if header != CODES_HEADER:
        raise MeasureError(f"{path}:1: header {header}, expected {CODES_HEADER}")

    rows = []
    seen = set()
    for line_number, fields in enumerate(lines, start=2):
        where = f"{path}:{line_number}"
        if not fields:
            continue
        if len(fields) != len(CODES_HEADER):
            raise MeasureError(f"{where}: {len(fields)} fields, expected {len(CODES_HEADER)}")
        corner, code, temp, vref, source = (field.strip() for field in fields)
        if not re.fullmatch(r"\d+", code) or int(code) > 31:
            raise MeasureError(f"{where}: code {code!r} is not 0 to 31")
        if source not in SOURCES:
            raise MeasureError(f"{where}: source {source!r} is not one of {', '.join(SOURCES)}")
        row = {
            "corner": corner,
            "code": int(code),
            "temp_c": number(temp, where),
            "vref_v": number(vref, where),
            "source": source,
        }
        key = (corner, row["code"], row["temp_c"])
        if key in seen:
            raise MeasureError(f"{where}: {corner}, code {code} at {temp} C is given twice")
        seen.add(key)
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return rows


def code_curves(rows, corner="tt", temps=CODE_TEMPS):
    chosen = [row for row in rows if row["corner"] == corner and row["temp_c"] in temps]
    sources = {row["source"] for row in chosen}
    if len(sources) > 1:
        raise MeasureError(f"rows at {corner} mix sources {', '.join(sorted(sources))}")

    curves = {}
    for temp in temps:
        points = sorted((row["code"], row["vref_v"]) for row in chosen if row["temp_c"] == temp)
        if len(points) < 2:
            raise MeasureError(f"{len(points)} codes at {corner} and {temp:g} C, at least 2 needed")
        curves[temp] = np.array(points).T
    return curves, sources.pop()


def pin_span(table, low=PIN_LOW):
    vpin, isink, supply = table["vpin"], table["isink"], table["vdd"]
    if np.any(supply != supply[0]):
        raise MeasureError(f"vdd moves within the pin sweep ({supply.min():g} to {supply.max():g} V)")
    high = supply[0]
    if high <= low:
        raise MeasureError(f"vdd of {high:g} V is not above {low:g} V")

    below = np.nonzero(vpin <= low)[0]
    above = np.nonzero(vpin >= high)[0]
    if not below.size:
        raise MeasureError(f"pin voltage starts at {vpin.min():.3f} V, above {low:g} V")
    if not above.size:
        raise MeasureError(f"pin voltage stops short at {vpin.max():.3f} V, below vdd ({high:g} V)")
    start = below[below < above[0]]
    if not start.size:
        raise MeasureError(f"pin voltage reaches vdd ({high:g} V) before it falls to {low:g} V")

    # the points that bracket the span, with its two ends interpolated
    span = slice(start[-1], above[0] + 1)
    if np.any(np.diff(vpin[span]) <= 0):
        raise MeasureError(f"pin voltage does not rise steadily from {low:g} V to vdd")
    inside = (vpin[span] > low) & (vpin[span] < high)
    volts = np.concatenate(([low], vpin[span][inside], [high]))
    return {"vpin": volts, "isink": np.interp(volts, vpin[span], isink[span]), "vdd": high}


# plot data, read in full before anything is drawn

def tempco_data(spec):
    runs = bench_runs(spec, "tempco")
    paths = {corner: only_run(runs, "tempco", corner, code=None, temp=None, sample=None) for corner in CORNERS}
    curves = {corner: read_table(path / "tempco.txt", ["vref"]) for corner, path in paths.items()}
    return curves, one_kind(paths.values())


def trim_data(spec):
    runs = bench_runs(spec, "trim")
    curves, used = {}, []
    for corner in CORNERS:
        samples = sorted(
            (name["sample"], path) for path, name in runs if name["corner"] == corner and name["sample"] is not None
        )
        if not samples:
            raise MeasureError(f"bench trim at {corner}: no mismatch samples")
        curves[corner] = [read_table(path / "trim_sweep.txt", ["vref"]) for _, path in samples]
        used += [path for _, path in samples]
    return curves, one_kind(used)


def psrr_data(spec):
    runs = bench_runs(spec, "psrr")
    paths = {corner: only_run(runs, "psrr", corner, code=None, temp=27.0, sample=None) for corner in CORNERS}
    curves = {corner: read_table(path / "psrr.txt", ["psrr_db"]) for corner, path in paths.items()}
    return curves, one_kind(paths.values())


def startup_data(spec):
    runs = bench_runs(spec, "startup")
    curves, used = {}, []
    for corner in CORNERS:
        # the nominal run where there is one, else the first sample
        plain = [(name["temp"], name["sample"] or 0, path) for path, name in runs
                 if name["corner"] == corner and name["code"] is None and name["temp"] is not None]
        if not plain:
            raise MeasureError(f"bench startup at {corner}: no runs at the mid-scale code")
        for temp in sorted({temp for temp, _, _ in plain}):
            sample, path = min((sample, path) for each, sample, path in plain if each == temp)
            curves[(corner, temp, sample)] = read_table(path / "startup.txt", ["vref", "isi"])
            used.append(path)
    return curves, one_kind(used)


def outlets_data(spec):
    runs = bench_runs(spec, "outlets")
    paths = {corner: only_run(runs, "outlets", corner, code=None, temp=27.0, sample=None) for corner in CORNERS}
    curves = {}
    for corner, path in paths.items():
        curves[corner] = {
            "temp": read_table(path / "outlets_temp.txt", ["isink1", "isink2"]),
        }
        for outlet in (1, 2):
            name = path / f"outlet{outlet}_pin.txt"
            table = read_table(name, ["vpin", "isink", "vdd"])
            try:
                curves[corner][f"pin{outlet}"] = pin_span(table)
            except MeasureError as error:
                raise MeasureError(f"{name}: {error}") from None
    return curves, one_kind(paths.values())


def powerdown_data(spec):
    runs = bench_runs(spec, "pulses")
    curves, used = {}, []
    for corner in CORNERS:
        for temp in (-20.0, 120.0):
            path = only_run(runs, "pulses", corner, code=None, width=PD_CYCLE, temp=temp, sample=None)
            curves[(corner, temp)] = read_table(path / "wakeup.txt", ["vref", "isi", "pd", "idd"])
            used.append(path)
    return curves, one_kind(used)


def codes_data(path):
    return code_curves(read_codes(path))


# drawing

def figure(rows=1, columns=1, **options):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)


def finish(figure_, footer, path):
    import matplotlib
    import matplotlib.pyplot as pyplot
    from PIL import Image, PngImagePlugin

    figure_.text(0.01, 0.01, footer, fontsize=7, color="0.35")
    figure_.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure_.savefig(buffer, dpi=DPI, format="png")
    pyplot.close(figure_)

    # a 64-colour palette keeps a plot of many thin curves under 60 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", f"tools/plots.py, matplotlib {matplotlib.__version__}")
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {path} ({path.stat().st_size / 1000:.0f} kB): {footer}")


def draw_tempco(data, footer, path):
    curves, _ = data
    figure_, axes = figure()
    for corner, table in curves.items():
        axes.plot(table["x"], table["vref"], color=COLOURS[corner], label=corner)
    axes.set(xlabel="temperature (C)", ylabel="vref (V)", title="vref at mid-scale (code 16)")
    axes.legend()
    finish(figure_, footer, path)


def draw_trim(data, footer, path):
    curves, _ = data
    figure_, axes = figure()
    for corner, tables in curves.items():
        for index, table in enumerate(tables):
            label = f"{corner}, {len(tables)} samples" if index == 0 else None
            axes.plot(table["x"], table["vref"], color=COLOURS[corner], linewidth=0.7, label=label)
    axes.set(xlabel="temperature (C)", ylabel="vref (V)", title="vref at the trimmed code, mismatch samples")
    axes.legend()
    finish(figure_, footer, path)


def draw_psrr(data, footer, path):
    curves, _ = data
    figure_, axes = figure()
    for corner, table in curves.items():
        axes.semilogx(table["x"], table["psrr_db"], color=COLOURS[corner], label=corner)
    axes.set(xlabel="frequency (Hz)", ylabel="PSRR (dB)", title="supply rejection at vref, 27 C")
    axes.legend()
    finish(figure_, footer, path)


def draw_startup(data, footer, path):
    curves, _ = data
    figure_, (upper, lower) = figure(2, 1, sharex=True)
    for (corner, temp, sample), table in curves.items():
        style = "-" if temp < 27 else "--"
        label = f"{corner}, {temp:g} C" + (f", sample {sample}" if sample else "")
        upper.plot(table["x"] * 1e6, table["vref"], style, color=COLOURS[corner], linewidth=0.9, label=label)
        lower.plot(table["x"] * 1e6, table["isi"] * 1e6, style, color=COLOURS[corner], linewidth=0.9)
    upper.set(ylabel="vref (V)", title="start-up, vdd ramped from 0 V in 10 us")
    lower.set(xlabel="time (us)", ylabel="vsi current (uA)")
    upper.legend(fontsize=6, ncol=2)
    finish(figure_, footer, path)


def draw_powerdown(data, footer, path):
    curves, _ = data
    figure_, (upper, lower) = figure(2, 1, sharex=True)
    for (corner, temp), table in curves.items():
        style = "-" if temp < 27 else "--"
        upper.plot(table["x"] * 1e6, table["vref"], style, color=COLOURS[corner], linewidth=0.9, label=f"{corner}, {temp:g} C")
        lower.semilogy(table["x"] * 1e6, np.maximum(-table["idd"], 1e-12) * 1e6, style, color=COLOURS[corner], linewidth=0.9)
    upper.set(ylabel="vref (V)", title=f"pd pulse of {PD_CYCLE * 1e6:g} us while running")
    lower.set(xlabel="time (us)", ylabel="supply current (uA)")
    upper.legend(fontsize=6, ncol=2)
    finish(figure_, footer, path)


def draw_codes(data, footer, path):
    curves, _ = data
    figure_, axes = figure()
    for temp, (codes, vref) in curves.items():
        axes.plot(codes, vref, marker=".", label=f"{temp:g} C")
    axes.set(xlabel="trim code", ylabel="vref (V)", title="vref against trim code, tt")
    axes.legend()
    finish(figure_, footer, path)


def draw_outlets(data, footer, path):
    curves, _ = data
    figure_, (left, right) = figure(1, 2, sharey=True)
    for corner, tables in curves.items():
        colour = COLOURS[corner]
        left.plot(tables["temp"]["x"], tables["temp"]["isink1"], color=colour, label=f"{corner}, isink1")
        left.plot(tables["temp"]["x"], tables["temp"]["isink2"], "--", color=colour, label=f"{corner}, isink2")
        right.plot(tables["pin1"]["vpin"], tables["pin1"]["isink"], color=colour)
        right.plot(tables["pin2"]["vpin"], tables["pin2"]["isink"], "--", color=colour)
    left.set(xlabel="temperature (C)", ylabel="outlet current (uA)", title="load supply at vdd")
    right.set(xlabel="outlet pin voltage (V)", title=f"27 C, pin from {PIN_LOW:g} V to vdd")
    left.legend(fontsize=6)
    finish(figure_, footer, path)


PLOTS = {
    "tempco": (tempco_data, draw_tempco),
    "trim": (trim_data, draw_trim),
    "psrr": (psrr_data, draw_psrr),
    "startup": (startup_data, draw_startup),
    "codes": (codes_data, draw_codes),
    "outlets": (outlets_data, draw_outlets),
    "powerdown": (powerdown_data, draw_powerdown),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/brovt", type=Path)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--codes", default="build/model/codes.csv", type=Path)
    parser.add_argument("--codes-commit", help="the commit of the codes record's run, if not --commit")
    parser.add_argument("--out", default="doc", type=Path)
    parser.add_argument("--only", action="append", choices=sorted(PLOTS))
    options = parser.parse_args(argv)

    spec = options.run / "spec"
    origin = "signoff run" if (options.run / "report.json").is_file() else "signoff sim"
    chosen = options.only or list(PLOTS)

    # every plot's data is read before any is drawn, so a failed read leaves doc/ as it was
    loaded, errors = {}, []
    for name in chosen:
        reader, _ = PLOTS[name]
        try:
            loaded[name] = reader(options.codes if name == "codes" else spec)
        except MeasureError as error:
            errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"plots: {error}", file=sys.stderr)
        print(f"plots: nothing drawn, {len(errors)} of {len(chosen)} plots lack their data", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        _, draw = PLOTS[name]
        if name == "codes":
            footer = f"make codes of commit {options.codes_commit or options.commit}, source {loaded[name][1]}"
        else:
            footer = f"{origin} of commit {options.commit}, {loaded[name][1]}"
        draw(loaded[name], footer, options.out / f"{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
