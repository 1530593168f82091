#!/usr/bin/env python3
"""Types out cells/vref_core.sch, the reference core with its resistor strings and trim trees.

The strings and switch trees are regular, so the schematic is written by this script
rather than drawn. Run it after any change here: python3 cells/vref_core_gen.py
"""

from pathlib import Path

from schematic import Sheet, nmos, pmos, resistor

HERE = Path(__file__).resolve().parent

PORTS = ["VDD", "VSS", "PG", "NG", "A", "TAP", "E", "F", "VREF", "NBIAS",
         "SLOPE0", "SLOPE1", "SLOPE2", "SLOPE3", "MAG0", "MAG1", "MAG2", "MAG3", "MAG4", "VTRIM"]

# rppd 0.5 um wide: a tap unit 3.6 um long (1.97 kOhm at tt), a strip five units long
# (9.28 kOhm), a slope step 8.4 um long (4.41 kOhm) and a magnitude step 9.6 um long (5.02 kOhm)
WIDTH = "0.5e-6"
LENGTH = {"unit": "3.6e-6", "strip": "18e-6", "step": "8.4e-6", "mag": "9.6e-6"}

# resistor kind of one slope step on R2 and of one magnitude step on R3
TAP_KIND = {"slope": "step", "mag": "mag"}

# string makeup as (strips, units)
R1 = (36, 1)
R2_BELOW_TAP0 = (46, 3)
R3_BELOW_TAP0 = (41, 0)

# device sizes as (w, l), shared with the layout script
SIZES = {
    "mirror": ("8u", "8u"),
    "bias_leg": ("4u", "8u"),
    "cascode": ("4u", "1u"),
    "cascode_bias": ("1u", "11u"),
    "bias_sink": ("1u", "4u"),
    "diode": ("2u", "11u"),
    "inverter_n": ("0.3u", "0.13u"),
    "inverter_p": ("0.3u", "0.13u"),
    "slope_switch": ("0.5u", "0.13u"),
    "slope_switch_p": ("0.3u", "0.13u"),
    "force_n": ("0.3u", "0.13u"),
    "force_p": ("8u", "0.13u"),
    "sense_n": ("2u", "0.13u"),
    "sense_p": ("2u", "0.13u"),
    "rail_source": ("1u", "8u"),
    "rail_follower": ("1u", "4u"),
}
DIODES = 8

OUTPUTS = ("VREF", "A", "TAP", "E", "F", "NBIAS")
KINDS = [(port, "opin" if port in OUTPUTS else "iopin" if port in ("VDD", "VSS", "VTRIM") else "ipin") for port in PORTS]


def unit(sheet, name, top, bottom, note=None, kind="unit"):
    resistor(sheet, name, top, bottom, WIDTH, LENGTH[kind], note)


def string(sheet, prefix, top, bottom, makeup, note=None):
    """strips then units in series from top to bottom; inner nets are prefix_1, prefix_2 .."""
    kinds = ["strip"] * makeup[0] + ["unit"] * makeup[1]
    nets = [top] + [f"{prefix}_{index}" for index in range(1, len(kinds))] + [bottom]
    for index, kind in enumerate(kinds):
        unit(sheet, f"R{prefix}_{index}", nets[index], nets[index + 1], note if index == 0 else None, kind)


def transmission_gate(sheet, name, a, b, on_high, on_low, n_size, p_size, note=None, well="VDD"):
    nmos(sheet, f"{name}n", a, on_high, b, *n_size, note)
    pmos(sheet, f"{name}p", a, on_low, b, *p_size, bulk=well)


def tree(sheet, prefix, leaves, root, bits, switch):
    """binary tree, one level a bit, LSB at the leaves; switch(name, child, parent, bit, value)"""
    level = leaves
    for depth, bit in enumerate(bits):
        parents = [root] if len(level) == 2 else [f"{prefix}{depth}_{index}" for index in range(len(level) // 2)]
        for index, parent in enumerate(parents):
            for value in (0, 1):
                switch(f"{prefix}{depth}_{2 * index + value}", level[2 * index + value], parent, bit, value)
        level = parents


def build():
    sheet = Sheet(KINDS, "cells/vref_core_gen.py", column=400, height=2400)

    # mirror
    pmos(sheet, "MP1", "F", "PG", "VDD", *SIZES["mirror"], "mirror, w/l 1 keeps it saturated at 1.0 V")
    pmos(sheet, "MP2", "F2", "PG", "VDD", *SIZES["mirror"])
    pmos(sheet, "MP3", "E", "PG", "VDD", *SIZES["mirror"])
    pmos(sheet, "MP4", "NBIAS", "PG", "VDD", *SIZES["bias_leg"], "half-width leg, 0.5 uA amplifier bias")

    # cascodes
    pmos(sheet, "MPC1", "A", "vcp", "F", *SIZES["cascode"], "wide cascode, weak inversion keeps VSG low")
    pmos(sheet, "MPC2", "B", "vcp", "F2", *SIZES["cascode"])
    pmos(sheet, "MPC3", "X", "NG", "E", *SIZES["cascode"], "regulated cascode, gate from ota_n")

    # cascode and amplifier bias
    pmos(sheet, "MPB", "vcp", "vcp", "VDD", *SIZES["cascode_bias"], "long narrow diode, so the mirror keeps more VDS over vdsat at ss_cold, 1.0 V, where its gds "
         "mismatch sets the rejection on mismatch samples; longer crushes loop 2 at SLOPE 15, MAG 31, 85 C, 1.0 V")
    nmos(sheet, "MNB2", "vcp", "NBIAS", "VSS", *SIZES["bias_sink"], "0.5 uA sink, copy of NBIAS")
    nmos(sheet, "MNB1", "NBIAS", "NBIAS", "VSS", *SIZES["bias_sink"], "bias diode, the amplifiers mirror it")

    # diodes
    sheet.next_column()
    nmos(sheet, "M1", "A", "A", "VSS", *SIZES["diode"], "22 um2 unit, dense enough that M2 keeps 100 mV of VGS at ff, 85 C")
    for index in range(DIODES):
        nmos(sheet, f"M2_{index}", "d2", "d2", "VSS", *SIZES["diode"], "eight units of M1, repeated for mismatch" if index == 0 else None)

    # r1a and r1b
    sheet.next_column()
    string(sheet, "r1a", "A", "VSS", R1, "R1a, 0.72 R2 at code 8, from the core temperature sweep at tt")
    sheet.next_column()
    string(sheet, "r1b", "B", "VSS", R1, "R1b, equal to R1a")

    # r2 string, tap 15 at B
    sheet.next_column()
    slope_taps = [f"ts{index}" for index in range(16)]
    slope_taps[15] = "B"
    for index in range(15, 0, -1):
        unit(sheet, f"Rtap{index}", slope_taps[index], slope_taps[index - 1], "one step a slope code, 0.95% of R2" if index == 15 else None, TAP_KIND["slope"])
    string(sheet, "r2", slope_taps[0], "d2", R2_BELOW_TAP0, "R2 below tap 0, so that a typical part trims near code 8")

    # r3 string
    sheet.next_column()
    mag_taps = [f"tm{index}" for index in range(32)]
    for index in range(31, 0, -1):
        unit(sheet, f"Rstep{index}", mag_taps[index], mag_taps[index - 1],
             "one step, 1.13% of R3 at code 13" if index == 31 else None, TAP_KIND["mag"])
    string(sheet, "r3", mag_taps[0], "VSS", R3_BELOW_TAP0, "0.85 of R3 at code 13, so codes 0 and 31 give -14.6% and +20.3%, which the crossings need")

    # trim gate rail
    sheet.next_column()
    pmos(sheet, "MPT", "VTRIM", "PG", "VDD", *SIZES["rail_source"],
         "an eighth of the mirror, about 0.12 uA into the follower")
    pmos(sheet, "MPF", "VSS", "X", "VTRIM", *SIZES["rail_follower"],
         "VTRIM one VSG over X, so that the switch gates and their tunnelling current do not follow VDD; "
         "long, so that VTRIM clips near VDD at ss_cold, 1.0 V; own well on VTRIM against body effect", bulk="VTRIM")

    # bit drivers on the rail, pin, then _b, then _t
    for bit in [f"SLOPE{index}" for index in range(4)] + [f"MAG{index}" for index in range(5)]:
        inverse, true = bit.lower() + "_b", bit.lower() + "_t"
        note = "minimum inverters, static pins draw no current; the pin reaches only the first gate" if bit == "SLOPE0" else None
        pmos(sheet, f"MI{bit}p", inverse, bit, "VTRIM", *SIZES["inverter_p"], note, bulk="VTRIM")
        nmos(sheet, f"MI{bit}n", inverse, bit, "VSS", *SIZES["inverter_n"])
        pmos(sheet, f"MT{bit}p", true, inverse, "VTRIM", *SIZES["inverter_p"], bulk="VTRIM")
        nmos(sheet, f"MT{bit}n", true, inverse, "VSS", *SIZES["inverter_n"])

    # slope sense tree, tap index is the inverse of the code
    sheet.next_column()

    def slope_switch(name, child, parent, bit, value):
        high, low = (f"slope{bit}_b", f"slope{bit}_t") if value else (f"slope{bit}_t", f"slope{bit}_b")
        transmission_gate(sheet, f"MS{name}", parent, child, high, low, SIZES["slope_switch"], SIZES["slope_switch_p"],
                          "nmos carries at the operating point, where the taps sit below 0.35 V; the pmos passes "
                          "taps above VTRIM - VTH, where an nmos-only tree clipped TAP below node A at high "
                          "current and held the core there; wells on VTRIM" if name.endswith("0_0") else None, well="VTRIM")

    tree(sheet, "s", slope_taps, "TAP", range(4), slope_switch)

    # magnitude force tree
    sheet.next_column()

    def force_switch(name, child, parent, bit, value):
        high, low = (f"mag{bit}_t", f"mag{bit}_b") if value else (f"mag{bit}_b", f"mag{bit}_t")
        transmission_gate(sheet, f"MF{name}", parent, child, high, low, SIZES["force_n"], SIZES["force_p"],
                          "pmos carries at ss_cold, nmos kept narrow since its gate leakage reaches R3 and follows VDD; "
                          "pmos wells on X, the top of both trees, so that the pmos keeps little body effect at ss_cold"
                          if name.endswith("0_0") else None, well="X")

    tree(sheet, "f", mag_taps, "X", range(5), force_switch)

    # magnitude sense tree
    sheet.next_column()

    def sense_switch(name, child, parent, bit, value):
        high, low = (f"mag{bit}_t", f"mag{bit}_b") if value else (f"mag{bit}_b", f"mag{bit}_t")
        transmission_gate(sheet, f"MK{name}", parent, child, high, low, SIZES["sense_n"], SIZES["sense_p"],
                          "no dc current; below threshold at ss_cold, -40 C, 1.0 V, sized with the 15 pF filter for start-up "
                          "there, where VTRIM clips about 10 mV under VDD; pmos wells on X" if name.endswith("0_0") else None, well="X")

    tree(sheet, "k", mag_taps, "VREF", range(5), sense_switch)

    return sheet.text()


if __name__ == "__main__":
    (HERE / "vref_core.sch").write_text(build())
