"""Gathers the codes runs of every corner into build/model: codes_table.py RUN_FOLDER OUT_FOLDER.

codes.csv takes the model's rows, codes_extracted.csv the transistors', and the table printed here
gives each corner's drift at the end codes and the largest difference between the two.
"""

import csv
import sys
from pathlib import Path

from brovtmeas import MeasureError
from brovtmeas.checks import number

HEADER = ["corner", "code", "temp_c", "vref_v", "source"]
SOURCES = ("model", "extracted")


def read_rows(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            rows = list(reader)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if header != HEADER:
        raise MeasureError(f"{path}: header {header}, expected {HEADER}")
    found = []
    for line, row in enumerate(rows, start=2):
        where = f"{path}:{line}"
        if len(row) != len(HEADER) or row[4] not in SOURCES:
            raise MeasureError(f"{where}: cannot read {row}")
        found.append((row[0], int(number(row[1], where)), number(row[2], where), number(row[3], where), row[4]))
    if not found:
        raise MeasureError(f"{path} holds no rows")
    return found


def gather(folder):
    paths = sorted(Path(folder).glob("spec/codes/*/codes.csv"))
    if not paths:
        raise MeasureError(f"no codes runs under {folder}")
    rows = [row for path in paths for row in read_rows(path)]
    return rows, keyed(rows)


def keyed(rows):
    """vref by (corner, code, temperature, source), each key once."""
    table = {}
    for corner, code, temp, vref, source in rows:
        key = (corner, code, temp, source)
        if key in table:
            raise MeasureError(f"{key} appears twice")
        table[key] = vref
    return table


def summary(table):
    """Per corner: the largest model error, and the transistors' drift from the coldest to the hottest point at codes 0 and 31."""
    corners = sorted({key[0] for key in table})
    found = []
    for corner in corners:
        keys = [key for key in table if key[0] == corner and key[3] == "extracted"]
        temps = sorted({key[2] for key in keys})
        codes = sorted({key[1] for key in keys})
        missing = [key for key in keys if (corner, key[1], key[2], "model") not in table]
        if missing or len(temps) < 2:
            raise MeasureError(f"{corner}: the model and the transistors do not share their codes and temperatures")
        worst = max(abs(table[(corner, code, temp, "model")] - table[(corner, code, temp, "extracted")]) for code in codes for temp in temps)

        def drift(code):
            return table[(corner, code, temps[-1], "extracted")] - table[(corner, code, temps[0], "extracted")]
        found.append((corner, worst, drift(codes[0]), drift(codes[-1])))
    return found


def per_code(table, at=27.0):
    """Per code, in code order: the transistors' vref at the temperature at and their drift from the coldest
    to the hottest point, and the model's largest error over temperature, each per corner."""
    corners = sorted({key[0] for key in table})
    found = []
    for code in sorted({key[1] for key in table}):
        vref, drift, error = {}, {}, {}
        for corner in corners:
            temps = sorted(key[2] for key in table if key[:2] == (corner, code) and key[3] == "extracted")
            if at not in temps or len(temps) < 2:
                raise MeasureError(f"{corner}, code {code}: the transistors' points do not span {at:g} C")
            if any((corner, code, temp, "model") not in table for temp in temps):
                raise MeasureError(f"{corner}, code {code}: the model lacks a temperature of the transistors")
            extracted = {temp: table[(corner, code, temp, "extracted")] for temp in temps}
            vref[corner] = extracted[at]
            drift[corner] = extracted[temps[-1]] - extracted[temps[0]]
            error[corner] = max(abs(table[(corner, code, temp, "model")] - extracted[temp]) for temp in temps)
        found.append((code, vref, drift, error))
    return found


def main(folder, out):
    rows, table = gather(folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, source in (("codes.csv", "model"), ("codes_extracted.csv", "extracted")):
        with open(out / name, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(HEADER)
            writer.writerows(row for row in rows if row[4] == source)
    print(f"{'corner':<10} {'model error':>12} {'drift at code 0':>16} {'drift at code 31':>17}")
    for corner, worst, low, high in summary(table):
        print(f"{corner:<10} {worst * 1e3:>9.2f} mV {low * 1e3:>13.2f} mV {high * 1e3:>14.2f} mV")


if __name__ == "__main__":
    main(*sys.argv[1:3])
