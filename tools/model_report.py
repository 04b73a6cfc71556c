"""Prints the model's predictions beside what the trim bench's mismatch samples gave: model_report.py SIGNOFF_FOLDER."""

import math
import re
import sys
from pathlib import Path

from brovtmeas import MeasureError, read_values
from model.spread import code_from_drift

MODEL = ("sigma_mv", "drift_sigma_mv", "drift_per_code_mv", "drift_mid_mv", "code")
TRIM = ("code", "drift_mid_mv", "vref_mid_v")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")


def figures(log, names):
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    return read_values(log.read_text(), required=names)


def collect(folder):
    """The model's figures per corner, the trim bench's figures per corner and sample, and its code for the nominal part."""
    spec = Path(folder) / "spec"
    model = {run.name: figures(run / "command.log", MODEL) for run in sorted((spec / "model").glob("*")) if run.is_dir()}
    samples = {}
    for run in sorted((spec / "trim").glob("*")):
        if found := SAMPLE.match(run.name):
            samples.setdefault(found["corner"], {})[int(found["seed"])] = figures(run / "command.log", TRIM)
    if not model:
        raise MeasureError(f"no model runs under {spec}")
    if not samples:
        raise MeasureError(f"no trim samples under {spec}")
    if missing := sorted(set(samples) - set(model)):
        raise MeasureError(f"trim samples at {missing} have no model run")
    nominal = {}
    for corner in samples:
        log = spec / "trim" / corner / "command.log"
        if not log.is_file():
            raise MeasureError(f"the trim bench has no run without a mismatch sample at {corner} ({log} is missing)")
        nominal[corner] = figures(log, ("code",))["code"]
    return model, samples, nominal


def spread(values):
    if len(values) < 2:
        raise MeasureError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def compare(model, samples, nominal):
    """Per corner: samples, predicted and simulated sigma of untrimmed vref and of its drift, the model's and the
    trim bench's code for the nominal part, and the codes from each sample's drift that match exactly or within one."""
    rows = []
    for corner, runs in sorted(samples.items()):
        per_code = model[corner]["drift_per_code_mv"]
        picked = {seed: code_from_drift(run["drift_mid_mv"], per_code) for seed, run in runs.items()}
        chosen = {seed: int(run["code"]) for seed, run in runs.items()}
        rows.append(dict(
            corner=corner, samples=len(runs), predicted_mv=model[corner]["sigma_mv"],
            simulated_mv=spread([run["vref_mid_v"] for run in runs.values()]) * 1e3,
            predicted_drift_mv=model[corner]["drift_sigma_mv"], simulated_drift_mv=spread([run["drift_mid_mv"] for run in runs.values()]),
            model_code=int(model[corner]["code"]), trim_code=int(nominal[corner]),
            exact=sum(picked[seed] == chosen[seed] for seed in runs),
            near=sum(abs(picked[seed] - chosen[seed]) <= 1 for seed in runs),
            pairs=[(seed, picked[seed], chosen[seed]) for seed in sorted(runs)]))
    return rows


def main(folder):
    rows = compare(*collect(folder))
    print(f"{'corner':<10} {'samples':>7} {'sigma model':>12} {'sigma runs':>11} {'drift sigma model':>18} {'drift sigma runs':>17} "
          f"{'code model':>11} {'code trim':>10} {'codes equal':>12} {'within one':>11}")
    for row in rows:
        print(f"{row['corner']:<10} {row['samples']:>7} {row['predicted_mv']:>9.3f} mV {row['simulated_mv']:>8.3f} mV "
              f"{row['predicted_drift_mv']:>15.3f} mV {row['simulated_drift_mv']:>14.3f} mV "
              f"{row['model_code']:>11} {row['trim_code']:>10} {row['exact']:>12} {row['near']:>11}")
    for row in rows:
        print(f"{row['corner']} codes, model/bench: " + " ".join(f"{model}/{bench}" for _, model, bench in row["pairs"]))


if __name__ == "__main__":
    main(sys.argv[1])
