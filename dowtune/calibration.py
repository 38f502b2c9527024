"""The power-up calibration run with the logic acting, and .ac runs at the codes that it stored."""

from . import bench, measure

PERIOD = 4e-6
RELEASE = 10e-6
FIRST_EDGE = RELEASE + PERIOD / 2
WARM, GAP, PHASES, BITS = 20, 4, 5, 8
SETTINGS = 1 << BITS
NOMINAL = {"25k": 25e3, "100k": 100e3}


def edge(number):
    """Time of the clock's rising edge `number` (1 is the first after release)."""
    return FIRST_EDGE + (number - 1) * PERIOD


def strobe_edges(range_name):
    """The rising edges that open the strobing period of each trial, MSB first, the quarter step last."""
    first = WARM + PHASES - 1 if range_name == "25k" else WARM + BITS * PHASES + GAP + PHASES - 1
    return [first + PHASES * trial for trial in range(BITS)]


# The clock stops in the low half of the period after cal_done's edge; the range pin reaches the
# DAC's inputs through the logic's mux within nanoseconds, so each setting is read a microsecond on
DONE_EDGE = WARM + 2 * BITS * PHASES + GAP
CLOCK_STOP = edge(DONE_EDGE) + 3e-6
READ_25K = CLOCK_STOP + 1e-6
RANGE_STEP = READ_25K + 1e-6
READ_100K = RANGE_STEP + 2e-6
END = READ_100K + 1e-6


# DAC inputs of a stored setting: the six code bits, the half and quarter steps, and the eighth step
SETTING_NODES = [f"dac{bit}" for bit in range(6)] + ["dac_half", "dac_quarter", "dac_eighth"]


def setting_measures(name, when):
    return "\n".join(f"meas tran {name}_{node} find v(xdut.{node}) at={when:.9g}" for node in SETTING_NODES)


def setting_of(found, name, vdd):
    """The setting in quarter steps and the eighth bit, read at the DAC's inputs."""
    levels = {node: found[f"{name}_{node}"] for node in SETTING_NODES}
    for node, level in levels.items():
        if vdd * 0.1 < level < vdd * 0.9:
            raise bench.BenchError(f"{node} of {name} sits at {level:.3f} V, between the rails")
    high = {node: level > vdd / 2 for node, level in levels.items()}
    code = sum(1 << bit for bit in range(6) if high[f"dac{bit}"])
    return 4 * code + 2 * high["dac_half"] + high["dac_quarter"], int(high["dac_eighth"])


def save_line():
    """Keep only the vectors that the measures read, to save memory and run time."""
    nodes = ["xdut.xrep.crp", "xdut.xrep.crn", "cal_done"] + [f"xdut.{node}" for node in SETTING_NODES]
    return "save " + " ".join(nodes)


def trial_measures():
    """The replica's V_o before each strobe, as control lines of a deck with the logic acting."""
    lines = ["let vo = v(xdut.xrep.crp) - v(xdut.xrep.crn)"]
    for name in NOMINAL:
        for trial, number in enumerate(strobe_edges(name)):
            lines.append(f"meas tran vo{name}_{trial} find vo at={edge(number) + 0.45 * PERIOD:.9g}")
    return lines


# The filter core takes no part in the calibration: tune_hold keeps its triode gates at VSS until
# cal_done, and it shares only biases, vcm and the supply with the replica. The calibration
# transient runs without it, in about a third of the time. It is the top level's last instance,
# so every other cell draws the same mismatch as in the whole circuit. startup runs the whole
# circuit's calibration at every corner and checks that its trials agree.
FILTER_INSTANCE = "xfilter"


def without_filter(text):
    """The top level's text with the filter core's instance (and its continuation lines) left out."""
    kept, dropped, skipping, after = [], 0, False, []
    for line in text.split("\n"):
        if skipping and line.startswith("+"):
            continue
        skipping = False
        words = line.split()
        if words[:1] == [FILTER_INSTANCE]:
            dropped += 1
            skipping = True
            continue
        if dropped and words and words[0][0] in "xX":
            after.append(words[0])
        kept.append(line)
    if dropped != 1:
        raise bench.BenchError(f"the top level has {dropped} instances named {FILTER_INSTANCE}, not one")
    if after:
        raise bench.BenchError(f"{', '.join(after)} follow the filter core in the top level, so their "
                               "mismatch draws would differ without it")
    return "\n".join(kept)


def trial_difference(first, second):
    """Largest difference between two runs' trial voltages by range, and the trial where it is."""
    if not first or set(first) != set(second) or any(len(first[name]) != len(second[name]) for name in first):
        raise bench.BenchError("the two calibrations ran different trials")
    return max((abs(one - other), f"{name} trial {trial}") for name in first
               for trial, (one, other) in enumerate(zip(first[name], second[name])))


def calibration_path(folder):
    """A copy of the top level without the filter core, written into the run folder."""
    path = folder / "calibration_path.spice"
    path.write_text(without_filter((bench.ROOT / "spice/dowtune.spice").read_text()))
    return path


def trial_names():
    return [f"vo{name}_{trial}" for name in NOMINAL for trial in range(BITS)]


def trial_voltages(text):
    """The replica's V_o before each strobe, by range, from the calibration log."""
    found = bench.values(text, trial_names())
    return {name: [found[f"vo{name}_{trial}"] for trial in range(BITS)] for name in NOMINAL}


# Maximum time steps of the calibration transient. Icarus cannot go back in time, so a step that
# ngspice rejects after the logic has moved makes the co-simulation report a time reversal and
# voids the run; the longer step is tried first and the short one where that happens.
STEPS = ("100n", "20n")


def at_steps(run, name):
    """Call run(step) at the first step of STEPS, and again at the next only after a time reversal."""
    for step in STEPS:
        try:
            return run(step)
        except bench.BenchError as error:
            if "time reversal" not in str(error) or step == STEPS[-1]:
                raise
            print(f"note: the {name} at a {step} step reported a time reversal in the co-simulation; "
                  f"it runs again at {STEPS[-1]}")


def calibrate(folder, header, netlist, vdd, extra_params="", extra_control=""):
    """Run the calibration transient without the filter core. Return the stored setting of each
    range in quarter steps, cal_done's time and the log."""
    return at_steps(lambda step: _calibrate(folder, header, netlist, vdd, extra_params, extra_control, step),
                    "calibration")


def _calibrate(folder, header, netlist, vdd, extra_params, extra_control, step):
    lines = [f".param tramp={RELEASE} trelease={RELEASE} tclk_stop={CLOCK_STOP:.9g} range0=0 range1=1 trange={RANGE_STEP:.9g} supply_start=0",
             extra_params, ".control", "set num_threads=1", save_line(), f"tran {step} {END:.9g}", *trial_measures()]
    # A numeric threshold: inside .control, ngspice reads {0.5*vdd} as an expression of the node vdd
    lines += [f"meas tran done_us when v(cal_done)={0.5 * vdd:.6g} rise=1", setting_measures("c25", READ_25K),
              setting_measures("c100", READ_100K), "let done_us = done_us * 1e6", "print done_us", extra_control, ".endc"]
    top = {"spice/dowtune.spice": calibration_path(folder)}
    path = bench.deck(folder, "calibration", header, netlist, "cosim", "\n".join(lines), levels=top)
    # A run takes 3 to 5 minutes; one that crawls in the supply ramp (ff with mismatch) is cut off
    text = bench.run(path, minutes=8)
    names = trial_names() + [f"c{name}_{node}" for name in ("25", "100") for node in SETTING_NODES] + ["done_us"]
    found = bench.values(text, names)
    if not 0 < found["done_us"] < CLOCK_STOP * 1e6:
        raise bench.BenchError(f"cal_done rose at {found['done_us']:.1f} us, not before the clock stopped")
    settings = {}
    for range_name, name in (("25k", "c25"), ("100k", "c100")):
        settings[range_name], eighth = setting_of(found, name, vdd)
        if not eighth:
            raise bench.BenchError(f"the eighth step is off after calibration ({range_name} range)")
    return settings, found["done_us"], text


def split(setting):
    """A setting in quarter steps (0 to 255) as the code, the half bit and the quarter bit."""
    if not 0 <= setting < SETTINGS:
        raise ValueError(f"setting {setting} is outside 0 to {SETTINGS - 1}")
    return setting >> 2, setting >> 1 & 1, setting & 1


def hold_control(setting, vdd, eighth=True):
    code, half, quarter = split(setting)
    lines = [f"alter @v.xdut.xlogic.vd{bit}[dc]={vdd if code >> bit & 1 else 0}" for bit in range(6)]
    lines.append(f"alter @v.xdut.xlogic.vhalf[dc]={vdd if half else 0}")
    lines.append(f"alter @v.xdut.xlogic.vquarter[dc]={vdd if quarter else 0}")
    lines.append(f"alter @v.xdut.xlogic.veighth[dc]={vdd if eighth else 0}")
    return lines


def cutoffs(folder, header, netlist, vdd, range_name, settings):
    """Cutoff in Hz at each setting (quarter steps), the eighth step on, in the given range."""
    level = 1 if range_name == "100k" else 0
    lines = [f".param range0={level} range1={level}", ".control", "set num_threads=1"]
    for index, setting in enumerate(settings):
        lines += hold_control(setting, vdd)
        lines += ["ac dec 20 1k 1meg", f"wrdata ac{range_name}_{index}.txt mag(v(outp)-v(outn))", "destroy all"]
    lines.append(".endc")
    path = bench.deck(folder, f"ac{range_name}", header, netlist, "hold", "\n".join(lines))
    bench.run(path)
    found = []
    for index in range(len(settings)):
        freq, mag = measure.read_columns(folder / f"ac{range_name}_{index}.txt", 1)
        found.append(measure.cutoff_hz(freq, mag))
    return found
