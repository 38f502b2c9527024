"""Transients outside CI: the 100 kHz range's tone and the range changes at the stored settings, and a
common-mode charge step on node 1 and on the outputs at the middle code, in each range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import dynamic
import stability
from dowtune import bench, measure

# Equal current pulses of CM_CHARGE a side into node 1 at 1 us and into the outputs at 21 us
CM_CHARGE = 5e-15
CM_STEPS = {"cm1": 1e-6, "cm2": 21e-6}
CM_TRAN = "tran 20n 41u"
SETTLE_SHARE = 0.05
LOGIC = "@v.xdut.xlogic"


def charge_steps():
    current = CM_CHARGE / 6e-9
    lines = []
    for name, start in CM_STEPS.items():
        for side in "pn":
            node = f"n1{side}" if name == "cm1" else f"out{side}"
            lines.append(f"i{name}{side} 0 {node} dc 0 pulse(0 {current:.6g} {start:g} 1n 1n 5n 1)")
    return "\n".join(lines) + "\n"


def charged_biquad(folder):
    """A copy of the biquad with the charge pulses inside it."""
    text = (bench.ROOT / "spice/biquad.spice").read_text()
    marker = "\n.ends"
    if text.count(marker) != 1:
        raise bench.BenchError("spice/biquad.spice does not hold one subcircuit")
    path = folder / "biquad_charged.spice"
    path.write_text(text.replace(marker, "\n" + charge_steps() + ".ends"))
    return path


def charge_deck(folder, header, netlist, vdd):
    """A transient in each range at code 32, filter biased, writing both common modes."""
    control = ["set num_threads=1"]
    for range_name, level in stability.RANGES.items():
        control += [f"alter {LOGIC}.vd{bit}[dc]={vdd if 32 >> bit & 1 else 0}" for bit in range(6)]
        control += [f"alter {LOGIC}.vpd_rep[dc]={vdd}", f"alter {LOGIC}.vrep_rng[dc]=0",
                    f"alter @vrange[dc]={level * vdd}", f"alter @vrange[pwl] = [ 0 {level * vdd} 1 {level * vdd} ]",
                    CM_TRAN, "let cm1 = (v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n))/2",
                    "let cm2 = (v(outp) + v(outn))/2", f"wrdata cm_{range_name}.txt cm1 cm2", "destroy all"]
    body = "\n".join([".control", *control, ".endc"])
    return bench.deck(folder, "charge", header, netlist, "hold", body, {"spice/biquad.spice": charged_biquad(folder)})


def settling(folder):
    result = {}
    for range_name in stability.RANGES:
        time, first, second = measure.read_columns(folder / f"cm_{range_name}.txt", 2)
        starts = list(CM_STEPS.values()) + [time[-1]]
        for index, (name, signal) in enumerate(zip(CM_STEPS, (first, second))):
            settle = measure.settling_time(time, signal, starts[index], starts[index + 1], SETTLE_SHARE)
            result[f"settle_{name}_{range_name}_us"] = settle * 1e6
    return result


def figures():
    folder, header, netlist, vdd = bench.context()
    settings = dynamic.calibrated_settings(folder, header, netlist, vdd)
    found = {}
    for range_name in dynamic.RANGES:
        found[f"code{range_name}"] = settings[range_name]["hold_code"]
        found[f"half{range_name}"] = settings[range_name]["hold_half"]
        found[f"quarter{range_name}"] = settings[range_name]["hold_quarter"]
    found.update(dynamic.tone_figures(folder, header, netlist, settings, "100k"))
    found.update(dynamic.range_change(folder, header, netlist, settings, vdd, "25k", "100k"))
    found.update(dynamic.range_change(folder, header, netlist, settings, vdd, "100k", "25k"))
    bench.run(charge_deck(folder, header, netlist, vdd))
    found.update(settling(folder))
    return found


if __name__ == "__main__":
    bench.main(figures)
