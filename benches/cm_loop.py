"""Every common-mode loop that cmfb_dda closes, on the drawn cells alone: node 1, the outputs, the replica."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import local_loop
import stability
from dowtune import bench, measure

FILTER_LOOPS = [loop for loop in stability.CMFB_LOOPS if loop[1] == "spice/biquad.spice"]

# The parked replica as rep_switch leaves it: outputs shorted by the park switch, window switches
# off, inputs at the taps' common mode. The same kit devices and wiring loads, without the logic.
REPLICA = """
xgmr VDD 0 cinp cinn coutp coutn vtune rng vbp vbn vb8 vbcp gm_cell
xcmfbr VDD 0 coutp coutn vcm ibr vcmfbr_drive vcmfbr cmfb_dda_open
vcmfbrprobe vcmfbr vcmfbr_drive dc 0 ac 0
icmfbrprobe 0 vcmfbr dc 0 ac 0
xmk coutp VDD coutn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1 coutp 0 crp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2 coutn 0 crn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo3 coutp 0 crn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo4 coutn 0 crp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
rcrp crp vcm 1g
rcrn crn vcm 1g
rrinp vcm cinp 10k
rrinn vcm cinn 10k
cwop coutp 0 15f
cwon coutn 0 15f
cwip cinp 0 10f
cwin cinn 0 10f
"""


def deck(folder, header, netlist, vdd):
    (folder / "cmfb_dda_open.spice").write_text(stability.open_cmfb_dda(netlist))
    levels = stability.probed_levels(folder, FILTER_LOOPS)
    biquad = levels["spice/biquad.spice"]
    bias = bench.ROOT / "benches" / "block_bias.spice"
    body = f"""
.include "cmfb_dda_open.spice"
.include "{biquad}"
.include "{bias}"
vsup VDD 0 {vdd}
xbias VDD 0 vbp vbn vb8 vbcp vxref ib1 ib2 ibr block_bias
vsel sel 0 0
btune vtune 0 v = v(vxref) + v(sel)*(v(VDD) - v(vxref))
vrng rng 0 0
vvcm vcm 0 0.6
rinp vcm inp 10k
rinn vcm inn 10k
cloadp outp 0 0.25p
cloadn outn 0 0.25p
xfilter VDD 0 inp inn outp outn vcm vtune rng ib1 ib2 vbp vbn vb8 vbcp biquad
{REPLICA}"""
    loops = [(name, where.replace("xdut.", ""), net) for name, _, where, _, net in FILTER_LOOPS]
    loops.append(("cmfbr", "", "vcmfbr"))
    control = ["set num_threads=1"]
    for range_name, level in stability.RANGES.items():
        for end, select in local_loop.ENDS.items():
            control += [f"alter @vrng[dc]={level * vdd}", f"alter @vsel[dc]={select}"]
            for name, where, net in loops:
                vsource, isource = (f"v.{where}.v{name}probe", f"i.{where}.i{name}probe") if where else \
                    (f"v{name}probe", f"i{name}probe")
                node = f"{where}.{net}" if where else net
                control += stability.injection_runs(f"block_{name}_{range_name}_{end}", vsource, isource,
                                                    f"v({node}_drive)", f"v({node})", f"i({vsource})")
    return stability.write(folder, "block_cmfb", header, netlist, body, control)


def figures():
    folder, header, netlist, vdd = bench.context()
    bench.run(deck(folder, header, netlist, vdd))
    found, margins = {}, []
    for name in [loop[0] for loop in FILTER_LOOPS] + ["cmfbr"]:
        for (range_name, end), (margin, unity) in stability.margins(folder, f"block_{name}", local_loop.ENDS).items():
            found[f"pm_{name}_{range_name}_{end}_deg"] = margin
            found[f"f_{name}_{range_name}_{end}_mhz"] = unity / 1e6
            margins.append(margin)
    found["pm_deg"] = measure.lowest(margins)
    return found


if __name__ == "__main__":
    bench.main(figures)
