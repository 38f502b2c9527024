import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)
ReportError = figures.ReportError


def case(name):
    return (CASES / name).read_text()


def timing(corner, setup, hold):
    return (f"corner {corner}\nliberty sky130_fd_sc_hd__{corner}.lib\n"
            f"setup_slack_ns {setup}\nhold_slack_ns {hold}\n")


def both(slow, fast):
    return {"slow": timing("slow", *slow), "fast": timing("fast", *fast)}


# known reports

def test_clean_run():
    result = figures.figures(case("route_clean.log"), "",
                             {"slow": case("sta_slow.rpt"), "fast": case("sta_fast.rpt")})
    assert result == {"violations": 0, "setup_slack_ns": 997.69, "hold_slack_ns": 0.1247}


def test_drc_and_antenna_add_up():
    result = figures.figures(case("route_violations.log"), case("drc_three.rpt"),
                             both((1.0, 0.5), (2.0, 0.6)))
    assert result["violations"] == 5


def test_last_drc_count_wins():
    route = figures.parse_route_log(case("route_violations.log"))
    assert route == {"drc": 3, "antenna_nets": 1, "antenna_pins": 2}


def test_drc_report_count():
    assert figures.parse_drc_report(case("drc_three.rpt")) == 3
    assert figures.parse_drc_report("") == 0


# worst corner, both orders

@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((5.0, 0.3), (9.0, 0.1), 5.0, 0.1),
    ((9.0, 0.1), (5.0, 0.3), 5.0, 0.1),
])
def test_worse_corner(slow, fast, setup, hold):
    result = figures.figures(case("route_clean.log"), "", both(slow, fast))
    assert result["setup_slack_ns"] == setup
    assert result["hold_slack_ns"] == hold


def test_negative_slack_keeps_its_sign():
    result = figures.figures(case("route_clean.log"), "", both((-0.25, -0.04), (3.0, 0.2)))
    assert result["setup_slack_ns"] == -0.25
    assert result["hold_slack_ns"] == -0.04


# missing or garbled input

def test_missing_report_fails(tmp_path, capsys):
    status = figures.main(["--route-log", str(CASES / "route_clean.log"),
                           "--drc", str(tmp_path / "none.rpt"),
                           "--slow", str(CASES / "sta_slow.rpt"), "--fast", str(CASES / "sta_fast.rpt")])
    assert status != 0
    assert capsys.readouterr().out == ""


def test_main_prints_figures(tmp_path, capsys):
    empty = tmp_path / "drc.rpt"
    empty.write_text("")
    status = figures.main(["--route-log", str(CASES / "route_clean.log"), "--drc", str(empty),
                           "--slow", str(CASES / "sta_slow.rpt"), "--fast", str(CASES / "sta_fast.rpt")])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 0", "setup_slack_ns = 997.6900", "hold_slack_ns = 0.1247"]


@pytest.mark.parametrize("text", [
    "corner slow\nliberty x.lib\nsetup_slack_ns 1.0\n",
    "corner slow\nliberty x.lib\nsetup_slack_ns 1.0\nhold_slack_ns 0.1\nworst path\n",
    "corner slow\nliberty x.lib\nsetup_slack_ns one\nhold_slack_ns 0.1\n",
    "corner slow\nliberty x.lib\nsetup_slack_ns 1e+30\nhold_slack_ns 0.1\n",
    "corner slow\nliberty x.lib\nsetup_slack_ns nan\nhold_slack_ns 0.1\n",
    "corner fast\nliberty x.lib\nsetup_slack_ns 1.0\nhold_slack_ns 0.1\n",
    "corner slow\nliberty x.lib\nsetup_slack_ns 1.0\nsetup_slack_ns 2.0\nhold_slack_ns 0.1\n",
    "",
])
def test_garbled_timing_fails(text):
    with pytest.raises(ReportError):
        figures.parse_sta(text, "slow")


def test_drc_count_disagreeing_with_log_fails():
    with pytest.raises(ReportError):
        figures.figures(case("route_clean.log"), case("drc_three.rpt"), both((1, 1), (1, 1)))


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        figures.parse_drc_report("Short on met1 at 70.9 37.1\n")
    with pytest.raises(ReportError):
        figures.parse_drc_report("\tsrcs: net:_020_\n")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("DRT-0199", "DRT-0000"),
    lambda text: text.replace("Number of violations = 0.", "Number of violations = many."),
    lambda text: text.replace("Elapsed time:", "Killed"),
    lambda text: text.replace("Found 0 pin violations.", "Found no pin violations."),
    lambda text: "\n".join(line for line in text.splitlines() if "ANT-0001" not in line),
    lambda text: text.split("[INFO DRT-0180]")[0],
])
def test_garbled_route_log_fails(edit):
    with pytest.raises(ReportError):
        figures.parse_route_log(edit(case("route_clean.log")))
