import argparse
import csv
import io
import math
import sys
from pathlib import Path

from .design import DESIGN
from .procedure import TrimError, trim, where

COLUMNS = ("temp_c", "vdd", "slope", "mag", "vref_mv")

# exit statuses
TRIMMED = 0
REFUSED = 1
BAD_INPUT = 2
NEEDS_READING = 3

DESCRIPTION = """\
Trims one part with the production procedure (vreftrim/procedure.py). The procedure reads VREF at
27 and 85 C and the trim supply of 1.2 V, fits SLOPE and then MAG, and reads every point twice.
"""

EPILOG = f"""\
replay file:
  A CSV file with the header {','.join(COLUMNS)} and one reading a row:
    temp_c    temperature in C
    vdd       supply in V
    slope     SLOPE code, {DESIGN.slope_min} to {DESIGN.slope_max}
    mag       MAG code, {DESIGN.mag_min} to {DESIGN.mag_max}
    vref_mv   VREF in mV
  The columns may come in any order. Rows are counted as lines of the file, the header being row 1,
  and blank lines are skipped. A point that the procedure reads more than once takes its rows in
  file order, one a reading. A file that holds only the header asks for the first reading.

line protocol (--serve):
  The command writes one line a request on standard output and reads one line a reading on
  standard input:
    measure TEMP_C VDD SLOPE MAG   out, for example "measure 27 1.2 4 13"
    VREF_MV                        in, for example "448.312"
  When the part is trimmed, it writes the procedure's figures and then the codes to program:
    figure NAME VALUE              for example "figure vref_trimmed_mv 450.1234"
    program SLOPE MAG              for example "program 9 14", always the last line
  --replay writes the same lines: the figures and the program line for a trimmed part, or the
  measure line of the next reading that the procedure needs and that the file lacks.

readings refused:
  A reading must be a number from {DESIGN.plausible_low_mv:g} to {DESIGN.plausible_high_mv:g} mV, the procedure's plausible band, which holds
  every working part before and after trim. Every reading of one point must agree with the others
  within the repeat tolerance of {DESIGN.repeat_tolerance_mv:g} mV. A replay file must use every row it holds, so a
  reading at a point that the procedure never took is refused. An empty reading, a reading that is
  not a number or out of the band, codes out of range, a wrong set of columns and an empty file end
  the run with a message on standard error that names the row (or input line) and the point, and
  no program line is written.

exit status:
  {TRIMMED}  trimmed, the program line was written
  {REFUSED}  the procedure cannot trim the part
  {BAD_INPUT}  wrong input: usage, file, columns or a reading
  {NEEDS_READING}  --replay only, the file lacks the reading named on the measure line
"""


class InputError(ValueError):
    pass


class NeedReading(Exception):
    def __init__(self, point, held):
        super().__init__(f"no reading left at {where(*point)}")
        self.point = point
        self.held = held


def request(point):
    temp_c, vdd, slope, mag = point
    return f"measure {temp_c:g} {vdd:g} {slope} {mag}"


def number_text(value):
    short = f"{value:g}"
    return short if float(short) == value else repr(value)


def finite(text, name):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{name} {text!r} is not a finite number")
    return value


def code(text, name, low, high):
    try:
        value = int(text)
    except ValueError:
        raise InputError(f"{name} code {text!r} is not an integer") from None
    if not low <= value <= high:
        raise InputError(f"{name} code {value} is outside {low} to {high}")
    return value


def reading(text, design=DESIGN):
    if not text:
        raise InputError("the reading is missing")
    value = finite(text, "the reading")
    if not design.plausible_low_mv <= value <= design.plausible_high_mv:
        raise InputError(f"the reading {value:.3f} mV is outside {design.plausible_low_mv:g} to "
                         f"{design.plausible_high_mv:g} mV, which no working part reads")
    return value


class Repeats:
    def __init__(self, design=DESIGN):
        self.design = design
        self.seen = {}

    def add(self, point, label, value):
        earlier = self.seen.setdefault(point, [])
        for other_label, other in earlier:
            spread = abs(value - other)
            if spread > self.design.repeat_tolerance_mv:
                raise InputError(f"the reading {value:.3f} mV differs from {other:.3f} mV at {other_label} by "
                                 f"{spread:.3f} mV, more than the repeat tolerance of {self.design.repeat_tolerance_mv:g} mV")
        earlier.append((label, value))


class Replay:
    def __init__(self, path, design=DESIGN):
        self.path = Path(path)
        self.design = design
        self.rows = {}
        self.taken = {}
        self.load()

    def load(self):
        try:
            text = self.path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise InputError(f"{self.path} cannot be read ({error})") from None
        reader = csv.reader(io.StringIO(text))
        try:
            records = [(reader.line_num, fields) for fields in reader if any(field.strip() for field in fields)]
        except csv.Error as error:
            raise InputError(f"{self.path} row {reader.line_num}: {error}") from None
        if not records:
            raise InputError(f"{self.path} is empty, not even the header {','.join(COLUMNS)} is there")

        header_row, header = records[0]
        names = [name.strip() for name in header]
        if sorted(names) != sorted(COLUMNS):
            raise InputError(f"{self.path} row {header_row}: the columns are {','.join(names)}, "
                             f"not {','.join(COLUMNS)}")
        index = {name: names.index(name) for name in COLUMNS}

        repeats = Repeats(self.design)
        for row, fields in records[1:]:
            place = f"{self.path} row {row}"
            if len(fields) != len(names):
                raise InputError(f"{place}: {len(fields)} fields, not the {len(names)} of {','.join(names)}")
            field = {name: fields[index[name]].strip() for name in COLUMNS}
            point = self.point(field, place)
            try:
                value = reading(field["vref_mv"], self.design)
                repeats.add(point, f"row {row}", value)
            except InputError as error:
                raise InputError(f"{place}, {where(*point)}: {error}") from None
            self.rows.setdefault(point, []).append((row, value))

    def point(self, field, place):
        design = self.design
        try:
            return (finite(field["temp_c"], "temp_c"), self.supply(field["vdd"]),
                    code(field["slope"], "SLOPE", design.slope_min, design.slope_max),
                    code(field["mag"], "MAG", design.mag_min, design.mag_max))
        except InputError as error:
            raw = ", ".join(f"{name} {field[name]!r}" for name in COLUMNS[:4])
            raise InputError(f"{place} ({raw}): {error}") from None

    @staticmethod
    def supply(text):
        value = finite(text, "vdd")
        if value <= 0:
            raise InputError(f"vdd {value:g} V is not a positive supply")
        return value

    def read(self, temp_c, vdd, slope, mag):
        point = (float(temp_c), float(vdd), slope, mag)
        rows = self.rows.get(point, [])
        used = self.taken.get(point, 0)
        if used >= len(rows):
            raise NeedReading(point, len(rows))
        self.taken[point] = used + 1
        return rows[used][1]

    def unused(self):
        left = [(row, point) for point, rows in self.rows.items() for row, _ in rows[self.taken.get(point, 0):]]
        return sorted(left)


class Serve:
    def __init__(self, source, sink, design=DESIGN):
        self.source = source
        self.sink = sink
        self.design = design
        self.line = 0
        self.repeats = Repeats(design)

    def read(self, temp_c, vdd, slope, mag):
        point = (float(temp_c), float(vdd), slope, mag)
        try:
            self.sink.write(request(point) + "\n")
            self.sink.flush()
        except OSError as error:
            raise InputError(f"the request for {where(*point)} cannot be written ({error})") from None
        text = self.source.readline()
        if not text:
            raise InputError(f"the input ended before the reading at {where(*point)}")
        self.line += 1
        place = f"input line {self.line}"
        try:
            value = reading(text.strip(), self.design)
            self.repeats.add(point, place, value)
        except InputError as error:
            raise InputError(f"{place}, {where(*point)}: {error}") from None
        return value


def figures(result):
    return [
        ("vref_untrimmed_mv", f"{result.untrimmed_mv:.4f}"),
        ("chord_per_code_mv", f"{result.chord_per_code_mv:.4f}"),
        ("room_per_code_mv", f"{result.room_per_code_mv:.4f}"),
        ("chord_target_mv", f"{result.chord_target_mv:.4f}"),
        ("first_slope_code", str(result.first_slope)),
        ("first_mag_code", str(result.first_mag)),
        ("vref_trimmed_mv", f"{result.vref_mv:.4f}"),
    ]


def write_readings(path, readings):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for entry in readings:
            value = "" if entry.value_mv is None else repr(float(entry.value_mv))
            writer.writerow([number_text(entry.temp_c), number_text(entry.vdd), entry.slope, entry.mag, value])


def parser():
    result = argparse.ArgumentParser(prog="python3 -m vreftrim", description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    mode = result.add_mutually_exclusive_group(required=True)
    mode.add_argument("--replay", metavar="FILE", help="trim from the readings in FILE, a CSV file described below")
    mode.add_argument("--serve", action="store_true", help="trim through the line protocol on standard input and output")
    return result


def main(argv=None, stdin=None, stdout=None, stderr=None):
    stdin = stdin or sys.stdin
    stdout = stdout or sys.stdout
    stderr = stderr or sys.stderr
    arguments = parser().parse_args(argv)

    def complain(message, status):
        print(f"vreftrim: {message}", file=stderr)
        return status

    try:
        tester = Replay(arguments.replay) if arguments.replay else Serve(stdin, stdout)
        result = trim(tester)
        if arguments.replay:
            left = tester.unused()
            if left:
                row, point = left[0]
                return complain(f"{arguments.replay} row {row}, {where(*point)}: the procedure took no such reading "
                                f"({len(left)} rows unused), so the file does not hold this part's trim", BAD_INPUT)
    except InputError as error:
        return complain(error, BAD_INPUT)
    except TrimError as error:
        cause = error.__cause__
        if isinstance(cause, NeedReading):
            print(request(cause.point), file=stdout)
            return complain(f"{arguments.replay} lacks reading {cause.held + 1} at {where(*cause.point)}", NEEDS_READING)
        if isinstance(cause, InputError):
            return complain(cause, BAD_INPUT)
        return complain(f"the part cannot be trimmed: {error}", REFUSED)

    for name, value in figures(result):
        print(f"figure {name} {value}", file=stdout)
    print(f"program {result.slope} {result.mag}", file=stdout)
    stdout.flush()
    return TRIMMED
