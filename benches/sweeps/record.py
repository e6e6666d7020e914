#!/usr/bin/env python3
"""Writes docs/sweeps.md from the sweeps' results (build/sweeps/results.json, written by benches/sweeps/run.py).

    build/venv/bin/python benches/sweeps/record.py [RESULTS] [--out docs/sweeps.md]

The page is generated: its first lines say so, with the command of the runs and their dates. Every point, held run
and loop run of the results appears, failures and runs not made too, each with its reason and its command. A
results file that is missing, not JSON, or lacks a field that a row needs fails (exit 1); nothing is written then.
Paths inside the repository are written from its root (the driver runs every command there), so the page names no
folder of the machine that ran the sweeps.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STATUSES = ("done", "failed", "not run")
ROW_FORMAT = {"power_mw": ".3f"}      # the loop's row figures as the bench prints them; the rest .2f


def rel(text: str) -> str:
    """The text with every absolute path inside the repository made relative to its root."""
    root = re.escape(str(ROOT))
    text = re.sub(rf"(?<![\w./-]){root}/", "", text)
    return re.sub(rf"(?<![\w./-]){root}(?![\w.-])", ".", text)


class RecordError(RuntimeError):
    """The results cannot be read or lack a field."""


def need(d: dict, *keys):
    missing = [k for k in keys if k not in d]
    if missing:
        raise RecordError(f"a result lacks {', '.join(missing)}: {json.dumps(d, default=str)[:200]}")
    st = d.get("status")
    if "status" in keys and st not in STATUSES:
        raise RecordError(f"unknown status {st!r} (known: {STATUSES})")
    return [d[k] for k in keys]


def num(v, fmt: str, scale: float = 1.0) -> str:
    """A number formatted, or '-' when absent (None or NaN)."""
    if v is None:
        return "-"
    try:
        x = float(v) * scale
    except (TypeError, ValueError):
        raise RecordError(f"not a number: {v!r}") from None
    if math.isnan(x):
        return "-"
    return format(x, fmt)


def cell(text) -> str:
    return str(text).replace("|", "/").replace("\n", " ")


def point_label(p: dict) -> str:
    return f"{p['process']} {p['vdd']:.2f} V {p['temp']:g} C"


def bin_words(name: str) -> str:
    return str(name).replace("+", " + ")


def loop_section(data: dict) -> list[str]:
    """The transistor loop's section: one row a run (done, failed or not run), then each run's reason, notes, command
    and inputs."""
    out = ["", "## Transistor loop", ""]
    not_asked = (data.get("not_asked") or {}).get("loop")
    if not_asked:
        return out + [f"Not run in this record: {not_asked}."]
    rows, ci = need(data, "loop_rows", "loop_ci")
    if not isinstance(rows, list) or not rows:
        raise RecordError("the results list no row figure of the loop bench (loop_rows)")
    ci_words = ", ".join(f"{c['corner']} at {bin_words(c['bin'])}" for c in ci)
    out += [f"`{data.get('loop_bench')}` at each corner of the specification, at the speed bins N + alpha = 8, "
            "9 + 1/3, 9.3 and 10 + 2/3 (LOOP_BIN) and both signs of the step that the loop sees after the logic's reset "
            "periods (+0.497 ns, the bench's own, from the first edge's start error that it plans for the bin; "
            "-0.497 ns, the first edge's error given by LOOP_START_ERROR_S); the bench picks its start codes by the "
            f"model's cold start at the corner. Left out: the runs of sign-off's loop bench, {ci_words or 'none'}, "
            "each at the + step. Each run "
            "has its own folder with a copy of the netlist and of its corner's header. Figures as the bench prints "
            "them (schematic, phase_sel extracted); the columns after the cycles are the bench's figures that the "
            "specification's rows take, recorded here, not judged; '-' where the bench gave none (the figures at lock "
            "only when locked).", ""]
    headers = data.get("headers") or {}
    for name, h in headers.items():
        need(h, "header", "checked")
        out.append(f"- header of {name}: `{h['header']}` (python/ustapll/corner_header.py), the same lines but the "
                   "title comment as the header that signoff wrote for " + "; and for ".join(
                       f"`{c}` (less that point's `.param vctrl`)" if c.startswith("signoff ") else c
                       for c in h["checked"]))
    if headers:
        out.append("")
    out += ["| run | status | minutes | start band / kvco / cptrim | locked | cycles run | hold mean error (ps) | "
            + " | ".join(r for r in rows if r != "locked") + " |",
            "|" + "---|" * (7 + len([r for r in rows if r != "locked"]))]
    notes = []
    for r in data["loop"]:
        (st,) = need(r, "status")
        label = r.get("label") or r.get("name")
        need(r, "name", "corner", "bin", "start_error_s")
        if st == "done":
            need(r, "start_codes", "locked", "cycles", "rows", "figures")
        c = r.get("start_codes")
        codes = f"{c['band']} / {c['kvco']} / {c['cptrim']}" if isinstance(c, dict) else "-"
        rf = r.get("rows") or {}
        f = r.get("figures") or {}
        cells = [num(rf.get(k), ROW_FORMAT.get(k, ".2f")) for k in rows if k != "locked"]
        out.append(f"| {cell(label)} | {st} | {num(r.get('seconds'), '.1f', 1 / 60)} | {codes} | "
                   f"{num(r.get('locked'), '.0f')} | {num(r.get('cycles'), '.0f')} | "
                   f"{num(f.get('hold_mean_error_ps'), '.2f')} | " + " | ".join(cells) + " |")
        if r.get("reason"):
            notes.append(f"- {cell(label)}: {st}: {cell(r['reason'])}")
        for n in r.get("notes") or []:
            notes.append(f"- {cell(label)}: {cell(n)}")
        if r.get("command"):
            notes.append(f"- {cell(label)}: command `{r['command']}`")
    if notes:
        out += [""] + notes
    return out


def render(data: dict, results_path: str) -> str:
    command, started = need(data, "command", "started")
    for k in ("points", "holds", "loop"):
        if not isinstance(data.get(k), list):
            raise RecordError(f"the results lack the list {k!r}")
    finished = data.get("finished") or "(not finished: the driver stopped before its end)"
    out = [
        "<!-- Generated by benches/sweeps/record.py; do not edit. -->",
        f"# Sweeps (generated by `build/venv/bin/python benches/sweeps/record.py {results_path}`; do not edit)",
        "",
        f"Runs of `{command}` (the driver of `make sweeps`), started {started}, ended {finished}. Netlist: "
        f"`{data.get('netlist')}` (written {data.get('netlist_mtime')}"
        f"{'; ' + data['netlist_source'] if data.get('netlist_source') else ''}); at most {data.get('jobs')} processes at a "
        f"time; deadline {data.get('deadline') or 'none'} (a run whose estimated time would pass it is not "
        "started, and one still running there is stopped; both are listed as not run). Every figure is from the "
        "schematic, with the drawn phase_sel extracted, as the netlist holds it.",
        "",
        "## Model around the logic over process, supply and temperature",
        "",
        "At each point: a header from the kit's sections (the process's fet section; resistors and capacitors "
        "nominal at tt, high at ss, low at ff, as the specification's corners take them; the point's supply and "
        "temperature), the blocks measured as transistors (python/ustapll/measure.py, every parameter), then the "
        "model's cold scenario from reset at each speed bin (band search, pump trim, release, lock; 4000 "
        "reference cycles). locked: the lock criterion over the last 60 cycles, the logic's lock, cal_done = 1 and "
        "cal_fail = 0; vctrl: the mean over those cycles; lock time: from the reset release to the end of the first "
        "window that meets the criterion.",
        "",
        "| point | status | measure min | bin | band | kvco | cptrim | cal_done / cal_fail | locked | vctrl (V) | "
        "lock time (us) | assertions |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    notes = []
    na = data.get("not_asked") or {}
    if na.get("points"):
        notes.append(f"- every point: not run in this record: {na['points']}")
    for p in data["points"]:
        (st,) = need(p, "status")
        need(p, "process", "vdd", "temp", "name")
        if st != "done":
            out.append(f"| {point_label(p)} | {st} | {num(p.get('seconds'), '.1f', 1 / 60)} | - | - | - | - | - | - "
                       f"| - | - | - |")
            notes.append(f"- {point_label(p)}: {st}: {cell(p.get('reason', 'no reason given'))}")
            continue
        bins = p.get("bins")
        if not isinstance(bins, list) or not bins:
            raise RecordError(f"point {p['name']} is done but holds no bins")
        for b in bins:
            (bst,) = need(b, "status")
            need(b, "bin")
            if bst != "done":
                out.append(f"| {point_label(p)} | {bst} | {num(p.get('measure_s'), '.1f', 1 / 60)} | {b['bin']} | - "
                           f"| - | - | - | - | - | - | - |")
                notes.append(f"- {point_label(p)}, bin {b['bin']}: {bst}: {cell(b.get('reason', ''))}")
                continue
            need(b, "band", "kvco", "cptrim", "cal_done", "cal_fail", "cold_start_locked", "cal_vctrl_v",
                 "assertion_failures")
            out.append(
                f"| {point_label(p)} | done | {num(p.get('measure_s'), '.1f', 1 / 60)} | {b['bin']} | "
                f"{int(b['band'])} | {int(b['kvco'])} | {int(b['cptrim'])} | {int(b['cal_done'])} / "
                f"{int(b['cal_fail'])} | {int(b['cold_start_locked'])} | {num(b['cal_vctrl_v'], '.4f')} | "
                f"{num(b.get('lock_time_us'), '.2f')} | {int(b['assertion_failures'])} |")
    if notes:
        out += ["", "Points or bins not run or failed:", ""] + notes
    out += ["", "Measured at each point (the blocks as transistors): filter R1, C1, C2 (with cp's load), one pump "
            "slice's UP current at cptrim 8 and 0.9 V, band 0 at 0.6 V and band 15 at 1.2 V, the gain band.", "",
            "| point | R1 (kohm) | C1 (pF) | C2 (pF) | pump UP (uA) | band 0 at 0.6 V (MHz) | band 15 at 1.2 V (MHz) "
            "| gain band |", "|---|---|---|---|---|---|---|---|"]
    for p in data["points"]:
        if p["status"] != "done":
            continue
        m = p.get("measured")
        if not isinstance(m, dict):
            raise RecordError(f"point {p['name']} is done but holds no measured figures")
        need(m, "lpf_r1_ohm", "lpf_c1_f", "lpf_c2_f", "pump_i_up_a_c8", "vco_f_hz_b0_0v6", "vco_f_hz_b15_1v2",
             "vco_gain_band")
        out.append(f"| {point_label(p)} | {num(m['lpf_r1_ohm'], '.3f', 1e-3)} | {num(m['lpf_c1_f'], '.2f', 1e12)} | "
                   f"{num(m['lpf_c2_f'], '.3f', 1e12)} | {num(m['pump_i_up_a_c8'], '.3f', 1e6)} | "
                   f"{num(m['vco_f_hz_b0_0v6'], '.1f', 1e-6)} | {num(m['vco_f_hz_b15_1v2'], '.1f', 1e-6)} | "
                   f"{int(m['vco_gain_band'])} |")
    out += ["", "Commands of the points (each measures, then runs the model's cold scenario at the three bins "
            "with `+params=` of the point's model_params.txt, `+scenario=cold +k= +frac= +mod= +quarter=1 "
            "+cycles=4000`):", ""]
    for p in data["points"]:
        if p.get("command"):
            out.append(f"- {point_label(p)}: `{p['command']}`")
    out += ["", "## Temperature change after calibration", "",
            "The codes that calibration left at 27 C (band, gain code, pump trim) held with the parameters "
            "measured at -40 C and at 125 C, same process and supply. The model reads one parameter file a run and "
            "cannot ramp its parameters: this is a step between parameter sets, run as the logic's manual start "
            "(mode 0, the held codes as its reset values, the preset ladder's middle tap for 255 reference cycles, "
            "then the loop closes; 4000 cycles) at the other temperature. ok: locked (the lock criterion over the "
            "last 60 cycles and the logic's lock), vctrl (mean there) inside 0.6..1.2 V, and no model assertion.",
            "", "| process, supply | bin | codes at 27 C (band / kvco / cptrim) | vctrl at 27 C (V) | to | status | "
                "locked | vctrl (V) | in 0.6..1.2 V | assertions | lock time (us) | ok |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    hnotes, hcmds = [], []
    if na.get("holds"):
        hnotes.append(f"- every held run: not run in this record: {na['holds']}")
    for h in data["holds"]:
        (st,) = need(h, "status")
        need(h, "process", "vdd", "bin", "temp")
        ps = f"{h['process']} {h['vdd']:.2f} V"
        if st != "done":
            codes = h.get("codes")
            cs = f"{codes['band']} / {codes['kvco']} / {codes['cptrim']}" if isinstance(codes, dict) else "-"
            out.append(f"| {ps} | {h['bin']} | {cs} | {num(h.get('cal_vctrl_v'), '.4f')} | {h['temp']:g} C | {st} "
                       f"| - | - | - | - | - | - |")
            hnotes.append(f"- {ps}, bin {h['bin']}, to {h['temp']:g} C: {st}: {cell(h.get('reason', ''))}")
            continue
        need(h, "codes", "cal_vctrl_v", "locked", "vctrl_v", "in_window", "assertion_failures", "ok", "command")
        c = h["codes"]
        out.append(f"| {ps} | {h['bin']} | {c['band']} / {c['kvco']} / {c['cptrim']} | "
                   f"{num(h['cal_vctrl_v'], '.4f')} | {h['temp']:g} C | done | {int(h['locked'])} | "
                   f"{num(h['vctrl_v'], '.4f')} | {int(h['in_window'])} | {int(h['assertion_failures'])} | "
                   f"{num(h.get('lock_time_us'), '.2f')} | {int(h['ok'])} |")
        hcmds.append(f"- {ps}, bin {h['bin']}, to {h['temp']:g} C: `{h['command']}`")
    if hnotes:
        out += ["", "Held runs not run or failed:", ""] + hnotes
    if hcmds:
        out += ["", "Commands of the held runs:", ""] + hcmds
    out += loop_section(data)
    return rel("\n".join(out) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("results", nargs="?", default="build/sweeps/results.json")
    ap.add_argument("--out", default=str(ROOT / "docs" / "sweeps.md"))
    a = ap.parse_args(argv)
    try:
        try:
            data = json.loads(Path(a.results).read_text())
        except (OSError, ValueError) as e:
            raise RecordError(f"cannot read {a.results}: {e}") from None
        if not isinstance(data, dict):
            raise RecordError(f"{a.results} is not a results object")
        text = render(data, a.results)
    except RecordError as e:
        print(f"record: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
