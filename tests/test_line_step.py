"""Known-answer and bad-input tests of the line-step excursion and settling."""

import math

import numpy as np
import pytest

from gruref.line_step import edge_figures
from gruref.psrr_curve import check_curve

# 10 ns grid over 120 us, edges at 60 and 90 us
TIME = np.linspace(0.0, 120e-6, 12001)
EDGES = [60e-6, 90e-6]
LEVELS = [1.32, 1.14]


def supply():
    return np.where((TIME >= EDGES[0]) & (TIME < EDGES[1]), 1.32, 1.14)


def kicked(peak, tau, base=0.8, shift=0.0):
    """VREF that jumps by peak at each edge and decays with tau onto base, plus shift while high."""
    vref = np.full_like(TIME, base)
    for sign, edge, end in ((1, EDGES[0], EDGES[1]), (-1, EDGES[1], TIME[-1] + 1)):
        inside = (TIME >= edge) & (TIME < end)
        vref[inside] += sign * peak * np.exp(-(TIME[inside] - edge) / tau)
    vref[(TIME >= EDGES[0]) & (TIME < EDGES[1])] += shift
    return vref


def test_decay_known_answer():
    results = edge_figures(TIME, kicked(0.02, 2e-6), supply(), EDGES, LEVELS, 100e-9)
    for excursion, settle in results:
        assert excursion == pytest.approx(0.02, rel=1e-3)
        assert settle == pytest.approx(2e-6 * math.log(0.02 / 0.0008), rel=0.01)


def test_quiet_output():
    results = edge_figures(TIME, kicked(0.0, 1e-6, shift=2e-4), supply(), EDGES, LEVELS, 100e-9)
    assert results[0][0] == pytest.approx(2e-4, rel=1e-3)
    assert all(settle == 0.0 for _, settle in results)


def test_unsettled_window_fails():
    with pytest.raises(ValueError, match="not settled"):
        edge_figures(TIME, kicked(0.05, 8e-6), supply(), EDGES, LEVELS, 100e-9)


def test_missing_step_fails():
    with pytest.raises(ValueError, match="VDD does not hold"):
        edge_figures(TIME, kicked(0.01, 1e-6), np.full_like(TIME, 1.14), EDGES, LEVELS, 100e-9)


def test_drift_before_first_edge_fails():
    vref = kicked(0.01, 1e-6) + np.where(TIME < EDGES[0], 5e-3 * TIME / EDGES[0], 5e-3)
    with pytest.raises(ValueError, match="not settled"):
        edge_figures(TIME, vref, supply(), EDGES, LEVELS, 100e-9)


def test_curve_worst_point():
    frequency = np.logspace(1, 7, 121)
    rejection = 60 - 20 * np.exp(-np.log10(frequency / 1e5) ** 2)
    worst_db, worst_hz = check_curve(frequency, rejection)
    assert worst_db == pytest.approx(40.0, abs=1e-6)
    assert worst_hz == pytest.approx(1e5)


def test_curve_short_span_fails():
    frequency = np.logspace(1, 6, 101)
    with pytest.raises(ValueError, match="10 Hz was expected|was expected"):
        check_curve(frequency, np.full_like(frequency, 50.0))
