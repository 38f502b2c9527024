"""Calibration with the logic acting, then .ac at the stored settings of both ranges and their neighbours."""

import sys
import math
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, calibration, measure, response

# The fixture's output load, a side, which adds half its value to C2d
CLOAD = 0.25e-12


def predicted_cutoffs(folder, header, netlist, vdd, settings):
    """Cutoff that one transconductor's Gm predicts at each range's stored setting, Gm/(2 pi sqrt(C1d C2d)).

    The cell is biased and tuned as the replica is, its outputs held at vcm; one capacitor unit of
    the filter gives the corner's MIM capacitance. C1d is eight units, C2d sixteen and the load.
    """
    body = f"""
vsup VDD 0 {vdd}
iiref VDD iref 1u
vpd pd_rep 0 0
xbias VDD 0 iref pd_rep ib1 ib2 ibr ibd vxref vbp vbn vb8 vbcp vbp_r vbn_r vb8_r vbcp_r bias_gen
* stand-ins for the CMFB bias diodes, which are not in this deck
vib1 ib1 0 0.7
vib2 ib2 0 0.7
vibr ibr 0 0.7
{chr(10).join(f"vd{bit} d{bit} 0 0" for bit in range(6))}
vhalf half 0 0
vquarter quarter 0 0
veighth eighth 0 {vdd}
xdac VDD 0 d5 d4 d3 d2 d1 d0 half quarter eighth ibd vxref vtune tune_dac
cwtune vtune 0 40f
vrng rng 0 0
vinp inp 0 dc 0.6 ac 0.5
vinn inn 0 dc 0.6 ac -0.5
vop op 0 0.6
von on 0 0.6
xcell VDD 0 inp inn op on vtune rng vbp vbn vb8 vbcp gm_cell
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22 MF=1
"""
    control = ["set num_threads=1"]
    for range_name, setting in settings.items():
        code, half, quarter = calibration.split(setting)
        control += [f"alter @vrng[dc]={vdd if range_name == '100k' else 0}", f"alter @vhalf[dc]={vdd * half}",
                    f"alter @vquarter[dc]={vdd * quarter}"]
        control += [f"alter @vd{bit}[dc]={vdd if code >> bit & 1 else 0}" for bit in range(6)]
        control += ["ac lin 1 1k 1k", f"let gm{range_name} = mag(i(vop))", f"print gm{range_name}"]
    control += ["let cunit = mag(i(vunit))/(2*pi*1e3)", "print cunit"]
    lines = ["* Dowtune transconductor Gm at the stored settings", f'.include "{header}"', f'.include "{netlist}"',
             body, ".control", *control, ".endc", ".end", ""]
    path = folder / "gm.sp"
    path.write_text("\n".join(lines))
    found = bench.values(bench.run(path), [f"gm{name}" for name in settings] + ["cunit"])
    c1d, c2d = 8 * found["cunit"], 16 * found["cunit"] + CLOAD / 2
    return {name: found[f"gm{name}"] / (2 * math.pi * math.sqrt(c1d * c2d)) for name in settings}


def figures():
    folder, header, netlist, vdd = bench.context()
    stored_settings, done_us, text = calibration.calibrate(folder, header, netlist, vdd)
    found = {"done_us": done_us}
    errors = {}
    predicted = predicted_cutoffs(folder, header, netlist, vdd, stored_settings)
    for range_name, nominal in calibration.NOMINAL.items():
        stored = stored_settings[range_name]
        neighbours = [setting for setting in (stored - 1, stored + 1) if 0 <= setting < calibration.SETTINGS]
        settings = [stored] + neighbours
        cutoffs = dict(zip(settings, calibration.cutoffs(folder, header, netlist, vdd, range_name, settings)))
        errors[range_name] = measure.error_pct(cutoffs[stored], nominal)
        found[f"code{range_name}"], found[f"half{range_name}"], found[f"quarter{range_name}"] = calibration.split(stored)
        found[f"cutoff{range_name}_hz"] = cutoffs[stored]
        found[f"lift{range_name}"] = cutoffs[stored] / predicted[range_name]
        freq, mag = measure.read_columns(folder / f"ac{range_name}_0.txt", 1)
        found[f"peaking{range_name}_db"] = response.peaking_db(freq, mag)
        found[f"fall{range_name}_2fc_db"] = response.attenuation_db(freq, mag, 2 * cutoffs[stored])
        found[f"q{range_name}"] = response.quality_from_response(freq, mag)
        if stored - 1 in cutoffs:
            found[f"cutoff{range_name}_below_hz"] = cutoffs[stored - 1]
            found[f"err{range_name}_below_pct"] = measure.error_pct(cutoffs[stored - 1], nominal)
        if stored + 1 in cutoffs:
            found[f"cutoff{range_name}_above_hz"] = cutoffs[stored + 1]
            found[f"err{range_name}_above_pct"] = measure.error_pct(cutoffs[stored + 1], nominal)
        # One quarter step of the setting in % of the cutoff at the stored setting
        if len(neighbours) == 2:
            found[f"step{range_name}_pct"] = 100 * (cutoffs[stored + 1] - cutoffs[stored - 1]) / (2 * cutoffs[stored])
        for trial, volts in enumerate(calibration.trial_voltages(text)[range_name]):
            found[f"vo{range_name}_{trial}_mv"] = 1e3 * volts
    found["err25_pct"] = errors["25k"]
    found["err100_pct"] = errors["100k"]
    found["err_pct"] = abs(measure.worst(errors.values()))
    return found


if __name__ == "__main__":
    bench.main(figures)
