#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import random
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import model_bench
import records
from records import RecordError, number, paragraph, section, table, write
from spice_tester import Ngspice, SimulationError, SpiceTester
from vreftrim import measure
from vreftrim.design import DESIGN
from vreftrim.procedure import TrimError, trim

CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_SOURCE = ROOT / "model/vref_model.va"
# nominal codes first, then the four code corners
CHECK_CODES = ((8, 13), (0, 0), (0, 31), (15, 0), (15, 31))
SLOPES = range(DESIGN.slope_min, DESIGN.slope_max + 1)
MAGS = range(DESIGN.mag_min, DESIGN.mag_max + 1)
MAP_VDD = DESIGN.trim_vdd

SAMPLES = 40
PARTS = 10000
SEED = 20260101
# two fitted parameters move together clearly when their correlation over the samples is at least this
CORRELATED = 0.5
# parts whose draws the compiled model reads again, and the agreement asked of the equations
CROSS_CHECK_PARTS = 300
AGREEMENT_V = 1e-6

# the parameters that mismatch moves, as the model bench fits them
MISMATCH = ("vgs1_0", "vgs1_1", "dvgs_0", "dvgs_1", "r2_base_0", "r2_step_0", "r3_base_0", "r3_step_0",
            "mirror_0", "offset_p_0", "offset_n_0")
# resistors are drawn as ratios to R1, which is held at its mean, because only the ratios set VREF
RATIO_TO = "r1_0"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
# the model's default transition width of the supply enable, which model_params.json leaves out
WIDTH = 0.01


# the model's equations (model/vref_model.va)

POLYNOMIALS = ("vgs1", "dvgs", "mirror", "offset_p", "offset_n")
DIODE_LAWS = ("n_m1", "k_m1", "n_m2", "k_m2")
# passes of the diode fixed point, as in the model
PASSES = 12
RESISTORS = ("r1", "r2_base", "r2_step", "r3_base", "r3_step")
SCALARS = ("tnom", "vdd_fit", "slope_fit", "mirror_cascode", "offset_p_supply", "core_supply_gain",
           "vdd_min")
PARAMETERS = (tuple(f"{name}_{power}" for name in POLYNOMIALS for power in range(4))
              + tuple(f"{name}_{power}" for name in DIODE_LAWS for power in range(3))
              + tuple(f"{name}{suffix}" for name in RESISTORS for suffix in ("_0", "_tc1", "_tc2")) + SCALARS)


def model_vref(params, temp_c, vdd, slope, mag):
    """VREF in volts of the unloaded model at DC."""
    p = params
    kelvin = temp_c + KELVIN
    dt = kelvin - p["tnom"]
    vt = BOLTZMANN * kelvin / CHARGE

    def poly(name):
        return p[f"{name}_0"] + dt * (p[f"{name}_1"] + dt * (p[f"{name}_2"] + dt * p.get(f"{name}_3", 0.0)))

    def resistor(name):
        return p[f"{name}_0"] * (1 + p[f"{name}_tc1"] * dt + p[f"{name}_tc2"] * dt * dt)

    r1 = resistor("r1")
    r2_step = resistor("r2_step")
    r2_below = resistor("r2_base") + (15 - slope) * r2_step
    r2_below_fit = r2_below + (slope - p["slope_fit"]) * r2_step
    r_above = slope * r2_step
    r3_below = resistor("r3_base") + mag * resistor("r3_step")
    offset_p = poly("offset_p") + p["offset_p_supply"] * (vdd - p["vdd_fit"])
    offset_n = poly("offset_n")

    gain = 1 + r_above / r1
    gain_fit = 1 + p["slope_fit"] * r2_step / r1
    vgs1_fit = poly("vgs1")
    dvgs_fit = poly("dvgs")
    i2_fit = dvgs_fit / r2_below_fit
    i1_fit = gain_fit * i2_fit
    n1, k1, n2, k2 = (poly(name) for name in DIODE_LAWS)
    dvgs, vgs1 = dvgs_fit, vgs1_fit
    for _ in range(PASSES):
        i2 = (dvgs + offset_p) / r2_below
        i1 = offset_p / r1 + gain * i2
        x1 = math.log(i1 / i1_fit)
        x2 = math.log(i2 / i2_fit)
        vgs1 = vgs1_fit + vt * x1 * (n1 + k1 * x1)
        vgs2 = vgs1_fit - dvgs_fit + vt * x2 * (n2 + k2 * x2)
        dvgs = vgs1 - vgs2

    branch = (vgs1 + offset_p) / r1 + gain * i2
    ratio = poly("mirror") * (1 + p["mirror_cascode"] * offset_n)
    core = ratio * branch * r3_below + p["core_supply_gain"] * (vdd - p["vdd_fit"])
    return 0.5 * (1 + math.tanh((vdd - p["vdd_min"]) / WIDTH)) * core


def load_params(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: the fitted parameters cannot be read ({error})") from None
    if not isinstance(params, dict):
        raise RecordError(f"{path}: the fitted parameters are not a table of names")
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    try:
        return {name: measure.number(value, f"{path}: {name}") for name, value in params.items()}
    except ValueError as error:
        raise RecordError(str(error)) from None


# the compiled model in ngspice

class CompiledModel:
    """Many model instances in one deck, each with its own parameters and codes, solved by one dc sweep."""

    loaded = False

    def __init__(self, folder):
        self.folder = Path(folder)
        self.spice = Ngspice.another(7)
        osdi = model_bench.OSDI
        if not osdi.is_file():
            raise RecordError(f"{osdi} is missing, run make models")
        if not CompiledModel.loaded:
            self.spice.command(f"osdi {osdi}")
            CompiledModel.loaded = True

    def curves(self, parts, temps_c, supplies):
        """VREF of each (params, slope, mag) at every (temperature, supply), in volts."""
        lines = ["vref_model instances, generated by tb/model_records.py", "vsupply vdd 0 dc 1.2", ".option temp=27"]
        for index, (params, slope, mag) in enumerate(parts):
            pins = [("vdd" if (slope >> bit) & 1 else "0") for bit in range(4)]
            pins += [("vdd" if (mag >> bit) & 1 else "0") for bit in range(5)]
            values = " ".join(f"{name}={value:.17g}" for name, value in sorted(params.items()))
            lines.append(f".model part{index} {model_bench.MODEL_CELL} {values}")
            lines.append(f"n{index} vdd 0 vref{index} {' '.join(pins)} part{index}")
        deck = self.folder / "model_instances.spice"
        deck.write_text("\n".join(lines + [".end"]) + "\n")
        self.spice.load(deck)
        nodes = [f"vref{index}" for index in range(len(parts))]
        result = [{} for _ in parts]
        for sweep in model_bench.COMPARE_SWEEPS:
            temps = measure.sweep_values(*sweep)
            for vdd in supplies:
                self.spice.command(f"alter vsupply dc={vdd:.6g}")
                values = self.spice.sweep(f"dc temp {sweep[0]:g} {sweep[1]:g} {sweep[2]:g}", nodes, len(temps))
                for index, node in enumerate(nodes):
                    for temp, volts in zip(temps, values[node]):
                        result[index][round(temp, 6), vdd] = volts
        wanted = {(round(temp, 6), vdd) for temp in temps_c for vdd in supplies}
        if wanted - set(result[0]):
            raise RecordError("the sweeps of the compiled model leave out some temperatures")
        return result


def temperatures():
    return sorted({round(temp, 6) for sweep in model_bench.COMPARE_SWEEPS for temp in measure.sweep_values(*sweep)})


def box_tc(curve):
    """Box coefficient in ppm/C of a curve that maps temperature in C to volts."""
    temps = sorted(curve)
    return measure.box_tc_ppm(temps, [curve[temp] for temp in temps])


# the transistor points, a command bench that signoff runs

def transistor_points():
    folder = Path(model_bench.environment("SIGNOFF_DIR"))
    header, netlist = model_bench.parts()
    deck = model_bench.write_deck(folder, "whole", "vref_top at the check codes, generated by tb/model_records.py",
                                  [header, netlist, ROOT / "cells/vref_top.spice", ROOT / "tb/trim_fixture.spice"])
    tester = SpiceTester(deck)
    rows, failed = [], 0
    for slope, mag in CHECK_CODES:
        try:
            tester.read(DESIGN.room_c, MAP_VDD, slope, mag)
            curve = {}
            for sweep in model_bench.COMPARE_SWEEPS:
                supply = (DESIGN.supply_source, MAP_VDD, MAP_VDD, 0.1)
                for temp, _, values in tester.sweep(("temp", *sweep), supply, slope, mag):
                    curve[round(temp, 6)] = values[DESIGN.output_node]
        except (SimulationError, ValueError) as error:
            print(f"code_points: SLOPE {slope}, MAG {mag}: {error}", file=sys.stderr)
            failed += 1
            continue
        rows += [(slope, mag, temp, volts) for temp, volts in sorted(curve.items())]
        model_bench.figure(f"vref_mv_s{slope}_m{mag}", curve[DESIGN.room_c] * 1e3)
        model_bench.figure(f"tc_ppm_s{slope}_m{mag}", box_tc(curve))
    with open(folder / "curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["slope", "mag", "temp_c", "vref_v"])
        writer.writerows(rows)
    for point in tester.retries:
        print(f"code_points: {point} converged on the second attempt", file=sys.stderr)
    for point in tester.fallbacks:
        print(f"code_points: Newton failed, settled in a transient instead: {point}", file=sys.stderr)
    print(f"code_points: {tester.summary()}", file=sys.stderr)
    return 1 if failed else 0


def read_curves(path):
    curves = {}
    try:
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                key = int(row["slope"]), int(row["mag"])
                curves.setdefault(key, {})[float(row["temp_c"])] = measure.number(row["vref_v"], f"{path}: vref_v")
    except (OSError, KeyError, ValueError) as error:
        raise RecordError(f"{path}: the transistor curves cannot be read ({error})") from None
    return curves


# runs

def fitted(run, sample=0):
    """model_params.json of one point of a model run."""
    points = [point for point in run.points if point.sample == sample]
    if len(points) != 1:
        raise RecordError(f"{run.folder}: {len(points)} runs of sample {sample}")
    return load_params(points[0].folder / "model_params.json")


def model_text():
    digest = hashlib.sha256(MODEL_SOURCE.read_bytes()).hexdigest()[:12]
    return (f"The model is {MODEL_SOURCE.relative_to(ROOT)} (SHA-256 {digest}), compiled by openvaf into "
            f"{model_bench.OSDI.relative_to(ROOT)}.")


def cells(config):
    return config.get("library", {}).get("cells", [])


# the code map

def code_map(simulating, jobs):
    config = records.configuration(records.CONFIG)
    folder = records.RUNS / "code-map"
    bench_config = folder / "records.toml"
    runs_of = {corner: {bench: folder / corner / bench for bench in ("model", "code_points")} for corner in CORNERS}
    if simulating:
        (ROOT / folder).mkdir(parents=True, exist_ok=True)
        (ROOT / bench_config).write_text(
            f'include = "{records.CONFIG}"\n\n[[bench]]\nname = "code_points"\n'
            f'command = "python3 tb/model_records.py points"\ncell = {json.dumps(cells(config))}\n')
        records.simulate_all([(bench_config, bench, corner, out, "code-map", (), 0)
                              for corner in CORNERS for bench, out in runs_of[corner].items()], jobs)
    runs = {key: records.read_run(out, config) for corner in CORNERS for key, out in
            (((corner, bench), out) for bench, out in runs_of[corner].items())}

    model = CompiledModel(ROOT / folder)
    temps = temperatures()
    maps, comparisons, problems = {}, [], []
    for corner in CORNERS:
        try:
            params = fitted(runs[corner, "model"])
        except RecordError as error:
            problems.append((corner, str(error)))
            continue
        codes = [(slope, mag) for slope in SLOPES for mag in MAGS]
        solved = model.curves([(params, slope, mag) for slope, mag in codes], temps, (MAP_VDD,))
        maps[corner] = {code: {temp: values[temp, MAP_VDD] for temp in temps} for code, values in zip(codes, solved)}
        equations = max(abs(model_vref(params, temp, MAP_VDD, *code) - maps[corner][code][temp])
                        for code in codes for temp in temps)
        curves_file = runs[corner, "code_points"].points[0].folder / "curves.csv" if runs[corner, "code_points"].points else None
        transistors = read_curves(curves_file) if curves_file and curves_file.is_file() else {}
        for code in CHECK_CODES:
            comparisons.append(compare(corner, code, maps[corner][code], transistors.get(code)))
        maps[corner]["equations"] = equations
    plot_map(maps, ROOT / "doc/code_map.png")
    write("doc/code_map.rst", code_map_document(config, runs, maps, comparisons, problems))
    return list(runs.values())


def compare(corner, code, model, transistors):
    entry = {"corner": corner, "code": code, "model_mv": model[DESIGN.room_c] * 1e3, "model_tc": box_tc(model)}
    if transistors:
        entry["transistor_mv"] = transistors[DESIGN.room_c] * 1e3
        entry["transistor_tc"] = box_tc(transistors)
        entry["worst_mv"], entry["worst_c"] = model_bench.worst_error(model, transistors)
        entry["worst_mv"] *= 1e3
    return entry


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def plot_map(maps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = [corner for corner in CORNERS if corner in maps]
    figure, axes = plt.subplots(2, len(corners), figsize=(3.2 * len(corners), 5.6), squeeze=False)
    for column, corner in enumerate(corners):
        for row, (label, value) in enumerate((("Vref at 27 C (mV)", lambda curve: curve[DESIGN.room_c] * 1e3),
                                              ("box TC (ppm/C)", box_tc))):
            grid = [[value(maps[corner][slope, mag]) for slope in SLOPES] for mag in MAGS]
            axis = axes[row][column]
            image = axis.imshow(grid, origin="lower", aspect="auto", cmap="viridis",
                                extent=(SLOPES[0] - 0.5, SLOPES[-1] + 0.5, MAGS[0] - 0.5, MAGS[-1] + 0.5))
            axis.set_title(f"{corner}, {label}", fontsize=8)
            axis.set_xticks(range(0, 16, 3))
            axis.set_xlabel("SLOPE", fontsize=8)
            axis.set_ylabel("MAG", fontsize=8)
            axis.tick_params(labelsize=7)
            figure.colorbar(image, ax=axis).ax.tick_params(labelsize=7)
    save(figure, path)


def code_map_document(config, runs, maps, comparisons, problems):
    lines = section("Code map of the model", "=")
    lines += paragraph(
        "The Verilog-A model gives VREF at every pair of trim codes at a cost far below that of the transistors.",
        "At each corner the model bench fits the model's parameters from block runs, and the map below is",
        f"the compiled model with those parameters, solved by ngspice at {MAP_VDD:.1f} V for all 16 SLOPE by 32",
        "MAG codes at the trim bench's temperatures, from -40 to 85 C. The box temperature coefficient",
        "is taken over those temperatures. The model bench compares the model with the whole circuit at",
        "SLOPE 8 only, so the map is checked here against a transistor run of the whole circuit at the",
        "nominal codes and at the four code corners, at the same corner, supply and temperatures.")
    lines += paragraph(records.provenance("code-map", list(runs.values()), cells(config)), model_text(),
                       "The transistor runs use the trim bench's tester, a bench of the record's own",
                       "(``code_points``) in a configuration that includes signoff/vref.toml.")

    lines += section("Agreement with the transistors")
    lines += paragraph(
        "Errors are the model less the transistors. The worst error runs over the eleven temperatures.")
    rows = []
    for entry in comparisons:
        slope, mag = entry["code"]
        known = "transistor_mv" in entry
        rows.append([entry["corner"], f"{slope}, {mag}", f"{entry['model_mv']:.2f}",
                     f"{entry['transistor_mv']:.2f}" if known else "none",
                     f"{entry['model_mv'] - entry['transistor_mv']:+.2f}" if known else "none",
                     f"{entry['model_tc']:.1f}", f"{entry['transistor_tc']:.1f}" if known else "none",
                     f"{entry['worst_mv']:.2f} at {entry['worst_c']:g} C" if known else "none"])
    lines += table(["Corner", "SLOPE, MAG", "Model (mV)", "Transistors (mV)", "Error (mV)", "Model TC (ppm/C)",
                    "Transistor TC (ppm/C)", "Worst error (mV)"], rows)

    lines += paragraph(
        "The first comparison, at tt, found the model's slope dependence wrong. Each diode then had one log",
        "slope, n in VGS = VGS0 + n VT ln(I/I0), measured with a single 5 mV offset on loop 1 at 27 C. M1",
        "runs in moderate inversion, where its log slope grows from 2.12 at SLOPE 0 to 2.29 at SLOPE 15 at",
        "tt, 27 C, and the slope also changes with temperature (2.10 at -40 C and 2.36 at 85 C, taken",
        "about SLOPE 8). With the single slope the model missed the transistors at tt by up to 5.7 mV (SLOPE",
        "15, MAG 31, 85 C) and gave a coefficient up to 103 ppm/C too low at the code corners. The R2",
        "string makeup and the share of the R2 current that reaches M1 (1 + R2 above the tap over R1) were",
        "right. The model now adds a curvature k, VGS = VGS0 + VT (n x + k x^2) with x = ln(I/I0), and",
        "takes n and k of each diode as quadratics in temperature. The model bench measures them with",
        "loop-1 offsets of -5, +5 and +10 mV, each swept over the block temperatures, which move the M1",
        "current by about -19% to +35% at 27 C against -24% to +26% for the slope codes. The model solves the diode",
        "currents with 12 passes of its fixed point in place of 5. The table above is the model after",
        "this change, and a law fitted at 27 C alone, with n and k scaled by VT only, still missed by up",
        "to 5 mV at 85 C.")

    lines += section("Map")
    lines += [".. image:: code_map.png", "   :alt: Vref at 27 C and box TC against SLOPE and MAG at each corner", ""]
    lines += paragraph(
        "The table gives each SLOPE code at the lowest, nominal and highest MAG codes. The temperature",
        "coefficient falls to its least where the slope code cancels the part's own curvature, and MAG",
        "scales VREF without moving that code.")
    rows = []
    for corner in CORNERS:
        if corner not in maps:
            continue
        for slope in SLOPES:
            curves = [maps[corner][slope, mag] for mag in (MAGS[0], DESIGN.mag_nominal, MAGS[-1])]
            rows.append([corner, str(slope)] + [f"{curve[DESIGN.room_c] * 1e3:.1f}" for curve in curves]
                        + [f"{box_tc(curve):.1f}" for curve in curves])
    mags = (MAGS[0], DESIGN.mag_nominal, MAGS[-1])
    lines += table(["Corner", "SLOPE"] + [f"Vref, MAG {mag} (mV)" for mag in mags] + [f"TC, MAG {mag} (ppm/C)" for mag in mags],
                   rows)
    rows = []
    for corner in CORNERS:
        if corner not in maps:
            continue
        codes = [(slope, mag) for slope in SLOPES for mag in MAGS]
        best = min(codes, key=lambda code: box_tc(maps[corner][code]))
        room = [maps[corner][code][DESIGN.room_c] * 1e3 for code in codes]
        errors = records.first(runs[corner, "model"], "error_mv")
        rows.append([corner, f"{min(room):.1f} to {max(room):.1f}", f"{box_tc(maps[corner][best]):.1f} at {best[0]}, {best[1]}",
                     number(errors), f"{maps[corner]['equations'] * 1e6:.3f}"])
    lines += paragraph("error_mv is the model bench's own comparison at SLOPE 8, MAG 16, the worst over temperature,",
                       "and the last column compares the model's equations in Python (tb/model_records.py) with the",
                       "compiled model over the whole map.")
    lines += table(["Corner", "Vref over the codes (mV)", "Least TC (ppm/C) at SLOPE, MAG", "error_mv (mV)",
                    "Equations against the compiled model (uV)"], rows)

    lines += section("Failures")
    failed = [run for run in runs.values() if run.failed]
    if not failed and not problems:
        lines += ["Every run completed.", ""]
    else:
        rows = [[run.record["corner"], run.record["bench"], records.failure_text(run)] for run in failed]
        rows += [[corner, "model", f"``{text}``"] for corner, text in problems]
        lines += table(["Corner", "Bench", "Message"], rows)
    return lines


# the trim population

@dataclass
class Spread:
    names: tuple
    means: dict
    deviations: dict
    correlations: dict = field(default_factory=dict)


def spreads(table_rows, names, threshold=CORRELATED):
    """Mean and sample deviation of each name over the rows, and the correlations of at least threshold."""
    if len(table_rows) < 2:
        raise RecordError(f"a spread needs at least 2 samples, got {len(table_rows)}")
    columns = {}
    for name in names:
        try:
            columns[name] = [measure.number(row[name], f"{name} of sample {index + 1}") for index, row in enumerate(table_rows)]
        except KeyError:
            raise RecordError(f"a sample has no {name}") from None
        except ValueError as error:
            raise RecordError(str(error)) from None
    count = len(table_rows)
    means = {name: sum(values) / count for name, values in columns.items()}
    deviations = {name: math.sqrt(sum((value - means[name]) ** 2 for value in values) / (count - 1))
                  for name, values in columns.items()}
    correlations = {}
    for first_index, first in enumerate(names):
        for second in names[first_index + 1:]:
            if deviations[first] == 0 or deviations[second] == 0:
                continue
            product = sum((a - means[first]) * (b - means[second]) for a, b in zip(columns[first], columns[second]))
            value = product / ((count - 1) * deviations[first] * deviations[second])
            if abs(value) >= threshold:
                correlations[first, second] = value
    return Spread(tuple(names), means, deviations, correlations)


# Resistor ratios that share their units move together exactly, which leaves a pivot of rounding noise;
# such a direction holds no spread of its own and is dropped.
PIVOT = 1e-6


def cholesky(matrix):
    matrix = numpy.asarray(matrix, dtype=float)
    size = len(matrix)
    lower = numpy.zeros((size, size))
    kept = []
    for row in range(size):
        if kept:
            factor = numpy.linalg.cholesky(matrix[numpy.ix_(kept, kept)])
            lower[row, kept] = numpy.linalg.solve(factor, matrix[kept, row])
        rest = matrix[row, row] - lower[row] @ lower[row]
        if rest < -1e-9:
            raise RecordError("the correlations do not form a valid covariance")
        lower[row, row] = math.sqrt(max(rest, 0.0))
        if lower[row, row] > PIVOT:
            kept.append(row)
    return lower


def draw(spread, count, seed):
    """count draws of a normal vector with the spread's means, deviations and kept correlations."""
    names = spread.names
    unit = [[1.0 if row == column else spread.correlations.get((first, second), spread.correlations.get((second, first), 0.0))
             for column, second in enumerate(names)] for row, first in enumerate(names)]
    lower = cholesky(unit)
    means = numpy.array([spread.means[name] for name in names])
    deviations = numpy.array([spread.deviations[name] for name in names])
    generator = random.Random(seed)
    draws = []
    for _ in range(count):
        normal = numpy.array([generator.gauss(0.0, 1.0) for _ in names])
        values = means + deviations * (lower @ normal)
        draws.append({name: float(value) for name, value in zip(names, values)})
    return draws


def mismatch_row(params):
    """The mismatch parameters of a fit, the resistors as ratios to R1."""
    return {name: params[name] / params[RATIO_TO] if name.startswith("r") else params[name] for name in MISMATCH}


def part_params(base, row):
    params = dict(base)
    for name, value in row.items():
        params[name] = value * base[RATIO_TO] if name.startswith("r") else value
    return params


class ModelTester:
    def __init__(self, params):
        self.params = params

    def read(self, temp_c, vdd, slope, mag):
        return model_vref(self.params, temp_c, vdd, slope, mag) * 1e3


def limits_of(config):
    rows = {row["name"]: row for row in config.get("spec", [])}
    try:
        return {"vref": (rows["vref_trimmed"]["min"], rows["vref_trimmed"]["max"]), "tc": rows["tc_trimmed"]["max"],
                "tc_stretch": rows["tc_trimmed_stretch"]["max"]}
    except KeyError as error:
        raise RecordError(f"the specification has no {error}") from None


def check_part(params, limits, temps):
    """Trim a model part and check it like the trim bench; a dict of its figures and verdict."""
    tester = ModelTester(params)
    try:
        result = trim(tester)
    except TrimError as error:
        return {"trimmed": False, "error": str(error), "passed": False, "stretch": False}
    try:
        room = [tester.read(DESIGN.room_c, vdd, result.slope, result.mag) for vdd in DESIGN.check_supplies]
        tcs = [box_tc({temp: model_vref(params, temp, vdd, result.slope, result.mag) for temp in temps}) for vdd in DESIGN.tc_supplies]
    except ValueError as error:
        return {"trimmed": True, "slope": result.slope, "mag": result.mag, "vref_low": None, "vref_high": None, "tc": None,
                "passed": False, "stretch": False, "error": f"the check after trim failed ({error})"}
    low, high = limits["vref"]
    misses = [f"{value:.3f} mV at {vdd:g} V" for value, vdd in zip(room, DESIGN.check_supplies) if not low <= value <= high]
    misses += [f"{value:.1f} ppm/C at {vdd:g} V" for value, vdd in zip(tcs, DESIGN.tc_supplies) if value > limits["tc"]]
    return {"trimmed": True, "slope": result.slope, "mag": result.mag, "vref_low": min(room), "vref_high": max(room),
            "tc": max(tcs), "passed": not misses, "stretch": not misses and max(tcs) <= limits["tc_stretch"],
            "error": "; ".join(misses)}


def tally(parts):
    """Counts of the parts: trimmed, passing, passing the stretch limit, and the failures."""
    counts = {"parts": len(parts), "trimmed": 0, "passed": 0, "stretch": 0}
    for part in parts:
        counts["trimmed"] += part["trimmed"]
        counts["passed"] += part["passed"]
        counts["stretch"] += part["stretch"]
    counts["refused"] = counts["parts"] - counts["trimmed"]
    counts["failed"] = counts["trimmed"] - counts["passed"]
    return counts


def worst_part(parts, key, largest):
    """The trimmed part with the largest (or least) value of key; ties go to the lowest index."""
    valued = [part for part in parts if part.get(key) is not None]
    if not valued:
        return None
    sign = -1 if largest else 1
    return min(valued, key=lambda part: (sign * part[key], part["index"]))


def percentiles(values, fractions=(0.001, 0.01, 0.5, 0.99, 0.999)):
    ordered = sorted(values)
    if not ordered:
        return {}
    return {fraction: ordered[min(len(ordered) - 1, max(0, math.ceil(fraction * len(ordered)) - 1))] for fraction in fractions}


def population(simulating, jobs):
    config = records.configuration(records.CONFIG)
    folder = records.RUNS / "trim-population"
    outs = {corner: folder / corner for corner in CORNERS}
    if simulating:
        records.simulate_all([(records.CONFIG, "model", corner, out, "trim-population", (), SAMPLES)
                              for corner, out in outs.items()], jobs)
    runs = {corner: records.read_run(out, config) for corner, out in outs.items()}
    limits = limits_of(config)
    temps = temperatures()
    results, problems = {}, []
    for corner, run in runs.items():
        try:
            # a sample whose fit failed left no parameters, and its run's failure is in the record
            fits = [fitted(run, point.sample) for point in run.points
                    if point.sample and (point.folder / "model_params.json").is_file()]
            table_rows = [mismatch_row(params) for params in fits]
            spread = spreads(table_rows, MISMATCH, threshold=0.0)
            base = {name: sum(params[name] for params in fits) / len(fits) for name in PARAMETERS}
        except RecordError as error:
            problems.append((corner, str(error)))
            continue
        parts = []
        for index, row in enumerate(draw(spread, PARTS, SEED + CORNERS.index(corner))):
            params = part_params(base, row)
            parts.append({"index": index, "draws": row, "params": params, **check_part(params, limits, temps)})
        agreement = cross_check(ROOT / folder / corner, parts[:CROSS_CHECK_PARTS], temps)
        errors = [value for point in run.points if point.sample for value in point.values.get("error_mv", [])]
        results[corner] = {"spread": spread, "parts": parts, "samples": len(fits), "agreement": agreement, "errors": errors}
        print(f"{corner}: {tally(parts)}, equations within {agreement * 1e6:.4f} uV of the compiled model", flush=True)
    plot_population(results, limits, ROOT / "doc/trim_population.png")
    write("doc/trim_population.rst", population_document(config, runs, results, problems, limits))
    return list(runs.values())


def cross_check(folder, parts, temps):
    """The largest difference in volts between the equations and the compiled model, at the trimmed and nominal codes."""
    model = CompiledModel(folder)
    cases = []
    for part in parts:
        cases.append((part["params"], DESIGN.slope_nominal, DESIGN.mag_nominal))
        if part["trimmed"]:
            cases.append((part["params"], part["slope"], part["mag"]))
    solved = model.curves(cases, temps, DESIGN.check_supplies)
    worst = 0.0
    for (params, slope, mag), values in zip(cases, solved):
        for (temp, vdd), volts in values.items():
            worst = max(worst, abs(model_vref(params, temp, vdd, slope, mag) - volts))
    return worst


def plot_population(results, limits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    for corner, result in results.items():
        trimmed = [part for part in result["parts"] if part["trimmed"] and part["tc"] is not None]
        axes[0].hist([part[key] for part in trimmed for key in ("vref_low", "vref_high")], bins=60, histtype="step", label=corner)
        axes[1].hist([part["tc"] for part in trimmed], bins=60, histtype="step", label=corner)
    for limit in limits["vref"]:
        axes[0].axvline(limit, color="black", linewidth=0.8)
    axes[1].axvline(limits["tc_stretch"], color="black", linewidth=0.8, linestyle="--")
    axes[0].set_xlabel("trimmed Vref at 27 C, lowest and highest over 1.0 to 1.3 V (mV)", fontsize=8)
    axes[1].set_xlabel("worst box TC over 1.0, 1.2 and 1.3 V (ppm/C)", fontsize=8)
    for axis in axes:
        axis.set_ylabel("parts", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    save(figure, path)


def population_document(config, runs, results, problems, limits):
    lines = section("Trim population of the model", "=")
    lines += paragraph(
        f"The production trim procedure (vreftrim/procedure.py) runs on {PARTS:,} parts a corner, each a",
        "set of the model's parameters drawn from the spread that mismatch gives them. Each part's",
        "readings are VREF of the model at the temperature, supply and codes that the procedure asks",
        "for, and each trimmed part is checked like the trim bench checks a sample: VREF at 27 C over",
        "1.0 to 1.3 V, and the box coefficient from -40 to 85 C at 1.0, 1.2 and 1.3 V at the trim bench's",
        "temperatures.")
    lines += paragraph(records.provenance("trim-population", list(runs.values()), cells(config)), model_text())

    lines += section("Spread of the parameters")
    lines += paragraph(
        f"The model bench fits the model on each of the {SAMPLES} mismatch samples of a corner",
        f"(``--samples {SAMPLES}``). The parameters that mismatch moves are the diode voltages at 27 C and",
        "their first temperature terms, the resistor ratios, the mirror ratio and the two amplifier offsets",
        "at 27 C. Resistors are taken as ratios to R1, which keeps its mean. The parts are drawn from a",
        "normal distribution with the mean and sample deviation of each parameter over the samples and",
        "their correlations. The table of correlations lists the pairs that clearly move together, at",
        f"{CORRELATED:g} or more in magnitude. The draws keep the weaker correlations too, because a matrix",
        "of the strong ones alone need not be a covariance.",
        "The other parameters of every part are their means over the samples. The draws use Python's",
        f"random generator with seed {SEED} at tt, one more at ss_cold and two more at ff_hot. The model bench",
        "also compares each sample's model with its transistors at SLOPE 8, MAG 16 from -40 to 85 C",
        "(error_mv, the worst difference over temperature). Its block decks draw their own mismatch, apart",
        "from the draw of the whole circuit, because the instances sit at other places in the hierarchy. A",
        "sample's model therefore describes other draws than its transistor run, and error_mv reaches tens",
        "of millivolts, mostly from the two amplifier offsets (at tt, sample 3 with equal loop-1 offsets in",
        "both runs gave 0.36 mV, sample 2 with 0.13 and -1.99 mV gave 14.9 mV). Every draw comes from the",
        "same distributions, which is all that the spread needs.")
    lines += table(["Corner", "Samples fitted", "error_mv over the samples (mV)"],
                   [[corner, f"{result['samples']} of {SAMPLES}",
                     f"{min(result['errors']):.3f} to {max(result['errors']):.3f}" if result["errors"] else "none"]
                    for corner, result in results.items()])
    rows = []
    for corner, result in results.items():
        spread = result["spread"]
        for name in spread.names:
            rows.append([corner, name, f"{spread.means[name]:.6g}", f"{spread.deviations[name]:.3g}"])
    lines += table(["Corner", "Parameter", "Mean", "Deviation"], rows)
    rows = [[corner, first, second, f"{value:+.3f}"] for corner, result in results.items()
            for (first, second), value in result["spread"].correlations.items() if abs(value) >= CORRELATED]
    if rows:
        lines += table(["Corner", "Parameter", "Parameter", "Correlation"], rows)

    lines += section("Yield")
    low, high = limits["vref"]
    rows = []
    for corner, result in results.items():
        counts = tally(result["parts"])
        rows.append([corner, str(counts["parts"]), str(counts["trimmed"]), str(counts["passed"]),
                     f"{100 * counts['passed'] / counts['parts']:.2f}", str(counts["stretch"])])
    lines += paragraph(f"A part passes with VREF from {low:g} to {high:g} mV at every supply and a coefficient of",
                       f"at most {limits['tc']:g} ppm/C at every supply, and passes the stretch limit at",
                       f"{limits['tc_stretch']:g} ppm/C.")
    lines += table(["Corner", "Parts", "Trimmed", "Passed", "Yield (%)", "Within the stretch"], rows)

    lines += section("Trimmed parts")
    lines += [".. image:: trim_population.png", "   :alt: histograms of trimmed Vref and box TC", ""]
    rows = []
    for corner, result in results.items():
        trimmed = [part for part in result["parts"] if part["trimmed"] and part["tc"] is not None]
        for label, key, largest in (("Vref, lowest over the supplies (mV)", "vref_low", False),
                                    ("Vref, highest over the supplies (mV)", "vref_high", True),
                                    ("box TC, worst of the supplies (ppm/C)", "tc", True)):
            marks = percentiles([part[key] for part in trimmed])
            chosen = worst_part(trimmed, key, largest)
            rows.append([corner, label] + [f"{value:.2f}" for value in marks.values()]
                        + [f"{chosen[key]:.2f} (part {chosen['index']})" if chosen else "none"])
    lines += table(["Corner", "Figure", "0.1%", "1%", "50%", "99%", "99.9%", "Worst"], rows)
    rows = []
    for corner, result in results.items():
        trimmed = [part for part in result["parts"] if part["trimmed"]]
        for code_name in ("slope", "mag"):
            used = [part[code_name] for part in trimmed]
            rows.append([corner, code_name.upper(), f"{min(used)} to {max(used)}" if used else "none"])
    lines += table(["Corner", "Code", "Codes used"], rows)

    lines += section("Agreement of the equations")
    lines += paragraph(
        "The population evaluates the model's equations in Python, transcribed from the Verilog-A, because",
        "an ngspice run for every reading would take hours. The first",
        f"{CROSS_CHECK_PARTS} parts of each corner are solved again by the compiled model in one ngspice deck",
        "at their trimmed codes and at the nominal codes, at every supply and temperature of the check, and",
        f"the equations must agree within {AGREEMENT_V * 1e6:g} uV. tests/test_model_records.py makes the same",
        "comparison on a few parts.")
    lines += table(["Corner", "Largest difference (uV)", "Verdict"],
                   [[corner, f"{result['agreement'] * 1e6:.4f}", "agrees" if result["agreement"] <= AGREEMENT_V else "disagrees"]
                    for corner, result in results.items()])

    lines += section("Failures")
    failed = [(corner, part) for corner, result in results.items() for part in result["parts"] if not part["passed"]]
    void = [run for run in runs.values() if run.failed]
    if not failed and not void and not problems:
        lines += ["Every part was trimmed and met every limit, and every run completed.", ""]
    if failed:
        lines += paragraph("These parts could not be trimmed or missed a limit. The parameters are the drawn ones,",
                           "the resistors as ratios to R1.")
        lines += table(["Corner", "Part", "Codes", "Parameters", "Message"],
                       [[corner, str(part["index"]), f"{part['slope']}, {part['mag']}" if part["trimmed"] else "none",
                         ", ".join(f"{name} {value:.6g}" for name, value in part["draws"].items()), part["error"]]
                        for corner, part in failed])
    if void or problems:
        lines += paragraph("These samples left no fitted parameters, and the spread is taken over the others.")
        rows = [[run.record["corner"], str(point.sample), " ".join(f"``{text}``" for text in unfitted_messages(point))]
                for run in void for point in run.points if not (point.folder / "model_params.json").is_file()]
        rows += [[corner, "", f"``{text}``"] for corner, text in problems]
        lines += table(["Corner", "Sample", "Message"], rows)
    return lines


def unfitted_messages(point):
    """The model bench's words on a failed fit, without its comparison and time lines."""
    said = [text for text in point.messages if not re.search(r" C model .* mV, transistors |s of CPU$|transients, ", text)]
    return said or point.simulator[:3] or ["no fitted parameters"]


# command line

RECORDS = {"code-map": code_map, "trim-population": population}


def main(argv=None):
    parser = argparse.ArgumentParser(description="records made with the Verilog-A model")
    parser.add_argument("record", choices=sorted(RECORDS) + ["points"])
    parser.add_argument("--from-runs", action="store_true", help="write the document from the runs already in build/records")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="runs side by side, one core each, at most 4")
    args = parser.parse_args(argv)
    if args.record == "points":
        try:
            return transistor_points()
        except (SimulationError, model_bench.BenchError, ValueError, OSError) as error:
            print(f"code_points: {error}", file=sys.stderr)
            return 1
    if not 1 <= args.jobs <= 4:
        parser.error("-j takes 1 to 4")
    try:
        runs = RECORDS[args.record](not args.from_runs, args.jobs)
    except (RecordError, SimulationError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    failed = [run for run in runs if run.failed]
    if failed:
        print(f"model records: {len(failed)} of {len(runs)} runs failed, and are listed in the document", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
