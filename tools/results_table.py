"""Types out the results table of the README from a signoff run's spec/values.csv and the model's own figures
from the same run's model bench: results_table.py VALUES CONFIG MODEL_RUNS."""

import csv
import sys
import tomllib
from pathlib import Path

from brovtmeas import read_values

CORNERS = ("tt", "ss_cold", "ff_hot")
# the model bench's figure for each row that the model predicts
MODEL = {"function_typical": "tc_ppm", "function_corners": "vref_v", "tc_trimmed": "tc_trimmed_ppm",
         "noise_10khz": "noise_uv", "model_agreement": "agree_mv"}


def limits(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    return " and ".join(part for part in parts if part)


def worst(row, numbers):
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" not in row:
        return min(numbers)
    middle = (row["min"] + row["max"]) / 2
    return max(numbers, key=lambda number: abs(number - middle))


def read(values):
    found = {}
    with open(values) as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0].rstrip(",")
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    if not found:
        raise SystemExit(f"{values} holds no figures")
    return found


def cell(row, found, corner):
    numbers = found.get(row["name"], {}).get(corner)
    if numbers:
        return f"{worst(row, numbers):.4g}"
    if corner not in row.get("corners", CORNERS) or row["name"] in found:
        return "n/a"
    return "not built"


def model_figures(folder):
    found = {}
    for corner in CORNERS:
        log = Path(folder) / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log} is missing")
        found[corner] = read_values(log.read_text(), required=sorted(set(MODEL.values())))
    return found


def model_cell(row, model, corner):
    if corner not in row.get("corners", CORNERS):
        return "n/a"
    name = MODEL.get(row["name"])
    return f"{model[corner][name]:.4g}" if name else "-"


def main():
    extracted, config = read(sys.argv[1]), Path(sys.argv[2])
    model = model_figures(sys.argv[3])
    rows = []
    for path in (config.parent / "brovt.limits.toml", config):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    heads = [f"{corner} {kind}" for corner in CORNERS for kind in ("mod", "ext")]
    print("| Row | Limit | Unit | " + " | ".join(heads) + " |")
    print("|---|---|---|" + "---|" * len(heads))
    for row in rows:
        cells = [part for corner in CORNERS for part in (model_cell(row, model, corner), cell(row, extracted, corner))]
        name = row["name"] + " (stretch)" * row.get("stretch", False)
        print(f"| {name} | {limits(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
