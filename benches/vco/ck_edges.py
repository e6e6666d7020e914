#!/usr/bin/env python3
"""ck edge bench: ck's 10..90 % rise and 90..10 % fall times with the vco bench's loads, at a few VCO points.

The deck is the vco bench's (python/ustapll/curves.py, `vco_points`: bias + vco + clk_buf into 100 fF, ck loaded by
CK_LOAD + CK_WIRE, ckb by CKB_LOAD + CKB_WIRE and clk_buf, codes at DC levels through 1 kOhm, vctrl through 5 kOhm /
2 pF), run at each point of --points (default band 15 at vctrl 1.2 V and band 0 at 0.6 V, the fastest and the
slowest).
From each point's ck waveform (curves' wrdata file), every edge from ck's rising edge curves.NSETTLE on is
measured (functions below, tests/test_vco_ck_edges.py): a rising edge's time from its last crossing of 10 % of vdd
to its first crossing of 90 % after it, a falling edge's from 90 % to 10 %; the mean and the largest over
NEDGES edges of each kind are printed. --ring FILE takes a copy of vco_ring in place of analog/vco_ring.sp (to
compare output stages on edited copies; the printed figures then belong to that copy).

It prints `name = number` lines (ps, GHz) and exits non-zero when a run or a measurement fails.

usage: build/venv/bin/python benches/vco/ck_edges.py --corner ss [--temp -40] [--header H] [--ring FILE]
                                                    [--points 15:1.2,0:0.6] [--dir D]
  H: a corner header (default $SIGNOFF_HEADER, else python/ustapll/corner_header.py's at --corner and --temp;
  $PDK_ROOT must be set); D: the run folder (default build/vco/ck_edges_CORNER[_tT]).
"""

from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
from ustapll import corner_header, curves

NEDGES = 6
KVCO = 2


class EdgeError(RuntimeError):
    """A run or a measurement of ck's edges failed."""


def transition_times(t, v, vdd: float, t_from: float, kind: str, n: int = NEDGES) -> np.ndarray:
    """The first `n` transition times (s) of `kind` ("rising": 10 % to 90 % of vdd; "falling": 90 % to 10 %) that
    start at or after t_from. A transition starts at the last crossing of its start level before it reaches the end
    level (linear interpolation). Fails with fewer than n transitions or a garbled waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise EdgeError(f"time and value must be 1-D arrays of the same length >= 3 ({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise EdgeError("the waveform is not finite or its time does not increase")
    if kind == "rising":
        x, lo, hi = v, 0.1 * vdd, 0.9 * vdd
    elif kind == "falling":
        x, lo, hi = -v, -0.9 * vdd, -0.1 * vdd
    else:
        raise EdgeError(f"kind must be 'rising' or 'falling', not {kind!r}")
    out = []
    start = None
    for i in range(1, t.size):
        if x[i - 1] < lo <= x[i]:
            start = t[i - 1] + (lo - x[i - 1]) * (t[i] - t[i - 1]) / (x[i] - x[i - 1])
        elif x[i] < lo:
            start = None
        if start is not None and x[i - 1] < hi <= x[i]:
            end = t[i - 1] + (hi - x[i - 1]) * (t[i] - t[i - 1]) / (x[i] - x[i - 1])
            if start >= t_from:
                out.append(end - start)
            start = None
            if len(out) == n:
                break
    if len(out) < n:
        raise EdgeError(f"{len(out)} {kind} transitions after {t_from:.4g} s, {n} needed")
    return np.array(out)


def edge_figures(t, ck, vdd: float, nsettle: int = curves.NSETTLE, n: int = NEDGES) -> dict:
    """{"rise_mean", "rise_max", "fall_mean", "fall_max"} (s) of ck from its rising edge `nsettle` (vdd/2) on."""
    r = curves.edges(t, ck, vdd / 2, 0.1 * vdd, "rising")
    if r.size <= nsettle:
        raise EdgeError(f"{r.size} rising edges of ck, more than {nsettle} needed")
    t_from = r[nsettle] - 0.5 * (r[nsettle] - r[nsettle - 1])
    rise = transition_times(t, ck, vdd, t_from, "rising", n)
    fall = transition_times(t, ck, vdd, t_from, "falling", n)
    return {"rise_mean": float(rise.mean()), "rise_max": float(rise.max()),
            "fall_mean": float(fall.mean()), "fall_max": float(fall.max())}


def parse_points(text: str) -> list[tuple[int, float]]:
    """'15:1.2,0:0.6' -> [(15, 1.2), (0, 0.6)]; fails on a garbled or out-of-range entry."""
    out = []
    for item in filter(None, (x.strip() for x in text.split(","))):
        m = re.fullmatch(r"(\d+):([0-9.]+)", item)
        if not m or not 0 <= int(m.group(1)) <= 15:
            raise EdgeError(f"point {item!r}: BAND:VCTRL with band 0..15")
        out.append((int(m.group(1)), float(m.group(2))))
    if not out:
        raise EdgeError("no points")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--ring", default=str(ROOT / "analog" / "vco_ring.sp"))
    ap.add_argument("--points", default="15:1.2,0:0.6")
    ap.add_argument("--dir", default=None)
    a = ap.parse_args(argv)
    try:
        if not os.environ.get("PDK_ROOT"):
            raise EdgeError("$PDK_ROOT is not set: set it to the folder that holds the kit sky130A")
        points = parse_points(a.points)
        tag = a.corner + ("" if a.temp is None else f"_t{a.temp:g}")
        folder = Path(a.dir or ROOT / "build" / "vco" / f"ck_edges_{tag}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        src = Path(a.header).read_text() if a.header else corner_header.header_text(a.corner, a.temp)
        if a.header and a.temp is not None:
            src = re.sub(r"^\.temp .*$", f".temp {a.temp:g}", src, flags=re.M)
        m = re.search(r"^\.param vdd=([0-9.]+)", src, re.M)
        if not m:
            raise EdgeError("the corner header has no .param vdd")
        vdd = float(m.group(1))
        header = folder / "header.spice"
        header.write_text(src)
        leaves = [ROOT / "analog" / "bias.sp", ROOT / "analog" / "vco_v2i.sp", Path(a.ring).resolve(),
                  ROOT / "analog" / "clk_buf.sp"]
        netlist = folder / "leaves.spice"
        netlist.write_text("* bias, vco_v2i, vco_ring, clk_buf: copied by benches/vco/ck_edges.py (generated)\n" +
                           "".join(p.read_text() + "\n" for p in leaves))
        pts = [(b, KVCO, v) for b, v in points]
        res = curves.vco_points(header, netlist, folder, vdd, pts, "ck_edges")
        out = []
        for i, (b, v) in enumerate(points):
            w = curves.read_wave(folder / f"ck_edges_p{i}.txt", ["v(ck)", "v(clk_out)"])
            f = edge_figures(w["time"], w["v(ck)"], vdd)
            key = f"b{b}_v{round(v * 1000)}"
            out += [(f"{key}_f_ghz", res[(b, KVCO, v)]["f_hz"] / 1e9), (f"{key}_duty_pct", res[(b, KVCO, v)]["duty_pct"])]
            out += [(f"{key}_ck_{k}_ps", x * 1e12) for k, x in f.items()]
    except (RuntimeError, OSError, ValueError) as exc:
        sys.stderr.write(f"ck_edges: {exc}\n")
        return 1
    for k, x in out:
        print(f"{k} = {x:.4f}" if k.endswith("_ghz") else f"{k} = {x:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
