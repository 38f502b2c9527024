"""The model alone at one corner, for the mismatch draws of make model-mismatch: block simulations,
the model's search and filter at the stored settings and at the mid code, written to model.json."""

import importlib.util
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, blocks
from model import corner, replica

MID_CODE = 32


def model_bench():
    """benches/model.py, whose block simulations this bench shares."""
    spec = importlib.util.spec_from_file_location("model_bench", bench.ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def filter_gm(parameters, range_name, setting):
    """Gm of the table at a setting in quarter steps, the eighth step on."""
    code, half, quarter = replica.split(setting)
    return parameters.gm[(range_name, half, quarter, 1)][code]


def figures():
    folder, header, netlist, vdd = bench.context()
    models = model_bench()
    parameters = models.model_blocks(folder, header, netlist, vdd, models.temperature())
    searched = corner.calibrate(parameters)
    settings = {name: searched[name]["setting"] for name in corner.NOMINAL}
    stored = blocks.two_ports(folder, header, netlist, vdd, settings)
    mid = blocks.two_ports(folder, header, netlist, vdd, {name: 4 * MID_CODE for name in corner.NOMINAL})
    found, record = {}, {}
    for name in corner.NOMINAL:
        calibrated = corner.filter_figures(parameters, stored[name], name)
        untrimmed = corner.filter_figures(parameters, mid[name], name)
        # Cutoff at every setting, scaled from the stored one by Gm with the eighth step on: the
        # lift moves by far less than a step between neighbouring settings
        reference = filter_gm(parameters, name, settings[name])
        by_setting = [calibrated["cutoff_hz"] * filter_gm(parameters, name, setting) / reference
                      for setting in range(replica.SETTINGS)]
        node = parameters.replica[name]
        tables = {f"{half}{quarter}{eighth}": parameters.gm[(name, half, quarter, eighth)].tolist()
                  for half in (0, 1) for quarter in (0, 1) for eighth in (0, 1)}
        record[name] = {"gm": tables,
                        "a": parameters.taps[name], "c_node": node["c_node"], "shares": list(node["shares"]), "g_r": node["g_r"],
                        "v_ref": parameters.design["v_ref"], "setting": searched[name]["setting"],
                        "cutoff_by_setting": by_setting, "nominal_hz": corner.NOMINAL[name],
                        "c_r_units": 2 if name == "25k" else 8, "c2_units": parameters.design["c2_units"],
                        "mid_code_hz": untrimmed["cutoff_hz"]}
        for part in ("code", "half", "quarter"):
            found[f"{part}{name}_model"] = searched[name][part]
        found[f"err{name}_pct_model"] = corner.error_pct(calibrated["cutoff_hz"], name)
        found[f"mid{name}_ratio_model"] = untrimmed["cutoff_hz"] / corner.NOMINAL[name]
    (folder / "model.json").write_text(json.dumps(record))
    return found


if __name__ == "__main__":
    bench.main(figures)
