"""Copy of a run's deck that starts its operating point from a printed solution.

ngspice's VBIC keeps the capacitor companion conductances of its last transient step in its
small-signal state, and the load before an AC or noise analysis does not refresh them. After the
power-up transient that reaches the working state (optran), every npn13G2 therefore carries an extra
gpi and gmu of about C / step, and the phase margin and noise follow the step. The copy written here
has no control block and a .nodeset at every node of the transient's solution, so that ngspice finds
the same state by a DC solve and the small-signal analyses see DC conductances only.
"""

import argparse
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_solution(path):
    """Node voltages from `print all` output, leaving out branch currents and device-internal nodes."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise ValueError(f"{path}: unreadable line {line!r}")
        name, text = match.groups()
        if "#" in name or "(" in name:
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
    lines.append(".end")
    Path(out).write_text("\n".join(lines) + "\n")
    return len(nodes)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", help="the run's deck")
    parser.add_argument("solution", help="`print all` output after the power-up transient")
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
