"""Known-answer and bad-input tests of the flow's slack and violation readers."""

import json

import pytest

from gruref.flow import ReportError, read_antenna, read_drc, read_route_errors, read_slack

SLACK = """slack slow setup 43.4957
slack slow hold 0.4018
slack fast setup 44.2541
slack fast hold 0.1365
"""


def test_slack_known_answer():
    assert read_slack(SLACK) == (pytest.approx(43.4957), pytest.approx(0.1365))


def test_slack_negative_wins():
    text = SLACK.replace("slow setup 43.4957", "slow setup -1.25")
    assert read_slack(text)[0] == pytest.approx(-1.25)


@pytest.mark.parametrize("text", [
    "",
    SLACK.replace("slack fast hold 0.1365\n", ""),
    SLACK.replace("0.1365", "nan"),
    SLACK.replace("0.1365", "INF"),
    SLACK.replace("0.1365", "0.13.65"),
    SLACK + "slack slow setup 40.0\n",
    SLACK.replace("fast hold", "typical hold"),
])
def test_slack_garbled(text):
    with pytest.raises(ReportError):
        read_slack(text)


def test_route_known_answer():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 12,
                       "detailedroute__route__drc_errors": 3})
    assert read_route_errors(text) == 3


@pytest.mark.parametrize("text", [
    "", "{", json.dumps({"detailedroute__route__drc_errors__iter:0": 12}),
    json.dumps({"detailedroute__route__drc_errors": "3"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps({"detailedroute__route__drc_errors": 2.5}),
    json.dumps([3]),
])
def test_route_garbled(text):
    with pytest.raises(ReportError):
        read_route_errors(text)


def test_antenna_takes_the_last_check():
    text = ("[INFO ANT-0002] Found 4 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
            "[INFO ANT-0002] Found 1 net violations.\n")
    assert read_antenna(text) == 1


def test_antenna_missing():
    with pytest.raises(ReportError):
        read_antenna("[INFO DRT-0198] Complete detail routing.\n")


def lyrdb(items):
    markers = "".join(f"<item><category>'{rule}'</category><cell>top</cell></item>"
                      for rule in items)
    return ("<?xml version='1.0' encoding='utf-8'?><report-database><categories>"
            "<category><name>M1.b</name><description>Min. Metal1 space = 0.18</description>"
            "</category><category><name>M1.j/k</name>"
            "<description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>"
            "<category><name>M1Fil.h/k</name><description>Metal1 and Metal1:filler coverage "
            "ratio for any 800 x 800 um2 chip area</description></category>"
            f"</categories><cells/><items>{markers}</items></report-database>")


def test_drc_known_answer():
    block, chip = read_drc(lyrdb(["M1.b", "M1.b", "M1.j/k", "M1Fil.h/k", "V9.x"]))
    assert block == {"M1.b": 2, "V9.x": 1}
    assert chip == {"M1.j/k": 1, "M1Fil.h/k": 1}


def test_drc_clean():
    assert read_drc(lyrdb([])) == ({}, {})


@pytest.mark.parametrize("text", [
    "", "<report-database><categories>", "<other/>",
    "<report-database><categories/></report-database>",
    lyrdb([""]),
])
def test_drc_garbled(text):
    with pytest.raises(ReportError):
        read_drc(text)


def test_missing_report_prints_no_figure(tmp_path, capsys):
    from gruref.flow import main
    timing = tmp_path / "timing.log"
    timing.write_text(SLACK)
    code = main(["--timing", str(timing), "--route-metrics", str(tmp_path / "absent.json"),
                 "--route-log", str(timing), "--drc", str(tmp_path / "absent.lyrdb")])
    assert code != 0
    assert "=" not in capsys.readouterr().out
