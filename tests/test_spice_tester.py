import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import spice_tester as tester
from vreftrim.design import DESIGN

from casefiles import columns


def window_means(name, width_s):
    """The mean in mV of each window of a waveform, the last point of one window being the first of the next."""
    times, volts = (list(map(float, column)) for column in columns(name))
    means = []
    first = 0
    for index, time in enumerate(times):
        if time >= times[first] + width_s - 1e-12:
            means.append(tester.window_mean(times[first:index + 1], volts[first:index + 1]) * 1e3)
            first = index
    return means


# the shared library

@pytest.fixture
def no_library(tmp_path, monkeypatch):
    monkeypatch.delenv(tester.LIBRARY_VARIABLE, raising=False)
    monkeypatch.delenv("LD_LIBRARY_PATH", raising=False)
    monkeypatch.setattr(tester.ctypes.util, "find_library", lambda name: None)
    monkeypatch.setattr(tester.shutil, "which", lambda name: None)
    monkeypatch.setattr(tester, "LIBRARY_FOLDERS", (str(tmp_path / "lib"),))
    monkeypatch.setattr(tester.sysconfig, "get_config_var", lambda name: None)
    (tmp_path / "lib").mkdir()
    return tmp_path


def test_the_library_variable_wins(no_library, monkeypatch):
    library = no_library / "custom" / "libngspice.so"
    library.parent.mkdir()
    library.write_bytes(b"")
    (no_library / "lib" / "libngspice.so").write_bytes(b"")
    monkeypatch.setenv(tester.LIBRARY_VARIABLE, str(library))
    assert tester.find_library() == str(library)


def test_a_library_variable_naming_no_file_fails(no_library, monkeypatch):
    monkeypatch.setenv(tester.LIBRARY_VARIABLE, str(no_library / "absent.so"))
    with pytest.raises(tester.SimulationError, match="NGSPICE_LIBRARY .* not a file"):
        tester.find_library()


def test_the_loader_name_is_looked_for_in_the_folders(no_library, monkeypatch):
    monkeypatch.setattr(tester.ctypes.util, "find_library", lambda name: "libngspice.so.0")
    (no_library / "lib" / "libngspice.so.0").write_bytes(b"")
    assert tester.find_library() == str(no_library / "lib" / "libngspice.so.0")


def test_the_library_beside_the_program_is_found(no_library, monkeypatch):
    program = no_library / "opt" / "bin" / "ngspice"
    program.parent.mkdir(parents=True)
    program.write_bytes(b"")
    (no_library / "opt" / "lib").mkdir()
    (no_library / "opt" / "lib" / "libngspice.so").write_bytes(b"")
    monkeypatch.setattr(tester.shutil, "which", lambda name: str(program))
    assert tester.find_library() == str(no_library / "opt" / "lib" / "libngspice.so")


def test_a_missing_library_fails_and_says_so(no_library):
    with pytest.raises(tester.SimulationError, match="libngspice cannot be found .* set NGSPICE_LIBRARY"):
        tester.find_library()


def test_the_library_of_this_machine_is_found(monkeypatch):
    monkeypatch.delenv(tester.LIBRARY_VARIABLE, raising=False)
    assert Path(tester.find_library()).is_file()


# spiceinit

def test_replays_the_spiceinit_of_the_run(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("* written for the run\nset num_threads=1\n\noptran 1 0 1 1u 300u 0\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert tester.init_lines() == ["set num_threads=1", "optran 1 0 1 1u 300u 0"]


def test_a_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(tester.SimulationError, match="missing"):
        tester.init_lines()


# window mean

def test_window_mean_of_a_known_signal():
    # 1 us ramp from 450 to 460 mV, then 2 us flat
    assert tester.window_mean([0, 1e-6, 3e-6], [0.450, 0.460, 0.460]) == pytest.approx(0.4583333333, rel=1e-9)


def test_window_mean_of_an_exponential():
    times, volts = columns("window_settling.csv")
    # 450 mV plus 20 mV decaying with 5 us, over 100 us
    expected = 0.450 + 0.020 * 5e-6 / 100e-6 * (1 - math.exp(-20))
    assert tester.window_mean(times, volts) == pytest.approx(expected, abs=2e-6)


def test_window_mean_refuses_a_missing_value():
    times, volts = columns("window_garbled.csv")
    with pytest.raises(tester.SimulationError, match="not a number"):
        tester.window_mean(times, volts)


def test_window_mean_refuses_nan_and_short_or_unordered_windows():
    with pytest.raises(tester.SimulationError, match="NaN"):
        tester.window_mean([0, 1e-6], [0.45, float("nan")])
    with pytest.raises(tester.SimulationError, match="at least 2"):
        tester.window_mean([0], [0.45])
    with pytest.raises(tester.SimulationError, match="does not increase"):
        tester.window_mean([0, 2e-6, 1e-6], [0.45, 0.45, 0.45])


# settling

def test_settles_on_the_first_window_that_agrees_with_the_one_before():
    means = window_means("window_settling.csv", 10e-6)
    asked = []

    def windows():
        for mean in means:
            asked.append(mean)
            yield mean

    value = tester.settle(windows(), DESIGN.settle_tolerance_mv, DESIGN.settle_windows)
    # windows 4 and 5 differ by 0.019 mV, windows 5 and 6 by 0.003 mV
    assert len(asked) == 6
    assert value == pytest.approx(450.0, abs=1e-3)


def test_a_repeat_reading_takes_one_window():
    means = window_means("window_settling.csv", 10e-6)
    settled = tester.settle(iter(means), DESIGN.settle_tolerance_mv, DESIGN.settle_windows)
    later = iter(means[6:])
    assert tester.settle(later, DESIGN.settle_tolerance_mv, DESIGN.settle_windows, previous=settled) == pytest.approx(settled, abs=1e-3)
    assert next(later) == means[7]


def test_a_drifting_output_never_settles():
    means = window_means("window_drift.csv", 10e-6)
    # 0.5 mV a window
    assert means[1] - means[0] == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(tester.SimulationError, match="agree"):
        tester.settle(iter(means), DESIGN.settle_tolerance_mv, DESIGN.settle_windows)


def test_settling_stops_at_the_window_count():
    endless = (450.0 + 0.1 * (index % 2) for index in range(1000))
    with pytest.raises(tester.SimulationError, match="in 5 windows"):
        tester.settle(endless, 0.01, 5)


def test_a_garbled_window_fails():
    with pytest.raises(tester.SimulationError, match="missing"):
        tester.settle(iter([450.0, None, 450.0]), 0.01, 5)


# trim pins

def test_code_gains():
    gains = tester.code_gains(DESIGN, 9, 6)
    assert [gains[source] for source in DESIGN.slope_sources] == [1, 0, 0, 1]
    assert [gains[source] for source in DESIGN.mag_sources] == [0, 1, 1, 0, 0]
    for slope, mag in ((16, 13), (8, 32), (-1, 13), (8, True), (8.0, 13)):
        with pytest.raises(tester.SimulationError, match="outside"):
            tester.code_gains(DESIGN, slope, mag)


# seeded decks

def test_a_seeded_deck_holds_a_nodeset_on_each_node_but_the_trim_nodes(tmp_path):
    deck = tmp_path / "trim.spice"
    deck.write_text("trim deck\n.include fixture.spice\n.end\n")
    part = tester.SpiceTester(deck, spice=object())
    seeded = part.seeded_deck("dc", {"vref": 0.45, "xvref.a": 0.2512345678, "mag3": 1.2, "xvref.xcore.slope0_b": 0.0,
                                     "xvref.xcore.tm3": 0.3})
    assert seeded == tmp_path / "trim_dc.spice"
    assert seeded.read_text().splitlines() == ["trim deck", ".include fixture.spice", ".nodeset v(vref)=0.45",
                                               ".nodeset v(xvref.a)=0.251234568", ".nodeset v(xvref.xcore.tm3)=0.3",
                                               ".option klu", ".end"]


def test_a_deck_without_end_cannot_be_seeded(tmp_path):
    deck = tmp_path / "trim.spice"
    deck.write_text("trim deck\n.include fixture.spice\n")
    with pytest.raises(tester.SimulationError, match=".end"):
        tester.SpiceTester(deck, spice=object()).seeded_deck("dc", {"vref": 0.45})


# restarts and seeds

GOOD_NODES = {"vref": 0.45, "xvref.a": 0.3, "xvref.xcore.d2": 0.0, "xvref.tap": 0.3, "xvref.e": 0.9, "xvref.f": 0.9}


class FakeTransient:
    """Stands in for a transient, recording how it was started."""

    made = []

    def __init__(self, spice, deck, design, temp_c, vdd, slope, mag, step_scale=1.0, outcomes=(450.0,)):
        self.spice, self.deck, self.temp_c = spice, deck, temp_c
        self.step_scale = step_scale
        self.vdd, self.codes = vdd, (slope, mag)
        self.started_at = (vdd, (slope, mag))
        self.outcomes = list(outcomes)
        FakeTransient.made.append(self)

    def set_supply(self, vdd):
        self.vdd = vdd

    def set_codes(self, slope, mag):
        self.codes = (slope, mag)

    def settle(self):
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    def state(self, names=None):
        return dict(GOOD_NODES) if names is None else {name: GOOD_NODES[name] for name in names}


@pytest.fixture
def part(tmp_path, monkeypatch):
    deck = tmp_path / "trim.spice"
    deck.write_text("trim deck\n.end\n")
    FakeTransient.made = []
    monkeypatch.setattr(tester, "Transient", FakeTransient)
    return tester.SpiceTester(deck, spice=object())


def test_the_first_transient_powers_up(part):
    room = part.start("spice", 27.0, 1.2, 4, 13)
    assert room.deck == part.deck and room.started_at == (1.2, (4, 13))


def test_a_new_temperature_powers_up_at_its_own_codes(part, monkeypatch):
    monkeypatch.setattr(part, "simulator", lambda: "spice")
    room = FakeTransient("spice", part.deck, DESIGN, 27.0, 1.2, 12, 13)
    room.settle()
    part.transients[27.0] = room
    hot = part.transient(85.0, 1.2, 4, 13)
    assert hot is not room and hot.temp_c == 85.0
    assert hot.deck == part.deck and hot.started_at == (1.2, (4, 13))
    assert not list(part.deck.parent.glob("*_85c*"))


def test_a_stalled_step_is_retried_once(part):
    stall = tester.SimulationError("timestep too small")
    room = FakeTransient("spice", part.deck, DESIGN, 27.0, 1.2, 12, 13, outcomes=[stall])
    part.transients[27.0] = room
    assert part.read(27.0, 1.2, 8, 13) == 450.0
    again = part.transients[27.0]
    assert again is FakeTransient.made[-1] is not room
    assert again.spice == "spice" and again.deck == part.deck and again.started_at == (1.2, (8, 13))
    assert part.retries == ["the reading at 27 C, 1.2 V, SLOPE 8, MAG 13"]


def test_a_step_that_stalls_twice_fails(part, monkeypatch):
    stall = tester.SimulationError("timestep too small")
    room = FakeTransient("spice", part.deck, DESIGN, 27.0, 1.2, 12, 13, outcomes=[stall])
    part.transients[27.0] = room

    def stalled_start(spice, temp_c, vdd, slope, mag, step_scale=1.0):
        return FakeTransient(spice, part.deck, DESIGN, temp_c, vdd, slope, mag, outcomes=[stall])

    monkeypatch.setattr(part, "start", stalled_start)
    with pytest.raises(tester.SimulationError, match="two attempts"):
        part.read(27.0, 1.2, 8, 13)
    assert part.retries == []


def test_a_dead_core_after_a_retry_still_fails(part, monkeypatch):
    room = FakeTransient("spice", part.deck, DESIGN, 27.0, 1.2, 12, 13)
    part.transients[27.0] = room
    monkeypatch.setattr(room, "state", lambda names=None: {name: 0.0 for name in names})
    with pytest.raises(tester.SimulationError, match="has not started"):
        part.read(27.0, 1.2, 12, 13)


def test_the_dc_seed_is_taken_at_the_trim_supply(part, monkeypatch):
    loaded = []
    monkeypatch.setattr(tester, "Circuit", lambda spice, deck, design: loaded.append(deck) or "dc")
    monkeypatch.setattr(part, "simulator", lambda: "spice")
    room = FakeTransient("spice", part.deck, DESIGN, 27.0, 1.2, 9, 4)
    part.transients[27.0] = room
    part.seed_dc(27.0, 9, 4)
    assert room.vdd == DESIGN.trim_vdd and room.codes == (9, 4)
    assert part.dc == "dc" and loaded == [part.deck.with_name("trim_dc.spice")]
    part.seed_dc(27.0, 9, 4)
    assert len(loaded) == 1


def test_a_stalled_power_up_is_retried_with_a_shorter_step(part, monkeypatch):
    stall = tester.SimulationError("timestep too small")
    starts = []

    def start(spice, temp_c, vdd, slope, mag, step_scale=1.0):
        starts.append(step_scale)
        if len(starts) == 1:
            raise stall
        return FakeTransient(spice, part.deck, DESIGN, temp_c, vdd, slope, mag, step_scale=step_scale)

    monkeypatch.setattr(part, "start", start)
    assert part.read(27.0, 1.2, 8, 13) == 450.0
    assert starts == [1.0, tester.RETRY_STEP_SCALE] and tester.RETRY_STEP_SCALE < 1.0
    assert part.retries == ["the reading at 27 C, 1.2 V, SLOPE 8, MAG 13"]


def test_a_power_up_that_stalls_twice_fails(part, monkeypatch):
    def start(spice, temp_c, vdd, slope, mag, step_scale=1.0):
        raise tester.SimulationError("timestep too small")

    monkeypatch.setattr(part, "start", start)
    with pytest.raises(tester.SimulationError, match="two attempts"):
        part.read(27.0, 1.2, 8, 13)


# readings after the first, from the dc copy of the deck

class FakeSpice:
    """Stands in for the simulator of the dc copy, recording its commands and answering each solve in turn."""

    def __init__(self, outcomes=()):
        self.commands, self.solved, self.outcomes = [], [], list(outcomes)

    def load(self, deck):
        self.deck = deck

    def command(self, text, allow=None):
        self.commands.append(text)
        return []

    def final(self, command, scale=None):
        self.solved.append(command)
        outcome = self.outcomes.pop(0) if self.outcomes else 0.46
        if isinstance(outcome, Exception):
            raise outcome
        state = dict(GOOD_NODES, vref=outcome)
        last = float(command.split()[3]) if scale else None
        return state, last


@pytest.fixture
def seeded(part, monkeypatch):
    """A part whose first reading has been made at 27 C, SLOPE 4, MAG 13."""
    spice = FakeSpice()
    monkeypatch.setattr(part, "simulator", lambda: spice)
    assert part.read(27.0, 1.2, 4, 13) == 450.0
    assert part.dc.spice is spice and part.dc_seed == (27.0, 4, 13)
    return part, spice


def test_later_readings_are_operating_points_of_the_dc_copy(seeded):
    part, spice = seeded
    assert part.read(27.0, 1.2, 12, 13) == pytest.approx(460.0)
    assert spice.solved == ["op"]
    assert len(FakeTransient.made) == 1 and part.fallbacks == []


def test_another_temperature_is_reached_by_a_sweep_of_temp(seeded):
    part, spice = seeded
    part.read(85.0, 1.2, 4, 13)
    part.read(-40.0, 1.2, 4, 13)
    # 27 to 85 C in steps of the hot sweep, 27 to -40 C in steps of the cold sweep
    assert spice.solved == ["dc temp 27 85 11.6", "dc temp 27 -40 -13.4"]


def test_a_reading_that_newton_cannot_reach_is_settled_in_the_transient(seeded):
    part, spice = seeded
    spice.outcomes = [tester.SimulationError("no convergence")]
    FakeTransient.made[0].outcomes = [449.0]
    assert part.read(27.0, 1.2, 12, 13) == pytest.approx(450.0)
    assert FakeTransient.made[0].codes == (12, 13)
    assert len(part.fallbacks) == 1 and "no convergence" in part.fallbacks[0]


def test_a_reading_in_a_false_state_is_settled_in_the_transient(seeded, monkeypatch):
    part, spice = seeded
    monkeypatch.setattr(spice, "final", lambda command, scale=None: ({node: 0.0 for node in GOOD_NODES}, None))
    FakeTransient.made[0].outcomes = [449.0]
    assert part.read(27.0, 1.2, 12, 13) == pytest.approx(450.0)
    assert len(part.fallbacks) == 1 and "has not started" in part.fallbacks[0]


def test_the_dc_seed_is_the_dc_copy_own_point_once_it_exists(seeded):
    part, spice = seeded
    part.seed_dc(27.0, 10, 3)
    assert spice.solved == ["op"] and part.dc_seed == (27.0, 10, 3)
    assert len(FakeTransient.made) == 1


def test_a_repeated_reading_takes_the_solution_before_it(seeded):
    part, spice = seeded
    spice.outcomes = [0.46, 0.47]
    assert part.read(27.0, 1.2, 12, 13) == part.read(27.0, 1.2, 12, 13) == pytest.approx(460.0)
    assert part.read(27.0, 1.2, 8, 13) == pytest.approx(470.0)
    assert spice.solved == ["op", "op"]
