import importlib.util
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
