import re
from pathlib import Path

import pytest

from dowtune import bench, calibration


def levels(code, half, quarter, vdd=1.8, name="c25"):
    found = {f"{name}_dac{bit}": vdd * (code >> bit & 1) for bit in range(6)}
    found[f"{name}_dac_half"] = vdd * half
    found[f"{name}_dac_quarter"] = vdd * quarter
    return found


# stored settings

def test_setting_read_from_the_dac_inputs():
    assert calibration.setting_of(levels(38, 1, 1), "c25", 1.8) == (38, 1, 1)
    assert calibration.setting_of(levels(1, 0, 1), "c25", 1.8) == (1, 0, 1)
    assert calibration.setting_of(levels(32, 1, 0), "c25", 1.8) == (32, 1, 0)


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


def test_split_into_code_and_half():
    assert calibration.split(77) == (38, 1)
    assert calibration.split(76) == (38, 0)
    assert calibration.split(127) == (63, 1)
    with pytest.raises(ValueError):
        calibration.split(128)
    with pytest.raises(ValueError):
        calibration.split(-1)


# trial timing

def test_seven_trials_a_range_and_done_at_352_us():
    for name in calibration.NOMINAL:
        edges = calibration.strobe_edges(name)
        assert len(edges) == 7
        assert all(later - earlier == 5 for earlier, later in zip(edges, edges[1:]))
    assert calibration.strobe_edges("25k")[0] == 16
    assert calibration.strobe_edges("100k")[-1] == calibration.DONE_EDGE - 1
    assert calibration.edge(calibration.DONE_EDGE) == pytest.approx(352e-6)
    assert calibration.CLOCK_STOP == pytest.approx(356e-6)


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
