"""Power-down figures of the pd bench: supply current and VREF while PD is high, then the wake
after a long power-down and the recovery after short PD pulses, each to 1 % of the final VREF.
A window that ends before VREF has settled, or with the start-up still injecting, reports the
whole run length instead of a settling time, and so does every window when VREF was not at its
settled level just before PD rose."""

import argparse
import sys

import numpy as np

from gruref.data import as_trace, read_wrdata
from gruref.measure import finite_float, range_nominal, resolve
from gruref.settling import settling_time

# settled: flat over the last FLAT_TIME, near nominal, and at one level in every window
FLAT_SHARE = 0.001
FLAT_TIME = 10e-6
NOMINAL_SHARE = 0.03
LEVEL_SHARE = 0.002
PULL_LIMIT = 0.2


def window(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:END")
    start, end = (finite_float(part) for part in parts)
    if not end > start:
        raise argparse.ArgumentTypeError(f"window {text!r} does not end after it starts")
    return start, end


def window_list(text):
    return [window(item) for item in text.split(",")]


def check_inside(time, start, end):
    if not time[0] <= start < end <= time[-1]:
        raise ValueError(f"window {start:g} s to {end:g} s lies outside the data")
    if np.count_nonzero((time >= start) & (time <= end)) < 2:
        raise ValueError(f"fewer than 2 samples between {start:g} s and {end:g} s")


def window_mean(time, value, start, end):
    """Time-weighted mean over a window of a trace on an uneven time grid."""
    check_inside(time, start, end)
    keep = (time > start) & (time < end)
    grid = np.concatenate(([start], time[keep], [end]))
    trace = np.interp(grid, time, value)
    return float(np.sum(0.5 * (trace[1:] + trace[:-1]) * np.diff(grid)) / (end - start))


def window_peak(time, value, start, end):
    """Largest magnitude over a window, its ends included."""
    check_inside(time, start, end)
    keep = (time >= start) & (time <= end)
    ends = np.abs(np.interp([start, end], time, value))
    return float(max(np.max(np.abs(value[keep])), np.max(ends)))


def unsettled(time, vref, pull, fall, end, nominal):
    """Return why the window after a PD fall ends unsettled, or None."""
    check_inside(time, fall, end)
    if end - FLAT_TIME <= fall:
        raise ValueError(f"window {fall:g} s to {end:g} s is shorter than {FLAT_TIME:g} s")
    final, earlier = np.interp([end, end - FLAT_TIME], time, vref)
    if abs(final - nominal) > NOMINAL_SHARE * nominal:
        return f"VREF of {final:.4f} V at {end:g} s is more than {NOMINAL_SHARE:.0%} from {nominal:.2f} V"
    if abs(final - earlier) > FLAT_SHARE * nominal:
        return f"VREF still moves by {1e3 * (final - earlier):.3f} mV over the {FLAT_TIME:g} s before {end:g} s"
    if np.interp(end, time, pull) > PULL_LIMIT:
        return f"the start-up still injects at {end:g} s"
    return None


def recoveries(time, vref, pull, windows, nominal, operating=()):
    """Settling time after each PD fall, or the run length for a window that never settles."""
    run = float(time[-1] - time[0])
    reasons = [unsettled(time, vref, pull, fall, end, nominal) for fall, end in windows]

    # windows that look settled on their own must also agree
    finals = np.interp([end for _, end in windows], time, vref)
    settled = [index for index, reason in enumerate(reasons) if reason is None]
    if settled and np.ptp(finals[settled]) > LEVEL_SHARE * nominal:
        spread = ", ".join(f"{finals[index]:.5f}" for index in settled)
        for index in settled:
            reasons[index] = f"the settled windows end at different levels ({spread} V)"

    # each PD rise must find the reference running
    if settled:
        level = np.mean(finals[settled])
        for instant in operating:
            check_inside(time, time[0], instant)
            before = np.interp(instant, time, vref)
            if abs(before - level) > LEVEL_SHARE * nominal:
                reasons = [f"VREF was {before:.4f} V at {instant:g} s, not yet running before PD rose"] * len(windows)
                break

    times = []
    for (fall, end), reason in zip(windows, reasons):
        if reason:
            print(f"pd: after the PD fall at {fall:g} s {reason}, reporting the run length", file=sys.stderr)
            times.append(run)
        else:
            times.append(settling_time(time, vref, fall, end))
    return times


def measure(args):
    nominal = args.nominal if args.nominal is not None else range_nominal()
    time, vref, current, pull = read_wrdata(resolve(args.file), 4)
    time, vref, current, pull = as_trace(time, vref, current, pull, scale_name="time")

    currents = [window_mean(time, current, start, end) for start, end in args.down]
    levels = [window_peak(time, vref, start, end) for start, end in args.down]
    times = recoveries(time, vref, pull, [args.wake] + args.pulse, nominal, args.operating)

    # the wake ends the longest pulse, so it counts among the pulses too
    figures = {
        "current_na": 1e9 * max(currents),
        "vref_mv": 1e3 * max(levels),
        "wake_us": 1e6 * times[0],
        "pulse_us": 1e6 * max(times),
    }
    for index, (value, level) in enumerate(zip(currents, levels), 1):
        figures[f"current_na_{index}"] = 1e9 * value
        figures[f"vref_mv_{index}"] = 1e3 * level
    for index, value in enumerate(times[1:], 1):
        figures[f"pulse_us_{index}"] = 1e6 * value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gruref.pd")
    parser.add_argument("file", help="wrdata columns time, vref, supply current, injection switch VSG")
    parser.add_argument("--down", type=window_list, required=True,
                        help="START:END windows with PD high, comma-separated, in s")
    parser.add_argument("--wake", type=window, required=True,
                        help="FALL:END, the end of the longest PD pulse and the next PD edge, in s")
    parser.add_argument("--pulse", type=window_list, required=True,
                        help="FALL:END windows after short PD pulses, comma-separated, in s")
    parser.add_argument("--operating", type=lambda text: [finite_float(item) for item in text.split(",")],
                        default=[], help="PD rise times, comma-separated, in s, where VREF must be settled")
    parser.add_argument("--nominal", type=finite_float, help="nominal VREF in V, default from SIGNOFF_RANGE")
    args = parser.parse_args(argv)
    try:
        figures = measure(args)
    except (ValueError, OSError) as error:
        print(f"gruref.pd: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
