"""The transconductor's local loop, the cell alone on the bench's own bias, both ranges, both ends of vtune."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import stability
from dowtune import bench

# vtune at the X level leaves the triode off, below code 0; at the supply it is above code 63.
# The DAC's whole range lies between, at every corner.
ENDS = {"off": 0, "top": 1}


def deck(folder, header, netlist, vdd):
    (folder / "gm_cell_open.spice").write_text(stability.open_gm_cell(netlist))
    bias = bench.ROOT / "benches" / "block_bias.spice"
    body = f"""
.include "gm_cell_open.spice"
.include "{bias}"
vsup VDD 0 {vdd}
xbias VDD 0 vbp vbn vb8 vbcp vxref ib1 ib2 ibr block_bias
vib1 ib1 0 0.7
vib2 ib2 0 0.7
vibr ibr 0 0.7
vsel sel 0 0
btune vtune 0 v = v(vxref) + v(sel)*(v(VDD) - v(vxref))
cwtune vtune 0 40f
vrng rng 0 0
vcm cm 0 0.6
rinp cm inp 10k
rinn cm inn 10k
vop op 0 0.6
von on 0 0.6
xcell VDD 0 inp inn op on vtune rng vbp vbn vb8 vbcp dp dn gp gn gm_cell_open
{stability.LOCAL_BREAKS}"""
    control = ["set num_threads=1"]
    for range_name, level in stability.RANGES.items():
        for end, select in ENDS.items():
            control += [f"alter @vrng[dc]={level * vdd}", f"alter @vsel[dc]={select}"]
            control += stability.mode_injection_runs(f"block_{range_name}_{end}")
    return stability.write(folder, "block_local", header, netlist, body, control)


def figures():
    folder, header, netlist, vdd = bench.context()
    bench.run(deck(folder, header, netlist, vdd))
    found, found["pm_deg"] = stability.local_figures(stability.mode_margins(folder, "block", ENDS), "")
    return found


if __name__ == "__main__":
    bench.main(figures)
