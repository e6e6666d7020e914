#!/usr/bin/env python3
"""vco bench (signoff command bench): band range, band overlap, Kvco of each band and clk_out's duty cycle.

One scout point, then two decks side by side (python/ustapll/curves.py; bands 0..7 and 8..15, see DECKS): bias + vco
(vco_v2i, vco_ring) + clk_buf into 100 fF, ck and ckb loaded by the divider's and the drawn phase selector's clock
pins with its extracted wiring plus the wire between the blocks (curves.CK_LOAD etc.), the static code pins at
their levels through 1 kOhm, every band 0..15 at the default gain code (kvco 2) and vctrl 0.6, 0.9 and 1.2 V, at
the corner and temperature of $SIGNOFF_HEADER (signoff runs the band rows at -40 and 125 C). These 48 points are
what the figures read: the rows band_low, band_high and band_overlap read 0.6 and 1.2 V of every band, kvco_b<B>
and the table the three voltages, the duty cycle these 48 points. The tuning plot (plot_tuning) reads 32 more,
every band at 0.75 and 1.05 V (VCTRL_PLOT), so that it shows each band's curve (five points a band); no printed
figure reads them. They run in each deck after every point of the rows, so the rows' points run as before: in the
bench at tt (`nice -n 5 signoff sim signoff/ustapll.toml vco --corner tt --out DIR`, schematic, both temperatures,
the code before and after, 2026-12-22, one after the other), every printed figure at both temperatures the same
in every digit and each of the rows' points' waveform files byte for byte the same; the cost of the 32 points a
temperature: user + system CPU 157.7 s before and 261.6 s after (+66 %), wall 52.6 s and 86.2 s, the waveforms'
time points 86715 and 142053 (3 of the 64 new points fell short of their halt and were run again whole).

Why each run is as long as it is (curves.py): each point is its own transient from its operating point with one
ring node pulled low, 1 ns for the ring to start plus NSETTLE + NCOUNT + 2 = 14 cycles at GUESS_LOW = 0.85 of the
point's guessed frequency, at most a fiftieth of a cycle at GUESS_HIGH = 1.15 of the guess a step. The counted 8
cycles start at the 4th rising edge: in the bench's run at tt, -40 C (`signoff sim signoff/ustapll.toml vco
--corner tt`, schematic, before the code buffers were taken out) the first period was 0.4 to 4 % short of the
counted mean, the second within 0.2 %, every later one within the run's own period-to-period scatter (0.15 %);
the 2 extra cycles and GUESS_LOW hold the guess's error, which after the scout's scaling still reached -15 % there
(the slowest point ran at 0.8516 of its scaled guess; 0.97 to 1.06 at 125 C); a point outside its window is run
again (the "again" deck), which costs more than the margin. Each point after a deck's first halts once it holds
the edges that its measurement reads (curves.py's _run: a count of time points predicted from the points before
it, never resumed; a point that falls short is run again whole), so the margin is simulated only where the
prediction needs it, and every figure is the full run's to the last digit. The scout alone runs 14 cycles at
half its guess with a step of a fiftieth of a cycle at twice its guess (28 cycles, 100 steps a cycle), so that it
holds at every corner and temperature. CPU at tt (both temperatures, one after the other, `/usr/bin/time -v signoff
sim -j 1 signoff/ustapll.toml vco --corner tt`, user + system, the machine shared with other work): 759 s with kit
buffers on the code pins, a scout in each deck and every vector saved; 327 s with the pins at their levels through 1
kOhm, one scout and only ck and clk_out saved (curves.py's module text), every figure within the points' numerical
scatter (benches/vco/README.md); with the points halted once they hold what is read (the same command on the code
before and after, 2026-12-22, one after the other), 318 s before and 267 s after, the waveforms' time points 109607
and 89230 (-18.6 %; one point of the 96 fell short of its halt and was run again whole), each of the 69 printed
figures at both temperatures the same in every digit.
It prints, as `name = number`:

    band_fmin_ghz        band 0 at vctrl 0.6 V
    band_fmax_ghz        band 15 at vctrl 1.2 V
    band_overlap_pct     worst adjacent pair B, B+1: the intersection of their ranges over 0.6..1.2 V over band B's span,
                         (f(B, 1.2 V) - f(B+1, 0.6 V)) / (f(B, 1.2 V) - f(B, 0.6 V)) where bands rise with the code;
                         negative for a gap and for a band B+1 wholly below band B
    kvco_b<B>_mhz_per_v  least-squares slope of f against vctrl over the three points, band B
    duty_min_pct, duty_max_pct   clk_out's duty cycle (vdd/2 crossings), worst over bands and the three points
    f_b<B>_v<mV>_ghz     the table itself

It exits non-zero when the simulation or a measurement fails, or when a band's frequency does not rise with vctrl.

usage (signoff): build/venv/bin/python benches/vco/vco_bench.py
usage (by hand): build/venv/bin/python benches/vco/vco_bench.py --header H --netlist N --dir D --vdd 1.8
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
from ustapll import curves
from ustapll.benchenv import BenchError  # a figure of the bench cannot be computed from its table

BANDS = list(range(16))
VCTRL = (0.6, 0.9, 1.2)
# Points for the tuning plot alone (plot_tuning): no printed figure reads them. They run after every point of
# VCTRL in each deck, so each of those runs as before (module text: the cost).
VCTRL_PLOT = (0.75, 1.05)
KVCO = 2          # the logic's reset gain code


def _check_table(table: dict, bands, vcs) -> None:
    for b in bands:
        for v in vcs:
            if (b, v) not in table:
                raise BenchError(f"no frequency for band {b} at vctrl {v:g} V")
            f = table[(b, v)]
            if not isinstance(f, (int, float)) or isinstance(f, bool) or not math.isfinite(f) or f <= 0:
                raise BenchError(f"band {b} at vctrl {v:g} V: bad frequency {f!r}")
        fs = [table[(b, v)] for v in vcs]
        if any(b2 <= b1 for b1, b2 in zip(fs, fs[1:])):
            raise BenchError(f"band {b}: frequency does not rise with vctrl ({fs})")


def overlap_pct(f_lo_bottom: float, f_lo_top: float, f_hi_bottom: float, f_hi_top: float) -> float:
    """Overlap of band B+1's range with band B's, as a share (percent) of band B's span: the length of the two
    ranges' intersection, min(f_lo_top, f_hi_top) - max(f_lo_bottom, f_hi_bottom), over f_lo_top - f_lo_bottom.
    For bands that rise with the code this is (f_lo_top - f_hi_bottom) / span. Negative for a gap, and for a band
    B+1 that lies wholly below band B (the code no longer raising the frequency)."""
    span = f_lo_top - f_lo_bottom
    if not span > 0:
        raise BenchError(f"lower band span {span!r} is not positive")
    return 100.0 * (min(f_lo_top, f_hi_top) - max(f_lo_bottom, f_hi_bottom)) / span


def worst_overlap(table: dict, bands=BANDS, vcs=VCTRL) -> tuple[float, int]:
    """Smallest overlap (percent) over adjacent pairs, and the lower band of that pair."""
    _check_table(table, bands, vcs)
    lo, hi = vcs[0], vcs[-1]
    pairs = [(overlap_pct(table[(b, lo)], table[(b, hi)], table[(b + 1, lo)], table[(b + 1, hi)]), b)
             for b in bands[:-1]]
    if not pairs:
        raise BenchError("fewer than two bands")
    return min(pairs)


def slope(x, y) -> float:
    """Least-squares slope of y against x."""
    n = len(x)
    if n < 2 or len(y) != n:
        raise BenchError("slope needs two or more (x, y) pairs")
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((a - mx) ** 2 for a in x)
    if sxx <= 0:
        raise BenchError("slope: the x values are all equal")
    return sum((a - mx) * (b - my) for a, b in zip(x, y)) / sxx


def duty_range(duties) -> tuple[float, float]:
    """Lowest and highest duty cycle (percent); fails on an empty list or a value outside 0..100."""
    d = list(duties)
    if not d:
        raise BenchError("no duty cycle")
    for x in d:
        if not isinstance(x, (int, float)) or isinstance(x, bool) or not math.isfinite(x) or not 0 < x < 100:
            raise BenchError(f"bad duty cycle {x!r}")
    return min(d), max(d)


def figures(res: dict, bands=BANDS, vcs=VCTRL, kvco: int = KVCO) -> dict:
    """All printed figures from vco_points' result {(band, kvco, vctrl): {"f_hz", "duty_pct"}}."""
    table, duties = {}, []
    for b in bands:
        for v in vcs:
            p = res.get((b, kvco, v))
            if p is None or "f_hz" not in p or "duty_pct" not in p:
                raise BenchError(f"no result for band {b}, kvco {kvco}, vctrl {v:g} V")
            table[(b, v)] = p["f_hz"]
            duties.append(p["duty_pct"])
    ov, _ = worst_overlap(table, bands, vcs)
    out = {"band_fmin_ghz": table[(bands[0], vcs[0])] / 1e9,
           "band_fmax_ghz": table[(bands[-1], vcs[-1])] / 1e9,
           "band_overlap_pct": ov}
    for b in bands:
        out[f"kvco_b{b}_mhz_per_v"] = slope(list(vcs), [table[(b, v)] for v in vcs]) / 1e6
    out["duty_min_pct"], out["duty_max_pct"] = duty_range(duties)
    for b in bands:
        for v in vcs:
            out[f"f_b{b}_v{round(v * 1000)}_ghz"] = table[(b, v)] / 1e9
    return out


# The bands in DECKS decks side by side, each in a folder of its own under the run folder (vco_b0_7, vco_b8_15),
# one ngspice (one thread) each: every point is its own transient from its own operating point. The scout point
# (curves.SCOUT, band 8 at 0.9 V) runs once, first, in the run folder (curves.scout): its scale sizes both decks'
# windows and its result is band 8's 0.9 V point (the deck of bands 8..15 does not run it again), so the split
# changes no point's run. Two decks halve the bench's time when cores are free: in the faults check, where the V2I
# fault's reruns of points outside their first guess (the "again" decks) ended the check of the clean-clone CI of
# commit 72b6fee.
DECKS = 2


def band_groups(bands=BANDS, decks: int = DECKS) -> list[list[int]]:
    """`bands` in `decks` runs of consecutive bands, in order, as even as can be; every band in exactly one."""
    bands = list(bands)
    if isinstance(decks, bool) or not isinstance(decks, int) or not 1 <= decks <= len(bands):
        raise BenchError(f"cannot split {len(bands)} bands into {decks!r} decks")
    size, extra = divmod(len(bands), decks)
    out, i = [], 0
    for g in range(decks):
        k = size + (1 if g < extra else 0)
        out.append(bands[i:i + k])
        i += k
    return out


def measure(header: Path, netlist: Path, folder: Path, vdd: float, decks: int = DECKS, points_of=None,
            scout_of=None) -> dict:
    """Every band at VCTRL and gain code KVCO through curves.vco_points, the bands in `decks` decks side by side
    (band_groups), each in folder/vco_b<first>_<last>, after the one scout (curves.scout, in `folder`) whose scale
    sizes every deck and whose point, when measured, is not run again; the merged result. `points_of` and
    `scout_of` replace curves.vco_points and curves.scout (tests). A deck's failure is raised once both have
    ended."""
    run = points_of or curves.vco_points
    groups = band_groups(BANDS, decks)
    Path(folder).mkdir(parents=True, exist_ok=True)
    scale, sp, r = (scout_of or curves.scout)(header, netlist, folder, vdd, KVCO, "vco_bands")
    known = {sp: r} if r is not None else {}

    def one(group):
        pts = [(b, KVCO, v) for b in group for v in VCTRL] + [(b, KVCO, v) for b in group for v in VCTRL_PLOT]
        sub = Path(folder) / f"vco_b{group[0]}_{group[-1]}"
        sub.mkdir(parents=True, exist_ok=True)
        return run(header, netlist, sub, vdd, pts, "vco_bands", scale=scale,
                   known={p: x for p, x in known.items() if p in pts})

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        parts = list(pool.map(one, groups))
    res: dict = {}
    for part in parts:
        res.update(part)
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or "nan"))
    a = ap.parse_args(argv)
    if not (a.header and a.netlist and a.dir) or not math.isfinite(a.vdd):
        sys.stderr.write("vco_bench: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD "
                         "(or --header, --netlist, --dir, --vdd) are needed\n")
        return 2
    try:
        res = measure(Path(a.header), Path(a.netlist), Path(a.dir), a.vdd)
        figs = figures(res)
    except (RuntimeError, BenchError) as exc:
        sys.stderr.write(f"vco_bench: {exc}\n")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    plot_tuning(res, Path(a.dir) / "tuning.png", os.environ.get("SIGNOFF_CORNER", "?"),
                os.environ.get("SIGNOFF_TEMP", "?"))
    return 0


def plot_tuning(res: dict, path: Path, corner: str, temp: str, bands=BANDS,
                vcs=tuple(sorted(VCTRL + VCTRL_PLOT)), kvco: int = KVCO, run_label: str | None = None) -> None:
    """The tuning curves (every band at the points `vcs`, the rows' 0.6, 0.9 and 1.2 V and the plot's own 0.75 and
    1.05 V) as a PNG: each band in its own colour of one sequential map (band 0 dark, band 15 light; no colour
    twice), its number at the line's right end, the output range shaded, the run label (ustapll.runlabel; the
    bench's under signoff at `corner` and `temp` when not given, "?" for a corner that signoff did not set) under
    the axes. Fails (BenchError) when a point is missing from `res`."""
    from ustapll import runlabel
    where = (f"{corner}, {temp} C" if temp != "?" else corner) if corner != "?" else "not given"
    if run_label is None:
        made_by = (runlabel.bench("signoff/ustapll.toml", "vco", "benches/vco/vco_bench.py") if corner != "?"
                   else "benches/vco/vco_bench.py by hand (no $SIGNOFF_CORNER)")
        run_label = runlabel.label(made_by, where, "schematic")
    missing = [(b, v) for b in bands for v in vcs if (b, kvco, v) not in res]
    if missing:
        raise BenchError(f"tuning plot: no result for (band, vctrl) {missing[:4]}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 5.0), dpi=110)
    cmap = plt.get_cmap("viridis")
    ax.axhspan(0.800, 1.067, color="grey", alpha=0.15, lw=0)
    for i, b in enumerate(bands):
        f = [res[(b, kvco, v)]["f_hz"] / 1e9 for v in vcs]
        colour = cmap(0.88 * i / max(1, len(bands) - 1))
        ax.plot(vcs, f, marker="o", ms=2.5, lw=1.0, color=colour)
        ax.annotate(str(b), (vcs[-1], f[-1]), xytext=(4, 0), textcoords="offset points", va="center",
                    fontsize=7, color=colour)
    ax.set_xlim(vcs[0] - 0.03, vcs[-1] + 0.07)
    ax.set_xticks(vcs)
    ax.set_xlabel("vctrl (V); the rows read 0.6, 0.9 and 1.2 V")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"ustapll VCO tuning, bands 0..15 (number at the right end), gain code {kvco}, {where}\n"
                 "schematic; shaded: the output range 0.800..1.067 GHz", fontsize=8)
    ax.grid(True, lw=0.3)
    text = runlabel.wrap(run_label, 105)
    fig.text(0.01, 0.005, text, fontsize=6.5, ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.025 * (text.count("\n") + 1) + 0.005, 1, 1))
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
