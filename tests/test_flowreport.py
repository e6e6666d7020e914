"""The flow report parser (python/ustapll/flowreport.py): known answers, the worst in either order, and
each way a run's reports must fail."""
import json
import shutil
from pathlib import Path

import pytest

from ustapll import flowreport as fr

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def work_folder(tmp_path: Path, rpt: str = "6_finish.rpt", drop: str = "") -> Path:
    """A flow work folder holding the case files where the flow writes them (one left out by name)."""
    logs = tmp_path / "logs" / fr.PLATFORM / fr.DESIGN / fr.VARIANT
    reports = tmp_path / "reports" / fr.PLATFORM / fr.DESIGN / fr.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, folder, source in (("6_report.json", logs, "6_report.json"), ("5_2_route.json", logs, "5_2_route.json"),
                                 ("6_finish.rpt", reports, rpt), ("power_top_bin.rpt", reports, "power_top_bin.rpt")):
        if name != drop:
            shutil.copy(CASES / source, folder / name)
    return tmp_path


def report_text() -> str:
    return (CASES / "6_finish.rpt").read_text()


def top_bin() -> dict:
    return fr.parse_power_top_bin((CASES / "power_top_bin.rpt").read_text())


def reversed_paths(text: str, title: str) -> str:
    """The report with the paths of one report_checks section in the reverse order."""
    head, rest = text.split(f"finish {title}\n", 1)
    rule, rest = rest.split("\n", 1)
    body, tail = rest.split("\n\n\n\n", 1)
    blocks = body.split("\n\n\n")
    assert len(blocks) >= 2
    return f"{head}finish {title}\n{rule}\n" + "\n\n\n".join(reversed(blocks)) + "\n\n\n\n" + tail


def test_known_answers(tmp_path):
    v = fr.read_run(work_folder(tmp_path))
    assert v == {
        "setup_slack_ns": pytest.approx(-0.2311, abs=1e-9),   # the worst setup path is at the fast corner
        "hold_slack_ns": pytest.approx(0.0688, abs=1e-9),     # the worst hold path is at the slow corner
        "route_violations": 3,
        "cells": 6127,
        "cell_area_um2": pytest.approx(46483.3),
        "core_area_um2": pytest.approx(96707.8),
        "power_slow_mw": pytest.approx(8.17),
        "power_fast_mw": pytest.approx(11.8),
        "power_locked_slow_mw": pytest.approx(1.23),
        "power_locked_fast_mw": pytest.approx(1.56),
        "power_cal_slow_mw": pytest.approx(2.34),
        "power_cal_fast_mw": pytest.approx(2.89),
    }
    assert isinstance(v["route_violations"], int) and isinstance(v["cells"], int)


def test_report_paths_and_corners():
    r = fr.parse_report(report_text())
    assert r["setup_paths"] == [("slow", 0.41), ("fast", -0.23), ("slow", -0.12)]
    assert r["hold_paths"] == [("slow", 0.07), ("fast", 0.19)]
    assert r["power_w"] == {"slow": pytest.approx(8.17e-3), "fast": pytest.approx(1.18e-2)}


@pytest.mark.parametrize("title", ["report_checks -path_delay max", "report_checks -path_delay min"])
def test_worst_path_in_either_order(title):
    text = reversed_paths(report_text(), title)
    r = fr.parse_report(text)
    key = "setup_paths" if title.endswith("max") else "hold_paths"
    assert r[key] == list(reversed(fr.parse_report(report_text())[key]))
    metrics = json.loads((CASES / "6_report.json").read_text())
    route = json.loads((CASES / "5_2_route.json").read_text())
    v = fr.figures(metrics, route, r, top_bin())
    assert v["setup_slack_ns"] == pytest.approx(-0.2311) and v["hold_slack_ns"] == pytest.approx(0.0688)


def test_power_corners_in_either_order():
    head, power = report_text().split("finish report_power\n", 1)
    rule, power = power.split("Corner: slow\n", 1)
    slow, fast = power.split("Corner: fast\n", 1)
    r = fr.parse_report(head + "finish report_power\n" + rule + "Corner: fast\n" + fast + "Corner: slow\n" + slow)
    assert r["power_w"] == {"slow": pytest.approx(8.17e-3), "fast": pytest.approx(1.18e-2)}


def test_top_bin_power_states_and_corners():
    # the case gives the calibrating section's corners fast first, the locked section's slow first
    t = top_bin()
    assert t == {"locked": {"slow": pytest.approx(1.23e-3), "fast": pytest.approx(1.56e-3)},
                 "calibrating": {"slow": pytest.approx(2.34e-3), "fast": pytest.approx(2.89e-3)}}


@pytest.mark.parametrize("old, new, message", [
    ("calibrating report_power\n", "calibration report_power\n", "no section 'calibrating report_power'"),
    ("locked report_power\n", "", "no section 'locked report_power'"),
    ("Total                  1.70e-03   6.10e-04   3.05e-05   2.34e-03 100.0%", "", "no total at slow"),
    ("Total                  8.70e-04   3.30e-04   3.05e-05   1.23e-03 100.0%",
     "Total                  8.70e-04   3.30e-04   3.05e-05   2.46e-03 100.0%", "not the sum"),
])
def test_garbled_top_bin_report_fails(old, new, message):
    text = (CASES / "power_top_bin.rpt").read_text()
    assert old in text
    with pytest.raises(fr.FlowReportError, match=message):
        fr.parse_power_top_bin(text.replace(old, new, 1))


def test_metrics_that_disagree_with_the_report_fail():
    r = fr.parse_report(report_text())
    route = json.loads((CASES / "5_2_route.json").read_text())
    metrics = json.loads((CASES / "6_report.json").read_text())
    swapped = dict(metrics, **{fr.SETUP_KEY: metrics[fr.HOLD_KEY], fr.HOLD_KEY: metrics[fr.SETUP_KEY]})
    with pytest.raises(fr.FlowReportError, match="setup"):
        fr.figures(swapped, route, r, top_bin())
    slow_only = dict(metrics, **{fr.SETUP_KEY: -0.1189})   # the slow corner's path, not the worst
    with pytest.raises(fr.FlowReportError, match="worst path"):
        fr.figures(slow_only, route, r, top_bin())


@pytest.mark.parametrize("drop", ["6_report.json", "5_2_route.json", "6_finish.rpt", "power_top_bin.rpt"])
def test_missing_file_fails(tmp_path, drop):
    with pytest.raises(fr.FlowReportError, match="missing report"):
        fr.read_run(work_folder(tmp_path, drop=drop))


def test_garbled_slack_line_fails(tmp_path):
    with pytest.raises(fr.FlowReportError, match="unparsed slack line"):
        fr.read_run(work_folder(tmp_path, rpt="garbled_slack.rpt"))


@pytest.mark.parametrize("old, new, message", [
    ("finish report_checks -path_delay min\n", "finish report_checks -path_delay minimum\n", "no section"),
    ("Corner: fast\nGroup", "Corner: typ\nGroup", "unexpected corner"),
    ("Total                  6.86e-03   4.90e-03   2.68e-07   1.18e-02 100.0%",
     "Total                  6.86e-03   4.90e-03   2.68e-07   n/a 100.0%", "unparsed total"),
    ("Total                  4.84e-03   3.30e-03   3.05e-05   8.17e-03 100.0%", "", "no total at slow"),
    ("Corner: slow\n\nFanout", "Corner: ss\n\nFanout", "unknown corner"),
    ("  0.07   slack (MET)", "  -0.07   slack (MET)", "marked MET"),
])
def test_garbled_report_fails(old, new, message):
    text = report_text()
    assert old in text
    with pytest.raises(fr.FlowReportError, match=message):
        fr.parse_report(text.replace(old, new, 1))


@pytest.mark.parametrize("key, value, message", [
    (fr.SETUP_KEY, None, "no 'finish__timing__setup__ws'"),
    (fr.HOLD_KEY, "0.0688", "not a number"),
    (fr.CELLS_KEY, 6127.5, "not a count"),
])
def test_garbled_metrics_fail(key, value, message):
    r = fr.parse_report(report_text())
    route = json.loads((CASES / "5_2_route.json").read_text())
    metrics = json.loads((CASES / "6_report.json").read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    with pytest.raises(fr.FlowReportError, match=message):
        fr.figures(metrics, route, r, top_bin())


@pytest.mark.parametrize("value, message", [(None, "no 'detailedroute__route__drc_errors'"), (-1, "not a count"),
                                            (float("nan"), "not a number")])
def test_garbled_route_metrics_fail(value, message):
    r = fr.parse_report(report_text())
    metrics = json.loads((CASES / "6_report.json").read_text())
    route = json.loads((CASES / "5_2_route.json").read_text())
    if value is None:
        del route[fr.ROUTE_KEY]
    else:
        route[fr.ROUTE_KEY] = value
    with pytest.raises(fr.FlowReportError, match=message):
        fr.figures(metrics, route, r, top_bin())


def test_json_that_is_not_json_fails(tmp_path):
    work = work_folder(tmp_path)
    (work / "logs" / fr.PLATFORM / fr.DESIGN / fr.VARIANT / "5_2_route.json").write_text('{"detailedroute')
    with pytest.raises(fr.FlowReportError, match="not JSON"):
        fr.read_run(work)


def test_command_line(tmp_path, capsys):
    assert fr.main([str(work_folder(tmp_path))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:3] == ["setup_slack_ns = -0.2311", "hold_slack_ns = 0.0688", "route_violations = 3"]
    assert "power_fast_mw = 11.8" in out
    assert fr.main([str(tmp_path / "nowhere")]) == 1
    assert "missing report" in capsys.readouterr().err
