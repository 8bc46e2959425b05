"""Logic bench of the trim register: the reset test in Icarus and the d_cosim bench around the model."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REGISTER = ROOT / "rtl" / "gruref_trim_reg.sv"
RESET_TEST = ROOT / "rtl" / "tb_trim_reg_reset.sv"
HOST = ROOT / "rtl" / "tb_trim_host.sv"
DECK = ROOT / "rtl" / "logic_bench.sp"
TOOLS = ("iverilog", "vvp", "ngspice")
TIMEOUT_S = 600

COUNT = re.compile(r"^failures = (.*)$", re.MULTILINE)


class BenchError(Exception):
    pass


def read_failures(text, source):
    """The single 'failures = N' count that a bench printed."""
    found = COUNT.findall(text)
    if len(found) != 1:
        raise BenchError(f"{source}: expected one 'failures = N' line, found {len(found)}")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{source}: failure count {value!r} is not a whole number")
    return int(value)


def run(command, work, log_name):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (work / log_name).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {work / log_name}")
    return output


def reset_test(work):
    binary = work / "tb_trim_reg_reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(REGISTER), str(RESET_TEST)],
        work, "reset_compile.log")
    output = run(["vvp", "-n", str(binary)], work, "reset.log")
    return read_failures(output, "reset test")


def cosim_bench(work, osdi):
    # the deck loads tb_trim_host.vvp from the folder that ngspice runs in
    run(["iverilog", "-g2012", "-Wall", "-o", str(work / "tb_trim_host.vvp"), str(REGISTER),
         str(HOST)], work, "host_compile.log")
    output = run(["ngspice", "-b", "-D", f"osdi_file={osdi}", str(DECK)], work, "bench.log")
    return read_failures(output, "d_cosim bench")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--osdi", required=True, help="compiled Verilog-A model of gruref")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    osdi = Path(args.osdi).resolve()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError(f"not installed: {' '.join(missing)}")
        if not osdi.is_file():
            raise BenchError(f"no compiled model at {osdi}")
        work.mkdir(parents=True, exist_ok=True)
        reset_failures = reset_test(work)
        bench_failures = cosim_bench(work, osdi)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"reset test in Icarus: {reset_failures} failed")
    print(f"d_cosim bench around the model: {bench_failures} failed")
    print(f"failures = {reset_failures + bench_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
