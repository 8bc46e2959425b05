"""Known-answer and bad-input tests of the noise contributor list."""

import math

import pytest

from gruref.noise_top import contributions, main, read_generators


# an OSDI device line is not its generators' sum, a built-in one is
SUMMARY = """\
inoise_total = 9.2e-02
onoise_total = 4.4721359550e-06
onoise_total_n.xdut.xout.xm2.nsg13_lv_pmos = 7.0e-03
onoise_total_n.xdut.xout.xm2.nsg13_lv_pmos_flicker = 0.0000000000e+00
onoise_total_n.xdut.xout.xm2.nsg13_lv_pmos_flicker = 3.0000000000e-06
onoise_total_n.xdut.xout.xm2.nsg13_lv_pmos_idid = 2.0000000000e-06
onoise_total_n.xdut.xamp.xml1.nsg13_lv_pmos = 1.0e-03
onoise_total_n.xdut.xamp.xml1.nsg13_lv_pmos_idid = 2.0000000000e-06
onoise_total_n.xdut.xcore.x91.nr1 = 8.5e-04
onoise_total_n.xdut.xcore.x91.nr1_body thermal noise = 1.0000000000e-06
onoise_total_n.xdut.xcore.x91.nr1_body 1/f noise = 1.0000000000e-06
onoise_total_r.xh.rsup = 1.0000000000e-06
onoise_total_r.xh.rsup_thermal = 1.0000000000e-06
"""


@pytest.fixture
def summary(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text(SUMMARY)
    return path


def test_generators_grouped(summary):
    total, devices = read_generators(summary)
    assert total == pytest.approx(math.sqrt(20) * 1e-6)
    assert list(devices) == ["n.xdut.xout.xm2.nsg13_lv_pmos", "n.xdut.xamp.xml1.nsg13_lv_pmos",
                             "n.xdut.xcore.x91.nr1", "r.xh.rsup"]
    assert devices["n.xdut.xcore.x91.nr1"]["body thermal noise"] == 1e-6


def test_ranking(summary):
    ranked = contributions(*read_generators(summary))
    assert ranked[0] == (pytest.approx(math.sqrt(13) * 1e-6), "n.xdut.xout.xm2.nsg13_lv_pmos")
    assert ranked[1][1] == "n.xdut.xamp.xml1.nsg13_lv_pmos"
    assert ranked[2] == (pytest.approx(math.sqrt(2) * 1e-6), "n.xdut.xcore.x91.nr1")


def test_printed_lines(summary, capsys):
    assert main([str(summary)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "noise_top1_uvrms = 3.61"
    assert lines[1] == "noise_top1: xdut.xout.xm2 (nsg13_lv_pmos), 65.0 % of the output noise power"
    assert lines[4] == "noise_top3_uvrms = 1.41"
    assert len(lines) == 6


@pytest.mark.parametrize("text", [
    "",
    "onoise_total = 5e-06\n",
    "onoise_total_r.xh.rsup = 1e-06\nonoise_total_r.xh.rsup_thermal = 1e-06\n",
    SUMMARY.replace("onoise_total = 4.4721359550e-06", "onoise_total = 5e-06"),
    SUMMARY.replace("_idid = 2.0000000000e-06", "_idid = nan"),
])
def test_bad_summary(tmp_path, capsys, text):
    path = tmp_path / "noise_devices.txt"
    path.write_text(text)
    assert main([str(path)]) == 1
    assert capsys.readouterr().out.startswith("noise_top: ")


def test_missing_summary(tmp_path, capsys):
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "noise_top: " in capsys.readouterr().out
