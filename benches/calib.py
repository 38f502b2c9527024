"""Calibration with the logic acting, then .ac at the stored settings of both ranges and their neighbours."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, calibration, measure


def figures():
    folder, header, netlist, vdd = bench.context()
    codes, halves, done_us, text = calibration.calibrate(folder, header, netlist, vdd)
    found = {"done_us": done_us}
    errors = {}
    for range_name, nominal in calibration.NOMINAL.items():
        stored = 2 * codes[range_name] + halves[range_name]
        neighbours = [setting for setting in (stored - 1, stored + 1) if 0 <= setting < calibration.SETTINGS]
        settings = [calibration.split(setting) for setting in [stored] + neighbours]
        cutoffs = dict(zip([stored] + neighbours, calibration.cutoffs(folder, header, netlist, vdd, range_name, settings)))
        errors[range_name] = measure.error_pct(cutoffs[stored], nominal)
        found[f"code{range_name}"] = codes[range_name]
        found[f"half{range_name}"] = halves[range_name]
        found[f"cutoff{range_name}_hz"] = cutoffs[stored]
        if stored - 1 in cutoffs:
            found[f"cutoff{range_name}_below_hz"] = cutoffs[stored - 1]
            found[f"err{range_name}_below_pct"] = measure.error_pct(cutoffs[stored - 1], nominal)
        if stored + 1 in cutoffs:
            found[f"cutoff{range_name}_above_hz"] = cutoffs[stored + 1]
            found[f"err{range_name}_above_pct"] = measure.error_pct(cutoffs[stored + 1], nominal)
        # One DAC step (two half steps) in % of the cutoff at the stored setting
        if len(neighbours) == 2:
            found[f"step{range_name}_pct"] = 100 * (cutoffs[stored + 1] - cutoffs[stored - 1]) / cutoffs[stored]
        for trial, volts in enumerate(calibration.trial_voltages(text)[range_name]):
            found[f"vo{range_name}_{trial}_mv"] = 1e3 * volts
    found["err25_pct"] = errors["25k"]
    found["err100_pct"] = errors["100k"]
    found["err_pct"] = abs(measure.worst(errors.values()))
    return found


if __name__ == "__main__":
    bench.main(figures)
