#!/usr/bin/env python3
"""Run the strongarm offset bench at one corner, or over mismatch seeds, and summarize vos_mv."""

import argparse
import concurrent.futures
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "blocks" / "strongarm_offset.sp"
RESULTS = ("vos_mv", "vos_after_low_mv", "vos_after_high_mv", "hysteresis_mv", "resolution_uv",
           "tdelay_up_ns", "tdelay_down_ns", "kick_uv", "connect_uv", "cin_ff", "cin_n_ff", "cin_az_ff")


def deck(args, seed):
    text = BENCH.read_text()
    section = f"{args.corner}_mm" if seed is not None else args.corner
    edits = [
        (r"^(\.lib \S+sky130\.lib\.spice) tt$", rf"\1 {section}\n.temp {args.temp}\n.param vdd={args.vsup}"),
        (r"^\.param vcm=0\.6 shiftp=0 shiftn=0$",
         f".param vcm={args.vcm} shiftp={args.shiftp} shiftn={args.shiftn}"),
        (r"^\.include build/xschem/strongarm\.spice$", f".include {args.netlist}"),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
        if count != 1:
            sys.exit(f"{BENCH.name}: no line matches {pattern}")
    if seed is not None:
        text = text.replace("\n.control\n", f"\n.option seed={seed}\n\n.control\n", 1)
    return text


def run(args, seed):
    name = args.name if seed is None else f"{args.name}_seed{seed}"
    path = args.run / f"{name}.sp"
    path.write_text(deck(args, seed))
    log = path.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    values = {}
    for key in RESULTS:
        found = re.findall(rf"^{key}\s*=\s*(\S+)", done.stdout, flags=re.MULTILINE)
        if found:
            values[key] = float(found[-1])
    errors = [line for line in done.stdout.splitlines() if line.lower().startswith("error")]
    if done.returncode or errors or "vos_mv" not in values:
        sys.exit(f"{log}: no vos_mv ({'; '.join(errors) or f'exit code {done.returncode}'})")
    missing = [key for key in RESULTS if key not in values]
    if missing:
        sys.exit(f"{log}: missing {', '.join(missing)}")
    return seed, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--vsup", default="1.8")
    parser.add_argument("--vcm", default="0.6")
    parser.add_argument("--shiftp", default="0")
    parser.add_argument("--shiftn", default="0")
    parser.add_argument("--seeds", type=int, default=0, help="mismatch run over seeds 1..N")
    parser.add_argument("--netlist", default="build/xschem/strongarm.spice")
    parser.add_argument("--run", type=pathlib.Path, default=ROOT / "build" / "strongarm_offset")
    parser.add_argument("--name", default="strongarm_offset")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    args.run = args.run.resolve()
    args.run.mkdir(parents=True, exist_ok=True)
    if not (ROOT / args.netlist).is_file():
        sys.exit(f"{args.netlist}: not found, run make netlists first")

    seeds = list(range(1, args.seeds + 1)) or [None]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = sorted(pool.map(lambda seed: run(args, seed), seeds), key=lambda item: item[0] or 0)

    print(f"corner {args.corner}{'_mm' if args.seeds else ''}, {args.vsup} V, {args.temp} C, vcm {args.vcm} V, "
          f"shiftp {args.shiftp}, shiftn {args.shiftn}, netlist {args.netlist}")
    print(f"{'seed':>4} {'vos_mv':>9} {'after_lo':>9} {'after_hi':>9} {'hyst_mv':>8} {'tup_ns':>7} {'tdn_ns':>7} "
          f"{'kick_uv':>8} {'cin_ff':>7} {'cin_n_ff':>8}")
    for seed, values in results:
        print(f"{seed or '-':>4} {values['vos_mv']:9.4f} {values['vos_after_low_mv']:9.4f} "
              f"{values['vos_after_high_mv']:9.4f} {values['hysteresis_mv']:8.4f} {values['tdelay_up_ns']:7.2f} "
              f"{values['tdelay_down_ns']:7.2f} {values['kick_uv']:8.2f} {values['cin_ff']:7.1f} "
              f"{values['cin_n_ff']:8.1f}")
    if len(results) > 1:
        offsets = [values["vos_mv"] for _, values in results]
        if len(set(offsets)) < len(results):
            sys.exit("offsets repeat between seeds, so mismatch is not applied")
        print(f"vos_mv mean {statistics.mean(offsets):.4f} sigma {statistics.stdev(offsets):.4f} "
              f"over {len(offsets)} seeds")


if __name__ == "__main__":
    main()
