"""Copy of a run's deck that starts its operating point from the last point of a transient.

The benches reach the working state once, by a power-up transient with a supply ramp, and take
every operating point from a DC solve seeded with that state. The copy has the deck's netlist, a
.nodeset at every node of the transient's last point, and a control block that marks every
npn13G2 off.

ngspice's VBIC keeps the capacitor conductances of the last transient step in its small-signal
state, so small-signal analyses must run in a fresh circuit. VBIC also starts every junction at
its critical voltage in the first iteration of a DC solve, and an npn13G2 with all four terminals
on one net (the core's dummies) then never converges at 25 to 35 C and 50 to 85 C at typical.
Off starts its junctions at zero bias instead and changes nothing else, while the nodesets hold
the working devices at the power-up state.

The copy leaves some nodes without a nodeset: by default the drawn core's unnamed extracted nets
(net_), which join resistor units only, and the resistor units' own inner nodes (x); --free
names other prefixes instead. While nodesets hold, ngspice's matrix load (CKTload) also treats
the row of each nodeset node, and with all 1,745 nodes of the drawn core seeded one load took
about 1 s, against 11 ms in a transient step (run sp1, psrr at tt). The core's named nets stay
seeded: nq2 of the bipolar array, the switch nodes sbot and tb0 to tb5, and the core's ports as
nets of the top level. Seeding the core's ports alone and freeing nq2 and the switch nodes sent
the solve at 1.14 V to gmin stepping at tt, 0.50 V range, and the first solve at slow_cold,
0.80 V range (run sp2). The three solves of the psrr bench then took 10 to 14 Newton iterations
each, with 1.2 to 2.9 s of matrix loads against 10.2 s, on the same VREF within 0.1 uV (run sp3).
"""

import argparse
import re
import sys
from pathlib import Path

NODE = re.compile(r"^v\((.+)\)$")
BIPOLAR = re.compile(r"^v\((q\.[^#]+)#.+\)$")
# nodes left unseeded unless --free names others (see above)
FREE = ("xdut.xcore.net_", "xdut.xcore.x")


def read_raw(path):
    """Names and values of the last point of an ASCII raw file."""
    lines = Path(path).read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise ValueError(f"{path}: no variables, not an ASCII raw file")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: flags {header.get('Flags')!r}, a real transient was expected")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: unreadable variable or point count") from None
    if points < 1:
        raise ValueError(f"{path}: no points")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(names)):
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1])
    rest = lines[index + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise ValueError(f"{path}: no values, or an ASCII raw file was expected")

    # every point is its index, then one value a line
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path}: {len(words)} entries where {points * (count + 1)} were expected")
    last = words[-count:]
    if words[-count - 1] != str(points - 1):
        raise ValueError(f"{path}: the last point is not numbered {points - 1}")
    try:
        values = [float(word) for word in last]
    except ValueError:
        raise ValueError(f"{path}: non-numeric value in the last point") from None
    return dict(zip(names, values))


def read_solution(path):
    """Node voltages at the last point of a raw file, leaving out branch currents and
    device-internal nodes."""
    nodes = {}
    for name, value in read_raw(path).items():
        match = NODE.match(name)
        if not match or "#" in name:
            continue
        if value != value:
            raise ValueError(f"{path}: {name} is NaN")
        nodes[match.group(1)] = value
    if not nodes:
        raise ValueError(f"{path}: no node voltages")
    return nodes


def bipolar_devices(path):
    """The VBIC instances whose internal nodes the raw file lists, in order of appearance."""
    devices = []
    for name in read_raw(path):
        match = BIPOLAR.match(name)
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


def write_copy(deck, solution, out, free=()):
    nodes = {name: value for name, value in read_solution(solution).items()
             if not any(name.startswith(prefix) for prefix in free)}
    if not nodes:
        raise ValueError(f"{solution}: every node is under {', '.join(free)}")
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
    parser.add_argument("solution", help="ASCII raw file whose last point is the working state")
    parser.add_argument("out", help="deck copy to write")
    parser.add_argument("--free", action="append", metavar="PREFIX",
                        help="leave the nodes whose names start with PREFIX unseeded (repeatable; "
                             f"default {' and '.join(FREE)})")
    args = parser.parse_args(argv)
    try:
        count = write_copy(args.deck, args.solution, args.out, args.free or FREE)
    except (OSError, ValueError) as error:
        print(f"nodeset: {error}", file=sys.stderr)
        return 1
    print(f"nodeset: {count} nodes into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
