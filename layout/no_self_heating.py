#!/usr/bin/env python3
"""Copy an extracted netlist with selft=0 on every npn13G2 instance."""

import re
import sys
from pathlib import Path

# The extraction carries only nx, so the kit's default self-heating comes back. At microamperes the
# rise is far below a millikelvin, and the thermal node of a dummy at zero power stalls the solver.
NPN = re.compile(r"^x\S*\s+(\S+\s+){4}npn13g2(\s|$)", re.IGNORECASE)


def convert(text):
    lines = []
    count = 0
    for line in text.splitlines():
        if NPN.match(line):
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                raise ValueError(f"selft already set: {line}")
            line = line.rstrip() + " selft=0"
            count += 1
        lines.append(line)
    if count == 0:
        raise ValueError("no npn13G2 instance found")
    return "\n".join(lines) + "\n", count


def main(argv):
    if len(argv) != 3:
        print("usage: no_self_heating.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        text, count = convert(Path(argv[1]).read_text())
    except (OSError, ValueError) as error:
        print(f"no_self_heating: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    print(f"no_self_heating: selft=0 on {count} npn13G2 instances", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
