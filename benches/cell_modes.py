"""Common mode of each filter cell's local loops in the whole circuit, codes 0 and 63, both ranges."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import stability
from dowtune import bench, measure

CELLS = ("xgin", "xgq", "xg12", "xg21")
LOGIC = "@v.xdut.xlogic"
# The differential mode is closed through the filter here, so only the common mode is read
MODES = ("cm",)


def opened_biquad(folder, cell):
    """A copy of the biquad whose one cell has both local loops broken at its units' gates."""
    text = (bench.ROOT / "spice/biquad.spice").read_text()
    text, count = re.subn(rf"^({cell}\s.*\s)gm_cell\s*$", r"\g<1>dp dn gp gn gm_cell_open", text, flags=re.M)
    if count != 1:
        raise bench.BenchError(f"no single gm_cell line {cell} in spice/biquad.spice")
    text = re.sub(r"^\.ends\s*$", stability.LOCAL_BREAKS + ".ends", text, count=1, flags=re.M)
    path = folder / f"biquad_{cell}.spice"
    path.write_text(text)
    return path


def deck(folder, header, netlist, vdd, cell):
    control = ["set num_threads=1"]
    for range_name, level in stability.RANGES.items():
        for code in stability.CODES:
            control += [f"alter {LOGIC}.vd{bit}[dc]={vdd if code >> bit & 1 else 0}" for bit in range(6)]
            control += [f"alter @vrange[dc]={level * vdd}"]
            control += stability.mode_injection_runs(f"{cell}_{range_name}_{code}", "xdut.xfilter", MODES)
    body = "\n".join(['.include "gm_cell_open.spice"', ".control", *control, ".endc"])
    return bench.deck(folder, f"modes_{cell}", header, netlist, "hold", body,
                      {"spice/biquad.spice": opened_biquad(folder, cell)})


def figures():
    folder, header, netlist, vdd = bench.context()
    (folder / "gm_cell_open.spice").write_text(stability.open_gm_cell(netlist))
    margins, crossings = {}, {}
    for cell in CELLS:
        bench.run(deck(folder, header, netlist, vdd, cell))
        for (range_name, code, mode), (margin, unity) in stability.mode_margins(folder, cell, modes=MODES).items():
            margins[f"pm_{mode}_{cell[1:]}_{range_name}_{code}_deg"] = margin
            crossings[f"f_{mode}_{cell[1:]}_{range_name}_{code}_mhz"] = unity / 1e6
    return {"pm_cm_deg": measure.lowest(margins.values()), **margins, **crossings}


if __name__ == "__main__":
    bench.main(figures)
