#!/usr/bin/env python3
"""Runs a bench deck whose every operating point converges by Newton from nodesets.

    python3 tb/seeded_bench.py tb/psrr.spice

A first run finds the operating point at the deck's own codes, and the deck then runs with its own
.control block and a nodeset on every node of that point. The psrr, loops and steps benches solve an
operating point at each of their code sets, and as configured each is a transient operating point of
300 us, 40 to 55 s at ss_cold.
"""
import re
import subprocess
import sys
from pathlib import Path

from trim_bench import BenchError, environment

ROOT = Path(__file__).resolve().parent.parent

# The trim pins and the core's copies of them follow the codes. A nodeset there would hold the switches at
# the codes of the first run, and Newton then fails at the end codes.
TRIM_NODE = re.compile(r"(slope|mag)\d")

# lines of ngspice's that void a run
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")

# The first run powers the part up in a transient from zero, with the supply ramped over ramp_time by
# the fixture, and keeps its last point. Every operating point of the second run comes from Newton, so
# the first needs only to be past the start-up, which the startup bench shows within 80 us on every
# mismatch sample at ss_cold, -40 C. At ss_cold, 1.0 V, sample 1 this took 20 s where the configured
# transient operating point with KLU took 38 s, and the second run's figures agreed within 0.03 dB
# away from the rejection's null. KLU is not used: on the same point its ac solution read the DC
# rejection 1.3 dB above a central difference of two operating points 10 mV apart, where the default
# solver read it 0.3 dB above. Where the transient fails, the first run is made again as configured.
SEED_STEP_S = 2.5e-6
SEED_STOP_S = 100e-6
SEED_KEPT_S = 3e-6

SEED_TRANSIENT = f""".control
set filetype=ascii
tran {SEED_STEP_S:g} {SEED_STOP_S:g} {SEED_STOP_S - SEED_KEPT_S:g} {SEED_STEP_S:g} uic
write seed.raw
.endc"""

SEED_CONFIGURED = """.control
set filetype=ascii
op
write seed.raw
.endc"""

PARAMETER = re.compile(r"(?i)^\s*\.(param|csparam)\s+(\w+)\s*=")


def split(text, name="the deck"):
    """The title, the circuit lines and the control block of a deck."""
    lines = text.rstrip().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise BenchError(f"{name} has no .control block") from None
    circuit = [line for line in lines[1:start] if line.strip().lower() != ".end"]
    return lines[0], circuit, "\n".join(lines[start:end + 1])


def rooted(line):
    """An include of the deck with its path from the project's root, since the runs are in their own folder."""
    match = re.match(r"(?i)(\s*\.include\s+)(\S+)\s*$", line)
    if match and not Path(match[2]).is_absolute():
        return f"{match[1]}{ROOT / match[2]}"
    return line


def compose(path, title, circuit, control, extra=()):
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [rooted(line) for line in circuit] + list(extra) + [control, ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(deck, show=True):
    """Run ngspice on a deck in its folder. Returns whether it ran without a failure, and prints its output."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    deck.with_suffix(".log").write_text(done.stdout)
    passed = done.returncode == 0 and not FAILURE.search(done.stdout)
    if show or passed:
        print(done.stdout, end="", flush=True)
    return passed


def with_values(circuit, **values):
    """The circuit lines with the given parameters in place of the deck's."""
    lines, seen = [], set()
    for line in circuit:
        match = PARAMETER.match(line)
        if match and match[2].lower() in values:
            name = match[2].lower()
            seen.add(name)
            line = f".{match[1].lower()} {name} = {values[name]}"
        lines.append(line)
    if seen != set(values):
        raise BenchError(f"the deck sets no {', '.join(sorted(set(values) - seen))}")
    return lines


def ramped(circuit):
    """The circuit lines with the fixture's supply ramp switched on."""
    return with_values(circuit, ramp_on=1)


def seed_point(folder, title, circuit):
    """The node voltages at the deck's own codes, from which Newton solves every code set."""
    seed = folder / "seed.raw"
    attempts = (("seed", ramped(circuit), SEED_TRANSIENT, False),
                ("seed_configured", circuit, SEED_CONFIGURED, True))
    for name, lines, control, last in attempts:
        seed.unlink(missing_ok=True)
        deck = compose(folder / f"{name}.spice", title, lines, control)
        if simulate(deck, show=last) and seed.is_file():
            return operating_point(seed)
        if not last:
            print(f"seeded bench: the power-up transient failed, see {name}.log; solved again as configured",
                  file=sys.stderr, flush=True)
    raise BenchError("no operating point at the deck's own codes")


def operating_point(path):
    """The node voltages at the last point of an ascii raw file."""
    text = path.read_text()
    header, _, values = text.partition("\nValues:\n")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", header)
    words = values.split()
    # each point is its index, then one value a vector
    if not names or not points or int(points[1]) < 1 or len(words) != int(points[1]) * (len(names) + 1):
        raise BenchError(f"{path} holds {len(words)} words, not {points[1] if points else 'a count of'} points "
                         f"of {len(names)} vectors")
    numbers = [float(word) for word in words[-len(names):]]
    return {name[2:-1]: value for name, value in zip(names, numbers) if name.startswith("v(") and name.endswith(")")}


def nodesets(voltages):
    return [f".nodeset v({node})={volts:.15g}" for node, volts in sorted(voltages.items())
            if "#" not in node and not TRIM_NODE.match(node.rsplit(".", 1)[-1])]


def main(argv):
    try:
        if len(argv) != 2:
            raise BenchError("give the deck, as in python3 tb/seeded_bench.py tb/psrr.spice")
        deck = ROOT / argv[1]
        folder = Path(environment("SIGNOFF_DIR"))
        title, circuit, control = split(deck.read_text(), deck.name)

        # The first run solves the operating point at the deck's own codes. Newton cannot start from that
        # solution within one run, because its first iteration from a converged state returns nan on this
        # circuit and every analysis overwrites the solution. A nodeset is part of the circuit, and survives
        # a reset, so the second run holds the nodes at the first run's solution and each code set converges
        # by Newton.
        held = nodesets(seed_point(folder, title, circuit))
        if not held:
            raise BenchError("the first run gives no node to hold")
        if not simulate(compose(folder / deck.name, title, circuit, control, held)):
            raise BenchError(f"the run of {deck.name} failed")
    except (BenchError, OSError, ValueError) as error:
        print(f"seeded bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
