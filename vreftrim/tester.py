import ctypes
import math
import os
import re
from collections import defaultdict, deque
from pathlib import Path

from . import measure
from .design import DESIGN

LIBRARY = "/usr/local/lib/libngspice.so"

# ngspice reports trouble only as text, so every command's output is scanned for these
TROUBLE = re.compile(r"error|abort|fail|singular|too small|no convergence|not converge|unknown|cannot|can't|could not", re.IGNORECASE)
HARMLESS = re.compile(r"transient op finished successfully|gmin stepping completed|source stepping completed", re.IGNORECASE)
# a homotopy that fails is no trouble when a later one completes, which operating_point checks
STEPPING = re.compile(HARMLESS.pattern + r"|gmin stepping failed|source stepping failed|singular matrix|pivot for step", re.IGNORECASE)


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
    """libngspice in this process. The library holds global state, so one instance serves a process."""

    _instance = None

    def __new__(cls, library=LIBRARY):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._start(library)
        return cls._instance

    def _start(self, library):
        self.lib = ctypes.CDLL(library)
        self.lines = []
        self.exited = None
        self.loaded = False
        self.sweeps = 0
        self.sweep_points = 0
        self.transient_ops = 0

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
        if self.loaded:
            self.command("remcirc")
        self.command("destroy all")
        self.command(f"source {deck}")
        self.loaded = True

    def sweep(self, command, nodes, count):
        """Run a dc sweep and return each node's values, which must number count."""
        before = self.plot()
        output = self.command(command, allow=STEPPING)
        steps = [line.strip() for line in output if STEPPING.search(line)]
        if steps and not HARMLESS.search(steps[-1]):
            raise SimulationError(f"ngspice '{command}': {steps[-1]}")
        after = self.plot()
        if after == before or not after.startswith("dc"):
            raise SimulationError(f"ngspice '{command}' produced no result")
        self.sweeps += 1
        self.sweep_points += count
        self.transient_ops += sum("transient op finished" in line.lower() for line in steps)
        values = {node: self.vectors(node, count) for node in nodes}
        self.command(f"destroy {after}")
        return values

    def vectors(self, name, count):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise SimulationError(f"no sweep values for {name}")
        if info.contents.length != count:
            raise SimulationError(f"{name} has {info.contents.length} sweep points, not {count}")
        values = [info.contents.real[index] for index in range(count)]
        for value in values:
            if not math.isfinite(value):
                raise SimulationError(f"{name} is {value}")
        return values


class SpiceTester:
    """A part on the production tester, simulated: one loaded sample, read at any condition and code.

    Readings come from dc sweeps, which step from one solution to the next. A reading sweeps from the room
    temperature to the hot one (or to its own) twice, the second pass starting where the first ended, and
    the other values are kept for the readings that follow.
    """

    def __init__(self, deck, design=DESIGN, spice=None):
        self.design = design
        self.spice = spice or Ngspice()
        self.deck = Path(deck)
        self.spice.load(self.deck)
        self.gains = {}
        self.retries = []
        self.temp_c = None
        self.vdd = None
        self.waiting = defaultdict(deque)

    def set_temperature(self, temp_c):
        if temp_c != self.temp_c:
            self.spice.command(f"option temp={temp_c:.6g}")
            self.temp_c = temp_c

    def set_supply(self, vdd):
        if vdd != self.vdd:
            self.spice.command(f"alter {self.design.supply_source} dc={vdd:.6g}")
            self.vdd = vdd

    def set_codes(self, slope, mag):
        design = self.design
        for name, code, low, high, sources in (("SLOPE", slope, design.slope_min, design.slope_max, design.slope_sources),
                                                ("MAG", mag, design.mag_min, design.mag_max, design.mag_sources)):
            if isinstance(code, bool) or not isinstance(code, int) or not low <= code <= high:
                raise SimulationError(f"{name} code {code!r} is outside {low} to {high}")
            for bit, source in enumerate(sources):
                gain = (code >> bit) & 1
                if self.gains.get(source) != gain:
                    self.spice.command(f"alter {source} gain={gain}")
                    self.gains[source] = gain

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

    def sweep(self, inner, outer, slope, mag, temp_c=None, vdd=None):
        """Solve every point of a nested dc sweep, inner fastest, and return (inner, outer, node values) for each.

        inner and outer are (source, start, stop, step), and source is temp, the supply or the second pass.
        """
        design = self.design
        if temp_c is not None:
            self.set_temperature(temp_c)
        if vdd is not None:
            self.set_supply(vdd)
        self.set_codes(slope, mag)
        inner_values = measure.sweep_values(*inner[1:])
        outer_values = measure.sweep_values(*outer[1:])
        count = len(inner_values) * len(outer_values)
        scale = "temp-sweep" if inner[0] == "temp" else "v-sweep"
        command = "dc " + " ".join(f"{source} {start:.6g} {stop:.6g} {step:.6g}" for source, start, stop, step in (inner, outer))
        held = [f"{value:g} {unit}" for value, unit in ((self.temp_c, "C"), (self.vdd, "V")) if value is not None]
        where = ", ".join([f"'{command}'"] + held + [f"SLOPE {slope}", f"MAG {mag}"])
        nodes = self.nodes() + [scale]
        try:
            values = self.spice.sweep(command, nodes, count)
        except SimulationError as first:
            # source stepping fails now and then from one starting state and converges from the next,
            # so a sweep is run once more before the part is given up
            try:
                values = self.spice.sweep(command, nodes, count)
            except SimulationError as second:
                raise SimulationError(f"no solution for {where} in two attempts: {second}") from first
            self.retries.append(where)
        finally:
            # a temperature sweep leaves the circuit temperature to ngspice
            if "temp" in (inner[0], outer[0]):
                self.temp_c = None
            if design.supply_source in (inner[0], outer[0]):
                self.vdd = None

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

    def read(self, temp_c, vdd, slope, mag):
        design = self.design
        key = (temp_c, vdd, slope, mag)
        if not self.waiting[key]:
            far = design.hot_c if temp_c == design.room_c else temp_c
            inner = ("temp", design.room_c, far, far - design.room_c)
            for point_temp, _, values in self.sweep(inner, (design.pass_source, 0, 1, 1), slope, mag, vdd=vdd):
                self.waiting[(point_temp, vdd, slope, mag)].append(values[design.output_node] * 1e3)
        return self.waiting[key].popleft()
