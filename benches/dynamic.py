"""Calibration with the logic acting, then .noise in both ranges and the 25 kHz range's tone at the
stored codes. The 100 kHz tone and the range changes are in benches/transients.py."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, calibration, measure, response, transient

BAND = (100.0, 100e3)
TONE_HZ, TONE_VPP = 5e3, 0.2
SETTLE_US, PERIODS = 100, 2
RANGES = {"25k": 0, "100k": 1}

# Range change: a DC differential input, the range pin stepped with the code following it
STEP_AT, STEP_RUN, STEP_DIFF = 10e-6, 100e-6, 0.1
CM_BAND, OUT_BAND = 1e-3, 1e-3

# The filter's vtune follows the new code through tune_hold's slow path; 1 mV is about a seventh
# of a code step at tt
TUNE_BAND = 1e-3

TOTAL = re.compile(r"^onoise_total[._](?P<device>\S+?) = (?P<value>\S+)$", re.M)
PART = re.compile(r"(\.(1overf|id|ig[bds]|rb\w\w|r[dgs])|_1overf|_thermal)$")
HOLD_SOURCE = re.compile(r"^(v\w+)\s+(\w+)\s+VSS\s+\{(.*)\}\s*$", re.M | re.I)


def contributors(text, count=5):
    """The devices of largest integrated output noise, from ngspice's noise summary."""
    found = []
    for match in TOTAL.finditer(text):
        if not PART.search(match["device"]):
            found.append((float(match["value"]), match["device"]))
    if not found:
        raise bench.BenchError("ngspice printed no noise summary")
    return sorted(found, reverse=True)[:count]


def output_devices(netlist):
    """Probe paths of the input cell's transistors whose drain is its outp, for the operating-point check."""
    paths = []
    for line in bench.subcircuit_lines(netlist, "gm_cell"):
        words = line.split()
        if bench.transistor(words) and words[0][0] in "xX" and words[1] == "outp":
            paths.append(f"@m.xdut.xfilter.xgin.{words[0].lower()}.m{words[5].lower()}[id]")
    if not paths:
        raise bench.BenchError("no transistor drains into gm_cell's outp")
    return paths


def held(setting):
    """Parameters of the held-code logic for a stored setting, the eighth step on as when filtering."""
    return " ".join(f"{name}={value}" for name, value in setting.items())


def noise(folder, header, netlist, setting, range_name, probes):
    level = RANGES[range_name]
    grid = f"dec 40 {BAND[0]:g} {BAND[1]:g}"
    # With the default gmin of 1e-12 the .noise analysis's own operating point fails its gmin
    # stepping and falls back to a transient one, which leaves tune_dac's bias off. At 1e-10 the
    # stepping completes on the working point; the checks below prove it in every run.
    body = [f".param range0={level} range1={level} {held(setting)}", ".option gmin=1e-10 sparse", ".control",
            "set num_threads=1", "op"]
    body += [f"let idop{index} = {path}" for index, path in enumerate(probes)]
    body += [f"print idop{index}" for index in range(len(probes))]
    body += ["alter @vinp[acmag]=1", "alter @vinn[acmag]=0", f"ac {grid}",
             f"wrdata acgain_{range_name}.txt mag(v(outp)-v(outn))",
             f"noise v(outp,outn) vinp {grid} 1"]
    body += [f"let idnoise{index} = {path}" for index, path in enumerate(probes)]
    body += [f"print idnoise{index}" for index in range(len(probes))]
    body += ["setplot noise1", f"wrdata noise_{range_name}.txt onoise_spectrum",
             f"wrdata noisein_{range_name}.txt inoise_spectrum", "setplot noise2", "print all", ".endc"]
    path = bench.deck(folder, f"noise{range_name}", header, netlist, "hold", "\n".join(body))
    text = bench.run(path)

    names = [f"idop{index}" for index in range(len(probes))] + [f"idnoise{index}" for index in range(len(probes))]
    currents = bench.values(text, names)
    op_error = 0.0
    for index in range(len(probes)):
        at_op, at_noise = currents[f"idop{index}"], currents[f"idnoise{index}"]
        if abs(at_op) > 1e-9:
            op_error = max(op_error, abs(at_noise / at_op - 1))

    freq, density = measure.read_columns(folder / f"noise_{range_name}.txt", 1)
    _, referred = measure.read_columns(folder / f"noisein_{range_name}.txt", 1)
    ac_freq, ac_gain = measure.read_columns(folder / f"acgain_{range_name}.txt", 1)
    gain_error = response.worst_disagreement(freq, density / referred, ac_freq, ac_gain, response.NOISE_CHECK_HZ)
    if op_error > response.NOISE_AGREEMENT or gain_error > response.NOISE_AGREEMENT:
        raise bench.BenchError(f"the {range_name} .noise run is not at the working point: output currents "
                               f"differ from .op by {100 * op_error:.2f}%, gain from .ac by {100 * gain_error:.2f}%")
    return measure.band_rms(freq, density, *BAND), contributors(text), op_error, gain_error


def common_modes():
    return ["let cm1 = (v(xdut.xfilter.n1p) + v(xdut.xfilter.n1n))/2 - v(vcm)",
            "let cm2 = (v(outp) + v(outn))/2 - v(vcm)", "let vout = v(outp) - v(outn)"]


def tone(folder, header, netlist, setting, range_name):
    level = RANGES[range_name]
    end = SETTLE_US * 1e-6 + PERIODS / TONE_HZ
    body = [f".param range0={level} range1={level} {held(setting)} vsin={TONE_VPP / 2} fsin={TONE_HZ:g}",
            ".control", "set num_threads=1", "save outp outn vcm xdut.xfilter.n1p xdut.xfilter.n1n",
            f"tran 0.2u {end:.9g} 0 0.5u", *common_modes(), f"wrdata tone_{range_name}.txt vout cm1 cm2", ".endc"]
    path = bench.deck(folder, f"tone{range_name}", header, netlist, "hold", "\n".join(body))
    bench.run(path)
    time, wave, cm1, cm2 = measure.read_columns(folder / f"tone_{range_name}.txt", 3)
    window = SETTLE_US * 1e-6
    return (measure.thd_db(time, wave, TONE_HZ, PERIODS), transient.excursion(time, cm1, window),
            transient.excursion(time, cm2, window))


def switched_logic(folder, name, before, after, vdd):
    """The held-code stand-in with every code source stepping from one setting to another at STEP_AT."""
    text = (bench.ROOT / "benches/hold_logic.spice").read_text()
    names = {"floor": math.floor, "vdd": vdd}

    def level(expression, setting):
        try:
            return float(eval(expression, {"__builtins__": {}}, {**names, **setting}))
        except Exception as error:
            raise bench.BenchError(f"cannot read the held level '{expression}': {error}") from None

    def stepped(match):
        source, node, expression = match.groups()
        if "hold_" not in expression:
            return match.group(0)
        first, second = level(expression, before), level(expression, after)
        return (f"{source} {node} VSS dc {first:g} pwl(0 {first:g} {STEP_AT:.9g} {first:g} "
                f"{STEP_AT + 2e-9:.9g} {second:g})")

    text, count = HOLD_SOURCE.subn(stepped, text)
    if count == 0:
        raise bench.BenchError("no held sources in benches/hold_logic.spice")
    path = folder / f"{name}_logic.spice"
    path.write_text(text)
    return path


def range_change(folder, header, netlist, settings, vdd, first, second):
    name = f"step_{first}_{second}"
    logic = switched_logic(folder, name, settings[first], settings[second], vdd)
    end = STEP_AT + STEP_RUN
    body = [f".param range0={RANGES[first]} range1={RANGES[second]} trange={STEP_AT:.9g} vdiff={STEP_DIFF}",
            ".control", "set num_threads=1", "save outp outn vcm xdut.xfilter.n1p xdut.xfilter.n1n xdut.vtune_filter",
            f"tran 0.1u {end:.9g} 0 0.2u", *common_modes(), f"wrdata {name}.txt vout cm1 cm2 v(xdut.vtune_filter)",
            ".endc"]
    path = bench.deck(folder, name, header, netlist, logic, "\n".join(body))
    bench.run(path)
    time, vout, cm1, cm2, tune = measure.read_columns(folder / f"{name}.txt", 4)
    found = {}
    for signal, wave, band in (("cm1", cm1, CM_BAND), ("cm2", cm2, CM_BAND), ("out", vout, OUT_BAND),
                               ("tune", tune, TUNE_BAND)):
        if signal in ("cm1", "cm2"):
            found[f"{name}_{signal}_peak_mv"] = 1e3 * transient.excursion(time, wave, STEP_AT)
        try:
            found[f"{name}_{signal}_settle_us"] = 1e6 * transient.settle_time(time, wave, STEP_AT, band)
        except measure.MeasureError as error:
            print(f"note: {name} {signal} does not settle within {1e6 * STEP_RUN:g} us: {error}")
    return found


def calibrated_settings(folder, header, netlist, vdd):
    """The stored setting of each range from the calibration with the logic acting, eighth step on."""
    stored, _, _ = calibration.calibrate(folder, header, netlist, vdd)
    settings = {}
    for range_name in RANGES:
        code, half, quarter = calibration.split(stored[range_name])
        settings[range_name] = {"hold_code": code, "hold_half": half, "hold_quarter": quarter, "hold_eighth": 1}
    return settings


def tone_figures(folder, header, netlist, settings, range_name):
    thd, cm1, cm2 = tone(folder, header, netlist, settings[range_name], range_name)
    return {f"thd{range_name}_db": thd, f"tone{range_name}_cm1_mv": 1e3 * cm1, f"tone{range_name}_cm2_mv": 1e3 * cm2}


def figures():
    folder, header, netlist, vdd = bench.context()
    settings = calibrated_settings(folder, header, netlist, vdd)
    probes = output_devices(netlist)
    found = {}
    for range_name in RANGES:
        found[f"code{range_name}"] = settings[range_name]["hold_code"]
        found[f"half{range_name}"] = settings[range_name]["hold_half"]
        found[f"quarter{range_name}"] = settings[range_name]["hold_quarter"]
    levels = {}
    for range_name in RANGES:
        levels[range_name], top, op_error, gain_error = noise(folder, header, netlist, settings[range_name],
                                                              range_name, probes)
        found[f"noise{range_name}_uvrms"] = 1e6 * levels[range_name]
        found[f"noise{range_name}_op_error_pct"] = 100 * op_error
        found[f"noise{range_name}_gain_error_pct"] = 100 * gain_error
        for rank, (value, device) in enumerate(top, 1):
            print(f"note: {range_name} noise contributor {rank}: {device} {1e6 * value:.2f} uVrms")
    found["noise_uvrms"] = 1e6 * max(levels.values())

    found.update(tone_figures(folder, header, netlist, settings, "25k"))
    found["thd_db"] = found["thd25k_db"]
    return found


if __name__ == "__main__":
    bench.main(figures)
