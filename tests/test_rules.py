"""LU.b and wide-metal spacing checks run on tiny layouts drawn here."""

import subprocess
import sys

import klayout.db as db
import pytest

from cli import ROOT

SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, cell="gruref_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def n_plus(x, y=0.0, size=1.0):
    box = (x, y, x + size, y + size)
    return [(ACTIV, box), (NSD, box)]


def tie(x, y=0.0, size=1.0):
    box = (x, y, x + size, y + size)
    return [(ACTIV, box), (PSD, box)]


# one N+ area with its tie 5 um away, so wide-metal cases have something for LU.b
QUIET_LATCHUP = n_plus(0, -100) + tie(6, -100)


def run_rules(path, *args):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def value(result, name):
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name} =")]
    assert len(lines) == 1, result.stdout + result.stderr
    return float(lines[0].split("=")[1])


# LU.b distance
@pytest.mark.parametrize("distance, status", [(19.0, 0), (21.0, 1)])
def test_lu_b_tie_distance(tmp_path, distance, status):
    # the far edge of the N+ area at x = 0 sets the worst distance
    gds = write_gds(tmp_path / "core.gds", n_plus(0) + tie(distance))
    result = run_rules(gds)
    assert result.returncode == status, result.stdout + result.stderr
    assert value(result, "lu_b_worst_um") == pytest.approx(distance, abs=0.002)
    if status:
        assert "LU.b violation: N+ part (0.000, 0.000; 1.000, 1.000)" in result.stdout


def test_lu_b_corner_distance(tmp_path):
    gds = write_gds(tmp_path / "core.gds", n_plus(0) + tie(13, 13))
    result = run_rules(gds)
    assert result.returncode == 0, result.stdout
    assert value(result, "lu_b_worst_um") == pytest.approx(13 * 2 ** 0.5, abs=0.002)


def test_lu_b_whole_area_counts(tmp_path):
    # the near end is 5 um from the tie, the far end 25 um
    gds = write_gds(tmp_path / "core.gds", [(ACTIV, (0, 0, 20, 1)), (NSD, (0, 0, 20, 1))]
                    + tie(25))
    result = run_rules(gds)
    assert result.returncode == 1
    assert value(result, "lu_b_worst_um") == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_nearest_tie_in_either_order(tmp_path, reverse):
    shapes = [tie(19), tie(-31)]
    shapes = shapes[::-1] if reverse else shapes
    gds = write_gds(tmp_path / "core.gds", n_plus(0) + shapes[0] + shapes[1])
    result = run_rules(gds)
    assert result.returncode == 0, result.stdout
    assert value(result, "lu_b_worst_um") == pytest.approx(19.0, abs=0.002)


@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_farthest_area_in_either_order(tmp_path, reverse):
    areas = [n_plus(-15), n_plus(18)]
    areas = areas[::-1] if reverse else areas
    gds = write_gds(tmp_path / "core.gds", areas[0] + tie(0) + areas[1])
    result = run_rules(gds)
    assert result.returncode == 0, result.stdout
    assert value(result, "lu_b_worst_um") == pytest.approx(18.0, abs=0.002)


def test_lu_b_tie_inside_nwell_does_not_count(tmp_path):
    gds = write_gds(tmp_path / "core.gds", n_plus(0) + tie(5) + [(NWELL, (4, -1, 7, 2))])
    result = run_rules(gds)
    assert result.returncode == 1
    assert value(result, "lu_b_worst_um") == float("inf")
    assert "no substrate tie" in result.stdout


@pytest.mark.parametrize("shapes", [
    tie(0),
    n_plus(0) + [(NWELL, (-1, -1, 2, 2))] + tie(5),
    [(ACTIV, (0, 0, 1, 1)), (NSD, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))] + tie(5),
], ids=["tie_only", "n_plus_in_nwell", "n_plus_under_psd"])
def test_no_n_plus_area_fails(tmp_path, shapes):
    result = run_rules(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == 2
    assert "no N+ area" in result.stderr


# wide-metal spacing at the limit and 10 nm inside it
@pytest.mark.parametrize("layer, width, length, space, rule", [
    (METAL1, 0.5, 5.0, 0.22, "M1.e"),
    (METAL3, 0.5, 5.0, 0.24, "M3.e"),
    (METAL1, 12.0, 20.0, 0.6, "M1.f"),
    (METAL2, 12.0, 20.0, 0.6, "M2.f"),
    (TOPMETAL2, 6.0, 60.0, 5.0, "TM2.bR"),
])
@pytest.mark.parametrize("inside", [False, True])
def test_wide_pair(tmp_path, layer, width, length, space, rule, inside):
    gap = space - 0.01 if inside else space
    lines = [(layer, (0, 0, width, length)), (layer, (width + gap, 0, 2 * width + gap, length))]
    result = run_rules(write_gds(tmp_path / "core.gds", QUIET_LATCHUP + lines))
    assert result.returncode == int(inside), result.stdout + result.stderr
    assert value(result, "wide_space_worst_um") == pytest.approx(gap, abs=1e-6)
    assert (f"{rule} violation: space {gap:.3f} um" in result.stdout) == inside


@pytest.mark.parametrize("lines, status", [
    ([(METAL1, (0, 0, 0.3, 5)), (METAL1, (0.5, 0, 0.8, 5))], 0),
    ([(METAL1, (0, 0, 0.5, 1)), (METAL1, (0.71, 0, 1.21, 1))], 0),
    ([(METAL1, (0, 0, 0.5, 1.1)), (METAL1, (0.71, 0, 1.21, 1.1))], 1),
    ([(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.71, 0, 0.91, 5))], 1),
], ids=["not_wider_than_0.3", "run_of_1", "run_of_1.1", "wide_beside_narrow"])
def test_wide_rule_applies(tmp_path, lines, status):
    result = run_rules(write_gds(tmp_path / "core.gds", QUIET_LATCHUP + lines))
    assert result.returncode == status, result.stdout + result.stderr
    assert ("M1.e violation" in result.stdout) == bool(status)


def test_no_wide_line(tmp_path):
    result = run_rules(write_gds(tmp_path / "core.gds", QUIET_LATCHUP))
    assert result.returncode == 0
    assert "wide_space_worst_um = none, no wide line on any metal" in result.stdout


@pytest.mark.parametrize("reverse", [False, True])
def test_wide_worst_in_either_order(tmp_path, reverse):
    pairs = [[(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.75, 0, 1.25, 5))],
             [(METAL1, (0, 10, 0.5, 15)), (METAL1, (0.8, 10, 1.3, 15))]]
    pairs = pairs[::-1] if reverse else pairs
    result = run_rules(write_gds(tmp_path / "core.gds", QUIET_LATCHUP + pairs[0] + pairs[1]))
    assert result.returncode == 0, result.stdout
    assert value(result, "wide_space_worst_um") == pytest.approx(0.25, abs=1e-6)


# inputs that cannot be checked
def test_missing_gds(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no GDS" in result.stderr


def test_unreadable_gds(tmp_path):
    gds = tmp_path / "core.gds"
    gds.write_bytes(bytes(range(256)) * 4)
    result = run_rules(gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_top_cell(tmp_path):
    gds = write_gds(tmp_path / "core.gds", n_plus(0) + tie(5), cell="other")
    result = run_rules(gds, "--cell", "gruref_core")
    assert result.returncode == 2
    assert "no cell gruref_core" in result.stderr
    assert run_rules(gds, "--cell", "other").returncode == 0
