import sys
from pathlib import Path

import pytest

from dowtune import bench

sys.path.insert(0, str(bench.ROOT / "benches"))

import logic  # noqa: E402


# counts in a log

def test_counts_read():
    text = "FAIL at 1.000 us: a\nchecks = 120\nfailures = 3\n"
    assert logic.counts(text, ("failures", "checks")) == {"failures": 3, "checks": 120}


def test_count_missing_fails():
    with pytest.raises(bench.BenchError):
        logic.counts("checks = 120\n", ("failures", "checks"))


@pytest.mark.parametrize("value", ["x", "1.5", "-1", "3 more", "", "1e3"])
def test_count_garbled_fails(value):
    with pytest.raises(bench.BenchError):
        logic.counts(f"failures = {value}\nchecks = 7\n", ("failures", "checks"))


def test_count_twice_fails():
    with pytest.raises(bench.BenchError):
        logic.counts("failures = 0\nfailures = 0\nchecks = 7\n", ("failures", "checks"))


# timing given to the testbench

def test_plusargs_follow_the_calibration_timing():
    assert logic.plusargs() == ["+strobe25=24", "+strobe100=68", "+done=104", "+phases=5", "+bits=8"]


# the bench's figures and its failures

def fake_logs(monkeypatch, logs):
    monkeypatch.setattr(logic, "compile_testbench", lambda folder, name, testbench, rtl: folder / f"{name}.vvp")
    monkeypatch.setattr(logic, "simulate", lambda folder, name, compiled, arguments: logs[name])


def test_figures_of_both_testbenches(monkeypatch, tmp_path):
    fake_logs(monkeypatch, {"cal_tb": "checks = 10\nfailures = 2\n", "reset_tb": "samples = 5\nunknown_outputs = 1\n"})
    assert logic.run(tmp_path) == {"failures": 2, "checks": 10, "unknown_outputs": 1, "samples": 5}


def test_reset_figure_missing_fails(monkeypatch, tmp_path):
    fake_logs(monkeypatch, {"cal_tb": "checks = 10\nfailures = 0\n", "reset_tb": "samples = 5\n"})
    with pytest.raises(bench.BenchError):
        logic.run(tmp_path)


def test_nothing_checked_fails(monkeypatch, tmp_path):
    fake_logs(monkeypatch, {"cal_tb": "checks = 0\nfailures = 0\n", "reset_tb": "samples = 5\nunknown_outputs = 0\n"})
    with pytest.raises(bench.BenchError):
        logic.run(tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  wire x = ;\nendmodule\n")
    with pytest.raises(bench.BenchError):
        logic.compile_testbench(tmp_path, "broken", broken)


def test_testbench_without_its_timing_fails(tmp_path):
    compiled = logic.compile_testbench(tmp_path, "cal_tb", "benches/rtl/cal_tb.sv")
    with pytest.raises(bench.BenchError):
        logic.simulate(tmp_path, "cal_tb", compiled, [])


# the testbenches on a copy of the logic with a slip planted

def planted(tmp_path, old, new):
    text = (bench.ROOT / logic.RTL).read_text()
    assert text.count(old) == 1
    path = tmp_path / "dowtune_cal.sv"
    path.write_text(text.replace(old, new))
    return path


def test_comparator_polarity_reversed_is_counted(tmp_path):
    rtl = planted(tmp_path, "decided = cmp ? result : trial_setting", "decided = cmp ? trial_setting : result")
    assert logic.run(tmp_path, rtl)["failures"] > 0


def test_strobe_flop_without_reset_is_counted(tmp_path):
    rtl = planted(tmp_path, "if (!rst_n) strobe <= 1'b0;", "if (!rst_n) strobe <= strobe;")
    assert logic.run(tmp_path, rtl)["unknown_outputs"] > 0
