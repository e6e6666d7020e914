#!/usr/bin/env python3
"""ck / ckb load bench: the capacitance that the ring's two outputs drive in the loop, as charge per edge over vdd.

The loop (analog/pll_core.sp) hangs on ck the divider (mmd: its first div23 cell's clock pin) and the phase
selector's ck pin, and on ckb the phase selector's ckb pin (its dummy gate load) and clk_buf's input; pll_core adds
its own wire estimates (c_w_ck, c_w_ckb). This bench drives each of those four pins from its own ideal clock source
(the same waveform on the two ck pins and its complement on the two ckb pins: PULSE with EDGE_PS ramps at
--freq, 50 % duty), with the blocks as the loop has them:

    mmd (analog/mmd.sp, div23.sp, kit flops) at a static ratio, div loaded by pll_core's 5 fF;
    phase_sel as drawn: its extracted netlist (signoff extract; devices and C-only wiring), sel code static,
      lead loaded by pll_core's 10 fF, each channel by pll_core's 5 fF and one PFD slice (analog/pfd.sp; ref held
      at vss; the four slices with their shared reset, analog/pfd_reset.sp, which never fires with ref low);
    clk_buf (analog/clk_buf.sp) into 100 fF (the PHY) plus pll_core's 10 fF on clk_out.

Each source's current is written with wrdata, and every cycle after NSETTLE cycles is measured (functions below,
tests/test_vco_ck_load.py): the charge the source delivers from the start of its rising ramp to the start of its
falling ramp (half a period) over vdd is that edge's rising capacitance, and minus the charge over the other half
over vdd is the falling one. A pin's capacitance is the larger of the mean rising and mean falling values over
NCOUNT_PERIODS division periods; the largest single edge is printed beside it. The divider must give exactly
NCOUNT_PERIODS rising edges of div inside the counted window (a stalled or miscounting divider fails the run).
One run at each ratio of --ratios (the loop bench's N + alpha = 9.3 uses 9 and 10); the worst over them is what
the header and the vco bench's loads take. The wire of the extracted phase_sel on ck and ckb (every capacitor of
the netlist on that net) and pll_core's estimates are read from the files and printed; the totals are

    ck_total_ff  = ck_mmd_ff + ck_sel_ff + pll_core's c_w_ck
    ckb_total_ff = ckb_sel_ff + pll_core's c_w_ckb          (clk_buf's input printed apart: the vco bench has clk_buf)

It prints `name = number` lines (fF) and exits non-zero when the extracted netlist, the kit, a file or a figure
is missing, a run fails or a measurement fails.

usage: build/venv/bin/python benches/vco/ck_load.py [--corner tt] [--header H] [--extracted F] [--freq 1.0667e9]
                                                   [--ratios 9,10] [--sel 5] [--dir D]
  H: a corner header (default $SIGNOFF_HEADER, else python/ustapll/corner_header.py's at --corner; $PDK_ROOT must be
     set); F: phase_sel's extracted netlist (default build/extracted/phase_sel.spice, from
     `make layout-cell` and `signoff extract signoff/ustapll.toml phase_sel`); D: the run folder (default
     build/vco/ck_load_CORNER).
"""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
from ustapll import corner_header, curves

NSETTLE = 12          # cycles left for the divider and the phase selector to settle into their pattern
NCOUNT_PERIODS = 3    # division periods counted
EDGE_PS = 60.0        # 0..100 % ramp of the ideal clock sources (the ring's ck edges are 50..80 ps)
STEPS_PER_CYCLE = 200
KIT_CELL_NAMES = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxbp_1", "sky130_fd_sc_hd__or2_1",
                  "sky130_fd_sc_hd__dlclkp_1"]
SOURCES = {"ck_mmd": "vck_mmd", "ck_sel": "vck_sel", "ckb_sel": "vckb_sel", "ckb_buf": "vckb_buf"}


class LoadError(RuntimeError):
    """A run or a measurement of the clock loads failed."""


# ------------------------------------------------------------------------------------------------ measurement

def _integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of y(t) from a to b, with the ends interpolated."""
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def edge_capacitances(t, i_into, vdd: float, t0: float, period: float, n_from: int, n_count: int,
                      rising_first: bool = True) -> tuple[np.ndarray, np.ndarray]:
    """Per-cycle capacitances (F) of a pin driven by a 50 % clock whose k-th cycle starts at t0 + k*period with an
    edge toward vdd (rising_first; else toward 0): the rising edge's charge (from the start of the rising ramp,
    half a period) over vdd and minus the falling half's charge over vdd, for cycles n_from .. n_from+n_count-1.
    `i_into` is the current flowing from the source into the pin. A negative rising charge or a positive falling
    one (a swapped sign or edge) fails, as do a window outside the data and a garbled input."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i_into, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 3:
        raise LoadError(f"time and current must be 1-D arrays of the same length >= 3 ({t.shape}, {i.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i))):
        raise LoadError("a time or current is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise LoadError("time does not increase")
    if not (vdd > 0 and period > 0 and n_count >= 1 and n_from >= 0):
        raise LoadError(f"bad arguments vdd {vdd!r}, period {period!r}, n_from {n_from!r}, n_count {n_count!r}")
    start, end = t0 + n_from * period, t0 + (n_from + n_count) * period
    if start < t[0] or end > t[-1] * (1 + 1e-12):
        raise LoadError(f"the window {start:.4g} .. {end:.4g} s lies outside the data {t[0]:.4g} .. {t[-1]:.4g} s")
    rise, fall = [], []
    for k in range(n_from, n_from + n_count):
        a = t0 + k * period
        q1 = _integral(t, i, a, a + period / 2)
        q2 = _integral(t, i, a + period / 2, a + period)
        q_r, q_f = (q1, q2) if rising_first else (q2, q1)
        rise.append(q_r / vdd)
        fall.append(-q_f / vdd)
    rise, fall = np.array(rise), np.array(fall)
    if np.any(rise <= 0) or np.any(fall <= 0):
        raise LoadError("a rising edge drew no charge or a falling one returned none: swapped sign or edge")
    return rise, fall


def pin_figures(rise: np.ndarray, fall: np.ndarray) -> dict:
    """{"c": the larger of the mean rising and mean falling capacitance, "c_rise", "c_fall", "c_edge_max"}."""
    rise, fall = np.asarray(rise, dtype=float), np.asarray(fall, dtype=float)
    if rise.size == 0 or fall.size == 0:
        raise LoadError("no edges measured")
    cr, cf = float(rise.mean()), float(fall.mean())
    return {"c": max(cr, cf), "c_rise": cr, "c_fall": cf, "c_edge_max": float(max(rise.max(), fall.max()))}


def count_rising(t, v, vdd: float, a: float, b: float) -> int:
    """Rising edges of v (vdd/2, 10 % hysteresis) inside [a, b)."""
    r = curves.edges(t, v, vdd / 2, 0.1 * vdd, "rising")
    return int(np.sum((r >= a) & (r < b)))


def wiring_ff(netlist_text: str, net: str) -> float:
    """Sum (fF) of every capacitor of a flat SPICE netlist with `net` at one end (C name n1 n2 value, value in F or
    with a SPICE suffix). Fails when no capacitor touches the net or a value cannot be read."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    total, found = 0.0, 0
    for ln in netlist_text.splitlines():
        f = ln.split()
        if not f or not f[0][0] in "cC":
            continue
        if len(f) < 4:
            raise LoadError(f"capacitor line without a value: {ln!r}")
        if net not in (f[1], f[2]):
            continue
        m = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnua]?)[fF]?", f[3])
        if not m:
            raise LoadError(f"capacitor value not read: {ln!r}")
        total += float(m.group(1)) * scale.get(m.group(2).lower(), 1.0)
        found += 1
    if not found:
        raise LoadError(f"no capacitor on net {net}")
    return total * 1e15


def wire_estimate_ff(pll_core_text: str, name: str) -> float:
    """The value (fF) of pll_core's wire capacitor `name` (e.g. c_w_ck), written as NUMBER f."""
    m = re.search(rf"^{re.escape(name)}\s+\S+\s+\S+\s+([0-9.]+)f\s*$", pll_core_text, re.M | re.I)
    if not m:
        raise LoadError(f"no wire estimate {name} in pll_core")
    return float(m.group(1))


# ------------------------------------------------------------------------------------------------ the deck

def kit_cells(folder: Path) -> Path:
    """The kit cells that mmd uses, copied out of the kit's cell netlist (the whole library parses slowly)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LoadError("$PDK_ROOT is not set: set it to the folder that holds the kit sky130A")
    lib = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        txt = lib.read_text()
    except OSError as exc:
        raise LoadError(f"the kit's cell netlist cannot be read: {exc}") from exc
    out = ["* copied from the kit's sky130_fd_sc_hd.spice by benches/vco/ck_load.py (generated)"]
    for name in KIT_CELL_NAMES:
        i = txt.find(f".subckt {name} ")
        if i < 0:
            raise LoadError(f"no {name} in the kit's cell netlist")
        out.append(txt[i:txt.index(".ends", i)] + ".ends")
    p = folder / "kit_cells.spice"
    p.write_text("\n".join(out) + "\n")
    return p


def deck(header: Path, extracted: Path, cells: Path, folder: Path, vdd: float, freq: float, ratio: int,
         sel: int, c_w: dict) -> tuple[Path, str, float, float]:
    """The deck at one ratio; returns (deck, waveform file, t0, period)."""
    period = 1.0 / freq
    edge = EDGE_PS * 1e-12
    t0 = 0.2e-9
    ncyc = NSETTLE + NCOUNT_PERIODS * ratio + 1
    tstop = t0 + ncyc * period
    tmax = period / STEPS_PER_CYCLE
    pw = period / 2 - edge
    up = f"PULSE(0 {vdd:g} {t0:.6g} {edge:.4g} {edge:.4g} {pw:.6g} {period:.6g})"
    dn = f"PULSE({vdd:g} 0 {t0:.6g} {edge:.4g} {edge:.4g} {pw:.6g} {period:.6g})"
    a = lambda p: ROOT / "analog" / p  # noqa: E731
    lines = [f"* ck/ckb loads at ratio {ratio}, sel {sel}: written by benches/vco/ck_load.py (generated; do not edit)",
             f".include {header}", f".include {cells}", f".include {a('div23.sp')}", f".include {a('mmd.sp')}",
             f".include {extracted}", f".include {a('pfd.sp')}", f".include {a('pfd_reset.sp')}",
             f".include {a('clk_buf.sp')}",
             ".option method=trap", f"vdd vdd 0 {vdd:g}"]
    lines += [f"vr{b} ratio{b} 0 {vdd * (ratio >> b & 1):g}" for b in range(4)]
    lines += [f"vs{b} sel{b} 0 {vdd * (sel >> b & 1):g}" for b in range(4)]
    lines += [f"vck_mmd ck_mmd 0 {up}", f"vck_sel ck_sel 0 {up}", f"vckb_sel ckb_sel 0 {dn}", f"vckb_buf ckb_buf 0 {dn}",
              "xmmd vdd 0 ck_mmd ratio0 ratio1 ratio2 ratio3 div mmd",
              "xsel vdd 0 ck_sel ckb_sel div sel0 sel1 sel2 sel3 lead ch0 ch1 ch2 ch3 phase_sel",
              "xbuf vdd 0 ckb_buf clk_out clk_buf", "c_phy clk_out 0 100f",
              f"c_w_out clk_out 0 {c_w['c_w_out']:g}f", f"c_w_div div 0 {c_w['c_w_div']:g}f",
              f"c_w_lead lead 0 {c_w['c_w_lead']:g}f"]
    for c in range(4):
        lines += [f"c_w_ch{c} ch{c} 0 {c_w[f'c_w_ch{c}']:g}f",
                  f"xpfd{c} vdd 0 0 ch{c} up{c} upb{c} dn{c} dnb{c} rdyn{c} rn rst pfd"]
    lines += ["xpfdr vdd 0 rdyn0 rdyn1 rdyn2 rdyn3 rn rst pfd_reset"]
    wave = f"ck_load_r{ratio}.txt"
    cur = " ".join(f"i({s})" for s in SOURCES.values())
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}", f"wrdata {wave} {cur} v(div)", "echo LOADS DONE",
              "quit", ".endc", ".end"]
    p = folder / f"ck_load_r{ratio}.sp"
    p.write_text("\n".join(lines) + "\n")
    return p, wave, t0, period


def run_ratio(header: Path, extracted: Path, cells: Path, folder: Path, vdd: float, freq: float, ratio: int,
              sel: int, c_w: dict) -> dict:
    """{pin: pin_figures} of one ratio."""
    p, wave, t0, period = deck(header, extracted, cells, folder, vdd, freq, ratio, sel, c_w)
    proc = subprocess.run(["ngspice", "-b", p.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, stdin=subprocess.DEVNULL)
    p.with_suffix(".log").write_text(proc.stdout)
    bad = [ln for ln in proc.stdout.splitlines()
           if re.search(r"(^|\s)(error|Error|ERROR)\b|Timestep too small|simulation\(s\) aborted|"
                        r"[Cc]annot open|[Cc]ould not find|no such (vector|device)", ln) and "Warning" not in ln]
    if proc.returncode != 0 or bad or "LOADS DONE" not in proc.stdout:
        raise LoadError(f"ngspice failed on {p} (exit {proc.returncode}): " +
                        "; ".join(bad[:3] or proc.stdout.splitlines()[-5:]))
    cols = [f"i({s})" for s in SOURCES.values()] + ["v(div)"]
    try:
        w = curves.read_wave(folder / wave, cols)
    except curves.CurvesError as exc:
        raise LoadError(str(exc)) from exc
    ncount = NCOUNT_PERIODS * ratio
    a, b = t0 + NSETTLE * period, t0 + (NSETTLE + ncount) * period
    n_div = count_rising(w["time"], w["v(div)"], vdd, a, b)
    if n_div != NCOUNT_PERIODS:
        raise LoadError(f"ratio {ratio}: {n_div} rising edges of div in the counted {ncount} cycles, "
                        f"{NCOUNT_PERIODS} expected")
    out = {}
    for pin, src in SOURCES.items():
        # ngspice's i(v) flows into the source's + terminal: the current into the pin is its negative
        rise, fall = edge_capacitances(w["time"], -w[f"i({src})"], vdd, t0, period, NSETTLE, ncount,
                                       rising_first=pin.startswith("ck_"))
        out[pin] = pin_figures(rise, fall)
    return out


def worst(per_ratio: dict) -> dict:
    """{pin: figures of the ratio with the largest "c"} over {ratio: {pin: figures}}; "ratio" names it."""
    if not per_ratio:
        raise LoadError("no ratio was run")
    out = {}
    for pin in SOURCES:
        r = max(per_ratio, key=lambda k: per_ratio[k][pin]["c"])
        out[pin] = dict(per_ratio[r][pin], ratio=r)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--extracted", default=str(ROOT / "build" / "extracted" / "phase_sel.spice"))
    ap.add_argument("--freq", type=float, default=1.0667e9)
    ap.add_argument("--ratios", default="9,10")
    ap.add_argument("--sel", type=int, default=5)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args(argv)
    try:
        if not os.environ.get("PDK_ROOT"):
            raise LoadError("$PDK_ROOT is not set: set it to the folder that holds the kit sky130A")
        extracted = Path(a.extracted).resolve()
        if not extracted.is_file():
            raise LoadError(f"no extracted phase_sel at {extracted}: run `make layout-cell` and "
                            "`signoff extract signoff/ustapll.toml phase_sel` first")
        ext_text = extracted.read_text()
        if "extracted" not in ext_text.splitlines()[0].lower():
            raise LoadError(f"{extracted} does not say it is an extracted netlist")
        ratios = [int(x) for x in a.ratios.split(",") if x.strip()]
        if not ratios or any(not 4 <= r <= 15 for r in ratios) or not 0 <= a.sel <= 15 or not a.freq > 0:
            raise LoadError("--ratios must be 4..15, --sel 0..15, --freq positive")
        folder = Path(a.dir or ROOT / "build" / "vco" / f"ck_load_{a.corner}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        src = Path(a.header).read_text() if a.header else corner_header.header_text(a.corner)
        m = re.search(r"^\.param vdd=([0-9.]+)", src, re.M)
        if not m:
            raise LoadError("the corner header has no .param vdd")
        vdd = float(m.group(1))
        header = folder / "header.spice"
        header.write_text(src)
        pll = (ROOT / "analog" / "pll_core.sp").read_text()
        names = ["c_w_ck", "c_w_ckb", "c_w_out", "c_w_div", "c_w_lead"] + [f"c_w_ch{c}" for c in range(4)]
        c_w = {n: wire_estimate_ff(pll, n) for n in names}
        cells = kit_cells(folder)
        per_ratio = {r: run_ratio(header, extracted, cells, folder, vdd, a.freq, r, a.sel, c_w) for r in ratios}
        w = worst(per_ratio)
        sel_ck_wire, sel_ckb_wire = wiring_ff(ext_text, "ck"), wiring_ff(ext_text, "ckb")
    except (LoadError, OSError, ValueError) as exc:
        sys.stderr.write(f"ck_load: {exc}\n")
        return 1
    for r in ratios:
        for pin in SOURCES:
            f = per_ratio[r][pin]
            print(f"r{r}_{pin}_ff = {f['c'] * 1e15:.2f}")
            print(f"r{r}_{pin}_rise_ff = {f['c_rise'] * 1e15:.2f}")
            print(f"r{r}_{pin}_fall_ff = {f['c_fall'] * 1e15:.2f}")
            print(f"r{r}_{pin}_edge_max_ff = {f['c_edge_max'] * 1e15:.2f}")
    for pin in SOURCES:
        print(f"{pin}_ff = {w[pin]['c'] * 1e15:.2f}")
        print(f"{pin}_edge_max_ff = {w[pin]['c_edge_max'] * 1e15:.2f}")
    print(f"sel_ck_wiring_ff = {sel_ck_wire:.2f}")
    print(f"sel_ckb_wiring_ff = {sel_ckb_wire:.2f}")
    print(f"pll_core_ck_wire_ff = {c_w['c_w_ck']:.2f}")
    print(f"pll_core_ckb_wire_ff = {c_w['c_w_ckb']:.2f}")
    print(f"ck_pins_ff = {(w['ck_mmd']['c'] + w['ck_sel']['c']) * 1e15:.2f}")
    print(f"ck_total_ff = {(w['ck_mmd']['c'] + w['ck_sel']['c']) * 1e15 + c_w['c_w_ck']:.2f}")
    print(f"ckb_total_ff = {w['ckb_sel']['c'] * 1e15 + c_w['c_w_ckb']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
