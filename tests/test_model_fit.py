"""Known-answer and bad-input tests of the model fit."""

import math

import numpy as np
import pytest

from gruref import model_fit as fit
from gruref.model_decks import kit_subckts

TEMPS = [-20, -5, 10, 25, 40, 55, 70, 85]
TRUE = {"vbe0": 0.6, "vbe_slope": -1.5e-3, "vbe_curv": 1.5,
        "r_unit": 5300.0, "r_tc1": -2.3e-3, "r_tc2": 2e-6,
        "r_sw": 7.0, "r_sw6": 50.0, "sw_tc1": 3e-3,
        "ln_ratio": 2.1, "ln_tc": 0.0, "g_os": 1.25,
        "vos": 0.0, "vos_tc": 0.0, "mirror": 1.0, "mirror_tc": 0.0}


def core_rows(params):
    rows = []
    for temp in TEMPS:
        dt = temp + 273.15 - fit.T0
        r = fit.unit_resistance(temp, params["r_unit"], params["r_tc1"], params["r_tc2"])
        sw = params["r_sw"] * (1 + params["sw_tc1"] * dt)
        sw6 = params["r_sw6"] * (1 + params["sw_tc1"] * dt)
        current = float(fit.core_current(params, temp))
        rows.append({"temp": temp,
                     "vbal": float(fit.vbe_model(temp, params["vbe0"], params["vbe_slope"],
                                                 params["vbe_curv"])),
                     "ibal": current,
                     "ioff": current + params["g_os"] * 1e-3 / (fit.N0 * r),
                     "r64": 96 * r + 6 * sw, "t64": 60 * r + 6 * sw,
                     "r0": 88 * r + 6 * sw + sw6, "r63": 95.875 * r + sw6, "r127": 103.875 * r})
    return rows


def write_table(path, rows, columns):
    path.write_text("".join(" ".join(f"{row[name]:.12g}" for name in columns) + "\n"
                            for row in rows))


# core fit known answer
def test_core_fit_recovers_parameters():
    params, residual = fit.fit_core(core_rows(TRUE))
    for key in ("vbe0", "vbe_slope", "vbe_curv", "r_unit", "r_tc1", "ln_ratio", "g_os",
                "r_sw", "r_sw6"):
        assert params[key] == pytest.approx(TRUE[key], rel=1e-3, abs=1e-9), key
    assert max(residual.values()) < 1e-3


def test_core_fit_vref_known_value():
    # 96 units at code 64 in the 0.80 V range and 60 in the 0.50 V range
    params, _ = fit.fit_core(core_rows(TRUE))
    current = float(fit.core_current(TRUE, 27))
    r = fit.unit_resistance(27, TRUE["r_unit"], TRUE["r_tc1"], TRUE["r_tc2"])
    switches = 6 * TRUE["r_sw"] * (1 + TRUE["sw_tc1"] * 0.0)
    assert fit.vref_model(params, 27, 1) == pytest.approx(current * (96 * r + switches), rel=1e-5)
    assert fit.vref_model(params, 27, 0) == pytest.approx(current * (60 * r + switches), rel=1e-5)


@pytest.mark.parametrize("code, units, wide, narrow", [
    (0, 88, 6, 1), (63, 95.875, 0, 1), (64, 96, 6, 0), (65, 96.125, 5, 0), (127, 103.875, 0, 0),
])
def test_tap_resistance_sections(code, units, wide, narrow):
    r = fit.unit_resistance(27, TRUE["r_unit"], TRUE["r_tc1"], TRUE["r_tc2"])
    expected = units * r + wide * TRUE["r_sw"] + narrow * TRUE["r_sw6"]
    assert fit.tap_resistance(TRUE, 27, 1, code) == pytest.approx(expected, rel=1e-12)
    assert fit.tap_resistance(TRUE, 27, 0, code) == pytest.approx(expected - 36 * r, rel=1e-12)


def test_string_units_from_generator():
    # 96 and 60 units below the taps at code 64, of which b6 holds 8
    assert (fit.N0, fit.N1, fit.N_TOP, fit.N_T050) == (16, 123, 88, 52)
    assert fit.SECTIONS == [2.0 ** (bit - 3) for bit in range(7)]
    assert fit.MIDDLE_CODE == 64
    params, _ = fit.fit_core(core_rows(TRUE))
    assert params["weight_b6"] == 8 and params["n_top"] == 88


@pytest.mark.parametrize("drop", ["weight_b6", "n_t050", "middle_units"])
def test_units_file_missing_entry(tmp_path, drop):
    text = (fit.UNITS_FILE).read_text()
    path = tmp_path / "units.sp"
    path.write_text("".join(line + "\n" for line in text.splitlines()
                            if not line.startswith(f".param {drop}=")))
    with pytest.raises(ValueError, match=drop):
        fit.read_units(path)


def test_core_current_offset_sign():
    raised = dict(TRUE, vos=1e-3)
    assert fit.core_current(raised, 27) > fit.core_current(TRUE, 27)


def test_core_fit_rejects_a_current_that_falls_with_offset():
    rows = core_rows(TRUE)
    for row in rows:
        row["ioff"] = row["ibal"] - 1e-9
    with pytest.raises(ValueError, match="offset"):
        fit.fit_core(rows)


def test_core_fit_needs_temperatures():
    with pytest.raises(ValueError, match="four temperatures"):
        fit.fit_core(core_rows(TRUE)[:3])


# amplifier fit
def test_amp_fit_known_answer():
    rows = [{"temp": temp, "gate": 0.7, "ratio": 0.9999 * (1 - 1e-6 * (temp + 273.15 - fit.T0)),
             "offset": 60e-6 + 3e-7 * (temp + 273.15 - fit.T0)} for temp in TEMPS]
    result = fit.fit_amp(rows)
    assert result["vos"] == pytest.approx(60e-6, rel=1e-6)
    assert result["vos_tc"] == pytest.approx(3e-7, rel=1e-6)
    assert result["mirror"] == pytest.approx(0.9999, rel=1e-9)
    assert result["mirror_tc"] == pytest.approx(-1e-6, rel=1e-3)


def test_amp_fit_rejects_a_broken_mirror():
    rows = [{"temp": temp, "gate": 0.7, "ratio": 0.0, "offset": 0.0} for temp in TEMPS]
    with pytest.raises(ValueError, match="ratio"):
        fit.fit_amp(rows)


# supply ramp
def ramp(v_release=0.75, psr=2e-3, working=0.8):
    supply = np.linspace(0, 1.32, 2000)
    params = {"psr": psr, "vdd0": 1.2, "v_head": 0.95, "k_head": 1.5, "w_head": 0.03}
    on = 0.5 * (1 + np.tanh((supply - v_release) / 0.002))
    vref = working * fit.supply_shape(params, supply) * on
    idd = on * (8e-6 + 3e-6 * (supply - 1.2)) + (1 - on) * 0.3e-6 * np.exp((supply - v_release) / 0.1)
    return supply, vref, idd


def test_supply_fit_known_answer():
    supply, vref, idd = ramp()
    params, error = fit.fit_supply(supply, vref, idd, 1.2, 1.5e-6)
    assert params["v_release"] == pytest.approx(0.75, abs=2e-3)
    assert params["psr"] == pytest.approx(2e-3, rel=0.05)
    assert params["idd_slope"] == pytest.approx(3e-6, rel=0.01)
    assert params["idd_fixed"] == pytest.approx(8e-6 - fit.IDD_GAIN * 1.5e-6, rel=0.01)
    assert params["v_pre"] == pytest.approx(0.1, rel=0.05)
    assert error < 1e-4


def test_supply_fit_rejects_a_dead_circuit():
    supply, vref, idd = ramp()
    with pytest.raises(ValueError, match="did not start"):
        fit.fit_supply(supply, 0 * vref, idd, 1.2, 1.5e-6)


def test_supply_fit_rejects_a_short_ramp():
    supply, vref, idd = ramp()
    with pytest.raises(ValueError, match="ends at"):
        fit.fit_supply(supply[:1000], vref[:1000], idd[:1000], 1.2, 1.5e-6)


def test_crossing():
    assert fit.crossing([0, 1, 2], [0, 0.2, 1.0], 0.6) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        fit.crossing([0, 1, 2], [0, 0.1, 0.2], 0.6)


# start-up time constant
def test_interpolate_tau():
    taus = [1e-6, 2e-6, 4e-6]
    settles = [5e-6, 10e-6, 20e-6]
    assert fit.interpolate_tau(taus, settles, 10e-6) == pytest.approx(2e-6)
    assert 1e-6 < fit.interpolate_tau(taus, settles, 7e-6) < 2e-6
    with pytest.raises(ValueError, match="outside"):
        fit.interpolate_tau(taus, settles, 30e-6)
    with pytest.raises(ValueError, match="grow"):
        fit.interpolate_tau(taus, settles[::-1], 10e-6)


def test_settle_time_known_answer():
    time = np.linspace(0, 100e-6, 10001)
    vref = 0.8 * (1 - np.exp(-time / 5e-6))
    assert fit.settle_time(time, vref) == pytest.approx(5e-6 * math.log(100), rel=0.01)


# worst difference, unequal values in both orders
def test_worst_difference_both_orders():
    assert fit.worst_difference([0.8012, 0.8001], [0.8, 0.8]) == pytest.approx((1.2e-3, 0))
    assert fit.worst_difference([0.8001, 0.7988], [0.8, 0.8]) == pytest.approx((1.2e-3, 1))


def test_worst_difference_rejects_bad_input():
    with pytest.raises(ValueError):
        fit.worst_difference([0.8], [0.8, 0.8])
    with pytest.raises(ValueError):
        fit.worst_difference([math.nan], [0.8])
    with pytest.raises(ValueError):
        fit.worst_difference([], [])


# tables
def test_read_rows(tmp_path):
    path = tmp_path / "amp.dat"
    path.write_text("-20 0.73 0.9999 5e-05\n27 0.74 0.9998 6E-05\n")
    rows = fit.read_rows(path, fit.AMP_COLUMNS)
    assert rows[1]["offset"] == pytest.approx(6e-5)


@pytest.mark.parametrize("text, message", [
    ("", "rows"),
    ("-20 0.73 0.9999\n27 0.74 0.9998 6e-05\n", "entries"),
    ("-20 0.73 0.9999 x\n27 0.74 0.9998 6e-05\n", "non-numeric"),
    ("-20 0.73 nan 5e-05\n27 0.74 0.9998 6e-05\n", "NaN"),
    ("27 0.74 0.9998 6e-05\n", "rows"),
])
def test_read_rows_bad(tmp_path, text, message):
    path = tmp_path / "amp.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        fit.read_rows(path, fit.AMP_COLUMNS)


def test_read_rows_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        fit.read_rows(tmp_path / "absent.dat", fit.AMP_COLUMNS)


def test_kit_subckts(tmp_path):
    kit = tmp_path / "cells.spice"
    kit.write_text(".subckt tie_a L VDD VSS\nR1 L VDD 1\n.ends\n.subckt other A\n.ends\n")
    assert kit_subckts(kit, ["tie_a"]).splitlines() == [".subckt tie_a L VDD VSS", "R1 L VDD 1",
                                                        ".ends"]
    with pytest.raises(ValueError, match="no subcircuit"):
        kit_subckts(kit, ["nokit_tie"])


def wake_trace(delay, final=0.8):
    time = np.linspace(0, 200e-6, 4001)
    vref = np.where(time < 60e-6, final, 0.0)
    after = time >= 80e-6 + delay
    vref[after] = final * (1 - np.exp(-(time[after] - 80e-6 - delay) / 1e-6))
    return time, vref


def test_wake_time_known_answer():
    time, vref = wake_trace(30e-6)
    assert fit.wake_time(time, vref, 80e-6) == pytest.approx(30e-6 + 1e-6 * math.log(100), abs=0.2e-6)


def test_wake_time_rejects_a_part_that_stays_down():
    time, vref = wake_trace(300e-6)
    with pytest.raises(ValueError, match="not in the working state"):
        fit.wake_time(time, vref, 80e-6)


def test_wake_time_rejects_a_part_that_never_went_down():
    time = np.linspace(0, 200e-6, 401)
    with pytest.raises(ValueError, match="end of power-down"):
        fit.wake_time(time, np.full_like(time, 0.8), 80e-6)


def test_power_down_mean_known_answer():
    from gruref.pd import window_mean
    time = np.array([0.0, 1.0, 2.0])
    assert window_mean(time, np.array([0.0, 2.0, 2.0]), 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="outside"):
        window_mean(time, time, 1.0, 3.0)
