#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a cell list (xschem/gen/CELL.cell).

A line gives name, nets, model and W, L as in SPICE, then "|" and the reason. A MOSFET may add
mult=N: N units of that W and L in parallel as one kit device, whose mismatch the kit's models
divide by sqrt(N), for units that play one mismatch role (LVS merges drawn parallel units alike).
The line "option diffusion_squares" sets nrd and nrs of every MOSFET to 0.29/W instead of 0.
The schematics are connected by net labels only, one device a column, with each device's
reason as a text beside it. Usage: schgen.py CELL.cell OUTDIR
"""

import pathlib
import sys

# Terminal offsets of the kit's symbols, in the order of the SPICE line
MOS_PINS = {"nfet": [(20, -30), (-20, 0), (20, 30), (20, 0)],
            "pfet": [(20, 30), (-20, 0), (20, -30), (20, 0)]}
RES_PINS = [(0, -30), (0, 30), (-20, 0)]
CAP_PINS = [(0, -30), (0, 30)]
DIFFUSION = 0.29
OPTIONS = {"diffusion_squares"}


def mos_line(name, model, fields, options):
    width = float(fields["W"])
    length = fields["L"]
    area = round(width * DIFFUSION, 4)
    perimeter = round(2 * (width + DIFFUSION), 4)
    squares = round(DIFFUSION / width, 4) if "diffusion_squares" in options else 0
    mult = int(fields.get("mult", "1"))
    if mult < 1:
        raise SystemExit(f"{name}: mult must be a whole number of units")
    return (f"name={name} L={length} W={fields['W']} nf=1 mult={mult} model={model} spiceprefix=X\n"
            f"ad={area} as={area} pd={perimeter} ps={perimeter} nrd={squares} nrs={squares} sa=0 sb=0 sd=0")


def parse(path):
    ports, devices, notes, options = [], [], [], set()
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line, _, comment = raw.partition("|")
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        kind = words[0]
        if kind == "port":
            ports.append((words[1], words[2]))
        elif kind == "note":
            notes.append(raw.split(None, 1)[1])
        elif kind == "option":
            if len(words) != 2 or words[1] not in OPTIONS:
                raise SystemExit(f"{path}:{number}: unknown option")
            options.add(words[1])
        elif kind in ("mos", "res", "cap"):
            count = {"mos": 4, "res": 3, "cap": 2}[kind]
            if len(words) < 3 + count:
                raise SystemExit(f"{path}:{number}: bad device line")
            name, nets, model = words[1], words[2:2 + count], words[2 + count]
            fields = dict(word.split("=", 1) for word in words[3 + count:])
            if "W" not in fields or "L" not in fields:
                raise SystemExit(f"{path}:{number}: bad device line")
            devices.append((kind, name, model, nets, fields, comment.strip()))
        else:
            raise SystemExit(f"{path}:{number}: unknown line '{kind}'")
    return ports, devices, notes, options


def schematic(ports, devices, notes, options):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, text in enumerate(notes):
        out.append(f"T {{{text}}} -400 {-420 + 30 * index} 0 0 0.25 0.25 {{}}")
    symbol = {"in": "ipin", "out": "opin", "inout": "iopin"}
    for index, (name, direction) in enumerate(ports):
        out.append(f"C {{devices/{symbol[direction]}.sym}} -400 {-300 + 20 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    label = 0
    for index, (kind, name, model, nets, fields, comment) in enumerate(devices):
        x, y = 420 * (index % 8), 240 * (index // 8)
        if kind == "mos":
            body = mos_line(name, model, fields, options)
            pins = MOS_PINS[model[:4]]
            out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{body}}}")
        elif kind == "res":
            pins = RES_PINS
            out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={fields['W']} L={fields['L']} "
                       f"model={model} spiceprefix=X mult=1}}")
        else:
            pins = CAP_PINS
            out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} model={model} W={fields['W']} "
                       f"L={fields['L']} MF=1 spiceprefix=X}}")
        for (dx, dy), net in zip(pins, nets):
            label += 1
            flip = 1 if dx > 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        if comment:
            out.append(f"T {{{comment}}} {x + 40} {y - 60} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def symbol(ports):
    left = [port for port in ports if port[1] != "out"]
    right = [port for port in ports if port[1] == "out"]
    half = 20 * max(len(left), len(right)) // 2 + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    # Pins are written in the cell list's order, which xschem keeps as the subcircuit's port order
    for name, direction in ports:
        side, group = (1, right) if direction == "out" else (-1, left)
        y = -half + 20 + 20 * group.index((name, direction))
        x = 100 * side
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        out.append(f"L 4 {x} {y} {x - 20 * side} {y} {{}}")
        flip = 0 if side < 0 else 1
        out.append(f"T {{{name}}} {x - 25 * side} {y - 7} 0 {flip} 0.15 0.15 {{}}")
    out.append(f"P 4 5 -80 {-half} 80 {-half} 80 {half} -80 {half} -80 {-half} {{}}")
    out.append(f"T {{@symname}} -30 {-half - 30} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -30 {-half - 15} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    source, folder = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    ports, devices, notes, options = parse(source)
    if not ports or not devices:
        raise SystemExit(f"{source}: no ports or no devices")
    notes.insert(0, f"Typed out by xschem/gen/schgen.py from xschem/gen/{source.name}; edit that file, not this one.")
    (folder / f"{source.stem}.sch").write_text(schematic(ports, devices, notes, options))
    (folder / f"{source.stem}.sym").write_text(symbol(ports))


if __name__ == "__main__":
    main()
