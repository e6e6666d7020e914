#!/usr/bin/env python3
"""Temperature range of a calibrated loop: band set at one temperature, vctrl followed as the temperature moves.

For each output frequency of the specification's speed bins (0.800, 0.9333, 1.0667 GHz) the calibration picks,
at the calibration temperature, the band whose curve puts that frequency nearest vctrl = 0.9 V (the band table
at 0.6 / 0.9 / 1.2 V from python/ustapll/curves.py, default gain code, cptrim 8). The curve of that band is then
measured at each temperature of --temps (the corner header with .temp changed); the loop keeps lock while the
frequency stays between the band's 0.6 V and 1.2 V points, i.e. while vctrl stays within 0.6..1.2 V. Printed:
the band, the vctrl it needs at each temperature (piecewise linear through the three points; `out` beyond the
window) and the temperature range (between the measured temperatures, linearly interpolated at the window's
edge) over which every speed bin keeps vctrl inside 0.6..1.2 V.

usage: build/venv/bin/python benches/vco/lock_range.py --header H --netlist N --dir D --vdd V
           [--cal 27] [--temps -40,-20,0,27,50,75,100,125]
The netlist holds bias, vco_v2i, vco_ring and clk_buf (signoff's cells.spice for the vco bench, or the four
analog/*.sp files concatenated). Exits non-zero when a simulation or a measurement fails.
"""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
from ustapll import curves

VC = (0.6, 0.9, 1.2)
KVCO = 2
BINS_HZ = (0.800e9, 0.9333e9, 1.0667e9)


class RangeError(RuntimeError):
    """A band table or a curve from which no answer can be read."""


def vctrl_for(f: float, fs) -> float | None:
    """vctrl (piecewise linear through VC, fs rising) at which the band runs at f; None outside 0.6..1.2 V."""
    if any(b <= a for a, b in zip(fs, fs[1:])):
        raise RangeError(f"curve does not rise with vctrl: {fs}")
    if not fs[0] <= f <= fs[-1]:
        return None
    for (v0, f0), (v1, f1) in zip(zip(VC, fs), zip(VC[1:], fs[1:])):
        if f0 <= f <= f1:
            return v0 + (v1 - v0) * (f - f0) / (f1 - f0)
    raise RangeError("unreachable")


def pick_band(table: dict, f: float) -> int:
    """Band whose curve puts f nearest vctrl = 0.9 V (smallest |vctrl - 0.9|; frequency error at 0.9 V when f
    lies outside every band's window)."""
    best = None
    for b in sorted({k[0] for k in table}):
        fs = [table[(b, v)] for v in VC]
        v = vctrl_for(f, fs)
        key = (0, abs(v - 0.9)) if v is not None else (1, abs(fs[1] - f))
        if best is None or key < best[0]:
            best = (key, b)
    if best is None or best[0][0] != 0:
        raise RangeError(f"no band reaches {f / 1e9:.4f} GHz between 0.6 and 1.2 V")
    return best[1]


def margin(v: float | None, f: float, fs) -> float:
    """Signed distance (V) from vctrl to the nearer window edge (> 0 inside); outside, extrapolated from the
    curve's end slope."""
    if v is not None:
        return min(v - VC[0], VC[-1] - v)
    if f < fs[0]:
        return -(fs[0] - f) / ((fs[1] - fs[0]) / (VC[1] - VC[0]))
    return -(f - fs[-1]) / ((fs[-1] - fs[-2]) / (VC[-1] - VC[-2]))


def edge(temps, margins, i_cal: int) -> tuple[float, float]:
    """Temperatures, on each side of temps[i_cal], where the margin (interpolated) first reaches zero; the end of
    the list when it stays positive."""
    if margins[i_cal] <= 0:
        raise RangeError("vctrl is outside the window at the calibration temperature")
    lo, hi = temps[0], temps[-1]
    for i in range(i_cal, 0, -1):
        if margins[i - 1] <= 0:
            lo = temps[i] + (temps[i - 1] - temps[i]) * margins[i] / (margins[i] - margins[i - 1])
            break
    for i in range(i_cal, len(temps) - 1):
        if margins[i + 1] <= 0:
            hi = temps[i] + (temps[i + 1] - temps[i]) * margins[i] / (margins[i] - margins[i + 1])
            break
    return lo, hi


def header_at(src: str, temp: float) -> str:
    if not re.search(r"^\.temp ", src, re.M):
        raise RangeError("the header has no .temp line")
    return re.sub(r"^\.temp .*$", f".temp {temp:g}", src, flags=re.M)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--header", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--dir", required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--cal", type=float, default=27.0)
    ap.add_argument("--temps", default="-40,-20,0,27,50,75,100,125")
    a = ap.parse_args(argv)
    temps = sorted({float(t) for t in a.temps.split(",")} | {a.cal})
    folder = Path(a.dir)
    folder.mkdir(parents=True, exist_ok=True)
    src = Path(a.header).read_text()

    def curves_at(t: float, bands) -> dict:
        h = folder / f"header_t{t:g}.spice"
        h.write_text(header_at(src, t))
        pts = [(b, KVCO, v) for b in bands for v in VC]
        res = curves.vco_points(h, Path(a.netlist), folder / f"t{t:g}", a.vdd, pts, "lock_range")
        return {(b, v): res[(b, KVCO, v)]["f_hz"] for b in bands for v in VC}

    try:
        cal = curves_at(a.cal, range(16))
        bands = {f: pick_band(cal, f) for f in BINS_HZ}
        tabs = {a.cal: cal}
        for t in temps:
            if t != a.cal:
                tabs[t] = curves_at(t, sorted(set(bands.values())))
        i_cal = temps.index(a.cal)
        lo_all, hi_all = temps[0], temps[-1]
        for f, b in bands.items():
            margins = []
            for t in temps:
                fs = [tabs[t][(b, v)] for v in VC]
                v = vctrl_for(f, fs)
                margins.append(margin(v, f, fs))
                print(f"vctrl_{f / 1e6:.0f}mhz_b{b}_t{t:g} = " + (f"{v:.4f}" if v is not None else "out"))
            lo, hi = edge(temps, margins, i_cal)
            print(f"lock_range_{f / 1e6:.0f}mhz_band = {b}")
            print(f"lock_range_{f / 1e6:.0f}mhz_c = {lo:.1f} .. {hi:.1f}")
            lo_all, hi_all = max(lo_all, lo), min(hi_all, hi)
        print(f"lock_range_all_low_c = {lo_all:.1f}")
        print(f"lock_range_all_high_c = {hi_all:.1f}")
    except (RuntimeError, RangeError, OSError) as exc:
        sys.stderr.write(f"lock_range: {exc}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
