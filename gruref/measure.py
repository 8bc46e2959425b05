"""Post-script measurements of the gruref testbenches."""

import argparse
import math
import os
import sys
from pathlib import Path

from gruref.data import read_wrdata
from gruref.settling import startup_settle, toggle_settle
from gruref.tc import box_tc_ppm

NOMINAL_BY_RANGE = {"0": 0.50, "1": 0.80}


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def edge_list(text):
    return [finite_float(item) for item in text.split(",")]


def resolve(name):
    path = Path(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not path.is_absolute():
        path = Path(run_dir) / path
    return path


def range_nominal():
    key = os.environ.get("SIGNOFF_RANGE")
    if key is None:
        raise ValueError("no nominal VREF, give --nominal or set SIGNOFF_RANGE")
    # a run with --at range=0,1 gives the value as 0.0 or 1.0
    text = key.strip()
    if text in ("0.0", "1.0"):
        text = text[0]
    if text not in NOMINAL_BY_RANGE:
        raise ValueError(f"SIGNOFF_RANGE is {key!r}, expected 0 or 1")
    return NOMINAL_BY_RANGE[text]


def measure_tc(args):
    temperature, vref = read_wrdata(resolve(args.file), 2)
    return "tc_ppm", box_tc_ppm(temperature, vref)


def measure_toggle(args):
    times = []
    for name in [args.file] + args.more:
        time, vref = read_wrdata(resolve(name), 2)
        times += toggle_settle(time, vref, args.edges)
    return "settle_us", max(times) * 1e6


def measure_startup(args):
    nominal = args.nominal if args.nominal is not None else range_nominal()
    times = []
    for name in [args.file] + args.more:
        time, vref, pull = read_wrdata(resolve(name), 3)
        pulling = pull[-1] > args.pull_limit
        times.append(startup_settle(time, vref, nominal, pulling))
    return "t_settle_us", max(times) * 1e6


def measure_dcsolve(args):
    """The DC solve after the power-up transient must converge without falling back on it."""
    text = resolve(args.file).read_text()
    start = text.rfind("nodeset: ")
    if start < 0:
        raise ValueError(f"{args.file}: no DC solve from the power-up state")
    words = text[start:].split("\n", 1)[0].split()
    if len(words) < 3 or words[2] != "nodes" or not words[1].isdigit():
        raise ValueError(f"{args.file}: unreadable nodeset line")
    if "Transient op started" in text[start:]:
        raise ValueError(f"{args.file}: the DC solve fell back on a power-up transient")
    return "dc_nodes", int(words[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gruref.measure")
    kinds = parser.add_subparsers(dest="kind", required=True)

    tc = kinds.add_parser("tc", help="box TC from columns temperature, vref")
    tc.set_defaults(measure=measure_tc)

    toggle = kinds.add_parser("toggle", help="RANGE toggle settling from columns time, vref")
    toggle.add_argument("--edges", type=edge_list, required=True,
                        help="comma-separated edge times in s")
    toggle.set_defaults(measure=measure_toggle)

    startup = kinds.add_parser("startup", help="start-up settling from columns time, vref, pull")
    startup.add_argument("--nominal", type=finite_float,
                         help="nominal VREF in V, default from SIGNOFF_RANGE")
    startup.add_argument("--pull-limit", type=finite_float, default=0.2,
                         help="pull value above which the start-up device counts as on")
    startup.set_defaults(measure=measure_startup)

    dcsolve = kinds.add_parser("dcsolve", help="check of the DC solve in a run log after the power-up state")
    dcsolve.set_defaults(measure=measure_dcsolve)

    for kind in (tc, toggle, startup, dcsolve):
        kind.add_argument("file", help="data file, relative to SIGNOFF_DIR when set")

    # several runs of one bench, the slowest counts
    startup.add_argument("more", nargs="*", help="more wrdata files of the same bench")
    toggle.add_argument("more", nargs="*", help="more wrdata files of the same bench")

    args = parser.parse_args(argv)
    try:
        name, value = args.measure(args)
    except (ValueError, OSError) as error:
        print(f"gruref.measure {args.kind}: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
