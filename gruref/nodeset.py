"""Copy of a run's deck that starts its operating point from a printed solution.

The benches reach the working state once, by a supply-ramp power-up transient, and take every
operating point from a DC solve seeded with that state. The copy written here has the deck's
netlist, a .nodeset at every node of the printed solution, and a control block that marks every
npn13G2 off for the first iterations. ngspice then finds the state by a plain Newton solve.

Two things make the copy necessary. ngspice's VBIC keeps the capacitor companion conductances of
the last transient step in its small-signal state, and the load before an AC or noise analysis
does not refresh them, so small-signal analyses must run in a fresh circuit. And VBIC starts each
junction at its critical voltage in the first iteration of a DC solve: an npn13G2 with all four
terminals on one net (the core's dummies) then never converges at some temperatures (25 to 35 C
and above 45 C at typical), and the solve falls back on gmin stepping or a transient. Off only
moves that first guess to zero bias, the solution itself is untouched, and the seeded nodes hold
the active devices at the power-up state meanwhile.
"""

import argparse
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
BIPOLAR = re.compile(r"^(q\.[^#\s]+)#")


def read_solution(path):
    """Node voltages from `print all` output, leaving out branch currents, device-internal nodes
    and the time of a transient's last point."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable line {line!r}")
        name, text = match.groups()
        if "#" in name or "(" in name or name == "time":
            continue
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} has no number ({text!r})") from None
        if value != value:
            raise ValueError(f"{path}: {name} is NaN")
        nodes[name] = value
    if not nodes:
        raise ValueError(f"{path}: no node voltages")
    return nodes


def bipolar_devices(path):
    """The VBIC instances whose internal nodes the solution lists, in order of appearance."""
    devices = []
    for line in Path(path).read_text().splitlines():
        match = BIPOLAR.match(line.strip())
        if match and match.group(1) not in devices:
            devices.append(match.group(1))
    return devices


def netlist_only(deck_text):
    """The deck without its .control block and .end, which the copy writes again."""
    kept = []
    inside = False
    for line in deck_text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
            continue
        if word.startswith(".endc"):
            inside = False
            continue
        if inside or word == ".end":
            continue
        kept.append(line)
    if inside:
        raise ValueError("deck has a .control block with no .endc")
    return kept


def write_copy(deck, solution, out):
    nodes = read_solution(solution)
    lines = netlist_only(Path(deck).read_text())
    lines += [f".nodeset v({name})={value:.12g}" for name, value in nodes.items()]
    devices = bipolar_devices(solution)
    if devices:
        lines.append(".control")
        lines += [f"alter @{device}[off]=1" for device in devices]
        lines.append(".endc")
    lines.append(".end")
    Path(out).write_text("\n".join(lines) + "\n")
    return len(nodes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the run's deck")
    parser.add_argument("solution", help="`print all` output at the working state")
    parser.add_argument("out", help="deck copy to write")
    args = parser.parse_args(argv)
    try:
        count = write_copy(args.deck, args.solution, args.out)
    except (OSError, ValueError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    print(f"nodeset: {count} nodes into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
