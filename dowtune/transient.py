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


def settle_time(time, signal, start, band, final=None):
    """Time from start until the signal enters and stays within band of its final value.

    The final value is the last sample unless given. The exit from the band is interpolated
    linearly between samples. A signal still outside the band at the end raises MeasureError.
    """
    if not band > 0:
        raise MeasureError("the settling band must be positive")
    time, signal = _window(time, signal, start)
    target = signal[-1] if final is None else final
    error = np.abs(signal - target)
    if error[-1] > band:
        raise MeasureError(f"still {error[-1]:.3g} from the final value at the end, band {band:.3g}")
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share = (error[last] - band) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - start


def excursion(time, signal, start, reference=0.0):
    """Largest distance of the signal from reference from start to the end, with its sign."""
    time, signal = _window(time, signal, start)
    deviation = signal - reference
    return float(deviation[np.argmax(np.abs(deviation))])
