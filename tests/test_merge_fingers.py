"""Parallel MOS fingers of the extracted core become one instance, one-net dummies go, and
nothing else changes."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """.subckt gruref_core na nb top t050 sw1 sw0 vss
Rfloat0 net_3 0 1e15
X0 net_1 net_2 vss rhigh l=3.5u w=1u b=0
X1 tb0 sw1 tb1 vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X2 vss vss vss rhigh l=3.5u w=1u b=0
X3 tb0 sw1 tb1 vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X4 tb1 sw1 tb0 vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X5 tb0 sw1 tb1 vss sg13_hv_nmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X6 vss sw0 tb0 vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X767 vss vss vss vss npn13G2 nx=1
X12 na na vss vss npn13G2 nx=1
X13 na na vss vss npn13G2 nx=1
X14 net_3 net_3 net_3 rhigh l=3.5u w=1u b=0
Cw0 na nb 5.7e-15
.ends
"""


def test_fingers_merged_dummies_dropped():
    text, before, after, dropped = merge_fingers.convert(NETLIST)
    assert (before, after, dropped) == (5, 4, 3)
    lines = text.splitlines()
    # the first finger of each group stands for it, in its place, with the count
    assert lines[3] == ("X1 tb0 sw1 tb1 vss sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u "
                        "w=20u l=0.45u pre_layout=0 m=2")
    assert "X3 " not in text
    # other orientation, other edge areas and other nets stay apart, at m = 1
    for name in ("X4", "X5", "X6"):
        line = next(line for line in lines if line.startswith(name + " "))
        assert " m=" not in line
    # npn13G2 arrays stay one instance per emitter; only the one-net dummy goes
    assert "X12 " in text and "X13 " in text and "X767 " not in text
    assert "X2 " not in text and "X14 " not in text
    for kept in ("Rfloat0 net_3 0 1e15", "X0 net_1 net_2 vss rhigh", "Cw0 na nb 5.7e-15", ".ends"):
        assert kept in text


def test_total_width_kept():
    text, *_ = merge_fingers.convert(NETLIST)

    def width(netlist):
        total = 0.0
        for line in netlist.splitlines():
            fields = line.split()
            if len(fields) > 5 and fields[5] == "sg13_hv_nmos":
                params = dict(field.split("=") for field in fields[6:])
                total += float(params["w"].rstrip("u")) * int(params.get("m", 1))
        return total

    assert width(text) == width(NETLIST) == 100.0


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("pre_layout=0\nX2", "pre_layout=0 m=2\nX2", 1), "multiplier"),
    ("X0 a b vss rhigh l=3.5u w=1u\n", "no MOS"),
    ("X1 a g b vss sg13_hv_nmos w=1u l=1u\n+ pre_layout=0\n", "continuation"),
])
def test_bad_input_fails(text, message):
    with pytest.raises(ValueError, match=message):
        merge_fingers.convert(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
