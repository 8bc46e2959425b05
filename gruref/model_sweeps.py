"""Dense temperature sweeps and supply ramps of the fitted model, written to doc/."""

import argparse
import csv
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from gruref import model_fit as fit
from gruref.data import read_wrdata
from gruref.model_decks import model_card
from gruref.tc import box_tc_ppm

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "slow_cold", "fast_hot", "ff_wcs_cold"]
CODES = [0, 32, 64, 96, 127]
RAMPS = [1e-6, 10e-6, 100e-6, 1e-3]
# a whole sign-off run first, then one bench run, then a fit kept from an earlier bench run
FIT_FILES = ["build/signoff/gruref/spec/model/{corner}/model_fit.json",
             "build/signoff/gruref.sim.model/spec/model/{corner}/model_fit.json",
             "build/model/fits/{corner}.json"]
GENERATOR = "gruref/model_sweeps.py"


def find_fit(corner):
    for name in FIT_FILES:
        path = ROOT / name.format(corner=corner)
        if path.is_file():
            return path
    return None


def read_fit(path):
    try:
        record = json.loads(Path(path).read_text())
        params = record["params"]
        vdd = float(record["vdd"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a model fit record ({error})") from None
    if not isinstance(params, dict) or not params:
        raise ValueError(f"{path}: no parameters")
    return record, {key: float(value) for key, value in params.items()}, vdd


def code_levels(code, vdd):
    bits = [(code >> bit) & 1 for bit in range(6, -1, -1)]
    return " ".join(f"{vdd * bit:g}" for bit in bits)


def card(parameters):
    return model_card("gm", parameters)


def tc_deck(osdi, parameters, vdd, name):
    lines = ["* gruref model: dense temperature sweep", card(parameters),
             f"Vdd vdd 0 {vdd}", "Vrange range 0 0"]
    for index, code in enumerate(CODES):
        levels = code_levels(code, vdd).split()
        for bit, level in zip(range(6, -1, -1), levels):
            lines.append(f"Vc{index}_{bit} c{index}_{bit} 0 {level}")
        codes = " ".join(f"c{index}_{bit}" for bit in range(6, -1, -1))
        lines.append(f"N{index} vdd 0 range vref{index} {codes} {codes} gm")
    vectors = " ".join(f"v(vref{index})" for index in range(len(CODES)))
    control = f"""
.control
set num_threads=1
set wr_singlescale
pre_osdi {osdi}
option reltol=1e-7
dc temp -20 85 1
wrdata {name}_0 {vectors} i(vdd)
alter vrange dc = {vdd}
dc temp -20 85 1
wrdata {name}_1 {vectors} i(vdd)
.endc
.end
"""
    return "\n".join(lines) + control


def ramp_deck(osdi, parameters, ramp, vdd, range_value, name):
    """Middle code and RANGE follow the ramping supply, as tie cells and a logic driver do."""
    codes = " ".join(f"c{bit}" for bit in range(6, -1, -1))
    sources = "\n".join(f"Ec{bit} c{bit} 0 vdd 0 {1 if bit == 6 else 0}" for bit in range(6, -1, -1))
    stop = ramp + 200e-6
    return f"""* gruref model: supply ramp
{card(parameters)}
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Erange range 0 vdd 0 {range_value}
{sources}
N1 vdd 0 range vref {codes} {codes} gm
Cload vref 0 5p
.control
set num_threads=1
set wr_singlescale
pre_osdi {osdi}
tran {stop / 2000} {stop}
wrdata {name} v(vref) i(vdd) v(vdd)
.endc
.end
"""


def run(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise ValueError(f"{name}: ngspice failed\n{log[-2000:]}")


def compile_model(folder):
    osdi = folder / "gruref.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model/gruref.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"openvaf failed\n{result.stdout}{result.stderr}")
    return osdi


def corner_sweeps(corner, params, vdd, folder, osdi):
    tc_rows, ramp_rows, summary = [], [], []
    run(tc_deck(osdi, params, vdd, f"tc_{corner}"), folder, f"tc_{corner}")
    for range_value in (0, 1):
        columns = read_wrdata(folder / f"tc_{corner}_{range_value}", 2 + len(CODES))
        temp, idd = columns[0], -columns[-1] / len(CODES)
        for index, code in enumerate(CODES):
            vref = columns[1 + index]
            for t, v, i in zip(temp, vref, idd):
                tc_rows.append([corner, range_value, code, f"{t:.0f}", f"{v:.6f}", f"{i * 1e6:.4f}"])
            summary.append({"corner": corner, "range": range_value, "code": code,
                            "vref_27": float(np.interp(27, temp, vref)),
                            "tc_ppm": box_tc_ppm(temp, vref)})

    ramps = []
    for ramp in RAMPS:
        for range_value in (0, 1):
            name = f"ramp_{corner}_{range_value}_{ramp * 1e6:g}us"
            run(ramp_deck(osdi, params, ramp, vdd, range_value, name), folder, name)
            time, vref, idd, supply = read_wrdata(folder / name, 4)
            settle = fit.settle_time(time, vref)
            ramps.append({"corner": corner, "range": range_value, "ramp_us": ramp * 1e6,
                          "settle_us": settle * 1e6, "final_v": float(vref[-1]),
                          "idd_ua": float(-idd[-1] * 1e6)})
            grid = np.linspace(time[0], time[-1], 201)
            for t, v, s, i in zip(grid, np.interp(grid, time, vref), np.interp(grid, time, supply),
                                  np.interp(grid, time, -idd)):
                ramp_rows.append([corner, range_value, f"{ramp * 1e6:g}", f"{t * 1e6:.3f}",
                                  f"{s:.4f}", f"{v:.6f}", f"{i * 1e6:.4f}"])
    return tc_rows, ramp_rows, summary, ramps


def write_csv(path, comment, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def write_rst(path, run, sources, failures, summary, ramps):
    lines = [f".. generated by {GENERATOR}, do not edit", "",
             "Model sweeps", "============", "",
             "These curves come from the Verilog-A model with the parameters that the model bench "
             f"fitted at each corner in run {run}, from these files:", ""]
    lines += [f"- {corner}: {source}" for corner, source in sources.items()]
    if failures:
        lines += ["", "These corners gave no sweep:", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
    lines += ["", "VREF at 27 C and the box-method temperature coefficient over -20 to 85 C, "
              "at each corner's own supply (doc/sweeps/model_tc.csv has every degree):", "",
              ".. csv-table::", "   :header: corner, range, code, VREF at 27 C (V), TC (ppm/C)", ""]
    lines += [f"   {row['corner']}, {'0.80' if row['range'] else '0.50'}, {row['code']}, "
              f"{row['vref_27']:.5f}, {row['tc_ppm']:.1f}" for row in summary]
    lines += ["", "Settling to 1 % after a supply ramp from 0 V at the middle code, 5 pF load "
              "(``make sweeps`` leaves the waveforms in build/sweeps/ramps.csv):", "",
              ".. csv-table::", "   :header: corner, range, ramp (us), settled at (us), "
              "VREF (V), supply current (uA)", ""]
    lines += [f"   {row['corner']}, {'0.80' if row['range'] else '0.50'}, {row['ramp_us']:g}, "
              f"{row['settle_us']:.1f}, {row['final_v']:.5f}, {row['idd_ua']:.2f}" for row in ramps]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gruref.model_sweeps")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of sweeps.rst")
    parser.add_argument("--waveforms", default=str(ROOT / "build/sweeps"), help="folder of ramps.csv")
    parser.add_argument("--run", required=True, help="name of the run whose model bench made the fits")
    args = parser.parse_args(argv)
    out = Path(args.out)

    sources, failures = {}, {}
    tc_rows, ramp_rows, summary, ramps = [], [], [], []
    with tempfile.TemporaryDirectory(prefix="gruref_sweeps_") as scratch:
        folder = Path(scratch)
        try:
            osdi = compile_model(folder)
        except (OSError, ValueError) as error:
            print(f"model_sweeps: {error}", file=sys.stderr)
            return 1
        for corner in CORNERS:
            path = find_fit(corner)
            if path is None:
                failures[corner] = "no model_fit.json from a model bench run"
                continue
            try:
                record, params, vdd = read_fit(path)
                result = corner_sweeps(corner, params, vdd, folder, osdi)
            except (OSError, ValueError) as error:
                failures[corner] = str(error).splitlines()[0]
                continue
            sources[corner] = os.path.relpath(path, ROOT)
            for whole, part in zip((tc_rows, ramp_rows, summary, ramps), result):
                whole.extend(part)

    comment = f"generated by {GENERATOR} from the model bench fits, do not edit"
    write_csv(out / "sweeps/model_tc.csv", comment,
              ["corner", "range", "code", "temp_c", "vref_v", "idd_ua"], tc_rows)
    write_csv(Path(args.waveforms) / "ramps.csv", comment,
              ["corner", "range", "ramp_us", "time_us", "vdd_v", "vref_v", "idd_ua"], ramp_rows)
    write_rst(out / "sweeps.rst", args.run, sources, failures, summary, ramps)
    for corner, reason in failures.items():
        print(f"model_sweeps: {corner}: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
