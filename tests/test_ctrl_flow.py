"""Tests of the controller flow's report reading."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ctrl_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FLOW = CASES / "ctrl_flow"

SLACK = """\
Startpoint: key_shift[4]
corner slow setup 9.0726 hold 0.6337
corner fast setup 9.6356 hold 0.1585
"""


def test_violations_known_answer():
    print("2 routing, 1 antenna, 3 slew, 0 capacitance, 4 fanout, 5 KLayout")
    counts = ctrl_flow.count_violations(FLOW, FLOW)
    assert counts == {
        "routing DRC": 2,
        "antenna nets": 1,
        "max slew": 3,
        "max capacitance": 0,
        "max fanout": 4,
        "KLayout DRC": 5,
    }
    assert sum(counts.values()) == 15


def test_missing_report_fails(tmp_path):
    print("a flow that stopped before its final report")
    (tmp_path / "5_2_route.json").write_text((FLOW / "5_2_route.json").read_text())
    with pytest.raises(ctrl_flow.FlowError, match="6_report.json: no such file"):
        ctrl_flow.count_violations(tmp_path, FLOW)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="6_drc.lyrdb: no such file"):
        ctrl_flow.count_violations(FLOW, tmp_path)


def test_garbled_metrics_fail():
    with pytest.raises(ctrl_flow.FlowError, match="unreadable"):
        ctrl_flow.read_metrics(CASES / "ctrl_flow_garbled.json", ctrl_flow.ROUTE_METRICS)


@pytest.mark.parametrize("value", [None, "0", -1, 2.5, True])
def test_metric_must_be_a_count(tmp_path, value):
    print(f"drc_errors reads {value!r}")
    metrics = json.loads((FLOW / "5_2_route.json").read_text())
    if value is None:
        del metrics["detailedroute__route__drc_errors"]
    else:
        metrics["detailedroute__route__drc_errors"] = value
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(ctrl_flow.FlowError, match="drc_errors"):
        ctrl_flow.read_metrics(path, ctrl_flow.ROUTE_METRICS)


def test_garbled_drc_report_fails():
    with pytest.raises(ctrl_flow.FlowError, match="unreadable"):
        ctrl_flow.count_drc_items(CASES / "ctrl_flow_garbled.lyrdb")


def test_other_xml_is_not_a_drc_report(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text("<?xml version=\"1.0\"?>\n<html><items/></html>\n")
    with pytest.raises(ctrl_flow.FlowError, match="not a KLayout report"):
        ctrl_flow.count_drc_items(path)


def test_corner_slack_known_answer():
    slack = ctrl_flow.read_corner_slack(SLACK, ["slow", "fast"])
    assert slack == {"slow": {"setup": 9.0726, "hold": 0.6337},
                     "fast": {"setup": 9.6356, "hold": 0.1585}}


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_over_corners(first, second):
    print(f"{first} worse in setup, {second} worse in hold, negative hold kept")
    text = (f"corner {first} setup -0.4000 hold 0.3000\n"
            f"corner {second} setup 2.0000 hold -0.1500\n")
    worst = ctrl_flow.worst_slack(ctrl_flow.read_corner_slack(text, ["slow", "fast"]))
    assert worst == {"setup": -0.4, "hold": -0.15}


def test_missing_corner_fails():
    with pytest.raises(ctrl_flow.FlowError, match="corner fast"):
        ctrl_flow.read_corner_slack("corner slow setup 9.0 hold 0.6\n", ["slow", "fast"])


def test_repeated_corner_fails():
    with pytest.raises(ctrl_flow.FlowError, match="twice"):
        ctrl_flow.read_corner_slack(SLACK + "corner fast setup 9.0 hold 0.2\n", ["slow", "fast"])


@pytest.mark.parametrize("value", ["1000000000000000019884624838656.0000", "inf", "nan"])
def test_unconstrained_corner_fails(value):
    print(f"setup slack reads {value}")
    text = f"corner slow setup {value} hold 0.6\ncorner fast setup 9.0 hold 0.2\n"
    with pytest.raises(ctrl_flow.FlowError, match="no constrained path"):
        ctrl_flow.read_corner_slack(text, ["slow", "fast"])


def test_flow_slack_known_answer():
    assert ctrl_flow.read_flow_slack(FLOW / "6_report.json") == {"setup": 9.07256, "hold": 0.158478}


def test_flow_variables():
    text = ("make: Entering directory '/flow'\n"
            "RESULTS_DIR: /work/results\n"
            "LOG_DIR: /work/logs\n"
            "SLOW_LIB_FILES: /kit/ss.lib\n")
    assert ctrl_flow.read_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"]) == {
        "RESULTS_DIR": "/work/results", "SLOW_LIB_FILES": "/kit/ss.lib"}
    with pytest.raises(ctrl_flow.FlowError, match="FAST_LIB_FILES"):
        ctrl_flow.read_variables(text + "FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])


def test_missing_flow_fails(monkeypatch, tmp_path, capsys):
    print("FLOW_HOME points at a folder without the flow")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert ctrl_flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "no flow Makefile" in capsys.readouterr().err


def test_deck_runs_on_one_thread(tmp_path):
    copy = ctrl_flow.single_thread_deck(FLOW / "deck.lydrc", tmp_path / "drc" / "deck.lydrc")
    lines = copy.read_text().splitlines()
    assert "threads(1)" in lines
    assert "threads(4)" not in lines
    assert "# use 4 cpu cores" in lines


def test_deck_without_threads_line_fails(tmp_path):
    deck = tmp_path / "deck.lydrc"
    deck.write_text("deep\nverbose(true)\n")
    with pytest.raises(ctrl_flow.FlowError, match="0 threads lines"):
        ctrl_flow.single_thread_deck(deck, tmp_path / "copy.lydrc")
    with pytest.raises(ctrl_flow.FlowError, match="unreadable"):
        ctrl_flow.single_thread_deck(tmp_path / "absent.lydrc", tmp_path / "copy.lydrc")


def test_other_folder_is_not_emptied(tmp_path, capsys):
    print("a work folder that holds files of another kind")
    keep = tmp_path / "notes.txt"
    keep.write_text("kept\n")
    assert ctrl_flow.main(["--work", str(tmp_path)]) == 1
    assert keep.read_text() == "kept\n"
    assert "not emptied" in capsys.readouterr().err
