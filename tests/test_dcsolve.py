"""The deck copy with the power-up state as nodesets, and the check of its DC solve."""

import pytest

from gruref.nodeset import netlist_only, read_solution, write_copy

from cli import figure, run_measure

SOLUTION = """vsrc = 1.200000000e+00
vdd = 1.199925814e+00
xdut.na = 6.016911550e-01
l.xh.lsup#branch = 8.265794773e-06
n.xdut.xcore.x319.nr1#i1 = 7.896267250e-01
v(xdut.g) = 7.439604214e-01
"""

DECK = """* run at tt
.include cells.spice
Vsup vsrc 0 1.2
.control
optran 0 0 0 0.02u 100u 0
ac dec 40 10 100meg
.endc
.param vdd=1.2
.end
"""

GOOD_LOG = """Note: Transient op started
Note: Transient op finished successfully
nodeset: 1534 nodes into dc.sp
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
pm_deg = 72.3563
"""


# nodeset copy
def test_solution_keeps_nodes_only(tmp_path):
    path = tmp_path / "solution.txt"
    path.write_text(SOLUTION)
    nodes = read_solution(path)
    assert nodes == {"vsrc": 1.2, "vdd": 1.199925814, "xdut.na": 0.601691155}


@pytest.mark.parametrize("text", ["", "vdd = 1.2\nnot a value line\n", "vdd = nan\n", "vdd = abc\n",
                                  "l.xh.lsup#branch = 1e-6\n"])
def test_bad_solution_fails(tmp_path, text):
    path = tmp_path / "solution.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_solution(path)


def test_copy_drops_control_and_adds_nodesets(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "solution.txt").write_text(SOLUTION)
    count = write_copy(tmp_path / "run.sp", tmp_path / "solution.txt", tmp_path / "dc.sp")
    lines = (tmp_path / "dc.sp").read_text().splitlines()
    assert count == 3
    assert lines[0] == "* run at tt"
    assert ".param vdd=1.2" in lines
    assert not any(word in line for line in lines for word in ("optran", ".control", ".endc", "ac dec"))
    assert ".nodeset v(xdut.na)=0.601691155" in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_unclosed_control_fails():
    with pytest.raises(ValueError):
        netlist_only("* deck\n.control\nop\n.end\n")


# DC solve check
def test_good_log(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    assert figure(run_measure("dcsolve", str(tmp_path / "run.log")), "dc_nodes") == 1534


@pytest.mark.parametrize("text", [
    GOOD_LOG.replace("nodeset: 1534 nodes into dc.sp\n", ""),
    GOOD_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n",
    GOOD_LOG.replace("1534 nodes", "many nodes"),
    "",
])
def test_bad_log_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    result = run_measure("dcsolve", str(tmp_path / "run.log"))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_log_fails(tmp_path):
    result = run_measure("dcsolve", str(tmp_path / "absent.log"))
    assert result.returncode != 0
