"""Shape of a measured low-pass response: peaking, attenuation, fitted Q, and agreement of two gains."""

import math

import numpy as np

from .measure import MeasureError, _checked, _positive_rising, cutoff_hz


def _magnitude(freq, mag):
    freq, mag = _checked(freq, mag)
    _positive_rising(freq)
    if np.any(mag <= 0):
        raise MeasureError("magnitude must be positive")
    return freq, mag


def gain_at(freq, mag, at_hz):
    """Magnitude at one frequency, interpolated in log frequency and log magnitude."""
    freq, mag = _magnitude(freq, mag)
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at_hz), np.log(freq), np.log(mag))))


def peaking_db(freq, mag):
    """Height of the response's maximum over its value at the lowest frequency, in dB (0 if none)."""
    freq, mag = _magnitude(freq, mag)
    return 20 * math.log10(mag.max() / mag[0])


def attenuation_db(freq, mag, at_hz):
    """Fall of the response from its lowest-frequency value to at_hz, in dB."""
    freq, mag = _magnitude(freq, mag)
    return 20 * math.log10(mag[0] / gain_at(freq, mag, at_hz))


def second_order_db(ratio, quality):
    """Attenuation of a second-order low pass at f/f0 = ratio, in dB."""
    return 10 * math.log10((1 - ratio**2) ** 2 + (ratio / quality) ** 2)


def _cutoff_ratio(quality):
    """f-3dB/f0 of a second-order low pass of this Q."""
    shape = 1 - 1 / (2 * quality**2)
    return math.sqrt(shape + math.sqrt(shape**2 + 1))


def quality_from_response(freq, mag):
    """Q of the second-order low pass whose attenuation at twice its cutoff matches the response's.

    A Butterworth response (Q = 0.707) falls 12.30 dB at twice its cutoff; a higher Q falls more.
    """
    cutoff = cutoff_hz(freq, mag)
    measured = attenuation_db(freq, mag, 2 * cutoff)

    def at_twice_cutoff(quality):
        return second_order_db(2 * _cutoff_ratio(quality), quality)

    low, high = 0.3, 3.0
    if not at_twice_cutoff(low) < measured < at_twice_cutoff(high):
        raise MeasureError(f"{measured:.2f} dB at twice the cutoff fits no Q from {low} to {high}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if at_twice_cutoff(middle) < measured:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# .noise solves its own operating point, which may differ from .op's where a circuit has more than
# one DC solution, so every noise run is held to .op's currents and .ac's gain within this share
NOISE_CHECK_HZ = (1e3, 5e3, 10e3)
NOISE_AGREEMENT = 0.01


def worst_disagreement(freq_a, mag_a, freq_b, mag_b, points):
    """Largest relative difference |a/b - 1| of two magnitude sweeps at the given frequencies."""
    if not points:
        raise MeasureError("no frequencies to compare at")
    return max(abs(gain_at(freq_a, mag_a, point) / gain_at(freq_b, mag_b, point) - 1) for point in points)
