"""Production trim search on the transistors of one mismatch sample.

Each range has its own transient: we power up at code 64 with RANGE held, find the code by
successive approximation on VREF, and settle the code nearest 0.500 V (RANGE low) or
0.800 V (RANGE high). Every trial is one hold of that transient, applied by alter at a stop,
so the sample keeps its mismatch and the loop never leaves its working state.
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from gruref.model_decks import KIT_CELLS, TIE_CELLS, kit_subckts

ROOT = Path(__file__).resolve().parents[1]
POWER_UP = 100e-6
HOLD = 40e-6
FINAL_HOLD = 40e-6
WINDOW = 2e-6
TARGETS = {"050": 0.5, "080": 0.8}
STEPS_PCT = {"050": 0.21, "080": 0.13}
BITS = 7
MIDDLE = 2 ** (BITS - 1)
TOP = 2 ** BITS - 1
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SearchError(Exception):
    pass


def code_sources():
    lines = []
    for label in TARGETS:
        for bit in range(BITS - 1, -1, -1):
            level = 1 if bit == BITS - 1 else 0
            lines += [f"Vs{label}_{bit} set{label}_{bit} 0 dc {level}",
                      f"Rs{label}_{bit} set{label}_{bit} s{label}_{bit} 10k",
                      f"Cs{label}_{bit} s{label}_{bit} 0 10p",
                      f"B{label}_{bit} d{label}_{bit} 0 V = v(vdd) * v(s{label}_{bit})",
                      f"R{label}_{bit} d{label}_{bit} c{label}_{bit} 2k"]
    return "\n".join(lines)


def netlist(header, cells, vdd, label):
    ports = " ".join(f"c{name}_{bit}" for name in TARGETS for bit in range(BITS - 1, -1, -1))
    range_level = 1 if label == "080" else 0
    return f"""* gruref trim search: successive approximation of code{label}
.include {header}
.include {cells}
.include {ROOT / 'ip/gruref.sp'}
.include {ROOT / 'benches/harness.sp'}
.include ties.spice

Vsup vsrc 0 PWL(0 0 1u {vdd})
* RANGE is held from power-up. A RANGE edge that also changed the trim code stalled the
* solver in Q2 in up to 11 of 30 samples, whatever its rise time.
Vrsel rsel 0 dc {range_level}
Brange rin 0 V = v(vsrc) * v(rsel)
Xh vsrc rin vdd range vref hi lo harness
Xdut vdd 0 range vref {ports} lo gruref

* register outputs through the flip-flops' output resistance
* An alter steps its source at a stop with no breakpoint, which stalled the solver in an
* extracted npn13G2 in 5 of 30 samples, so every code bit reaches the circuit through 0.1 us.
{code_sources()}
.option method=gear reltol=1e-4
"""


class Control:
    """The .control block: holds at stops, with the time of each stop kept here."""

    def __init__(self):
        self.time = POWER_UP
        self.lines = ["set num_threads=1", "save v(vref) i(vsup) v(xdut.xstart.inj) v(xdut.xstart.y)",
                      f"stop when time > {POWER_UP:g}", "tran 0.5u {stop}"]
        self.holds = 0

    def add(self, text):
        self.lines += text.strip("\n").splitlines()

    def hold(self, length, name, last=False):
        """Run on for length and leave VREF's average over its last window in name."""
        self.time += length
        self.holds += 1
        end = self.time
        stop = "" if last else f"stop when time > {end:g}\n"
        self.add(f"""
delete all
{stop}resume
let {name} = -1
let m_early = -1
meas tran {name} avg v(vref) from={end - WINDOW:g} to={end:g}
meas tran m_early avg v(vref) from={end - 2 * WINDOW:g} to={end - WINDOW:g}
let drift = abs({name} - m_early)
if drift > drift_max
  let drift_max = drift
end""")

    def measure_now(self, name):
        end = self.time
        self.add(f"""
let {name} = -1
meas tran {name} avg v(vref) from={end - WINDOW:g} to={end:g}""")

    def set_bit(self, label, bit, value):
        self.add(f"alter vs{label}_{bit} dc={value}")

    def set_code(self, label, code):
        for bit in range(BITS - 1, -1, -1):
            self.add(f"let level = floor({code} / {2 ** bit}) - 2 * floor({code} / {2 ** (bit + 1)})")
            self.add(f"alter vs{label}_{bit} dc=$&level")

    def search(self, label, target, last=False):
        """Successive approximation from the middle code, then the nearer of code and code + 1."""
        self.measure_now(f"untrimmed_{label}")
        self.add(f"let code = 0\nif untrimmed_{label} <= {target}\n  let code = {MIDDLE}\nend")
        self.set_code(label, "code")
        for bit in range(BITS - 2, -1, -1):
            self.add(f"let trial = code + {2 ** bit}")
            self.set_bit(label, bit, 1)
            self.hold(HOLD, "m_trial")
            self.add(f"if m_trial <= {target}\n  let code = trial\nelse")
            self.set_bit(label, bit, 0)
            self.add("end")
        self.set_code(label, "code")
        self.hold(HOLD, "m_low")
        self.add(f"let upper = code + 1\nif upper > {TOP}\n  let upper = {TOP}\nend")
        self.set_code(label, "upper")
        self.hold(HOLD, "m_high")
        self.add(f"""let chosen = code
if abs(m_high - {target}) < abs(m_low - {target})
  let chosen = upper
end""")
        self.set_code(label, "chosen")
        self.hold(FINAL_HOLD, f"trimmed_{label}", last)
        self.add(f"""let m_supply = 0
let m_inj = 1
let m_injy = 0
meas tran m_supply avg i(vsup) from={self.time - WINDOW:g} to={self.time:g}
meas tran m_inj avg v(xdut.xstart.inj) from={self.time - WINDOW:g} to={self.time:g}
meas tran m_injy avg v(xdut.xstart.y) from={self.time - WINDOW:g} to={self.time:g}
let supply_ua = -1e6 * m_supply
let injecting = m_inj - m_injy
echo "untrimmed_{label}_v = $&untrimmed_{label}"
echo "trimmed_{label}_v = $&trimmed_{label}"
echo "code{label} = $&chosen"
echo "supply_{label}_ua = $&supply_ua"
echo "injecting_{label}_v = $&injecting"
""")


def deck(header, cells, vdd, label):
    control = Control()
    control.add("let drift_max = 0")
    control.search(label, TARGETS[label], last=True)
    control.add(f'echo "drift_max_{label}_v = $&drift_max"')

    # the transient ends with the last hold
    body = "\n".join(control.lines).replace("{stop}", f"{control.time:g}")
    return netlist(header, cells, vdd, label) + f".control\n{body}\n.endc\n.end\n"


def read_figures(log_text):
    figures = {}
    for line in log_text.splitlines():
        found = FIGURE.match(line.strip())
        if found and not found.group(1).startswith("m_"):
            try:
                value = float(found.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SearchError(f"unparsed figure line: {line.strip()}")
            figures[found.group(1)] = value
    return figures


def judge(raw):
    """Errors against the targets, in %, from the figures that the deck printed."""
    needed = [f"{name}_{label}{suffix}" for label in TARGETS
              for name, suffix in (("untrimmed", "_v"), ("trimmed", "_v"), ("drift_max", "_v"),
                                   ("supply", "_ua"), ("injecting", "_v"))]
    needed += [f"code{label}" for label in TARGETS]
    missing = [name for name in needed if name not in raw]
    if missing:
        raise SearchError(f"no figure {', '.join(missing)} in the search log")

    figures = {}
    for label, target in TARGETS.items():
        if raw[f"supply_{label}_ua"] < 3 or raw[f"injecting_{label}_v"] > 0.2:
            raise SearchError(f"range {label}: the trimmed part is not in its working state")
        untrimmed = 100 * (raw[f"untrimmed_{label}_v"] / target - 1)
        trimmed = 100 * (raw[f"trimmed_{label}_v"] / target - 1)
        figures[f"code{label}"] = raw[f"code{label}"]
        figures[f"untrimmed_{label}_pct"] = untrimmed
        figures[f"trimmed_{label}_pct"] = trimmed
        figures[f"residual_{label}_pct"] = abs(trimmed)
    figures["settle_drift_steps"] = max(
        100 * raw[f"drift_max_{label}_v"] / (target * STEPS_PCT[label]) for label, target in TARGETS.items())
    return figures


def run(run_dir, header, cells, vdd):
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SearchError(f"no kit start-up file {spiceinit}")
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    try:
        (run_dir / "ties.spice").write_text(kit_subckts(pdk_root / KIT_CELLS, TIE_CELLS))
    except ValueError as error:
        raise SearchError(str(error)) from None
    raw = {}
    for label in TARGETS:
        name = f"trim_search_{label}"
        (run_dir / f"{name}.sp").write_text(deck(header, cells, vdd, label))
        with open(run_dir / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                                    stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, PDK="ihp-sg13g2"))
        text = (run_dir / f"{name}.log").read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
        if result.returncode != 0 or bad:
            raise SearchError(f"ngspice exit {result.returncode} in {name}; "
                              f"{bad[0] if bad else 'see its log'}")
        raw.update(read_figures(text))
    return judge(raw)


COLUMNS = ["code050", "untrimmed_050_pct", "trimmed_050_pct",
           "code080", "untrimmed_080_pct", "trimmed_080_pct", "settle_drift_steps"]


def collect(folder, run, out):
    """One CSV row a sample folder of a trim_search run, a failed sample as a row that says so."""
    samples = sorted(Path(folder).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise SearchError(f"no sample folders under {folder}")
    lines = [f"# generated by {Path(__file__).relative_to(ROOT)} --collect from run {run}; do not edit",
             "sample," + ",".join(COLUMNS)]
    failed = 0
    for sample in samples:
        number = sample.name.rsplit("_", 1)[1]
        record_file = sample / "trim_search.json"
        if not record_file.is_file():
            failed += 1
            lines.append(f"{number}," + ",".join(["failed"] * len(COLUMNS)))
            continue
        record = json.loads(record_file.read_text())
        lines.append(f"{number}," + ",".join(f"{record[name]:.6g}" for name in COLUMNS))
    Path(out).write_text("\n".join(lines) + "\n")
    return len(samples), failed


def bench():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"trim_search: not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = run(run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    except (SearchError, OSError, ValueError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    record = dict(figures, seed=os.environ.get("SIGNOFF_SEED", ""),
                  corner=os.environ.get("SIGNOFF_CORNER", ""))
    (run_dir / "trim_search.json").write_text(json.dumps(record, indent=2) + "\n")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gruref.trim_search")
    parser.add_argument("--collect", help="trim_search folder of a run, to gather into a CSV")
    parser.add_argument("--run", help="name of that run")
    parser.add_argument("--out", help="CSV file to write")
    args = parser.parse_args(argv)
    if not args.collect:
        return bench()
    if not (args.run and args.out):
        parser.error("--collect needs --run and --out")
    try:
        samples, failed = collect(args.collect, args.run, args.out)
    except (SearchError, OSError, ValueError, KeyError) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    print(f"trim_search: {samples} samples, {failed} failed, written to {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
