#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import ramp_bench

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vref.toml"
CROSSINGS = "tb/crossings.toml"
RUNS = Path("build/records")

SUPPLIES = (1.0, 1.2, 1.3)
SHUNT_CORNERS = ("ss_cold", "ff_hot")
SHUNT_OPTION = re.compile(r'(?m)^(options\s*=\s*".*?)\s*\brshunt=[^\s"]+')
STARTUP_CORNER = "ss_cold"
STARTUP_VDD = 1.0
STARTUP_TEMPS = (-40, 85)
STARTUP_SAMPLES = 40
STARTUP_DECK = "tb/startup.spice"
RAMP_CORNER = "ss_cold"
RAMP_SUPPLIES = (1.0, 1.05)
RAMP_SAMPLES = 40

# figures as the benches echo them; ngspice prints its own measures padded ('name    =  value'), and
# those intermediate results are left out of the records
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SIMULATOR_FAULT = re.compile(r"^Error\b|[Tt]imestep too small|simulation\(s\) aborted")
# the trim bench counts its sweeps and retries on every run, failed or not
COUNTS = re.compile(r"dc sweeps of \d+ points|converged on the second attempt")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
NETLISTS = re.compile(r"^Not a sign-off\. (.*?); runs in ", re.M)


class RecordError(RuntimeError):
    pass


# configuration

def configuration(path, seen=()):
    """The entries of a configuration with those of its includes, lists joined."""
    path = ROOT / path
    if path in seen:
        raise RecordError(f"{path} includes itself")
    try:
        text = path.read_text()
        entries = tomllib.loads(text)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    merged = {}
    include = entries.pop("include", None)
    for part in [include] if isinstance(include, str) else include or []:
        merged = join(merged, configuration(part, (*seen, path)))
    return join(merged, entries)


def join(first, second):
    merged = dict(first)
    for key, value in second.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = join(merged[key], value)
        else:
            merged[key] = value
    return merged


def limits(config):
    """Each figure's rows, 'bench.figure' to a list of row entries."""
    found = {}
    for row in config.get("spec", []):
        found.setdefault(row.get("figure", ""), []).append(row)
    return found


def limit_text(row, corner=None):
    bounds = [f"{sign} {row[key]:g}" for key, sign in (("min", "≥"), ("max", "≤")) if key in row]
    text = ", ".join(bounds) + " (stretch)" * bool(row.get("stretch"))
    if corner and corner not in row.get("corners", [corner]):
        text += f" (at {', '.join(row['corners'])})"
    return text


def holds(row, corner):
    """Whether a row binds at this corner."""
    return not row.get("stretch") and corner in row.get("corners", [corner])


def without_shunt(text):
    """The configuration's text with rshunt taken out of its simulator options."""
    stripped, count = SHUNT_OPTION.subn(r"\1", text)
    if count != 1:
        raise RecordError(f"expected one rshunt in the [spice] options, found {count}")
    return stripped


# runs

def simulate(config, bench, corner, out, target, at=(), samples=0, jobs=2, prefix=None):
    """One signoff sim, with its output and exit status kept beside the run folder."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", str(samples),
               "--out", str(out), "-j", str(jobs)]
    for name, values in at:
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
    print(" ".join(command), flush=True)
    started = now()
    try:
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"signoff sim cannot start ({error})") from None
    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(completed.stdout + completed.stderr)
    record = {"target": target, "command": command, "bench": bench, "prefix": prefix or bench, "corner": corner,
              "config": str(config), "exit": completed.returncode, "started": started, "finished": now()}
    (folder / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    print((completed.stdout + completed.stderr).rstrip(), flush=True)


# the longest benches start first, so that the short ones fill in around them
FIRST = ("loops", "steps", "startup", "psrr", "trim")


def simulate_all(runs, jobs):
    """Runs (config, bench, corner, out, target, at, samples) side by side, one core each."""
    ordered = sorted(runs, key=lambda run: FIRST.index(run[1]) if run[1] in FIRST else len(FIRST))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(simulate, *run, 1) for run in ordered]:
            future.result()


def now():
    return datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")


@dataclass
class Point:
    folder: Path
    temp: float
    vdd: float
    sample: int
    values: dict
    messages: list
    simulator: list


@dataclass
class Run:
    folder: Path
    record: dict
    points: list
    rows: dict
    netlists: str
    faults: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    excused: list = field(default_factory=list)

    @property
    def failed(self):
        return bool(self.faults or self.misses) or self.record["exit"] != 0 and not self.excused


def figures(text, source="the log"):
    """Every 'name = number' line, name to a list of values; nan and inf become None."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            number = float(word)
        except ValueError:
            raise RecordError(f"{source}: '{line.strip()}' is not a number") from None
        values.setdefault(name, []).append(number if math.isfinite(number) else None)
    return values


def messages(text, bench):
    """The lines in which a bench says that something failed."""
    own = re.compile(rf"^(error|{re.escape(bench)}( bench)?): ")
    return [line.strip() for line in text.splitlines() if own.match(line.strip()) and not COUNTS.search(line)]


def simulator_faults(text):
    return [line.strip() for line in text.splitlines() if SIMULATOR_FAULT.search(line.strip())]


def read_point(folder, prefix):
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    decks = [folder / name for name in ("run.sp", "header.spice") if (folder / name).is_file()]
    if len(logs) != 1 or not decks:
        raise RecordError(f"{folder}: no log or no deck of the run")
    if (folder / "post.log").is_file():
        logs.append(folder / "post.log")
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    deck = decks[0].read_text(errors="replace")
    temp = re.search(r"(?m)^\.temp\s+(\S+)", deck)
    vdd = re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", deck)
    if not temp or not vdd:
        raise RecordError(f"{decks[0]}: no .temp or vdd line")
    sample = re.search(r"_sample_(\d+)$", folder.name)
    try:
        conditions = float(temp[1]), float(vdd[1])
    except ValueError:
        raise RecordError(f"{decks[0]}: garbled .temp or vdd line") from None
    return Point(folder, *conditions, int(sample[1]) if sample else 0,
                 figures(text, folder), messages(text, prefix), simulator_faults(text))


def read_run(folder, config=None):
    """A run folder left by simulate(); anything missing or garbled raises RecordError.
    A missed row that does not bind at the run's corner, or a stretch row, is excused."""
    folder = ROOT / folder
    try:
        record = json.loads((folder / "record.json").read_text())
        bench, exit_status = record["bench"], int(record["exit"])
        prefix = record.get("prefix", bench)
        output = (folder / "sim.log").read_text()
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{folder}: the run's record cannot be read ({error})") from None
    points = sorted((read_point(point, prefix) for point in (folder / "spec" / bench).glob("*") if point.is_dir()),
                    key=lambda point: (point.sample, point.temp, point.vdd))
    netlists = NETLISTS.search(output)
    rows = {}
    for line in output.splitlines():
        if match := ROW.match(line):
            rows[match[1]] = (match[2], match[3])
    run = Run(folder, record, points, rows, netlists[1] if netlists else "")
    if not points or not netlists:
        # signoff refused or stopped before any simulation: its own words are the record
        if exit_status == 0:
            raise RecordError(f"{folder}: signoff sim exited 0 but left no runs")
        run.faults = [line for line in output.splitlines() if line.strip()][-3:] or ["signoff sim printed nothing"]
        return run
    specs = {row["name"]: row for row in (config or {}).get("spec", [])}
    for line in output.splitlines():
        if match := ROW.match(line):
            if verdict(match[2]) in ("met", "measured"):
                continue
            binding = match[1] not in specs or holds(specs[match[1]], record["corner"])
            (run.misses if binding else run.excused).append(line.strip())
        elif re.search(r"runs? failed|; see \S+$", line):
            run.faults.append(line.strip())
    return run


def verdict(status):
    return status.removesuffix(" on the schematic").strip()


def netlist_words(runs, cells):
    """'schematic' or 'extracted' netlists, from what the runs said they simulated.
    A run names only the schematic cells of its own bench, so a cell of the library that no run
    names as a schematic was extracted."""
    said = [run.netlists for run in runs if run.netlists]
    if not said:
        raise RecordError("no run says which netlists it simulated")
    schematic = set()
    for words in said:
        if words.startswith("Schematic of "):
            schematic |= {cell.strip() for cell in words[len("Schematic of "):].split(",")}
    extracted = [cell for cell in cells if cell not in schematic]
    if not extracted:
        return "schematic netlists"
    if not schematic:
        return "extracted netlists"
    return f"extracted netlists of {', '.join(extracted)} and the schematic netlists of the other cells"


def run_dates(runs):
    days = sorted({run.record["started"][:10] for run in runs} | {run.record["finished"][:10] for run in runs})
    return days[0] if len(days) == 1 else f"{days[0]} to {days[-1]}"


def run_minutes(runs):
    seconds = 0.0
    for run in runs:
        try:
            started, finished = (datetime.datetime.fromisoformat(run.record[key]) for key in ("started", "finished"))
        except (KeyError, ValueError) as error:
            raise RecordError(f"{run.folder}: no time of the run ({error})") from None
        seconds += (finished - started).total_seconds()
    return seconds / 60


def provenance(target, runs, cells):
    cores = sorted({run.record["command"][run.record["command"].index("-j") + 1] for run in runs
                    if "-j" in run.record.get("command", [])})
    return (f"Every figure comes from ``make {target}``, run on {run_dates(runs)} on the "
            f"{netlist_words(runs, cells)}. The runs took {run_minutes(runs):.0f} minutes in all"
            + f" with ``-j {', '.join(cores)}``" * bool(cores) + f", and their folders are in ``{RUNS}/{target}``.")


# figures

def number(value):
    return "none" if value is None else f"{value:.5g}"


def spread(values):
    """A value, or the range of several, as text."""
    found = [value for value in values if value is not None]
    if not found:
        return "none"
    low, high = min(found), max(found)
    text = number(low) if low == high else f"{number(low)} to {number(high)}"
    gaps = len(values) - len(found)
    return text + f", none at {gaps} of {len(values)}" * bool(gaps)


def worst(entries, key, largest):
    """The worst entry by key, and the entries that gave no value; the first of equals wins."""
    valued = [entry for entry in entries if entry.get(key) is not None]
    missing = [entry for entry in entries if entry.get(key) is None]
    if not valued:
        return None, missing
    pick = max if largest else min
    return pick(valued, key=lambda entry: entry[key]), missing


def table(header, rows):
    """An RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {cell(row[0])}")
        lines += [f"     - {cell(item)}" for item in row[1:]]
    return lines + [""]


def cell(text):
    text = str(text).replace("\n", " ").strip()
    return text if text else " "


def paragraph(*sentences):
    return textwrap.wrap(" ".join(sentences), 100, break_on_hyphens=False, break_long_words=False) + [""]


def section(title, level="-"):
    return [title, level * len(title), ""]


def write(path, lines):
    (ROOT / path).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path}")


# crossings

def crossing_corners():
    own = configuration(CROSSINGS)
    main = {corner["name"] for corner in configuration(CONFIG).get("corner", [])}
    corners = [corner for corner in own.get("corner", []) if corner["name"] not in main]
    if not corners:
        raise RecordError(f"{CROSSINGS} adds no corners")
    return corners


def crossing_runs(config):
    """(bench, corner, at, out) of every crossing run."""
    for corner in crossing_corners():
        for bench in config.get("bench", []):
            name = bench["name"]
            if name == "psrr":
                at = (("vdd", SUPPLIES), ("temp", (corner["temp"],)))
            elif "command" in bench:
                at = ()
            else:
                at = (("vdd", (corner["vdd"],)), ("temp", (corner["temp"],)))
            yield name, corner["name"], at, RUNS / "crossings" / corner["name"] / name


def crossings(simulating, jobs):
    config = configuration(CONFIG)
    plan = list(crossing_runs(config))
    if simulating:
        simulate_all([(CROSSINGS, bench, corner, out, "crossings", at, 0) for bench, corner, at, out in plan], jobs)
    runs = [read_run(out, config) for *_, out in plan]
    corners = crossing_corners()
    write("doc/crossings.rst", crossings_document(config, corners, runs))
    return runs


def crossings_document(config, corners, runs):
    bounds = limits(config)
    names = [corner["name"] for corner in corners]
    by_bench = {}
    for run in runs:
        by_bench.setdefault(run.record["bench"], {})[run.record["corner"]] = run

    lines = section("Crossings of the corners", "=")
    lines += paragraph(
        "The sign-off corners pair the slow process with the cold end at 1.0 V and the fast process with the",
        "hot end at 1.3 V, with the passives at the matching extreme. The crossings below pair them the other",
        "way. Every bench of the configuration runs once at each crossing, at that crossing's supply and",
        "temperature, except the psrr bench, which runs at 1.0, 1.2 and 1.3 V, and the trim bench. The trim",
        "bench trims the nominal sample at 27 C and 1.2 V and sweeps it over temperature and supply itself, so",
        "only the process and the passives of a crossing act on it.")
    lines += table(["Crossing", "Process", "Resistors, capacitors", "Supply (V)", "Temperature (C)"],
                   [[corner["name"], corner["process"], corner.get("res", "typical"), f"{corner['vdd']:.1f}",
                     f"{corner['temp']:g}"] for corner in corners])
    lines += paragraph(provenance("crossings", runs, config.get("library", {}).get("cells", [])))

    lines += section("Figures")
    lines += paragraph(
        "A range runs over the supplies, code sets or sweep points at which the bench printed the figure.",
        "A verdict in parentheses is that of the row on the figure, as ``signoff sim`` gave it for the",
        "crossing, and none means that the run printed no value. A limit followed by corners belongs to a",
        "row that holds at those corners only, and gets no verdict here.")
    rows = []
    for bench, by_corner in by_bench.items():
        order = []
        for run in by_corner.values():
            for point in run.points:
                order += [name for name in point.values if name not in order]
        if not order:
            rows.append([bench, "(none printed)", "", *["none" for _ in names]])
        for name in order:
            key = f"{bench}.{name}"
            cells = []
            for corner in names:
                run = by_corner.get(corner)
                if run is None:
                    cells.append("not run")
                    continue
                values = [value for point in run.points for value in point.values.get(name, [None])]
                text = spread(values)
                verdicts = sorted({verdict(run.rows[row["name"]][0]) for row in bounds.get(key, [])
                                   if row["name"] in run.rows and holds(row, corner)})
                cells.append(text + (f" ({', '.join(verdicts)})" if verdicts else ""))
            limit = "; ".join(dict.fromkeys(limit_text(row, names[0]) for row in bounds.get(key, [])))
            rows.append([bench, name, limit, *cells])
    lines += table(["Bench", "Figure", "Limit", *names], rows)

    lines += section("Failures")
    failed = [run for run in runs if run.failed]
    if not failed:
        lines += ["Every run at the crossings completed.", ""]
    else:
        lines += ["These runs failed or were void. Their figures above are those that they printed before failing.", ""]
        lines += table(["Bench", "Crossing", "Message"], [[run.record["bench"], run.record["corner"], failure_text(run)]
                                                         for run in failed])
    return lines


def failure_text(run):
    """The bench's own words where it gave any, else the simulator's and signoff's, then the missed rows.
    Messages are grouped by supply and temperature where the run has several points."""
    said = {}
    for point in run.points:
        where = f"{point.vdd:.1f} V, {point.temp:g} C" if len(run.points) > 1 else ""
        for message in point.messages:
            said.setdefault(where, []).append(message)
    if not said:
        for point in run.points:
            where = f"{point.vdd:.1f} V, {point.temp:g} C" if len(run.points) > 1 else ""
            said.setdefault(where, []).extend(point.simulator[:3])
        said.setdefault("", []).extend(run.faults)
    plain = [miss for miss in run.misses if ", not measured: " not in miss or not any(said.values())]
    said.setdefault("", []).extend(plain)
    if not any(said.values()):
        said[""] = [f"signoff sim exited {run.record['exit']}"]
    parts = []
    for where, texts in said.items():
        quoted = ", ".join(f"``{text}``" for text in dict.fromkeys(texts))
        if quoted:
            parts.append(f"{where}: {quoted}" if where else quoted)
    return "; ".join(parts)


# start-up on the mismatch samples

STARTUP_FIGURES = (("settle_us", True), ("start_released", False), ("start_op_error_pct", True))


def nominal_deck(text, source):
    """The startup deck cut down to its first code set, which must be the nominal codes of its .param lines."""
    slope = re.findall(r"(?m)^\s*compose slope_codes values (.+)$", text)
    mag = re.findall(r"(?m)^\s*compose mag_codes values (.+)$", text)
    loop = re.findall(r"(?m)^(\s*while index lt )(\d+)\s*$", text)
    if not (slope or mag or loop):
        return text
    if not (len(slope) == len(mag) == len(loop) == 1):
        raise RecordError(f"{source}: expected one slope_codes, one mag_codes and one 'while index lt N', "
                          f"found {len(slope)}, {len(mag)} and {len(loop)}")
    codes = slope[0].split(), mag[0].split()
    if not len(codes[0]) == len(codes[1]) == int(loop[0][1]):
        raise RecordError(f"{source}: {len(codes[0])} slope codes, {len(codes[1])} magnitude codes and a loop of {loop[0][1]}")
    nominal = [re.search(rf"(?m)^\.param {name}\s*=\s*(\S+)", text) for name in ("slope", "mag")]
    if not all(nominal) or [match[1] for match in nominal] != [codes[0][0], codes[1][0]]:
        raise RecordError(f"{source}: the first code set is not the nominal one of its .param lines")

    # ngspice cannot index a vector of one value, so the codes stay and the loop stops after the first
    title, rest = text.split("\n", 1)
    rest = rest.replace("".join(loop[0]), loop[0][0] + "1")
    return f"{title}\n* generated by tb/records.py from {source}, first code set only\n{rest}"


def startup_samples(simulating, jobs):
    config = configuration(CONFIG)
    folder = RUNS / "startup-samples"
    outs = [folder / "nominal", folder / "samples"]
    if simulating:
        (ROOT / folder).mkdir(parents=True, exist_ok=True)
        deck = folder / "startup_nominal.spice"
        (ROOT / deck).write_text(nominal_deck((ROOT / STARTUP_DECK).read_text(), STARTUP_DECK))
        records_config = folder / "records.toml"
        (ROOT / records_config).write_text(f'include = "{CONFIG}"\n\n[[bench]]\nname = "startup_nominal"\ndeck = "{deck}"\n')
        at = (("vdd", (STARTUP_VDD,)), ("temp", STARTUP_TEMPS))
        for out, samples in zip(outs, (0, STARTUP_SAMPLES)):
            simulate(records_config, "startup_nominal", STARTUP_CORNER, out, "startup-samples", at, samples, jobs, "startup")
    runs = [read_run(out, config) for out in outs]
    entries = startup_entries(runs)
    write("doc/startup_samples.rst", startup_document(config, runs, entries))
    return runs


def startup_entries(runs):
    entries = []
    for point in (point for run in runs for point in run.points):
        entry = {"sample": point.sample, "temp": point.temp, "messages": point.messages}
        for name, _ in STARTUP_FIGURES:
            values = point.values.get(name, [])
            if len(values) > 1:
                raise RecordError(f"{point.folder}: {name} printed {len(values)} times")
            entry[name] = values[0] if values else None
        entries.append(entry)
    samples = {entry["sample"] for entry in entries if entry["sample"]}
    if len(samples) != STARTUP_SAMPLES:
        raise RecordError(f"{', '.join(str(run.folder) for run in runs)}: {len(samples)} samples read, not {STARTUP_SAMPLES}")
    return entries


def startup_document(config, runs, entries):
    temps = sorted({entry["temp"] for entry in entries})
    lines = section("Start-up on the mismatch samples", "=")
    lines += paragraph(
        f"The startup bench runs at {STARTUP_CORNER}, {STARTUP_VDD:.1f} V, at both ends of the temperature range,",
        f"on the {STARTUP_SAMPLES} mismatch samples that signoff draws for a row with samples (seeds 1 to",
        f"{STARTUP_SAMPLES}) and on the nominal sample (0). Its deck ({STARTUP_DECK}) is cut down to its first",
        "code set, the nominal codes (SLOPE 8, MAG 13), in a copy that the record writes beside its runs.",
        "settle_us is the time from the start of the supply ramp until VREF stays within 1% of its final",
        "value, start_released is 1 once the injector has let go, and start_op_error_pct compares the final",
        "VREF with the released DC operating point.")
    lines += paragraph(provenance("startup-samples", runs, config.get("library", {}).get("cells", [])))
    bounds = limits(config)
    lines += section("Worst samples")
    rows = []
    for name, largest in STARTUP_FIGURES:
        for temp in temps:
            chosen = [entry for entry in entries if entry["temp"] == temp and entry["sample"]]
            found, missing = worst(chosen, name, largest)
            text = "none" if found is None else f"{number(found[name])} (sample {found['sample']})"
            gaps = ", ".join(str(entry["sample"]) for entry in missing)
            limit = "; ".join(dict.fromkeys(limit_text(row) for row in bounds.get(f"startup.{name}", [])))
            rows.append([name, f"{temp:g}", limit, text, gaps or "none"])
    lines += table(["Figure", "Temperature (C)", "Limit", "Worst", "Samples with no value"], rows)

    lines += section("Every sample")
    header = ["Sample"] + [f"{name} at {temp:g} C" for temp in temps for name, _ in STARTUP_FIGURES]
    rows = []
    for sample in sorted({entry["sample"] for entry in entries}):
        row = [str(sample)]
        for temp in temps:
            match = [entry for entry in entries if entry["sample"] == sample and entry["temp"] == temp]
            row += [number(match[0][name]) if match else "not run" for name, _ in STARTUP_FIGURES]
        rows.append(row)
    lines += table(header, rows)

    failed = [entry for entry in entries if any(entry[name] is None for name, _ in STARTUP_FIGURES) or entry["messages"]]
    return lines + failures(runs, failed, ("temp", "Temperature (C)"), "Every sample released and settled with all three figures.")


def failures(runs, failed, condition, clean):
    """The failures section of a record on the samples: each failed entry with its messages, then the runs' faults."""
    key, heading = condition
    lines = section("Failures")
    if not failed and not any(run.failed for run in runs):
        return lines + [clean, ""]
    rows = [[str(entry["sample"]), f"{entry[key]:g}", " ".join(f"``{text}``" for text in entry["messages"])
             or "a figure is missing"] for entry in failed]
    rows += [["", "", f"``{fault}``"] for run in runs for fault in run.faults + run.misses]
    return lines + table(["Sample", heading, "Message"], rows)


# slow supply ramps on the mismatch samples

def case_text(case):
    slope, mag, ramp = case
    return f"SLOPE {slope}, MAG {mag}, {ramp.replace('u', ' us').replace('m', ' ms')} ramp"


def ramp_samples(simulating, jobs):
    config = configuration(CONFIG)
    # a run with samples also runs the nominal part
    out = RUNS / "slow-ramp-samples" / "samples"
    if simulating:
        simulate(CONFIG, "slow_ramp", RAMP_CORNER, out, "slow-ramp-samples", (("vdd", RAMP_SUPPLIES),), RAMP_SAMPLES, jobs)
    runs = [read_run(out, config)]
    cases = ramp_bench.cases()
    entries = ramp_entries(runs, len(cases))
    write("doc/slow_ramp_samples.rst", ramp_document(config, runs, cases, entries, ramp_reruns(runs)))
    return runs


RERUN = re.compile(r"^ramp bench: SLOPE (\d+), MAG (\d+), (\S+) ramp stopped at a largest step of (\S+),")


def ramp_reruns(runs):
    """(sample, vdd, case, step) of every ramp transient that stopped and ran again at a smaller step."""
    found = []
    for point in (point for run in runs for point in run.points):
        text = (point.folder / "command.log").read_text(errors="replace") if (point.folder / "command.log").is_file() else ""
        for line in text.splitlines():
            if match := RERUN.match(line.strip()):
                found.append((point.sample, point.vdd, (int(match[1]), int(match[2]), match[3]), match[4]))
    return found


def ramp_entries(runs, count):
    """One entry a sample and supply, with a value or None for each case."""
    entries = []
    for point in (point for run in runs for point in run.points):
        entry = {"sample": point.sample, "vdd": point.vdd, "messages": point.messages}
        for name in ("op_error_pct", "vref_end_mv"):
            values = point.values.get(name, [])
            if len(values) > count:
                raise RecordError(f"{point.folder}: {name} printed {len(values)} times, for {count} cases")
            entry[name] = values + [None] * (count - len(values))
        entries.append(entry)
    samples = {entry["sample"] for entry in entries if entry["sample"]}
    if len(samples) != RAMP_SAMPLES:
        raise RecordError(f"{', '.join(str(run.folder) for run in runs)}: {len(samples)} samples read, not {RAMP_SAMPLES}")
    return entries


def ramp_document(config, runs, cases, entries, reruns=()):
    supplies = sorted({entry["vdd"] for entry in entries})
    lines = section("Slow supply ramps on the mismatch samples", "=")
    lines += paragraph(
        f"The slow_ramp bench ({ramp_bench.DECK}) ramps the rectifier's source linearly from 0 V in 1 ms and in 100 us",
        f"at {RAMP_CORNER}, with VREF unloaded and no ripple, and reads VREF averaged",
        "from 3.0 to 3.2 ms after the end of the ramp against the released DC operating point at the same codes.",
        f"It runs here at sources of {' and '.join(f'{vdd:g} V' for vdd in supplies)} on the {RAMP_SAMPLES} mismatch samples",
        f"that signoff draws for a row with samples (seeds 1 to {RAMP_SAMPLES}) and on the nominal sample (0).",
        "op_error_pct is the distance of VREF from that operating point, and a part left in another state reads",
        "tens of percent.")
    lines += paragraph(provenance("slow-ramp-samples", runs, config.get("library", {}).get("cells", [])))
    bounds = "; ".join(dict.fromkeys(limit_text(row) for row in limits(config).get("slow_ramp.op_error_pct", [])))
    lines += section("Worst samples")
    rows = []
    for vdd in supplies:
        for index, case in enumerate(cases):
            chosen = [{"sample": entry["sample"], "value": entry["op_error_pct"][index]}
                      for entry in entries if entry["vdd"] == vdd and entry["sample"]]
            found, missing = worst(chosen, "value", largest=True)
            text = "none" if found is None else f"{number(found['value'])} (sample {found['sample']})"
            gaps = ", ".join(str(entry["sample"]) for entry in missing)
            rows.append([f"{vdd:g}", case_text(case), bounds, text, gaps or "none"])
    lines += table(["Source (V)", "Case", "Limit (%)", "Worst op_error_pct", "Samples with no value"], rows)

    lines += section("Every sample")
    lines += paragraph("op_error_pct in % for each case, in the order "
                       + ", ".join(f"({number + 1}) {case_text(case)}" for number, case in enumerate(cases)) + ".")
    header = ["Sample"] + [f"{vdd:g} V, ({number + 1})" for vdd in supplies for number in range(len(cases))]
    rows = []
    for sample in sorted({entry["sample"] for entry in entries}):
        row = [str(sample)]
        for vdd in supplies:
            match = [entry for entry in entries if entry["sample"] == sample and entry["vdd"] == vdd]
            row += [number(value) for value in match[0]["op_error_pct"]] if match else ["not run"] * len(cases)
        rows.append(row)
    lines += table(header, rows)

    lines += section("Transients run again")
    transients = len({(entry["sample"], entry["vdd"]) for entry in entries}) * len(cases)
    if not reruns:
        lines += [f"Every one of the {transients} ramp transients ran through at its first largest step.", ""]
    else:
        reruns = sorted(set(reruns))
        stopped = len({(sample, vdd, case) for sample, vdd, case, _ in reruns})
        lines += paragraph(
            f"{stopped} of the {transients} ramp transients stopped with \"timestep too small\" and ran again at a",
            "smaller largest step, in a run of their own (tb/ramp_bench.py); their figures above come from the",
            "run that completed. Each row is one stop.")
        lines += table(["Sample", "Source (V)", "Case", "Largest step of the run that stopped"],
                       [[str(sample), f"{vdd:g}", case_text(case), step]
                        for sample, vdd, case, step in reruns])

    failed = [entry for entry in entries if None in entry["op_error_pct"] or entry["messages"]]
    return lines + failures(runs, failed, ("vdd", "Source (V)"), "Every run completed with all its figures.")


# the node shunt

SHUNT_BENCHES = ("whole", "psrr", "trim")


def shunt_runs():
    for corner in SHUNT_CORNERS:
        for bench in SHUNT_BENCHES:
            at = (("vdd", SUPPLIES),) if bench == "psrr" else ()
            for shunted in (True, False):
                yield bench, corner, at, shunted, RUNS / "shunt" / ("with" if shunted else "without") / corner / bench


def shunt(simulating, jobs):
    config = configuration(CONFIG)
    copy = RUNS / "shunt" / "vref_noshunt.toml"
    if simulating:
        (ROOT / copy).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / copy).write_text(without_shunt((ROOT / CONFIG).read_text()))
        simulate_all([(CONFIG if shunted else copy, bench, corner, out, "shunt", at, 0)
                      for bench, corner, at, shunted, out in shunt_runs()], jobs)
    runs = {(bench, corner, shunted): read_run(out, config) for bench, corner, _, shunted, out in shunt_runs()}
    write("doc/shunt.rst", shunt_document(config, runs))
    return list(runs.values())


def shunt_figures(run, bench):
    """(label, value) pairs of the figures that the record compares."""
    if bench == "whole":
        return [("vref_mv", first(run, "vref_mv"))]
    if bench == "trim":
        values = [value for point in run.points for value in point.values.get("tc_ppm", [])]
        return [("tc_ppm, worst of the supplies", None if not values or None in values else max(values))]
    pairs = []
    for vdd in SUPPLIES:
        points = [point for point in run.points if math.isclose(point.vdd, vdd)]
        values = [value for point in points for value in point.values.get("psrr_dc_db", [])]
        # a code set whose measure failed prints nothing, so the first value is the nominal one only on a clean run
        clean = points and not any(point.messages for point in points)
        nominal = values[0] if values and clean else None
        least = None if not values or None in values else min(values)
        pairs += [(f"psrr_dc_db at {vdd:.1f} V, nominal codes", nominal), (f"psrr_dc_db at {vdd:.1f} V, worst code set", least)]
    return pairs


def first(run, name):
    values = [value for point in run.points for value in point.values.get(name, [])]
    return values[0] if values else None


def shunt_document(config, runs):
    option = re.search(r"rshunt=\S+?(?=[\s\"])", (ROOT / CONFIG).read_text())
    lines = section("The node shunt", "=")
    lines += paragraph(
        f"Every bench runs with ``{option[0] if option else 'rshunt'}`` in the simulator options, a 100 GOhm",
        "shunt from every node to ground, because the transient operating point stalls at -40 C without it.",
        "The shunts draw current from the resistor strings and can move VREF, the supply rejection and the",
        "trimmed temperature coefficient. The table compares runs of the same benches with the configuration",
        "as it is and with a copy whose options leave rshunt out, made from it at the time of the run",
        f"(``{RUNS}/shunt/vref_noshunt.toml``). The psrr bench prints the nominal codes first, and the trim",
        "bench trims the nominal sample.")
    lines += paragraph(provenance("shunt", list(runs.values()), config.get("library", {}).get("cells", [])))
    lines += section("Figures")
    rows = []
    for corner in SHUNT_CORNERS:
        for bench in SHUNT_BENCHES:
            shunted = dict(shunt_figures(runs[bench, corner, True], bench))
            bare = dict(shunt_figures(runs[bench, corner, False], bench))
            for label in shunted:
                with_value, without_value = shunted[label], bare.get(label)
                change = "none" if with_value is None or without_value is None else number(with_value - without_value)
                rows.append([corner, bench, label, number(with_value), number(without_value), change])
    lines += table(["Corner", "Bench", "Figure", "With rshunt", "Without", "Change"], rows)

    lines += section("Failures")
    failed = [(key, run) for key, run in runs.items() if run.failed]
    if not failed:
        lines += ["Every run with and without the shunt completed.", ""]
    else:
        lines += ["A run without an operating point prints no figures, and its values above read none.", ""]
        lines += table(["Corner", "Bench", "Shunt", "Message"],
                       [[corner, bench, "with" if shunted else "without", failure_text(run)]
                        for (bench, corner, shunted), run in failed])
    return lines


# command line

RECORDS = {"crossings": crossings, "startup-samples": startup_samples, "shunt": shunt,
           "slow-ramp-samples": ramp_samples}


def main(argv=None):
    parser = argparse.ArgumentParser(description="records too long for CI")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--from-runs", action="store_true", help="write the document from the runs already in build/records")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="cores for each signoff sim, at most 8")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 8:
        parser.error("-j takes 1 to 8")
    try:
        runs = RECORDS[args.record](not args.from_runs, args.jobs)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    failed = [run for run in runs if run.failed]
    if failed:
        print(f"records: {len(failed)} of {len(runs)} runs failed, and are listed in the document", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
