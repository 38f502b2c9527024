"""Calibration with the logic acting, then .ac at the stored codes of both ranges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, calibration, measure


def figures():
    folder, header, netlist, vdd = bench.context()
    codes, trial_vo, done_us, _ = calibration.calibrate(folder, header, netlist, vdd)
    found = {"done_us": done_us}
    errors = {}
    for range_name, nominal in calibration.NOMINAL.items():
        code = codes[range_name]
        settings = [(code, True), (code, False)] + [(code + 1, False)] * (code < 63)
        cutoffs = calibration.cutoffs(folder, header, netlist, vdd, range_name, settings)
        errors[range_name] = measure.error_pct(cutoffs[0], nominal)
        found[f"code{range_name}"] = code
        found[f"err{range_name}_below_pct"] = measure.error_pct(cutoffs[1], nominal)
        if code < 63:
            found[f"err{range_name}_above_pct"] = measure.error_pct(cutoffs[2], nominal)
        for trial, volts in enumerate(trial_vo[range_name]):
            found[f"vo{range_name}_{trial}_mv"] = 1e3 * volts
    found["err25_pct"] = errors["25k"]
    found["err100_pct"] = errors["100k"]
    found["err_pct"] = abs(measure.worst(errors.values()))
    return found


if __name__ == "__main__":
    bench.main(figures)
