"""The model at one corner: block parameters in, the search, the calibrated cutoff and the noise out."""

from dataclasses import dataclass, field

import numpy as np

from dowtune import measure

from . import filter as loop
from . import replica

NOMINAL = {"25k": 25e3, "100k": 100e3}
NOISE_BAND = (100.0, 100e3)

# The drawn filter: unit counts of spice/biquad.spice, its estimated wiring a side, the fixture's
# load and source, and the reference between refp and refn
DESIGN = {
    "c1_units": 8,
    "c1_grounded_units": 1,
    "c1_wiring": 80e-15,
    "c2_units": 16,
    "c2_wiring": 120e-15,
    "load": 0.25e-12,
    "source_resistance": 10e3,
    "v_ref": 0.25,
}


@dataclass
class Blocks:
    """What the block simulations give at one corner.

    gm: {(range, half, quarter, eighth): Gm at codes 0 to 63}; units: capacitance of each drawn unit size;
    leads: resistance of one lead resistor of each node (rz1, rz2); taps: {range: a};
    replica: {range: {"c_node", "g_r", "shares"}}, the node in a window; offset: the comparator's, in volts.
    """
    gm: dict
    units: dict
    leads: dict
    taps: dict
    replica: dict
    offset: float = 0.0
    temp: float = 27.0
    design: dict = field(default_factory=lambda: dict(DESIGN))


def trial_voltages(blocks, range_name):
    """V_o less the comparator's offset as a function of (code, half, quarter) in the trials, the
    eighth step off."""
    node = blocks.replica[range_name]

    def trial(code, half, quarter):
        gm = blocks.gm[(range_name, half, quarter, 0)][code]
        volts = replica.trial_voltage(gm, blocks.taps[range_name], node["c_node"], node["g_r"],
                                      blocks.design["v_ref"], node["shares"])
        return volts - blocks.offset

    return trial


def calibrate(blocks):
    """The stored setting and the trials of each range."""
    found = {}
    for range_name in NOMINAL:
        setting, trials = replica.search(trial_voltages(blocks, range_name))
        code, half, quarter = replica.split(setting)
        found[range_name] = {"setting": setting, "code": code, "half": half, "quarter": quarter, "trials": trials}
    return found


def nodes(blocks):
    return loop.nodes(blocks.units, blocks.design, blocks.leads)


def capacitances(blocks):
    return loop.node_capacitances(blocks.units, blocks.design)


def filter_figures(blocks, ports, range_name):
    """Cutoff, the ideal cutoff of one cell's Gm, and the output noise of the filter at the setting
    whose two-ports are given (freq, y11, y12, y21, y22, ycmfb, noise_cell, noise_cmfb)."""
    node1, node2 = nodes(blocks)
    c1, c2 = node1.total, node2.total
    resistance = blocks.design["source_resistance"]
    freq = ports["freq"]
    gain, _, _ = loop.response(freq, ports, node1, node2, ports["ycmfb"], resistance)
    cutoff = loop.cutoff(freq, gain)
    gm = float(np.real(ports["y21"][np.argmin(np.abs(freq - 1e3))]))
    found = {"cutoff_hz": cutoff, "single_cell_hz": loop.single_cell_cutoff(gm, c1, c2),
             "ideal_hz": loop.ideal_cutoff(gm, c1, c2)}
    noise_freq, cell_density = ports["noise_cell"]
    cmfb_freq, cmfb_density = ports["noise_cmfb"]
    if not np.allclose(noise_freq, cmfb_freq):
        raise ValueError("the cell's and the CMFB amplifier's noise are on different grids")
    parts = {name: np.interp(np.log(noise_freq), np.log(freq), ports[name].real)
             + 1j * np.interp(np.log(noise_freq), np.log(freq), ports[name].imag)
             for name in ("y11", "y12", "y21", "y22", "ycmfb")}
    density = loop.output_noise_density(noise_freq, parts, node1, node2, parts["ycmfb"], resistance, cell_density,
                                        cmfb_density, blocks.temp)
    found["noise_vrms"] = measure.band_rms(noise_freq, density, *NOISE_BAND)
    return found


def error_pct(cutoff, range_name):
    return measure.error_pct(cutoff, NOMINAL[range_name])


def agreement_pct(model_cutoffs, transistor_cutoffs):
    """The model's calibrated cutoff against the transistors', worse range, in % of nominal."""
    if set(model_cutoffs) != set(NOMINAL) or set(transistor_cutoffs) != set(NOMINAL):
        raise ValueError(f"need a cutoff of each range {sorted(NOMINAL)}")
    differences = [100 * (model_cutoffs[name] - transistor_cutoffs[name]) / NOMINAL[name] for name in NOMINAL]
    return abs(measure.worst(differences))
