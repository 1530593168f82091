#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

from trim_bench import BenchError, environment

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tb/psrr.spice"

# The trim pins and the core's copies of them follow the codes. A nodeset there would hold the switches at
# the codes of the first run, and Newton then fails at the end codes.
TRIM_NODE = re.compile(r"(slope|mag)\d")

# lines of ngspice's that void a run
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")

# The first run solves with KLU, in about half the time, and ends its transient operating point here,
# where the configuration's runs take 300 us. Every operating point of the second run comes from Newton,
# so the first needs only to be past the start-up, which the startup bench shows within 89 us on every
# mismatch sample at ss_cold, -40 C. Source stepping is left out of it, because with KLU it failed at
# tt, ss_cold and ff_hot alike, after about 10 s at tt. Where KLU fails, the first run is made again
# exactly as configured.
SEED_TRANSIENT_S = 150e-6

SEED_CONTROL = """.control
{optran}set filetype=ascii
op
write seed.raw
.endc"""



def split(text):
    """The title, the circuit lines and the control block of a deck."""
    lines = text.rstrip().splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise BenchError(f"{DECK} has no .control block") from None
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


def seed_optran():
    """The configuration's optran command with the final time of the first run."""
    spiceinit = Path(environment("SPICE_USERINIT_DIR")) / ".spiceinit"
    for line in spiceinit.read_text().splitlines():
        words = line.split()
        if words and words[0] == "optran" and len(words) == 7:
            # source stepping stays on: at ff_hot it converges at once, where the transient takes minutes
            words[5] = f"{SEED_TRANSIENT_S:g}"
            return " ".join(words) + "\n"
    return ""


def seed_point(folder, title, circuit):
    """The operating point at the deck's own codes."""
    seed = folder / "seed.raw"
    attempts = (("psrr_seed_klu", [".option klu"], seed_optran(), False), ("psrr_seed", [], "", True))
    for name, extra, optran, last in attempts:
        seed.unlink(missing_ok=True)
        deck = compose(folder / f"{name}.spice", title, circuit, SEED_CONTROL.format(optran=optran), extra)
        if simulate(deck, show=last) and seed.is_file():
            return operating_point(seed)
        if not last:
            print(f"psrr bench: no operating point with KLU, see {name}.log; solved again as configured",
                  file=sys.stderr, flush=True)
    raise BenchError(f"no operating point at the codes of {DECK.name}")


def operating_point(path):
    """The node voltages of an ascii raw file of one point."""
    text = path.read_text()
    header, _, values = text.partition("\nValues:\n")
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    numbers = [float(word) for word in values.split()[1:]]
    if not names or len(numbers) != len(names):
        raise BenchError(f"{path} holds {len(numbers)} values of {len(names)} vectors")
    return {name[2:-1]: value for name, value in zip(names, numbers) if name.startswith("v(") and name.endswith(")")}


def nodesets(voltages):
    return [f".nodeset v({node})={volts:.15g}" for node, volts in sorted(voltages.items())
            if "#" not in node and not TRIM_NODE.match(node.rsplit(".", 1)[-1])]


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        title, circuit, control = split(DECK.read_text())

        # The first run solves the operating point at the deck's own codes. Newton cannot start from that
        # solution within one run, because its first iteration from a converged state returns nan on this
        # circuit and every ac run overwrites the solution. A nodeset is part of the circuit, so the second
        # run holds the nodes at the first run's solution and each code set converges by Newton.
        held = nodesets(seed_point(folder, title, circuit))
        if not held:
            raise BenchError("the first run gives no node to hold")
        if not simulate(compose(folder / "psrr.spice", title, circuit, control, held)):
            raise BenchError("the run of the code sets failed")
    except (BenchError, OSError, ValueError) as error:
        print(f"psrr bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
