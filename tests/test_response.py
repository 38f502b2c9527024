import numpy as np
import pytest

from dowtune.measure import MeasureError
from dowtune.response import (attenuation_db, gain_at, peaking_db, quality_from_response,
                              worst_disagreement)


def second_order(freq, f0, quality, gain=1.0):
    ratio = freq / f0
    return gain / np.sqrt((1 - ratio**2) ** 2 + (ratio / quality) ** 2)


FREQ = np.logspace(2, 7, 801)


def test_butterworth_has_no_peaking_and_falls_12_3_db_at_twice_cutoff():
    mag = second_order(FREQ, 25e3, 2**-0.5)
    assert peaking_db(FREQ, mag) == pytest.approx(0.0, abs=1e-3)
    assert attenuation_db(FREQ, mag, 50e3) == pytest.approx(12.30, abs=0.02)


def test_peaking_of_higher_q():
    # Q = 1 peaks by 1.25 dB
    assert peaking_db(FREQ, second_order(FREQ, 1e5, 1.0)) == pytest.approx(1.25, abs=0.01)


@pytest.mark.parametrize("quality", [0.6, 2**-0.5, 0.8, 1.2])
def test_quality_recovered(quality):
    mag = second_order(FREQ, 1e5, quality, gain=3.0)
    assert quality_from_response(FREQ, mag) == pytest.approx(quality, rel=5e-3)


def test_quality_tells_0_707_from_0_8():
    butterworth = quality_from_response(FREQ, second_order(FREQ, 1e5, 2**-0.5))
    peaked = quality_from_response(FREQ, second_order(FREQ, 1e5, 0.8))
    assert peaked > 1.1 * butterworth


def test_first_order_fits_no_quality_in_range():
    mag = 1 / np.sqrt(1 + (FREQ / 25e3) ** 2)
    with pytest.raises(MeasureError):
        quality_from_response(FREQ, mag)


def test_gain_at_interpolates_between_points():
    assert gain_at([1e3, 1e4], [1.0, 0.1], 10**3.5) == pytest.approx(10**-0.5)


def test_gain_outside_sweep_fails():
    with pytest.raises(MeasureError):
        gain_at(FREQ, second_order(FREQ, 1e5, 0.7), 1e8)


def test_disagreement_in_both_orders():
    low = second_order(FREQ, 1e5, 0.7)
    high = 1.02 * low
    assert worst_disagreement(FREQ, high, FREQ, low, [1e3, 1e4]) == pytest.approx(0.02)
    assert worst_disagreement(FREQ, low, FREQ, high, [1e3, 1e4]) == pytest.approx(1 - 1 / 1.02)


def test_disagreement_picks_the_worst_point():
    base = second_order(FREQ, 1e5, 0.7)
    bent = base * (1 + 0.05 * (FREQ > 5e4))
    assert worst_disagreement(FREQ, bent, FREQ, base, [1e3, 1e5]) == pytest.approx(0.05)
    assert worst_disagreement(FREQ, bent, FREQ, base, [1e5, 1e3]) == pytest.approx(0.05)


@pytest.mark.parametrize("mag", [[1.0, float("nan"), 0.1], [1.0, 0.0, 0.1], [1.0, 0.5]])
def test_garbled_response_fails(mag):
    with pytest.raises(MeasureError):
        peaking_db([1e2, 1e3, 1e4], mag)
