"""Box-method temperature coefficient."""

import numpy as np

from gruref.data import as_trace


def box_tc_ppm(temperature, vref):
    """Return the box-method temperature coefficient of VREF in ppm/C."""
    temperature, vref = as_trace(temperature, vref, minimum=3, scale_name="temperature")
    mean = np.mean(vref)
    if mean <= 0:
        raise ValueError(f"mean VREF is {mean:g} V, it must be positive")
    span = temperature[-1] - temperature[0]
    return float((vref.max() - vref.min()) / (mean * span) * 1e6)
