#!/usr/bin/env python3
"""Generates cells/vref_ota_n.sch, the two-stage n-input Miller amplifier of the regulated cascode.

Devices are placed with labels on their pins, so the schematic is written by this
script rather than drawn. Run it after any change here: python3 cells/vref_ota_n_gen.py
"""

from pathlib import Path

HERE = Path(__file__).resolve().parent

PORTS = [("VDD", "iopin"), ("VSS", "iopin"), ("INP", "ipin"), ("INN", "ipin"), ("OUT", "opin"), ("NBIAS", "ipin")]

NMOS_UNIT = ("1u", "4u")
PAIR = ("8u", "4u")
LOAD = ("8u", "1u")
RZ_LENGTH = "60u"
CC_SIDE = "18u"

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
    sheet.place("wire", name, {"c0": net, "c1": "VSS"}, {"model": "cparasitic", "C": farads, "spiceprefix": "X"})


def build():
    sheet = Sheet()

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
