"""Every common-mode loop that cmfb_dda closes (node 1, the outputs, the replica), codes 0 and 63, both ranges."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import stability
from dowtune import bench, measure


def figures():
    folder, header, netlist, vdd = bench.context()
    bench.run(stability.cmfb_deck(folder, header, netlist, vdd))
    found, margins = {}, []
    for name, *_ in stability.CMFB_LOOPS:
        for (range_name, code), (margin, unity) in stability.margins(folder, name).items():
            found[f"pm_{name}_{range_name}_{code}_deg"] = margin
            found[f"f_{name}_{range_name}_{code}_mhz"] = unity / 1e6
            margins.append(margin)
    found["pm_deg"] = measure.lowest(margins)
    return found


if __name__ == "__main__":
    bench.main(figures)
