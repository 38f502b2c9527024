"""Measurements that the Dowtune benches take from ngspice results."""

import math

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _checked(*arrays, dtype=float):
    out = []
    for array in arrays:
        values = np.asarray(array, dtype=dtype)
        if values.ndim != 1 or values.size < 2:
            raise MeasureError("need a one-dimensional series of two or more points")
        if not np.all(np.isfinite(values)):
            raise MeasureError("series holds nan or inf")
        out.append(values)
    if len({values.size for values in out}) != 1:
        raise MeasureError("series differ in length")
    return out


def _positive_rising(freq):
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")


def _log_crossing(freq, lower, upper, share):
    """The frequency a share of the way from freq[lower] to freq[upper], in log frequency."""
    return 10 ** (math.log10(freq[lower]) + share * (math.log10(freq[upper]) - math.log10(freq[lower])))


def _cubic_share(logf, db, lower, level):
    """Where the cubic through the four points around lower and lower + 1 crosses level, as a share
    of that interval, or None where the points do not allow it."""
    if lower < 1 or lower + 2 >= len(db):
        return None
    points = slice(lower - 1, lower + 3)
    x = (logf[points] - logf[lower]) / (logf[lower + 1] - logf[lower])
    coefficients = np.polyfit(x, db[points] - level, 3)
    roots = np.roots(coefficients)
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
    return min(inside) if inside else None


def cutoff_hz(freq, mag, drop_db=3.0103):
    """The first frequency where the magnitude falls drop_db below its value at the lowest frequency.

    freq must rise; mag is linear. The crossing is interpolated in log frequency and dB, by the
    cubic through the two points on each side where there are two, else by a straight line. A
    straight line through points 20 a decade read a Butterworth cutoff 0.3% low.
    """
    freq, mag = _checked(freq, mag)
    _positive_rising(freq)
    if np.any(mag <= 0):
        raise MeasureError("magnitude must be positive")
    db = 20 * np.log10(mag)
    level = db[0] - drop_db
    below = np.nonzero(db <= level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never falls through the -3 dB level")
    upper = below[0]
    lower = upper - 1
    share = _cubic_share(np.log10(freq), db, lower, level)
    if share is None:
        share = (db[lower] - level) / (db[lower] - db[upper])
    return _log_crossing(freq, lower, upper, share)


def error_pct(measured, nominal):
    """Signed error of a measured value in percent of its nominal value."""
    if not (math.isfinite(measured) and math.isfinite(nominal)) or nominal == 0:
        raise MeasureError("error needs finite values and a nonzero nominal")
    return 100.0 * (measured / nominal - 1.0)


def worst(values):
    """The value of largest magnitude; ties keep the first."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("values hold nan or inf")
    return max(values, key=abs)


def band_rms(freq, density, low, high):
    """RMS over [low, high] of a noise density in units per root hertz (trapezoids on the power)."""
    freq, density = _checked(freq, density)
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if not (freq[0] <= low < high <= freq[-1]):
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(density < 0):
        raise MeasureError("noise density must not be negative")
    grid = np.unique(np.concatenate(([low, high], freq[(freq > low) & (freq < high)])))
    power = np.interp(grid, freq, density**2)
    return math.sqrt(np.trapezoid(power, grid))


def thd_db(time, signal, fundamental, periods, harmonics=9):
    """THD in dB of the last whole periods of a transient, from a DFT on a uniform resample.

    The window holds exactly `periods` periods of the fundamental, so no leakage window is needed.
    """
    time, signal = _checked(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if periods < 1 or fundamental <= 0:
        raise MeasureError("need one period or more of a positive fundamental")
    span = periods / fundamental
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError("the transient is shorter than the window asked for")
    points = 64 * periods * (harmonics + 1)
    grid = time[-1] - span + np.arange(points) * span / points
    samples = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    bins = [periods * order for order in range(1, harmonics + 1) if periods * order < spectrum.size]
    fundamental_amplitude = spectrum[bins[0]]
    if fundamental_amplitude <= 0:
        raise MeasureError("no fundamental in the window")
    distortion = math.sqrt(sum(spectrum[index] ** 2 for index in bins[1:]))
    if distortion == 0:
        return -400.0
    return 20 * math.log10(distortion / fundamental_amplitude)


def read_columns(path, columns):
    """Read an ngspice wrdata file (x, y pairs per vector) into `columns` arrays: x of the first, then each y."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
            if len(values) != 2 * columns:
                raise MeasureError(f"{path}:{number}: {len(values)} numbers, expected {2 * columns}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    return [table[:, 0]] + [table[:, 2 * index + 1] for index in range(columns)]


def tian_loop(tv, ti):
    """Loop gain from the voltage and current injection ratios at one break point (Tian's method).

    tv is -v(driver side)/v(load side) with the voltage source in series; ti is
    i(driver side)/i(load side) with the current injected at the node.
    """
    tv, ti = _checked(tv, ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("injection ratios give a zero denominator")
    return (tv * ti - 1) / denominator


def mode_loop(sign, drivers, loads, throughs):
    """Return ratio of one mode of two equal loops opened at both sides at once (Tian's method).

    sign is +1 for the common mode and -1 for the differential mode, the relation of the n side's
    injection to the p side's in both runs. drivers and loads are the (p, n) voltages on each side of
    the breaks in the voltage-injection run; throughs are the (p, n) currents from the load side into
    the driver side in the current-injection run. Each is projected on the mode before the ratios.
    """
    if sign not in (1, -1):
        raise MeasureError("a mode's sign is +1 (common) or -1 (differential)")
    driver_p, driver_n, load_p, load_n, through_p, through_n = _checked(*drivers, *loads, *throughs,
                                                                         dtype=complex)
    load = load_p + sign * load_n
    through = (through_p + sign * through_n) / 2
    if np.any(load == 0) or np.any(through == 1):
        raise MeasureError("the injection does not reach this mode")
    return tian_loop(-(driver_p + sign * driver_n) / load, through / (1 - through))


def loop_margin(freq, loop):
    """Phase margin in degrees and unity-gain frequency of a negative-feedback return ratio.

    The margin is read where the magnitude first falls through unity. The sign of the loop gain at
    the lowest frequency tells the plant apart. Within 45 degrees of zero the open plant is stable,
    and the margin is 180 degrees plus the phase unwrapped from there, so a loop past -180 degrees
    gets a negative margin. Within 45 degrees of 180 the plant has one right-half-plane pole held
    stable by the loop (as on a node whose common mode feeds itself back), and the margin is the
    angle between the loop gain and -1 at the crossing. Any other starting phase is an error.
    """
    (freq,) = _checked(freq)
    (loop,) = _checked(loop, dtype=complex)
    if freq.size != loop.size:
        raise MeasureError("series differ in length")
    _positive_rising(freq)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    start = math.degrees(abs(np.angle(loop[0])))
    if 45 < start < 135:
        raise MeasureError(f"loop phase at the lowest frequency is {start:.0f} deg, neither near 0 nor 180 deg")
    unstable_plant = start >= 135
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    upper = below[0]
    lower = upper - 1
    db = 20 * np.log10(magnitude)
    share = db[lower] / (db[lower] - db[upper])
    unity = _log_crossing(freq, lower, upper, share)
    if unstable_plant:
        # No phase reference at DC: take the angle between the loop gain and -1 at the crossing
        crossing = loop[lower] * (loop[upper] / loop[lower]) ** share
        return 180.0 - math.degrees(abs(np.angle(crossing))), unity
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return 180.0 + phase[lower] + share * (phase[upper] - phase[lower]), unity


def lowest(values):
    """The smallest of a set of margins; every one must be finite."""
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("values hold nan or inf")
    return min(values)


def settling_time(time, signal, start, end, share):
    """Time from start until a step's response last leaves a band of share times its peak.

    The level just before start is the reference, and only the window from start to end is read.
    A response still outside the band at end gives the whole window.
    """
    time, signal = _checked(time, signal)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    if not (time[0] < start < end <= time[-1]) or not 0 < share < 1:
        raise MeasureError("window or share out of range")
    before = signal[time < start]
    reference = before[-1]
    inside = (time >= start) & (time <= end)
    error = np.abs(signal[inside] - reference)
    window = time[inside]
    peak = error.max()
    if peak == 0:
        raise MeasureError("no response in the window")
    outside = np.nonzero(error > share * peak)[0]
    return window[outside[-1]] - start
