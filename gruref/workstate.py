"""Checks that the DC operating points of a bench are the reference's working state."""

import numpy as np

# limits of a working point
# The start-up switch counts as on above this VSG, as in the startup bench.
PULL_MAX_V = 0.2
# With less than this VSG on M1 to M3 (threshold about -0.36 V) the loop carries far less than its
# working current, and G at VDD is the zero-current state. Working points have 0.37 to 0.50 V.
HEADROOM_MIN_V = 0.2
# The loop current is read as the start-up's own sense voltage (vs), a copy of the M1 current in
# rhigh, which stays within 0.817 to 0.830 V over every corner, temperature and supply, while the
# low-current saddle sits at 22 to 55 % of the working current.
SENSE_STEP_MAX = 0.10

# the first DC solve against the power-up transient that seeded it
ANCHOR_VREF_V = 5e-6
ANCHOR_SENSE = 1e-3

# what ngspice prints when a DC solve leaves plain Newton iteration
FALLBACKS = ("gmin stepping", "source stepping", "Transient op started")


def check_points(labels, vref, sense, headroom, pull):
    """Raise ValueError unless every point is in the working state and no point's loop current
    jumps from the one before."""
    labels = list(labels)
    columns = [np.asarray(values, dtype=float) for values in (vref, sense, headroom, pull)]
    if any(column.shape != (len(labels),) for column in columns):
        raise ValueError("state columns differ in length from the points")
    if not labels:
        raise ValueError("no operating points")
    if not all(np.isfinite(column).all() for column in columns):
        raise ValueError("NaN or infinite value in the state columns")
    vref, sense, headroom, pull = columns

    for index, label in enumerate(labels):
        if sense[index] <= 0:
            raise ValueError(f"{label}: no loop current (sense {sense[index]:.4g} V)")
        if headroom[index] < HEADROOM_MIN_V:
            raise ValueError(f"{label}: G is only {headroom[index]:.3f} V below VDD")
        if pull[index] > PULL_MAX_V:
            raise ValueError(f"{label}: the start-up still injects (switch VSG {pull[index]:.3f} V)")

    for index in range(1, len(labels)):
        step = sense[index] / sense[index - 1] - 1
        if abs(step) > SENSE_STEP_MAX:
            raise ValueError(f"{labels[index]}: loop current sensed at {sense[index]:.4g} V against "
                             f"{sense[index - 1]:.4g} V at {labels[index - 1]}")


def check_anchor(powerup, first):
    """Raise ValueError unless the first DC solve (vref, sense) lands on the power-up state."""
    vref_step = abs(first[0] - powerup[0])
    if not vref_step <= ANCHOR_VREF_V:
        raise ValueError(f"the DC solve lands {vref_step * 1e6:.3g} uV from the power-up VREF")
    sense_step = abs(first[1] / powerup[1] - 1)
    if not sense_step <= ANCHOR_SENSE:
        raise ValueError(f"the DC solve lands {sense_step * 100:.3g} % from the power-up loop current")


def check_seeded(start_label, start_vref, start_sense, start_headroom, start_pull,
                 labels, vref, sense, headroom, pull):
    """Raise ValueError unless the first DC solve lands on the power-up state that seeded it and
    the power-up and every DC point are working points."""
    check_anchor((start_vref, start_sense), (vref[0], sense[0]))
    check_points([start_label] + list(labels), np.r_[start_vref, vref], np.r_[start_sense, sense],
                 np.r_[start_headroom, headroom], np.r_[start_pull, pull])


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
