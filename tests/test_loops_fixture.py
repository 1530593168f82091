import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loops_fixture", ROOT / "tb" / "loops_fixture.py")
loops_fixture = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loops_fixture)

TOP = (ROOT / "cells" / "vref_top.spice").read_text()


def test_committed_copy_is_fresh():
    assert (ROOT / "tb" / "loops_fixture.spice").read_text() == loops_fixture.generate(TOP)


def test_probes_sit_at_the_amplifier_outputs():
    lines = loops_fixture.generate(TOP).splitlines()
    assert "xotap VDD VSS tap a core_amp_out nbias vref_ota_p" in lines
    assert "vprobe_core core_amp_out pg dc 0 ac 0" in lines
    assert "xotan VDD VSS f e cascode_amp_out nbias vref_ota_n" in lines
    assert "vprobe_cascode cascode_amp_out ng dc 0 ac 0" in lines
    assert "iprobe_core 0 core_amp_out dc 0 ac 0 pulse(0 {step_core} {step_core_at} 100n 100n 1 2)" in lines
    assert not any(line.startswith(".subckt vref_top ") for line in lines)


def test_missing_amplifier_fails():
    text = "\n".join(line for line in TOP.splitlines() if not line.startswith("xotan"))
    with pytest.raises(ValueError, match="vref_ota_n"):
        loops_fixture.generate(text)


def test_repeated_amplifier_fails():
    extra = "xotap2 VDD VSS tap a pg nbias vref_ota_p"
    text = TOP.replace(".ends", extra + "\n.ends")
    with pytest.raises(ValueError, match="vref_ota_p"):
        loops_fixture.generate(text)


def test_wrong_port_count_fails():
    text = TOP.replace("xotap VDD VSS tap a pg nbias vref_ota_p", "xotap VDD VSS tap a pg vref_ota_p")
    with pytest.raises(ValueError, match="ports"):
        loops_fixture.generate(text)


def test_ports_sit_at_the_breaks():
    lines = loops_fixture.generate(TOP).splitlines()
    assert ".subckt vref_top_ports VDD VSS VREF SLOPE0 SLOPE1 SLOPE2 SLOPE3 MAG0 MAG1 MAG2 MAG3 MAG4" in lines
    assert "vprobe_core core_amp_out pg dc 0 portnum 1 z0 {probe_z0}" in lines
    assert "vdrive_core core_amp_out 0 dc 0 portnum 2 z0 {drive_z0}" in lines
    assert "vprobe_cascode cascode_amp_out ng dc 0 portnum 3 z0 {probe_z0}" in lines
    assert "vdrive_cascode cascode_amp_out 0 dc 0 portnum 4 z0 {drive_z0}" in lines
    assert lines.count("xotap VDD VSS tap a core_amp_out nbias vref_ota_p") == 3


def test_open_copy_holds_pg_from_a_port():
    text = loops_fixture.generate(TOP)
    copy = text[text.index(".subckt vref_top_open"):]
    copy = copy[:copy.index(".ends")]
    lines = copy.splitlines()
    assert lines[0] == ".subckt vref_top_open VDD VSS VREF SLOPE0 SLOPE1 SLOPE2 SLOPE3 MAG0 MAG1 MAG2 MAG3 MAG4 pg"
    assert "xotap VDD VSS tap a core_amp_out nbias vref_ota_p" in lines
    assert "vprobe_cascode cascode_amp_out ng dc 0" in lines
    assert not any("core_amp_out pg" in line or line.startswith("iprobe") for line in lines)


# two linear loops that also close through a pin on 500 ohm
NETWORK = """
.subckt pair pin
gamp_core core_amp_out 0 pg 0 1e-4
rout_core core_amp_out 0 1meg
cout_core core_amp_out 0 3p
gpin_core core_amp_out 0 pin 0 2e-6
cgate_core pg 0 10p
rgate_core pg 0 1g
gmirror pg 0 pin 0 1e-7
gstage pin 0 core_amp_out 0 1e-5
gamp_cascode cascode_amp_out 0 ng 0 3e-5
rout_cascode cascode_amp_out 0 10meg
cout_cascode cascode_amp_out 0 1p
cgate_cascode ng 0 2p
gcross ng 0 pg 0 2e-6
gback pg 0 ng 0 -3e-7
{breaks}
.ends
xdut pin pair
.option rshunt=1e11
"""

PORTS = """
vprobe_core core_amp_out pg dc 0 portnum 1 z0 10k
vdrive_core core_amp_out 0 dc 0 portnum 2 z0 10G
vprobe_cascode cascode_amp_out ng dc 0 portnum 3 z0 10k
vdrive_cascode cascode_amp_out 0 dc 0 portnum 4 z0 10G
"""

PROBES = """
vprobe_core core_amp_out pg dc 0 ac 0
iprobe_core 0 core_amp_out dc 0 ac 0
vprobe_cascode cascode_amp_out ng dc 0 ac 0
iprobe_cascode 0 cascode_amp_out dc 0 ac 0
"""

# the same runs with the pin held by an ideal source
INJECTIONS = """
foreach loop core cascode
  alter v.xdut.vprobe_{$loop} acmag = 1
  ac dec 2 1 100meg
  alter v.xdut.vprobe_{$loop} acmag = 0
  set voltage_plot = $curplot
  alter i.xdut.iprobe_{$loop} acmag = 1
  ac dec 2 1 100meg
  alter i.xdut.iprobe_{$loop} acmag = 0
  let v1 = {$voltage_plot}.v(xdut.{$loop}_amp_out)
  let i1 = {$voltage_plot}.v.xdut.vprobe_{$loop}#branch
  let v2 = v(xdut.{$loop}_amp_out)
  let i2 = v.xdut.vprobe_{$loop}#branch
  let loop_gain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
"""


def port_arithmetic():
    # the deck's lines from the port current correction to the phase of the return ratio
    lines = (ROOT / "tb" / "loops.spice").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.strip() == "let node_shunt = 0")
    last = next(index for index, line in enumerate(lines) if line.strip().startswith("let phase_deg ="))
    return "\n".join(lines[first:last + 1])


def return_ratios(folder, name, body, control):
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join([name, body, ".control", "set num_threads=1", "set wr_singlescale", control,
                               f"  wrdata {name}_$loop gain_db phase_deg", "end", "quit 0", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    ratios = {}
    for loop in ("core", "cascode"):
        rows = [list(map(float, line.split())) for line in (folder / f"{name}_{loop}").read_text().splitlines()
                if line.strip() and not line.split()[0].isalpha()]
        ratios[loop] = [(row[1], row[2]) for row in rows]
    return ratios


def test_port_arithmetic_matches_tian_injections(tmp_path):
    held = NETWORK.format(breaks=PROBES) + "vpin pin 0 dc 1\n"
    ports = NETWORK.format(breaks=PORTS) + "vsupply supply 0 dc 1\nrrectifier supply pin 500\ncpin pin 0 1n\n"
    ports += "vport_pin pin 0 dc 1 portnum 5 z0 1meg\n"
    control = "let series_core = 1\nlet series_cascode = 3\nsp dec 2 1 100meg\n" + port_arithmetic()
    expected = return_ratios(tmp_path, "held", held, INJECTIONS)
    measured = return_ratios(tmp_path, "ports", ports, control)
    for loop in ("core", "cascode"):
        assert len(measured[loop]) == len(expected[loop]) == 17
        for (gain, phase), (gain_held, phase_held) in zip(measured[loop], expected[loop]):
            assert gain == pytest.approx(gain_held, abs=0.01)
            assert phase == pytest.approx(phase_held, abs=0.01)
