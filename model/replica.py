"""The replica's trial and the logic's eight-trial search, decision by decision.

A trial presets C_R to -V_REF and lets the cell integrate a*V_REF onto it in two windows of one
clock period. The cell's output side (its drains, the switches and wiring) is parked at zero
between windows, so at each window's opening it takes a share s of C_R's voltage. Within a window
the whole node C (C_R and the output side) integrates, and the output conductance of the cell and
the switches (G_R) leaks it:

    V -> V*(1 - s)                                  at each window's opening
    C dV/dt = Gm*a*V_REF - G_R*V                    in the window

With no share and no leak, V_o = -V_REF + Gm*a*V_REF*2T/C. The comparator goes high when V_o is
above its offset, and the logic then drops the bit under trial.
"""

import math

PERIOD = 4e-6
WINDOWS = 2
BITS = 8
SETTINGS = 1 << BITS


def integrate(start, current, capacitance, conductance, duration):
    """Voltage of a leaky integrator after a duration, from a start voltage and a constant current."""
    if conductance == 0:
        return start + current * duration / capacitance
    final = current / conductance
    return final + (start - final) * math.exp(-duration * conductance / capacitance)


def trial_voltage(gm, a, c_r, g_r, v_ref, shares=(0.0, 0.0), period=PERIOD):
    """V_o on C_R at the end of a trial's two windows; c_r is the whole node's capacitance in a window
    and shares the share of V that each window's opening takes."""
    if c_r <= 0 or v_ref <= 0 or period <= 0:
        raise ValueError("C_R, V_REF and the period must be positive")
    if g_r < 0:
        raise ValueError("a negative leak conductance is not a replica's")
    if len(shares) != WINDOWS or not all(0 <= share < 1 for share in shares):
        raise ValueError(f"need a share from 0 to 1 for each of the {WINDOWS} windows")
    volts = -v_ref
    for share in shares:
        volts *= 1 - share
        volts = integrate(volts, gm * a * v_ref, c_r, g_r, period)
    return volts


def target_gm(a, c_r, g_r, v_ref, shares=(0.0, 0.0), offset=0.0, period=PERIOD):
    """The Gm whose trial ends exactly on the comparator's threshold (V_o rises with Gm)."""
    low, high = 0.0, 1.0
    while trial_voltage(high, a, c_r, g_r, v_ref, shares, period) <= offset:
        high *= 10
        if high > 1e6:
            raise ValueError("no Gm reaches the threshold")
    for _ in range(200):
        middle = (low + high) / 2
        if trial_voltage(middle, a, c_r, g_r, v_ref, shares, period) > offset:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def split(setting):
    """A setting in quarter steps as the DAC code, the half bit and the quarter bit."""
    if not 0 <= setting < SETTINGS:
        raise ValueError(f"setting {setting} is outside 0 to {SETTINGS - 1}")
    return setting >> 2, setting >> 1 & 1, setting & 1


def search(trial):
    """The logic's successive approximation: six DAC bits MSB first, then the half and the quarter step.

    trial(code, half, quarter) returns V_o of that trial, the eighth step off. A bit is kept when
    V_o stays at or below the comparator's threshold (trial() returns V_o less the offset). Returns
    the stored setting and the (setting, V_o) of each trial in order.
    """
    result = 0
    trials = []
    for bit in reversed(range(BITS)):
        setting = result | 1 << bit
        voltage = trial(*split(setting))
        trials.append((setting, voltage))
        if not voltage > 0:
            result = setting
    return result, trials
