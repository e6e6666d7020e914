#!/usr/bin/env python3
"""V2I noise bench: the ring current's noise from vco_v2i with its band-gate filter in (fbyp 0), by device, with the
filter resistor's body made noisy.

Deck: bias (en = 1, cptrim 8) + vco_v2i at a lock-like point (band 7, kvco 2, vctrl 0.79 V from a DC source, the
bypass bench's V2I deck), the code pins at DC levels, vring held at --vring (1.0 V) through a 0 V sense source
whose current a CCVS (1 V/A, noiseless) turns into the output voltage. `.noise` (no KLU) from --fstart to --fstop
with per-device contributions. ngspice leaves the body of every res_xhigh_po segment silent (it is a behavioural
source, see python/ustapll/resnoise.py), so the deck carries resnoise's noise-only copy of each body (the kit's
zero-bias body value, 4kT/R injected across the body, no DC load); the resistor elements of the filter (heads and
bodies) must all be in the noise output with a finite, non-zero noise, or the bench fails.

It prints, as `name = number` (pA/rtHz at --fat, interpolated on log-log axes between the sweep's points):

    inoise_total_pa        the ring current's whole noise (the bias's and every V2I device's)
    inoise_filter_body_pa  the eight filter bodies through their noise-only copies
    inoise_filter_heads_pa the filter's sixteen end resistances (model resistors, noisy in ngspice)
    inoise_filter_pa       the filter resistor's whole noise (bodies and heads)
    inoise_total_no_body_pa  the whole noise without the bodies' copies (what a deck without them reports)

usage: build/venv/bin/python benches/vco/v2i_noise.py [--corner tt] [--header H] [--band 7] [--vc 0.79]
                                                     [--vring 1.0] [--fat 1e6] [--dir D]
  H: a corner header (default $SIGNOFF_HEADER, else python/ustapll/corner_header.py's at --corner; $PDK_ROOT must be
  set); D: the run folder (default build/vco/v2i_noise_CORNER).
"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
from ustapll import corner_header, resnoise

FILTER_OWNERS = [f"xv2i.xrf{i}" for i in range(8)]


class NoiseError(RuntimeError):
    """A run or a reading of the V2I noise failed."""


def read_noise_file(path: Path) -> tuple[np.ndarray, dict]:
    """(f, {column: S}) of an ngspice wrdata file of a noise1 plot (wr_singlescale, wr_vecnames): the file holds
    densities in V/rtHz (here A/rtHz through the 1 V/A output), S is their square (A^2/Hz). The plot's own
    `frequency` vector repeats the scale and is dropped. Fails on a missing, short or garbled file, a name given
    twice, or a first column that is not the frequency."""
    try:
        lines = [ln for ln in Path(path).read_text().split("\n") if ln.strip()]
    except OSError as exc:
        raise NoiseError(f"noise file {path} cannot be read: {exc}") from exc
    if len(lines) < 3:
        raise NoiseError(f"noise file {path} holds no data")
    names = lines[0].split()
    rest = [n for n in names[1:] if n != "frequency"]
    if names[:1] != ["frequency"] or len(set(rest)) != len(rest):
        raise NoiseError(f"noise file {path}: bad header {names[:4]}")
    try:
        rows = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as exc:
        raise NoiseError(f"noise file {path}: a value is not a number ({exc})") from exc
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise NoiseError(f"noise file {path}: rows do not have {len(names)} columns")
    f = rows[:, 0]
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError(f"noise file {path}: the frequency does not rise from a positive value")
    return f, {n: rows[:, k] ** 2 for k, n in enumerate(names) if k and n != "frequency"}


def at(f: np.ndarray, s: np.ndarray, f0: float) -> float:
    """S at f0 by log-log interpolation; fails outside the sweep or on a non-positive value there."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if not f[0] <= f0 <= f[-1]:
        raise NoiseError(f"{f0:g} Hz lies outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    if not (np.all(np.isfinite(s)) and np.all(s > 0)):
        raise NoiseError("a noise density is not a finite positive number")
    return float(np.exp(np.interp(math.log(f0), np.log(f), np.log(s))))


def split_filter(cols: dict, alias: dict, owners: dict, filter_owners, f: np.ndarray, f0: float) -> dict:
    """{"body", "heads", "total"} (A^2/Hz at f0): the filter resistor's elements, a body through its twin (alias:
    {twin element path: body path}); owners: {element path: the kit resistor instance}. Every element of every
    filter owner must be there (a body as its twin), or it fails."""
    body = heads = 0.0
    seen = set()
    for name, s in cols.items():
        rv = resnoise.resistor_vector(name, alias)
        if rv is None:
            continue
        path, kind = rv
        if owners.get(path) not in filter_owners:
            continue
        v = at(f, s, f0)
        if kind == "twin":
            body += v
        else:
            heads += v
        seen.add(path)
    missing = sorted(p for p, o in owners.items() if o in filter_owners and p not in seen)
    if missing:
        raise NoiseError("filter elements without noise: " + ", ".join(missing))
    if "onoise_spectrum" not in cols:
        raise NoiseError("no onoise_spectrum in the noise file")
    return {"body": body, "heads": heads, "total": at(f, cols["onoise_spectrum"], f0)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--band", type=int, default=7)
    ap.add_argument("--kvco", type=int, default=2)
    ap.add_argument("--vc", type=float, default=0.79)
    ap.add_argument("--vring", type=float, default=1.0)
    ap.add_argument("--fat", type=float, default=1e6)
    ap.add_argument("--fstart", type=float, default=1e3)
    ap.add_argument("--fstop", type=float, default=1e8)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args(argv)
    try:
        if not os.environ.get("PDK_ROOT"):
            raise NoiseError("$PDK_ROOT is not set: set it to the folder that holds the kit sky130A")
        if not (0 <= a.band <= 15 and 0 <= a.kvco <= 3 and a.fstart < a.fat < a.fstop):
            raise NoiseError("--band 0..15, --kvco 0..3 and fstart < fat < fstop are needed")
        folder = Path(a.dir or ROOT / "build" / "vco" / f"v2i_noise_{a.corner}").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        src = Path(a.header).read_text() if a.header else corner_header.header_text(a.corner)
        m = re.search(r"^\.param vdd=([0-9.]+)", src, re.M)
        if not m:
            raise NoiseError("the corner header has no .param vdd")
        vdd = float(m.group(1))
        header = folder / "header.spice"
        header.write_text(src)
        bias, v2i = ROOT / "analog" / "bias.sp", ROOT / "analog" / "vco_v2i.sp"
        library = resnoise.subckts(bias.read_text())
        library.update(resnoise.subckts(v2i.read_text()))
        leaf_cells = set(library)
        library.update(resnoise.kit_library(header))
        codes = {"en": 1, "fbyp": 0}
        codes.update({f"cptrim{i}": (8 >> i) & 1 for i in range(4)})
        codes.update({f"band{i}": (a.band >> i) & 1 for i in range(4)})
        codes.update({f"kvco{i}": (a.kvco >> i) & 1 for i in range(2)})
        top = ["xbias vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i cp0 cp1 cp2 cp3 bias",
               "xv2i vdd 0 vctrl ib_v2i kvco0 kvco1 band0 band1 band2 band3 fbyp vring vco_v2i"]
        els = resnoise.resistors(top, library, leaf_cells)
        twin_lines, alias = resnoise.twins(els, library)
        owners = {e.path: e.owner for e in els}
        if not any(o in FILTER_OWNERS for o in owners.values()) or not alias:
            raise NoiseError("the deck holds no filter resistor body (vco_v2i's xrf0..xrf7)")
        lines = [f"* V2I noise: written by benches/vco/v2i_noise.py (generated; do not edit); band {a.band}, "
                 f"kvco {a.kvco}, vctrl {a.vc:g} V, vring {a.vring:g} V, fbyp 0",
                 f".include {header}", f".include {bias}", f".include {v2i}", f"vdd vdd 0 {vdd:g}"]
        lines += [f"v_{p} {p} 0 {vdd * b:g}" for p, b in codes.items()]
        lines += [f"vvc vctrl 0 dc {a.vc:g} ac 1"] + top
        lines += [f"vpump vddp 0 {vdd:g}"]
        lines += [f"xpd{c} cp{c} cp{c} vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
                  for c in range(4)]
        lines += [f"vring_src vrs 0 {a.vring:g}", "vsense vring vrs 0", "hsense hs 0 vsense 1"]
        lines += ["* noise-only copies of the resistor bodies that ngspice makes behavioural"] + twin_lines
        noise_file = "v2i_noise.txt"
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                  f"noise v(hs) vvc dec 20 {a.fstart:g} {a.fstop:g} 1", "setplot noise1", f"wrdata {noise_file} all",
                  "echo NOISE DONE", "quit", ".endc", ".end"]
        deck = folder / "v2i_noise.sp"
        deck.write_text("\n".join(lines) + "\n")
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
        (folder / "v2i_noise.log").write_text(proc.stdout)
        bad = [ln for ln in proc.stdout.splitlines()
               if re.search(r"(^|\s)(error|Error|ERROR)\b|doAnalyses|singular matrix|[Cc]annot open|"
                            r"[Cc]ould not find|no such (vector|device)|unknown subckt", ln) and "Warning" not in ln]
        if proc.returncode != 0 or bad or "NOISE DONE" not in proc.stdout:
            raise NoiseError(f"ngspice failed on {deck} (exit {proc.returncode}): " +
                             "; ".join(bad[:3] or proc.stdout.splitlines()[-5:]))
        f, cols = read_noise_file(folder / noise_file)
        parts = split_filter(cols, alias, owners, FILTER_OWNERS, f, a.fat)
    except (NoiseError, resnoise.ResNoiseError, OSError, ValueError) as exc:
        sys.stderr.write(f"v2i_noise: {exc}\n")
        return 1
    pa = lambda s: math.sqrt(s) * 1e12  # noqa: E731
    print(f"inoise_total_pa = {pa(parts['total']):.4f}")
    print(f"inoise_filter_body_pa = {pa(parts['body']):.4f}")
    print(f"inoise_filter_heads_pa = {pa(parts['heads']):.4f}")
    print(f"inoise_filter_pa = {pa(parts['body'] + parts['heads']):.4f}")
    print(f"inoise_total_no_body_pa = {pa(max(parts['total'] - parts['body'], 0.0)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
