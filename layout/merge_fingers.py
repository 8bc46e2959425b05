#!/usr/bin/env python3
"""Copy an extracted netlist with parallel MOS fingers merged and all-one-net dummies dropped.

The extraction writes each finger of a MOS as its own instance: the trim switches of the core are
70 fingers of 20 um each, 430 PSP instances on 14 distinct nets. Fingers with the same four nets
and the same parameters become one instance with m = their count. That is exact at every corner,
and in mismatch too, because the kit scales each MOS instance's delvto and factuo by 1/sqrt(m*w*l),
the spread of the mean of m fingers. The npn13G2 arrays stay one instance per emitter, because the
kit draws one emitter-area factor per instance and does not scale it by m.

A dummy whose terminals are all on one net carries no current and is dropped: the rhigh and
npn13G2 dummies at the ends of the core's arrays, whose models are evaluated at every iteration.
"""

import sys
from collections import Counter
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# model name: number of terminals before it
DUMMIES = {"rhigh": 3, "rppd": 3, "rsil": 3, "npn13g2": 4}


def _mos_key(fields):
    """(nets, parameters) of a four-terminal MOS instance, or None."""
    if len(fields) < 6 or fields[0][0] not in "xX" or fields[5].lower() not in MOS:
        return None
    params = fields[6:]
    if any(p.lower().startswith(("m=", "mult=")) for p in params):
        raise ValueError(f"a multiplier is already set: {' '.join(fields)}")
    return tuple(fields[1:5]), fields[5], tuple(params)


def _is_dummy(fields):
    if len(fields) < 2 or fields[0][0] not in "xX":
        return False
    for model, count in DUMMIES.items():
        if len(fields) > count and fields[count + 1].lower() == model:
            nets = fields[1:count + 1]
            return len(set(nets)) == 1
    return False


def convert(text):
    """Merged netlist text, MOS instances before and after, and dummies dropped."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not read")
    counts = Counter()
    for line in lines:
        key = _mos_key(line.split())
        if key is not None:
            counts[key] += 1
    if not counts:
        raise ValueError("no MOS instance found")
    out, seen, dropped = [], set(), 0
    for line in lines:
        fields = line.split()
        key = _mos_key(fields)
        if key is not None:
            if key in seen:
                continue
            seen.add(key)
            out.append(line.rstrip() + (f" m={counts[key]}" if counts[key] > 1 else ""))
        elif _is_dummy(fields):
            dropped += 1
        else:
            out.append(line)
    return "\n".join(out) + "\n", sum(counts.values()), len(counts), dropped


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        text, before, after, dropped = convert(Path(argv[1]).read_text())
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    print(f"merge_fingers: {before} MOS instances into {after}, {dropped} one-net dummies dropped",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
