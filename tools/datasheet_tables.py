"""Writes the datasheet's tables of results, one file each, from one signoff run and the codes record:
datasheet_tables.py RUN_FOLDER CODES_FOLDER CONFIG RUN_NAME CODES_RUN_NAME OUTPUT_FOLDER,
where each name reads as 'CI run of commit ...' after 'the'."""

import csv
import sys
import tomllib
from pathlib import Path

from brovtmeas import MeasureError, read_values
from tools.codes_table import keyed, per_code, read_rows, summary
from tools.model_report import collect, compare
from tools.results_table import CORNERS, MODEL, limits, read, worst

FIGURES = ("agree_mv", "vref_v", "vth_v", "vth_slope_mv_per_c", "drift_mid_mv", "drift_per_code_mv", "code",
           "tc_ppm", "tc_trimmed_ppm", "sigma_mv", "drift_sigma_mv", "noise_uv")


def table(heads, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [heads] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def model_runs(folder):
    runs = {}
    for corner in CORNERS:
        run = Path(folder) / "spec/model" / corner
        log = run / "command.log"
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        runs[corner] = dict(figures=read_values(log.read_text(), required=FIGURES),
                            mismatch=read_csv(run / "model_mismatch.csv", ["parameter", "sigma", "vref_sigma_mv", "drift_sigma_mv"]),
                            noise=read_csv(run / "model_noise.csv", ["role", "share"]))
    return runs


def read_csv(path, header):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not rows or list(rows[0]) != header:
        raise MeasureError(f"{path}: expected the columns {header}")
    return rows


def characteristics(values, runs, config):
    rows = []
    for path in (config.parent / "brovt.limits.toml", config):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    found = []
    for row in rows:
        cells = []
        for corner in CORNERS:
            held = corner in row.get("corners", CORNERS)
            name = MODEL.get(row["name"])
            cells.append(f"{runs[corner]['figures'][name]:.4g}" if held and name else ("n/a" if not held else "-"))
            numbers = values.get(row["name"], {}).get(corner)
            cells.append(f"{worst(row, numbers):.4g}" if numbers else "n/a")
        found.append([row["name"] + " (stretch)" * row.get("stretch", False), row.get("about", ""), limits(row),
                      row.get("unit", "")] + cells)
    heads = ["Row", "Condition", "Limit", "Unit"] + [f"{corner} {kind}" for corner in CORNERS for kind in ("model", "ext")]
    return table(heads, found, [12, 28, 8, 6] + [7] * 6)


def model_table(runs):
    names = [("agree_mv", "model_agreement, largest error over -20 to 120 C (mV)"),
             ("vref_v", "vref at the corner's temperature, mid-scale (V)"),
             ("vth_v", "V_TH of the N6 chain at 27 C (V)"),
             ("vth_slope_mv_per_c", "slope of V_TH from -20 to 120 C (mV/C)"),
             ("drift_mid_mv", "drift from -20 to 120 C at mid-scale (mV)"),
             ("drift_per_code_mv", "drift per code at mid-scale (mV)"),
             ("code", "code of least drift"),
             ("tc_ppm", "box TC at mid-scale (ppm/C)"),
             ("tc_trimmed_ppm", "box TC at the code of least drift (ppm/C)"),
             ("sigma_mv", "predicted sigma of untrimmed vref at 27 C (mV)"),
             ("drift_sigma_mv", "predicted sigma of the drift (mV)"),
             ("noise_uv", "output noise at 10 kHz, .noise of the transistors (uV/rtHz)")]
    rows = [[about] + [f"{runs[corner]['figures'][name]:.4g}" for corner in CORNERS] for name, about in names]
    return table(["Model figure"] + list(CORNERS), rows, [52, 16, 16, 16])


def mismatch_table(runs):
    parameters = [row["parameter"] for row in runs[CORNERS[0]]["mismatch"]]
    rows = []
    for index, parameter in enumerate(parameters):
        cells = []
        for corner in CORNERS:
            entry = runs[corner]["mismatch"][index]
            if entry["parameter"] != parameter:
                raise MeasureError(f"{corner}: mismatch parameters are not in one order")
            cells.append(f"{float(entry['vref_sigma_mv']):.2f} / {float(entry['drift_sigma_mv']):.2f}")
        rows.append([parameter, f"{float(runs['tt']['mismatch'][index]['sigma']):.3g}"] + cells)
    return table(["Parameter", "sigma at tt"] + [f"{corner} (mV)" for corner in CORNERS], rows, [22, 14, 21, 21, 22])


def noise_table(runs):
    roles = [row["role"] for row in runs["tt"]["noise"]]
    shares = {corner: {row["role"]: float(row["share"]) for row in runs[corner]["noise"]} for corner in CORNERS}
    rows = [[role] + [f"{shares[corner].get(role, 0) * 100:.1f}" for corner in CORNERS] for role in roles]
    return table(["Role", "tt (%)", "ss_cold (%)", "ff_hot (%)"], rows, [40, 20, 20, 20])


def samples_table(folder):
    rows = [[row["corner"], row["samples"], f"{row['predicted_mv']:.2f}", f"{row['simulated_mv']:.2f}",
             f"{row['exact']} of {row['samples']}", f"{row['near']} of {row['samples']}"] for row in compare(*collect(folder))]
    return table(["Corner", "Samples", "Predicted sigma (mV)", "Simulated sigma (mV)", "Same code", "Within one code"], rows)


def codes_table(folder):
    rows = [[corner, f"{error * 1e3:.2f}", f"{low * 1e3:+.2f}", f"{high * 1e3:+.2f}"] for corner, error, low, high in summary(gather_built(folder))]
    return table(["Corner", "Largest model error (mV)", "Drift at code 0 (mV)", "Drift at code 31 (mV)"], rows)


def codes_detail_table(folder):
    rows = []
    for code, vref, drift, error in per_code(gather_built(folder)):
        rows.append([str(code)] + [f"{vref[corner]:.4f}" for corner in CORNERS] + [f"{drift[corner] * 1e3:+.2f}" for corner in CORNERS]
                    + [f"{max(error.values()) * 1e3:.2f}"])
    heads = (["Code"] + [f"vref at 27 C, {corner} (V)" for corner in CORNERS] + [f"drift, {corner} (mV)" for corner in CORNERS]
             + ["largest model error (mV)"])
    return table(heads, rows, [6, 12, 12, 12, 12, 12, 12, 12])


def gather_built(folder):
    """The codes record that tools/codes_table.py wrote into folder, model and transistors."""
    return keyed([row for name in ("codes.csv", "codes_extracted.csv") for row in read_rows(Path(folder) / name)])


def main(run_folder, codes_folder, config, run_name, codes_name, output):
    values = read(Path(run_folder) / "spec/values.csv")
    runs = model_runs(run_folder)
    sections = [("characteristics", characteristics(values, runs, Path(config))), ("model", model_table(runs)),
                ("mismatch", mismatch_table(runs)), ("noise", noise_table(runs)), ("samples", samples_table(run_folder)),
                ("codes", codes_table(codes_folder)), ("codes_detail", codes_detail_table(codes_folder))]
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    for name, body in sections:
        source = codes_name if name.startswith("codes") else run_name
        note = f".. generated by tools/datasheet_tables.py from the {source}; do not edit"
        (output / f"{name}.rst").write_text("\n".join([note, ""] + body + [f"Source: the {source}.", ""]))


if __name__ == "__main__":
    if len(sys.argv) != 7:
        raise SystemExit(__doc__)
    main(*sys.argv[1:7])
