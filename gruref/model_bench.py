"""Model bench: fit the Verilog-A model from block runs and compare it with the transistors."""

import argparse
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gruref import model_decks as decks
from gruref import model_fit as fit
from gruref.data import read_wrdata
from gruref.pd import window_mean
from gruref.workstate import check_log, check_seeded

FIT_TEMPS = [-20, -5, 10, 25, 40, 55, 70, 85]
COMPARE_TEMPS = [-20, -5, 10, 27, 40, 55, 70, 85]
SLOW_RAMP = 500e-6
# past the top of the supply range, since VDD sits 0.1 mV below the source behind the harness
SLOW_RAMP_TOP = 1.35
STEP = 1e-6
RAMP = 10e-6
TRIAL_TAUS = [0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6]
TRIAL_WAKE_TAUS = [0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6]
# power-down current over the last part of PD
PD_AVERAGE = 10e-6
# ngspice runs at once in one corner's bench, for its six transistor jobs
WORKERS = 4


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BenchError(f"{name} names no file: {setting[name]}")
    try:
        setting["vdd"] = float(setting["SIGNOFF_VDD"])
        setting["temp"] = float(setting["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return setting


def prepare(run_dir):
    """Kit start-up file, tie cells and the compiled model in the run folder."""
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"no kit start-up file {spiceinit}")
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    try:
        ties = decks.kit_subckts(pdk_root / decks.KIT_CELLS, decks.TIE_CELLS)
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None
    (run_dir / "ties.spice").write_text(ties)
    osdi = run_dir / "gruref.osdi"
    result = subprocess.run(["openvaf", str(decks.ROOT / "model/gruref.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed:\n{result.stdout}{result.stderr}")
    return osdi


def run_deck(run_dir, name, text):
    """Write a deck and run it in ngspice, failing on an error or a missing result."""
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    with open(run_dir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (run_dir / f"{name}.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower() or "no such vector" in line.lower()]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {result.returncode}; "
                         f"{bad[0] if bad else 'see ' + name + '.log'}")
    print(f"model: {name} done", file=sys.stderr)


def block_runs(run_dir, setting):
    header, netlist, vdd = setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], setting["vdd"]
    run_deck(run_dir, "fit_core", decks.core_deck(header, netlist, FIT_TEMPS, vdd))
    core_rows = fit.read_rows(run_dir / "fit_core.dat", fit.CORE_COLUMNS, minimum=len(FIT_TEMPS))
    amp_rows = [{"temp": row["temp"], "vbal": row["vbal"], "ibal": row["ibal"],
                 "top64": row["ibal"] * row["r64"], "tap64": row["ibal"] * row["t64"]}
                for row in core_rows]
    run_deck(run_dir, "fit_amp", decks.amp_deck(header, netlist, amp_rows, vdd))


def whole_runs(setting):
    """Whole-circuit runs as (name, deck) pairs."""
    header, netlist, vdd = setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], setting["vdd"]
    keep = setting["temp"]
    temps = sorted(set(COMPARE_TEMPS) | {keep})
    return [
        ("compare_1", decks.compare_deck(header, netlist, 1, temps, vdd, keep)),
        ("compare_0", decks.compare_deck(header, netlist, 0, temps, vdd, keep)),
        ("slow_ramp", decks.ramp_deck(header, netlist, 1, SLOW_RAMP_TOP, SLOW_RAMP, "slow_ramp.dat")),
        ("startup", decks.startup_deck(header, netlist, 1, vdd, RAMP, "startup.dat")),
        ("pd_cycle", decks.pd_deck(header, netlist, 1, vdd, "pd_cycle.dat")),
    ]


def simulate(run_dir, setting):
    jobs = [lambda: block_runs(run_dir, setting)]
    jobs += [lambda name=name, text=text: run_deck(run_dir, name, text)
             for name, text in whole_runs(setting)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(job) for job in jobs]
        errors = [future.exception() for future in futures]
    errors = [error for error in errors if error is not None]
    if errors:
        raise errors[0]


def fit_model(run_dir, setting, osdi):
    core_rows = fit.read_rows(run_dir / "fit_core.dat", fit.CORE_COLUMNS, minimum=len(FIT_TEMPS))
    params, residual = fit.fit_core(core_rows)
    amp_rows = fit.read_rows(run_dir / "fit_amp.dat", fit.AMP_COLUMNS, minimum=len(FIT_TEMPS))
    params.update(fit.fit_amp(amp_rows))

    # supply shape, release and supply current from the slow ramp
    _, supply, vref, idd = read_wrdata(run_dir / "slow_ramp.dat", 4)
    core_now = float(fit.core_current(params, setting["temp"]))
    supply_params, shape_error = fit.fit_supply(supply, vref, idd, setting["vdd"], core_now)
    params.update(supply_params)
    residual["supply_shape_mv"] = 1e3 * shape_error

    # start-up delay: trial time constants on the 1 us step, matched to the transistors
    step_time, step_vref = read_wrdata(run_dir / "compare_1_step", 2)
    target = fit.settle_time(step_time, step_vref)
    trials = [dict(params, tau_start=tau) for tau in TRIAL_TAUS]
    run_deck(run_dir, "model_tau", decks.model_ramp_deck(
        setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], osdi, trials, setting["vdd"], 1,
        STEP, 100e-6, "model_tau.dat"))
    traces = read_wrdata(run_dir / "model_tau.dat", 1 + len(TRIAL_TAUS))
    settles = [fit.settle_time(traces[0], trace) for trace in traces[1:]]
    params["tau_start"] = fit.interpolate_tau(TRIAL_TAUS, settles, target)
    residual["step_settle_us"] = target * 1e6

    # power-down current, and the restart after PD against trial time constants
    pd_time, pd_vref, pd_idd = read_wrdata(run_dir / "pd_cycle.dat", 3)
    wake = fit.wake_time(pd_time, pd_vref, decks.PD_UP)
    params["idd_off"] = window_mean(pd_time, pd_idd, decks.PD_UP - PD_AVERAGE, decks.PD_UP)
    trials = [dict(params, tau_wake=tau) for tau in TRIAL_WAKE_TAUS]
    run_deck(run_dir, "model_wake", decks.model_pd_deck(
        setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], osdi, trials, setting["vdd"], 1,
        "model_wake.dat"))
    traces = read_wrdata(run_dir / "model_wake.dat", 1 + len(TRIAL_WAKE_TAUS))
    wakes = [fit.wake_time(traces[0], trace, decks.PD_UP) for trace in traces[1:]]
    params["tau_wake"] = fit.interpolate_tau(TRIAL_WAKE_TAUS, wakes, wake)
    residual["wake_us"] = wake * 1e6
    return params, residual


STATE_COLUMNS = ["temp", "vref", "sense", "headroom", "pull", "idd"]


def transistor_rows(run_dir, range_value, temps, keep):
    """VREF and supply current of the whole circuit at temps, from the power-up at keep and the
    seeded DC sweeps away from it, each point checked for the working state."""
    start = fit.read_rows(run_dir / f"compare_{range_value}_powerup.dat", STATE_COLUMNS, minimum=1)
    if len(start) != 1 or start[0]["temp"] != keep:
        raise BenchError(f"range {range_value}: no single power-up row at {keep:g} C")
    start = start[0]
    check_log((run_dir / f"compare_{range_value}.log").read_text(errors="replace"))

    points = {}
    for name, end in (("down", min(temps)), ("up", max(temps))):
        if end == keep:
            continue
        rows = fit.read_rows(run_dir / f"compare_{range_value}_{name}.dat", STATE_COLUMNS,
                             minimum=abs(end - keep) + 1)
        if abs(rows[0]["temp"] - keep) > 1e-6:
            raise BenchError(f"range {range_value}: the {name} sweep starts at {rows[0]['temp']:g} C")
        keys = ("vref", "sense", "headroom", "pull")
        check_seeded(f"power-up at {keep:g} C", *[start[key] for key in keys],
                     [f"{row['temp']:g} C" for row in rows], *[fit.column(rows, key) for key in keys])
        for row in rows:
            points[round(row["temp"], 6)] = row

    selected = []
    for temp in temps:
        row = points.get(round(float(temp), 6))
        if row is None:
            raise BenchError(f"range {range_value}: no DC point at {temp:g} C")
        selected.append(row)
    return selected


def compare(run_dir, setting, osdi, params):
    header, netlist, vdd = setting["SIGNOFF_HEADER"], setting["SIGNOFF_NETLIST"], setting["vdd"]
    figures = {}
    worst = 0.0
    keep = setting["temp"]
    temps = sorted(set(COMPARE_TEMPS) | {keep})
    for range_value in (0, 1):
        try:
            rows = transistor_rows(run_dir, range_value, temps, keep)
        except ValueError as error:
            raise BenchError(f"range {range_value}: {error}") from None
        name = f"model_dc_{range_value}.dat"
        run_deck(run_dir, f"model_dc_{range_value}", decks.model_dc_deck(
            header, netlist, osdi, params, temps, vdd, range_value, name))
        model_rows = fit.read_rows(run_dir / name, ["temp", "vref", "idd"], minimum=len(temps))
        if [row["temp"] for row in model_rows] != temps:
            raise BenchError(f"{name}: temperatures differ from the transistor runs")
        difference, index = fit.worst_difference(fit.column(model_rows, "vref"),
                                                 fit.column(rows, "vref"))
        label = "080" if range_value else "050"
        figures[f"err_{label}_mv"] = 1e3 * difference
        figures[f"err_{label}_temp"] = temps[index]
        idd_difference, _ = fit.worst_difference(fit.column(model_rows, "idd"),
                                                 fit.column(rows, "idd"))
        figures[f"idd_err_{label}_ua"] = 1e6 * idd_difference
        worst = max(worst, difference)
    figures["err_mv"] = 1e3 * worst

    # the 10 us ramp of the startup bench, model against transistors
    run_deck(run_dir, "model_ramp", decks.model_ramp_deck(
        header, netlist, osdi, [params], vdd, 1, RAMP, 200e-6, "model_ramp.dat"))
    model_time, model_vref = read_wrdata(run_dir / "model_ramp.dat", 2)
    time, vref = read_wrdata(run_dir / "startup.dat", 2)
    model_settle = fit.settle_time(model_time, model_vref)
    settle = fit.settle_time(time, vref)
    figures["ramp_settle_model_us"] = 1e6 * model_settle
    figures["ramp_settle_transistors_us"] = 1e6 * settle
    figures["ramp_settle_diff_us"] = 1e6 * (model_settle - settle)
    figures["ramp_final_err_mv"] = 1e3 * (model_vref[-1] - vref[-1])

    # the power-down cycle, model against transistors
    run_deck(run_dir, "model_pd", decks.model_pd_deck(header, netlist, osdi, [params], vdd, 1,
                                                     "model_pd.dat"))
    model_time, model_vref = read_wrdata(run_dir / "model_pd.dat", 2)
    time, vref, _ = read_wrdata(run_dir / "pd_cycle.dat", 3)
    model_wake = fit.wake_time(model_time, model_vref, decks.PD_UP)
    wake = fit.wake_time(time, vref, decks.PD_UP)
    figures["wake_model_us"] = 1e6 * model_wake
    figures["wake_transistors_us"] = 1e6 * wake
    figures["wake_diff_us"] = 1e6 * (model_wake - wake)
    figures["pd_vref_model_mv"] = 1e3 * np.interp(decks.PD_UP, model_time, model_vref)
    figures["pd_vref_transistors_mv"] = 1e3 * np.interp(decks.PD_UP, time, vref)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gruref.model_bench")
    parser.parse_args(argv)
    try:
        setting = environment()
        run_dir = Path(setting["SIGNOFF_DIR"])
        osdi = prepare(run_dir)
        simulate(run_dir, setting)
        params, residual = fit_model(run_dir, setting, osdi)
        record = {"corner": setting["SIGNOFF_CORNER"], "vdd": setting["vdd"],
                  "temp": setting["temp"], "run_dir": str(run_dir),
                  "params": params, "residual": residual}
        (run_dir / "model_fit.json").write_text(json.dumps(record, indent=2) + "\n")
        figures = compare(run_dir, setting, osdi, params)
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for key, value in residual.items():
        print(f"fit_{key} = {value:.6g}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
