"""Shared helpers for running gruref.measure as the benches do."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+]?(\d|\.\d|nan|inf)", re.IGNORECASE | re.MULTILINE)
BAD_CASES = ["absent.txt", "empty.txt", "header_only.txt", "garbled.txt", "ragged.txt",
             "nan.txt", "inf.txt", "short.txt", "descending.txt", "repeated.txt"]


def run_measure(*args, env_extra=None):
    env = {key: value for key, value in os.environ.items()
           if key not in ("SIGNOFF_DIR", "SIGNOFF_RANGE")}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, "-m", "gruref.measure", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def figure(result, name):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert len(lines) == 1, result.stdout
    key, value = (part.strip() for part in lines[0].split("="))
    assert key == name
    return float(value)
