"""Datasheet plots from a sign-off run folder: python3 doc/plots.py RUN [MODEL_CSV]

RUN is the spec folder of a `signoff run signoff/dowtune.toml` (build/signoff/dowtune/spec), and
MODEL_CSV the model's mismatch draws (make model-mismatch), if there are any.
"""

import csv
import sys
from pathlib import Path

import matplotlib

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import measure

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

DOC = Path(__file__).resolve().parent
CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss": "ss, 1.7 V, 0 C", "ff": "ff, 1.9 V, 70 C"}
RANGES = {"25k": 25e3, "100k": 100e3}


def columns(path):
    freq, values = measure.read_columns(path, 1)
    if len(freq) < 10:
        raise SystemExit(f"{path}: too few points to plot")
    return freq, values


def response(run):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for range_name, nominal in RANGES.items():
        for corner, label in CORNERS.items():
            freq, mag = columns(run / "calib" / corner / f"ac{range_name}_0.txt")
            axes.semilogx(freq, 20 * np.log10(mag / mag[0]), label=f"{range_name}Hz range, {label}")
        axes.axvline(nominal, color="grey", linewidth=0.5)
    axes.axhline(-3.01, color="grey", linewidth=0.5, linestyle=":")
    axes.set(xlabel="frequency (Hz)", ylabel="gain re DC (dB)", ylim=(-40, 3), xlim=(1e3, 1e6))
    axes.legend(fontsize=6)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "response.png", dpi=100)


def samples(run):
    found = {"25k": [], "100k": []}
    with open(run / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if "sample" in row["where"] and row["row"] in ("cutoff_25k", "cutoff_100k"):
                found[row["row"].split("_")[1]].append(float(row["value"]))
    if not all(found.values()):
        raise SystemExit(f"{run}/values.csv: no mismatch samples of the calibrated cutoff")
    return found


def model_draws(path):
    """The model's draws, one column a corner and range (tt_25k_err_pct and so on), pooled by range."""
    found = {"25k": [], "100k": []}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            for key, value in row.items():
                corner, range_name = key.split("_")[:2]
                if corner in CORNERS and range_name in found:
                    found[range_name].append(float(value))
    if not all(found.values()):
        raise SystemExit(f"{path}: no draws of both ranges")
    return found


def distribution(run, model_csv):
    transistors = samples(run)
    model = model_draws(model_csv) if model_csv else None
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), sharey=False)
    bins = np.linspace(-6, 6, 49)
    for axis, range_name in zip(axes, RANGES):
        if model:
            axis.hist(model[range_name], bins=bins, density=True, alpha=0.5,
                      label=f"model, {len(model[range_name])} draws, tt, ss and ff")
        axis.hist(transistors[range_name], bins=bins, density=True, alpha=0.7,
                  label=f"transistors, {len(transistors[range_name])} samples, tt, ss and ff")
        for limit in (-5, 5):
            axis.axvline(limit, color="red", linewidth=0.7)
        axis.set(xlabel=f"calibrated cutoff error, {range_name}Hz range (%)")
        axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(DOC / "cutoff_distribution.png", dpi=100)


def noise(run):
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for range_name in RANGES:
        freq, density = columns(run / "dynamic" / "tt" / f"noise_{range_name}.txt")
        axes.loglog(freq, density * 1e9, label=f"{range_name}Hz range, tt")
    axes.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)")
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "noise.png", dpi=100)


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit(__doc__)
    run = Path(arguments[0])
    response(run)
    distribution(run, Path(arguments[1]) if len(arguments) == 2 else None)
    noise(run)


if __name__ == "__main__":
    main(sys.argv[1:])
