"""Largest contributors to the integrated output noise of a .noise run.

The noise bench prints ngspice's integrated-noise plot (noise2) with one summary a point, which
gives every device line and, below it, one line for each of its noise generators. We add up the
generators of each device in power, since the device lines of the OSDI models (PSP103, r3_cmc)
are not their generators' sum, and check that all the generators together give onoise_total.
"""

import argparse
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^onoise_total(?:_(.+?))?\s+=\s+(\S+)\s*$")

# the generators must account for the total to this fraction of its power
SUM_TOLERANCE = 1e-3


def read_generators(path):
    """Return onoise_total and, for each device in printed order, its generators' values."""
    total = None
    devices = {}
    device = None
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: unreadable value in {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {line.strip()}")
        if name is None:
            total = value
        elif device is not None and name.startswith(device + "_"):
            devices[device][name[len(device) + 1:]] = value
        else:
            device = name
            devices[device] = {}
    if total is None:
        raise ValueError(f"{path}: no onoise_total")
    if not devices:
        raise ValueError(f"{path}: no device contributions, run noise with a summary point count")
    return total, devices


def contributions(total, devices):
    """Each device's integrated noise (V rms), largest first, after the sum check."""
    power = {device: sum(value * value for value in generators.values())
             for device, generators in devices.items()}
    summed = sum(power.values())
    if abs(summed / (total * total) - 1) > SUM_TOLERANCE:
        raise ValueError(f"the generators add up to {math.sqrt(summed) * 1e6:.2f} uVrms "
                         f"against onoise_total {total * 1e6:.2f} uVrms")
    return sorted(((math.sqrt(value), device) for device, value in power.items()), reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("summary", help="noise2 plot printed by 'print all'")
    parser.add_argument("--count", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        total, devices = read_generators(args.summary)
        ranked = contributions(total, devices)
    except (ValueError, OSError) as error:
        print(f"noise_top: {error}")
        return 1

    for rank, (value, device) in enumerate(ranked[:args.count], start=1):
        # n.xdut.xout.xm2.nsg13_lv_pmos is the kit's nsg13_lv_pmos inside instance xdut.xout.xm2
        path = device.split(".", 1)[1] if "." in device else device
        instance, _, element = path.rpartition(".")
        name = f"{instance} ({element})" if instance else path
        share = 100 * value * value / (total * total)
        print(f"noise_top{rank}_uvrms = {value * 1e6:.2f}")
        print(f"noise_top{rank}: {name}, {share:.1f} % of the output noise power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
