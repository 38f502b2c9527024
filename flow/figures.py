"""Flow figures of the routed calibration logic, read from the ORFS logs and our timing reports."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

# Slack beyond this means OpenSTA found no constrained path and gave its infinity
SLACK_LIMIT_NS = 1e6

DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$")
STA_LINE = re.compile(r"^(corner|liberty|setup_slack_ns|hold_slack_ns) (\S+)$")


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def last_count(lines, tag, pattern, what):
    value = None
    for line in lines:
        if tag not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ReportError(f"unparsed {what} line: {line.strip()!r}")
        value = int(match.group(1))
    if value is None:
        raise ReportError(f"no {what} count in the routing log")
    return value


def parse_route_log(text):
    """Last DRC count of the detailed router and the last antenna check after it."""
    lines = text.splitlines()
    drc = last_count(lines, "DRT-0199", DRC_COUNT, "DRC")
    last_drc = max(i for i, line in enumerate(lines) if "DRT-0199" in line)
    after = lines[last_drc:]
    antenna_nets = last_count(after, "ANT-0002", ANTENNA_NETS, "antenna net")
    antenna_pins = last_count(after, "ANT-0001", ANTENNA_PINS, "antenna pin")

    # ORFS closes each step's log with its run time, so a log without it is from a step that died
    if not any(line.startswith("Elapsed time:") for line in after):
        raise ReportError("routing log has no closing run time")
    return {"drc": drc, "antenna_nets": antenna_nets, "antenna_pins": antenna_pins}


def parse_drc_report(text):
    """Count the router's violations; continuation lines are indented."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type: "):
            count += 1
        elif line[0] in " \t" and count:
            continue
        else:
            raise ReportError(f"unparsed DRC report line: {line!r}")
    return count


def parse_sta(text, corner):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = STA_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unparsed timing line at {corner}: {line.strip()!r}")
        key, value = match.groups()
        if key in values:
            raise ReportError(f"{key} given twice at {corner}")
        values[key] = value

    for key in ("corner", "liberty", "setup_slack_ns", "hold_slack_ns"):
        if key not in values:
            raise ReportError(f"no {key} in the timing report of {corner}")
    if values["corner"] != corner:
        raise ReportError(f"timing report of {values['corner']} given as {corner}")

    slacks = {}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        try:
            slack = float(values[key])
        except ValueError:
            raise ReportError(f"{key} at {corner} is not a number: {values[key]!r}") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_NS:
            raise ReportError(f"{key} at {corner} is {values[key]}: no constrained path")
        slacks[key] = slack
    return slacks


def figures(route_log, drc_report, timing):
    """timing maps each corner to its report's text."""
    route = parse_route_log(route_log)
    listed = parse_drc_report(drc_report)
    if listed != route["drc"]:
        raise ReportError(f"DRC report lists {listed} violations, the routing log {route['drc']}")

    slacks = {corner: parse_sta(timing[corner], corner) for corner in CORNERS}

    # Take the worse corner for each slack. Setup binds at slow and hold at fast, so this is never
    # looser than the rows.
    return {
        "violations": route["drc"] + route["antenna_pins"],
        "setup_slack_ns": min(slacks[corner]["setup_slack_ns"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner]["hold_slack_ns"] for corner in CORNERS),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)

    try:
        result = figures(read(args.route_log), read(args.drc),
                         {"slow": read(args.slow), "fast": read(args.fast)})
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
