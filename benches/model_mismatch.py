"""make model-mismatch: the model's calibrated cutoff over many mismatch draws at each corner, from
the model_blocks runs, written as a CSV of every draw, a summary and a histogram."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import mismatch, replica

CORNERS = ("tt", "ss", "ff")
SAMPLES = 10000
SEED = 1
STATES = [(half, quarter, eighth) for half in (0, 1) for quarter in (0, 1) for eighth in (0, 1)]

# One sigma of each term, with the run or note that gives it
SIGMAS = mismatch.Sigmas(
    # one cell's Gm: note "gm_cell: local loop f_L below 40 times f0", mismatch table (k, R1, MN10
    # and MN11, I8), from the kit's coefficients and the simulated operating point
    cell_gm={"25k": 0.0080, "100k": 0.0053},
    # one DAC current unit: note "Calibration resolution", the kit's 5.86 mV*um at the simulated gm/Id of 15.0
    dac_unit=0.0155,
    # ladder tap ratio: note "Calibration resolution", error budget lines, W=2.85 units
    tap=0.00057,
    # one MIM unit of 19.22 um: the kit's 0.47 %*um (shared design review, kit figures)
    mim_unit=0.0047 / 19.22,
    # comparator offset: the CI run's comparator_offset row, 10 samples at tt (README, Results)
    offset_v=0.37e-3,
)


def load(folder, corner):
    paths = sorted((folder / "sim").glob(f"spec/model_blocks/{corner}*/model.json"))
    if len(paths) != 1:
        raise SystemExit(f"expected one model.json of corner {corner} under {folder / 'sim'}, found {len(paths)}")
    record = json.loads(paths[0].read_text())
    for entry in record.values():
        # keys are the half, quarter and eighth bits, as "010"
        entry["gm"] = {tuple(int(bit) for bit in key): np.array(values) for key, values in entry["gm"].items()}
        entry["cutoff_by_setting"] = np.array(entry["cutoff_by_setting"])
        if sorted(entry["gm"]) != STATES or len(entry["cutoff_by_setting"]) != replica.SETTINGS:
            raise SystemExit(f"{paths[0]} needs a Gm table of each (half, quarter, eighth) and a cutoff at each of "
                             f"the {replica.SETTINGS} settings: run model_blocks again")
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args()
    folder = arguments.folder

    draws, rows = {}, []
    for corner in CORNERS:
        nominal = load(folder, corner)
        draws[corner] = mismatch.draw(nominal, SIGMAS, arguments.samples, SEED)
        for name, errors in draws[corner].items():
            stats = mismatch.summary(errors)
            rows.append({"corner": corner, "range": name, "mid_code_ratio": nominal[name]["mid_code_hz"] / nominal[name]["nominal_hz"],
                         **stats})

    with open(folder / "calibrated_cutoff_draws.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        columns = [(corner, name) for corner in CORNERS for name in draws[corner]]
        writer.writerow([f"{corner}_{name}_err_pct" for corner, name in columns])
        for sample in range(arguments.samples):
            writer.writerow([f"{draws[corner][name][sample]:.4f}" for corner, name in columns])
    with open(folder / "calibrated_cutoff_summary.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    print(f"{'corner':6} {'range':5} {'mid code':>9} {'mean %':>7} {'sigma %':>7} {'min %':>7} {'max %':>7} {'out of 5%':>9}")
    for row in rows:
        print(f"{row['corner']:6} {row['range']:5} {row['mid_code_ratio']:9.3f} {row['mean']:7.2f} {row['sigma']:7.2f} "
              f"{row['min']:7.2f} {row['max']:7.2f} {100 * row['outside_5pct']:8.2f}%")

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, name in zip(axes, ("25k", "100k")):
        for corner in CORNERS:
            axis.hist(draws[corner][name], bins=60, histtype="step", label=corner)
        axis.axvline(-5, color="grey", linestyle=":")
        axis.axvline(5, color="grey", linestyle=":")
        axis.set_title(f"{name} range, model, {arguments.samples} draws")
        axis.set_xlabel("calibrated cutoff error (%)")
    axes[0].set_ylabel("draws")
    axes[1].legend()
    figure.tight_layout()
    figure.savefig(folder / "calibrated_cutoff.png", dpi=100)


if __name__ == "__main__":
    main()
