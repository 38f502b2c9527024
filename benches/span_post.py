"""Span figures from the .ac data that benches/span.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, measure

NOMINAL = {"25k": 25e3, "100k": 100e3}


def figures():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ratios = {}
    for name, nominal in NOMINAL.items():
        for code in (0, 63):
            freq, mag = measure.read_columns(folder / f"span_{name}_{code}.txt", 1)
            ratios[name, code] = measure.cutoff_hz(freq, mag) / nominal
    found = {f"ratio{name}_{code}": value for (name, code), value in ratios.items()}
    found["low_ratio"] = max(ratios["25k", 0], ratios["100k", 0])
    found["high_ratio"] = min(ratios["25k", 63], ratios["100k", 63])
    return found


if __name__ == "__main__":
    bench.main(figures)
