"""Block simulations that give the model its parameters at one corner.

Each deck holds one or two leaf cells, biased by bias_gen and tuned by tune_dac as in the IP, and
reads small-signal figures in the differential convention of the model: a port voltage is
v(p) - v(n) and a port current is half the difference of the currents at p and n, so a floating
capacitor C reads C and a grounded C on each side reads C/2.
"""


import numpy as np

from . import bench, calibration, measure, response

CODES = 64
RANGES = {"25k": 0, "100k": 1}
VCM = 0.6
V_REF = 0.25

# The filter's capacitor units as drawn in the biquad and the replica (W = L, um)
UNIT_SIZES = {"c2": 19.22, "c1": 18.92, "c1g": 13.59}

# The lead resistor of each node side as drawn in the biquad, res_high_po of W=0.69 (L, um)
LEAD_WIDTH = 0.69
LEAD_LENGTHS = {"rz1": 41.61, "rz2": 19.40}

# Frequencies of the replica's integrating node, inside its window of two clock periods
REPLICA_HZ = (2e3, 10e3, 50e3)

# The two-port sweep covers the noise band and the filter's response to ten times its cutoff
SWEEP = "dec 40 100 1meg"
NOISE_SWEEP = "dec 40 100 100k"


def _bias(vdd, code=32, half=0, quarter=0, eighth=0, rng=0):
    """bias_gen, tune_dac and their controls; the CMFB bias outputs feed ibn nodes of the deck. iref
    comes as in the testbench of the IP, 1 uA with 10 Gohm from the supply."""
    bits = "\n".join(f"vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6))
    return f"""
vsup VDD 0 {vdd}
iiref VDD iref 1u
riref VDD iref 10g
vpd pd_rep 0 0
vvcm vcm 0 {VCM}
xbias VDD 0 iref pd_rep ibn1 ibn2 ibnr ibd vxref vbp vbn vb8 vbcp vbp_r vbn_r vb8_r vbcp_r bias_gen
{bits}
vhalf half 0 {vdd * half}
vquarter quarter 0 {vdd * quarter}
veighth eighth 0 {vdd * eighth}
vrng rng 0 {vdd * rng}
xdac VDD 0 d5 d4 d3 d2 d1 d0 half quarter eighth ibd vxref vtune tune_dac
cwtune vtune 0 40f
"""


def _setting_lines(vdd, code, half, quarter, eighth, rng):
    lines = [f"alter @vd{bit}[dc]={vdd if code >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"alter @vhalf[dc]={vdd * half}", f"alter @vquarter[dc]={vdd * quarter}",
              f"alter @veighth[dc]={vdd * eighth}", f"alter @vrng[dc]={vdd * rng}"]
    return lines


def _write(folder, name, header, netlist, body, control, levels=()):
    lines = [f"* Dowtune model blocks: {name}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{bench.ROOT / level}"' for level in levels]
    lines += [body, ".control", "set num_threads=1", *control, ".endc", ".end", ""]
    path = folder / f"model_{name}.sp"
    path.write_text("\n".join(lines))
    return path


# Gm table

def table_states():
    """(range, half, quarter, eighth) of every column of the Gm table: the trials run with the eighth
    step off, the filter with it on."""
    return [(range_name, half, quarter, eighth) for range_name in RANGES for eighth in (0, 1)
            for quarter in (0, 1) for half in (0, 1)]


def table_name(range_name, half, quarter, eighth, code):
    return f"gm{range_name}_h{half}_q{quarter}_e{eighth}_c{code}"


def gm_table(folder, header, netlist, vdd):
    """Gm of gm_cell at 1 kHz, outputs held at vcm, at every code of every table state, as
    {(range, half, quarter, eighth): array of 64 values}."""
    body = _bias(vdd) + f"""
vinp inp 0 dc {VCM} ac 0.5
vinn inn 0 dc {VCM} ac -0.5
vop op 0 {VCM}
von on 0 {VCM}
xcell VDD 0 inp inn op on vtune rng vbp vbn vb8 vbcp gm_cell
"""
    control = []
    for range_name, half, quarter, eighth in table_states():
        for code in range(CODES):
            name = table_name(range_name, half, quarter, eighth, code)
            control += _setting_lines(vdd, code, half, quarter, eighth, RANGES[range_name])
            control += ["ac lin 1 1k 1k", f"let {name} = real(i(vop) - i(von))/2", f"print {name}", "destroy all"]
    path = _write(folder, "table", header, netlist, body, control)
    text = bench.run(path, minutes=10)
    names = [table_name(*state, code) for state in table_states() for code in range(CODES)]
    found = bench.values(text, names)
    gm = {state: np.array([found[table_name(*state, code)] for code in range(CODES)]) for state in table_states()}
    for state, values in gm.items():
        if not (values > 0).all() or not (np.diff(values) > 0).all():
            raise bench.BenchError(f"Gm of {state} does not rise with the code from a positive value")
    return gm


# Capacitor units and the reference ladder

def passives(folder, header, netlist, vdd):
    """Capacitance of each drawn MIM unit size, resistance of each node's lead resistor and the
    ladder's tap ratio a of each range."""
    units = "\n".join(f"vu{name} u{name} 0 dc 0 ac 1\nxu{name} u{name} 0 sky130_fd_pr__cap_mim_m3_1 W={size} L={size} MF=1"
                      for name, size in UNIT_SIZES.items())
    leads = "\n".join(f"v{name} {name} 0 dc 0.01\nx{name} {name} 0 0 sky130_fd_pr__res_high_po W={LEAD_WIDTH} L={length}"
                      for name, length in LEAD_LENGTHS.items())
    body = f"""
{units}
{leads}
vrefp refp 0 {VCM + V_REF / 2}
vrefn refn 0 {VCM - V_REF / 2}
xladder 0 refp refn tap25p tap25n tap100p tap100n ref_ladder
"""
    control = ["op", "let a25k = (v(tap25p) - v(tap25n))/(v(refp) - v(refn))",
               "let a100k = (v(tap100p) - v(tap100n))/(v(refp) - v(refn))", "print a25k a100k"]
    control += [f"let {name} = -0.01/i(v{name})" for name in LEAD_LENGTHS]
    control += [f"print {name}" for name in LEAD_LENGTHS]
    control += ["ac lin 1 10k 10k"]
    control += [f"let c_{name} = imag(i(vu{name}))/(-2*pi*1e4)" for name in UNIT_SIZES]
    control += [f"print c_{name}" for name in UNIT_SIZES]
    path = _write(folder, "passives", header, netlist, body, control)
    names = ["a25k", "a100k"] + list(LEAD_LENGTHS) + [f"c_{name}" for name in UNIT_SIZES]
    found = bench.values(bench.run(path), names)
    for name in UNIT_SIZES:
        if not 0.1e-12 < found[f"c_{name}"] < 5e-12:
            raise bench.BenchError(f"a MIM unit {name} of {found[f'c_{name}'] * 1e12:.3f} pF is not a unit's size")
    for name in LEAD_LENGTHS:
        if not 1e3 < found[name] < 1e5:
            raise bench.BenchError(f"a lead resistor {name} of {found[name]:.4g} ohm is not the drawn size")
    return found


# The replica's integrating node

def replica_node(folder, header, netlist, vdd, code=32):
    """Capacitance and conductance of C_R with its parasitics, in each range, while a window is open.

    The replica sits in its first window (park, chop and preset low), the taps at vcm, so the
    cell integrates a small signal on C_R. The integrator's gain v(C_R)/v(taps) is Gm/(G + jwC),
    and Gm comes from a second cell at the same setting with its outputs held, so
    G + jwC = Gm/gain.
    """
    body = _bias(vdd, code=code) + f"""
vtap tap 0 dc {VCM} ac 0.5
vtapn tapn 0 dc {VCM} ac -0.5
vrefp refp 0 dc {VCM + V_REF / 2} ac 0
vrefn refn 0 dc {VCM - V_REF / 2} ac 0
vchop chop 0 0
vpreset preset 0 0
vpark park 0 0
vstrobe strobe 0 0
xrep VDD 0 vtune rng refp refn tap tapn tap tapn chop preset park strobe cmp vcm ibnr vbp_r vbn_r vb8_r vbcp_r replica
vib1 ibn1 0 0.7
vib2 ibn2 0 0.7
vop op 0 {VCM}
von on 0 {VCM}
xcell VDD 0 tap tapn op on vtune rng vbp vbn vb8 vbcp gm_cell
"""
    control = []
    for range_name, level in RANGES.items():
        control.append(f"alter @vrng[dc]={vdd * level}")
        for index, hz in enumerate(REPLICA_HZ):
            control += [f"ac lin 1 {hz:g} {hz:g}", "let y = ((i(vop) - i(von))/2)/(v(xrep.crp) - v(xrep.crn))",
                        f"let cr{range_name}_{index} = imag(y)/(2*pi*{hz:g})", f"let gr{range_name}_{index} = real(y)",
                        f"print cr{range_name}_{index} gr{range_name}_{index}", "destroy all"]
        # parked and preset: C_R's own side alone, reached from refp and refn through the preset switches
        control += ["alter @vpark[dc]=" + f"{vdd}", f"alter @vpreset[dc]={vdd}", "alter @vtap[acmag]=0",
                    "alter @vtapn[acmag]=0", "alter @vrefp[acmag]=0.5", "alter @vrefn[acmag]=-0.5",
                    f"ac lin 1 {REPLICA_HZ[1]:g} {REPLICA_HZ[1]:g}",
                    "let y = ((i(vrefp) - i(vrefn))/2)/(v(xrep.crp) - v(xrep.crn))",
                    f"let cs{range_name} = imag(y)/(2*pi*{REPLICA_HZ[1]:g})", f"print cs{range_name}", "destroy all",
                    "alter @vpark[dc]=0", "alter @vpreset[dc]=0", "alter @vtap[acmag]=0.5", "alter @vtapn[acmag]=-0.5",
                    "alter @vrefp[acmag]=0", "alter @vrefn[acmag]=0"]
    path = _write(folder, "replica", header, netlist, body, control, levels=("spice/replica.spice",))
    names = [f"{kind}{range_name}_{index}" for range_name in RANGES for kind in ("cr", "gr")
             for index in range(len(REPLICA_HZ))] + [f"cs{range_name}" for range_name in RANGES]
    found = bench.values(bench.run(path), names)
    nodes = {}
    for range_name in RANGES:
        capacitance = [found[f"cr{range_name}_{index}"] for index in range(len(REPLICA_HZ))]
        conductance = [found[f"gr{range_name}_{index}"] for index in range(len(REPLICA_HZ))]
        spread = (max(capacitance) - min(capacitance)) / np.mean(capacitance)
        if not all(0.5e-12 < value < 20e-12 for value in capacitance) or spread > 0.01:
            raise bench.BenchError(f"C_R of the {range_name} range reads {[f'{c * 1e12:.4f}' for c in capacitance]} pF "
                                   "over the window's frequencies, not one capacitance")
        own = found[f"cs{range_name}"]
        if not 0 < own <= min(capacitance):
            raise bench.BenchError(f"C_R's own side of the {range_name} range reads {own * 1e12:.4f} pF, more than the "
                                   "whole node in the window")
        nodes[range_name] = {"c_r": own, "c_node": float(np.mean(capacitance)), "g_r": conductance[0]}
    return nodes


# The replica's windows in time

# Preset, first window, parked with the choppers swapped, second window (us)
WINDOW_EDGES = (4.0, 8.0, 12.0, 16.0)
EDGE = 1e-9


def _control(name, level_by_time, vdd):
    """A control line of the replica as the logic gives it: a source with 1 ns edges into a buffer."""
    points = []
    for time, level in level_by_time:
        if points:
            points.append(f"{time * 1e-6 - EDGE:.9g} {points[-1].split()[1]}")
        points.append(f"{time * 1e-6:.9g} {vdd * level}")
    return (f"v{name} {name}_logic 0 pwl({' '.join(points)})\n"
            f"xbuf{name} {name}_logic 0 0 VDD VDD {name} sky130_fd_sc_hd__buf_2\n")


def replica_windows(folder, header, netlist, vdd, code=32):
    """Share of C_R's voltage that each window's opening takes, in each range, from a transient.

    The taps sit at vcm, so the cell integrates nothing: C_R is preset to -V_REF, and at each
    window's opening the parked output side, its switches and the cell's drains take their share
    of the charge, which the small-signal capacitance reads too low for the large step.
    """
    first, close, second, hold = WINDOW_EDGES
    controls = _control("preset", [(0, 1), (first, 0)], vdd)
    controls += _control("park", [(0, 1), (first, 0), (close, 1), (second, 0), (hold, 1)], vdd)
    controls += _control("chop", [(0, 0), (close, 1)], vdd)
    body = _bias(vdd, code=code) + f"""
vrefp refp 0 {VCM + V_REF / 2}
vrefn refn 0 {VCM - V_REF / 2}
vstrobe strobe 0 0
{controls}
xrep VDD 0 vtune rng refp refn vcm vcm vcm vcm chop preset park strobe cmp vcm ibnr vbp_r vbn_r vb8_r vbcp_r replica
vib1 ibn1 0 0.7
vib2 ibn2 0 0.7
"""
    probes = {"pre": first - 0.05, "open1": first + 0.1, "end1": close - 0.05, "open2": second + 0.1}
    control = ["save xrep.crp xrep.crn"]
    for range_name, level in RANGES.items():
        control += [f"alter @vrng[dc]={vdd * level}", f"tran 5n {hold + 0.5:g}u 0 5n",
                    "let vo = v(xrep.crp) - v(xrep.crn)"]
        for name, time in probes.items():
            control += [f"meas tran {name}{range_name} find vo at={time * 1e-6:.9g}"]
        control.append("destroy all")
    path = _write(folder, "windows", header, netlist, body, control, levels=("spice/replica.spice",))
    found = bench.values(bench.run(path), [f"{name}{range_name}" for range_name in RANGES for name in probes])
    shares = {}
    for range_name in RANGES:
        pre, open1, end1, open2 = (found[f"{name}{range_name}"] for name in probes)
        if not -1.01 * V_REF < pre < -0.9 * V_REF or not pre < end1 < 0:
            raise bench.BenchError(f"the {range_name} windows transient did not preset and hold C_R "
                                   f"({1e3 * pre:.2f} mV, then {1e3 * end1:.2f} mV)")
        shares[range_name] = (1 - open1 / pre, 1 - open2 / end1)
        for share in shares[range_name]:
            if not 0 <= share < 0.2:
                raise bench.BenchError(f"a window of the {range_name} range takes {100 * share:.2f}% of C_R's voltage")
    return shares


# Two-ports and noise at a setting

def _probe_paths(netlist, cell, instance, drain):
    """Drain-current probes of a cell's transistors whose drain is the given port."""
    paths = []
    for line in bench.subcircuit_lines(netlist, cell):
        words = line.split()
        if bench.transistor(words) and words[1] == drain:
            paths.append(f"@m.{instance}.{words[0].lower()}.m{words[5].lower()}[id]")
    if not paths:
        raise bench.BenchError(f"no transistor of {cell} drains into {drain}")
    return paths[:2]


def _read_sweep(folder, name, columns):
    found = measure.read_columns(folder / name, columns)
    return found[0], found[1:]


def two_ports(folder, header, netlist, vdd, settings):
    """At each range's setting in quarter steps, the eighth step on: gm_cell's differential Y
    parameters over SWEEP, cmfb_dda's admittance at its sense pins, and the output noise current
    density of both from .noise, each .noise run checked against .op and .ac.
    """
    body = _bias(vdd) + f"""
vinp inp 0 dc {VCM} ac 0
vinn inn 0 dc {VCM} ac 0
vop op 0 dc {VCM} ac 0
von on 0 dc {VCM} ac 0
xcell VDD 0 inp inn op on vtune rng vbp vbn vb8 vbcp gm_cell
hcellp hcp 0 vop 1
hcelln hcn 0 von 1
vcp cp 0 dc {VCM} ac 0
vcn cn 0 dc {VCM} ac 0
xcmfb VDD 0 cp cn vcm ibn1 vcmfb cmfb_dda
hcmfbp hmp 0 vcp 1
hcmfbn hmn 0 vcn 1
vib2 ibn2 0 0.7
vibr ibnr 0 0.7
"""
    cell_probes = _probe_paths(netlist, "gm_cell", "xcell", "outp")
    cmfb_probes = _probe_paths(netlist, "cmfb_dda", "xcmfb", "outp")
    control = []
    for range_name, setting in settings.items():
        tag = range_name
        control += _setting_lines(vdd, *calibration.split(setting), 1, RANGES[range_name])
        # input driven: transfer and input admittance
        control += ["alter @vinp[acmag]=0.5", "alter @vinn[acmag]=-0.5", "alter @vop[acmag]=0", "alter @von[acmag]=0",
                    "alter @vcp[acmag]=0.5", "alter @vcn[acmag]=-0.5", f"ac {SWEEP}",
                    "let y21 = (i(vop) - i(von))/2", "let y11 = -(i(vinp) - i(vinn))/2",
                    "let ycm = -(i(vcp) - i(vcn))/2",
                    f"wrdata {tag}_in.txt real(y21) imag(y21) real(y11) imag(y11) real(ycm) imag(ycm)", "destroy all"]
        # output driven: output and reverse admittance
        control += ["alter @vinp[acmag]=0", "alter @vinn[acmag]=0", "alter @vop[acmag]=0.5", "alter @von[acmag]=-0.5",
                    f"ac {SWEEP}", "let y22 = -(i(vop) - i(von))/2", "let y12 = -(i(vinp) - i(vinn))/2",
                    f"wrdata {tag}_out.txt real(y22) imag(y22) real(y12) imag(y12)", "destroy all"]
        # noise of the cell, then of the CMFB amplifier, each with its own checks
        control += ["alter @vop[acmag]=0", "alter @von[acmag]=0", "alter @vcp[acmag]=0", "alter @vcn[acmag]=0",
                    "op"]
        for index, path in enumerate(cell_probes + cmfb_probes):
            control += [f"let op_{tag}_{index} = {path}", f"print op_{tag}_{index}"]
        control += ["alter @vinp[acmag]=1", "alter @vinn[acmag]=0", f"ac {NOISE_SWEEP}",
                    f"wrdata {tag}_cellgain.txt mag(v(hcp) - v(hcn))",
                    f"noise v(hcp,hcn) vinp {NOISE_SWEEP} 1", "setplot previous"]
        for index, path in enumerate(cell_probes):
            control += [f"let noise_{tag}_{index} = {path}", f"print noise_{tag}_{index}"]
        control += [f"wrdata {tag}_cellnoise.txt onoise_spectrum",
                    f"wrdata {tag}_cellnoisein.txt inoise_spectrum"]
        control += ["alter @vinp[acmag]=0", "alter @vcp[acmag]=1", "alter @vcn[acmag]=0", f"ac {NOISE_SWEEP}",
                    f"wrdata {tag}_cmfbgain.txt mag(v(hmp) - v(hmn))", f"noise v(hmp,hmn) vcp {NOISE_SWEEP} 1", "setplot previous"]
        for index, path in enumerate(cmfb_probes, start=len(cell_probes)):
            control += [f"let noisecm_{tag}_{index} = {path}", f"print noisecm_{tag}_{index}"]
        control += [f"wrdata {tag}_cmfbnoise.txt onoise_spectrum", f"wrdata {tag}_cmfbnoisein.txt inoise_spectrum"]
        control.append("destroy all")
    path = _write(folder, "twoport", header, netlist, body, control)
    text = bench.run(path, minutes=10)

    ports = {}
    count = len(cell_probes)
    for range_name in settings:
        names = [f"op_{range_name}_{index}" for index in range(len(cell_probes + cmfb_probes))]
        names += [f"noise_{range_name}_{index}" for index in range(count)]
        names += [f"noisecm_{range_name}_{index}" for index in range(count, len(cell_probes + cmfb_probes))]
        currents = bench.values(text, names)
        op_error = max(abs(currents[f"{'noise' if index < count else 'noisecm'}_{range_name}_{index}"]
                           / currents[f"op_{range_name}_{index}"] - 1)
                       for index in range(len(cell_probes + cmfb_probes)))
        freq, (y21r, y21i, y11r, y11i, ycmr, ycmi) = _read_sweep(folder, f"{range_name}_in.txt", 6)
        freq_out, (y22r, y22i, y12r, y12i) = _read_sweep(folder, f"{range_name}_out.txt", 4)
        if not np.allclose(freq, freq_out):
            raise bench.BenchError("the two sweeps of the two-port differ in frequency")
        noise = {}
        gain_error = 0.0
        for block in ("cell", "cmfb"):
            noise_freq, (density,) = _read_sweep(folder, f"{range_name}_{block}noise.txt", 1)
            _, (referred,) = _read_sweep(folder, f"{range_name}_{block}noisein.txt", 1)
            gain_freq, (gain,) = _read_sweep(folder, f"{range_name}_{block}gain.txt", 1)
            gain_error = max(gain_error, response.worst_disagreement(noise_freq, density / referred, gain_freq, gain,
                                                                     response.NOISE_CHECK_HZ))
            # v(h*p, h*n) reads i(p) - i(n), twice the differential current
            noise[block] = (noise_freq, density / 2)
        if op_error > response.NOISE_AGREEMENT or gain_error > response.NOISE_AGREEMENT:
            raise bench.BenchError(f"the {range_name} block .noise runs are not at the working point: currents "
                                   f"differ from .op by {100 * op_error:.2f}%, gains from .ac by {100 * gain_error:.2f}%")
        ports[range_name] = {"freq": freq, "y21": y21r + 1j * y21i, "y11": y11r + 1j * y11i,
                             "y22": y22r + 1j * y22i, "y12": y12r + 1j * y12i, "ycmfb": ycmr + 1j * ycmi,
                             "noise_cell": noise["cell"], "noise_cmfb": noise["cmfb"],
                             "op_error": op_error, "gain_error": gain_error}
    return ports
