#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# step times and windows, matching tb/steps.spice
STEPS = {"core": (1, 8e-6), "cascode": (2, 25e-6)}
BASELINE = 3e-6
WINDOW = 15e-6
FINAL = 3e-6
SETTLE_FRACTION = 0.1
CODE_SETS = 5


class StepError(ValueError):
    pass


def read_columns(path):
    if not path.is_file():
        raise StepError(f"{path} is missing")
    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if header is None:
            header = words
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StepError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != len(header):
            raise StepError(f"{path}:{number}: {len(values)} values for {len(header)} columns")
        rows.append(values)
    if len(rows) < 10:
        raise StepError(f"{path} holds {len(rows)} rows")
    return [list(column) for column in zip(*rows)]


def mean_between(times, values, start, stop):
    chosen = [value for time, value in zip(times, values) if start <= time < stop]
    if not chosen:
        raise StepError(f"no samples between {start:g} and {stop:g} s")
    return sum(chosen) / len(chosen)


def ring(times, values, at):
    """Response of a loop node to a step disturbance at time at.

    Returns (ring, peak, settle): the largest excursion against the first peak's sign, as a fraction of
    that peak, the peak itself, and the time from the step until the node stays within a tenth of the peak.
    """
    if times[-1] < at + WINDOW:
        raise StepError(f"the run ends at {times[-1]:g} s, before {at + WINDOW:g} s")
    final = mean_between(times, values, at + WINDOW - FINAL, at + WINDOW)
    before = mean_between(times, values, at - BASELINE, at)
    window = [(time, value - final) for time, value in zip(times, values) if at <= time < at + WINDOW]
    peak_time, peak = max(window, key=lambda point: abs(point[1]))
    if abs(peak) <= 2 * abs(before - final) or peak == 0:
        raise StepError(f"no response to the step at {at:g} s: peak {peak:g} against a drift of {before - final:g}")
    after = [value for time, value in window if time > peak_time]
    opposite = max((-value if peak > 0 else value for value in after), default=0.0)
    outside = [time for time, value in window if abs(value) > SETTLE_FRACTION * abs(peak)]
    return max(opposite, 0.0) / abs(peak), peak, outside[-1] - at


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for index in range(CODE_SETS):
        columns = read_columns(folder / f"steps_{index}")
        if len(columns) != 4:
            raise StepError(f"steps_{index} has {len(columns)} columns, not time, pg, ng and vref")
        times = columns[0]
        for loop, (column, at) in STEPS.items():
            fraction, peak, settle = ring(times, columns[column], at)
            print(f"{loop}_ring_pct = {100 * fraction:.3f}")
            print(f"{loop}_peak_mv = {1e3 * peak:.4f}")
            print(f"{loop}_settle_us = {1e6 * settle:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StepError as error:
        print(f"steps: {error}", file=sys.stderr)
        sys.exit(1)
