"""Calibration with the logic acting, then .noise in both ranges and a 5 kHz transient at the stored codes."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, calibration, measure

BAND = (100.0, 100e3)
TONE_HZ, TONE_VPP = 5e3, 0.2
SETTLE_PERIODS, PERIODS = 2, 4
TOTAL = re.compile(r"^onoise_total[._](?P<device>\S+?) = (?P<value>\S+)$", re.M)
PART = re.compile(r"(\.(1overf|id|ig[bds]|rb\w\w|r[dgs])|_1overf|_thermal)$")


def contributors(text, count=5):
    """The devices of largest integrated output noise, from ngspice's noise summary."""
    found = []
    for match in TOTAL.finditer(text):
        if not PART.search(match["device"]):
            found.append((float(match["value"]), match["device"]))
    if not found:
        raise bench.BenchError("ngspice printed no noise summary")
    return sorted(found, reverse=True)[:count]


def noise(folder, header, netlist, code, range_name):
    level = 1 if range_name == "100k" else 0
    body = [f".param range0={level} range1={level} hold_code={code} hold_half=1", ".control", "set num_threads=1",
            f"noise v(outp,outn) vinp dec 40 {BAND[0]:g} {BAND[1]:g} 1",
            "setplot noise1", f"wrdata noise_{range_name}.txt onoise_spectrum", "setplot noise2", "print all", ".endc"]
    path = bench.deck(folder, f"noise{range_name}", header, netlist, "hold", "\n".join(body))
    text = bench.run(path)
    freq, density = measure.read_columns(folder / f"noise_{range_name}.txt", 1)
    return measure.band_rms(freq, density, *BAND), contributors(text)


def distortion(folder, header, netlist, code):
    end = (SETTLE_PERIODS + PERIODS) / TONE_HZ
    body = [f".param range0=0 range1=0 hold_code={code} hold_half=1 vsin={TONE_VPP / 2} fsin={TONE_HZ:g}",
            ".control", "set num_threads=1", f"tran 0.2u {end:.9g} 0 0.5u",
            "wrdata tone.txt v(outp)-v(outn)", ".endc"]
    path = bench.deck(folder, "tone", header, netlist, "hold", "\n".join(body))
    bench.run(path)
    time, wave = measure.read_columns(folder / "tone.txt", 1)
    return measure.thd_db(time, wave, TONE_HZ, PERIODS)


def figures():
    folder, header, netlist, vdd = bench.context()
    codes, _, _, _ = calibration.calibrate(folder, header, netlist, vdd)
    found = {"code25k": codes["25k"], "code100k": codes["100k"]}
    levels = {}
    for range_name in calibration.NOMINAL:
        levels[range_name], top = noise(folder, header, netlist, codes[range_name], range_name)
        found[f"noise{range_name}_uvrms"] = 1e6 * levels[range_name]
        for rank, (value, device) in enumerate(top, 1):
            print(f"note: {range_name} noise contributor {rank}: {device} {1e6 * value:.2f} uVrms")
    found["noise_uvrms"] = 1e6 * max(levels.values())
    found["thd_db"] = distortion(folder, header, netlist, codes["25k"])
    return found


if __name__ == "__main__":
    bench.main(figures)
