#!/usr/bin/env python3
"""Generates cells/vref_ota_p.sch, the two-stage p-input Miller amplifier of loop 1.

Devices are placed with labels on their pins, so the schematic is written by this
script rather than drawn. Run it after any change here: python3 cells/vref_ota_p_gen.py
"""

from pathlib import Path

from schematic import Sheet, capacitor, nmos, pmos, resistor, wire

HERE = Path(__file__).resolve().parent

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INN", "ipin"), ("OUT", "opin"), ("NBIAS", "ipin")]

PMOS_UNIT = ("4u", "8u")
PAIR = ("16u", "4u")
BOTTOM = ("2u", "8u")
TOP = ("16u", "1u")
STARVE = ("0.15u", "20u")
RZ_LENGTH = "40u"
RZ_SEGMENTS = 2
CC_SIDE = "45u"

def build():
    sheet = Sheet(PORTS, "cells/vref_ota_p_gen.py")

    # pmos bias
    nmos(sheet, "MNB", "pb", "NBIAS", "VSS", "1u", "4u", "copy of the core bias diode, 0.5 uA")
    pmos(sheet, "MPB", "pb", "pb", "VDD", *PMOS_UNIT, "bias unit, wide and long, saturated at 0.2 V")

    # tail
    for index in range(2):
        pmos(sheet, f"MPT{index}", "cs", "pb", "VDD", *PMOS_UNIT, f"tail unit {index + 1} of 2, 1 uA")

    # input pair, well on the common source
    pmos(sheet, "MPIN", "d1", "INN", "cs", *PAIR, "w/l 4, weak inversion, 64 um2 for offset", bulk="cs")
    pmos(sheet, "MPIP", "o1", "INP", "cs", *PAIR, "matches MPIN", bulk="cs")

    # first stage self-cascode mirror
    sheet.next_column()
    nmos(sheet, "MNL1", "x1", "d1", "VSS", *BOTTOM, "self-cascode bottom, narrow for headroom")
    nmos(sheet, "MNC1", "d1", "d1", "x1", *TOP, "self-cascode top, w/l 64 times the bottom")
    nmos(sheet, "MNL2", "x2", "d1", "VSS", *BOTTOM, "matches MNL1")
    nmos(sheet, "MNC2", "o1", "d1", "x2", *TOP, "matches MNC1")

    # starve pull-downs, a matched pair so that they add no offset
    nmos(sheet, "MNS1", "d1", "NBIAS", "VSS", *STARVE, "15 nA from the bias, lets pg rise when a high node a starves the pair")
    nmos(sheet, "MNS2", "o1", "NBIAS", "VSS", *STARVE, "matches MNS1")

    # second stage driver
    for index in range(4):
        nmos(sheet, f"MND{index}", "y", "o1", "VSS", *BOTTOM, f"driver unit {index + 1} of 4, 2 uA, no systematic offset")
        nmos(sheet, f"MNDC{index}", "OUT", "o1", "y", *TOP, f"driver top {index + 1} of 4, nmos ro alone is too low")

    # second stage load on vdd
    sheet.next_column()
    for index in range(4):
        pmos(sheet, f"MPL{index}", "OUT", "pb", "VDD", *PMOS_UNIT, f"load unit {index + 1} of 4, out follows vdd")

    # miller compensation
    nets = ["o1"] + [f"rz{index}" for index in range(1, RZ_SEGMENTS)] + ["cz"]
    for index in range(RZ_SEGMENTS):
        resistor(sheet, f"RZ{index}", nets[index], nets[index + 1], "0.5u", RZ_LENGTH,
                 f"nulling {index + 1} of 2, 42 kOhm puts the zero near the output pole")
    capacitor(sheet, "CC", "cz", "OUT", CC_SIDE, CC_SIDE, "3 pF, follows the gate load of the widened mirror")

    # wire loads
    sheet.next_column()
    for net, farads in (("pb", "10f"), ("cs", "10f"), ("d1", "5f"), ("x1", "5f"), ("x2", "5f"), ("o1", "5f"),
                        ("y", "5f"), ("cz", "5f"), ("OUT", "10f")):
        wire(sheet, f"Cw_{net.lower()}", net, farads)

    return sheet.text()


if __name__ == "__main__":
    (HERE / "vref_ota_p.sch").write_text(build())
