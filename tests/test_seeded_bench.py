import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import seeded_bench

PSRR = seeded_bench.ROOT / "tb/psrr.spice"

# an ascii operating point as ngspice writes it, cut to a few vectors
SEED = """Title: seed
Date: Sat Dec 26 05:05:40  2026
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
	0	v(supply_dc)	voltage
	1	i(bcore_ua)	current
	2	v(mag4)	voltage
	3	v(xdut.xcore.mag4_b)	voltage
	4	v(xdut.pg)	voltage
	5	v(n.xdut.xstart.xmin.nsg13_lv_nmos#gp)	voltage
Values:
 0	1.000000000000000e+00
	-1.083236605968536e-11
	7.637706467301553e-09
	9.939714577444425e-01
	5.113912256899432e-01
	9.587479684329812e-03

"""


@pytest.fixture
def seed(tmp_path):
    path = tmp_path / "seed.raw"
    path.write_text(SEED)
    return path


# the deck and its runs

def test_deck_splits_at_its_control_block():
    title, circuit, control = seeded_bench.split(PSRR.read_text())
    assert title.startswith("supply rejection")
    assert any(line.startswith("xdut ") for line in circuit)
    assert control.startswith(".control") and control.endswith(".endc")
    assert ".end" not in [line.strip() for line in circuit]


def test_deck_without_control_is_refused():
    with pytest.raises(seeded_bench.BenchError):
        seeded_bench.split("title\nr1 a 0 1k\n.end\n")


def test_includes_are_taken_from_the_root():
    assert seeded_bench.rooted(".include tb/fixture.spice") == f".include {seeded_bench.ROOT / 'tb/fixture.spice'}"
    assert seeded_bench.rooted(".include /opt/models.lib") == ".include /opt/models.lib"
    assert seeded_bench.rooted("xdut a b vref_top") == "xdut a b vref_top"


# the operating point of the first run

def test_raw_voltages_are_read_in_full(seed):
    voltages = seeded_bench.operating_point(seed)
    assert voltages["xdut.pg"] == 5.113912256899432e-01
    assert "bcore_ua" not in voltages and len(voltages) == 5


def test_short_raw_is_refused(tmp_path):
    raw = tmp_path / "short.raw"
    raw.write_text(SEED.rsplit("\t", 1)[0] + "\n")
    with pytest.raises(seeded_bench.BenchError):
        seeded_bench.operating_point(raw)


def test_nodesets_leave_out_trim_nodes_and_device_nodes(seed):
    held = seeded_bench.nodesets(seeded_bench.operating_point(seed))
    assert held == [".nodeset v(supply_dc)=1", ".nodeset v(xdut.pg)=0.511391225689943"]


# the power-up transient of the first run

def test_first_run_ramps_the_supply():
    _, circuit, _ = seeded_bench.split(PSRR.read_text())
    lines = seeded_bench.ramped(circuit)
    assert ".param ramp_on = 1" in lines and len(lines) == len(circuit)
    assert not any(line.replace(" ", "") == ".paramramp_on=0" for line in lines)


def test_deck_without_a_ramp_is_refused():
    with pytest.raises(seeded_bench.BenchError):
        seeded_bench.ramped(["xdut a b vref_top"])


def test_last_point_of_a_transient_is_read(tmp_path):
    raw = tmp_path / "tran.raw"
    raw.write_text("Title: seed\nPlotname: Transient Analysis\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                   "\t0\ttime\ttime\n\t1\tv(vref)\tvoltage\nValues:\n"
                   " 0\t9.7e-05\n\t4.8e-01\n\n 1\t1.0e-04\n\t4.9e-01\n\n")
    assert seeded_bench.operating_point(raw) == {"vref": 0.49}


def test_raw_with_a_point_missing_is_refused(tmp_path):
    raw = tmp_path / "tran.raw"
    raw.write_text("Title: seed\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                   "\t0\ttime\ttime\n\t1\tv(vref)\tvoltage\nValues:\n 0\t9.7e-05\n\t4.8e-01\n\n")
    with pytest.raises(seeded_bench.BenchError):
        seeded_bench.operating_point(raw)
