"""The figures of the logic's OpenROAD flow run (flow/run.sh), read from the flow's own reports.

Inputs, in the flow's work folder (WORK/logs/PLATFORM/DESIGN/VARIANT and WORK/reports/PLATFORM/DESIGN/VARIANT):
    6_report.json    metrics of the final report (after detailed routing and extraction, both corners in one
                     timing session): finish__timing__setup__ws and finish__timing__hold__ws, the worst slack
                     over every corner; cell count and area
    5_2_route.json   metrics of detailed routing: detailedroute__route__drc_errors, the violations left
    6_finish.rpt     the final report's text: the worst path of each path group, setup ("report_checks
                     -path_delay max") and hold ("-path_delay min"), each with its corner; report_power at
                     each corner
    power_top_bin.rpt  flow/power.tcl's report_power at each corner in two operating states at the top speed
                     bin, sections 'locked report_power' (clk_div at its mean 10 ns in lock) and 'calibrating
                     report_power' (clk_div at 1.0667 GHz / 4, 3.75 ns)

Figures (printed as `name = number`):
    setup_slack_ns, hold_slack_ns   the worst over the slow and the fast corner. The worst path of the text
                                    report (the least slack over its paths, whichever corner each is at) must
                                    agree with the metric to the report's two decimals, or the read fails.
    route_violations                violations left after detailed routing
    cells, cell_area_um2            standard cells (tap cells included, fill cells not) and their area
    core_area_um2                   the core's area
    power_slow_mw, power_fast_mw    report_power's total at each corner (the SDC's clocks, the tool's default
                                    activity)
    power_locked_slow_mw, power_locked_fast_mw, power_cal_slow_mw, power_cal_fast_mw
                                    the same at the top speed bin, locked and calibrating (power_top_bin.rpt)

Every missing file, section, key or corner, a value that is not a number, a line of a parsed section that
has the form of a figure but does not parse, and a disagreement between the text and the metrics raise
FlowReportError; the command line then exits non-zero.
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "ustapll_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
# The text report prints slacks with two decimals.
TEXT_TOLERANCE_NS = 0.0051

SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"
ROUTE_KEY = "detailedroute__route__drc_errors"
CELLS_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"
CORE_KEY = "finish__design__core__area"

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SECTION = re.compile(r"^(finish|locked|calibrating) (.+?)\s*$")
_SLACK = re.compile(rf"^\s*({_NUM})\s+slack \((MET|VIOLATED)\)\s*$")
_CORNER = re.compile(r"^Corner: (\S+)\s*$")
_TOTAL = re.compile(rf"^Total\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+{_NUM}%\s*$")


class FlowReportError(Exception):
    """A report is missing or cannot be read."""


def _sections(text: str) -> dict[str, list[str]]:
    """The final report's sections: the title after 'finish ', and the lines after its rule."""
    lines = text.splitlines()
    found: dict[str, list[str]] = {}
    i = 0
    while i < len(lines):
        m = _SECTION.match(lines[i])
        if m and i > 0 and lines[i - 1].startswith("=====") and i + 1 < len(lines) and lines[i + 1].startswith("-----"):
            title = m.group(0).strip()
            body = []
            j = i + 2
            while j < len(lines) and not lines[j].startswith("====="):
                body.append(lines[j])
                j += 1
            if title in found:
                raise FlowReportError(f"the section '{title}' appears twice")
            found[title] = body
            i = j
        else:
            i += 1
    return found


def _paths(body: list[str], what: str) -> list[tuple[str, float]]:
    """(corner, slack) of every path of a report_checks section."""
    paths = []
    corner = None
    for line in body:
        m = _CORNER.match(line)
        if m:
            if corner is not None:
                raise FlowReportError(f"{what}: a path with two corners, or one without a slack")
            corner = m.group(1)
            if corner not in CORNERS:
                raise FlowReportError(f"{what}: unknown corner '{corner}'")
            continue
        if "slack (" in line:
            m = _SLACK.match(line)
            if not m:
                raise FlowReportError(f"{what}: unparsed slack line: {line.strip()!r}")
            if corner is None:
                raise FlowReportError(f"{what}: a slack without a corner")
            slack = float(m.group(1))
            if (slack < 0) != (m.group(2) == "VIOLATED"):
                raise FlowReportError(f"{what}: slack {slack} marked {m.group(2)}")
            paths.append((corner, slack))
            corner = None
        elif line.startswith("Corner"):
            raise FlowReportError(f"{what}: unparsed corner line: {line.strip()!r}")
    if corner is not None:
        raise FlowReportError(f"{what}: a path without a slack")
    if not paths:
        raise FlowReportError(f"{what}: no path")
    return paths


def _power(body: list[str]) -> dict[str, float]:
    """report_power's total at each corner, in W."""
    power: dict[str, float] = {}
    corner = None
    for line in body:
        m = _CORNER.match(line)
        if m:
            if corner is not None:
                raise FlowReportError(f"report_power: no total at {corner}")
            corner = m.group(1)
            if corner not in CORNERS or corner in power:
                raise FlowReportError(f"report_power: unexpected corner '{corner}'")
            continue
        if line.startswith("Total"):
            m = _TOTAL.match(line)
            if not m:
                raise FlowReportError(f"report_power: unparsed total line: {line.strip()!r}")
            if corner is None:
                raise FlowReportError("report_power: a total without a corner")
            internal, switching, leakage, total = (float(x) for x in m.groups())
            if not (total > 0 and math.isclose(internal + switching + leakage, total, rel_tol=0.02)):
                raise FlowReportError(f"report_power: the total at {corner} is not the sum of its parts")
            power[corner] = total
            corner = None
    missing = [c for c in CORNERS if c not in power]
    if missing:
        raise FlowReportError(f"report_power: no total at {', '.join(missing)}")
    return power


def parse_report(text: str) -> dict[str, object]:
    """The final report's text: the paths of the setup and hold sections and the power at each corner."""
    sections = _sections(text)
    need = {"setup": "finish report_checks -path_delay max", "hold": "finish report_checks -path_delay min",
            "power": "finish report_power"}
    for title in need.values():
        if title not in sections:
            raise FlowReportError(f"the final report has no section '{title}'")
    return {
        "setup_paths": _paths(sections[need["setup"]], "setup paths"),
        "hold_paths": _paths(sections[need["hold"]], "hold paths"),
        "power_w": _power(sections[need["power"]]),
    }


def parse_power_top_bin(text: str) -> dict[str, dict[str, float]]:
    """flow/power.tcl's report: report_power's total at each corner, locked and calibrating, in W."""
    sections = _sections(text)
    out = {}
    for state in ("locked", "calibrating"):
        title = f"{state} report_power"
        if title not in sections:
            raise FlowReportError(f"the top-bin power report has no section '{title}'")
        out[state] = _power(sections[title])
    return out


def _number(metrics: dict, key: str, where: str) -> float:
    if key not in metrics:
        raise FlowReportError(f"{where}: no '{key}'")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{where}: '{key}' is not a number: {value!r}")
    return float(value)


def _load_json(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowReportError(f"missing report: {path}") from None
    except json.JSONDecodeError as exc:
        raise FlowReportError(f"{path}: not JSON ({exc})") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path}: not a JSON object")
    return data


def figures(final_metrics: dict, route_metrics: dict, report: dict[str, object],
            top_bin: dict[str, dict[str, float]]) -> dict[str, float]:
    """The figures of one run, from its final metrics, its routing metrics, its parsed final report and its
    parsed top-bin power report."""
    setup = _number(final_metrics, SETUP_KEY, "final metrics")
    hold = _number(final_metrics, HOLD_KEY, "final metrics")
    for name, value, paths in (("setup", setup, report["setup_paths"]), ("hold", hold, report["hold_paths"])):
        worst = min(slack for _, slack in paths)
        if abs(worst - value) > TEXT_TOLERANCE_NS:
            raise FlowReportError(f"{name}: the final report's worst path has {worst} ns, the metrics {value} ns")
    violations = _number(route_metrics, ROUTE_KEY, "routing metrics")
    cells = _number(final_metrics, CELLS_KEY, "final metrics")
    for name, value in (("route violations", violations), ("cell count", cells)):
        if value < 0 or value != int(value):
            raise FlowReportError(f"{name}: not a count: {value}")
    power = report["power_w"]
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": int(violations),
        "cells": int(cells),
        "cell_area_um2": _number(final_metrics, AREA_KEY, "final metrics"),
        "core_area_um2": _number(final_metrics, CORE_KEY, "final metrics"),
        "power_slow_mw": power["slow"] * 1e3,
        "power_fast_mw": power["fast"] * 1e3,
        "power_locked_slow_mw": top_bin["locked"]["slow"] * 1e3,
        "power_locked_fast_mw": top_bin["locked"]["fast"] * 1e3,
        "power_cal_slow_mw": top_bin["calibrating"]["slow"] * 1e3,
        "power_cal_fast_mw": top_bin["calibrating"]["fast"] * 1e3,
    }


def read_run(work: Path, platform: str = PLATFORM, design: str = DESIGN, variant: str = VARIANT) -> dict[str, float]:
    """The figures of the run in the flow's work folder WORK."""
    work = Path(work)
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant
    final_metrics = _load_json(logs / "6_report.json")
    route_metrics = _load_json(logs / "5_2_route.json")
    texts = {}
    for name in ("6_finish.rpt", "power_top_bin.rpt"):
        try:
            texts[name] = (reports / name).read_text()
        except FileNotFoundError:
            raise FlowReportError(f"missing report: {reports / name}") from None
    return figures(final_metrics, route_metrics, parse_report(texts["6_finish.rpt"]),
                   parse_power_top_bin(texts["power_top_bin.rpt"]))


def format_figures(values: dict[str, float]) -> str:
    lines = []
    for name, value in values.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m ustapll.flowreport WORK   (the flow's work folder, e.g. build/flow)", file=sys.stderr)
        return 2
    try:
        values = read_run(Path(argv[0]))
    except FlowReportError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(format_figures(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
