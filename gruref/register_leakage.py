"""Leakage of the routed trim register from the kit's Liberty files, summed over its cells."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

POWER_UNITS = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}


def cell_counts(netlist):
    """Instances of each kit cell in a gate-level Verilog netlist."""
    text = Path(netlist).read_text()
    counts = Counter(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", text, flags=re.M))
    if not counts:
        raise ValueError(f"{netlist}: no kit cells")
    return counts


def liberty_leakage(liberty):
    """Cell leakage power in watts for every cell, with the library's voltage."""
    text = Path(liberty).read_text()
    unit = re.search(r'leakage_power_unit\s*:\s*"?(\w+)"?', text)
    voltage = re.search(r"nom_voltage\s*:\s*([0-9.]+)", text)
    temperature = re.search(r"nom_temperature\s*:\s*(-?[0-9.]+)", text)
    if not (unit and voltage and temperature) or unit.group(1) not in POWER_UNITS:
        raise ValueError(f"{liberty}: no leakage unit, voltage or temperature")
    scale = POWER_UNITS[unit.group(1)]
    leakage = {}
    for match in re.finditer(r'\n\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text):
        found = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", text[match.end():match.end() + 20000])
        if found:
            leakage[match.group(1)] = float(found.group(1)) * scale
    return leakage, float(voltage.group(1)), float(temperature.group(1))


# transistor-level leakage: one instance per static input state of each cell, each on its own supply
CORNERS = {"tt": ("mos_tt", 1.2, 27), "slow_cold": ("mos_ss", 1.14, -20),
           "fast_hot": ("mos_ff", 1.32, 85), "ff_wcs_cold": ("mos_ff", 1.32, -20)}
STATE_INPUTS = {"sg13g2_dfrbpq_1": ["D"]}


def cell_pins(spice, names):
    """Pin order of each named subcircuit in the kit's cell netlist."""
    pins = {}
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] in names:
            pins[words[1]] = words[2:]
    missing = sorted(name for name in names if name not in pins)
    if missing:
        raise ValueError(f"{spice}: no subcircuit {', '.join(missing)}")
    return pins


def states(cell, pins):
    """Input levels of every static state of a cell: all input combinations, or for the flip-flop
    both stored values with the clock low and reset released. A high input is tied to the cell's
    own supply, so the current into it is counted as the driving cell would draw it."""
    if cell == "sg13g2_dfrbpq_1":
        return [{"CLK": "clock", "D": level, "RESET_B": 1} for level in (0, 1)]
    inputs = [pin for pin in pins if pin not in ("VDD", "VSS") and pin not in ("X", "Y", "Q", "L_HI", "L_LO")]
    return [{pin: (index >> bit) & 1 for bit, pin in enumerate(inputs)} for index in range(2 ** len(inputs))]


def leakage_deck(pins, counts, corner, kit_root):
    library, supply, temp = CORNERS[corner]
    lines = [f"* gruref register leakage at {corner}: every static state of every cell on its own supply",
             f".lib cornerMOSlv.lib {library}",
             f".include {kit_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
             f".temp {temp}",
             f"Vclock clock 0 PWL(0 0 1u 0 1.01u {supply} 2u {supply} 2.01u 0)"]
    instances = []
    for cell in sorted(counts):
        for number, state in enumerate(states(cell, pins[cell])):
            name = f"{cell}_{number}"
            nodes = []
            for pin in pins[cell]:
                if pin == "VDD":
                    nodes.append(f"vdd_{name}")
                elif pin == "VSS":
                    nodes.append("0")
                elif pin in state:
                    level = state[pin]
                    nodes.append(level if level == "clock" else (f"vdd_{name}" if level else "0"))
                else:
                    nodes.append(f"out_{name}")
            lines.append(f"V{name} vdd_{name} 0 {supply}")
            lines.append(f"X{name} {' '.join(nodes)} {cell}")
            instances.append(name)
    # averaged over the last 10 us, since single late time points carry the integrator's residue
    lines += [".control", "set num_threads=1", "tran 10n 20u"]
    for name in instances:
        lines.append(f"meas tran leak_{name} avg i(v{name}) from=10u to=20u")
        lines.append(f"let leak = -leak_{name}")
        lines.append(f'echo "leak {name} $&leak"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", instances


def spice_leakage(counts, corner, kit_root, work):
    """Register leakage in amperes at a corner, from the kit's transistor netlists."""
    import os
    import shutil
    import subprocess
    spice = Path(kit_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    pins = cell_pins(spice, set(counts))
    deck, instances = leakage_deck(pins, counts, corner, kit_root)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(kit_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", work / ".spiceinit")
    (work / f"leakage_{corner}.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(kit_root), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"leakage_{corner}.sp"], cwd=work, env=env,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"leakage_{corner}.log").write_text(output)
    found = dict(re.findall(r"^leak (\S+) (\S+)$", output, flags=re.M))
    if result.returncode != 0 or sorted(found) != sorted(instances):
        raise ValueError(f"{corner}: ngspice gave {len(found)} of {len(instances)} leakage values, "
                         f"see {work / f'leakage_{corner}.log'}")
    total = 0.0
    for cell, count in counts.items():
        values = [float(found[name]) for name in instances if name.rsplit("_", 1)[0] == cell]
        total += count * sum(values) / len(values)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gruref.register_leakage")
    parser.add_argument("netlist", help="gate-level netlist of the routed register")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--corners", default="", help="corners for a transistor-level run, with commas")
    parser.add_argument("--work", default="build/register_leakage")
    args = parser.parse_args(argv)
    try:
        counts = cell_counts(args.netlist)
        print("cells: " + ", ".join(f"{count} {name}" for name, count in sorted(counts.items())))
        for liberty in args.liberty:
            leakage, voltage, temperature = liberty_leakage(liberty)
            missing = sorted(name for name in counts if name not in leakage)
            if missing:
                raise ValueError(f"{liberty}: no leakage for {', '.join(missing)}")
            power = sum(count * leakage[name] for name, count in counts.items())
            print(f"{Path(liberty).name}: {voltage:g} V, {temperature:g} C, "
                  f"register_leakage_na = {1e9 * power / voltage:.4g}")
        import os
        kit_root = os.environ.get("PDK_ROOT", "/opt/pdk")
        for corner in [name for name in args.corners.split(",") if name]:
            library, supply, temp = CORNERS[corner]
            current = spice_leakage(counts, corner, kit_root, args.work)
            print(f"transistors at {corner} ({library}, {supply:g} V, {temp:g} C): "
                  f"register_leakage_na = {1e9 * current:.4g}")
    except (OSError, ValueError) as error:
        print(f"register_leakage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
