"""Loop gain of the transconductor's local loops in both modes and of every CMFB loop, codes 0 and 63, both ranges."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, measure

CODES = (0, 63)
RANGES = {"25k": 0, "100k": 1}
# From far below the CM poles of the high-impedance outputs, so the sweep starts at DC phase
SWEEP = "ac dec 20 10m 1g"

# The local loops' breaks: a voltage source from each loop node to its units' gates, a current source
# into the gates
LOCAL_BREAKS = """vinjp gp dp dc 0 ac 0
iinjp 0 gp dc 0 ac 0
vinjn gn dn dc 0 ac 0
iinjn 0 gn dc 0 ac 0
"""
MODES = {"dm": -1, "cm": 1}

# Break points of the CMFB loops: (name, level file, instance path, amplifier line, net)
CMFB_LOOPS = [("cmfb1", "spice/biquad.spice", "xdut.xfilter", "xcmfb1", "vcmfb1"),
              ("cmfb2", "spice/biquad.spice", "xdut.xfilter", "xcmfb2", "vcmfb2"),
              ("cmfbr", "spice/replica.spice", "xdut.xrep", "xcmfb", "vcmfbr")]


def transistors(lines, gate_net, channel_net=None):
    """Indices of the transistor lines whose gate, and neither drain nor source, is on gate_net; with
    channel_net, only those whose drain or source is on it.

    The choice goes by connectivity, not by name, so that it holds for an extracted netlist,
    whose devices are renumbered but keep the schematic's net names.
    """
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if bench.transistor(words) and words[2] == gate_net and gate_net not in (words[1], words[3]) and \
                (channel_net is None or channel_net in (words[1], words[3])):
            found.append(index)
    return found


def open_copy(netlist, cell, moves, ports):
    """A copy of a cell named CELL_open whose transistors picked by each move take their gate from a port.

    A move is (gate net, channel net or None, new gate, least count). Diodes on the gate net keep
    theirs, so the net keeps its DC level and the loop opens at the gates.
    """
    lines = bench.subcircuit_lines(netlist, cell)
    header_end = 0
    while lines[header_end + 1].startswith("+"):
        header_end += 1
    lines[0] = re.sub(rf"(?i)^\.subckt\s+{cell}", f".subckt {cell}_open", lines[0])
    lines.insert(header_end + 1, f"+ {ports}")
    counts = []
    for gate_net, channel_net, new_gate, least in moves:
        moved = transistors(lines, gate_net, channel_net)
        if len(moved) < least:
            raise bench.BenchError(f"only {len(moved)} gates found on {gate_net} in {cell}")
        counts.append(len(moved))
        for index in moved:
            words = lines[index].split()
            words[2] = new_gate
            lines[index] = " ".join(words)
    return "\n".join(lines) + "\n", counts


def open_gm_cell(netlist):
    """gm_cell_open: both local loops broken at once, at the gates of the loop units (dp's units that
    sink from xp, dn's that sink from xn). The output and load-copy units stay on dp and dn."""
    text, counts = open_copy(netlist, "gm_cell", [("dp", "xp", "gp", 1), ("dn", "xn", "gn", 1)], "dp dn gp gn")
    if counts[0] != counts[1]:
        raise bench.BenchError(f"{counts[0]} loop units on the p side of gm_cell against {counts[1]} on the n side")
    return text


def open_cmfb_dda(netlist):
    """cmfb_dda_open: every copy of the vcm-side current takes its gate from the port vtrim instead of the
    diode vcmfb, and the slow trim's copy of the dump side is held at its operating point."""
    text, _ = open_copy(netlist, "cmfb_dda", [("vcmfb", None, "vtrim", 3)], "vtrim")
    lines = text.split("\n")
    copies = transistors(lines, "sum_out")
    if len(copies) != 1:
        raise bench.BenchError(f"{len(copies)} slow-trim copies on sum_out in cmfb_dda, not one")
    words = lines[copies[0]].split()
    words[2] = "sum_held"
    lines[copies[0]] = " ".join(words)
    # Buffered low-pass far below the sweep: DC follows sum_out, AC is held, so the slow path opens with
    # the fast one. A plain large resistor would meet gmin and halve the held level.
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[ends:ends] = ["ehold_in sum_copy VSS sum_out VSS 1", "rhold sum_copy sum_slow 1",
                        "chold sum_slow VSS 1e9", "ehold sum_held VSS sum_slow VSS 1"]
    return "\n".join(lines)


def code_sources(code, vdd):
    return "\n".join(f"vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))


def local_deck(folder, header, netlist, vdd):
    (folder / "gm_cell_open.spice").write_text(open_gm_cell(netlist))
    body = f"""
.include "gm_cell_open.spice"
vsup VDD 0 {vdd}
iiref VDD iref 1u
vpd pd_rep 0 {vdd}
xbias VDD 0 iref pd_rep ib1 ib2 ibr ibd vxref vbp vbn vb8 vbcp vbp_r vbn_r vb8_r vbcp_r bias_gen
* stand-ins for the CMFB bias diodes, which are not in this deck
vib1 ib1 0 0.7
vib2 ib2 0 0.7
vibr ibr 0 0.7
{code_sources(0, vdd)}
vhalf half 0 {vdd}
vquarter quarter 0 0
veighth eighth 0 {vdd}
xdac VDD 0 d5 d4 d3 d2 d1 d0 half quarter eighth ibd vxref vtune tune_dac
cwtune vtune 0 40f
vrng rng 0 0
vcm cm 0 0.6
rinp cm inp 10k
rinn cm inn 10k
vop op 0 0.6
von on 0 0.6
xcell VDD 0 inp inn op on vtune rng vbp vbn vb8 vbcp dp dn gp gn gm_cell_open
{LOCAL_BREAKS}"""
    control = ["set num_threads=1"]
    for range_name, level in RANGES.items():
        for code in CODES:
            control += [f"alter @vrng[dc]={level * vdd}"]
            control += [f"alter @vd{bit}[dc]={vdd if code >> bit & 1 else 0}" for bit in range(6)]
            control += mode_injection_runs(f"local_{range_name}_{code}")
    return write(folder, "local", header, netlist, body, control)


def mode_injection_runs(name, where="", modes=MODES):
    """Voltage then current injection at both local-loop breaks at once, in each mode; writes
    NAME_MODE_v.txt (dp, dn, gp, gn) and NAME_MODE_i.txt (the currents through both breaks).
    where is the instance path of the level that holds the breaks, empty at the top."""
    def device(kind, base):
        return f"{kind}.{where}.{base}" if where else base

    def node(base):
        return f"{where}.{base}" if where else base

    control = []
    for mode in modes:
        phase = 0 if MODES[mode] > 0 else 180
        for source in ("v", "i"):
            p_side, n_side = device(source, f"{source}injp"), device(source, f"{source}injn")
            control += [f"alter @{p_side}[acmag]=1", f"alter @{n_side}[acmag]=1",
                        f"alter @{n_side}[acphase]={phase}", SWEEP,
                        f"alter @{p_side}[acmag]=0", f"alter @{n_side}[acmag]=0"]
            if source == "v":
                vectors = [f"v({node(net)})" for net in ("dp", "dn", "gp", "gn")]
            else:
                vectors = [f"i({device('v', 'vinjp')})", f"i({device('v', 'vinjn')})"]
            parts = " ".join(f"real({vector}) imag({vector})" for vector in vectors)
            control += [f"wrdata {name}_{mode}_{source}.txt {parts}", "destroy all"]
    return control


def injection_runs(name, vsource, isource, driver, load, through):
    """Voltage then current injection at one break; writes NAME_v.txt and NAME_i.txt."""
    return [f"alter @{vsource}[acmag]=1", SWEEP, f"alter @{vsource}[acmag]=0",
            f"let ratio = -{driver}/{load}", f"wrdata {name}_v.txt real(ratio) imag(ratio)", "destroy all",
            f"alter @{isource}[acmag]=1", SWEEP, f"alter @{isource}[acmag]=0",
            f"let ratio = {through}/(1 - {through})", f"wrdata {name}_i.txt real(ratio) imag(ratio)", "destroy all"]


def write(folder, name, header, netlist, body, control):
    lines = [f"* Dowtune stability, {name}", f'.include "{header}"', f'.include "{netlist}"', body,
             ".control", *control, ".endc", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def probed_levels(folder, loops=CMFB_LOOPS):
    """Copies of the hand-written levels with a probe between each CMFB amplifier and its loads."""
    texts = {level: (bench.ROOT / level).read_text() for level in {loop[1] for loop in loops}}
    for name, level, _, amplifier, net in loops:
        pattern = re.compile(rf"^({amplifier}\s.*\s){net}\s+cmfb_dda\s*$", re.M)
        text, count = pattern.subn(rf"\g<1>{net}_drive {net} cmfb_dda_open", texts[level])
        if count != 1:
            raise bench.BenchError(f"no single amplifier line {amplifier} driving {net} in {level}")
        probe = f"v{name}probe {net} {net}_drive dc 0 ac 0\ni{name}probe 0 {net} dc 0 ac 0\n.ends"
        texts[level] = re.sub(r"^\.ends\s*$", probe, text, count=1, flags=re.M)
    paths = {}
    for level, text in texts.items():
        paths[level] = folder / Path(level).name.replace(".spice", "_probed.spice")
        paths[level].write_text(text)
    return paths


def cmfb_deck(folder, header, netlist, vdd):
    control = ["set num_threads=1"]
    logic = "@v.xdut.xlogic"
    for range_name, level in RANGES.items():
        for code in CODES:
            setting = [f"alter {logic}.vd{bit}[dc]={vdd if code >> bit & 1 else 0}" for bit in range(6)]
            setting += [f"alter @vrange[dc]={level * vdd}"]
            for name, _, where, _, net in CMFB_LOOPS:
                replica = name == "cmfbr"
                # The replica's loop runs while calibrating, biases on, in its own range. It is measured
                # parked (outputs shorted), because an integrating window has no DC operating point.
                control += setting + [f"alter {logic}.vpd_rep[dc]={0 if replica else vdd}",
                                      f"alter {logic}.vrep_rng[dc]={level * vdd if replica else 0}"]
                control += injection_runs(f"{name}_{range_name}_{code}", f"v.{where}.v{name}probe",
                                          f"i.{where}.i{name}probe", f"v({where}.{net}_drive)",
                                          f"v({where}.{net})", f"i(v.{where}.v{name}probe)")
    (folder / "cmfb_dda_open.spice").write_text(open_cmfb_dda(netlist))
    body = "\n".join(['.include "cmfb_dda_open.spice"', ".control", *control, ".endc"])
    return bench.deck(folder, "cmfb", header, netlist, "hold", body, probed_levels(folder))


def margins(folder, prefix, points=CODES):
    """Margin and crossover of each loop written as PREFIX_RANGE_POINT, POINT a code or a named setting."""
    result = {}
    for range_name in RANGES:
        for code in points:
            name = f"{prefix}_{range_name}_{code}"
            freq, real_v, imag_v = measure.read_columns(folder / f"{name}_v.txt", 2)
            _, real_i, imag_i = measure.read_columns(folder / f"{name}_i.txt", 2)
            loop = measure.tian_loop(real_v + 1j * imag_v, real_i + 1j * imag_i)
            result[range_name, code] = measure.loop_margin(freq, loop)
    return result


def mode_margins(folder, prefix, points=CODES, modes=MODES):
    """Margin and crossover of each mode of the local loops written as PREFIX_RANGE_POINT_MODE."""
    result = {}
    for range_name in RANGES:
        for point in points:
            for mode in modes:
                sign = MODES[mode]
                name = f"{prefix}_{range_name}_{point}_{mode}"
                freq, *voltages = measure.read_columns(folder / f"{name}_v.txt", 8)
                _, *currents = measure.read_columns(folder / f"{name}_i.txt", 4)
                complex_v = [voltages[k] + 1j * voltages[k + 1] for k in range(0, 8, 2)]
                complex_i = [currents[k] + 1j * currents[k + 1] for k in range(0, 4, 2)]
                loop = measure.mode_loop(sign, complex_v[:2], complex_v[2:], complex_i)
                result[range_name, point, mode] = measure.loop_margin(freq, loop)
    return result


def local_figures(margins, prefix):
    """Each mode's margin and crossover, named PREFIX_MODE_RANGE_POINT, and the worst margin."""
    found = {}
    for (range_name, point, mode), (margin, unity) in margins.items():
        found[f"pm_{prefix}{mode}_{range_name}_{point}_deg"] = margin
        found[f"f_l_{mode}_{range_name}_{point}_mhz"] = unity / 1e6
    return found, measure.lowest([margin for margin, _ in margins.values()])


def figures():
    folder, header, netlist, vdd = bench.context()
    bench.run(local_deck(folder, header, netlist, vdd))
    bench.run(cmfb_deck(folder, header, netlist, vdd))
    found, worst_local = local_figures(mode_margins(folder, "local"), "local_")
    cmfb = {}
    for name, *_ in CMFB_LOOPS:
        for (range_name, code), (margin, unity) in margins(folder, name).items():
            cmfb[name, range_name, code] = margin
            found[f"pm_{name}_{range_name}_{code}_deg"] = margin
            found[f"f_{name}_{range_name}_{code}_mhz"] = unity / 1e6
    found["pm_local_deg"] = worst_local
    found["pm_cmfb_deg"] = measure.lowest(cmfb.values())
    return found


if __name__ == "__main__":
    bench.main(figures)
