"""The deck copy seeded with the power-up state, and the checks of the DC solves made from it."""

import numpy as np
import pytest

from gruref.nodeset import bipolar_devices, main, netlist_only, read_solution, write_copy
from gruref.workstate import check_anchor, check_log, check_points

from cli import figure, run_measure

VARIABLES = ["time", "v(vsrc)", "v(vdd)", "v(xdut.na)", "i(l.xh.lsup)",
             "v(n.xdut.xcore.x319.nr1#i1)", "v(q.xdut.xcore.x767.qnpn13g2#collci)",
             "v(q.xdut.xcore.x767.qnpn13g2#substrate)", "v(q.xdut.xstart.xqs1.qnpn13g2#collci)"]
EARLIER = [1.1999e-04, 1.2, 1.199925, 0.6016, 8.2e-06, 0.78962, 1e-30, 2e-30, 0.52]
LAST = [1.2e-04, 1.2, 1.199925814, 0.601691155, 8.265794773e-06, 0.789626725, 1e-30, 2e-30, 0.52]


def raw(points, names=VARIABLES, flags="real", count=None):
    """An ASCII raw file as ngspice's write command makes it."""
    lines = ["Title: * run at tt", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(points) if count is None else count}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


SOLUTION = raw([EARLIER, LAST])

DECK = """* run at tt
.include cells.spice
Vsup vsrc 0 DC 1.2 PWL(0 0 10u 1.2)
.control
tran 0.1u 120u 119.5u 0.1u
write powerup.raw
.endc
.param vdd=1.2
.end
"""

GOOD_LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
nodeset: 1534 nodes into dc.sp
Doing analysis at TEMP = -20.000000 and TNOM = 27.000000
"""

# power-up row, then DC points: supply, vref, sense, headroom, pull
STATE = [(1.2, 0.498926, 0.822471, 0.4551, 0.0002),
         (1.2, 0.4989262, 0.822470, 0.4551, 0.0002),
         (1.14, 0.4984, 0.822402, 0.4301, 0.0003),
         (1.32, 0.4994, 0.822503, 0.5102, 0.0001)]


# nodeset copy
def test_solution_keeps_nodes_only(tmp_path):
    path = tmp_path / "powerup.raw"
    path.write_text(SOLUTION)
    nodes = read_solution(path)
    assert nodes == {"vsrc": 1.2, "vdd": 1.199925814, "xdut.na": 0.601691155}


def test_bipolar_devices_in_order(tmp_path):
    path = tmp_path / "powerup.raw"
    path.write_text(SOLUTION)
    assert bipolar_devices(path) == ["q.xdut.xcore.x767.qnpn13g2", "q.xdut.xstart.xqs1.qnpn13g2"]


@pytest.mark.parametrize("text", [
    "",
    "vdd = 1.2\n",
    raw([EARLIER, LAST], flags="complex"),
    raw([EARLIER, LAST], count=3),
    raw([EARLIER, LAST[:-1]]),
    raw([EARLIER, LAST[:3] + [float("nan")] + LAST[4:]]),
    raw([]),
    raw([[1e-4, 8e-6]], names=["time", "i(vsup)"]),
    SOLUTION.replace("Values:", "Value:"),
    SOLUTION.replace("\t3\tv(xdut.na)", "\t4\tv(xdut.na)"),
    SOLUTION.replace(" 1\t1.2", " 2\t1.2"),
])
def test_bad_solution_fails(tmp_path, text):
    path = tmp_path / "powerup.raw"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_solution(path)


def test_copy_has_nodesets_and_bipolar_devices_off(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "powerup.raw").write_text(SOLUTION)
    count = write_copy(tmp_path / "run.sp", tmp_path / "powerup.raw", tmp_path / "dc.sp")
    lines = (tmp_path / "dc.sp").read_text().splitlines()
    assert count == 3
    assert lines[0] == "* run at tt"
    assert ".param vdd=1.2" in lines
    assert not any(word in line for line in lines for word in ("tran", "write"))
    assert ".nodeset v(xdut.na)=0.601691155" in lines
    assert ".nodeset v(vdd)=1.199925814" in lines
    assert not any(word in line for line in lines if line.startswith(".nodeset")
                   for word in ("time", "#", "lsup"))
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    assert control == [".control", "alter @q.xdut.xcore.x767.qnpn13g2[off]=1",
                       "alter @q.xdut.xstart.xqs1.qnpn13g2[off]=1", ".endc"]
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_free_prefix_leaves_those_nodes_unseeded(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "powerup.raw").write_text(SOLUTION)
    count = write_copy(tmp_path / "run.sp", tmp_path / "powerup.raw", tmp_path / "dc.sp",
                       free=["xdut."])
    lines = (tmp_path / "dc.sp").read_text().splitlines()
    assert count == 2
    assert ".nodeset v(vdd)=1.199925814" in lines
    assert not any(line.startswith(".nodeset v(xdut.") for line in lines)
    # the bipolar devices stay off whatever is seeded
    assert "alter @q.xdut.xcore.x767.qnpn13g2[off]=1" in lines


def test_free_prefix_that_takes_every_node_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "powerup.raw").write_text(SOLUTION)
    with pytest.raises(ValueError, match="every node"):
        write_copy(tmp_path / "run.sp", tmp_path / "powerup.raw", tmp_path / "dc.sp",
                   free=[""])


def test_command_leaves_the_core_resistor_nets_unseeded_by_default(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    names = ["time", "v(vdd)", "v(xdut.xcore.nq2)", "v(xdut.xcore.net_1_2)", "v(xdut.xcore.x7.dt)"]
    (tmp_path / "powerup.raw").write_text(raw([[1e-4, 1.2, 0.6, 0.61, 0.0]], names=names))
    assert main([str(tmp_path / "run.sp"), str(tmp_path / "powerup.raw"), str(tmp_path / "dc.sp")]) == 0
    seeded = [line for line in (tmp_path / "dc.sp").read_text().splitlines() if line.startswith(".nodeset")]
    assert seeded == [".nodeset v(vdd)=1.2", ".nodeset v(xdut.xcore.nq2)=0.6"]


def test_copy_without_bipolar_devices_has_no_control(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "powerup.raw").write_text(raw([[1e-4, 1.2, 0.6]], names=["time", "v(vdd)", "v(xdut.na)"]))
    write_copy(tmp_path / "run.sp", tmp_path / "powerup.raw", tmp_path / "dc.sp")
    assert ".control" not in (tmp_path / "dc.sp").read_text()


def test_unclosed_control_fails():
    with pytest.raises(ValueError):
        netlist_only("* deck\n.control\nop\n.end\n")


# run log
def test_log_allows_fallbacks_before_the_copy():
    assert check_log(GOOD_LOG) == 1534


@pytest.mark.parametrize("text", [
    GOOD_LOG + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
    GOOD_LOG + "Note: Starting true gmin stepping\n",
    GOOD_LOG + "Note: Starting source stepping\nNote: Source stepping completed\n",
    GOOD_LOG + "Note: Transient op started\nNote: Transient op finished successfully\n",
    GOOD_LOG.replace("nodeset: 1534 nodes into dc.sp\n", ""),
    GOOD_LOG.replace("1534 nodes", "many nodes"),
    "",
])
def test_bad_log_fails(text):
    with pytest.raises(ValueError):
        check_log(text)


# working-state checks
def columns(rows):
    return [list(values) for values in zip(*rows)]


def test_good_points_pass():
    labels, vref, supply, headroom, pull = columns(STATE)
    check_points(labels, vref, supply, headroom, pull)


@pytest.mark.parametrize("index, column, value", [
    (2, 4, 0.25),    # start-up still injecting
    (3, 3, 0.15),    # G near VDD
    (3, 3, 0.0),     # the zero-current state
    (2, 2, 0.0),     # no loop current
    (2, 2, 0.30),    # the low-current saddle
    (1, 1, float("nan")),
])
def test_bad_point_fails(index, column, value):
    rows = [list(row) for row in STATE]
    rows[index][column] = value
    with pytest.raises(ValueError):
        check_points(*columns(rows))


@pytest.mark.parametrize("factor", [1.12, 1 / 1.12])
def test_current_jump_fails_either_way(factor):
    rows = [list(row) for row in STATE]
    rows[3][2] = rows[2][2] * factor
    with pytest.raises(ValueError):
        check_points(*columns(rows))


def test_sense_drift_within_step_passes():
    sense = 0.80 * 1.05 ** np.arange(5)
    count = sense.size
    check_points(range(count), np.full(count, 0.5), sense, np.full(count, 0.45), np.zeros(count))


def test_unequal_columns_fail():
    labels, vref, supply, headroom, pull = columns(STATE)
    with pytest.raises(ValueError):
        check_points(labels, vref[:-1], supply, headroom, pull)


def test_anchor_within_limits_passes():
    check_anchor((0.498926, 0.822471), (0.4989285, 0.822000))


@pytest.mark.parametrize("first", [(0.498932, 0.822471), (0.498920, 0.822471), (0.498926, 0.8234),
                                   (0.498926, 0.8215), (float("nan"), 0.822471)])
def test_anchor_off_fails(first):
    with pytest.raises(ValueError):
        check_anchor((0.498926, 0.822471), first)


# command line: psrr, loop and noise
def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.7g}" for value in row) + "\n" for row in rows))


def test_cli_workstate(tmp_path):
    write_rows(tmp_path / "state.dat", STATE)
    (tmp_path / "run.log").write_text(GOOD_LOG)
    result = run_measure("workstate", "state.dat", "run.log", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert figure(result, "working_points") == 3


@pytest.mark.parametrize("rows, log", [
    (STATE[:1], GOOD_LOG),
    ([STATE[0], (1.2, 0.49894, 0.822471, 0.4551, 0.0002)], GOOD_LOG),
    ([STATE[0], STATE[1], (1.14, 0.4984, 0.822402, 0.4301, 0.6)], GOOD_LOG),
    (STATE, GOOD_LOG + "Note: Transient op started\n"),
    (STATE, ""),
])
def test_cli_workstate_rejects(tmp_path, rows, log):
    write_rows(tmp_path / "state.dat", rows)
    (tmp_path / "run.log").write_text(log)
    result = run_measure("workstate", str(tmp_path / "state.dat"), str(tmp_path / "run.log"))
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


def test_cli_workstate_missing_log_fails(tmp_path):
    write_rows(tmp_path / "state.dat", STATE)
    result = run_measure("workstate", str(tmp_path / "state.dat"), str(tmp_path / "absent.log"))
    assert result.returncode != 0


# command line: tc with its power-up row
TEMPERATURE = np.arange(-20.0, 85.0 + 2.5, 5.0)


def sweep_rows(vref):
    sense = 0.8220 + 1e-5 * (TEMPERATURE + 20)
    return [(t, v, 0.67 - 0.0015 * (t + 20), s, 0.45, 0.0002)
            for t, v, s in zip(TEMPERATURE, vref, sense)]


def write_tc(tmp_path, rows, powerup=None, log=GOOD_LOG):
    np.savetxt(tmp_path / "tc.dat", np.array(rows))
    first = rows[0] if powerup is None else powerup
    (tmp_path / "tc_powerup.dat").write_text(" ".join(f"{value:.7g}" for value in first) + "\n")
    (tmp_path / "run.log").write_text(log)


def run_tc(tmp_path, *extra):
    return run_measure("tc", "tc.dat", "--powerup", "tc_powerup.dat", "--log", "run.log", *extra,
                       env_extra={"SIGNOFF_DIR": str(tmp_path)})


def test_cli_tc_with_powerup(tmp_path):
    # a linear ramp of 10 uV/C about the middle temperature gives 20 ppm/C at 0.5 V
    write_tc(tmp_path, sweep_rows(0.5 + 1e-5 * (TEMPERATURE - 32.5)))
    assert figure(run_tc(tmp_path), "tc_ppm") == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("change", ["saddle", "pulling", "start", "anchor", "log", "two_rows"])
def test_cli_tc_rejects(tmp_path, change):
    rows = [list(row) for row in sweep_rows(np.full(TEMPERATURE.size, 0.5))]
    powerup = list(rows[0])
    log = GOOD_LOG
    if change == "saddle":
        rows[15][3] *= 0.4
    elif change == "pulling":
        rows[21][5] = 0.5
    elif change == "start":
        powerup[0] = 27.0
    elif change == "anchor":
        powerup[1] += 2e-5
    elif change == "log":
        log += "Note: Starting source stepping\n"
    write_tc(tmp_path, rows, powerup, log)
    if change == "two_rows":
        text = (tmp_path / "tc_powerup.dat").read_text()
        (tmp_path / "tc_powerup.dat").write_text(text + text)
    result = run_tc(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert result.stderr.strip()


def test_cli_tc_needs_both_powerup_and_log(tmp_path):
    write_tc(tmp_path, sweep_rows(np.full(TEMPERATURE.size, 0.5)))
    result = run_measure("tc", "tc.dat", "--powerup", "tc_powerup.dat",
                         env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
