"""Known-answer and bad-input tests of the logic bench's count reader and runner."""

import os
import subprocess
import sys

import pytest

from gruref.logic import BenchError, read_failures

from cli import ROOT


def test_count_known_answer():
    text = "ok   load 90/37\nFAIL load 0/127: code080=1\nfailures = 2\n"
    assert read_failures(text, "test") == 2


def test_count_among_ngspice_lines():
    text = "tk                  =  1.8e-04\nfailures = 13\nNote: Simulation executed\n"
    assert read_failures(text, "test") == 13


@pytest.mark.parametrize("text", [
    "",
    "ok   reset from power-up\n",
    "failures = \n",
    "failures = 0.000000e+00\n",
    "failures = -1\n",
    "failures = two\n",
    "failures = 0\nfailures = 1\n",
    "  failures = 0\n",
])
def test_count_garbled(text):
    with pytest.raises(BenchError):
        read_failures(text, "test")


def run_logic(*args, path=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, "-m", "gruref.logic", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_missing_model_fails(tmp_path):
    result = run_logic("--osdi", str(tmp_path / "absent.osdi"), "--work", str(tmp_path))
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "no compiled model" in result.stderr


def test_missing_tools_fail(tmp_path):
    model = tmp_path / "model.osdi"
    model.write_bytes(b"")
    result = run_logic("--osdi", str(model), "--work", str(tmp_path), path=str(tmp_path))
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "iverilog" in result.stderr
