import math

import numpy as np
import pytest

from dowtune import measure
from model import corner, filter as loop, replica

GM, C1, C2 = 1.33e-6, 6e-12, 12e-12


def ideal_cell(freq, gm=GM):
    zero = np.zeros(len(freq), dtype=complex)
    return {"y21": zero + gm, "y11": zero, "y12": zero, "y22": zero}


# ideal loop

def test_natural_frequency_known_answer():
    assert loop.natural_frequency(GM, C1, C2) == pytest.approx(1.33e-6 / math.sqrt(72e-24), rel=1e-12)
    assert loop.natural_frequency(GM, C1, C2) / (2 * math.pi) == pytest.approx(24.946e3, rel=1e-4)


def test_butterworth_ratio_and_cutoff():
    assert loop.quality(C1, C2) == pytest.approx(1 / math.sqrt(2))
    assert loop.cutoff_ratio(1 / math.sqrt(2)) == pytest.approx(1.0, abs=1e-12)
    assert loop.cutoff_ratio(0.5) == pytest.approx(0.6436, rel=1e-3)


def test_cutoff_doubles_with_gm_and_halves_with_both_capacitors():
    base = loop.ideal_cutoff(GM, C1, C2)
    assert loop.ideal_cutoff(2 * GM, C1, C2) == pytest.approx(2 * base)
    assert loop.ideal_cutoff(GM, 2 * C1, 2 * C2) == pytest.approx(base / 2)


def test_swapped_capacitors_change_q():
    assert loop.quality(C2, C1) == pytest.approx(math.sqrt(2))
    assert loop.ideal_cutoff(GM, C2, C1) != pytest.approx(loop.ideal_cutoff(GM, C1, C2), rel=1e-3)


@pytest.mark.parametrize("args", [(0, C1, C2), (GM, -C1, C2), (GM, C1, 0)])
def test_ideal_loop_refuses_non_positive_inputs(args):
    with pytest.raises(ValueError):
        loop.ideal_cutoff(*args)


def test_node_capacitances_from_unit_counts():
    units = {"c1": 0.7e-12, "c1g": 0.4e-12, "c2": 0.75e-12}
    c1, c2 = loop.node_capacitances(units, corner.DESIGN)
    assert c1 == pytest.approx(8 * 0.7e-12 + 0.2e-12 + 40e-15)
    assert c2 == pytest.approx(16 * 0.75e-12 + 60e-15 + 125e-15)
    fewer = dict(corner.DESIGN, c2_units=15)
    assert loop.node_capacitances(units, fewer)[1] == pytest.approx(c2 - 0.75e-12)


def test_node_capacitances_need_every_unit():
    with pytest.raises(KeyError):
        loop.node_capacitances({"c1": 0.7e-12, "c2": 0.75e-12}, corner.DESIGN)


def test_lead_resistor_puts_a_zero_into_the_node():
    node = loop.Node(floating=C1, grounded=0.0, lead=10e3)
    omega = 1 / (10e3 * C1)
    admittance = node.admittance(np.array([omega]))[0]
    assert abs(admittance) == pytest.approx(omega * C1 / math.sqrt(2), rel=1e-9)
    assert np.angle(admittance, deg=True) == pytest.approx(45.0, rel=1e-9)
    assert loop.Node(floating=C1, grounded=0.5e-12).total == pytest.approx(C1 + 0.5e-12)


def test_nodes_from_unit_counts_and_leads():
    units = {"c1": 0.7e-12, "c1g": 0.4e-12, "c2": 0.75e-12}
    node1, node2 = loop.nodes(units, corner.DESIGN, {"rz1": 17e3, "rz2": 8e3})
    assert node1.floating == pytest.approx(8 * 0.7e-12) and node1.lead == pytest.approx(34e3)
    assert node2.floating == pytest.approx(16 * 0.75e-12) and node2.lead == pytest.approx(16e3)
    assert (node1.total, node2.total) == pytest.approx(loop.node_capacitances(units, corner.DESIGN))


@pytest.mark.parametrize("args", [(-C1, 0.0, 0.0), (C1, 0.0, -1.0), (0.0, 0.0, 0.0)])
def test_node_refuses_negative_parts(args):
    with pytest.raises(ValueError):
        loop.Node(*args)


def test_lead_cancels_the_cells_excess_phase():
    freq = np.logspace(2, 6, 641)
    corner_hz = 1e6
    cell = ideal_cell(freq)
    lagging = dict(cell, y21=GM / (1 + 1j * freq / corner_hz))
    tau = 1 / (2 * math.pi * corner_hz)
    plain, _, _ = loop.response(freq, cell, C1, C2, 0, 10e3)
    lifted, _, _ = loop.response(freq, lagging, C1, C2, 0, 10e3)
    led = [loop.Node(floating=c, grounded=0.0, lead=tau / c) for c in (C1, C2)]
    mended, _, _ = loop.response(freq, lagging, *led, 0, 10e3)
    assert loop.cutoff(freq, lifted) > 1.02 * loop.cutoff(freq, plain)
    assert loop.cutoff(freq, mended) == pytest.approx(loop.cutoff(freq, plain), rel=2e-3)
    # the lead on one node only takes out about half of the lift
    half, _, _ = loop.response(freq, lagging, led[0], C2, 0, 10e3)
    assert loop.cutoff(freq, mended) < loop.cutoff(freq, half) < loop.cutoff(freq, lifted)


def test_lead_noise_reaches_the_output_above_the_cutoff():
    # Far above f0, node 2's lead resistors drive the output through its floating units alone
    freq = np.array([2e6])
    zero = np.zeros(freq.size)
    node1 = loop.Node(floating=C1, grounded=0.0)
    node2 = loop.Node(floating=C2, grounded=0.0, lead=1e3)
    density = loop.output_noise_density(freq, ideal_cell(freq), node1, node2, 0, 1e-3, zero, zero, 27.0)
    assert density[0] == pytest.approx(math.sqrt(4 * loop.BOLTZMANN * 300.15 * 1e3), rel=1e-2)
    quiet = loop.output_noise_density(freq, ideal_cell(freq), node1, loop.Node(C2, 0.0), 0, 1e-3, zero, zero, 27.0)
    assert quiet[0] < 0.1 * density[0]


# loop from two-ports

def test_response_of_ideal_cells_matches_the_formula():
    freq = np.logspace(2, 6, 161)
    gain, _, _ = loop.response(freq, ideal_cell(freq), C1, C2, 0, 10e3)
    s = 2j * np.pi * freq
    expected = GM**2 / (s**2 * C1 * C2 + s * C2 * GM + GM**2)
    assert np.allclose(gain, expected, rtol=1e-9)
    assert loop.cutoff(freq, gain) == pytest.approx(loop.ideal_cutoff(GM, C1, C2), rel=2e-3)


def test_response_cutoff_doubles_with_gm():
    freq = np.logspace(2, 6, 161)
    single, _, _ = loop.response(freq, ideal_cell(freq), C1, C2, 0, 10e3)
    double, _, _ = loop.response(freq, ideal_cell(freq, 2 * GM), C1, C2, 0, 10e3)
    assert loop.cutoff(freq, double) / loop.cutoff(freq, single) == pytest.approx(2, rel=5e-3)


def test_excess_phase_lifts_the_cutoff():
    freq = np.logspace(2, 6, 321)
    cell = ideal_cell(freq)
    lagging = dict(cell, y21=GM / (1 + 1j * freq / 2e6))
    plain, _, _ = loop.response(freq, cell, C1, C2, 0, 10e3)
    lifted, _, _ = loop.response(freq, lagging, C1, C2, 0, 10e3)
    assert loop.cutoff(freq, lifted) > 1.005 * loop.cutoff(freq, plain)


def test_response_refuses_a_cell_of_swapped_sign():
    freq = np.logspace(2, 6, 41)
    with pytest.raises(ValueError):
        loop.response(freq, ideal_cell(freq, -GM), C1, C2, 0, 10e3)


def test_output_noise_of_the_source_resistors_alone():
    freq = np.logspace(2, 5, 31)
    zero = np.zeros(freq.size)
    density = loop.output_noise_density(freq, ideal_cell(freq), C1, C2, 0, 10e3, zero, zero, 27.0)
    assert density[0] == pytest.approx(math.sqrt(8 * loop.BOLTZMANN * 300.15 * 10e3), rel=1e-3)


def test_output_noise_of_the_cells_at_low_frequency():
    # At DC every cell's current noise reaches the output as i/Gm, so four equal cells give 2 i/Gm
    freq = np.logspace(1, 3, 21)
    current = np.full(freq.size, 1e-13)
    zero = np.zeros(freq.size)
    density = loop.output_noise_density(freq, ideal_cell(freq), C1, C2, 0, 1e-3, current, zero, -273.15)
    assert density[0] == pytest.approx(2 * 1e-13 / GM, rel=1e-3)
    doubled = loop.output_noise_density(freq, ideal_cell(freq), C1, C2, 0, 1e-3, 2 * current, zero, -273.15)
    assert doubled[0] == pytest.approx(2 * density[0], rel=1e-9)


def test_cutoff_of_a_garbled_response_fails():
    freq = np.logspace(2, 6, 41)
    gain = np.full(freq.size, np.nan)
    with pytest.raises(measure.MeasureError):
        loop.cutoff(freq, gain)


# replica trial

def test_trial_voltage_known_answers():
    period = replica.PERIOD
    c_r, a, v_ref = 1.5e-12, 0.14, 0.25
    balanced = c_r / (a * 2 * period)
    assert replica.trial_voltage(balanced, a, c_r, 0, v_ref) == pytest.approx(0, abs=1e-12)
    assert replica.trial_voltage(1.1 * balanced, a, c_r, 0, v_ref) == pytest.approx(0.1 * v_ref)
    assert replica.trial_voltage(0, a, c_r, 0, v_ref) == pytest.approx(-v_ref)


def test_trial_voltage_halves_its_ramp_with_twice_c_r():
    c_r, a, v_ref = 1.5e-12, 0.14, 0.25
    gm = 1e-6
    ramp = replica.trial_voltage(gm, a, c_r, 0, v_ref) + v_ref
    assert replica.trial_voltage(gm, a, 2 * c_r, 0, v_ref) + v_ref == pytest.approx(ramp / 2)


def test_trial_output_side_and_leak_signs():
    c_r, a, v_ref = 1.5e-12, 0.14, 0.25
    gm = c_r / (a * 2 * replica.PERIOD)
    # the parked output side takes charge from a negative C_R, so V_o rises; so does the leak
    assert replica.trial_voltage(gm, a, c_r, 0, v_ref, shares=(0.035, 0.035)) > 0
    # a share at the first window only takes 3.5% of -V_REF, less the part the second window sees
    assert replica.trial_voltage(0, a, c_r, 0, v_ref, shares=(0.035, 0)) == pytest.approx(-v_ref * 0.965)
    assert replica.trial_voltage(gm, a, c_r, 5e-9, v_ref) > 0
    # with no current the leak only pulls -V_REF towards zero
    assert -v_ref < replica.trial_voltage(0, a, c_r, 5e-9, v_ref) < 0


def test_target_gm_ends_on_the_threshold():
    c_r, a, v_ref, g_r, shares = 1.5e-12, 0.14, 0.25, 5e-9, (0.035, 0.036)
    for offset in (0.0, 2e-3, -2e-3):
        gm = replica.target_gm(a, c_r, g_r, v_ref, shares, offset)
        assert replica.trial_voltage(gm, a, c_r, g_r, v_ref, shares) == pytest.approx(offset, abs=1e-9)
    assert replica.target_gm(a, c_r, 0, v_ref) == pytest.approx(c_r / (a * 2 * replica.PERIOD), rel=1e-9)


@pytest.mark.parametrize("args", [(1e-6, 0.14, 0, 5e-9, 0.25), (1e-6, 0.14, 1.5e-12, -1e-9, 0.25),
                                  (1e-6, 0.14, 1.5e-12, 0, 0), (1e-6, 0.14, 1.5e-12, 0, 0.25, (0.03,)),
                                  (1e-6, 0.14, 1.5e-12, 0, 0.25, (0.03, 1.2))])
def test_trial_voltage_refuses_impossible_inputs(args):
    with pytest.raises(ValueError):
        replica.trial_voltage(*args)


# search

@pytest.mark.parametrize("target", [0, 1, 63, 64, 69, 70, 126, 127])
def test_search_stores_the_largest_setting_at_or_below_the_threshold(target):
    def trial(code, half):
        return (2 * code + half) - target

    setting, trials = replica.search(trial)
    assert setting == target
    assert [number for number, _ in trials][0] == 64
    assert len(trials) == 7


def test_search_trials_with_the_half_step_last():
    setting, trials = replica.search(lambda code, half: (2 * code + half) - 69.5)
    assert setting == 69
    assert [number for number, _ in trials] == [64, 96, 80, 72, 68, 70, 69]


def test_search_with_a_swapped_comparator_ends_elsewhere():
    setting, _ = replica.search(lambda code, half: 69.5 - (2 * code + half))
    assert setting != 69


def test_split_rejects_a_setting_out_of_range():
    with pytest.raises(ValueError):
        replica.split(128)


# agreement

def test_agreement_picks_the_worse_range_in_both_orders():
    transistor = {"25k": 25e3, "100k": 100e3}
    assert corner.agreement_pct({"25k": 25.5e3, "100k": 101e3}, transistor) == pytest.approx(2.0)
    assert corner.agreement_pct({"25k": 25.25e3, "100k": 97e3}, transistor) == pytest.approx(3.0)
    assert corner.agreement_pct({"25k": 24.25e3, "100k": 100.5e3}, transistor) == pytest.approx(3.0)


def test_agreement_needs_both_ranges():
    with pytest.raises(ValueError):
        corner.agreement_pct({"25k": 25e3}, {"25k": 25e3, "100k": 100e3})


def test_agreement_refuses_a_garbled_cutoff():
    with pytest.raises(measure.MeasureError):
        corner.agreement_pct({"25k": float("nan"), "100k": 1e5}, {"25k": 25e3, "100k": 100e3})


# mismatch draws

def test_dac_code_error_counts_the_cells_a_setting_turns_on():
    from model import mismatch
    errors = (np.arange(1.0, 8.0), {2: 10.0, 1: 20.0, 0: 40.0}, 100.0, 1000.0)
    # code 43 is groups 1 to 5 with d1 and d0
    assert mismatch.code_error(43, 1, 0, errors) == pytest.approx(15 + 60 + 100)
    assert mismatch.code_error(43, 0, 1, errors) == pytest.approx(15 + 60 + 1000)
    assert mismatch.code_error(4, 0, 0, errors) == pytest.approx(10)
    assert mismatch.code_error(8, 0, 0, errors) == pytest.approx(1)


def test_table_slope_at_the_ends_and_inside():
    from model import mismatch
    table = np.array([0.0, 1.0, 3.0, 6.0])
    assert mismatch.slope(table, 0) == pytest.approx(1.0)
    assert mismatch.slope(table, 1) == pytest.approx(1.5)
    assert mismatch.slope(table, 3) == pytest.approx(3.0)


def test_summary_of_draws_and_a_garbled_one():
    from model import mismatch
    found = mismatch.summary([-6.0, 0.0, 2.0, 4.0])
    assert found["mean"] == pytest.approx(0.0)
    assert found["min"] == -6.0 and found["max"] == 4.0
    assert found["outside_5pct"] == pytest.approx(0.25)
    with pytest.raises(ValueError):
        mismatch.summary([1.0, float("nan")])
