#!/usr/bin/env python3
"""Types out an xschem symbol for every leaf schematic in cells/, from the schematic's pins.

Run it after a port changes: python3 cells/symbols.py
"""

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent
PIN = re.compile(r"^C \{(ipin|opin|iopin)\.sym\} .*lab=([^ }]+)")
DIRECTION = {"ipin": "in", "opin": "out", "iopin": "inout"}
PITCH = 20


def pins(schematic):
    found = []
    for line in schematic.read_text().splitlines():
        match = PIN.match(line)
        if match:
            found.append((match.group(2), DIRECTION[match.group(1)]))
    return found


def symbol(name, ports):
    left = [port for port in ports if port[1] != "out"]
    right = [port for port in ports if port[1] == "out"]
    rows = max(len(left), len(right))
    height = (rows + 1) * PITCH
    lines = ["v {xschem version=3.4.5 file_version=1.2", "}",
             "G {}",
             "K {type=subcircuit",
             'format="@name @pinlist @symname"',
             "template=\"name=x1\"",
             "}",
             "V {}", "S {}", "E {}",
             f"B 4 -80 -10 80 {height - 10} {{}}",
             f"T {{{name}}} -70 {height - 5} 0 0 0.25 0.25 {{}}",
             "T {@name} -70 -30 0 0 0.2 0.2 {}"]
    # pins in the schematic's order, which sets the subcircuit's port order
    for port, direction in ports:
        side = right if direction == "out" else left
        y = (side.index((port, direction)) + 1) * PITCH - 10
        if side is left:
            lines += [f"L 4 -120 {y} -80 {y} {{}}",
                      f"B 5 -122.5 {y - 2.5} -117.5 {y + 2.5} {{name={port} dir={direction}}}",
                      f"T {{{port}}} -75 {y - 6} 0 0 0.15 0.15 {{}}"]
        else:
            lines += [f"L 4 80 {y} 120 {y} {{}}",
                      f"B 5 117.5 {y - 2.5} 122.5 {y + 2.5} {{name={port} dir={direction}}}",
                      f"T {{{port}}} 75 {y - 6} 0 1 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for schematic in sorted(HERE.glob("vref_*.sch")):
        schematic.with_suffix(".sym").write_text(symbol(schematic.stem, pins(schematic)))
