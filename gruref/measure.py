"""Post-script measurements of the gruref testbenches."""

import argparse
import math
import os
import sys
from pathlib import Path

from gruref.data import read_wrdata
from gruref.settling import startup_settle, toggle_settle
from gruref.tc import box_tc_ppm
from gruref.workstate import check_log, check_seeded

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


def single_row(path, columns):
    values = read_wrdata(path, columns, minimum_rows=1)
    if values[0].size != 1:
        raise ValueError(f"{path}: {values[0].size} rows where one was expected")
    return [column[0] for column in values]


def measure_tc(args):
    if (args.powerup is None) != (args.log is None):
        raise ValueError("give --powerup and --log together")
    if args.powerup is None:
        temperature, vref = read_wrdata(resolve(args.file), 2)
        return "tc_ppm", box_tc_ppm(temperature, vref)

    # sweep and power-up rows: temperature, vref, vbe1, sense, headroom, pull
    temperature, vref, vbe1, sense, headroom, pull = read_wrdata(resolve(args.file), 6)
    start = single_row(resolve(args.powerup), 6)
    check_log(resolve(args.log).read_text())
    if start[0] != temperature[0]:
        raise ValueError(f"the sweep starts at {temperature[0]:g} C, the power-up ran at {start[0]:g} C")
    check_seeded(f"power-up at {start[0]:g} C", start[1], start[3], start[4], start[5],
                 [f"{value:g} C" for value in temperature], vref, sense, headroom, pull)
    return "tc_ppm", box_tc_ppm(temperature, vref)


def measure_toggle(args):
    time, vref = read_wrdata(resolve(args.file), 2)
    return "settle_us", max(toggle_settle(time, vref, args.edges)) * 1e6


def measure_startup(args):
    nominal = args.nominal if args.nominal is not None else range_nominal()
    times = []
    for name in [args.file] + args.more:
        time, vref, pull = read_wrdata(resolve(name), 3)
        pulling = pull[-1] > args.pull_limit
        times.append(startup_settle(time, vref, nominal, pulling))
    return "t_settle_us", max(times) * 1e6


def measure_workstate(args):
    """Power-up row, then each DC point: label, vref, sense, headroom, pull."""
    labels, vref, sense, headroom, pull = read_wrdata(resolve(args.file), 5, minimum_rows=2)
    check_log(resolve(args.log).read_text())
    names = [f"DC point {index} ({label:g})" for index, label in enumerate(labels[1:], 1)]
    check_seeded("power-up", vref[0], sense[0], headroom[0], pull[0],
                 names, vref[1:], sense[1:], headroom[1:], pull[1:])
    return "working_points", len(labels) - 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gruref.measure")
    kinds = parser.add_subparsers(dest="kind", required=True)

    tc = kinds.add_parser("tc", help="box TC from columns temperature, vref")
    tc.add_argument("--powerup", help="power-up row, which also makes the sweep's columns "
                    "temperature, vref, vbe1, sense, headroom, pull checked as working points")
    tc.add_argument("--log", help="run log, checked for a DC solve that left Newton iteration")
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

    workstate = kinds.add_parser("workstate", help="working state at each DC point after the power-up")
    workstate.set_defaults(measure=measure_workstate)

    for kind in (tc, toggle, startup, workstate):
        kind.add_argument("file", help="data file, relative to SIGNOFF_DIR when set")

    workstate.add_argument("log", help="run log, checked for a DC solve that left Newton iteration")

    # several ramps of one bench, the slowest counts
    startup.add_argument("more", nargs="*", help="more wrdata files of the same bench")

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
