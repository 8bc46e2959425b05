"""VREF excursion and settling after fast supply steps.

The line-step bench writes time, VREF and VDD. After each edge VREF is compared with the value it
settles to before the next edge (the mean of the window's last microsecond), which must itself be
steady, and VDD must have reached the step's end value. The worse edge is reported.
"""

import argparse
import sys

import numpy as np

from gruref.measure import resolve
from gruref.data import as_trace, read_wrdata

BAND = 1e-3
# the last microsecond of a window gives the settled value
FINAL_SPAN = 1e-6
# VREF may drift by at most this share of the band over the last part of a window,
# or the window was too short to call the value settled
DRIFT_SPAN = 5e-6
DRIFT_SHARE = 0.2
# VDD must be within this of the step's end value once the edge is over
SUPPLY_TOLERANCE = 0.01


def settled_value(time, vref, start, end):
    """Mean VREF over the last FINAL_SPAN before end, checked for drift over DRIFT_SPAN."""
    if end - start < DRIFT_SPAN:
        raise ValueError(f"window from {start * 1e6:g} to {end * 1e6:g} us is shorter than "
                         f"{DRIFT_SPAN * 1e6:g} us")
    tail = (time >= end - FINAL_SPAN) & (time < end)
    if np.count_nonzero(tail) < 2:
        raise ValueError(f"fewer than 2 samples in the last {FINAL_SPAN * 1e6:g} us before "
                         f"{end * 1e6:g} us")
    final = float(np.mean(vref[tail]))
    drift_window = (time >= end - DRIFT_SPAN) & (time < end)
    drift = float(np.max(np.abs(vref[drift_window] - final)))
    if drift > DRIFT_SHARE * BAND * abs(final):
        raise ValueError(f"VREF still moves by {drift * 1e3:.3f} mV in the {DRIFT_SPAN * 1e6:g} us "
                         f"before {end * 1e6:g} us, so it has not settled")
    return final


def settle_after(time, vref, edge, end, final):
    """Time from edge until VREF stays within BAND of final, interpolated at the last exit."""
    window = (time >= edge) & (time < end)
    window_time = time[window]
    window_value = vref[window]
    limit = BAND * abs(final)
    outside = np.flatnonzero(np.abs(window_value - final) > limit)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 == window_time.size:
        raise ValueError(f"VREF is outside the band at the end of the window at {end * 1e6:g} us")
    boundary = final + np.sign(window_value[last] - final) * limit
    fraction = (window_value[last] - boundary) / (window_value[last] - window_value[last + 1])
    entry = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(entry - edge)


def edge_figures(time, vref, vdd, edges, levels, rise_time):
    """Excursion (V) and settling time (s) after each edge.

    edges: start times of the supply edges; levels: VDD after each edge. A window runs from its
    edge to the next edge, the last one to the end of the trace. The excursion counts the
    settled value before the edge too, so a DC shift is part of it.
    """
    time, vref, vdd = as_trace(time, vref, vdd, minimum=2, scale_name="time")
    edges = [float(edge) for edge in edges]
    if len(edges) != len(levels):
        raise ValueError(f"{len(edges)} edges but {len(levels)} supply levels")
    if not edges:
        raise ValueError("no edge times given")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise ValueError(f"edge times {edges} are not strictly increasing")
    if not time[0] < edges[0] - DRIFT_SPAN or not edges[-1] + DRIFT_SPAN < time[-1]:
        raise ValueError("the trace does not cover the edges with settled windows either side")

    before = settled_value(time, vref, time[0], edges[0])
    ends = edges[1:] + [float(time[-1]) + 1.0]
    results = []
    for edge, end, level in zip(edges, ends, levels):
        after = (time >= edge + rise_time) & (time < end)
        supply = vdd[after]
        if supply.size == 0 or np.max(np.abs(supply - level)) > SUPPLY_TOLERANCE:
            raise ValueError(f"VDD does not hold {level:g} V after the edge at {edge * 1e6:g} us")
        final = settled_value(time, vref, edge, min(end, float(time[-1]) + 1e-12))
        window = (time >= edge) & (time < end)
        excursion = max(float(np.max(np.abs(vref[window] - final))), abs(before - final))
        results.append((excursion, settle_after(time, vref, edge, end, final)))
        before = final
    return results


def number_list(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gruref.line_step",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file with columns time, vref, vdd, "
                        "relative to SIGNOFF_DIR when set")
    parser.add_argument("--edges", type=number_list, required=True, help="edge start times in s")
    parser.add_argument("--levels", type=number_list, required=True, help="VDD after each edge in V")
    parser.add_argument("--rise", type=float, default=100e-9, help="edge duration in s")
    args = parser.parse_args(argv)

    path = resolve(args.file)
    try:
        time, vref, vdd = read_wrdata(path, 3)
        results = edge_figures(time, vref, vdd, args.edges, args.levels, args.rise)
    except (ValueError, OSError) as error:
        print(f"gruref.line_step: {error}", file=sys.stderr)
        return 1

    for index, (excursion, settle) in enumerate(results):
        print(f"edge{index}_step_mv = {excursion * 1e3:.6g}")
        print(f"edge{index}_settle_us = {settle * 1e6:.6g}")
    print(f"step_mv = {max(result[0] for result in results) * 1e3:.6g}")
    print(f"settle_us = {max(result[1] for result in results) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
