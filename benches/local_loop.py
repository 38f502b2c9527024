"""The transconductor's local loop alone, codes 0 and 63, both ranges, from the stability bench's deck."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import stability
from dowtune import bench, measure


def figures():
    folder, header, netlist, vdd = bench.context()
    bench.run(stability.local_deck(folder, header, netlist, vdd))
    local = stability.margins(folder, "local")
    found = {}
    for (range_name, code), (margin, unity) in local.items():
        found[f"pm_{range_name}_{code}_deg"] = margin
        found[f"f_l_{range_name}_{code}_mhz"] = unity / 1e6
    found["pm_deg"] = measure.lowest([margin for margin, _ in local.values()])
    return found


if __name__ == "__main__":
    bench.main(figures)
