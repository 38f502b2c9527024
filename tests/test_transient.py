import numpy as np
import pytest

from dowtune.measure import MeasureError
from dowtune.transient import excursion, settle_time


def decay(tau, amplitude=1.0, end=10e-6, points=2001):
    time = np.linspace(0, end, points)
    return time, amplitude * np.exp(-time / tau)


# settle_time

def test_settle_of_exponential():
    time, signal = decay(1e-6)
    # exp(-t/tau) falls to 1% at 4.605 tau
    assert settle_time(time, signal, 0.0, 0.01, final=0.0) == pytest.approx(4.605e-6, rel=1e-3)


def test_settle_tells_time_constants_apart():
    slow = settle_time(*decay(1e-6), 0.0, 0.01, final=0.0)
    fast = settle_time(*decay(0.5e-6), 0.0, 0.01, final=0.0)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_settle_counts_from_start():
    time, signal = decay(1e-6)
    assert settle_time(time, signal, 1e-6, 0.01, final=0.0) == pytest.approx(3.605e-6, rel=2e-3)


def test_settle_of_negative_step_same_as_positive():
    time, signal = decay(1e-6)
    assert settle_time(time, -signal, 0.0, 0.01, final=0.0) == pytest.approx(
        settle_time(time, signal, 0.0, 0.01, final=0.0))


def test_settle_sees_late_ring():
    time = np.linspace(0, 10e-6, 2001)
    signal = np.where((time > 6e-6) & (time < 7e-6), 0.1, 0.0)
    assert settle_time(time, signal, 0.0, 0.01, final=0.0) == pytest.approx(7e-6, abs=1e-8)


def test_settle_in_band_from_the_start():
    time, signal = decay(1e-6, amplitude=0.001)
    assert settle_time(time, signal, 0.0, 0.01, final=0.0) == 0.0


def test_settle_outside_at_end_fails():
    time, signal = decay(1e-3)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 0.0, 0.01, final=0.0)


def test_settle_still_drifting_fails_without_a_final_value():
    # a slow ramp through the whole window ends near its last sample but has not settled
    time, signal = decay(20e-6)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 0.0, 0.01)


def test_settle_ringing_at_the_end_fails():
    time = np.linspace(0, 10e-6, 2001)
    signal = 0.05 * np.sin(2 * np.pi * 1e6 * time)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 0.0, 0.01)


def test_settle_finds_final_value_from_the_tail():
    time, signal = decay(1e-6)
    assert settle_time(time, signal + 0.5, 0.0, 0.01) == pytest.approx(4.605e-6, rel=2e-3)


@pytest.mark.parametrize("signal", [[0.0, float("nan"), 0.0], [0.0, 1.0]])
def test_settle_garbled_fails(signal):
    with pytest.raises(MeasureError):
        settle_time([0.0, 1.0, 2.0], signal, 0.0, 0.1)


def test_settle_start_outside_fails():
    time, signal = decay(1e-6)
    with pytest.raises(MeasureError):
        settle_time(time, signal, 20e-6, 0.01)


# excursion

def test_excursion_keeps_sign_in_both_orders():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert excursion(time, [0.0, 0.3, -0.5, 0.1], 0.0) == pytest.approx(-0.5)
    assert excursion(time, [0.0, -0.5, 0.3, 0.1], 0.0) == pytest.approx(-0.5)
    assert excursion(time, [0.0, 0.5, -0.3, 0.1], 0.0) == pytest.approx(0.5)


def test_excursion_from_reference_and_start():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert excursion(time, [2.0, 0.61, 0.58, 0.6], 1.0, reference=0.6) == pytest.approx(-0.02)


def test_excursion_garbled_fails():
    with pytest.raises(MeasureError):
        excursion([0.0, 1.0], [0.0], 0.0)
