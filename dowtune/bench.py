"""Decks and ngspice runs for the command benches, inside a sign-off run folder."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["spice/biquad.spice", "spice/replica.spice", "spice/dowtune.spice"]
FIXTURE = "benches/fixture.spice"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|^Undefined parameter|no such vector|Too (few|many) parameters", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(RuntimeError):
    pass


def context():
    """The run folder, header and netlist that sign-off gives a command, and the corner's supply."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"run this bench through signoff: {missing} is not set") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return folder, header, netlist, vdd


def logic_file(folder, kind):
    """The logic for a deck: 'cosim' runs the RTL in Icarus, 'hold' holds a code with sources,
    and a path names a stand-in of the bench's own."""
    if isinstance(kind, Path):
        return kind
    if kind == "hold":
        return ROOT / "benches/hold_logic.spice"
    compiled = ROOT / "build/rtl/dowtune_cal.vvp"
    if not compiled.is_file():
        raise BenchError(f"{compiled} is missing: run make first")
    # ngspice lowers the case of a path in sim_args, so the compiled model is linked here
    link = folder / "dowtune_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(compiled)
    text = (ROOT / "spice/dowtune_logic.spice").read_text()
    text = text.replace("$ROOT/build/rtl/dowtune_cal.vvp", "./dowtune_cal.vvp")
    path = folder / "logic_cosim.spice"
    path.write_text(text)
    return path


def deck(folder, name, header, netlist, logic, body, levels=None):
    """A deck of the whole circuit; levels maps a level of LEVELS to a copy that stands in for it."""
    levels = levels or {}
    lines = [f"* Dowtune {name}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{levels.get(level, ROOT / level)}"' for level in LEVELS]
    lines += [f'.include "{logic_file(folder, logic)}"', f'.include "{ROOT / FIXTURE}"', body, ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def run(path, minutes=40):
    """Run a deck in its folder; return the log's text, or raise on any ngspice error."""
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{path.name}: ngspice exit code {done.returncode}; see {log}")
    if found := ERROR.search(text):
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"{path.name}: {line[:200]}; see {log}")
    return text


def values(text, names):
    """The named 'name = number' lines of a log; each must be there, and a failed measure fails."""
    found = {}
    for line in text.split("\n"):
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    for name in names:
        if re.search(rf"(?im)^\s*{name}\s*=\s*failed|measure\s+{name}\b.*failed", text):
            raise BenchError(f"the measure {name} failed")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)


def subcircuit_lines(netlist, cell):
    """The lines of a cell's .subckt ... .ends in a netlist, or BenchError if it has none."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist.read_text(), re.S | re.M | re.I)
    if not found:
        raise BenchError(f"no {cell} in {netlist}")
    return found.group(0).split("\n")


def transistor(words):
    """True for the words of a kit transistor's instance line: name, drain, gate, source, body, model."""
    return len(words) > 5 and words[0][0] in "xXmM" and bool(MOSFET.fullmatch(words[5]))


def main(function):
    """Run a bench's function; print its figures, or say why it failed and exit non-zero."""
    try:
        for name, value in function().items():
            print(f"{name} = {value:.6g}")
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
