"""Calibrated cutoff with mismatch: random draws of the cells, the DAC, the ladder and the comparator
around the model's nominal corner.

After calibration the cutoff scales as G12*G21/(Gq*C2d) at the stored setting, and the search finds
the setting where the replica's Gm meets C_R/(2*a*T). So a sample's error is

    df/f = dG12 + dG21 - dGq - dC2d      at the setting that the sample's own search stores

where the search sees the replica's Gm with its own error, the tap ratio a, C_R and the comparator's
offset. The DAC's unit errors move vtune at a setting for the replica and the filter alike, so they
change only which setting is stored.
"""

from dataclasses import dataclass

import numpy as np

from . import replica

# Current units of tune_dac that each input turns on, as drawn: d5 to d3 decoded into seven groups
# of eight, d2 to d0 binary, and the half, quarter and eighth cells two, four and eight units in series
GROUP_UNITS = 8
GROUPS = 7
BINARY_UNITS = {2: 4, 1: 2, 0: 1}


@dataclass
class Sigmas:
    """One sigma of each random term, relative unless named otherwise."""
    cell_gm: dict          # by range
    dac_unit: float
    tap: float
    mim_unit: float
    offset_v: float


def dac_errors(rng, sigma_unit):
    """Error in units of one DAC cell of each switchable group: the seven groups, the three binary
    cells, and the half, quarter and eighth cells."""
    groups = rng.normal(0, sigma_unit * np.sqrt(GROUP_UNITS), GROUPS)
    binary = {bit: rng.normal(0, sigma_unit * np.sqrt(units)) for bit, units in BINARY_UNITS.items()}
    # a series stack of n units carries 1/n of a unit with a sigma of 1/sqrt(n) of a unit's, in
    # units of a unit's current that is sigma/n**1.5
    half = rng.normal(0, sigma_unit / 2**1.5)
    quarter = rng.normal(0, sigma_unit / 4**1.5)
    eighth = rng.normal(0, sigma_unit / 8**1.5)
    return groups, binary, half, quarter, eighth


def code_error(code, half, quarter, eighth, errors):
    """Shift in LSB of the DAC's output at a setting, from the unit errors of the cells it turns on."""
    groups, binary, half_error, quarter_error, eighth_error = errors
    shift = groups[: code >> 3].sum()
    shift += sum(error for bit, error in binary.items() if code >> bit & 1)
    return shift + half * half_error + quarter * quarter_error + eighth * eighth_error


def slope(table, code):
    """dGm/dcode in S per LSB at a code, from the table's neighbours."""
    below, above = max(code - 1, 0), min(code + 1, len(table) - 1)
    return (table[above] - table[below]) / (above - below)


def draw(nominal, sigmas, count, seed):
    """Calibrated cutoff errors in % of nominal, {range: array of count samples}.

    nominal[range] holds gm (the Gm table by (half, quarter, eighth)), a, c_node, shares, g_r, v_ref,
    the stored setting, the cutoff at each setting in quarter steps (cutoff_by_setting, 256 values,
    eighth step on) and nominal_hz.
    """
    rng = np.random.default_rng(seed)
    found = {name: np.empty(count) for name in nominal}
    for sample in range(count):
        dac = dac_errors(rng, sigmas.dac_unit)
        offset = rng.normal(0, sigmas.offset_v)
        for name, corner in nominal.items():
            sigma_cell = sigmas.cell_gm[name]
            replica_error, g12, g21, gq = rng.normal(0, sigma_cell, 4)
            tap = corner["a"] * (1 + rng.normal(0, sigmas.tap))
            c_node = corner["c_node"] * (1 + rng.normal(0, sigmas.mim_unit / np.sqrt(corner["c_r_units"])))
            c2_error = rng.normal(0, sigmas.mim_unit / np.sqrt(corner["c2_units"]))

            def trial(code, half, quarter):
                table = corner["gm"][(half, quarter, 0)]
                gm = table[code] * (1 + replica_error) + slope(table, code) * code_error(code, half, quarter, 0, dac)
                volts = replica.trial_voltage(gm, tap, c_node, corner["g_r"], corner["v_ref"], corner["shares"])
                return volts - offset

            setting, _ = replica.search(trial)
            code, half, quarter = replica.split(setting)
            table = corner["gm"][(half, quarter, 1)]
            dac_shift = slope(table, code) * code_error(code, half, quarter, 1, dac) / table[code]
            cutoff = corner["cutoff_by_setting"][setting] * (1 + dac_shift + g12 + g21 - gq - c2_error)
            found[name][sample] = 100 * (cutoff / corner["nominal_hz"] - 1)
    return found


def summary(errors):
    """Mean, sigma, extremes and the share outside +-5% of a sample of errors in %."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("need two or more finite samples")
    return {"mean": float(errors.mean()), "sigma": float(errors.std(ddof=1)), "min": float(errors.min()),
            "max": float(errors.max()), "outside_5pct": float(np.mean(np.abs(errors) > 5))}
