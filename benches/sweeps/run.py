#!/usr/bin/env python3
"""The long recorded sweeps (`make sweeps`; not in CI): the real-number model over process, supply and
temperature with the blocks measured at each point, a temperature change after calibration, and the transistor
loop at every speed bin and both signs of the start error at the specification's corners.

    build/venv/bin/python benches/sweeps/run.py [--jobs 6] [--deadline 2026-12-19T16:20Z] [--netlist CELLS]
                                                [--points all|extremes] [--no-loop | --loop-only]
                                                [--corners tt,ss,ff] [--bins 8,9+1/3,9.3,10+2/3] [--signs=+,-]
                                                [--loop-bench SCRIPT] [--out build/sweeps] [--page docs/sweeps.md]

Every run writes its folder under build/sweeps/ (--out) and its result into build/sweeps/results.json as it ends
(failures too, each with the command that made it); benches/sweeps/record.py turns that file into docs/sweeps.md
(--page). The driver first empties the folders that its runs write (runs/, loop/, headers/, rnm/, rnm_manual/), then
makes the netlist that it reads (build_inputs: the model bench at tt through `signoff sim`, into
build/sweeps/signoff-tt/, from the sources and the drawn block as they are then, some ten minutes), unless --netlist
names one: it never reads a run left by another command.

1. Model sweeps. Points: process tt / ss / ff (the kit's fet section, with the resistor and capacitor sections
   that the specification's corner of that process uses: nominal, high, low) x supply 1.71 / 1.80 / 1.89 V x
   temperature -40 / 27 / 125 C. At each point the header is written from the kit's sections as signoff's
   headers are (python/ustapll/corner_header.py), and python/ustapll/measure.py (measure(), subset all: pump, PFD,
   filter, preset taps, delays, every VCO band and gain code) measures the blocks as transistors with it and the
   netlist that the driver made at its start; then the model around the logic (python/ustapll/rnm.py, the product's
   reset values) runs the cold scenario (COLD_CYCLES reference cycles from reset: band search, pump trim, release,
   lock) at each speed bin (N + alpha = 8, 9 + 1/3, 10 + 2/3). A point costs minutes of ngspice; the points run in
   POINT_ORDER (the corners' extremes first: ss at 1.71 V / 125 C, ff at 1.89 V / -40 C, tt at 1.8 V at the three
   temperatures, then the points that complete a temperature set) and a point whose estimated time would pass the
   deadline is not started (recorded as not run, with the reason).
2. Temperature change after calibration. For each process and supply whose 27 C point calibrated: the codes that
   calibration left at 27 C (band, gain code, pump trim) are held with the parameters of -40 C and of 125 C at the
   same process and supply. The model reads one parameter file a run and cannot ramp its parameters: the change is
   a step between parameter sets, run as the logic's manual start (ModeRst = 0, the held codes as reset values,
   the preset ladder's middle tap 3'b010 for PRESET_CYCLES reference cycles, then the loop closes) with the other
   temperature's parameters; the end state with held codes is set by where the held band reaches the target, not
   by the path to it. Judged over the last rnm.HOLD cycles: the lock criterion (rnm.lock_window_ok), the logic's
   lock output, vctrl (mean over that window) within 0.6..1.2 V, and no model assertion.
3. The transistor loop (benches/loop/loop.py) at each corner of the specification (signoff/ustapll.limits.toml:
   tt, ss, ff) at every speed bin of LOOP_BINS (N + alpha = 8, 9 + 1/3, 9.3, 10 + 2/3; the environment's LOOP_BIN)
   and both signs of the step that the loop sees once the logic's reset periods are over (+0.497 ns, the bench's
   own: its first edge's start error planned for the bin, 1.25 ns at 9.3; and -0.497 ns, the first edge's error
   through LOOP_START_ERROR_S: planned_error), but for the run that sign-off's loop bench makes at that corner (its
   own bin, CI_BIN: tt 9.3, ss 10 + 2/3, ff 8, at the + step): 7 runs a corner, 21 in all. The bench takes its
   start codes from the model's cold start, as calibration picks them, itself. Order (loop_runs): at the + step
   each corner's outer bins that CI does not run (ss 8, ff 10 + 2/3, then tt's 8 and 10 + 2/3), then 9 + 1/3, then
   9.3; then the - step, the CI's bin of each corner first and then the same order. Each run has its own folder, build/sweeps/loop/NAME/, with a copy of the
   netlist and of its corner's header. The header: python/ustapll/corner_header.py's text for the corner's process,
   supply, temperature and resistor and capacitor sections, checked at the driver's start against the header that
   signoff writes at that corner (corner_headers): the same lines but the title comment, or the driver stops.
   signoff's header comes from its pump bench at vctrl 0.9 V with no mismatch samples (`signoff sim
   signoff/ustapll.toml pump --corner C --samples 0 --at vctrl=0.9`, two seconds), less that point's `.param
   vctrl`; at tt it is also checked against the model bench's header of build_inputs. Why this is the loop bench's
   header, and why one netlist serves the three corners: started at tt, ss and ff only until signoff had written
   their inputs (2026-12-22, the tree of commit 8c2f3be), the loop and the model bench got the same header at each
   corner, the pump bench's the same but its title and `.param vctrl=0.9`, and the loop bench's cells were the same
   file at the three corners (the model bench's but for its title line): the schematics and phase_sel's extraction
   (C only) do not depend on the corner. A run's figures (parse_loop_output) are recorded with its corner, bin,
   sign, start codes, the rows' figures (the figures of the limits' loop.* rows), cycles, wall time and command.
   --loop-bench runs another script in the bench's place with the same environment (the tests' stand-in).
Single-threaded ngspice, fixed seeds; at most --jobs processes at a time. The loop runs start first (the longest);
one whose estimate (EST_LOOP_S, then the longest seen of its sign) would pass the deadline is not started, and one
still running at the deadline is stopped; both are recorded as not run, with the reason.
"""
from __future__ import annotations

import argparse
import datetime as dt
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

from ustapll import corner_header, measure, rnm, startpoint

PY = ROOT / "build" / "venv" / "bin" / "python"
OUT = ROOT / "build" / "sweeps"
RESULTS = OUT / "results.json"
PROCESSES = ("tt", "ss", "ff")
VDDS = (1.71, 1.80, 1.89)
TEMPS = (-40.0, 27.0, 125.0)
CAL_TEMP = 27.0
# The speed bins of the model bench (benches/model/model.py BINS): name, K, f, MOD at step 1/4.
BINS = (("8", 32, 0, 1), ("9+1/3", 37, 1, 3), ("10+2/3", 42, 2, 3))
COLD_CYCLES = 4000
HOLD_CYCLES = 4000
PRESET_CYCLES = 255
VCTRL_WINDOW = (0.6, 1.2)
EXTREMES = (("ss", 1.71, 125.0), ("ff", 1.89, -40.0), ("tt", 1.80, -40.0), ("tt", 1.80, 27.0),
            ("tt", 1.80, 125.0))
# Next, the rest of the temperature sets of the two extreme corners' process and supply.
COMPLETE_EXTREMES = (("ss", 1.71, 27.0), ("ff", 1.89, 27.0), ("ss", 1.71, -40.0), ("ff", 1.89, 125.0))
# The model bench's cells (signoff/parts/model.toml): the netlist must hold each as a subcircuit.
CELLS = ("bias", "vco_v2i", "vco_ring", "clk_buf", "div23", "phase_sel", "pfd", "cp_slice", "lpf", "vctrl_preset")
# Time estimates (s of one core) before a run of the kind has been seen; then the longest seen, times MARGIN.
EST_POINT_S = 660.0
# A loop run, before one of its sign has been seen: the + step as sign-off's loop bench, whose three runs take 40 to
# 50 minutes each in CI (signoff/ustapll.toml's comment); the - step as the run at tt from -1.25 ns of make sweeps on
# commit dc6d5d9 (97.9 minutes, the bench's cap of 110 reference cycles; docs/results-by-bench.md, Sweeps).
EST_LOOP_S = {1: 3000.0, -1: 6000.0}
EST_HOLD_S = 90.0
MARGIN = 1.15
# The transistor loop's speed bins (the loop bench's LOOP_BIN values) and their N + alpha.
LOOP_BINS = ("8", "9+1/3", "9.3", "10+2/3")
BIN_VALUE = {"8": 8.0, "9+1/3": 28.0 / 3.0, "9.3": 9.3, "10+2/3": 32.0 / 3.0}
OUTER_BINS = ("8", "10+2/3")
# The bin that sign-off's loop bench runs at each corner, at +1.25 ns (benches/loop/loop.py's header): not repeated.
CI_BIN = {"tt": "9.3", "ss": "10+2/3", "ff": "8"}
# The step that the loop sees once the logic's reset periods and the modulator's delayed start are over: the loop
# bench's own, about +0.5 ns (startpoint.START_ERROR_SEEN), and the sweeps add the other sign, the same magnitude;
# the first reference edge's start error that gives it at each bin is startpoint.planned_start_error (planned_error).
SEEN_S = startpoint.START_ERROR_SEEN
SIGNS = (1, -1)
LOOP_BENCH = ROOT / "benches" / "loop" / "loop.py"
LIMITS = ROOT / "signoff" / "ustapll.limits.toml"
# Figures that every loop run prints (parse_loop_output), and those that it prints only when locked.
LOOP_NEED = ("locked", "bin_n_alpha", "start_band", "start_kvco", "start_cptrim", "run_cycles", "hold_mean_error_ps",
             "start_error_planned_ps")
LOOP_AT_LOCK = ("ref_spur_dbc", "power_mw")
CODE_RANGE = {"start_band": 15, "start_kvco": 3, "start_cptrim": 15}
# The driver's own inputs: signoff's tt netlist (and header) of the model bench, which the driver makes at its start
# by running that bench at tt into INPUTS_OUT (build_inputs), from the sources as they are then: never a netlist left
# by an earlier run.
INPUTS_OUT = OUT / "signoff-tt"
INPUTS_DIR = INPUTS_OUT / "spec" / "model" / "tt"
# The folders that the driver's runs write, emptied at its start (no output of an earlier run is read).
RUN_FOLDERS = ("runs", "loop", "headers", "rnm", "rnm_manual")
PAGE = ROOT / "docs" / "sweeps.md"


def set_out(out: Path) -> None:
    """Put the driver's outputs under `out` (--out; default build/sweeps)."""
    global OUT, RESULTS, INPUTS_OUT, INPUTS_DIR
    OUT = Path(out).resolve()
    RESULTS = OUT / "results.json"
    INPUTS_OUT = OUT / "signoff-tt"
    INPUTS_DIR = INPUTS_OUT / "spec" / "model" / "tt"


class SweepError(RuntimeError):
    """A sweep's input is missing or garbled, or a run's output cannot be read."""


# ---------------------------------------------------------------------------------------------------------------
# Points, names, order, deadline (tests/test_sweeps.py)
# ---------------------------------------------------------------------------------------------------------------

def point_name(process: str, vdd: float, temp: float) -> str:
    """tt_1v80_27c, ss_1v71_125c, ff_1v89_m40c."""
    if process not in PROCESSES:
        raise SweepError(f"process {process!r} is not one of {PROCESSES}")
    if not (1.0 < vdd < 2.5 and -100 <= temp <= 200):
        raise SweepError(f"supply {vdd} V or temperature {temp} C out of range")
    mv = int(round(vdd * 100))
    t = int(round(temp))
    return f"{process}_{mv // 100}v{mv % 100:02d}_{'m' if t < 0 else ''}{abs(t)}c"


def point_order(points: str = "all") -> list[tuple[str, float, float]]:
    """The points to run, in order: the corners' extremes first, then the rest of the extreme corners' temperature
    sets (COMPLETE_EXTREMES), then by process and supply (nearest 1.8 V first) the 27 C point and the two
    temperature ends, so that each temperature set completes before the next begins. 'extremes': only EXTREMES."""
    if points not in ("all", "extremes"):
        raise SweepError(f"points {points!r}: all or extremes")
    order = list(EXTREMES)
    if points == "extremes":
        return order
    order += list(COMPLETE_EXTREMES)
    for proc in PROCESSES:
        for vdd in sorted(VDDS, key=lambda v: abs(v - 1.8)):
            for temp in (CAL_TEMP, -40.0, 125.0):
                p = (proc, vdd, temp)
                if p not in order:
                    order.append(p)
    return order


def parse_deadline(text: str) -> dt.datetime:
    """An ISO time (UTC when no zone is given) or HH:MM (today, UTC)."""
    m = re.fullmatch(r"(\d{1,2}):(\d{2})", text.strip())
    if m:
        now = dt.datetime.now(dt.timezone.utc)
        h, mi = int(m.group(1)), int(m.group(2))
        if h > 23 or mi > 59:
            raise SweepError(f"deadline {text!r} is not a time of day")
        return now.replace(hour=h, minute=mi, second=0, microsecond=0)
    try:
        t = dt.datetime.fromisoformat(text.strip().replace("Z", "+00:00"))
    except ValueError:
        raise SweepError(f"deadline {text!r}: HH:MM or an ISO time") from None
    return t if t.tzinfo else t.replace(tzinfo=dt.timezone.utc)


def fits(now: float, estimate_s: float, deadline: float | None) -> bool:
    """A run may start when its estimated end is not after the deadline (epoch seconds; None: no deadline)."""
    if not (estimate_s > 0 and math.isfinite(estimate_s)):
        raise SweepError(f"bad time estimate {estimate_s!r}")
    return deadline is None or now + estimate_s <= deadline


# ---------------------------------------------------------------------------------------------------------------
# Inputs: header and netlist
# ---------------------------------------------------------------------------------------------------------------

def subckts(text: str) -> set[str]:
    """Names of the .subckt definitions in a SPICE text."""
    return {m.group(1) for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def check_netlist(path: Path) -> Path:
    """The netlist must exist and define every cell of CELLS, else SweepError."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"netlist {path} is missing")
    missing = [c for c in CELLS if c not in subckts(path.read_text())]
    if missing:
        raise SweepError(f"netlist {path} defines no subcircuit {', '.join(missing)}")
    return path


def build_inputs(out: Path = INPUTS_OUT) -> Path:
    """signoff's tt header and netlist, made now: `signoff sim signoff/ustapll.toml model --corner tt --out OUT`
    (the model bench at tt, which lists every cell of CELLS; signoff empties OUT first and writes header.spice and
    cells.spice, phase_sel extracted from build/layout/, into OUT/spec/model/tt). Returns that folder; SweepError
    when the run fails or leaves no header or netlist."""
    log = Path(out).parent / (Path(out).name + ".log")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    argv = ["signoff", "sim", "signoff/ustapll.toml", "model", "--corner", "tt", "--out", str(out)]
    print(f"sweeps: making the tt header and netlist: {' '.join(argv)} (log {log})", flush=True)
    with open(log, "w") as f:
        rc = subprocess.run(argv, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    folder = Path(out) / "spec" / "model" / "tt"
    if rc != 0 or not (folder / "header.spice").is_file() or not (folder / "cells.spice").is_file():
        raise SweepError(f"signoff's model bench at tt (exit {rc}; {log}) left no header.spice and cells.spice in "
                         f"{folder}")
    check_netlist(folder / "cells.spice")
    (folder / "SOURCE").write_text(f"made by benches/sweeps/run.py at its start, {now_iso()}: {' '.join(argv)}\n")
    return folder


def write_header(path: Path, process: str, vdd: float, temp: float) -> Path:
    text = corner_header.header_text(process, temp=temp, vdd=vdd)
    if f".param vdd={vdd:g}" not in text or f".temp {temp:g}" not in text:
        raise SweepError(f"the header for {process} {vdd} V {temp} C does not set its supply and temperature")
    Path(path).write_text(text)
    return Path(path)


# ---------------------------------------------------------------------------------------------------------------
# Judging the model's runs
# ---------------------------------------------------------------------------------------------------------------

def held_lock(rec: "rnm.Record", f_ref: float, f_target: float, hold: int = rnm.HOLD) -> dict:
    """The lock criterion over the record's last `hold` reference cycles (rnm.lock_window_ok) and the mean control
    voltage there: {'end_ok', 'vctrl_v', 'mean_error_ps'}. Fewer cycles than the window fails."""
    err = rec.errors(f_ref, strict=False)
    n = err.size
    if n < hold + 1:
        raise SweepError(f"the record holds {n} reference cycles, fewer than the {hold}-cycle window")
    last = n - hold
    ok = rnm.lock_window_ok(err[last:], rec.phase[last:n + 1], rec.t_ref[last:n + 1], f_target)
    w = err[last:]
    mean = float(w.mean() * 1e12) if not any(math.isnan(x) for x in w) else math.nan
    return {"end_ok": bool(ok), "vctrl_v": float(rec.vctrl[last:n].mean()), "mean_error_ps": mean}


def hold_verdict(fig: dict, judged: dict) -> dict:
    """Held codes at another temperature: locked (criterion and the logic's lock), vctrl inside the window, no
    assertion. Missing figures fail."""
    for k in ("lock", "assertion_failures"):
        if k not in fig:
            raise SweepError(f"the held run printed no {k}")
    v = judged["vctrl_v"]
    in_win = VCTRL_WINDOW[0] <= v <= VCTRL_WINDOW[1]
    locked = bool(judged["end_ok"] and int(fig["lock"]) == 1)
    return {"locked": int(locked), "vctrl_v": v, "in_window": int(in_win),
            "assertion_failures": int(fig["assertion_failures"]),
            "ok": int(locked and in_win and int(fig["assertion_failures"]) == 0)}


_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def parse_bench_output(text: str, need=("locked",)) -> tuple[dict, list[str]]:
    """The `name = number` lines and the `note:` lines of a bench's stdout. Any other non-empty line, a value that
    is not a number, or a missing figure of `need` fails."""
    figs, notes = {}, []
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("note:"):
            notes.append(s[5:].strip())
            continue
        m = _LINE.match(s)
        if not m:
            raise SweepError(f"unparsed line of the bench's output: {s!r}")
        try:
            v = float(m.group(2))
        except ValueError:
            raise SweepError(f"not a number: {s!r}") from None
        figs[m.group(1)] = v
    missing = [k for k in need if k not in figs]
    if missing:
        raise SweepError(f"the bench printed no {', '.join(missing)}")
    return figs, notes


# ---------------------------------------------------------------------------------------------------------------
# One point (a subprocess of the driver): header, measurement, the cold runs
# ---------------------------------------------------------------------------------------------------------------

def bin_ratio(k: int, fr: int, md: int) -> float:
    return (k + fr / md) / 4


def point_index(params: dict, name: str, volts: float) -> int:
    """The index j of the parameter file's point `name`_j at `volts` (the measurement's voltage lists, such as
    vco_vctrl_v_j and pump_vout_v_j, name their points by index); SweepError when no point lies within 1 mV."""
    for key, value in params.items():
        m = re.fullmatch(re.escape(name) + r"_(\d+)", key)
        if m and abs(float(value) - volts) < 1e-3:
            return int(m.group(1))
    raise SweepError(f"the parameter file has no point {name}_j at {volts:g} V")


def run_point(process: str, vdd: float, temp: float, netlist: Path, folder: Path, exe: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    out = {"process": process, "vdd": vdd, "temp": temp, "name": point_name(process, vdd, temp)}
    header = write_header(folder / "header.spice", process, vdd, temp)
    t0 = time.monotonic()
    try:
        params = measure.measure(header, check_netlist(netlist), folder, vdd, process, "all")
    except Exception as e:     # noqa: BLE001  (every failure of the measurement is recorded)
        out.update(status="failed", reason=f"measurement: {e}", measure_s=time.monotonic() - t0)
        return out
    out["measure_s"] = time.monotonic() - t0
    out["params"] = str(params)
    from ustapll import paramfile
    p = paramfile.read(params)
    out["measured"] = {k: p[k] for k in ("lpf_r1_ohm", "lpf_c1_f", "lpf_c2_f", "lpf_r3_ohm", "lpf_c3_f",
                                         "pfd_reset_delay_s", "vco_gain_band", "ch_delay_s")}
    out["measured"]["pump_i_up_a_c8"] = p[f"pump_i_up_a_c8_{point_index(p, 'pump_vout_v', 0.9)}"]
    out["measured"]["vco_f_hz_b0_0v6"] = p[f"vco_f_hz_b0_{point_index(p, 'vco_vctrl_v', 0.6)}"]
    out["measured"]["vco_f_hz_b15_1v2"] = p[f"vco_f_hz_b15_{point_index(p, 'vco_vctrl_v', 1.2)}"]
    bins = []
    for name, k, fr, md in BINS:
        tag = name.replace("+", "p").replace("/", "_")
        csv = folder / f"cold_{tag}.csv"
        b = {"bin": name, "k": k, "frac": fr, "mod": md,
             "command": f"{exe} +params={params} +scenario=cold +events={csv.with_suffix('.events')} "
                        f"+k={k} +frac={fr} +mod={md} +quarter=1 +cycles={COLD_CYCLES}"}
        t1 = time.monotonic()
        try:
            fig = rnm.run(exe, params, "cold", csv, {"k": k, "frac": fr, "mod": md, "quarter": 1,
                                                     "cycles": COLD_CYCLES})
            b.update(status="done", **{x: fig.get(x) for x in (
                "band", "kvco", "cptrim", "cal_done", "cal_fail", "lock", "lol", "cold_start_locked",
                "cal_vctrl_v", "lock_time_us", "assertion_failures", "end_phase_error_ps",
                "kvco_end_hz_per_v")})
        except (rnm.RnmError, OSError, ValueError) as e:
            b.update(status="failed", reason=str(e))
        b["seconds"] = time.monotonic() - t1
        bins.append(b)
    out.update(status="done", bins=bins)
    return out


# ---------------------------------------------------------------------------------------------------------------
# Held codes at another temperature (in the driver's threads)
# ---------------------------------------------------------------------------------------------------------------

_build_locks: dict[str, threading.Lock] = {}
_build_guard = threading.Lock()


def manual_exe(band: int, kvco: int, cptrim: int) -> Path:
    """The model built for a manual start with these codes (one build a code set, shared)."""
    key = f"b{band}_k{kvco}_c{cptrim}"
    with _build_guard:
        lock = _build_locks.setdefault(key, threading.Lock())
    folder = OUT / "rnm_manual" / key
    with lock:
        exe = folder / rnm.EXE
        if exe.exists():
            return exe
        return rnm.build(folder, {"ModeRst": "0", "BandRst": str(band), "KvcoRst": str(kvco),
                                  "CptrimRst": str(cptrim), "PresetCodeRst": "3'b010",
                                  "PresetCyclesRst": str(PRESET_CYCLES)})


def run_hold(cal: dict, b27: dict, other: dict) -> dict:
    """The codes of b27 (a bin of the 27 C point `cal`) held with the parameters of the point `other`."""
    name, k, fr, md = b27["bin"], b27["k"], b27["frac"], b27["mod"]
    res = {"process": cal["process"], "vdd": cal["vdd"], "bin": name, "cal_temp": cal["temp"],
           "temp": other["temp"], "cal_point": cal["name"], "point": other["name"]}
    codes = {c: int(b27[c]) for c in ("band", "kvco", "cptrim")}
    res["codes"] = codes
    res["cal_vctrl_v"] = b27.get("cal_vctrl_v")
    t0 = time.monotonic()
    try:
        exe = manual_exe(codes["band"], codes["kvco"], codes["cptrim"])
        folder = OUT / "runs" / other["name"]
        tag = name.replace("+", "p").replace("/", "_")
        csv = folder / f"hold_{tag}_from_{cal['name']}.csv"
        params = Path(other["params"])
        res["command"] = (f"{exe} +params={params} +scenario=cold +events={csv.with_suffix('.events')} +k={k} "
                          f"+frac={fr} +mod={md} +quarter=1 +cycles={HOLD_CYCLES}")
        fig = rnm.run(exe, params, "cold", csv, {"k": k, "frac": fr, "mod": md, "quarter": 1,
                                                 "cycles": HOLD_CYCLES})
        rec = rnm.record(csv)
        judged = held_lock(rec, rnm.read_f_ref(params), bin_ratio(k, fr, md) * rnm.read_f_ref(params))
        res.update(hold_verdict(fig, judged))
        res["lock_time_us"] = fig.get("lock_time_us")
        res["mean_error_ps"] = judged["mean_error_ps"]
        res["status"] = "done"
        for c in ("band", "kvco", "cptrim"):
            if int(fig[c]) != codes[c]:
                res.update(status="failed", reason=f"the held run ended with {c} {int(fig[c])}, not {codes[c]}")
    except (rnm.RnmError, SweepError, OSError, ValueError, KeyError) as e:
        res.update(status="failed", reason=str(e))
    res["seconds"] = time.monotonic() - t0
    return res


# ---------------------------------------------------------------------------------------------------------------
# The transistor loop at every bin and both signs (tests/test_sweeps.py)
# ---------------------------------------------------------------------------------------------------------------

def spec_corners(path: Path = LIMITS) -> list[dict]:
    """The specification's corners, in its order: [{'name', 'process', 'vdd', 'temp', 'res', 'cap'}] (res and cap
    'nom' where the corner names none). A missing file, no corner or a corner without its process, supply or
    temperature fails."""
    import tomllib
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise SweepError(f"cannot read the corners of {path}: {e}") from None
    out = []
    for c in data.get("corner") or []:
        missing = [k for k in ("name", "process", "vdd", "temp") if k not in c]
        if missing:
            raise SweepError(f"a corner of {path} lacks {', '.join(missing)}: {c}")
        out.append({"name": str(c["name"]), "process": str(c["process"]), "vdd": float(c["vdd"]),
                    "temp": float(c["temp"]), "res": str(c.get("res", "nom")), "cap": str(c.get("cap", "nom"))})
    if not out:
        raise SweepError(f"{path} names no corner")
    return out


def bin_tag(name: str) -> str:
    """A bin's name in a file name: 8, 9p1_3, 9d3, 10p2_3."""
    if name not in BIN_VALUE:
        raise SweepError(f"bin {name!r} is not one of {LOOP_BINS}")
    return name.replace("+", "p").replace("/", "_").replace(".", "d")


def bin_words(name: str) -> str:
    """8, 9 + 1/3, 9.3, 10 + 2/3."""
    return name.replace("+", " + ")


def planned_error(bin_name: str, sign: int) -> float:
    """The first reference edge's start error (s) of a run at the bin whose loop sees sign x SEEN_S after the reset
    periods (startpoint.planned_start_error): the bench's own at sign +1 (1.25 ns at 9.3, 2.060 ns at 10 + 2/3,
    0.497 ns at 8), LOOP_START_ERROR_S at -1 (0.255 ns at 9.3, 1.065 ns at 10 + 2/3, -0.497 ns at 8)."""
    if sign not in SIGNS:
        raise SweepError(f"sign {sign!r} is not +1 or -1")
    try:
        b = startpoint.speed_bin(bin_name)
    except (startpoint.StartError, KeyError, ValueError) as e:
        raise SweepError(f"bin {bin_name!r}: {e}") from None
    return startpoint.planned_start_error(b, seen=sign * SEEN_S)


def loop_run_name(corner: str, bin_name: str, sign: int) -> str:
    """ss_8_pstep, tt_9p1_3_mstep."""
    if sign not in SIGNS:
        raise SweepError(f"sign {sign!r} is not +1 or -1")
    return f"{corner}_{bin_tag(bin_name)}_{'p' if sign > 0 else 'm'}step"


def loop_label(corner: str, bin_name: str, sign: int) -> str:
    return (f"{corner}, N + alpha = {bin_words(bin_name)}, step {sign * SEEN_S * 1e9:+.2f} ns (first edge "
            f"{planned_error(bin_name, sign) * 1e9:+.3f} ns)")


def _tier(corner: str, bin_name: str, sign: int) -> int:
    """0: the CI's bin at the - step; 1: an outer bin; 2: 9 + 1/3; 3: 9.3."""
    if sign < 0 and bin_name == CI_BIN[corner]:
        return 0
    return 1 if bin_name in OUTER_BINS else 2 if bin_name == "9+1/3" else 3


def loop_runs(corners: list[dict], bins=LOOP_BINS, signs=SIGNS) -> list[dict]:
    """The loop runs, most informative first: every (corner, bin, sign) of the arguments but the one that sign-off's
    loop bench makes at the corner (CI_BIN at the + step); at the + step the outer bins (8, 10 + 2/3), then 9 + 1/3,
    then 9.3; then the - step with the CI's bin first and then the same order; within a step the corners whose CI
    bin is an outer one first (ss 8, ff 10 + 2/3 before tt's two), then by the corners' order and by N + alpha.
    Each: {'name', 'label', 'corner', 'process', 'vdd', 'temp', 'bin', 'n_alpha', 'sign', 'start_error_s'}, the
    last the first edge's planned error (planned_error). A corner without a CI
    bin, an unknown bin or sign fails."""
    order = [c["name"] for c in corners]
    runs = []
    for c in corners:
        if c["name"] not in CI_BIN:
            raise SweepError(f"corner {c['name']!r} has no bin of sign-off's loop bench (CI_BIN: {CI_BIN})")
        for b in bins:
            if b not in BIN_VALUE:
                raise SweepError(f"bin {b!r} is not one of {LOOP_BINS}")
            for s in signs:
                if s not in SIGNS:
                    raise SweepError(f"sign {s!r} is not +1 or -1")
                if s > 0 and b == CI_BIN[c["name"]]:
                    continue
                runs.append({"name": loop_run_name(c["name"], b, s), "label": loop_label(c["name"], b, s),
                             "corner": c["name"], "process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
                             "bin": b, "n_alpha": BIN_VALUE[b], "sign": s, "start_error_s": planned_error(b, s)})
    # within a step the corners whose CI bin is an outer one first (ss, ff: the other outer bin is theirs alone)
    rank = {n: (CI_BIN[n] not in OUTER_BINS, i) for i, n in enumerate(order)}
    runs.sort(key=lambda r: (r["sign"] < 0, _tier(r["corner"], r["bin"], r["sign"]),
                             rank[r["corner"]], r["n_alpha"]))
    return runs


def ci_runs(corners: list[dict]) -> list[dict]:
    """The runs of sign-off's loop bench, which the sweeps leave out: each corner's CI_BIN at +1.25 ns."""
    return [{"corner": c["name"], "bin": CI_BIN[c["name"]], "sign": 1, "start_error_s": planned_error(CI_BIN[c["name"]], 1)}
            for c in corners
            if c["name"] in CI_BIN]


def row_figures(path: Path = LIMITS) -> list[str]:
    """The loop bench's figures that the specification's rows judge (their `figure = "loop.NAME"`), in the file's
    order, each once. Read to record them, not to judge them."""
    import tomllib
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise SweepError(f"cannot read the rows of {path}: {e}") from None
    out = []
    for row in data.get("spec") or []:
        f = str(row.get("figure", ""))
        if f.startswith("loop.") and f[5:] not in out:
            out.append(f[5:])
    if not out:
        raise SweepError(f"{path} has no row of the loop bench")
    return out


def parse_loop_output(text: str, bin_name: str, sign: int, rows: list[str] | None = None) -> dict:
    """A loop run's record from its stdout (parse_bench_output): the start codes, locked, the rows' figures (None
    where the bench gave none, as it gives the figures at lock only when locked), the cycles run, every figure and
    the notes. Fails (SweepError) on a garbled line, a missing figure of LOOP_NEED (or of LOOP_AT_LOCK when
    locked), a locked that is not 0 or 1, a start code that is not a whole code, and on a bin or a start error that
    is not the one asked for (bin_n_alpha within 1e-3, start_error_planned_ps within 1 ps)."""
    rows = row_figures() if rows is None else rows
    figs, notes = parse_bench_output(text, need=LOOP_NEED)
    locked = figs["locked"]
    if locked not in (0.0, 1.0):
        raise SweepError(f"locked = {locked:g} is not 0 or 1")
    if locked == 1.0:
        missing = [k for k in LOOP_AT_LOCK if k not in figs]
        if missing:
            raise SweepError(f"the bench is locked but printed no {', '.join(missing)}")
    if abs(figs["bin_n_alpha"] - BIN_VALUE[bin_name]) > 1e-3:
        raise SweepError(f"the bench ran N + alpha = {figs['bin_n_alpha']:g}, not {bin_words(bin_name)}")
    want_ps = planned_error(bin_name, sign) * 1e12
    if abs(figs["start_error_planned_ps"] - want_ps) > 1.0:
        raise SweepError(f"the bench started from {figs['start_error_planned_ps']:g} ps, not {want_ps:+.1f} ps")
    codes = {}
    for k, top in CODE_RANGE.items():
        v = figs[k]
        if v != int(v) or not 0 <= v <= top:
            raise SweepError(f"{k} = {v:g} is not a code 0..{top}")
        codes[k[6:]] = int(v)
    cycles = figs["run_cycles"]
    if cycles != int(cycles) or cycles < 1:
        raise SweepError(f"run_cycles = {cycles:g} is not a count of cycles")
    return {"start_codes": codes, "locked": int(locked), "rows": {k: figs.get(k) for k in rows},
            "cycles": int(cycles), "bin_n_alpha": figs["bin_n_alpha"], "figures": figs, "notes": notes}


def corner_header_text(corner: dict) -> str:
    """python/ustapll/corner_header.py's header for the corner's process, supply and temperature, its resistor and
    capacitor sections being the corner's (corner_header's sections of that process must be the same)."""
    if corner["process"] not in corner_header.CORNERS:
        raise SweepError(f"corner_header has no process {corner['process']!r}")
    _, rc, rescap, _, _ = corner_header.CORNERS[corner["process"]]
    if not (corner["res"] == corner["cap"] == rc):
        raise SweepError(f"corner {corner['name']}: res {corner['res']} / cap {corner['cap']}, but corner_header's "
                         f"{corner['process']} takes the {rc} sections")
    try:
        return corner_header.header_text(corner["process"], temp=corner["temp"], vdd=corner["vdd"])
    except (OSError, ValueError) as e:
        raise SweepError(f"the header of {corner['name']}: {e}") from None


def header_lines(text: str, drop_params=()) -> list[str]:
    """A header's lines as compared: no comment or blank line, no trailing blanks, no `.param NAME=` of
    drop_params (a point's own parameter)."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        m = re.fullmatch(r"\.param\s+(\w+)\s*=.*", s, re.I)
        if m and m.group(1).lower() in {d.lower() for d in drop_params}:
            continue
        out.append(s)
    return out


def compare_headers(ours: str, theirs: str, what: str, drop_params=()) -> None:
    """SweepError unless the two headers hold the same lines in the same order (header_lines; `theirs` less its
    drop_params), naming the first difference."""
    a, b = header_lines(ours), header_lines(theirs, drop_params)
    for i in range(max(len(a), len(b))):
        x = a[i] if i < len(a) else "(none)"
        y = b[i] if i < len(b) else "(none)"
        if x != y:
            raise SweepError(f"the header differs from {what} at line {i + 1} of its {len(b)}: {x!r} against {y!r}")


def signoff_header(corner: str, out: Path) -> tuple[str, str]:
    """The header that signoff writes at the corner, from the pump bench (`signoff sim signoff/ustapll.toml pump
    --corner C --samples 0 --at vctrl=0.9 --out OUT`: DC points of one slice, seconds); returns (its text, the
    command). A failed run or no header fails."""
    argv = ["signoff", "sim", "signoff/ustapll.toml", "pump", "--corner", corner, "--samples", "0", "--at",
            "vctrl=0.9", "--out", str(out)]
    log = Path(out).parent / (Path(out).name + ".log")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        rc = subprocess.run(argv, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    found = sorted((Path(out) / "spec" / "pump").glob(f"{corner}_vctrl_0.9/header.spice"))
    if rc != 0 or len(found) != 1:
        raise SweepError(f"signoff's pump bench at {corner} (exit {rc}; {log}) left no header.spice")
    return found[0].read_text(), " ".join(argv)


def corner_headers(corners: list[dict], folder: Path, model_header: Path | None = None) -> dict:
    """Each corner's header (corner_header_text) written to folder/NAME/header.spice and checked against signoff's
    at that corner (signoff_header, less its point's `.param vctrl`; at tt also the model bench's header of
    build_inputs, model_header, as it is). Returns {corner: {'header', 'checked'}}; a difference stops the driver."""
    out = {}
    for c in corners:
        d = Path(folder) / c["name"]
        d.mkdir(parents=True, exist_ok=True)
        text = corner_header_text(c)
        theirs, cmd = signoff_header(c["name"], d / "signoff-pump")
        compare_headers(text, theirs, f"signoff's at {c['name']} (`{cmd}`)", drop_params=("vctrl",))
        checked = [cmd]
        if c["name"] == "tt" and model_header is not None:
            compare_headers(text, Path(model_header).read_text(), f"signoff's model bench's at tt ({model_header})")
            checked.append(f"the model bench's header of build_inputs ({model_header})")
        h = d / "header.spice"
        h.write_text(text)
        out[c["name"]] = {"header": str(h), "checked": checked}
    return out


def loop_inputs(folder: Path, header: Path, netlist: Path) -> tuple[Path, Path]:
    """The corner's header and the netlist copied into a loop run's folder (emptied first); a missing one fails."""
    check_netlist(netlist)
    if not Path(header).is_file():
        raise SweepError(f"header {header} is missing")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    h, n = folder / "header.spice", folder / "cells.spice"
    shutil.copyfile(header, h)
    shutil.copyfile(netlist, n)
    return h, n


def loop_command(folder: Path, run: dict, bench: Path = LOOP_BENCH) -> tuple[list[str], dict]:
    """The bench's argv and environment for one run: signoff's variables for the run's corner, LOOP_BIN, and
    LOOP_START_ERROR_S (the run's planned_error) only for the - step (unset, the bench plans its own + step); every other LOOP_* and SIGNOFF_*
    variable of the driver's environment is left out (LOOP_CYCLES among them)."""
    env = {k: v for k, v in os.environ.items() if not k.startswith(("LOOP_", "SIGNOFF_"))}
    env.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=run["corner"], SIGNOFF_VDD=f"{run['vdd']:g}",
               LOOP_BIN=run["bin"])
    if run["sign"] < 0:
        env["LOOP_START_ERROR_S"] = f"{run['start_error_s']:.6g}"
    return [str(PY), str(bench)], env


# ---------------------------------------------------------------------------------------------------------------
# The driver
# ---------------------------------------------------------------------------------------------------------------

class Results:
    """build/sweeps/results.json, rewritten after every change."""

    def __init__(self, path: Path, meta: dict):
        self.path = path
        self.data = dict(meta, points=[], holds=[], loop=[])
        self.lock = threading.Lock()

    def add(self, kind: str, item: dict) -> None:
        with self.lock:
            self.data[kind].append(item)
            self.save()

    def save(self) -> None:
        tmp = self.path.with_suffix(".tmp")
        tmp.write_text(json.dumps(self.data, indent=1, sort_keys=True, default=str) + "\n")
        tmp.replace(self.path)


def now_iso() -> str:
    return dt.datetime.now(dt.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def select(corners: list[dict], names: str | None, bins: str | None, signs: str | None) -> tuple:
    """--corners, --bins and --signs (comma lists; None: all) as (corners, bins, signs); an unknown one fails."""
    known = [c["name"] for c in corners]
    if names:
        want = [x.strip() for x in names.split(",") if x.strip()]
        bad = [x for x in want if x not in known]
        if bad or not want:
            raise SweepError(f"--corners {names!r}: the specification's corners are {', '.join(known)}")
        corners = [c for c in corners if c["name"] in want]
    b = LOOP_BINS
    if bins:
        b = tuple(x.strip() for x in bins.split(",") if x.strip())
        bad = [x for x in b if x not in LOOP_BINS]
        if bad or not b:
            raise SweepError(f"--bins {bins!r}: the bins are {', '.join(LOOP_BINS)}")
        b = tuple(x for x in LOOP_BINS if x in b)
    sg = SIGNS
    if signs:
        words = {"+": 1, "-": -1, "plus": 1, "minus": -1}
        got = [x.strip() for x in signs.split(",") if x.strip()]
        if not got or any(x not in words for x in got):
            raise SweepError(f"--signs {signs!r}: + and/or - (plus, minus)")
        sg = tuple(x for x in SIGNS if x in {words[g] for g in got})
    return corners, b, sg


def clear_outputs(out: Path, keep: list[Path]) -> None:
    """Empty the folders that the driver's runs write (RUN_FOLDERS) and the results, so that no output of an earlier
    run is read; an input given by an option (keep) inside them stops the driver first."""
    for k in keep:
        for f in RUN_FOLDERS:
            if Path(k).resolve().is_relative_to(out / f):
                raise SweepError(f"{k} lies in {out / f}, which the driver empties at its start")
    for f in RUN_FOLDERS:
        if (out / f).exists():
            shutil.rmtree(out / f)
    for f in ("results.json", "results.tmp"):
        (out / f).unlink(missing_ok=True)


def drive(a) -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    deadline = parse_deadline(a.deadline).timestamp() if a.deadline else None
    all_corners = spec_corners()
    corners, bins, signs = select(all_corners, a.corners, a.bins, a.signs)
    bench = Path(a.loop_bench).resolve() if a.loop_bench else LOOP_BENCH
    if not bench.is_file():
        raise SweepError(f"the loop bench {bench} is missing")
    rows = row_figures()
    clear_outputs(OUT, [Path(a.netlist)] if a.netlist else [])
    # the netlist made now from the sources (build_inputs) unless given
    made = build_inputs(INPUTS_OUT) if not a.netlist else None
    netlist = check_netlist(Path(a.netlist) if a.netlist else made / "cells.spice")
    cmdline = "build/venv/bin/python benches/sweeps/run.py " + " ".join(sys.argv[1:])
    not_asked = {}
    if a.loop_only:
        not_asked["points"] = not_asked["holds"] = "not asked (--loop-only)"
    if a.no_loop:
        not_asked["loop"] = "not asked (--no-loop)"
    res = Results(RESULTS, {"command": cmdline.strip(), "started": now_iso(), "netlist": str(netlist),
                            "netlist_mtime": dt.datetime.fromtimestamp(netlist.stat().st_mtime, dt.timezone.utc)
                            .strftime("%Y-%m-%d %H:%M UTC"),
                            "deadline": (dt.datetime.fromtimestamp(deadline, dt.timezone.utc)
                                         .strftime("%Y-%m-%d %H:%M UTC") if deadline else None),
                            "netlist_source": ((netlist.parent / "SOURCE").read_text().strip()
                                               if (netlist.parent / "SOURCE").is_file() else None),
                            "jobs": a.jobs, "not_asked": not_asked, "loop_bench": str(bench),
                            "loop_rows": rows, "loop_ci": ci_runs(all_corners), "loop_planned": [], "headers": {}})
    res.save()
    print(f"sweeps: netlist {netlist}; results {RESULTS}", flush=True)

    loop_queue: list[dict] = []
    if not a.no_loop:
        res.data["headers"] = corner_headers(corners, OUT / "headers",
                                             made / "header.spice" if made is not None else None)
        loop_queue = loop_runs(corners, bins, signs)
        res.data["loop_planned"] = [r["name"] for r in loop_queue]
        asked = {r["name"] for r in loop_queue}
        if a.corners or a.bins or a.signs:
            why = "not asked (" + " ".join(f"--{k} {v}" for k, v in (("corners", a.corners), ("bins", a.bins),
                                                                      ("signs", a.signs)) if v) + ")"
            for r in loop_runs(all_corners):
                if r["name"] not in asked:
                    res.add("loop", dict(r, status="not run", reason=why))
        res.save()
    exe = None
    order = [] if a.loop_only else point_order(a.points)
    if order:
        exe = rnm.build(OUT / "rnm")
    pending = list(order)
    if a.points == "extremes" and not a.loop_only:
        for p in point_order("all"):
            if p not in order:
                res.add("points", {"process": p[0], "vdd": p[1], "temp": p[2], "name": point_name(*p),
                                   "status": "not run", "reason": "not asked (--points extremes)"})
    running: dict = {}      # pid -> (kind, item, Popen, t0, folder, log, err)
    est = {"point": EST_POINT_S, "loop+": EST_LOOP_S[1], "loop-": EST_LOOP_S[-1]}
    if a.loop_minutes:
        est["loop+"] = est["loop-"] = a.loop_minutes * 60.0
    done_points: dict[str, dict] = {}

    def est_key(kind, item):
        return kind if kind == "point" else ("loop+" if item["sign"] > 0 else "loop-")

    def start(kind, item, argv, env, folder):
        folder.mkdir(parents=True, exist_ok=True)
        log = open(folder / f"{kind}.stdout", "w")
        err = open(folder / f"{kind}.stderr", "w")
        p = subprocess.Popen(argv, cwd=ROOT, env=env, stdout=log, stderr=err, stdin=subprocess.DEVNULL,
                             start_new_session=True)
        running[p.pid] = (kind, item, p, time.time(), folder, log, err)
        item["started"] = now_iso()
        words = [str(x) for x in argv]
        if kind == "loop":      # the bench's own variables before its command
            words = [f"{k}={v}" for k, v in sorted(env.items()) if k.startswith(("SIGNOFF_", "LOOP_"))] + words
        item["command"] = " ".join(words)
        print(f"sweeps: started {kind} {item.get('name')} (pid {p.pid})", flush=True)

    def finish(pid):
        kind, item, p, t0, folder, log, err = running.pop(pid)
        log.close()
        err.close()
        secs = time.time() - t0
        key = est_key(kind, item)
        if p.returncode == 0:
            est[key] = secs * MARGIN if key not in seen else max(est[key], secs * MARGIN)
            seen.add(key)
        item["seconds"] = secs
        if kind == "point":
            rj = folder / "point.json"
            try:
                got = json.loads(rj.read_text())
                item.update(got)
            except (OSError, ValueError) as e:
                item.update(status="failed", reason=f"exit {p.returncode}, no point.json ({e}); see "
                                                    f"{folder / 'point.stderr'}")
            if item.get("status") == "done":
                done_points[item["name"]] = item
                if item["temp"] == CAL_TEMP:      # build the held runs' models while the sweep goes on
                    for b in item.get("bins", []):
                        if b.get("status") == "done" and b.get("cal_done") == 1:
                            builds.append(builder.submit(manual_exe, int(b["band"]), int(b["kvco"]),
                                                         int(b["cptrim"])))
            res.add("points", item)
        else:
            text = (folder / "loop.stdout").read_text()
            try:
                item.update(parse_loop_output(text, item["bin"], item["sign"], rows))
                item["status"] = "done" if p.returncode == 0 else "failed"
                if p.returncode != 0:
                    item["reason"] = f"exit {p.returncode}; see {folder / 'loop.stderr'}"
            except SweepError as e:
                tail = (folder / "loop.stderr").read_text().strip().splitlines()[-3:]
                item.update(status="failed", reason=f"exit {p.returncode}: {e}" +
                            ("; " + " | ".join(tail) if tail else ""))
            res.add("loop", item)
        print(f"sweeps: finished {kind} {item.get('name')}: {item.get('status')} in {secs:.0f} s", flush=True)

    seen: set = set()
    from concurrent.futures import ThreadPoolExecutor
    builder = ThreadPoolExecutor(max_workers=max(1, a.jobs // 2))
    builds: list = []
    # the points must end HOLD_RESERVE_S before the deadline, to leave the held runs their time
    deadline_pts = None if deadline is None else deadline - a.hold_reserve * 60

    def busy() -> int:
        return len(running) + sum(1 for f in builds if not f.done())

    while pending or loop_queue or running:
        now = time.time()
        late = [pid for pid in running if deadline is not None and
                now >= (deadline if running[pid][0] == "loop" else deadline_pts)]
        if late:
            for pid in late:
                kind, item, p, t0, folder, log, err = running.pop(pid)
                os.killpg(p.pid, 15)
                p.wait()
                log.close()
                err.close()
                item.update(status="not run", reason=f"not finished by the deadline (stopped after "
                                                     f"{time.time() - t0:.0f} s)", seconds=time.time() - t0)
                res.add("points" if kind == "point" else "loop", item)
            continue
        if loop_queue and busy() < a.jobs:
            item = dict(loop_queue.pop(0))
            e_s = est[est_key("loop", item)]
            if not fits(now, e_s, deadline):
                item.update(status="not run", reason=f"its estimated {e_s / 60:.0f} minutes would pass the deadline")
                res.add("loop", item)
                continue
            folder = OUT / "loop" / item["name"]
            try:
                h, n = loop_inputs(folder, Path(res.data["headers"][item["corner"]]["header"]), netlist)
                item.update(folder=str(folder), header=str(h), netlist=str(n))
                argv, env = loop_command(folder, item, bench)
                start("loop", item, argv, env, folder)
            except (SweepError, OSError) as e:
                item.update(status="failed", reason=str(e))
                res.add("loop", item)
            continue
        if pending and busy() < a.jobs:
            proc, vdd, temp = pending.pop(0)
            item = {"process": proc, "vdd": vdd, "temp": temp, "name": point_name(proc, vdd, temp)}
            if not fits(now, est["point"], deadline_pts):
                item.update(status="not run", reason=f"its estimated {est['point'] / 60:.0f} minutes would pass "
                                                     "the deadline")
                res.add("points", item)
                continue
            folder = OUT / "runs" / item["name"]
            argv = [str(PY), str(Path(__file__).resolve().relative_to(ROOT)), "--out", str(OUT), "point",
                    "--process", proc, "--vdd", f"{vdd:g}", "--temp", f"{temp:g}", "--netlist", str(netlist),
                    "--exe", str(exe)]
            start("point", item, argv, dict(os.environ), folder)
            continue
        for pid in list(running):
            if running[pid][2].poll() is not None:
                finish(pid)
        time.sleep(0.5)

    # temperature change after calibration: every process and supply with a calibrated 27 C point
    jobs = []
    for cal in list(done_points.values()):
        if cal["temp"] != CAL_TEMP:
            continue
        for other_t in (t for t in TEMPS if t != CAL_TEMP):
            oname = point_name(cal["process"], cal["vdd"], other_t)
            for b in cal["bins"]:
                base = {"process": cal["process"], "vdd": cal["vdd"], "bin": b["bin"], "cal_temp": CAL_TEMP,
                        "temp": other_t, "cal_point": cal["name"], "point": oname}
                if oname not in done_points:
                    res.add("holds", dict(base, status="not run", reason=f"no parameters of {oname}"))
                elif b.get("status") != "done" or b.get("cal_done") != 1 or b.get("cal_fail") != 0:
                    res.add("holds", dict(base, status="not run", reason=f"bin {b['bin']} did not calibrate at "
                                                                       f"{cal['name']}"))
                else:
                    jobs.append((cal, b, done_points[oname]))
    for p in ([] if a.loop_only else point_order("all")):
        n27 = point_name(p[0], p[1], CAL_TEMP)
        if p[2] == CAL_TEMP and n27 not in done_points:
            for other_t in (t for t in TEMPS if t != CAL_TEMP):
                res.add("holds", {"process": p[0], "vdd": p[1], "bin": "every bin", "cal_temp": CAL_TEMP,
                                  "temp": other_t, "cal_point": n27, "point": point_name(p[0], p[1], other_t),
                                  "status": "not run", "reason": f"no calibration at 27 C: {n27} was not "
                                                                 "measured"})
    builder.shutdown(wait=True)
    if jobs:
        est_h = EST_HOLD_S

        def one(job):
            cal, b, other = job
            if not fits(time.time(), est_h, deadline):
                return dict(process=cal["process"], vdd=cal["vdd"], bin=b["bin"], cal_temp=CAL_TEMP,
                            temp=other["temp"], cal_point=cal["name"], point=other["name"], status="not run",
                            reason="it would pass the deadline")
            return run_hold(cal, b, other)

        with ThreadPoolExecutor(max_workers=max(1, a.jobs // 2)) as pool:
            for r in pool.map(one, jobs):
                res.add("holds", r)
    res.data["finished"] = now_iso()
    res.save()
    print(f"sweeps: done; {RESULTS}", flush=True)
    return write_page()


def write_page() -> int:
    """benches/sweeps/record.py on the results, into PAGE (--page)."""
    return subprocess.run([str(PY), str(ROOT / "benches/sweeps/record.py"), str(RESULTS), "--out", str(PAGE)],
                          cwd=ROOT).returncode


def close(reason: str) -> int:
    """Close the results of a driver that was stopped before its end: every point, held run and loop run that the
    results do not hold (of the parts that were asked) is added as not run, with `reason`; then the page is
    written."""
    if not reason.strip():
        raise SweepError("close needs a reason")
    data = json.loads(RESULTS.read_text())
    res = Results(RESULTS, {})
    res.data = data
    not_asked = data.get("not_asked") or {}
    have = {p["name"] for p in data["points"]}
    done = {p["name"]: p for p in data["points"] if p.get("status") == "done"}
    for p in ([] if "points" in not_asked else point_order("all")):
        n = point_name(*p)
        if n not in have:
            res.add("points", {"process": p[0], "vdd": p[1], "temp": p[2], "name": n, "status": "not run",
                               "reason": f"{reason} (what it had done is in build/sweeps/runs/{n}/)"
                               if (OUT / "runs" / n).is_dir() else reason})
    for p in ([] if "holds" in not_asked else point_order("all")):
        if p[2] != CAL_TEMP:
            continue
        n27 = point_name(*p)
        for other_t in (t for t in TEMPS if t != CAL_TEMP):
            base = {"process": p[0], "vdd": p[1], "cal_temp": CAL_TEMP, "temp": other_t, "cal_point": n27,
                    "point": point_name(p[0], p[1], other_t), "status": "not run"}
            if n27 not in done:
                res.add("holds", dict(base, bin="every bin", reason=f"no calibration at 27 C: {n27} was not "
                                                                      "measured"))
                continue
            for b in done[n27]["bins"]:
                if not any(h.get("cal_point") == n27 and h.get("bin") == b["bin"] and h.get("temp") == other_t
                           for h in data["holds"]):
                    why = reason if base["point"] in done else f"no parameters of {base['point']}"
                    res.add("holds", dict(base, bin=b["bin"], reason=why))
    have_loop = {r.get("name") for r in data["loop"]}
    planned = data.get("loop_planned") or []
    for r in loop_runs(spec_corners()):
        if r["name"] in planned and r["name"] not in have_loop:
            folder = OUT / "loop" / r["name"]
            res.add("loop", dict(r, status="not run", reason=f"{reason} (what it had done is in {folder}/)"
                                 if folder.is_dir() else reason))
    res.data["finished"] = f"{now_iso()} (closed: {reason})"
    res.save()
    return write_page()


def main(argv=None) -> int:
    # the whole module text is the help (`make sweeps SWEEPS_ARGS=--help`), its line breaks kept
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd")
    pt = sub.add_parser("point", help="one point (the driver's subprocess)")
    pt.add_argument("--process", required=True, choices=PROCESSES)
    pt.add_argument("--vdd", required=True, type=float)
    pt.add_argument("--temp", required=True, type=float)
    pt.add_argument("--netlist", required=True)
    pt.add_argument("--exe", required=True)
    ap.add_argument("--jobs", type=int, default=6, help="at most this many processes at a time (default 6)")
    ap.add_argument("--deadline", help="HH:MM (UTC, today) or an ISO time: no run starts that would end after it")
    ap.add_argument("--netlist", help="cells of signoff's model or loop bench (default: made at the start, "
                                      "build_inputs)")
    ap.add_argument("--points", default="all", choices=("all", "extremes"),
                    help="every point, or only the corners' extremes (default all)")
    part = ap.add_mutually_exclusive_group()
    part.add_argument("--no-loop", action="store_true", help="do not run the transistor loop")
    part.add_argument("--loop-only", action="store_true",
                      help="run only the transistor loop (no model points, no held runs)")
    ap.add_argument("--corners", help="the loop's corners, a comma list of the specification's (default all: "
                                      "tt,ss,ff)")
    ap.add_argument("--bins", help="the loop's bins, a comma list of 8, 9+1/3, 9.3, 10+2/3 (default all)")
    ap.add_argument("--signs", help="the loop's start error signs, a comma list of + (plus) and - (minus), e.g. "
                                    "--signs=-,+ or --signs minus (default both)")
    ap.add_argument("--loop-bench", help="the script run in the loop bench's place, with the same environment "
                                         "(default benches/loop/loop.py; the tests' stand-in)")
    ap.add_argument("--loop-minutes", type=float,
                    help="estimate of one loop run before one has been seen, minutes (default 50 at the + step, "
                         "100 at the - step)")
    ap.add_argument("--out", default=str(OUT), help="the folder of the runs and results.json (default build/sweeps)")
    ap.add_argument("--page", default=str(ROOT / "docs" / "sweeps.md"),
                    help="the page that record.py writes at the end (default docs/sweeps.md)")
    ap.add_argument("--hold-reserve", type=float, default=4.0,
                    help="minutes before the deadline by which the points must end (the held runs' time)")
    cl = sub.add_parser("close", help="close the results of a driver stopped before its end")
    cl.add_argument("--reason", required=True)
    a = ap.parse_args(argv)
    global PAGE
    set_out(Path(a.out))
    PAGE = Path(a.page).resolve()
    if a.cmd == "close":
        try:
            return close(a.reason)
        except (SweepError, OSError, ValueError) as e:
            print(f"sweeps close failed: {e}", file=sys.stderr)
            return 1
    if a.cmd == "point":
        folder = OUT / "runs" / point_name(a.process, a.vdd, a.temp)
        try:
            out = run_point(a.process, a.vdd, a.temp, Path(a.netlist), folder, Path(a.exe))
        except Exception as e:     # noqa: BLE001  (recorded as the point's failure)
            out = {"status": "failed", "reason": f"{type(e).__name__}: {e}"}
        (folder / "point.json").write_text(json.dumps(out, indent=1, default=str) + "\n")
        return 0 if out.get("status") == "done" else 1
    if a.jobs < 1:
        ap.error("--jobs must be at least 1")
    if a.loop_minutes is not None and not (a.loop_minutes > 0 and math.isfinite(a.loop_minutes)):
        ap.error("--loop-minutes must be a positive number")
    try:
        return drive(a)
    except (SweepError, rnm.RnmError, OSError) as e:
        print(f"sweeps failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
