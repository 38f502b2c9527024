import re
from pathlib import Path

import pytest

from dowtune import bench, calibration


def levels(code, half, quarter, eighth=1, vdd=1.8, name="c25"):
    found = {f"{name}_dac{bit}": vdd * (code >> bit & 1) for bit in range(6)}
    found[f"{name}_dac_half"] = vdd * half
    found[f"{name}_dac_quarter"] = vdd * quarter
    found[f"{name}_dac_eighth"] = vdd * eighth
    return found


# stored settings

def test_setting_read_from_the_dac_inputs():
    assert calibration.setting_of(levels(38, 1, 1), "c25", 1.8) == (155, 1)
    assert calibration.setting_of(levels(1, 0, 1), "c25", 1.8) == (5, 1)
    assert calibration.setting_of(levels(32, 1, 0), "c25", 1.8) == (130, 1)
    assert calibration.setting_of(levels(32, 0, 1, eighth=0), "c25", 1.8) == (129, 0)


def test_setting_between_the_rails_fails():
    found = levels(17, 0, 1)
    found["c25_dac_half"] = 0.9
    with pytest.raises(bench.BenchError):
        calibration.setting_of(found, "c25", 1.8)


def test_setting_with_a_missing_bit_fails():
    found = levels(17, 0, 1)
    del found["c25_dac3"]
    with pytest.raises(KeyError):
        calibration.setting_of(found, "c25", 1.8)


def test_split_into_code_half_and_quarter():
    assert calibration.split(155) == (38, 1, 1)
    assert calibration.split(154) == (38, 1, 0)
    assert calibration.split(153) == (38, 0, 1)
    assert calibration.split(255) == (63, 1, 1)
    for setting in (0, 77, 130, 255):
        code, half, quarter = calibration.split(setting)
        assert 4 * code + 2 * half + quarter == setting
    with pytest.raises(ValueError):
        calibration.split(256)
    with pytest.raises(ValueError):
        calibration.split(-1)


def test_hold_control_sets_every_dac_input():
    lines = calibration.hold_control(153, 1.8)
    levels = {line.split(".vd")[-1].split("[")[0] if ".vd" in line else line.split("xlogic.v")[1].split("[")[0]:
              float(line.split("=")[1]) for line in lines}
    assert levels == {"5": 1.8, "4": 0, "3": 0, "2": 1.8, "1": 1.8, "0": 0, "half": 0, "quarter": 1.8, "eighth": 1.8}
    assert all(line.endswith("=0") for line in calibration.hold_control(0, 1.8, eighth=False))


# trial timing

def test_eight_trials_a_range_and_done_at_424_us():
    for name in calibration.NOMINAL:
        edges = calibration.strobe_edges(name)
        assert len(edges) == 8
        assert all(later - earlier == 5 for earlier, later in zip(edges, edges[1:]))
    assert calibration.strobe_edges("25k")[0] == 24
    assert calibration.strobe_edges("100k")[-1] == calibration.DONE_EDGE - 1
    assert calibration.edge(calibration.DONE_EDGE) == pytest.approx(424e-6)
    assert calibration.CLOCK_STOP == pytest.approx(427e-6)


def test_clock_stops_low_and_settings_are_read_after_it():
    # The clock is high for the first half of each period
    into_period = calibration.CLOCK_STOP - calibration.edge(calibration.DONE_EDGE)
    assert calibration.PERIOD / 2 < into_period < calibration.PERIOD
    assert calibration.CLOCK_STOP < calibration.READ_25K < calibration.RANGE_STEP < calibration.READ_100K
    assert calibration.READ_100K < calibration.END


def test_timing_follows_the_logic():
    source = (Path(__file__).resolve().parents[1] / "rtl/dowtune_cal.sv").read_text()
    periods = {name: int(value) for name, value in re.findall(r"parameter int (\w+)_PERIODS\s*=\s*(\d+)", source)}
    assert periods == {"WARM": calibration.WARM, "GAP": calibration.GAP}


# step retry

def test_time_reversal_reruns_at_the_short_step(capsys):
    steps = []

    def run(step):
        steps.append(step)
        if step == calibration.STEPS[0]:
            raise bench.BenchError("deck.sp: Error: time reversal in the co-simulation")
        return step

    assert calibration.at_steps(run, "start-up") == calibration.STEPS[-1]
    assert steps == list(calibration.STEPS)
    assert "time reversal" in capsys.readouterr().out


def test_other_errors_are_not_rerun():
    steps = []

    def run(step):
        steps.append(step)
        raise bench.BenchError("deck.sp: Timestep too small")

    with pytest.raises(bench.BenchError, match="Timestep"):
        calibration.at_steps(run, "start-up")
    assert steps == [calibration.STEPS[0]]


def test_time_reversal_at_the_short_step_fails():
    def run(step):
        raise bench.BenchError("deck.sp: Error: time reversal in the co-simulation")

    with pytest.raises(bench.BenchError, match="time reversal"):
        calibration.at_steps(run, "start-up")


# calibration without the filter core

TOP = """.subckt dowtune VDD VSS inp
xdac VDD VSS vtune tune_dac
xrep VDD VSS vtune rep_rng
+ vcm replica
xfilter VDD VSS inp inn outp
+ outn biquad
cwrng rng VSS 30f
.ends"""


def test_without_filter_drops_the_instance_and_its_continuation():
    text = calibration.without_filter(TOP)
    assert "xfilter" not in text and "outn biquad" not in text
    assert "+ vcm replica" in text and "cwrng rng VSS 30f" in text
    assert len(text.split("\n")) == len(TOP.split("\n")) - 2


def test_without_filter_fails_without_exactly_one_filter():
    with pytest.raises(bench.BenchError):
        calibration.without_filter(TOP.replace("xfilter", "xcore"))
    doubled = TOP.replace("cwrng", "xfilter VDD VSS inp inn outp biquad\ncwrng")
    with pytest.raises(bench.BenchError):
        calibration.without_filter(doubled)


def test_without_filter_fails_where_an_instance_follows_it():
    with pytest.raises(bench.BenchError, match="xlate"):
        calibration.without_filter(TOP.replace("cwrng", "xlate VDD VSS late_cell\ncwrng"))


def test_the_top_level_has_the_filter_last():
    top = (Path(__file__).resolve().parents[1] / "spice/dowtune.spice").read_text()
    assert "xrep" in calibration.without_filter(top)


def test_trial_difference_finds_the_worst_trial_in_either_order():
    first = {"25k": [0.010, -0.020], "100k": [0.005, 0.001]}
    second = {"25k": [0.010, -0.020], "100k": [0.005, 0.0013]}
    assert calibration.trial_difference(first, second) == (pytest.approx(3e-4), "100k trial 1")
    assert calibration.trial_difference(second, first) == (pytest.approx(3e-4), "100k trial 1")
    # A swapped sign is a difference of twice the level
    flipped = {"25k": [0.010, 0.020], "100k": [0.005, 0.001]}
    assert calibration.trial_difference(first, flipped) == (pytest.approx(0.040), "25k trial 1")
    doubled = {name: [2 * level for level in levels] for name, levels in first.items()}
    assert calibration.trial_difference(first, doubled) == (pytest.approx(0.020), "25k trial 1")


def test_trial_difference_fails_on_missing_trials():
    with pytest.raises(bench.BenchError):
        calibration.trial_difference({"25k": [0.01]}, {"25k": [0.01], "100k": [0.0]})
    with pytest.raises(bench.BenchError):
        calibration.trial_difference({"25k": [0.01, 0.02]}, {"25k": [0.01]})
    with pytest.raises(bench.BenchError):
        calibration.trial_difference({}, {})
