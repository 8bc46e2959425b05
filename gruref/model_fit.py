"""Fit of the Verilog-A model's parameters from block runs and a slow supply ramp."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
T0 = 300.15

UNITS_FILE = Path(__file__).resolve().parents[1] / "ip" / "units.sp"
BITS = 7
MIDDLE_CODE = 1 << (BITS - 1)


def read_units(path=UNITS_FILE):
    """Unit counts and trim section weights from the .param lines of ip/units.sp."""
    names = ["n0", "n1", "n_out", "n_t050", "middle_units"] + [f"weight_b{bit}" for bit in range(BITS)]
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            name, _, value = words[1].partition("=")
            values[name.strip()] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return values


# string in rhigh units: below each tap, the untrimmed part and the sections b0 to b6
UNITS = read_units()
N0 = UNITS["n0"]
N1 = UNITS["n1"]
N_TOP = UNITS["n_out"] - UNITS["middle_units"]
N_T050 = UNITS["n_t050"] - UNITS["middle_units"]
SECTIONS = [UNITS[f"weight_b{bit}"] for bit in range(BITS)]
if SECTIONS[-1] != UNITS["middle_units"]:
    raise ValueError(f"{UNITS_FILE}: b6 must hold the middle code's {UNITS['middle_units']:g} units")
UNITS_127 = N_TOP + sum(SECTIONS)
UNITS_63 = UNITS_127 - SECTIONS[-1]
STRING_PARAMS = {"n0": N0, "n1": N1, "n_top": N_TOP, "n_t050": N_T050,
                 **{f"weight_b{bit}": SECTIONS[bit] for bit in range(BITS)}}

# supply current per branch current: M1 to M3, the amplifier bias at one eighth of M1
# through eight bias units, and the start-up's two one-eighth copies
IDD_GAIN = 4.25

CORE_COLUMNS = ["temp", "vbal", "ibal", "ioff", "r64", "t64", "r0", "r63", "r127"]
AMP_COLUMNS = ["temp", "gate", "ratio", "offset"]


def read_rows(path, columns, minimum=2):
    """Return the rows of a whitespace table as dicts, every entry a finite number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(columns):
            raise ValueError(f"{path}:{number}: {len(words)} entries where {len(columns)} "
                             f"were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric entry in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        rows.append(dict(zip(columns, values)))
    if len(rows) < minimum:
        raise ValueError(f"{path}: {len(rows)} rows, at least {minimum} are needed")
    return rows


def column(rows, name):
    return np.array([row[name] for row in rows], dtype=float)


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * kelvin(temp_c)


def vbe_model(temp_c, vbe0, slope, curvature):
    """VBE1 from its value and slope at 27 C with the curvature term (eta - XTI) k/q."""
    t = kelvin(temp_c)
    dt = t - T0
    return vbe0 + slope * dt + curvature * BOLTZMANN_OVER_Q * (dt - t * np.log(t / T0))


def unit_resistance(temp_c, r_unit, tc1, tc2):
    dt = kelvin(temp_c) - T0
    return r_unit * (1 + tc1 * dt + tc2 * dt * dt)


def core_current(params, temp_c):
    """Branch current of the core with the amplifier offset referred to the PTAT term."""
    dt = kelvin(temp_c) - T0
    vbe1 = vbe_model(temp_c, params["vbe0"], params["vbe_slope"], params["vbe_curv"])
    r = unit_resistance(temp_c, params["r_unit"], params["r_tc1"], params["r_tc2"])
    ln_ratio = params["ln_ratio"] * (1 + params["ln_tc"] * dt)
    vos = params["vos"] + params["vos_tc"] * dt
    return (vbe1 / N1 + (thermal_voltage(temp_c) * ln_ratio + params["g_os"] * vos) / N0) / r


def tap_resistance(params, temp_c, range_value, code=MIDDLE_CODE):
    """String resistance below the selected tap at a trim code, closed switches included."""
    dt = kelvin(temp_c) - T0
    bits = [(code >> bit) & 1 for bit in range(BITS)]
    units = (N_TOP if range_value else N_T050) + sum(s * b for s, b in zip(SECTIONS, bits))
    closed = params["r_sw6"] * (1 - bits[-1]) + params["r_sw"] * sum(1 - b for b in bits[:-1])
    r = unit_resistance(temp_c, params["r_unit"], params["r_tc1"], params["r_tc2"])
    return units * r + closed * (1 + params["sw_tc1"] * dt)


def vref_model(params, temp_c, range_value, code=MIDDLE_CODE, supply=None):
    """Settled VREF of the model at its working supply (or the given one)."""
    dt = kelvin(temp_c) - T0
    mirror = params["mirror"] * (1 + params["mirror_tc"] * dt)
    value = core_current(params, temp_c) * mirror * tap_resistance(params, temp_c, range_value, code)
    if supply is not None:
        value = value * supply_shape(params, supply)
    return value


def smooth_min(a, b, width):
    return np.minimum(a, b) - width * np.log1p(np.exp(-np.abs(a - b) / width))


def supply_shape(params, supply):
    """VREF against supply relative to its value at vdd0, as the model computes it."""
    supply = np.asarray(supply, dtype=float)
    upper = 1 + params["psr"] * (supply - params["vdd0"])
    lower = 1 + params["k_head"] * (supply - params["v_head"])
    return smooth_min(upper, lower, params["w_head"])


def fit_core(rows):
    """Core parameters from the core-alone runs, with the largest residuals in volts."""
    temp = column(rows, "temp")
    if len(set(temp)) < 4:
        raise ValueError("the core fit needs at least four temperatures")
    vbal = column(rows, "vbal")
    ibal = column(rows, "ibal")
    if np.any(ibal <= 0) or np.any(column(rows, "r127") <= 0):
        raise ValueError("the core runs gave no positive current or string resistance")
    dt = kelvin(temp) - T0
    t = kelvin(temp)

    # VBE1: linear in value, slope and curvature
    basis = np.column_stack([np.ones_like(dt), dt, BOLTZMANN_OVER_Q * (dt - t * np.log(t / T0))])
    (vbe0, vbe_slope, vbe_curv), *_ = np.linalg.lstsq(basis, vbal, rcond=None)

    # unit resistance from the string with every section in and no switch closed
    unit = column(rows, "r127") / UNITS_127
    tc2, tc1_scaled, r_unit = np.polyfit(dt, unit, 2)
    r_tc1 = tc1_scaled / r_unit
    r_tc2 = tc2 / r_unit
    r_fit = unit_resistance(temp, r_unit, r_tc1, r_tc2)

    # closed switches: the b6 switch alone at code 63, all seven at code 0
    sw6 = column(rows, "r63") - UNITS_63 * r_fit
    sw = (column(rows, "r0") - N_TOP * r_fit - sw6) / (BITS - 1)
    both = np.concatenate([sw6, sw])
    if np.any(both <= 0):
        raise ValueError("a closed switch came out with no positive resistance")
    basis = np.column_stack([np.concatenate([np.ones_like(dt), np.zeros_like(dt)]),
                             np.concatenate([np.zeros_like(dt), np.ones_like(dt)]),
                             np.concatenate([dt, np.zeros_like(dt)]),
                             np.concatenate([np.zeros_like(dt), dt])])
    (r_sw6, r_sw, slope6, slope), *_ = np.linalg.lstsq(basis, both, rcond=None)
    sw_tc1 = 0.5 * (slope6 / r_sw6 + slope / r_sw)

    # ln of the density ratio, from the current less the VBE1 share
    ln_ratio_t = N0 * (ibal * r_fit - vbal / N1) / thermal_voltage(temp)
    ln_slope, ln_ratio = np.polyfit(dt, ln_ratio_t, 1)
    ln_tc = ln_slope / ln_ratio

    # gain of an offset on nb, referred to the PTAT term
    g_os_t = (column(rows, "ioff") - ibal) / 1e-3 * N0 * r_fit
    if np.any(g_os_t <= 0):
        raise ValueError("an offset on nb did not raise the core current")
    g_os = float(np.mean(g_os_t))

    params = {"vbe0": vbe0, "vbe_slope": vbe_slope, "vbe_curv": vbe_curv,
              "r_unit": r_unit, "r_tc1": r_tc1, "r_tc2": r_tc2,
              "r_sw": r_sw, "r_sw6": r_sw6, "sw_tc1": sw_tc1,
              "ln_ratio": ln_ratio, "ln_tc": ln_tc, "g_os": g_os,
              "vos": 0.0, "vos_tc": 0.0, "mirror": 1.0, "mirror_tc": 0.0, **STRING_PARAMS}
    params = {key: float(value) for key, value in params.items()}

    # the fitted core against the core's own string voltages
    residual = {
        "vbe_mv": 1e3 * np.max(np.abs(vbe_model(temp, vbe0, vbe_slope, vbe_curv) - vbal)),
        "vref080_mv": 1e3 * np.max(np.abs(vref_model(params, temp, 1) - ibal * column(rows, "r64"))),
        "vref050_mv": 1e3 * np.max(np.abs(vref_model(params, temp, 0) - ibal * column(rows, "t64"))),
    }
    return params, {key: float(value) for key, value in residual.items()}


def fit_amp(rows):
    """Amplifier offset (V(nb) - V(na) at no output current) and M3/M1 ratio, each linear in T."""
    temp = column(rows, "temp")
    if len(set(temp)) < 2:
        raise ValueError("the amplifier fit needs at least two temperatures")
    dt = kelvin(temp) - T0
    ratio = column(rows, "ratio")
    if np.any(ratio <= 0.5) or np.any(ratio >= 2):
        raise ValueError(f"M3/M1 ratio {ratio} is not near one")
    offset = column(rows, "offset")
    if np.any(np.abs(offset) > 0.02):
        raise ValueError(f"amplifier offset {offset} V is beyond 20 mV")
    vos_slope, vos = np.polyfit(dt, offset, 1)
    mirror_slope, mirror = np.polyfit(dt, ratio, 1)
    return {"vos": float(vos), "vos_tc": float(vos_slope),
            "mirror": float(mirror), "mirror_tc": float(mirror_slope / mirror)}


def crossing(x, y, level):
    """First x at which y rises through level, interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = np.flatnonzero(y >= level)
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the trace never rises through {level:g}")
    high = above[0]
    low = high - 1
    return float(x[low] + (level - y[low]) * (x[high] - x[low]) / (y[high] - y[low]))


def fit_supply(supply, vref, idd, vdd0, core_at_vdd0):
    """Release supply, VREF shape and supply current from a slow ramp of the whole circuit."""
    supply = np.asarray(supply, dtype=float)
    vref = np.asarray(vref, dtype=float)
    idd = np.asarray(idd, dtype=float)
    if supply.size < 50 or np.any(np.diff(supply) < 0):
        raise ValueError("the supply ramp is too short or not rising")
    if supply[-1] < vdd0:
        raise ValueError(f"the supply ramp ends at {supply[-1]:g} V, below {vdd0:g} V")
    working = float(np.interp(vdd0, supply, vref))
    if working < 0.3:
        raise ValueError(f"VREF is {working:g} V at {vdd0:g} V, the circuit did not start")
    v_release = crossing(supply, vref, 0.5 * working)

    # shape from the release up, relative to the working VREF
    keep = supply > v_release + 0.03
    shape_supply = supply[keep]
    shape = vref[keep] / working

    def residual(x):
        params = {"psr": x[0], "vdd0": vdd0, "v_head": x[1], "k_head": x[2], "w_head": x[3]}
        return supply_shape(params, shape_supply) - shape

    start = [0.001, v_release + 0.2, 1.0, 0.02]
    result = least_squares(residual, start, bounds=([-0.2, 0, 0.05, 1e-4], [0.2, 2, 20, 0.2]),
                           x_scale=[0.001, 0.1, 1, 0.01])
    if not result.success:
        raise ValueError(f"the supply shape fit failed: {result.message}")
    psr, v_head, k_head, w_head = result.x

    # supply current after release, linear in supply
    after = supply > v_release + 0.1
    if np.count_nonzero(after) < 10:
        raise ValueError("too few ramp points above the release supply")
    idd_slope, idd_at_vdd0 = np.polyfit(supply[after] - vdd0, idd[after], 1)

    # before release, exponential in supply
    before = (supply > 0.5 * v_release) & (supply < v_release - 0.03) & (idd > 0)
    if np.count_nonzero(before) < 5:
        raise ValueError("too few ramp points below the release supply")
    growth, log_at_release = np.polyfit(supply[before] - v_release, np.log(idd[before]), 1)
    if growth <= 0:
        raise ValueError("the pre-release supply current does not grow with supply")

    params = {"vdd0": vdd0, "v_release": v_release, "psr": psr, "v_head": v_head,
              "k_head": k_head, "w_head": w_head,
              "idd_fixed": idd_at_vdd0 - IDD_GAIN * core_at_vdd0, "idd_gain": IDD_GAIN,
              "idd_slope": idd_slope, "idd_pre": math.exp(log_at_release), "v_pre": 1 / growth}
    fit_error = float(np.max(np.abs(residual(result.x))) * working)
    return {key: float(value) for key, value in params.items()}, fit_error


def settle_time(time, vref, band=0.01):
    """Time from the start of the run until VREF stays within band of its last value."""
    from gruref.settling import settling_time
    return settling_time(time, vref, float(time[0]), band=band)


def interpolate_tau(taus, settles, target):
    """Start-up time constant whose settling time equals the target, on a log scale."""
    taus = np.asarray(taus, dtype=float)
    settles = np.asarray(settles, dtype=float)
    if np.any(np.diff(settles) <= 0):
        raise ValueError(f"settling times {settles} do not grow with the time constant")
    if not settles[0] <= target <= settles[-1]:
        raise ValueError(f"settling time {target:g} s lies outside {settles[0]:g} to "
                         f"{settles[-1]:g} s of the trial time constants")
    return float(np.exp(np.interp(target, settles, np.log(taus))))


def worst_difference(model, transistors):
    """Largest |model - transistors| over matched entries, and the index where it occurs."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ValueError("model and transistor values do not match in number")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("NaN or infinite value in the comparison")
    difference = np.abs(model - transistors)
    index = int(np.argmax(difference))
    return float(difference[index]), index


def wake_time(time, vref, pd_up):
    """Time from PD falling until VREF stays within 1 % of its last value, which must be a working
    VREF: a run whose VREF never left power-down gives no wake time."""
    time = np.asarray(time, dtype=float)
    vref = np.asarray(vref, dtype=float)
    if not 0.4 < vref[-1] < 0.9:
        raise ValueError(f"VREF ends at {vref[-1]:g} V after power-down, not in the working state")
    if np.interp(pd_up, time, vref) > 0.01:
        raise ValueError(f"VREF is {np.interp(pd_up, time, vref):g} V at the end of power-down")
    return settle_from(time, vref, pd_up)


def settle_from(time, vref, start, band=0.01):
    from gruref.settling import settling_time
    return settling_time(time, vref, start, band=band)

