"""The calibration logic in Icarus: the self-checking testbench and the reset test, around the behavioural replica."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dowtune import bench, calibration

RTL = "rtl/dowtune_cal.sv"
MODEL = "benches/rtl/replica_model.sv"

# Testbench file and the counts that its log must hold; the first is the figure of the row
TESTBENCHES = {
    "cal_tb": ("benches/rtl/cal_tb.sv", ("failures", "checks")),
    "reset_tb": ("benches/rtl/reset_tb.sv", ("unknown_outputs", "samples")),
}


def plusargs():
    """The trial timing of the calibration benches, which the testbench holds the logic to."""
    strobes = {name: calibration.strobe_edges(name) for name in calibration.NOMINAL}
    for name, edges in strobes.items():
        if [later - earlier for earlier, later in zip(edges, edges[1:])] != [calibration.PHASES] * (len(edges) - 1):
            raise bench.BenchError(f"the {name} strobes are not {calibration.PHASES} periods apart: {edges}")
    return [f"+strobe25={strobes['25k'][0]}", f"+strobe100={strobes['100k'][0]}", f"+done={calibration.DONE_EDGE}",
            f"+phases={calibration.PHASES}", f"+bits={calibration.BITS}"]


def counts(text, names):
    """The named counts of a log: each must stand exactly once, as 'name = N' with N a whole number."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{name}\s*=(.*)$", text)
        if len(lines) != 1:
            raise bench.BenchError(f"{len(lines)} lines give {name}, not one")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise bench.BenchError(f"{name} = {value} is not a count")
        found[name] = int(value)
    return found


def compile_testbench(folder, name, testbench, rtl=RTL):
    target = folder / f"{name}.vvp"
    target.unlink(missing_ok=True)
    sources = [str(bench.ROOT / path) for path in (testbench, MODEL, rtl)]
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target), *sources], capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise bench.BenchError(f"iverilog stopped on {name} (exit code {done.returncode}): "
                               f"{(done.stdout + done.stderr).strip()[-400:]}")
    return target


def simulate(folder, name, compiled, arguments):
    done = subprocess.run(["vvp", "-n", compiled.name, *arguments], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise bench.BenchError(f"vvp {name} exit code {done.returncode}: {text.strip()[-400:]}")
    return text


def run(folder, rtl=RTL):
    folder.mkdir(parents=True, exist_ok=True)
    arguments = plusargs()
    figures = {}
    for name, (testbench, names) in TESTBENCHES.items():
        compiled = compile_testbench(folder, name, testbench, rtl)
        text = simulate(folder, name, compiled, arguments)
        found = counts(text, names)
        # A run that checked nothing is no pass
        if found[names[1]] == 0:
            raise bench.BenchError(f"{name} ran no {names[1]}")
        for line in text.split("\n"):
            if line.startswith(("FAIL", "UNKNOWN")):
                print(line, file=sys.stderr)
        figures.update(found)
    return figures


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", bench.ROOT / "build/logic"))


if __name__ == "__main__":
    bench.main(lambda: run(folder()))
