"""Settling of VREF after a RANGE edge and after power-up."""

import sys

import numpy as np

from gruref.data import as_trace


def settling_time(time, value, t_edge, t_end=None, band=0.01):
    """Return the time from t_edge until value stays within band of its value at t_end."""
    time, value = as_trace(time, value, minimum=2, scale_name="time")
    if t_end is None:
        t_end = time[-1]
    if not band > 0:
        raise ValueError(f"band {band} must be positive")
    if not time[0] <= t_edge <= time[-1]:
        raise ValueError(f"edge at {t_edge:g} s lies outside the data")
    if not time[0] <= t_end <= time[-1]:
        raise ValueError(f"window end at {t_end:g} s lies outside the data")
    if t_end <= t_edge:
        raise ValueError(f"window end at {t_end:g} s is not after the edge at {t_edge:g} s")
    if np.count_nonzero((time >= t_edge) & (time <= t_end)) < 2:
        raise ValueError(f"fewer than 2 samples between {t_edge:g} s and {t_end:g} s")

    # window closed by the final value itself
    final = np.interp(t_end, time, value)
    limit = band * abs(final)
    keep = (time >= t_edge) & (time < t_end)
    window_time = np.append(time[keep], t_end)
    window_value = np.append(value[keep], final)

    outside = np.flatnonzero(np.abs(window_value - final) > limit)
    if outside.size == 0:
        return 0.0

    # last entry into the band
    last = outside[-1]
    boundary = final + np.sign(window_value[last] - final) * limit
    fraction = (window_value[last] - boundary) / (window_value[last] - window_value[last + 1])
    entry = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(entry - t_edge)


def toggle_settle(time, value, edges, band=0.01):
    """Return the settling time after every edge, each window ending at the next edge."""
    edges = [float(edge) for edge in edges]
    if not edges:
        raise ValueError("no edge times given")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise ValueError(f"edge times {edges} are not strictly increasing")
    ends = edges[1:] + [None]
    return [settling_time(time, value, edge, end, band) for edge, end in zip(edges, ends)]


def startup_settle(time, vref, nominal, pulling, tolerance=0.03, band=0.01):
    """Return the time from the start of the supply ramp until VREF stays within band."""
    time, vref = as_trace(time, vref, minimum=2, scale_name="time")
    if not (np.isfinite(nominal) and nominal > 0):
        raise ValueError(f"nominal VREF {nominal} must be positive")

    # A dead or stuck core must fail the row, so it reports the whole run.
    run = float(time[-1] - time[0])
    final = vref[-1]
    if abs(final - nominal) > tolerance * nominal:
        print(f"startup: final VREF of {final:.4f} V is more than {tolerance:.0%} away from "
              f"{nominal:.2f} V, reporting the run length", file=sys.stderr)
        return run
    if pulling:
        print("startup: the start-up device still pulls at the end of the run, "
              "reporting the run length", file=sys.stderr)
        return run

    return settling_time(time, vref, time[0], band=band)
