"""Checks that the DC operating points of a bench are the reference's working state."""

import numpy as np

# limits of a working point
# The start-up switch counts as on above this VSG, as in the startup bench.
PULL_MAX_V = 0.2
# With less than this VSG on M1 to M3 (threshold about -0.36 V) the loop carries far less than its
# working current at every corner, and G at VDD is the zero-current state.
HEADROOM_MIN_V = 0.2
# The supply current moves about 1.2 % per 5 C and 1 % over the supply range, while the
# low-current saddle sits at 22 to 55 % of the working current.
CURRENT_STEP_MAX = 0.10

# the first DC solve against the power-up transient that seeded it
ANCHOR_VREF_V = 5e-6
ANCHOR_CURRENT = 1e-3

# what ngspice prints when a DC solve leaves plain Newton iteration
FALLBACKS = ("gmin stepping", "source stepping", "Transient op started")


def check_points(labels, vref, supply_ua, headroom, pull):
    """Raise ValueError unless every point is in the working state and no point jumps in
    supply current from the one before."""
    labels = list(labels)
    columns = [np.asarray(values, dtype=float) for values in (vref, supply_ua, headroom, pull)]
    if any(column.shape != (len(labels),) for column in columns):
        raise ValueError("state columns differ in length from the points")
    if not labels:
        raise ValueError("no operating points")
    if not all(np.isfinite(column).all() for column in columns):
        raise ValueError("NaN or infinite value in the state columns")
    vref, supply_ua, headroom, pull = columns

    for index, label in enumerate(labels):
        if supply_ua[index] <= 0:
            raise ValueError(f"{label}: no supply current ({supply_ua[index]:.4g} uA)")
        if headroom[index] < HEADROOM_MIN_V:
            raise ValueError(f"{label}: G is only {headroom[index]:.3f} V below VDD")
        if pull[index] > PULL_MAX_V:
            raise ValueError(f"{label}: the start-up still injects (switch VSG {pull[index]:.3f} V)")

    for index in range(1, len(labels)):
        step = supply_ua[index] / supply_ua[index - 1] - 1
        if abs(step) > CURRENT_STEP_MAX:
            raise ValueError(f"{labels[index]}: supply current {supply_ua[index]:.4g} uA against "
                             f"{supply_ua[index - 1]:.4g} uA at {labels[index - 1]}")


def check_anchor(powerup, first):
    """Raise ValueError unless the first DC solve (vref, supply_ua) lands on the power-up state."""
    vref_step = abs(first[0] - powerup[0])
    if not vref_step <= ANCHOR_VREF_V:
        raise ValueError(f"the DC solve lands {vref_step * 1e6:.3g} uV from the power-up VREF")
    current_step = abs(first[1] / powerup[1] - 1)
    if not current_step <= ANCHOR_CURRENT:
        raise ValueError(f"the DC solve lands {current_step * 100:.3g} % from the power-up current")


def check_log(text):
    """Return the node count of the seeded deck copy, and raise ValueError if no copy was
    loaded or a DC solve after it left Newton iteration."""
    start = text.rfind("nodeset: ")
    if start < 0:
        raise ValueError("no DC solve from the power-up state")
    words = text[start:].split("\n", 1)[0].split()
    if len(words) < 3 or words[2] != "nodes" or not words[1].isdigit():
        raise ValueError("unreadable nodeset line")
    for note in FALLBACKS:
        if note in text[start:]:
            raise ValueError(f"a DC solve fell back on {note.lower().replace(' started', '')}")
    return int(words[1])
