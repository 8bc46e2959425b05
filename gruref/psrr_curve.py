"""Check of the AC supply-rejection curve that the psrr_ac bench writes for the datasheet."""

import argparse
import sys

import numpy as np

from gruref.measure import resolve
from gruref.data import as_trace, read_wrdata

SPAN_HZ = (10.0, 10e6)


def check_curve(frequency, rejection_db):
    """Return the lowest rejection (dB) and its frequency (Hz), or raise ValueError."""
    frequency, rejection_db = as_trace(frequency, rejection_db, minimum=20, scale_name="frequency")
    low, high = SPAN_HZ
    if not (np.isclose(frequency[0], low, rtol=1e-3) and np.isclose(frequency[-1], high, rtol=1e-3)):
        raise ValueError(f"curve runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"{low:g} to {high:g} Hz was expected")
    worst = int(np.argmin(rejection_db))
    return float(rejection_db[worst]), float(frequency[worst])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gruref.psrr_curve",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file with columns frequency, rejection in dB, "
                        "relative to SIGNOFF_DIR when set")
    args = parser.parse_args(argv)

    path = resolve(args.file)
    try:
        frequency, rejection_db = read_wrdata(path, 2)
        worst_db, worst_hz = check_curve(frequency, rejection_db)
    except (ValueError, OSError) as error:
        print(f"gruref.psrr_curve: {error}", file=sys.stderr)
        return 1
    print(f"curve_points = {frequency.size}")
    print(f"psrr_worst_db = {worst_db:.6g}")
    print(f"psrr_worst_khz = {worst_hz / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
