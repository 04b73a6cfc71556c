"""Types out the results table of the README from a signoff run's spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")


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


def main():
    values, config, run = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    rows = []
    for path in (config.parent / "brovt.limits.toml", config):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    found = {}
    with open(values) as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    print(f"Figures on the schematic, from {run}. Each cell is the worst value at that corner, over its temperatures and samples. "
          "A row marked n/a at a corner is not held there by the specification.")
    print()
    print("| Row | Limit | Unit | tt | ss_cold | ff_hot | Netlist |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        cells = []
        for corner in CORNERS:
            numbers = found.get(row["name"], {}).get(corner)
            if numbers:
                cells.append(f"{worst(row, numbers):.4g}")
            else:
                cells.append("n/a" if row["name"] in found or corner not in row.get("corners", CORNERS) else "not built")
        kind = "schematic" if row["name"] in found else "not built"
        name = row["name"] + " (stretch)" * row.get("stretch", False)
        print(f"| {name} | {limits(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {kind} |")


if __name__ == "__main__":
    main()
