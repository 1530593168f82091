import ctypes
import ctypes.util
import math
import os
import re
import shutil
import sysconfig
import tempfile
import time
from pathlib import Path

from vreftrim import measure
from vreftrim.design import DESIGN

LIBRARY_VARIABLE = "NGSPICE_LIBRARY"
LIBRARY_FOLDERS = ("/usr/local/lib", "/usr/local/lib64", "/usr/lib", "/usr/lib64")

# ngspice reports trouble only as text, so every command's output is scanned for these
TROUBLE = re.compile(r"error|abort|fail|singular|too small|no convergence|not converge|unknown|cannot|can't|could not", re.IGNORECASE)
HARMLESS = re.compile(r"transient op finished successfully|gmin stepping completed|source stepping completed", re.IGNORECASE)
# a homotopy that fails is no trouble when a later one completes, which stepped checks
STEPPING = re.compile(HARMLESS.pattern + r"|gmin stepping failed|source stepping failed|singular matrix|pivot for step", re.IGNORECASE)
HALTED = re.compile(r"condition met", re.IGNORECASE)

# the trim pins and the core's copies of them, by the last part of their names
TRIM_NODE = re.compile(r"(slope|mag)\d")

# the end time given to every transient, far beyond any run, whose windows are ended by stop conditions
RUN_LIMIT_S = 1.0


class SimulationError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_folders():
    """Where a libngspice is looked for: the loader's path, the lib folder beside the ngspice program, the usual folders."""
    folders = [folder for folder in os.environ.get("LD_LIBRARY_PATH", "").split(os.pathsep) if folder]
    program = shutil.which("ngspice")
    if program:
        folders.append(str(Path(program).resolve().parent.parent / "lib"))
    folders += LIBRARY_FOLDERS
    multiarch = sysconfig.get_config_var("MULTIARCH")
    if multiarch:
        folders += [f"/usr/local/lib/{multiarch}", f"/usr/lib/{multiarch}"]
    return list(dict.fromkeys(folders))


def find_library():
    """The path of libngspice, from NGSPICE_LIBRARY if set.

    The path is needed and not only the name that the loader takes, because further simulators load
    private copies of the file.
    """
    named = os.environ.get(LIBRARY_VARIABLE)
    if named:
        if not Path(named).is_file():
            raise SimulationError(f"{LIBRARY_VARIABLE} is {named}, which is not a file")
        return named
    names = ["libngspice.so"]
    found = ctypes.util.find_library("ngspice")
    if found:
        if Path(found).is_absolute() and Path(found).is_file():
            return found
        names.insert(0, found)
    folders = library_folders()
    for folder in folders:
        for name in names:
            path = Path(folder) / name
            if path.is_file():
                return str(path)
    raise SimulationError(f"libngspice cannot be found (looked for {' and '.join(names)} in {', '.join(folders)}); "
                          f"set {LIBRARY_VARIABLE} to its path")


def osdi_files(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"{spiceinit} is missing")
    files = []
    for line in spiceinit.read_text().splitlines():
        match = re.match(r"\s*osdi\s+'?([^']+?)'?\s*$", line)
        if match:
            path = match.group(1).replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
            if not Path(path).is_file():
                raise SimulationError(f"OSDI file {path} is missing")
            files.append(path)
    if not files:
        raise SimulationError(f"{spiceinit} lists no OSDI file")
    return files


def init_lines():
    # the shared library reads no .spiceinit, so the one that signoff writes for its runs is replayed here
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder:
        spiceinit = Path(folder) / ".spiceinit"
        if not spiceinit.is_file():
            raise SimulationError(f"SPICE_USERINIT_DIR is set but {spiceinit} is missing")
        lines = [line.strip() for line in spiceinit.read_text().splitlines()]
        return [line for line in lines if line and not line.startswith("*")]
    return ["set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi_files()]


class Ngspice:
    """libngspice in this process. The library holds global state, so one instance serves one library file."""

    _instances = {}

    def __new__(cls, library=None):
        library = library or find_library()
        if library not in cls._instances:
            instance = super().__new__(cls)
            instance._start(library)
            cls._instances[library] = instance
        return cls._instances[library]

    @classmethod
    def another(cls, index):
        """A further simulator with circuits of its own, from a private copy of the library.

        A run in one circuit drops the halted transient of every other circuit of the same library,
        so each transient that must be resumed later needs its own copy.
        """
        key = f"copy {index}"
        if key not in cls._instances:
            folder = Path(tempfile.mkdtemp(prefix="ngspice_"))
            try:
                copy = folder / f"libngspice_{index}.so"
                shutil.copyfile(find_library(), copy)
                instance = super().__new__(cls)
                instance._start(str(copy))
            finally:
                # the loaded copy stays mapped once its file is gone
                shutil.rmtree(folder, ignore_errors=True)
            cls._instances[key] = instance
        return cls._instances[key]

    def _start(self, library):
        self.lib = ctypes.CDLL(library)
        self.lines = []
        self.exited = None
        self.loaded = False
        self.sweeps = 0
        self.sweep_points = 0
        self.transient_ops = 0
        self.windows = 0
        self.seconds = {"loads": 0.0, "windows": 0.0, "readings": 0.0, "sweeps": 0.0}
        self.readings = 0

        def send_char(text, ident, user):
            self.lines.append(text.decode(errors="replace"))
            return 0

        def send_stat(text, ident, user):
            return 0

        def controlled_exit(status, unload, quit_request, ident, user):
            self.exited = status
            return 0

        def background(running, ident, user):
            return 0

        # keep the callbacks referenced, ngspice calls them until the process ends
        self.callbacks = (SEND_CHAR(send_char), SEND_STAT(send_stat), CONTROLLED_EXIT(controlled_exit), BACKGROUND(background))
        self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p, ctypes.c_void_p, BACKGROUND, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_Init(*self.callbacks[:3], None, None, self.callbacks[3], None)

        self.command("set num_threads=1")
        for line in init_lines():
            self.command(line)

    def command(self, text, allow=HARMLESS):
        self.lines.clear()
        status = self.lib.ngSpice_Command(text.encode())
        output = list(self.lines)
        trouble = [line for line in output if TROUBLE.search(line) and not allow.search(line)]
        if status != 0 or trouble or self.exited is not None:
            detail = "; ".join(line.strip() for line in trouble[:5]) or f"status {status}, exit {self.exited}"
            raise SimulationError(f"ngspice '{text}': {detail}")
        return output

    def plot(self):
        return self.lib.ngSpice_CurPlot().decode()

    def load(self, deck):
        deck = Path(deck)
        if not deck.is_file():
            raise SimulationError(f"deck {deck} is missing")
        start = time.monotonic()
        if self.loaded:
            self.command("remcirc")
        self.command("destroy all")
        self.command(f"source {deck}")
        self.loaded = True
        self.seconds["loads"] += time.monotonic() - start

    def stepped(self, command, output):
        """Check the homotopies that an operating point went through and count transient operating points."""
        steps = [line.strip() for line in output if STEPPING.search(line)]
        if steps and not HARMLESS.search(steps[-1]):
            raise SimulationError(f"ngspice '{command}': {steps[-1]}")
        self.transient_ops += sum("transient op finished" in line.lower() for line in steps)

    def analysis(self, command, kind, plots):
        """Run an analysis whose time counts as kind and return the new plot, whose name starts with one of plots."""
        before = self.plot()
        start = time.monotonic()
        try:
            output = self.command(command, allow=STEPPING)
        finally:
            self.seconds[kind] += time.monotonic() - start
        self.stepped(command, output)
        after = self.plot()
        if after == before or not after.startswith(plots):
            raise SimulationError(f"ngspice '{command}' produced no result")
        return after

    def sweep(self, command, nodes, count):
        """Run a dc sweep and return each node's values, which must number count."""
        after = self.analysis(command, "sweeps", "dc")
        self.sweeps += 1
        self.sweep_points += count
        values = {node: self.vectors(node, count) for node in nodes}
        self.command(f"destroy {after}")
        return values

    def final(self, command, scale=None):
        """Every node voltage at the last point of an operating point or a dc sweep, and the sweep's last value."""
        after = self.analysis(command, "readings", ("op", "dc"))
        names = self.names()
        state = {name: self.tail(name, 0)[-1] for name in names if "#" not in name and not name.endswith("-sweep")}
        last = self.tail(scale, 0)[-1] if scale else None
        self.command(f"destroy {after}")
        if not state:
            raise SimulationError(f"ngspice '{command}' left no node voltages")
        self.readings += 1
        return state, last

    def run_until(self, command, stop_s):
        """Start or resume a transient and halt it at the first time point past stop_s."""
        self.command("delete all")
        self.command(f"stop when time > {stop_s:.12g}")
        start = time.monotonic()
        try:
            output = self.command(command, allow=STEPPING)
        finally:
            self.seconds["windows"] += time.monotonic() - start
        self.stepped(command, output)
        if not any(HALTED.search(line) for line in output):
            raise SimulationError(f"ngspice '{command}' did not halt at {stop_s:g} s")
        self.windows += 1

    def names(self):
        """The vectors of the current plot."""
        array = self.lib.ngSpice_AllVecs(self.plot().encode())
        names = []
        while array and array[len(names)]:
            names.append(array[len(names)].decode())
        return names

    def vectors(self, name, count):
        values = self.tail(name, 0)
        if len(values) != count:
            raise SimulationError(f"{name} has {len(values)} sweep points, not {count}")
        return values

    def tail(self, name, start):
        """The values of a vector of the current plot from index start on, which must be finite."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise SimulationError(f"no values for {name}")
        length = info.contents.length
        if length <= start:
            raise SimulationError(f"{name} has {length} values, none from index {start} on")
        values = [info.contents.real[index] for index in range(start, length)]
        for value in values:
            if not math.isfinite(value):
                raise SimulationError(f"{name} is {value}")
        return values


def window_mean(times, values):
    """Time average of a waveform, linear between its points, over the span of its points."""
    try:
        times = measure.series(times, "times")
        values = measure.series(values, "values")
    except ValueError as error:
        raise SimulationError(str(error)) from None
    if len(times) != len(values):
        raise SimulationError(f"{len(times)} times but {len(values)} values")
    if len(times) < 2:
        raise SimulationError(f"a window needs at least 2 points, got {len(times)}")
    area = 0.0
    for (before, after), (low, high) in zip(zip(times, times[1:]), zip(values, values[1:])):
        if after <= before:
            raise SimulationError(f"time does not increase ({before:g} s then {after:g} s)")
        area += (after - before) * (low + high) / 2
    return area / (times[-1] - times[0])


def settle(windows, tolerance, count, previous=None):
    """The first window mean that agrees with the one before it within tolerance.

    windows yields one mean a window and is asked for at most count of them. previous is the mean of the
    window before the first, if that window belongs to the same settled state.
    """
    latest = None
    for index, latest in zip(range(count), windows):
        try:
            latest = measure.number(latest, f"window {index + 1}")
        except ValueError as error:
            raise SimulationError(str(error)) from None
        if previous is not None and abs(latest - previous) <= tolerance:
            return latest
        previous = latest
    raise SimulationError(f"no two windows in a row agree within {tolerance:g} in {count} windows, the last at {latest}")


def code_gains(design, slope, mag):
    """The gain, 0 or 1, of each trim pin source for a code pair."""
    gains = {}
    for name, code, low, high, sources in (("SLOPE", slope, design.slope_min, design.slope_max, design.slope_sources),
                                            ("MAG", mag, design.mag_min, design.mag_max, design.mag_sources)):
        if isinstance(code, bool) or not isinstance(code, int) or not low <= code <= high:
            raise SimulationError(f"{name} code {code!r} is outside {low} to {high}")
        for bit, source in enumerate(sources):
            gains[source] = (code >> bit) & 1
    return gains


class Circuit:
    """One loaded copy of the deck and the temperature, supply and codes it is set to."""

    def __init__(self, spice, deck, design):
        self.spice = spice
        self.design = design
        spice.load(deck)
        self.gains = {}
        self.codes = None
        self.temp_c = None
        self.vdd = None

    def set_temperature(self, temp_c):
        if temp_c != self.temp_c:
            self.spice.command(f"option temp={temp_c:.6g}")
            self.temp_c = temp_c

    def set_supply(self, vdd):
        if vdd == self.vdd:
            return False
        self.spice.command(f"alter {self.design.supply_source} dc={vdd:.6g}")
        self.vdd = vdd
        return True

    def set_codes(self, slope, mag):
        changed = False
        for source, gain in code_gains(self.design, slope, mag).items():
            if self.gains.get(source) != gain:
                self.spice.command(f"alter {source} gain={gain}")
                self.gains[source] = gain
                changed = True
        self.codes = (slope, mag)
        return changed


# step of a transient started again after a stall, against the first one's
RETRY_STEP_SCALE = 0.5


class Transient(Circuit):
    """The part in a transient at one temperature, halted between windows of simulated time.

    The part powers up from zero through its start-up cell. A new code pair or supply then settles in
    simulated time from the state at the last one, where an operating point from scratch needs source
    stepping or the transient operating point.
    """

    def __init__(self, spice, deck, design, temp_c, vdd, slope, mag, step_scale=1.0):
        super().__init__(spice, deck, design)
        self.set_temperature(temp_c)
        self.set_supply(vdd)
        self.set_codes(slope, mag)
        self.index = 0
        self.time_s = 0.0
        # The trtol of the configuration holds unless the design loosens it. With trtol=7 the steps crossed the
        # edge of a trim bit's inverter in 0.15 us, after a code step or in the power-up, and the next step
        # ended in NaN.
        if design.transient_trtol is not None:
            self.spice.command(f"option trtol={design.transient_trtol:g}")
        step = design.window_s / design.window_points * step_scale
        self.window_mv = self.advance(f"tran {step:.6g} {RUN_LIMIT_S:g} 0 {step:.6g} uic")

    def set_temperature(self, temp_c):
        if self.temp_c is not None and temp_c != self.temp_c:
            raise SimulationError(f"the transient at {self.temp_c:g} C cannot move to {temp_c:g} C")
        super().set_temperature(temp_c)

    def set_supply(self, vdd):
        changed = super().set_supply(vdd)
        if changed:
            self.window_mv = None
        return changed

    def set_codes(self, slope, mag):
        changed = super().set_codes(slope, mag)
        if changed:
            self.window_mv = None
        return changed

    def advance(self, command="resume"):
        """Run one more window and return its mean VREF in mV."""
        stop_s = self.time_s + self.design.window_s
        self.spice.run_until(command, stop_s)
        # the last point of a window is the first of the next
        times = self.spice.tail("time", self.index)
        if times[-1] <= stop_s:
            raise SimulationError(f"the transient halted at {times[-1]:g} s, before {stop_s:g} s")
        mean_mv = window_mean(times, self.spice.tail(self.design.output_node, self.index)) * 1e3
        self.index += len(times) - 1
        self.time_s = times[-1]
        return mean_mv

    def settle(self):
        """The mean VREF in mV of the next window that agrees with the one before it."""
        design = self.design
        windows = (self.advance() for _ in range(design.settle_windows))
        try:
            self.window_mv = settle(windows, design.settle_tolerance_mv, design.settle_windows, self.window_mv)
        except SimulationError as error:
            raise SimulationError(f"VREF at {self.temp_c:g} C, {self.vdd:g} V, SLOPE {self.codes[0]}, MAG {self.codes[1]} "
                                  f"has not settled: {error}") from None
        return self.window_mv

    def state(self, names=None):
        """The node voltages at the end of the last window, of every node unless names are given."""
        if names is None:
            names = self.node_names()
        return {name: self.spice.tail(name, self.index)[-1] for name in names}

    def node_names(self):
        return [name for name in self.spice.names() if name != "time" and "#" not in name]


class SpiceTester:
    """A part on the production tester, simulated: one sample, read at any condition and code.

    Each temperature has a transient of its own in its own simulator, which carries the part from one
    reading to the next. A reading is the mean VREF over a window, once it agrees with the window before.
    The dc sweeps after the trim run in a further copy of the deck whose nodesets are the settled transient
    state at their first point, so that Newton converges there directly.

    Only the first reading is settled in the transient. Every later one is the operating point of the dc
    copy of the deck at the new codes and supply, by Newton from nodesets at a settled state, and a dc sweep
    of temp carries it to another temperature. That is the value the windows settle to, without simulating
    the settling: the trim bench's transients spent about 80 s a part on it at ss_cold, most of it in the
    first window after each code step, where the power-up itself took 15 to 24 s. The settling after a
    code step is the steps bench's. A reading that Newton cannot reach, or that the check refuses, is
    settled in the transient instead and listed in fallbacks.
    """

    def __init__(self, deck, design=DESIGN, spice=None):
        self.design = design
        self.deck = Path(deck)
        if not self.deck.is_file():
            raise SimulationError(f"deck {self.deck} is missing")
        self.simulators = [spice or Ngspice()]
        self.transients = {}
        self.dc = None
        self.dc_seed = None
        self.retries = []
        self.fallbacks = []
        self.last_solved = None

    def simulator(self):
        index = len(self.transients) + (self.dc is not None)
        while len(self.simulators) <= index:
            self.simulators.append(Ngspice.another(len(self.simulators)))
        return self.simulators[index]

    def seeded_deck(self, label, state):
        """A copy of the deck with a nodeset on every node but the trim pins and the core's copies of them.

        Those follow the codes. With a nodeset there, Newton held the switches at the seed's codes and failed
        at every other code pair, and each reading then took a transient operating point of 40 to 55 s.
        The copy solves with KLU: at ss_cold an iteration of its operating points loaded in 21 ms against
        85 ms with the default solver, to the same VREF within 1 nV. The transients keep the default solver,
        since with KLU the psrr bench's power-up took three times the iterations.
        """
        lines = self.deck.read_text().rstrip().splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            raise SimulationError(f"{self.deck} does not end with .end")
        nodesets = [f".nodeset v({node})={volts:.9g}" for node, volts in sorted(state.items())
                    if not TRIM_NODE.match(node.rsplit(".", 1)[-1])]
        deck = self.deck.with_name(f"{self.deck.stem}_{label}{self.deck.suffix}")
        deck.write_text("\n".join(lines[:-1] + nodesets + [".option klu", ".end"]) + "\n")
        return deck

    def transient(self, temp_c, vdd, slope, mag):
        if temp_c not in self.transients:
            self.transients[temp_c] = self.start(self.simulator(), temp_c, vdd, slope, mag)
        return self.transients[temp_c]

    def start(self, spice, temp_c, vdd, slope, mag, step_scale=1.0):
        """A transient at temp_c that powers up at the supply and codes given.

        No transient starts from nodesets. ngspice loads the nodesets again at every resume as the first
        Newton guess of the OSDI models (every MOS and rppd device), so a transient seeded from a state at
        another temperature began each window from that state, and on ss_cold samples the step after a
        resume ended in NaN.
        """
        return Transient(spice, self.deck, self.design, temp_c, vdd, slope, mag, step_scale=step_scale)

    def settle_at(self, temp_c, vdd, slope, mag, where):
        """The transient at temp_c settled at the supply and codes given, checked, and its mean VREF in mV."""
        try:
            circuit = self.transient(temp_c, vdd, slope, mag)
            circuit.set_supply(vdd)
            circuit.set_codes(slope, mag)
            value_mv = circuit.settle()
        except SimulationError as first:
            # A step that stops at timestep too small is run once more in a new transient, which powers up at
            # the new codes with a shorter step so that its time points move. A restart at the old codes
            # stopped again at the same step.
            spice = self.transients[temp_c].spice if temp_c in self.transients else self.simulator()
            try:
                circuit = self.start(spice, temp_c, vdd, slope, mag, step_scale=RETRY_STEP_SCALE)
                self.transients[temp_c] = circuit
                value_mv = circuit.settle()
            except SimulationError as second:
                raise SimulationError(f"no settled value for {where} in two attempts: {second}") from first
            # the first error is left out, since any ngspice error text in the output voids the run
            self.retries.append(where)
        self.check(circuit.state(self.nodes()), where)
        return circuit, value_mv

    def nodes(self):
        nets = {self.design.output_node}
        for probe in self.design.core_probes:
            nets.update(net for net in (probe.high, probe.low) if net != "0")
        for pair in self.design.loop_nets:
            nets.update(pair)
        return sorted(nets)

    def core_current(self, values):
        total = 0.0
        for probe in self.design.core_probes:
            low = 0.0 if probe.low == "0" else values[probe.low]
            total += (values[probe.high] - low) / probe.ohms
        return total

    def check(self, values, point):
        current = self.core_current(values)
        if current < self.design.core_current_minimum:
            raise SimulationError(f"core branch current {current * 1e6:.3f} uA at {point} "
                                  f"is below {self.design.core_current_minimum * 1e6:g} uA, the core has not started")
        for held, reference in self.design.loop_nets:
            error_mv = (values[held] - values[reference]) * 1e3
            if abs(error_mv) > self.design.loop_error_limit_mv:
                raise SimulationError(f"{held} is {error_mv:+.1f} mV from {reference} at {point}, "
                                      f"more than {self.design.loop_error_limit_mv:g} mV, the loop is out of regulation")

    def read(self, temp_c, vdd, slope, mag):
        """VREF in mV at a temperature, supply and code pair."""
        where = f"the reading at {temp_c:g} C, {vdd:g} V, SLOPE {slope}, MAG {mag}"
        if self.dc is None:
            # the first reading powers the part up and settles, and its state seeds the dc copy
            circuit, value_mv = self.settle_at(temp_c, vdd, slope, mag, where)
            self.seed_from(circuit.state(), temp_c, slope, mag)
            return value_mv
        return self.solve(temp_c, vdd, slope, mag, where)[self.design.output_node] * 1e3

    def solve(self, temp_c, vdd, slope, mag, where):
        """The checked node voltages at a point, from the dc copy, or settled in the transient where that fails.

        The procedure reads every point twice in a row. An operating point solved again from the same
        nodesets is the same, so the second reading takes the first one's solution.
        """
        point = (temp_c, vdd, slope, mag)
        if self.last_solved is not None and self.last_solved[0] == point:
            return dict(self.last_solved[1])
        self.last_solved = None
        try:
            state = self.operating_point(temp_c, vdd, slope, mag)
            self.check(state, where)
            self.last_solved = (point, dict(state))
            return state
        except SimulationError as error:
            circuit, _ = self.settle_at(temp_c, vdd, slope, mag, where)
            self.fallbacks.append(f"{where}: {error}")
            return circuit.state()

    def operating_point(self, temp_c, vdd, slope, mag):
        """Every node voltage of the dc copy at a point, by Newton from its nodesets at the seed temperature,
        and by a dc sweep of temp from there to any other temperature."""
        design = self.design
        circuit = self.dc
        seed_c = self.dc_seed[0]
        circuit.set_supply(vdd)
        circuit.set_codes(slope, mag)
        if temp_c == seed_c:
            circuit.set_temperature(temp_c)
            return circuit.spice.final("op")[0]
        largest = abs((design.hot_sweep if temp_c > seed_c else design.cold_sweep)[2])
        steps = max(1, math.ceil(abs(temp_c - seed_c) / largest - 1e-9))
        command = f"dc temp {seed_c:.6g} {temp_c:.6g} {(temp_c - seed_c) / steps:.9g}"
        try:
            state, reached = circuit.spice.final(command, "temp-sweep")
        finally:
            # a sweep leaves its swept setting to ngspice
            circuit.temp_c = None
        if abs(reached - temp_c) > 1e-6 * max(1.0, abs(temp_c)):
            raise SimulationError(f"'{command}' ended at {reached:g} C, not {temp_c:g} C")
        return state

    def seed_from(self, state, temp_c, slope, mag):
        """Load the dc copy of the deck with nodesets from a settled state at temp_c, the trim supply and the codes."""
        deck = self.seeded_deck("dc", state)
        self.dc = Circuit(self.dc.spice if self.dc else self.simulator(), deck, self.design)
        self.dc_seed = (temp_c, slope, mag)
        self.last_solved = None

    def seed_dc(self, temp_c, slope, mag):
        """Load the deck for dc sweeps, with nodesets from the part settled at temp_c, the trim supply and the codes.

        The seed stays at the trim supply, where the procedure left the part, and Newton converges from it at
        the first point of a sweep of the supply as well. Once the dc copy exists, the seed is its own
        operating point at the codes; before that, the transient settles there.
        """
        if self.dc is not None and self.dc_seed == (temp_c, slope, mag):
            return
        vdd = self.design.trim_vdd
        where = f"the seed of the dc sweeps at {temp_c:g} C, {vdd:g} V, SLOPE {slope}, MAG {mag}"
        if self.dc is None:
            state = self.settle_at(temp_c, vdd, slope, mag, where)[0].state()
        else:
            state = self.solve(temp_c, vdd, slope, mag, where)
        self.seed_from(state, temp_c, slope, mag)

    def sweep(self, inner, outer, slope, mag, temp_c=None, vdd=None):
        """Solve every point of a nested dc sweep, inner fastest, and return (inner, outer, node values) for each.

        inner and outer are (source, start, stop, step), and source is temp or the supply. temp_c and vdd
        hold whichever of the two is not swept.
        """
        design = self.design
        first = {inner[0]: inner[1], outer[0]: outer[1]}
        temp_c = first.get("temp", temp_c)
        vdd = first.get(design.supply_source, vdd)
        if temp_c is None or vdd is None:
            raise SimulationError(f"a sweep of {inner[0]} and {outer[0]} needs a temperature and a supply to start from")
        self.seed_dc(temp_c, slope, mag)
        circuit = self.dc
        circuit.set_temperature(temp_c)
        circuit.set_supply(vdd)
        circuit.set_codes(slope, mag)

        inner_values = measure.sweep_values(*inner[1:])
        outer_values = measure.sweep_values(*outer[1:])
        count = len(inner_values) * len(outer_values)
        scale = "temp-sweep" if inner[0] == "temp" else "v-sweep"
        command = "dc " + " ".join(f"{source} {start:.6g} {stop:.6g} {step:.6g}" for source, start, stop, step in (inner, outer))
        held = [f"{value:g} {unit}" for value, unit, source in ((temp_c, "C", "temp"), (vdd, "V", design.supply_source))
                if source not in (inner[0], outer[0])]
        where = ", ".join([f"'{command}'"] + held + [f"SLOPE {slope}", f"MAG {mag}"])
        nodes = self.nodes() + [scale]
        try:
            values = circuit.spice.sweep(command, nodes, count)
        except SimulationError as first_error:
            # source stepping fails now and then from one starting state and converges from the next,
            # so a sweep is run once more before the part is given up
            try:
                values = circuit.spice.sweep(command, nodes, count)
            except SimulationError as second:
                raise SimulationError(f"no solution for {where} in two attempts: {second}") from first_error
            self.retries.append(where)
        finally:
            # a sweep leaves its swept settings to ngspice
            if "temp" in (inner[0], outer[0]):
                circuit.temp_c = None
            if design.supply_source in (inner[0], outer[0]):
                circuit.vdd = None

        points = []
        for index in range(count):
            inner_value = inner_values[index % len(inner_values)]
            outer_value = outer_values[index // len(inner_values)]
            if abs(values[scale][index] - inner_value) > 1e-6 * max(1.0, abs(inner_value)):
                raise SimulationError(f"{where}: point {index} is at {values[scale][index]:g}, not {inner_value:g}")
            point = {node: values[node][index] for node in self.nodes()}
            self.check(point, f"{inner[0]} {inner_value:g}, {outer[0]} {outer_value:g} of {where}")
            points.append((inner_value, outer_value, point))
        return points

    def summary(self):
        simulators = self.simulators
        return (f"{len(self.transients)} transients, {sum(spice.windows for spice in simulators)} windows, "
                f"{sum(spice.readings for spice in simulators)} readings by Newton, {len(self.fallbacks)} settled in a transient instead, "
                f"{sum(spice.sweeps for spice in simulators)} dc sweeps of {sum(spice.sweep_points for spice in simulators)} points, "
                f"{sum(spice.transient_ops for spice in simulators)} transient operating points, "
                + ", ".join(f"{sum(spice.seconds[kind] for spice in simulators):.1f} s in {kind}" for kind in ("loads", "windows", "readings", "sweeps")))
