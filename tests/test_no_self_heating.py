"""selft=0 goes on every npn13G2 instance of the extracted core and nowhere else."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import no_self_heating  # noqa: E402

NETLIST = """.subckt gruref_core na nb top t050 sw5 sw4 sw3 sw2 sw1 sw0 vss
X0 net_1 net_2 vss rhigh l=3.5u w=1u b=0
X1 tb1 sw1 tb2 vss sg13_hv_nmos w=10u l=0.45u
X767 vss vss vss vss npn13g2 nx=1
X12 na na vss vss npn13G2 nx=1
Cw0 na nb 5.7e-15
.ends
"""


def test_every_npn_and_nothing_else():
    text, count = no_self_heating.convert(NETLIST)
    assert count == 2
    changed = [line for line in text.splitlines() if "selft=0" in line]
    assert changed == ["X767 vss vss vss vss npn13g2 nx=1 selft=0", "X12 na na vss vss npn13G2 nx=1 selft=0"]
    assert text.replace(" selft=0", "") == NETLIST


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("npn13g2 nx=1\n", "npn13g2 nx=1 selft=1\n"), "already"),
    ("X0 a b vss rhigh l=3.5u w=1u\n", "no npn13G2"),
    ("", "no npn13G2"),
])
def test_bad_input_fails(text, message):
    with pytest.raises(ValueError, match=message):
        no_self_heating.convert(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "no_self_heating.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
