#!/usr/bin/env python3
"""Types out cells/vref_start.sch, the start-up injector of the core.

Run it after any change here: python3 cells/vref_start_gen.py
"""

import sys
from pathlib import Path

from schematic import Sheet, nmos, pmos, wire

HERE = Path(__file__).resolve().parent

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("PG", "iopin"), ("A", "ipin")]

SIZES = {
    "MPR": ("0.3u", "26u"),
    "MPH": ("0.3u", "26u"),
    "MSW": ("0.3u", "2u"),
    "MR": ("1u", "11u"),
    "MSR": ("1u", "11u"),
    "MSA": ("2u", "11u"),
    "MPM": ("1u", "4u"),
    "MPO": ("1u", "4u"),
    "MKEEP": ("0.15u", "40u"),
    "MIP": ("0.3u", "2u"),
    "MIN": ("0.3u", "2u"),
    "MINJ": ("0.15u", "20u"),
}

KEEPER_STACK = 4


def build(sizes):
    sheet = Sheet(PORTS, "cells/vref_start_gen.py", column=600)

    # replica diode
    pmos(sheet, "MPR", "r", "PG", "VDD", *sizes["MPR"], "replica bias, near 0.2 of the m1 density at ss_cold once released")
    pmos(sheet, "MPH", "h", "PG", "VDD", *sizes["MPH"], "added while injecting, lifts the replica to near 0.4 for the release")
    pmos(sheet, "MSW", "r", "sb", "h", *sizes["MSW"], "switch, on while injecting, long to soften the release step")
    nmos(sheet, "MR", "r", "r", "VSS", *sizes["MR"], "half of m1 at its length, so the densities compare")

    # comparator
    sheet.next_column()
    nmos(sheet, "MSR", "m", "r", "VSS", *sizes["MSR"], "matches MR, copies the replica current")
    pmos(sheet, "MPM", "m", "m", "VDD", *sizes["MPM"], "mirror diode, long for matching near 30 nA")
    pmos(sheet, "MPO", "s", "m", "VDD", *sizes["MPO"], "matches MPM, sources the replica current into s")
    nmos(sheet, "MSA", "s", "A", "VSS", *sizes["MSA"], "copy of m1, pulls s low once it outruns the replica and the keeper; the injecting state has no solution at the operating point")
    keeper = ["VDD"] + [f"k{index}" for index in range(1, KEEPER_STACK)] + ["s"]
    for index in range(KEEPER_STACK):
        pmos(sheet, f"MKEEP{index}", keeper[index + 1], "VSS", keeper[index], *sizes["MKEEP"],
             f"keeper {index + 1} of {KEEPER_STACK}, the stack gives about 25 nA and holds s high with no core current")

    # release flag and injector
    sheet.next_column()
    pmos(sheet, "MIP", "sb", "s", "VDD", *sizes["MIP"], "inverter, long for a slow edge, s idles at a rail")
    nmos(sheet, "MIN", "sb", "s", "VSS", *sizes["MIN"], "inverter, long for a slow edge, s idles at a rail")
    nmos(sheet, "MINJ", "PG", "s", "VSS", *sizes["MINJ"], "injector, long and weak so the ota_p output overrides it near the operating point")

    # wire loads
    sheet.next_column()
    for net in ("r", "h", "m", "s", "sb"):
        wire(sheet, f"Cw_{net}", net, "5f", "wire estimate")

    return sheet.text()


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE / "vref_start.sch"
    target.write_text(build(SIZES))
