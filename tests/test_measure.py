import math

import numpy as np
import pytest

from dowtune.measure import MeasureError, band_rms, cutoff_hz, error_pct, read_columns, thd_db, worst


def butterworth(freq, cutoff):
    ratio = freq / cutoff
    return 1 / np.sqrt(1 + ratio**4)


# cutoff

def test_cutoff_of_butterworth():
    freq = np.logspace(2, 6, 401)
    assert cutoff_hz(freq, butterworth(freq, 25e3)) == pytest.approx(25e3, rel=2e-3)


def test_cutoff_between_coarse_points():
    freq = np.logspace(3, 6, 61)
    assert cutoff_hz(freq, butterworth(freq, 104.9e3)) == pytest.approx(104.9e3, rel=2e-4)
    # Crossing in the last interval: the straight line
    assert cutoff_hz(freq[:29], butterworth(freq[:29], 25e3)) == pytest.approx(25e3, rel=5e-3)


def test_cutoff_tells_ranges_apart():
    freq = np.logspace(2, 6, 401)
    assert cutoff_hz(freq, 3 * butterworth(freq, 100e3)) == pytest.approx(100e3, rel=2e-3)
    assert cutoff_hz(freq, butterworth(freq, 50e3)) > 1.9 * cutoff_hz(freq, butterworth(freq, 25e3))


def test_cutoff_without_crossing_fails():
    freq = np.logspace(2, 4, 50)
    with pytest.raises(MeasureError):
        cutoff_hz(freq, butterworth(freq, 1e6))


@pytest.mark.parametrize("mag", [[1.0, float("nan"), 0.1], [1.0, 0.5], [1.0, -0.2, 0.1]])
def test_cutoff_garbled_fails(mag):
    with pytest.raises(MeasureError):
        cutoff_hz([1e2, 1e3, 1e4], mag)


def test_cutoff_falling_frequency_fails():
    with pytest.raises(MeasureError):
        cutoff_hz([1e4, 1e3, 1e2], [1.0, 0.5, 0.1])


# error and worst

def test_error_sign():
    assert error_pct(26.0e3, 25e3) == pytest.approx(4.0)
    assert error_pct(24.0e3, 25e3) == pytest.approx(-4.0)


def test_error_needs_nominal():
    with pytest.raises(MeasureError):
        error_pct(1.0, 0.0)


def test_worst_in_both_orders():
    assert worst([1.5, -3.2]) == -3.2
    assert worst([-3.2, 1.5]) == -3.2
    assert worst([4.1, -0.5]) == 4.1
    assert worst([-0.5, 4.1]) == 4.1


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_garbled_fails(values):
    with pytest.raises(MeasureError):
        worst(values)


# noise

def test_white_noise_band():
    freq = np.logspace(1, 6, 500)
    density = np.full(freq.size, 100e-9)
    expected = 100e-9 * math.sqrt(100e3 - 100)
    assert band_rms(freq, density, 100, 100e3) == pytest.approx(expected, rel=1e-3)


def test_noise_band_counts_only_inside():
    freq = np.logspace(1, 6, 500)
    density = np.where(freq < 1e3, 1e-6, 1e-9)
    low = band_rms(freq, density, 100, 900)
    high = band_rms(freq, density, 2e3, 100e3)
    assert low > 10 * high


def test_noise_band_outside_sweep_fails():
    freq = np.logspace(3, 5, 50)
    with pytest.raises(MeasureError):
        band_rms(freq, np.ones(50), 100, 100e3)


def test_noise_negative_density_fails():
    with pytest.raises(MeasureError):
        band_rms([1, 10, 100], [1, -1, 1], 2, 50)


# distortion

def tone(third):
    time = np.linspace(0, 1e-3, 20001)
    wave = np.sin(2 * np.pi * 5e3 * time) + third * np.sin(2 * np.pi * 15e3 * time)
    return time, wave


def test_thd_of_known_third():
    time, wave = tone(0.01)
    assert thd_db(time, wave, 5e3, 4) == pytest.approx(-40.0, abs=0.1)


def test_thd_tells_factor_of_two():
    time, wave = tone(0.02)
    assert thd_db(time, wave, 5e3, 4) == pytest.approx(-33.98, abs=0.1)


def test_thd_window_too_long_fails():
    time, wave = tone(0.01)
    with pytest.raises(MeasureError):
        thd_db(time, wave, 5e3, 10)


def test_thd_garbled_fails():
    time, wave = tone(0.01)
    wave[100] = float("nan")
    with pytest.raises(MeasureError):
        thd_db(time, wave, 5e3, 4)


# ngspice files

def test_read_columns(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 4.0 2.0 5.0\n")
    x, first, second = read_columns(path, 2)
    assert list(x) == [1.0, 2.0] and list(first) == [2.0, 4.0] and list(second) == [3.0, 5.0]


@pytest.mark.parametrize("text", ["", "1.0 2.0\n", "1 2 3 4\n1 x 3 4\n", "1 2 3\n4 5 6\n"])
def test_read_columns_garbled_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_columns(path, 2)


def test_read_columns_missing_fails(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "absent.txt", 1)


# loop gain

from dowtune.measure import loop_margin, lowest, mode_loop, settling_time, tian_loop


def two_pole(freq, gain, first, second):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_margin_of_two_pole_loop():
    # gain 1000, poles at 1 kHz and 1 MHz: unity near 786 kHz, phase margin near 51.8 deg
    freq = np.logspace(1, 8, 1401)
    margin, unity = loop_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    assert unity == pytest.approx(786e3, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_margin_tells_poles_apart():
    freq = np.logspace(1, 8, 1401)
    wide, _ = loop_margin(freq, two_pole(freq, 1000, 1e3, 1e7))
    narrow, _ = loop_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    assert wide > narrow + 20


def test_margin_goes_negative_past_180():
    # three poles at 1 kHz, 100 kHz and 200 kHz with gain 1000 cross unity beyond -180 deg
    freq = np.logspace(1, 8, 1401)
    s = 1j * freq
    loop = 1000 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 2e5))
    margin, _ = loop_margin(freq, loop)
    assert margin < -10


def test_margin_reads_swapped_sign_as_unstable_plant():
    # the same loop with its sign swapped starts at 180 deg, so it is read against -1 at the crossing
    freq = np.logspace(1, 8, 1401)
    normal, unity = loop_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    swapped, swapped_unity = loop_margin(freq, -two_pole(freq, 1000, 1e3, 1e6))
    assert swapped_unity == pytest.approx(unity, rel=1e-6)
    assert swapped == pytest.approx(180 - normal, abs=0.3)


def test_margin_starting_in_between_fails():
    freq = np.logspace(1, 8, 401)
    with pytest.raises(MeasureError):
        loop_margin(freq, 1j * two_pole(freq, 1000, 1e3, 1e6))


def test_margin_without_crossing_fails():
    freq = np.logspace(1, 4, 101)
    with pytest.raises(MeasureError):
        loop_margin(freq, two_pole(freq, 1000, 1e3, 1e6))


@pytest.mark.parametrize("bad", [[2.0, float("nan")], [2.0]])
def test_margin_garbled_fails(bad):
    with pytest.raises(MeasureError):
        loop_margin([1e3, 1e4][: len(bad)], np.array(bad, dtype=complex))


def test_tian_recovers_loop_at_a_loaded_break():
    freq = np.logspace(1, 8, 201)
    loop = two_pole(freq, 1000, 1e3, 1e6)
    ratio = 0.3 + 0.2j  # driver over load impedance at the break
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(tian_loop(tv, ti), loop)
    assert not np.allclose(tian_loop(ti * 2, tv), loop)


def test_tian_garbled_fails():
    with pytest.raises(MeasureError):
        tian_loop([1, 2, 3], [1, 2])


def test_margin_of_loop_around_unstable_plant():
    # one right-half-plane pole at 100 Hz, loop gain 1000, a pole at 1 MHz: crossing near 100 kHz, margin near 84 deg
    freq = np.logspace(-1, 8, 1801)
    s = 1j * freq
    loop = 1000 / ((s / 100 - 1) * (1 + s / 1e6))
    margin, unity = loop_margin(freq, loop)
    expected = 180 - abs(np.degrees(np.angle(1000 / ((1j * unity / 100 - 1) * (1 + 1j * unity / 1e6)))))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 80 < margin < 88 and unity == pytest.approx(99.5e3, rel=0.02)


def two_sided_runs(freq, common, differential):
    """Node voltages and break currents of two equal loops coupled side to side, opened at both sides.

    Each driver node has an output admittance and a transconductance matrix [[a, c], [c, a]] from
    both load nodes, so the common and the differential return ratios are the loops given.
    """
    s = 2j * np.pi * freq
    output = 1e-6 + s * 1e-12
    load = 2e-6 + s * 0.5e-12
    eigen_common = common * (output + load)
    eigen_differential = differential * (output + load)
    own = (eigen_common + eigen_differential) / 2
    cross = (eigen_common - eigen_differential) / 2
    runs = {}
    for sign in (1, -1):
        injected = np.array([1, sign])
        drivers, loads, throughs = [], [], []
        for k in range(freq.size):
            gain = np.array([[own[k], cross[k]], [cross[k], own[k]]])
            to_driver = output[k] * np.eye(2) + gain
            to_load = gain + load[k] * np.eye(2)
            driver = np.linalg.solve(to_driver + load[k] * np.eye(2), -to_load @ injected)
            node = np.linalg.solve(to_driver + load[k] * np.eye(2), injected.astype(complex))
            drivers.append(driver)
            loads.append(driver + injected)
            throughs.append(to_driver @ node)
        runs[sign] = [np.array(drivers).T, np.array(loads).T, np.array(throughs).T]
    return runs


def test_mode_loops_recover_both_modes():
    freq = np.logspace(1, 8, 701)
    common = two_pole(freq, 3000, 1e3, 2e6)
    differential = two_pole(freq, 1000, 1e3, 5e6)
    runs = two_sided_runs(freq, common, differential)
    assert np.allclose(mode_loop(1, *runs[1]), common, rtol=1e-6)
    assert np.allclose(mode_loop(-1, *runs[-1]), differential, rtol=1e-6)
    # a p-side reading alone mixes the two
    tv = -runs[1][0][0] / runs[1][1][0]
    assert not np.allclose(tv, common, rtol=0.1)


@pytest.mark.parametrize("swap", [False, True])
def test_mode_loops_pick_the_worse_mode_in_both_orders(swap):
    freq = np.logspace(1, 8, 1401)
    weak = two_pole(freq, 3000, 1e3, 1e6)
    strong = two_pole(freq, 1000, 1e3, 1e7)
    common, differential = (strong, weak) if swap else (weak, strong)
    runs = two_sided_runs(freq, common, differential)
    margins = {sign: loop_margin(freq, mode_loop(sign, *runs[sign]))[0] for sign in (1, -1)}
    assert margins[1] == pytest.approx(loop_margin(freq, common)[0], abs=0.1)
    assert margins[-1] == pytest.approx(loop_margin(freq, differential)[0], abs=0.1)
    worse = lowest(margins.values())
    assert worse == pytest.approx(loop_margin(freq, weak)[0], abs=0.1)
    assert worse < loop_margin(freq, strong)[0] - 20


def test_mode_loop_garbled_fails():
    freq = np.logspace(1, 8, 51)
    runs = two_sided_runs(freq, two_pole(freq, 1000, 1e3, 1e6), two_pole(freq, 300, 1e3, 1e6))
    with pytest.raises(MeasureError):
        mode_loop(0, *runs[1])
    drivers, loads, throughs = runs[1]
    with pytest.raises(MeasureError):
        mode_loop(1, drivers, [loads[0], loads[1][:-1]], throughs)
    with pytest.raises(MeasureError):
        mode_loop(-1, drivers, [loads[0], loads[0]], throughs)


def test_lowest_margin_in_both_orders():
    assert lowest([62.0, 47.5]) == 47.5
    assert lowest([47.5, 62.0]) == 47.5
    assert lowest([-3.0, 12.0]) == -3.0


@pytest.mark.parametrize("values", [[], [50.0, float("nan")]])
def test_lowest_garbled_fails(values):
    with pytest.raises(MeasureError):
        lowest(values)


# settling

def ring(decay):
    time = np.linspace(0, 20e-6, 4001)
    after = time >= 2e-6
    wave = np.where(after, 5e-3 * np.exp(-(time - 2e-6) / decay) * np.cos(2 * np.pi * 1e6 * (time - 2e-6)), 0.0)
    return time, 0.6 + wave


def test_settling_of_known_ring():
    # 5% of the peak is reached after ln(20) time constants, to within one period of the ring
    time, wave = ring(1e-6)
    assert settling_time(time, wave, 2e-6, 20e-6, 0.05) == pytest.approx(3.0e-6, abs=0.5e-6)


def test_settling_tells_decays_apart():
    slow = settling_time(*ring(3e-6), 2e-6, 20e-6, 0.05)
    fast = settling_time(*ring(1e-6), 2e-6, 20e-6, 0.05)
    assert slow > 2.5 * fast


@pytest.mark.parametrize("window", [(0.0, 5e-6), (2e-6, 30e-6), (5e-6, 4e-6)])
def test_settling_bad_window_fails(window):
    time, wave = ring(1e-6)
    with pytest.raises(MeasureError):
        settling_time(time, wave, *window, 0.05)


def test_settling_garbled_fails():
    time, wave = ring(1e-6)
    wave[10] = float("nan")
    with pytest.raises(MeasureError):
        settling_time(time, wave, 2e-6, 20e-6, 0.05)
