"""Datasheet plots from the run folders of one signoff run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from gruref.data import read_wrdata
from gruref.model_fit import read_rows

CORNERS = ["tt", "slow_cold", "fast_hot", "ff_wcs_cold"]
RANGES = {0: "0.50 V", 1: "0.80 V"}
CODES = 128
MIDDLE = 64
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red", "ff_wcs_cold": "tab:green"}


def run_folder(root, bench, corner, range_value=None):
    """The folder of one nominal run: BENCH/CORNER or BENCH/CORNER_range_R (R as 0 or 0.0)."""
    bench_dir = Path(root) / bench
    if not bench_dir.is_dir():
        raise ValueError(f"no runs of {bench} under {root}")
    if range_value is None:
        candidates = [bench_dir / corner]
    else:
        candidates = [bench_dir / f"{corner}_range_{range_value}", bench_dir / f"{corner}_range_{float(range_value)}"]
    for folder in candidates:
        if folder.is_dir():
            return folder
    raise ValueError(f"no nominal run of {bench} at {corner}" + ("" if range_value is None else f", range {range_value}"))


def load_tc(root, corner, range_value):
    """Temperature (C), VREF (V) and VBE1 (V) of one tc run."""
    temperature, vref, vbe1 = read_wrdata(run_folder(root, "tc", corner, range_value) / "tc.dat", 3)
    if np.any(np.diff(temperature) <= 0):
        raise ValueError(f"tc at {corner}: temperatures are not rising")
    return temperature, vref, vbe1


def load_loop(root, corner, range_value):
    """Frequency (Hz), loop gain (dB) and phase (deg) of one loop run."""
    frequency, gain_db, phase_deg = read_wrdata(run_folder(root, "loop", corner, range_value) / "loop.dat", 3)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"loop at {corner}: frequencies are not rising")
    return frequency, gain_db, phase_deg


def load_startup(root, corner, range_value):
    """Time (s) and VREF (V) of the nominal ramp of one startup run."""
    time, vref = read_wrdata(run_folder(root, "startup", corner, range_value) / "startup_0", 2)
    return time, vref


def load_toggle(root, corner):
    """Time (s) and VREF (V) of one toggle run."""
    return read_wrdata(run_folder(root, "toggle", corner) / "toggle.dat", 2)


def load_model(root, corner, range_value):
    """Temperature (C) and VREF (V) of the model fitted in the model bench of the same run."""
    folder = run_folder(root, "model", corner)
    rows = read_rows(folder / f"model_dc_{range_value}.dat", ["temp", "vref", "idd"])
    temperature = np.array([row["temp"] for row in rows])
    if np.any(np.diff(temperature) <= 0):
        raise ValueError(f"model at {corner}: temperatures are not rising")
    return temperature, np.array([row["vref"] for row in rows])


def _style(axis, title):
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=8)


def plot_temperature(plt, root, run, out):
    figure, axes = plt.subplots(1, 2, figsize=(10, 3.4))
    for axis, (range_value, label) in zip(axes, RANGES.items()):
        for corner in CORNERS:
            temperature, vref, _ = load_tc(root, corner, range_value)
            axis.plot(temperature, vref * 1e3, "o", markersize=3, color=COLOURS[corner], label=f"{corner}, transistors")
            temperature, vref = load_model(root, corner, range_value)
            axis.plot(temperature, vref * 1e3, "-", linewidth=0.8, color=COLOURS[corner], label=f"{corner}, model")
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.set_ylabel("VREF (mV)", fontsize=8)
        _style(axis, f"{label} range, code {MIDDLE}")
    axes[1].legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.suptitle(f"VREF against temperature, tc bench and the model fitted in the same run (run {run})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "vref_temperature.png", dpi=110)
    plt.close(figure)


def plot_waveforms(plt, root, run, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for range_value, label in RANGES.items():
        time, vref = load_startup(root, "tt", range_value)
        axes[0].plot(time * 1e6, vref, label=f"{label} range")
    axes[0].set_xlim(0, 80)
    axes[0].set_xlabel("time (us)", fontsize=8)
    axes[0].set_ylabel("VREF (V)", fontsize=8)
    axes[0].legend(fontsize=7)
    _style(axes[0], "start-up, 10 us supply ramp at tt")

    time, vref = load_toggle(root, "tt")
    axes[1].plot(time * 1e6, vref)
    axes[1].set_xlim(100, 450)
    axes[1].set_xlabel("time (us)", fontsize=8)
    axes[1].set_ylabel("VREF (V)", fontsize=8)
    _style(axes[1], "RANGE up at 150 us, down at 300 us, tt")
    figure.suptitle(f"Start-up and RANGE change into 5 pF (run {run})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "startup_range.png", dpi=110)
    plt.close(figure)


def plot_loop(plt, root, run, out):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        frequency, gain_db, phase_deg = load_loop(root, corner, 1)
        axes[0].semilogx(frequency, gain_db, color=COLOURS[corner], label=corner)
        axes[1].semilogx(frequency, phase_deg, color=COLOURS[corner])
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("loop gain (dB)", fontsize=8)
    axes[1].set_ylabel("phase (deg)", fontsize=8)
    axes[1].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0].legend(fontsize=7)
    _style(axes[0], "loop broken at the amplifier output, 0.80 V range")
    _style(axes[1], "")
    figure.suptitle(f"Loop gain and phase (run {run})", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=110)
    plt.close(figure)


def load_psrr_ac(root, corner):
    """Frequency (Hz) and supply rejection (dB) of one psrr_ac run, 0.80 V range."""
    frequency, rejection_db = read_wrdata(run_folder(root, "psrr_ac", corner) / "psrr_ac.dat", 2)
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"psrr_ac at {corner}: frequencies are not rising")
    return frequency, rejection_db


def plot_psrr_ac(plt, root, run, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        frequency, rejection_db = load_psrr_ac(root, corner)
        axis.semilogx(frequency, rejection_db, color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("VDD to VREF rejection (dB)", fontsize=8)
    axis.legend(fontsize=7)
    _style(axis, f"Supply rejection, 0.80 V range (run {run})")
    figure.tight_layout()
    figure.savefig(out / "psrr_ac.png", dpi=110)
    plt.close(figure)


def load_trim(root, range_value):
    """Codes and VREF (V) of one trim run, every code from 0 to 127."""
    code, vref = read_wrdata(run_folder(root, "trim", "tt", range_value) / "trim.dat", 2)
    if not np.array_equal(code, np.arange(CODES)):
        raise ValueError(f"trim, range {range_value}: codes are not 0 to {CODES - 1}")
    return code, vref


def plot_trim(plt, root, run, out):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for range_value, label in RANGES.items():
        codes, vref = load_trim(root, range_value)
        axis.plot(codes, 100 * (vref / vref[MIDDLE] - 1), ".-", markersize=3, label=f"{label} range")
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel(f"VREF against code {MIDDLE} (%)", fontsize=8)
    axis.legend(fontsize=7)
    _style(axis, f"VREF against trim code at tt (run {run})")
    figure.tight_layout()
    figure.savefig(out / "vref_trim.png", dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder holding BENCH/CORNER run folders of one signoff run")
    parser.add_argument("--run", required=True, help="name of that run, printed on every plot")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[A-Za-z0-9]+", args.run):
        parser.error("a run name is letters and digits")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_temperature(plt, args.runs, args.run, out)
        plot_waveforms(plt, args.runs, args.run, out)
        plot_loop(plt, args.runs, args.run, out)
        plot_trim(plt, args.runs, args.run, out)
        plot_psrr_ac(plt, args.runs, args.run, out)
    except ValueError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
