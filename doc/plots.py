#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot, ticker  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LAYOUT_PNG = ROOT / "doc/vref_core_layout.png"
LIMITS = ROOT / "signoff/vref.limits.toml"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TRIM_VDD = 1.2
PSRR_RUNS = ("tt_vdd_1.2", "ss_cold_vdd_1.0", "ff_hot_vdd_1.3")
STARTUP_RUN = "ss_cold_temp_-40_vdd_1.0"

RUN_NAME = re.compile(r"^(?P<corner>[a-z][a-z0-9]*(?:_[a-z][a-z0-9]*)*?)(?P<rest>(?:_[a-z]+_-?[0-9][0-9.]*)*)$")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class InputError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: '{text}' is not a finite number")
    return value


class Run:
    def __init__(self, bench, folder):
        self.bench = bench
        self.folder = folder
        self.name = folder.name
        match = RUN_NAME.match(self.name)
        if not match:
            raise InputError(f"{folder}: the run's name is not CORNER[_temp_T][_vdd_V][_sample_N]")
        self.corner = match["corner"]
        tokens = match["rest"].split("_")[1:]
        self.conditions = {tokens[index]: tokens[index + 1] for index in range(0, len(tokens), 2)}
        self.sample = int(self.conditions["sample"]) if "sample" in self.conditions else None
        self._figures = None

    @property
    def log(self):
        for name in ("run.log", "command.log"):
            if (self.folder / name).is_file():
                return self.folder / name
        raise InputError(f"{self.folder}: no run.log or command.log")

    def figures(self, name):
        if self._figures is None:
            self._figures = {}
            text = self.log.read_text(errors="replace")
            for line_number, line in enumerate(text.splitlines(), 1):
                match = FIGURE_LINE.match(line)
                if match:
                    self._figures.setdefault(match[1], []).append((f"{self.log}:{line_number}", match[2]))
        found = self._figures.get(name)
        if not found:
            raise InputError(f"{self.log}: no line '{name} = ...'")
        return [number(text, where) for where, text in found]

    def data(self, name):
        path = self.folder / name
        if not path.is_file():
            raise InputError(f"{path} is missing")
        return path


class SignoffRun:
    def __init__(self, folder):
        self.folder = folder
        report = folder / "report.json"
        if not report.is_file():
            raise InputError(f"{report} is missing")
        try:
            self.report = json.loads(report.read_text())
            self.figures = self.report["figures"]
            self.verdict = self.report["verdict"]
            inputs = self.report["inputs"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise InputError(f"{report}: unreadable ({error})") from None
        if self.report.get("name") != "vref":
            raise InputError(f"{report}: a run of {self.report.get('name')}, not of vref")
        self.digest = hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()[:8]
        self.netlist = netlist_kind(folder / "netlists")
        self.benches = {}

    def runs(self, bench):
        if bench not in self.benches:
            folder = self.folder / "spec" / bench
            if not folder.is_dir():
                raise InputError(f"{folder} is missing")
            runs = [Run(bench, path) for path in sorted(folder.iterdir()) if path.is_dir()]
            if not runs:
                raise InputError(f"{folder} holds no runs")
            self.benches[bench] = runs
        return self.benches[bench]

    def run(self, bench, name):
        for run in self.runs(bench):
            if run.name == name:
                return run
        raise InputError(f"{self.folder / 'spec' / bench / name} is missing")

    def figure(self, key):
        if key not in self.figures:
            raise InputError(f"{self.folder / 'report.json'}: no figure {key}")
        return number(str(self.figures[key]), f"{self.folder / 'report.json'}, {key}")

    def label(self):
        return f"sign-off run {self.digest}"


def netlist_kind(folder):
    if not folder.is_dir():
        raise InputError(f"{folder} is missing")
    names = [path.name for path in folder.glob("*.spice")]
    if not names:
        raise InputError(f"{folder} holds no netlists")
    extracted = sorted(name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice"))
    if not extracted:
        return "schematic"
    if extracted != ["vref_core"]:
        raise InputError(f"{folder}: extracted netlists of {', '.join(extracted)}, expected vref_core alone")
    return "extracted core"


# table rows

@dataclass(frozen=True)
class Row:
    parameter: str
    conditions: str
    bench: str
    figure: str
    unit: str
    typical: str
    position: int = 0
    report: tuple = ()
    integer: bool = False


# typical is a run, or for a bench run only on samples, the median of that corner's samples
CHARACTERISTICS = (
    Row("VREF untrimmed", "SLOPE 8, MAG 13", "whole", "vref_mv", "mV", "tt", report=("spec.vref_typical",)),
    Row("VREF untrimmed, mismatch samples", "27 C, 1.2 V, SLOPE 8, MAG 13", "trim", "vref_untrimmed_mv", "mV", "tt"),
    Row("VREF trimmed", "27 C, 1.0 to 1.3 V", "trim", "vref_mv", "mV", "tt", position=2, report=("spec.vref_trimmed",)),
    Row("Temperature coefficient, trimmed", "box, -40 to 85 C, 1.0, 1.2 and 1.3 V", "trim", "tc_ppm", "ppm/C", "tt",
        position=1, report=("spec.tc_trimmed",)),
    Row("PSRR at DC", "1.0, 1.2 and 1.3 V, every code set", "psrr", "psrr_dc_db", "dB", "tt_vdd_1.2",
        report=("spec.psrr_dc", "spec.psrr_dc_mismatch")),
    Row("PSRR at 100 kHz", "1.0, 1.2 and 1.3 V, every code set", "psrr", "psrr_100k_db", "dB", "tt_vdd_1.2",
        report=("spec.psrr_100k_stretch",)),
    Row("Ripple on VREF, peak to peak", "20 mV peak to peak at 100 kHz behind 500 Ohm, MAG 13, 0 and 31", "whole",
        "ripple_mv", "mV", "tt"),
    Row("Supply current", "27 C, 1.2 V, settled", "supply", "idd_ua", "uA", "tt", report=("spec.supply_current",)),
    Row("Phase margin, core loop", "1.0, 1.2 and 1.3 V, supply held stiff, every code set", "loops",
        "pm_core_deg", "deg", "tt_vdd_1.2", report=("spec.pm_core_loop",)),
    Row("Phase margin, regulated-cascode loop", "1.0, 1.2 and 1.3 V, supply held stiff, every code set", "loops",
        "pm_cascode_deg", "deg", "tt_vdd_1.2", report=("spec.pm_cascode_loop",)),
    Row("Start-up time to 1% of final", "10 us ramp to 1.0 V, -40 and 85 C, every code set", "startup", "settle_us",
        "us", "tt_temp_-40_vdd_1.0", report=("spec.startup",)),
    Row("Model against transistors, largest VREF difference", "-40 to 85 C, 1.2 V, SLOPE 8, MAG 16", "model",
        "error_mv", "mV", "tt", report=("spec.model_agreement",)),
)

TRIM = (
    Row("VREF at MAG 0", "SLOPE 8", "whole", "vref_low_mv", "mV", "tt"),
    Row("VREF at MAG 31", "SLOPE 8", "whole", "vref_high_mv", "mV", "tt"),
    Row("Margin of the MAG range around 450 mV", "SLOPE 8", "whole", "reach_mv", "mV", "tt",
        report=("spec.trim_reach",)),
    Row("27 C VREF change per SLOPE code", "1.2 V, at 450 mV", "trim", "room_per_code_mv", "mV", "tt"),
    Row("27 to 85 C chord change per SLOPE code", "1.2 V, at 450 mV", "trim", "chord_per_code_mv", "mV", "tt"),
    Row("Chord target", "27 to 85 C, 1.2 V", "trim", "chord_target_mv", "mV", "tt"),
    Row("SLOPE code after trim", "", "trim", "slope_code", "", "tt", integer=True),
    Row("MAG code after trim", "", "trim", "mag_code", "", "tt", integer=True),
)


def text(value, integer=False):
    if integer:
        if value != round(value):
            raise InputError(f"code {value} is not an integer")
        return str(int(round(value)))
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def close(first, second):
    return abs(first - second) <= 1e-4 * max(abs(first), abs(second), 1e-9)


def row_values(signoff, row):
    values = []
    for run in signoff.runs(row.bench):
        values.extend(run.figures(row.figure))

    names = [run.name for run in signoff.runs(row.bench)]
    if row.typical in names or row.typical not in CORNERS:
        typical = sample_value(signoff.run(row.bench, row.typical), row)
    else:
        samples = [run for run in signoff.runs(row.bench) if run.corner == row.typical and run.sample is not None]
        if not samples:
            raise InputError(f"{signoff.folder / 'spec' / row.bench}: no {row.typical} run or samples for {row.figure}")
        middle = statistics.median_low if row.integer else statistics.median
        typical = middle([sample_value(run, row) for run in samples])

    # the logs must belong to the report, so each of its figures must be one of their values
    for key in row.report:
        figure = signoff.figure(key)
        if not any(close(figure, value) for value in values):
            raise InputError(f"{key} = {figure:g} in report.json is none of the {len(values)} values of "
                             f"{row.figure} in {signoff.folder / 'spec' / row.bench}")
    return min(values), typical, max(values), len(signoff.runs(row.bench))


def sample_value(run, row):
    values = run.figures(row.figure)
    if len(values) <= row.position:
        raise InputError(f"{run.log}: {len(values)} values of {row.figure}, expected at least {row.position + 1}")
    return values[row.position]


def read_limits(path):
    try:
        specs = tomllib.loads(path.read_text())["spec"]
        return {f"spec.{spec['name']}": spec for spec in specs}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path}: unreadable ({error})") from None


def limit_text(limits, row):
    if not row.report:
        return ""
    if row.report[0] not in limits:
        raise InputError(f"{LIMITS}: no row {row.report[0].removeprefix('spec.')}")
    spec = limits[row.report[0]]
    bounds = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    words = ", ".join(bound for bound in bounds if bound)
    if spec.get("corners") == ["tt"]:
        words += " at tt"
    return words + (" (stretch)" if spec.get("stretch") else "")


def table_rows(signoff, rows):
    limits = read_limits(LIMITS)
    lines = []
    for row in rows:
        low, typical, high, runs = row_values(signoff, row)
        cells = [row.parameter, row.conditions, text(low, row.integer), text(typical, row.integer),
                 text(high, row.integer), row.unit, limit_text(limits, row),
                 f"{row.bench}, {runs} run{'s' if runs > 1 else ''}", signoff.netlist]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return lines


def spread_rows(signoff):
    lines = []
    runs = signoff.runs("trim")
    for corner in CORNERS:
        values = [run.figures("vref_untrimmed_mv")[0] for run in runs if run.corner == corner]
        if len(values) < 2:
            raise InputError(f"{signoff.folder / 'spec/trim'}: {len(values)} {corner} samples, at least 2 needed")
        mean = statistics.mean(values)
        cells = [corner, str(len(values)), text(mean), text(statistics.stdev(values)),
                 text(100 * statistics.stdev(values) / mean), text(min(values)), text(max(values))]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def area_rows(core_folder):
    report = core_folder / "report.json"
    if not report.is_file():
        raise InputError(f"{report} is missing")
    try:
        data = json.loads(report.read_text())
        area = number(str(data["figures"]["vref_core.area_um2"]), f"{report}, vref_core.area_um2")
        checks = {name: data["checks"][name] for name in ("drc", "lvs")}
        digest = hashlib.sha256(json.dumps(data["inputs"], sort_keys=True).encode()).hexdigest()[:8]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{report}: unreadable ({error})") from None
    cells = [f"{area:,.0f}"]
    for name, check in checks.items():
        items = [item for item in check.get("items", []) if item.get("name") == "vref_core"]
        if not items:
            raise InputError(f"{report}: no {name} item for vref_core")
        cells.append(f"{check['status']}, {items[0].get('text', '')}")
    cells.append(f"sign-off run {digest}")
    lines = ["   * - vref_core"] + [f"     - {cell}" for cell in cells]
    return lines


# plots

def new_plot():
    return pyplot.subplots(figsize=(6, 4), dpi=100)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)

    # a 256-colour palette keeps the many-line plots to a few tens of kB
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(256)
    small.save(path, optimize=True)


def read_curve(path):
    points = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["temp_c", "vdd", "vref_mv"]:
            raise InputError(f"{path}: columns {reader.fieldnames}, expected temp_c, vdd, vref_mv")
        for line_number, entry in enumerate(reader, 2):
            where = f"{path}:{line_number}"
            if None in entry.values() or None in entry:
                raise InputError(f"{where}: wrong number of columns")
            points.append(tuple(number(entry[name], where) for name in ("temp_c", "vdd", "vref_mv")))
    curve = sorted((temp_c, vref_mv) for temp_c, vdd, vref_mv in points if close(vdd, TRIM_VDD))
    if len(curve) < 2:
        raise InputError(f"{path}: fewer than two points at {TRIM_VDD:g} V")
    return curve


def read_columns(path, names):
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise InputError(f"{path}: header {lines[0].split() if lines else 'missing'}, expected {' '.join(names)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path}:{line_number}: {len(fields)} columns, expected {len(names)}")
        rows.append([number(field, f"{path}:{line_number}") for field in fields])
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two points")
    return [list(column) for column in zip(*rows)]


def plot_temperature(signoff, path):
    runs = signoff.runs("trim")
    figure, axes = pyplot.subplots(1, len(CORNERS), figsize=(6, 4), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        samples = [run for run in runs if run.corner == corner]
        if not samples:
            raise InputError(f"{signoff.folder / 'spec/trim'}: no {corner} runs")
        for run in samples:
            temperatures, millivolts = zip(*read_curve(run.data("curve.csv")))
            axis.plot(temperatures, millivolts, color=COLOURS[corner], linewidth=0.6, alpha=0.7)
        axis.set_title(f"{corner}, {len(samples)} samples", fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("VREF (mV)")
    figure.suptitle(f"Trimmed VREF at {TRIM_VDD:g} V, trim bench, {signoff.label()}", fontsize=10)
    save(figure, path)
    return (f"Trimmed VREF against temperature at {TRIM_VDD:g} V on every mismatch sample of tt, ss_cold and "
            f"ff_hot (trim bench, {signoff.label()})")


def plot_untrimmed(signoff, path):
    runs = signoff.runs("trim")
    figure, axis = new_plot()
    for corner in CORNERS:
        values = [run.figures("vref_untrimmed_mv")[0] for run in runs if run.corner == corner]
        if not values:
            raise InputError(f"{signoff.folder / 'spec/trim'}: no {corner} runs")
        bins = range(2 * math.floor(min(values) / 2), 2 * math.floor(max(values) / 2) + 4, 2)
        axis.hist(values, bins=bins, color=COLOURS[corner], alpha=0.6, label=f"{corner}, {len(values)} samples")
    axis.set_xlabel("VREF untrimmed (mV)")
    axis.set_ylabel("samples")
    axis.yaxis.set_major_locator(ticker.MaxNLocator(integer=True))
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Untrimmed VREF, 27 C, 1.2 V, SLOPE 8, MAG 13, trim bench, {signoff.label()}", fontsize=9)
    save(figure, path)
    return (f"Untrimmed VREF at 27 C and 1.2 V at the nominal codes on every mismatch sample "
            f"(trim bench, {signoff.label()})")


def plot_psrr(signoff, path):
    figure, axis = new_plot()
    for name in PSRR_RUNS:
        run = signoff.run("psrr", name)
        frequencies, rejection = read_columns(run.data("psrr_nominal.dat"), ["frequency", "rejection"])
        vdd = run.conditions.get("vdd", "")
        axis.semilogx(frequencies, rejection, color=COLOURS.get(run.corner), label=f"{run.corner}, {vdd} V")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"PSRR at SLOPE 8, MAG 13, psrr bench, {signoff.label()}", fontsize=9)
    save(figure, path)
    runs = ", ".join(f"``{name}``" for name in PSRR_RUNS)
    return f"Supply rejection at the nominal codes, runs {runs} (psrr bench, {signoff.label()})"


def plot_startup(signoff, path):
    run = signoff.run("startup", STARTUP_RUN)
    time_s, vref, pin = read_columns(run.data("startup_nominal.dat"), ["time", "vref", "pin"])
    settle_us = run.figures("settle_us")[0]
    figure, axis = new_plot()
    axis.plot([1e6 * value for value in time_s], pin, label="VDD pin", color="tab:gray")
    axis.plot([1e6 * value for value in time_s], vref, label="VREF", color="tab:blue")
    axis.axvline(settle_us, color="tab:red", linestyle="--", linewidth=0.8, label=f"within 1%, {settle_us:.1f} us")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(True, linewidth=0.3)
    axis.set_title(f"Start-up, startup bench, {run.name}, {signoff.label()}", fontsize=9)
    save(figure, path)
    return (f"Start-up from a 10 us supply ramp at SLOPE 8, MAG 13, run ``{run.name}`` "
            f"(startup bench, {signoff.label()})")


def caption(path, words):
    return [f".. figure:: {path.name}", "", f"   {words}.", ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and table rows from a sign-off run of vref.")
    parser.add_argument("run", type=Path, help="the run's folder, build/signoff/vref")
    parser.add_argument("--core", type=Path, help="the core's run folder, by default vref_core beside the run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    scratches = []
    try:
        signoff = SignoffRun(arguments.run)
        core = arguments.core or arguments.run.parent / "vref_core"
        if not LAYOUT_PNG.is_file():
            raise InputError(f"{LAYOUT_PNG} is missing, make plot draws it")

        # tables first, so that a bad log stops the run before any plot
        output = [f".. {signoff.label()}: {arguments.run}, verdict {signoff.verdict}, netlist {signoff.netlist}", ""]
        output += [".. electrical characteristics"] + table_rows(signoff, CHARACTERISTICS) + [""]
        output += [".. untrimmed spread"] + spread_rows(signoff) + [""]
        output += [".. trim"] + table_rows(signoff, TRIM) + [""]
        output += [".. area"] + area_rows(core) + [""]

        # every plot is drawn to a scratch name first, so that a failed run leaves the last good set
        arguments.out.mkdir(parents=True, exist_ok=True)
        plots = (("datasheet_temperature.png", plot_temperature), ("datasheet_untrimmed.png", plot_untrimmed),
                 ("datasheet_psrr.png", plot_psrr), ("datasheet_startup.png", plot_startup))
        for name, plot in plots:
            scratch = arguments.out / f".{name}"
            scratches.append((scratch, arguments.out / name))
            output += caption(arguments.out / name, plot(signoff, scratch))
        for scratch, path in scratches:
            scratch.replace(path)
        output += caption(LAYOUT_PNG, "vref_core as drawn by layout/vref_core.py, plotted by make plot")
    except (InputError, OSError) as error:
        for scratch, _ in scratches:
            scratch.unlink(missing_ok=True)
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print("\n".join(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
