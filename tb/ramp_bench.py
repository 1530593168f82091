#!/usr/bin/env python3
"""Runs tb/slow_ramp.spice for each code set: once for the released operating point, then once for
each slow ramp, each in its own ngspice run, and prints VREF after each ramp against that point.

    python3 tb/ramp_bench.py
"""
import re
import sys
from pathlib import Path

from seeded_bench import ROOT, compose, simulate, split, with_values
from trim_bench import BenchError, environment

DECK = "tb/slow_ramp.spice"

# (slope, mag): the codes that the trim procedure gives mismatch sample 23 at ss_cold, and the nominal codes
CODES = [(10, 3), (8, 13)]
RAMPS = ["100u", "1m"]

# A device model can return nan at a long time step through the lowest supplies of a ramp, near
# 0.45 V on the pin, where the series keeper of vref_start has every device off and its inner nodes
# float; the transient then stops with "timestep too small" at the same time point whatever the
# iteration limit, gmin or reltol. The fixture's ramp in pieces keeps those steps short, and a ramp
# that still stops runs again with a smaller largest step, which takes it along other time points.
STEPS = ["10u", "3u", "1u"]

FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def figure(log, name):
    """The one value that a run printed under name."""
    found = [value for key, value in FIGURE.findall(log) if key == name]
    if len(found) != 1:
        raise BenchError(f"the run printed {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the run printed {name} = {found[0]}") from None


def error_pct(vref_mv, op_mv):
    """VREF after the ramp against the released operating point, in % of the latter."""
    if op_mv <= 0:
        raise BenchError(f"released operating point at {op_mv} mV")
    return 100 * abs(vref_mv - op_mv) / op_mv


def cases():
    """(slope, mag, ramp) of every op_error_pct that the bench prints, in order."""
    return [(slope, mag, ramp) for slope, mag in CODES for ramp in RAMPS]


def run(folder, title, circuit, control, name, show, **values):
    deck = compose(folder / f"{name}.spice", title, with_values(circuit, **values), control)
    passed = simulate(deck, show)
    return passed, deck.with_suffix(".log").read_text()


def main(argv):
    try:
        if len(argv) != 1:
            raise BenchError("takes no arguments: python3 tb/ramp_bench.py")
        folder = Path(environment("SIGNOFF_DIR"))
        title, circuit, control = split((ROOT / DECK).read_text(), DECK)
        for slope, mag in CODES:
            codes = f"slope{slope}_mag{mag}"
            passed, log = run(folder, title, circuit, control, f"{codes}_op", True,
                              slope=slope, mag=mag, released_op=1)
            if not passed:
                raise BenchError(f"SLOPE {slope}, MAG {mag}: no released operating point, see {codes}_op.log")
            op_mv = figure(log, "op_vref_mv")
            for ramp in RAMPS:
                for step in STEPS:
                    name = f"{codes}_ramp{ramp}_step{step}"
                    passed, log = run(folder, title, circuit, control, name, False,
                                      slope=slope, mag=mag, ramp_time=ramp, step_max=step, released_op=0)
                    if passed:
                        break
                    print(f"ramp bench: SLOPE {slope}, MAG {mag}, {ramp} ramp stopped at a largest step of {step}, "
                          f"see {name}.log", file=sys.stderr, flush=True)
                else:
                    raise BenchError(f"SLOPE {slope}, MAG {mag}, {ramp} ramp stopped at every step")
                print(f"op_error_pct = {error_pct(figure(log, 'vref_end_mv'), op_mv):.6g}", flush=True)
    except (BenchError, OSError) as error:
        print(f"ramp bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
