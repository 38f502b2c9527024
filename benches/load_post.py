"""Cutoff shift at the ends of the output load range, from the .ac data that benches/load.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, measure

RANGES = ("25k", "100k")
LOADS = {"20": "low", "30": "high"}


def figures():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = {}
    for range_name in RANGES:
        cutoffs = {}
        for load in ("20", "25", "30"):
            freq, mag = measure.read_columns(folder / f"load_{range_name}_{load}.txt", 1)
            cutoffs[load] = measure.cutoff_hz(freq, mag)
        for load, end in LOADS.items():
            found[f"shift{range_name}_{end}_pct"] = measure.error_pct(cutoffs[load], cutoffs["25"])
    found["shift_pct"] = abs(measure.worst(found.values()))
    return found


if __name__ == "__main__":
    bench.main(figures)
