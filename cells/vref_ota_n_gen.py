#!/usr/bin/env python3
"""Generates cells/vref_ota_n.sch, the two-stage n-input Miller amplifier of the regulated cascode.

Devices are placed with labels on their pins, so the schematic is written by this
script rather than drawn. Run it after any change here: python3 cells/vref_ota_n_gen.py
"""

from pathlib import Path

from schematic import Sheet, capacitor, nmos, pmos, resistor, wire

HERE = Path(__file__).resolve().parent

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INN", "ipin"), ("OUT", "opin"), ("NBIAS", "ipin")]

NMOS_UNIT = ("1u", "4u")
PAIR = ("8u", "4u")
LOAD = ("8u", "1u")
RZ_LENGTH = "60u"
CC_SIDE = "18u"

def build():
    sheet = Sheet(PORTS, "cells/vref_ota_n_gen.py")

    # tail from the core bias
    for index in range(2):
        nmos(sheet, f"MNT{index}", "cs", "NBIAS", "VSS", *NMOS_UNIT, f"tail copy {index + 1} of 2, 1 uA")

    # input pair
    nmos(sheet, "MNIN", "d1", "INN", "cs", *PAIR, "w/l 2, high vgs leaves the pair 0.14 V of vds")
    nmos(sheet, "MNIP", "o1", "INP", "cs", *PAIR, "matches MNIN")

    # first stage mirror
    pmos(sheet, "MPL1", "d1", "d1", "VDD", *LOAD, "w/l 8, weak inversion keeps the pair saturated")
    pmos(sheet, "MPL2", "o1", "d1", "VDD", *LOAD, "matches MPL1, short for a high mirror pole")

    # second stage driver
    sheet.next_column()
    for index in range(4):
        pmos(sheet, f"MPD{index}", "OUT", "o1", "VDD", *LOAD, f"driver unit {index + 1} of 4, 2 uA, no systematic offset")

    # second stage load
    for index in range(4):
        nmos(sheet, f"MNL{index}", "OUT", "NBIAS", "VSS", *NMOS_UNIT, f"load copy {index + 1} of 4, saturated down to 0.15 V")

    # miller compensation
    sheet.next_column()
    resistor(sheet, "RZ", "o1", "cz", "0.5u", RZ_LENGTH, "31 kOhm nulling, zero left of the output pole")
    capacitor(sheet, "CC", "cz", "OUT", CC_SIDE, CC_SIDE, "0.5 pF, mirror pole above twice the crossover")

    # wire loads
    for net, farads in (("cs", "10f"), ("d1", "5f"), ("o1", "5f"), ("cz", "5f"), ("OUT", "10f")):
        wire(sheet, f"Cw_{net.lower()}", net, farads)

    return sheet.text()


if __name__ == "__main__":
    (HERE / "vref_ota_n.sch").write_text(build())
