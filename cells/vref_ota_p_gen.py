#!/usr/bin/env python3
"""Generates cells/vref_ota_p.sch, the two-stage p-input Miller amplifier of loop 1.

Devices are placed with labels on their pins, so the schematic is written by this
script rather than drawn. Run it after any change here: python3 cells/vref_ota_p_gen.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INN", "ipin"), ("OUT", "opin"), ("NBIAS", "ipin")]

PMOS_UNIT = ("4u", "8u")
PAIR = ("16u", "4u")
BOTTOM = ("2u", "8u")
TOP = ("16u", "1u")
RZ_LENGTH = "80u"
RZ_SEGMENTS = 2
CC_SIDE = "32u"

SYMBOLS = {
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "rppd": ("sg13g2_pr/rppd.sym", {"P": (0, -30), "M": (0, 30)}),
    "cmim": ("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "wire": ("sg13g2_pr/cap_cpara.sym", {"c0": (0, -30), "c1": (0, 30)}),
}


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0
        self.x = 0
        self.y = 0

    def place(self, kind, name, pins, params, note=None):
        symbol, offsets = SYMBOLS[kind]
        x, y = self.x, self.y
        fields = " ".join(f"{key}={value}" for key, value in params.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {fields}}}")
        for pin, net in pins.items():
            dx, dy = offsets[pin]
            self.labels += 1
            flip = 1 if dx >= 0 else 0
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{self.labels} lab={net}}}")
        if note:
            self.lines.append(f"T {{{note}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}")
        self.y += 120

    def next_column(self):
        self.x += 500
        self.y = 0

    def text(self):
        head = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        ports = [f"C {{{kind}.sym}} -400 {index * 30} 0 0 {{name=p{index + 1} lab={port}}}"
                 for index, (port, kind) in enumerate(PORTS)]
        return "\n".join(head + ports + self.lines) + "\n"


def nmos(sheet, name, d, g, s, w, l, note=None):
    sheet.place("nmos", name, {"D": d, "G": g, "S": s, "B": "VSS"},
                {"l": l, "w": w, "ng": 1, "m": 1, "model": "sg13_lv_nmos", "spiceprefix": "X"}, note)


def pmos(sheet, name, d, g, s, w, l, note=None, bulk="VDD"):
    sheet.place("pmos", name, {"S": s, "G": g, "D": d, "B": bulk},
                {"l": l, "w": w, "ng": 1, "m": 1, "model": "sg13_lv_pmos", "spiceprefix": "X"}, note)


def resistor(sheet, name, top, bottom, w, l, note=None):
    sheet.place("rppd", name, {"P": top, "M": bottom},
                {"w": w, "l": l, "model": "rppd", "body": "VSS", "spiceprefix": "X", "b": 0, "m": 1}, note)


def capacitor(sheet, name, top, bottom, w, l, note=None):
    sheet.place("cmim", name, {"c0": top, "c1": bottom},
                {"model": "cap_cmim", "w": w, "l": l, "m": 1, "spiceprefix": "X"}, note)


def wire(sheet, name, net, farads):
    sheet.place("wire", name, {"c0": net, "c1": "VSS"}, {"model": "cparasitic", "C": farads, "spiceprefix": "X"},
                "wire estimate")


def build():
    sheet = Sheet()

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
                 f"nulling {index + 1} of 2, 83 kOhm puts the zero left of the output pole")
    capacitor(sheet, "CC", "cz", "OUT", CC_SIDE, CC_SIDE, "1.5 pF, 60 degrees with 1 pF at ff_hot")

    # wire loads
    sheet.next_column()
    for net, farads in (("pb", "10f"), ("cs", "10f"), ("d1", "5f"), ("x1", "5f"), ("x2", "5f"), ("o1", "5f"),
                        ("y", "5f"), ("cz", "5f"), ("OUT", "10f")):
        wire(sheet, f"Cw_{net.lower()}", net, farads)

    return sheet.text()


if __name__ == "__main__":
    (HERE / "vref_ota_p.sch").write_text(build())
