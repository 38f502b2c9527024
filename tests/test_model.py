import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

from dowtune import blocks, measure
from model import corner, filter as loop, replica

ROOT = Path(__file__).resolve().parents[1]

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

def counted(code, half, quarter):
    """A trial's DAC output in quarter steps, as the search weighs the bits."""
    return 4 * code + 2 * half + quarter


@pytest.mark.parametrize("target", [0, 1, 2, 3, 127, 128, 138, 139, 254, 255])
def test_search_stores_the_largest_setting_at_or_below_the_threshold(target):
    setting, trials = replica.search(lambda *bits: counted(*bits) - target)
    assert setting == target
    assert [number for number, _ in trials][0] == 128
    assert len(trials) == 8


def test_search_trials_with_the_quarter_step_last():
    asked = []

    def trial(code, half, quarter):
        asked.append((code, half, quarter))
        return counted(code, half, quarter) - 139.5

    setting, trials = replica.search(trial)
    assert setting == 139
    assert [number for number, _ in trials] == [128, 192, 160, 144, 136, 140, 138, 139]
    assert asked[-3:] == [(35, 0, 0), (34, 1, 0), (34, 1, 1)]
    assert [volts for _, volts in trials][-1] == pytest.approx(-0.5)


def test_search_with_a_swapped_comparator_ends_elsewhere():
    setting, _ = replica.search(lambda *bits: 139.5 - counted(*bits))
    assert setting != 139


def test_split_into_code_half_and_quarter():
    assert replica.split(139) == (34, 1, 1)
    assert replica.split(138) == (34, 1, 0)
    assert replica.split(137) == (34, 0, 1)
    assert replica.split(255) == (63, 1, 1)


@pytest.mark.parametrize("setting", [-1, 256])
def test_split_rejects_a_setting_out_of_range(setting):
    with pytest.raises(ValueError):
        replica.split(setting)


# the model's own calibration

A_TAP, C_NODE, V_REF = 0.14, 1.5e-12, 0.25
TARGET_GM = C_NODE / (A_TAP * 2 * replica.PERIOD)


def tables(target_lsb, ranges=("25k", "100k"), eighths=(0, 1)):
    """Gm tables of every state that meet the replica's target at target_lsb DAC units, 1% a unit."""
    found = {}
    for name, half, quarter, eighth in itertools.product(ranges, (0, 1), (0, 1), eighths):
        units = np.arange(64) + half / 2 + quarter / 4 + eighth / 8
        found[(name, half, quarter, eighth)] = TARGET_GM * (1 + (units - target_lsb) / 100)
    return found


def blocks_at(target_lsb, offset=0.0, gm=None):
    node = {"c_node": C_NODE, "g_r": 0.0, "shares": (0.0, 0.0)}
    return corner.Blocks(gm=gm or tables(target_lsb), units={}, leads={}, taps={"25k": A_TAP, "100k": A_TAP},
                         replica={"25k": dict(node), "100k": dict(node)}, offset=offset)


def test_model_calibration_known_answer_with_the_eighth_step_off():
    # At 34.6 units the trials store 138 (34.5 units); with the eighth step on in the trials the
    # search would store 137
    found = corner.calibrate(blocks_at(34.6))
    for name in corner.NOMINAL:
        assert {key: found[name][key] for key in ("setting", "code", "half", "quarter")} == \
            {"setting": 138, "code": 34, "half": 1, "quarter": 0}
        assert len(found[name]["trials"]) == 8
        # without leak or share, V_o = V_REF*(Gm/target - 1): the first trial is at 32 units
        assert found[name]["trials"][0] == (128, pytest.approx(V_REF * (32 - 34.6) / 100, rel=1e-9))


def test_model_calibration_quarter_bit():
    found = corner.calibrate(blocks_at(34.8))["25k"]
    assert (found["setting"], found["code"], found["half"], found["quarter"]) == (139, 34, 1, 1)
    assert corner.calibrate(blocks_at(34.7))["100k"]["quarter"] == 0


def test_model_calibration_offset_in_both_signs():
    # V_o is 1 mV at 35 units; an offset of +1.1 mV lets the search go up to 35.04 units
    assert corner.calibrate(blocks_at(34.6, offset=1.1e-3))["25k"]["setting"] == 140
    assert corner.calibrate(blocks_at(34.6, offset=-1.1e-3))["25k"]["setting"] == 136


def test_model_calibration_needs_the_trials_tables():
    with pytest.raises(KeyError):
        corner.calibrate(blocks_at(34.6, gm=tables(34.6, eighths=(1,))))
    with pytest.raises(KeyError):
        corner.calibrate(blocks_at(34.6, gm=tables(34.6, ranges=("25k",))))


# block decks

def levels_of(lines):
    """The DC level of each source that alter lines set, by source name."""
    return {re.match(r"alter @(\w+)\[dc\]=", line)[1]: float(line.split("=")[1]) for line in lines}


def test_gm_table_holds_the_trials_and_the_filters_states():
    states = blocks.table_states()
    assert len(set(states)) == len(states) == 16
    assert {state[1:] for state in states} == {(half, quarter, eighth) for half in (0, 1) for quarter in (0, 1)
                                               for eighth in (0, 1)}
    names = {blocks.table_name(*state, code) for state in states for code in range(blocks.CODES)}
    assert len(names) == 16 * blocks.CODES
    assert all(re.fullmatch(r"[a-z]\w*", name) for name in names)


def test_setting_lines_drive_every_dac_input():
    found = levels_of(blocks._setting_lines(1.8, 43, 0, 1, 1, 1))
    assert found == {"vd5": 1.8, "vd4": 0, "vd3": 1.8, "vd2": 0, "vd1": 1.8, "vd0": 1.8,
                     "vhalf": 0, "vquarter": 1.8, "veighth": 1.8, "vrng": 1.8}
    assert levels_of(blocks._setting_lines(1.8, 43, 1, 0, 0, 0))["vhalf"] == 1.8
    assert levels_of(blocks._setting_lines(1.8, 43, 1, 0, 0, 0))["veighth"] == 0


def test_two_ports_hold_a_setting_in_quarter_steps_with_the_eighth_on(monkeypatch, tmp_path):
    class Stop(Exception):
        pass

    def stop(path, minutes=40):
        raise Stop

    monkeypatch.setattr(blocks.bench, "run", stop)
    monkeypatch.setattr(blocks, "_probe_paths", lambda netlist, cell, instance, drain: [f"@m.{instance}.m1[id]"])
    with pytest.raises(Stop):
        blocks.two_ports(tmp_path, "header.spice", "netlist.spice", 1.8, {"25k": 137, "100k": 254})
    control = (tmp_path / "model_twoport.sp").read_text().split("\n")
    alters = [line for line in control if re.match(r"alter @v(d\d|half|quarter|eighth|rng)\[dc\]", line)]
    assert levels_of(alters[:10]) == {"vd5": 1.8, "vd4": 0, "vd3": 0, "vd2": 0, "vd1": 1.8, "vd0": 0,
                                      "vhalf": 0, "vquarter": 1.8, "veighth": 1.8, "vrng": 0}
    assert levels_of(alters[10:]) == {"vd5": 1.8, "vd4": 1.8, "vd3": 1.8, "vd2": 1.8, "vd1": 1.8, "vd0": 1.8,
                                      "vhalf": 1.8, "vquarter": 0, "veighth": 1.8, "vrng": 1.8}


def dac_ports():
    cell = (ROOT / "xschem/gen/tune_dac.cell").read_text()
    return [line.split()[1] for line in cell.split("\n") if line.startswith("port ")]


@pytest.mark.parametrize("where", ["dowtune/blocks.py", "benches/stability.py", "benches/calib.py"])
def test_dac_instances_follow_the_cells_ports(where):
    text = (ROOT / where).read_text()
    instances = [line.split() for line in text.split("\n") if line.startswith("xdac ")]
    assert len(instances) == 1
    words = instances[0]
    ports = dac_ports()
    assert words[-1] == "tune_dac" and len(words) == len(ports) + 2
    inputs = [port for port in ports if re.fullmatch(r"d\d|half|quarter|eighth", port)]
    assert len(inputs) == 9
    for port in inputs:
        assert words[1 + ports.index(port)] == port
    for port in ("half", "quarter", "eighth"):
        assert re.search(rf"^v{port} {port} 0 ", text, re.M), f"no source drives {port} in {where}"


def test_block_bias_deck_at_a_setting():
    text = blocks._bias(1.8, code=43, half=1, quarter=0, eighth=1, rng=1)
    assert "vhalf half 0 1.8" in text and "vquarter quarter 0 0.0" in text and "veighth eighth 0 1.8" in text
    assert "vd5 d5 0 1.8" in text and "vd4 d4 0 0" in text and "vrng rng 0 1.8" in text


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
    errors = (np.arange(1.0, 8.0), {2: 10.0, 1: 20.0, 0: 40.0}, 100.0, 1000.0, 10000.0)
    # code 43 is groups 1 to 5 with d1 and d0
    assert mismatch.code_error(43, 1, 0, 0, errors) == pytest.approx(15 + 60 + 100)
    assert mismatch.code_error(43, 0, 1, 0, errors) == pytest.approx(15 + 60 + 1000)
    assert mismatch.code_error(43, 0, 0, 1, errors) == pytest.approx(15 + 60 + 10000)
    assert mismatch.code_error(43, 1, 1, 1, errors) == pytest.approx(15 + 60 + 11100)
    assert mismatch.code_error(4, 0, 0, 0, errors) == pytest.approx(10)
    assert mismatch.code_error(8, 0, 0, 0, errors) == pytest.approx(1)


def test_dac_code_error_needs_the_eighth_cell():
    from model import mismatch
    with pytest.raises(ValueError):
        mismatch.code_error(43, 0, 0, 1, (np.arange(1.0, 8.0), {2: 10.0, 1: 20.0, 0: 40.0}, 100.0, 1000.0))


def test_dac_unit_errors_scale_with_the_series_stacks():
    from model import mismatch
    rng = np.random.default_rng(5)
    draws = [mismatch.dac_errors(rng, 0.01) for _ in range(4000)]
    groups = np.concatenate([draw[0] for draw in draws])
    assert groups.std() == pytest.approx(0.01 * math.sqrt(8), rel=0.05)
    assert np.std([draw[1][2] for draw in draws]) == pytest.approx(0.01 * 2, rel=0.05)
    # n units in series: 1/n of a unit's current, with 1/sqrt(n) of its relative error
    for index, units in ((2, 2), (3, 4), (4, 8)):
        assert np.std([draw[index] for draw in draws]) == pytest.approx(0.01 / units**1.5, rel=0.05)


def draw_corner(target_lsb):
    """The nominal record of one range as model_blocks writes it, built on tables()."""
    gm = {state[1:]: values for state, values in tables(target_lsb, ranges=("25k",)).items()}
    return {"gm": gm, "a": A_TAP, "c_node": C_NODE, "shares": (0.0, 0.0), "g_r": 0.0, "v_ref": V_REF,
            "cutoff_by_setting": 24e3 + 10.0 * np.arange(replica.SETTINGS), "nominal_hz": 25e3,
            "c_r_units": 2, "c2_units": 16}


def test_draws_without_mismatch_store_the_nominal_setting():
    from model import mismatch
    still = mismatch.Sigmas(cell_gm={"25k": 0.0}, dac_unit=0.0, tap=0.0, mim_unit=0.0, offset_v=0.0)
    # 60.3 units: the trials store 241 (60.25 units), high in the 256 settings
    found = mismatch.draw({"25k": draw_corner(60.3)}, still, 3, seed=1)["25k"]
    assert found == pytest.approx(np.full(3, 100 * ((24e3 + 2410) / 25e3 - 1)), rel=1e-9)


class Fixed:
    """A generator whose every normal draw is one sigma of the given sign."""

    def __init__(self, sign):
        self.sign = sign

    def normal(self, loc, scale, size=None):
        value = loc + self.sign * scale
        return value if size is None else np.full(size, value)


@pytest.mark.parametrize("sign, setting", [(1, 140), (-1, 136)])
def test_draw_follows_the_comparator_offset(monkeypatch, sign, setting):
    from model import mismatch
    monkeypatch.setattr(mismatch.np.random, "default_rng", lambda seed: Fixed(sign))
    sigmas = mismatch.Sigmas(cell_gm={"25k": 0.0}, dac_unit=0.0, tap=0.0, mim_unit=0.0, offset_v=1.1e-3)
    found = mismatch.draw({"25k": draw_corner(34.6)}, sigmas, 1, seed=1)["25k"]
    assert found[0] == pytest.approx(100 * ((24e3 + 10 * setting) / 25e3 - 1), rel=1e-9)


@pytest.mark.parametrize("sign, setting", [(1, 134), (-1, 142)])
def test_draw_follows_the_cells_gm(monkeypatch, sign, setting):
    # The replica's 1% more Gm stores a unit less, and the filter's cells move the cutoff by
    # dG12 + dG21 - dGq, a net 1%
    from model import mismatch
    monkeypatch.setattr(mismatch.np.random, "default_rng", lambda seed: Fixed(sign))
    sigmas = mismatch.Sigmas(cell_gm={"25k": 0.01}, dac_unit=0.0, tap=0.0, mim_unit=0.0, offset_v=0.0)
    found = mismatch.draw({"25k": draw_corner(34.6)}, sigmas, 1, seed=1)["25k"]
    assert found[0] == pytest.approx(100 * ((24e3 + 10 * setting) * (1 + sign * 0.01) / 25e3 - 1), rel=1e-9)


@pytest.mark.parametrize("sign, setting", [(1, 137), (-1, 138)])
def test_draw_follows_the_dac_units_with_the_eighth_cell_while_filtering(monkeypatch, sign, setting):
    # Code 34 turns on four groups and d1; the trials see the cells without the eighth, the filter
    # with it, on tables of 1% a unit
    from model import mismatch
    monkeypatch.setattr(mismatch.np.random, "default_rng", lambda seed: Fixed(sign))
    sigmas = mismatch.Sigmas(cell_gm={"25k": 0.0}, dac_unit=0.01, tap=0.0, mim_unit=0.0, offset_v=0.0)
    found = mismatch.draw({"25k": draw_corner(34.6)}, sigmas, 1, seed=1)["25k"]
    unit = sign * 0.01
    _, half, quarter = replica.split(setting)
    error = 4 * unit * math.sqrt(8) + unit * math.sqrt(2) + unit * (half / 2**1.5 + quarter / 4**1.5 + 1 / 8**1.5)
    shift = error / 100 / (1 + (34 + half / 2 + quarter / 4 + 1 / 8 - 34.6) / 100)
    assert found[0] == pytest.approx(100 * ((24e3 + 10 * setting) * (1 + shift) / 25e3 - 1), rel=1e-9)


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
