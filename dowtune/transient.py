"""Settling and excursion of transient waveforms."""

import numpy as np

from .measure import MeasureError, _checked


def _window(time, signal, start):
    time, signal = _checked(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the waveform {time[0]:g} to {time[-1]:g} s")
    keep = time >= start
    return time[keep], signal[keep]


def settle_time(time, signal, start, band, final=None, tail=0.1):
    """Time from start until the signal enters and stays within band of its final value.

    The final value is the mean of the last `tail` share of the window unless given, and every
    sample of that tail must lie within band of it, or the signal has not settled and
    MeasureError is raised. The exit from the band is interpolated linearly between samples.
    """
    if not band > 0:
        raise MeasureError("the settling band must be positive")
    if not 0 < tail < 1:
        raise MeasureError("the tail must be a share between 0 and 1")
    time, signal = _window(time, signal, start)
    last = time >= time[-1] - tail * (time[-1] - start)
    target = float(np.mean(signal[last])) if final is None else final
    error = np.abs(signal - target)
    if np.any(error[last] > band):
        raise MeasureError(f"still {error[last].max():.3g} from the final value in the last "
                           f"{100 * tail:g}% of the window, band {band:.3g}")
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    share = (error[index] - band) / (error[index] - error[index + 1])
    return time[index] + share * (time[index + 1] - time[index]) - start


def excursion(time, signal, start, reference=0.0):
    """Largest distance of the signal from reference from start to the end, with its sign."""
    time, signal = _window(time, signal, start)
    deviation = signal - reference
    return float(deviation[np.argmax(np.abs(deviation))])
