"""The model of errors and noise against the transistors: block simulations, the model's own search,
filter and noise, then the transistors' calibration with the logic acting and .ac at the stored settings.
The transistors' .noise is the dynamic bench's, at their own stored settings."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, blocks, calibration
from model import corner


def temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise bench.BenchError("run this bench through signoff: SIGNOFF_TEMP is not set") from None


def model_blocks(folder, header, netlist, vdd, temp):
    passives = blocks.passives(folder, header, netlist, vdd)
    replica = blocks.replica_node(folder, header, netlist, vdd)
    for range_name, shares in blocks.replica_windows(folder, header, netlist, vdd).items():
        replica[range_name]["shares"] = shares
    gm = blocks.gm_table(folder, header, netlist, vdd)
    units = {name: passives[f"c_{name}"] for name in blocks.UNIT_SIZES}
    leads = {name: passives[name] for name in blocks.LEAD_LENGTHS}
    taps = {name: passives[f"a{name}"] for name in corner.NOMINAL}
    # The comparator's offset is zero without mismatch at every corner (its own bench,
    # benches/blocks/strongarm_offset.sp), so the model's search reads the sign of V_o
    return corner.Blocks(gm=gm, units=units, leads=leads, taps=taps, replica=replica, offset=0.0, temp=temp)


def figures():
    folder, header, netlist, vdd = bench.context()
    temp = temperature()
    found = {}

    # Model
    parameters = model_blocks(folder, header, netlist, vdd, temp)
    c1, c2 = corner.capacitances(parameters)
    found["c1d_pf"], found["c2d_pf"] = 1e12 * c1, 1e12 * c2
    found["rz1_kohm"], found["rz2_kohm"] = (1e-3 * parameters.leads[name] for name in ("rz1", "rz2"))
    searched = corner.calibrate(parameters)
    ports = blocks.two_ports(folder, header, netlist, vdd, {name: searched[name]["setting"] for name in corner.NOMINAL})
    model = {}
    for name in corner.NOMINAL:
        model[name] = corner.filter_figures(parameters, ports[name], name)
        node = parameters.replica[name]
        found[f"a{name}"] = parameters.taps[name]
        found[f"cr{name}_pf"] = 1e12 * node["c_r"]
        found[f"cnode{name}_pf"] = 1e12 * node["c_node"]
        found[f"gr{name}_ns"] = 1e9 * node["g_r"]
        found[f"share{name}_1_pct"], found[f"share{name}_2_pct"] = (100 * share for share in node["shares"])

    # Transistors
    settings, _, text = calibration.calibrate(folder, header, netlist, vdd)
    trials = calibration.trial_voltages(text)
    transistor = {}
    for name in corner.NOMINAL:
        transistor[name] = calibration.cutoffs(folder, header, netlist, vdd, name, [settings[name]])[0]

    for name in corner.NOMINAL:
        for part in ("code", "half", "quarter"):
            found[f"{part}{name}_model"] = searched[name][part]
        found[f"code{name}"], found[f"half{name}"], found[f"quarter{name}"] = calibration.split(settings[name])
        for trial, ((_, volts), measured) in enumerate(zip(searched[name]["trials"], trials[name])):
            found[f"vo{name}_{trial}_mv_model"] = 1e3 * volts
            found[f"vo{name}_{trial}_mv"] = 1e3 * measured
        found[f"cutoff{name}_hz_model"] = model[name]["cutoff_hz"]
        found[f"cutoff{name}_hz"] = transistor[name]
        found[f"lift{name}_model"] = model[name]["cutoff_hz"] / model[name]["single_cell_hz"]
    found["err25_pct_model"] = corner.error_pct(model["25k"]["cutoff_hz"], "25k")
    found["err100_pct_model"] = corner.error_pct(model["100k"]["cutoff_hz"], "100k")
    found["err25_pct"] = corner.error_pct(transistor["25k"], "25k")
    found["err100_pct"] = corner.error_pct(transistor["100k"], "100k")
    found["err_pct"] = corner.agreement_pct({name: model[name]["cutoff_hz"] for name in corner.NOMINAL}, transistor)

    for name in corner.NOMINAL:
        found[f"noise{name}_uvrms_model"] = 1e6 * model[name]["noise_vrms"]
    found["noise_uvrms_model"] = 1e6 * max(model[name]["noise_vrms"] for name in corner.NOMINAL)
    return found


if __name__ == "__main__":
    bench.main(figures)
