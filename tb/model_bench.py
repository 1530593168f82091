#!/usr/bin/env python3
import json
import math
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))

import vref_core_gen as core_cells
from spice_tester import STEPPING, Circuit, Ngspice, SimulationError, SpiceTester
from trim_bench import BenchError, environment
from vreftrim import measure
from vreftrim.design import DESIGN

SLOPE = 8
MAG = 16
ROOM_C = 27.0
TNOM_K = 300.15
KELVIN = 273.15
BOLTZMANN_EV = 8.617333262e-5

# the whole circuit and the model are compared at the temperatures of the trim bench's sweeps
COMPARE_SWEEPS = ((ROOM_C, -40.0, -13.4), (ROOM_C, 85.0, 11.6))
# the blocks are fitted at temperatures of their own, between those
BLOCK_SWEEPS = ((ROOM_C, -40.0, -16.75), (ROOM_C, 85.0, 14.5))
# a quadratic left 0.3 mV of residual in dVGS at ff_hot, where M2 nears weak inversion's end
FIT_ORDER = 3

# steps for the supply gains, the diode laws, the cascode and the output resistance
SUPPLY_STEP = 0.05
OFFSET_STEP = 0.0025
# loop-1 offsets of the diode laws
DIODE_OFFSETS = (0.005, 0.01, -0.005)
CASCODE_STEP = 0.01
TEST_CURRENT = 1e-9
# start cell sweep of node a, and the cap's test frequency
RELEASE_SWEEP = (0.0, 0.35, 0.005)
CAP_HZ = 1e3

# unit resistor test voltage
UNIT_VOLTS = 0.01

CORE_NODES = ("a", "tap", "pg", "ng", "e", "f", "nbias", "vref", "xcore.b", "xcore.d2")
LOOP_LIMIT_V = 1e-3
LOOP_GAIN = 1e4
LOOP_STEPS = 20

OSDI = ROOT / "build/osdi/vref_model.osdi"
BLOCK_LIBRARY = 9
MODEL_CELL = "vref_model"


def figure(name, value):
    value = measure.number(value, name)
    print(f"{name} = {value:.6g}", flush=True)


# fits

def dt_kelvin(temp_c):
    return temp_c + KELVIN - TNOM_K


def least_squares(columns, values):
    """Coefficients of the columns that fit values best."""
    matrix = numpy.column_stack(columns)
    coefficients, _, rank, _ = numpy.linalg.lstsq(matrix, numpy.asarray(values, dtype=float), rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("the fit is singular")
    return [float(value) for value in coefficients]


def polyfit(temps_c, values, order=FIT_ORDER):
    """Least-squares polynomial in dT = T - tnom in kelvin, lowest coefficient first."""
    temps = measure.series(temps_c, "temperatures")
    values = measure.series(values, "values")
    if len(temps) != len(values):
        raise ValueError(f"{len(temps)} temperatures but {len(values)} values")
    if len(set(temps)) != len(temps):
        raise ValueError("a temperature appears twice")
    if len(temps) <= order:
        raise ValueError(f"a fit of order {order} needs more than {order} points, got {len(temps)}")
    # in units of 100 K, which keeps the columns of like size
    xs = numpy.array([dt_kelvin(temp) / 100 for temp in temps])
    coefficients = least_squares([xs ** power for power in range(order + 1)], values)
    return [coefficient / 100 ** power for power, coefficient in enumerate(coefficients)]


def evaluate(coefficients, temp_c):
    dt = dt_kelvin(temp_c)
    return sum(coefficient * dt ** power for power, coefficient in enumerate(coefficients))


def largest_residual(coefficients, temps_c, values):
    return max(abs(evaluate(coefficients, temp) - value) for temp, value in zip(temps_c, values))


def resistor_fit(temps_c, ohms):
    """R0, tc1 and tc2 of R0 (1 + tc1 dT + tc2 dT^2)."""
    coefficients = polyfit(temps_c, ohms, 2)
    if coefficients[0] <= 0:
        raise ValueError(f"a resistance of {coefficients[0]:g} Ohm at tnom")
    return coefficients[0], coefficients[1] / coefficients[0], coefficients[2] / coefficients[0]


def crossing(xs, ys, level):
    """The first x where ys passes level, linear between points."""
    xs = measure.series(xs, "sweep")
    ys = measure.series(ys, "values")
    level = measure.number(level, "level")
    if len(xs) != len(ys):
        raise ValueError(f"{len(xs)} sweep points but {len(ys)} values")
    if len(xs) < 2:
        raise ValueError(f"a crossing needs at least 2 points, got {len(xs)}")
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if (y0 - level) * (y1 - level) <= 0 and y0 != y1:
            return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    raise ValueError(f"the values never pass {level:g}")


def worst_error(model, transistors):
    """The largest |model - transistors| over the temperatures, and its temperature; both map temperature to volts."""
    if not model or not transistors:
        raise ValueError("no points to compare")
    if set(model) != set(transistors):
        missing = sorted(set(model) ^ set(transistors))
        raise ValueError(f"the curves differ in their temperatures: {', '.join(f'{temp:g}' for temp in missing)} C")
    errors = {temp: abs(measure.number(model[temp], f"model at {temp:g} C")
                        - measure.number(transistors[temp], f"transistors at {temp:g} C")) for temp in model}
    temp = max(sorted(errors), key=lambda key: errors[key])
    return errors[temp], temp


# decks

def parts():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for part in (header, netlist):
        if not part.is_file():
            raise BenchError(f"{part} is missing")
    return header, netlist


def write_deck(folder, name, title, includes, lines=()):
    for part in includes:
        if not Path(part).is_file():
            raise BenchError(f"{part} is missing")
    deck = folder / f"{name}.spice"
    text = [title] + [f".include {part}" for part in includes] + list(lines) + [".end"]
    deck.write_text("\n".join(text) + "\n")
    return deck


def unit_lines():
    """One test source and one rppd unit of each kind that the strings are made of."""
    lines = ["* string units"]
    for kind, length in core_cells.LENGTH.items():
        lines.append(f"vunit_{kind} unit_{kind} 0 dc {UNIT_VOLTS:g}")
        lines.append(f"xunit_{kind} unit_{kind} 0 0 rppd w={core_cells.WIDTH} l={length} m=1 b=0")
    return lines


def core_seed(state):
    """Nodesets for the core block from the settled state of the whole circuit, used only as Newton's first guess."""
    names = {"vdd_pin": "supply", "vref": "vref"}
    for node in ("pg", "ng", "a", "tap", "e", "f", "nbias"):
        names[f"xvref.{node}"] = node
    lines = []
    for node, volts in sorted(state.items()):
        if node.startswith("xvref.xcore."):
            target = "xcore." + node[len("xvref.xcore."):]
        elif node in names:
            target = names[node]
        else:
            continue
        lines.append(f".nodeset v({target})={volts:.9g}")
    if not any("v(xcore." in line for line in lines):
        raise BenchError("the settled whole circuit holds no core nodes to seed the core block")
    return lines


# simulations

def operating_point(spice, nodes):
    before = spice.plot()
    output = spice.command("op", allow=STEPPING)
    spice.stepped("op", output)
    after = spice.plot()
    if after == before or not after.startswith("op"):
        raise SimulationError("op produced no result")
    values = {node: spice.vectors(node, 1)[0] for node in nodes}
    spice.command(f"destroy {after}")
    return values


def sweep_points(spice, source, sweep, nodes):
    values_at = measure.sweep_values(*sweep)
    command = f"dc {source} " + " ".join(f"{value:.6g}" for value in sweep)
    values = spice.sweep(command, list(nodes), len(values_at))
    return [(value, {node: values[node][index] for node in nodes}) for index, value in enumerate(values_at)]


def check_loops(point, where, offsets=None):
    """Each ideal loop holds its node at the reference plus the offset that its source adds."""
    offsets = offsets or {}
    for held, reference, source in (("tap", "a", "vcore_offset"), ("e", "f", "vcascode_offset")):
        error = point[held] - point[reference] - offsets.get(source, 0.0)
        if abs(error) > LOOP_LIMIT_V:
            raise SimulationError(f"{held} is {error * 1e3:+.3f} mV from {reference} at {where}, the ideal loop has let go")


def branch_currents(point, strings, temp_c):
    """The R1b branch current and the output current into R3 at MAG, from node voltages and string resistances."""
    r1 = strings["r1"](temp_c)
    r2_total = strings["r2_base"](temp_c) + 15 * strings["r2_step"](temp_c)
    r3_below = strings["r3_base"](temp_c) + MAG * strings["r3_step"](temp_c)
    b, d2 = point["xcore.b"], point["xcore.d2"]
    return b / r1 + (b - d2) / r2_total, point[f"xcore.tm{MAG}"] / r3_below


def measure_units(spice):
    """Each unit's resistance at each temperature."""
    nodes = [f"vunit_{kind}#branch" for kind in core_cells.LENGTH]
    ohms = {kind: {} for kind in core_cells.LENGTH}
    for sweep in BLOCK_SWEEPS:
        for temp, point in sweep_points(spice, "temp", sweep, nodes):
            for kind in core_cells.LENGTH:
                current = -point[f"vunit_{kind}#branch"]
                if current <= 0:
                    raise SimulationError(f"unit {kind} carries {current:g} A at {temp:g} C")
                ohms[kind][round(temp, 6)] = UNIT_VOLTS / current
    return ohms


def string_fits(unit_ohms):
    """R0, tc1, tc2 of each string part, from the makeups of the core generator."""
    def makeup(strips, units):
        return {temp: strips * unit_ohms["strip"][temp] + units * unit_ohms["unit"][temp] for temp in unit_ohms["strip"]}

    parts = {
        "r1": makeup(*core_cells.R1),
        "r2_base": makeup(*core_cells.R2_BELOW_TAP0),
        "r2_step": unit_ohms[core_cells.TAP_KIND["slope"]],
        "r3_base": makeup(*core_cells.R3_BELOW_TAP0),
        "r3_step": unit_ohms[core_cells.TAP_KIND["mag"]],
    }
    fits = {}
    for name, curve in parts.items():
        temps = sorted(curve)
        fits[name] = resistor_fit(temps, [curve[temp] for temp in temps])
    return fits


def string_function(fit):
    r0, tc1, tc2 = fit
    return lambda temp_c: r0 * (1 + tc1 * dt_kelvin(temp_c) + tc2 * dt_kelvin(temp_c) ** 2)


def main_flow(folder):
    header, netlist = parts()
    vdd = measure.number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    params = {}
    figures = {}
    # the blocks run in a library copy of their own, apart from the halted transients of the whole circuit
    spice = Ngspice.another(BLOCK_LIBRARY)

    # whole circuit, transistors
    whole_deck = write_deck(folder, "whole", "vref_top at mid codes, generated by tb/model_bench.py",
                            [header, netlist, ROOT / "cells/vref_top.spice", ROOT / "tb/trim_fixture.spice"])
    design = replace(DESIGN, trim_vdd=vdd)
    tester = SpiceTester(whole_deck, design=design)
    tester.read(ROOM_C, vdd, SLOPE, MAG)
    settled = tester.transient(ROOM_C, vdd, SLOPE, MAG).state()
    seed = core_seed(settled)
    transistors = {}
    for sweep in COMPARE_SWEEPS:
        for temp, _, values in tester.sweep(("temp", *sweep), (design.supply_source, vdd, vdd, 0.1), SLOPE, MAG):
            transistors[round(temp, 6)] = values[design.output_node]
    retries = list(tester.retries)
    summary = tester.summary()

    # string units
    blocks_deck = write_deck(folder, "blocks", "amplifiers, start-up, filter and string units, generated by tb/model_bench.py",
                             [header, netlist, ROOT / "tb/model_blocks.spice"], unit_lines())
    spice.load(blocks_deck)
    fits = string_fits(measure_units(spice))
    strings = {name: string_function(fit) for name, fit in fits.items()}
    for name, (r0, tc1, tc2) in fits.items():
        params.update({f"{name}_0": r0, f"{name}_tc1": tc1, f"{name}_tc2": tc2})

    # core with ideal loops, solved first with both loops open at the levels of the settled whole circuit,
    # then closed by a sweep of their gain, and loaded again with nodesets from its own closed solution
    rests = {}
    for source, node in (("vpg_rest", "xvref.pg"), ("vng_rest", "xvref.ng")):
        if node not in settled or "vdd_pin" not in settled:
            raise BenchError(f"the settled whole circuit has no {node} or vdd_pin")
        rests[source] = settled[node] - settled["vdd_pin"]
    # A mismatch sample's amplifiers hold the loops a few millivolts off balance, and a gain step of the sweep
    # then threw the ideal loops into a dead state. So the loops close at the whole circuit's own offsets, where
    # its settled state solves them at every gain, and each offset is then swept to zero in turn. The deck is
    # loaded again with nodesets from each state reached, because ngspice starts every dc sweep, and each outer
    # step of a nested one, with an operating point from the nodesets, which failed at ss_cold.
    whole_offsets = {"vcore_offset": settled["xvref.tap"] - settled["xvref.a"],
                     "vcascode_offset": settled["xvref.e"] - settled["xvref.f"]}
    try:
        core_deck, core = close_loops(spice, folder, header, netlist, seed, design, rests, whole_offsets, vdd)
    except SimulationError as error:
        # a whole circuit far from the block's own state (a wiring fault in vref_top) leaves offsets that the
        # block cannot hold, so the loops are closed again from zero offsets
        print(f"model bench: closing at the whole circuit's offsets failed ({error}), closing from zero offsets", flush=True)
        zero = {source: 0.0 for source in whole_offsets}
        core_deck, core = close_loops(spice, folder, header, netlist, seed, design, rests, zero, vdd)
    nodes = list(CORE_NODES) + [f"xcore.tm{MAG}", "vsource#branch"]
    curve = {}
    for sweep in BLOCK_SWEEPS:
        for temp, point in sweep_points(spice, "temp", sweep, nodes):
            check_loops(point, f"{temp:g} C")
            curve[round(temp, 6)] = point
    temps = sorted(curve)

    # Offsets on loop 1 move both diode currents about as far as the slope codes do, which gives each diode's
    # law at every block temperature. Each offset is reached at the room point by a dc sweep, and the deck is
    # loaded again with that state as nodesets before its temperature sweeps, because an operating point
    # away from the nodesets, which each outer step of a nested sweep starts with, let the loops go on some
    # samples. Below -5 mV the loop let go at -40 C on some samples.
    shifted = {temp: [point] for temp, point in curve.items()}
    for offset in DIODE_OFFSETS:
        state = spice.final(f"dc vcore_offset 0 {offset:g} {math.copysign(OFFSET_STEP, offset):g}")[0]
        check_loops(state, f"vcore_offset at {offset * 1e3:g} mV", {"vcore_offset": offset})
        core_circuit(spice, write_deck(folder, "core_offset", "vref_core with ideal loops and an offset, generated by tb/model_bench.py",
                                       [header, netlist, ROOT / "tb/model_core.spice"], own_nodesets(state)), design, {**rests, "vcore_offset": offset})
        for sweep in BLOCK_SWEEPS:
            for temp, point in sweep_points(spice, "temp", sweep, nodes):
                check_loops(point, f"{temp:g} C, vcore_offset at {offset * 1e3:g} mV", {"vcore_offset": offset})
                shifted[round(temp, 6)].append(point)
        core = core_circuit(spice, core_deck, design, rests)
    laws = [diode_law(shifted[temp], strings, temp) for temp in temps]
    for index, name in enumerate(("n_m1", "k_m1", "n_m2", "k_m2")):
        params.update({f"{name}_{power}": value for power, value in enumerate(polyfit(temps, [law[index] for law in laws], 2))})
    vgs1 = [curve[temp]["a"] for temp in temps]
    dvgs = [curve[temp]["a"] - curve[temp]["xcore.d2"] for temp in temps]
    ratio = []
    for temp in temps:
        branch, output = branch_currents(curve[temp], strings, temp)
        ratio.append(output / branch)
    idd_core = [-curve[temp]["vsource#branch"] for temp in temps]
    for name, values in (("vgs1", vgs1), ("dvgs", dvgs), ("mirror", ratio)):
        coefficients = polyfit(temps, values)
        params.update({f"{name}_{power}": value for power, value in enumerate(coefficients)})
        figures[f"{name}_residual_uv"] = largest_residual(coefficients, temps, values) * 1e6

    # Every further point of the core is reached by a short dc sweep from the room point, because an
    # operating point from the nodesets at other codes settled in the high-current state.
    core.temp_c = None
    core.set_temperature(ROOM_C)
    room = curve[round(ROOM_C, 6)]

    # ota_n offset seen by the mirror
    shifted_n = step_to(spice, "vcascode_offset", 0.0, CASCODE_STEP, nodes)
    base_ratio = branch_currents(room, strings, ROOM_C)
    shift_ratio = branch_currents(shifted_n, strings, ROOM_C)
    params["mirror_cascode"] = ((shift_ratio[1] / shift_ratio[0]) / (base_ratio[1] / base_ratio[0]) - 1) / CASCODE_STEP

    # the core's own supply gain and current
    supply_points = {step: step_to(spice, "vsource", vdd, vdd + step, nodes) for step in (SUPPLY_STEP, -SUPPLY_STEP)}
    params["core_supply_gain"] = (supply_points[SUPPLY_STEP]["vref"] - supply_points[-SUPPLY_STEP]["vref"]) / (2 * SUPPLY_STEP)
    idd_supply_core = (supply_points[-SUPPLY_STEP]["vsource#branch"] - supply_points[SUPPLY_STEP]["vsource#branch"]) / (2 * SUPPLY_STEP)

    # output resistance through the sense tree
    loaded = step_to(spice, "itest", 0.0, TEST_CURRENT, nodes)
    r3_below = strings["r3_base"](ROOM_C) + MAG * strings["r3_step"](ROOM_C)
    r_out = (loaded["vref"] - room["vref"]) / TEST_CURRENT
    params["r_sense"] = max(r_out - r3_below, 0.0)
    figures["r_out_kohm"] = r_out / 1e3

    # lowest supply of the core, the diode voltage plus the source-gate voltage of the mirror
    params["vdd_min"] = room["a"] + vdd - room["pg"]

    # amplifiers at the core's levels over temperature
    spice.load(blocks_deck)
    offsets_p, offsets_n, idd_amps = [], [], []
    block_nodes = ["tap", "a", "e", "f", "pg", "ng", "vsource#branch", "vstart_supply#branch", "vstart_pg#branch"]
    for temp in temps:
        set_levels(spice, curve[temp], vdd, temp)
        values = operating_point(spice, block_nodes)
        offsets_p.append(values["tap"] - values["a"])
        offsets_n.append(values["e"] - values["f"])
        idd_amps.append(-values["vsource#branch"])
    for name, values in (("offset_p", offsets_p), ("offset_n", offsets_n)):
        coefficients = polyfit(temps, values)
        params.update({f"{name}_{power}": value for power, value in enumerate(coefficients)})
    total = [core_value + amp_value for core_value, amp_value in zip(idd_core, idd_amps)]
    params.update({f"idd_{power}": value for power, value in enumerate(polyfit(temps, total))})

    # amplifier offset and supply current against the supply
    set_levels(spice, curve[round(ROOM_C, 6)], vdd, ROOM_C)
    ends = {}
    for step in (SUPPLY_STEP, -SUPPLY_STEP):
        spice.command(f"alter vsource dc={vdd + step:.6g}")
        spice.command(f"alter vstart_supply dc={vdd + step:.6g}")
        ends[step] = operating_point(spice, block_nodes)
    spice.command(f"alter vsource dc={vdd:.6g}")
    spice.command(f"alter vstart_supply dc={vdd:.6g}")
    params["offset_p_supply"] = ((ends[SUPPLY_STEP]["tap"] - ends[SUPPLY_STEP]["a"])
                                 - (ends[-SUPPLY_STEP]["tap"] - ends[-SUPPLY_STEP]["a"])) / (2 * SUPPLY_STEP)
    amp_supply = (ends[-SUPPLY_STEP]["vsource#branch"] - ends[SUPPLY_STEP]["vsource#branch"]) / (2 * SUPPLY_STEP)
    params["idd_supply"] = idd_supply_core + amp_supply

    # start-up cell: current after release, injector current and release level on node a
    room_point = operating_point(spice, block_nodes)
    params["i_start"] = -room_point["vstart_supply#branch"]
    release = sweep_points(spice, "vstart_a", RELEASE_SWEEP, ["vstart_pg#branch", "xstart.s", "start_supply"])
    a_levels = [volts for volts, _ in release]
    params["i_inject"] = abs(release[0][1]["vstart_pg#branch"])
    params["release_a"] = crossing(a_levels, [point["xstart.s"] for _, point in release], vdd / 2)

    # filter capacitance
    params["c_out"] = filter_capacitance(spice)

    for name, value in params.items():
        measure.number(value, name)
    # the fit conditions go to the model beside the measured parameters, and are no figures
    conditions = {"vdd_fit": vdd, "slope_fit": SLOPE, "tnom": TNOM_K}
    (folder / "model_params.json").write_text(json.dumps({**params, **conditions}, indent=1, sort_keys=True) + "\n")

    # model on the same fixture
    model = simulate_model(spice, folder, header, {**params, **conditions}, vdd, design, sorted(transistors))
    error, worst_temp = worst_error(model, transistors)
    figures["worst_temp_c"] = worst_temp
    return error, params, figures, model, transistors, retries, summary



def close_loops(spice, folder, header, netlist, seed, design, rests, offsets, vdd):
    """Closes both ideal loops of the core block at the given offsets, then sweeps each offset to zero."""
    offsets = dict(offsets)
    core = core_circuit(spice, write_deck(folder, "core_seed", "vref_core with ideal loops, generated by tb/model_bench.py",
                                          [header, netlist, ROOT / "tb/model_core.spice"], seed), design, {**rests, **offsets})
    closed = spice.final(f"dc vloop 0 {LOOP_GAIN:g} {LOOP_GAIN / LOOP_STEPS:g}")[0]
    check_loops(closed, f"{vdd:g} V", offsets)
    # ngspice starts the next sweep with the loops closed from the nodesets, so they are the closed state's own;
    # the whole circuit's state was too far from it for Newton with the MAG bus of vref_top reversed
    core_deck = write_deck(folder, "core_closed", "vref_core with ideal loops, generated by tb/model_bench.py",
                           [header, netlist, ROOT / "tb/model_core.spice"], own_nodesets(closed))
    core = core_circuit(spice, core_deck, design, {**rests, **offsets})
    for source, volts in list(offsets.items()):
        own = spice.final(f"dc {source} {volts:.9g} 0 {-volts / LOOP_STEPS if volts else 1:.9g}")[0]
        offsets[source] = 0.0
        check_loops(own, f"{vdd:g} V, {source} at zero", offsets)
        core_deck = write_deck(folder, "core", "vref_core with ideal loops, generated by tb/model_bench.py",
                               [header, netlist, ROOT / "tb/model_core.spice"], own_nodesets(own))
        core = core_circuit(spice, core_deck, design, {**rests, **offsets})
    return core_deck, core


def own_nodesets(state):
    """Nodesets of the core block from a state of its own."""
    return [f".nodeset v({node})={volts:.9g}" for node, volts in sorted(state.items()) if node not in ("supply", "loop")]

def diode_law(points, strings, temp_c):
    """n and k of M1 and of the eight M2, VGS = VGS0 + VT (n x + k x^2) with x = ln(I/I0), from points of the core
    at one temperature whose loop-1 offsets differ; the first point is the reference (VGS0, I0)."""
    vt = BOLTZMANN_EV * (temp_c + KELVIN)
    r1 = strings["r1"](temp_c)
    r2_below = strings["r2_base"](temp_c) + (15 - SLOPE) * strings["r2_step"](temp_c)
    diodes = []
    for point in points:
        i2 = (point["tap"] - point["xcore.d2"]) / r2_below
        branch, _ = branch_currents(point, strings, temp_c)
        i1 = branch - point["a"] / r1
        if i1 <= 0 or i2 <= 0:
            raise ValueError(f"diode currents of {i1:g} and {i2:g} A at {temp_c:g} C")
        diodes.append(((point["a"], i1), (point["xcore.d2"], i2)))
    law = []
    for diode in (0, 1):
        (volts_0, amps_0), rest = diodes[0][diode], [entry[diode] for entry in diodes[1:]]
        xs = numpy.array([math.log(amps / amps_0) for _, amps in rest])
        ys = [(volts - volts_0) / vt for volts, _ in rest]
        # through the reference point
        law += least_squares([xs, xs ** 2], ys)
    return law


def step_to(spice, source, start, stop, nodes):
    """The point at the end of a dc sweep of source from start to stop, in one step."""
    points = sweep_points(spice, source, (start, stop, stop - start), nodes)
    check_loops(points[-1][1], f"{source} at {stop:g}", {source: stop})
    return points[-1][1]


def core_circuit(spice, deck, design, rests):
    core = Circuit(spice, deck, design)
    core.set_temperature(ROOM_C)
    core.set_codes(SLOPE, MAG)
    for source, volts in rests.items():
        spice.command(f"alter {source} dc={volts:.9g}")
    return core


def set_levels(spice, point, vdd, temp):
    spice.command(f"option temp={temp:.6g}")
    spice.command(f"alter vsource dc={vdd:.6g}")
    spice.command(f"alter vstart_supply dc={vdd:.6g}")
    spice.command(f"alter vnbias dc={point['nbias']:.9g}")
    spice.command(f"alter va dc={point['a']:.9g}")
    spice.command(f"alter vpg_level dc={point['pg'] - vdd:.9g}")
    spice.command(f"alter vf dc={point['f'] - vdd:.9g}")
    spice.command(f"alter vng_level dc={point['ng'] - vdd:.9g}")
    spice.command(f"alter vstart_pg dc={point['pg'] - vdd:.9g}")
    spice.command(f"alter vstart_a dc={point['a']:.9g}")


def filter_capacitance(spice):
    before = spice.plot()
    spice.command(f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}", allow=STEPPING)
    after = spice.plot()
    if after == before or not after.startswith("ac"):
        raise SimulationError("the ac run of the filter produced no result")
    spice.command("let cap_imag = imag(vcap_drive#branch)")
    value = spice.vectors("cap_imag", 1)[0]
    spice.command(f"destroy {after}")
    farads = abs(value) / (2 * math.pi * CAP_HZ)
    if farads <= 0:
        raise SimulationError("the filter shows no capacitance")
    return farads


def simulate_model(spice, folder, header, params, vdd, design, temps):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing, run make")
    model_line = f".model {MODEL_CELL}_fit {MODEL_CELL} " + " ".join(f"{name}={value:.12g}" for name, value in sorted(params.items()))
    lines = [".subckt vref_top VDD VSS VREF SLOPE0 SLOPE1 SLOPE2 SLOPE3 MAG0 MAG1 MAG2 MAG3 MAG4",
             f"nmodel VDD VSS VREF SLOPE0 SLOPE1 SLOPE2 SLOPE3 MAG0 MAG1 MAG2 MAG3 MAG4 {MODEL_CELL}_fit",
             ".ends", model_line]
    spice.command(f"osdi {OSDI}")
    deck = write_deck(folder, "model", "vref_model at mid codes, generated by tb/model_bench.py",
                      [header], lines + [f".include {ROOT / 'tb/trim_fixture.spice'}"])
    circuit = Circuit(spice, deck, design)
    circuit.set_supply(vdd)
    circuit.set_codes(SLOPE, MAG)
    curve = {}
    for sweep in COMPARE_SWEEPS:
        for temp, point in sweep_points(spice, "temp", sweep, [design.output_node]):
            curve[round(temp, 6)] = point[design.output_node]
    if sorted(curve) != temps:
        raise BenchError("the model ran at other temperatures than the transistors")
    return curve


def main():
    start = time.process_time()
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        error, params, figures, model, transistors, retries, summary = main_flow(folder)
    except (SimulationError, BenchError, ValueError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for temp in sorted(model):
        print(f"model bench: {temp:g} C model {model[temp] * 1e3:.3f} mV, transistors {transistors[temp] * 1e3:.3f} mV",
              file=sys.stderr)
    for point in retries:
        print(f"model bench: {point} converged on the second attempt", file=sys.stderr)
    print(f"model bench: {summary}", file=sys.stderr)
    figure("error_mv", error * 1e3)
    for name, value in sorted(figures.items()):
        figure(name, value)
    for name, value in sorted(params.items()):
        figure(name, value)
    print(f"model bench: {time.process_time() - start:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
