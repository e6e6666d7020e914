#!/usr/bin/env python3
"""The signoff `pairing` bench: the static error that a slice's pairing with the wrong reference edge would leave at
lock.

The vector PFD is four tri-state slices on one reference with one shared reset (analog/pfd.sp, analog/pfd_reset.sp,
analog/pll_core.sp): every slice's UP and DN stay high until the last of the five edges, then all fall together. A
slice that stayed a reference edge apart from the other three would make the net charge per cycle cross zero with
the restoring slope at about -T/4 (one slice a reference edge behind: three pump DN for |off|, one UP for T + off) or
+T/4 (one a reference edge ahead: its DN lasts T - off), where a loop would hold lock. This bench holds the four PFD
slices, their reset, the four pump slices and the bias as transistors (benches/pump/pairing.sp: the loop's edges and
loads, cp held at 0.9 V) and starts them in such a pairing:
  start "3-1"  channels 0..2 have their first edge in the first reference cycle at the offset, channel 3's first
               edge comes a period later (slice 3 takes the first reference edge alone);
  start "1-3"  channel 3 has one extra edge a period before the others' first (its slice pairs each channel edge
               with the next reference edge).
For each start: the grid python/ustapll/pairing.py grid() of requested offsets (channel minus reference at the
sources: 1 ns steps at +-1.5 .. +-4.5 ns, 0.15 ns steps over -0.6 .. +0.6 ns, 17 points), then each bracket where
the net charge per cycle goes from below zero to zero or above narrowed by pairing.refine (a middle run on the
chord of the bracket within 0.25 fC is one straight line, one pairing: its zero is interpolated on the half that
holds it; else halved again, down to 10 ps), then the zero by linear interpolation on the pin offsets (the mean
channel edge minus the reference edge at the PFD pins); a bracket steeper than 3 x the ideal gain
(4 x 10 uA = 0.040 fC/ps) is a step between pairings, not a zero (pairing.crossing). Prints each start's zeros as
notes and

    pairing_offset_ps = the largest magnitude over the starts and their zeros (ps)

once; the row pairing_static_error (signoff/parts/pump.toml) holds it to 150 ps, the specification's static phase
error before trim. A start without a restoring zero in the range is a note and a failure (exit 1), as is a failed
simulation or measurement.

Runs: one ngspice run a point, each in a folder of its own under $SIGNOFF_DIR (<start>_<offset>), at most MAXJOBS = 3
side by side, one thread each (`set num_threads=1`, .spiceinit); the grid's 34 points (17 a start), then the
brackets side by side, each bracket's runs in turn (one where the charge is straight, as at every corner below; up
to 4 halvings for a 0.15 ns bracket that holds a step). The cost is counted by runs: 34 grid runs and one a zero.
Why this grid: the first shared reset leaves the four slices in one consistent pairing, and a pairing changes only
where an edge comes within the reset's window of another (from the last edge until the slices take an edge again:
the overlap, 0.26 to 0.44 ns over the corners, and the release), so away from the reference edge a pairing holds
over long stretches, which 1 ns steps sample several times. Near it a stretch is short: start 3-1 keeps every
slice on reference edge k with channel edge k + 1 (UP for T + off on all four, +190 to +441 fC) while its channels
lead by more than that window, and then steps down to the common pairing, whose restoring zero lies near 0; the
stretch from the step to the zero is about as long as that window and at least the overlap, and the 0.15 ns steps
within 0.6 ns of the reference edge put points on both sides of the zero inside it. In the runs below start 3-1's
step lies between -837 and -639 ps (pin offsets) at tt (with the run by hand), between -1545 and -645 ps at ss and
between -636 and -537 ps at ff (with the run by hand), and 4 to 5 dense points fall between it and the zero; a 1 ns
grid (-4.5 .. +4.5 ns) has one point there, -0.5 ns requested (pin -537 ps at ff, within 0.1 ns of the step).
Start 1-3 stays in the common pairing at every grid point of every corner, its charge within 0.02 fC of start
3-1's where both are in it up to +2.46 ns and within 1.2 fC beyond: on this circuit it gives the same zero and
checks that the start a reference edge ahead falls back as well; it costs half the runs.

Figures (transistors, schematic):
  `USTAPLL_NGSPICE_STORE=off signoff sim signoff/ustapll.toml pairing --corner C` (development runs), one
  corner at a time (the machine shared with other work); the tables: tests/cases/pairing/points_C.txt.
    corner              zero 3-1   zero 1-3   slope          pairing_offset_ps   runs   ngspice CPU   a run      wall
    tt (1.8 V, 27 C)    +4.3 ps    +4.5 ps    0.0419 fC/ps   4.473               36     522 s         10..21 s   188 s
    ss (1.71 V, 125 C)  -0.6 ps    -0.4 ps    0.0366 fC/ps   0.6229              36     473 s         11..18 s   171 s
    ff (1.89 V, -40 C)  +2.2 ps    +2.3 ps    0.0488 fC/ps   2.349               36     641 s         12..26 s   230 s
  (the row pairing_static_error, at most 150 ps: met at every corner). Each zero in the common pairing (every
  slice's UP minus DN per cycle there +0.01 / +0.00 / +0.02 ns at tt / ss / ff), one per start, from the grid's
  bracket 0 .. +150 ps requested (pin offsets -39 .. +111 ps at tt) after one run at +75 ps, which lay 0.085 /
  0.053 / 0.093 fC from the chord at tt / ss / ff (start 3-1). runs: 34 grid points and one a bracket; a run: each
  run's wall time (one thread); wall: the bench's own, as its last note prints it; signoff sim took 3 min 8 s /
  2 min 52 s / 3 min 51 s of wall time and 517 / 469 / 636 s of user, 7 / 7 / 8 s of system CPU (/usr/bin/time -v).
  The pins' skew (channel minus reference at the pins less the request at the sources) -39 / -45 / -37 ps.
  One point a run by hand (Bench.run with python/ustapll/corner_header.py's header and the four leaves, schematic):
    tt, start 3-1 at -0.8 ns requested: pin offset -836.8 ps, +366.8 fC, every slice +9.11 ns (slipped); at
    -0.6 ns: -639.0 ps, -25.73 fC, every slice -0.66 ns (common), as the grid's run.
    ff, start 3-1 at -0.5 ns: -537.3 ps, -25.45 fC, every slice -0.55 ns (common).

Environment: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER, $SIGNOFF_VDD (signoff sets them);
$PDK_ROOT for the kit's standard cells. Usage: signoff runs it from the project's root,
    signoff sim signoff/ustapll.toml pairing --corner tt
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ustapll import benchenv, measure, pairing, wave

DECK = Path(__file__).resolve().parent / "pairing.sp"
MAXJOBS = 3
GRID = pairing.grid()                             # requested offsets (s): python/ustapll/pairing.py GRID
CP_V = 0.9                                        # pairing.sp's Vcp
BAD = re.compile(r"(^|\s)(error|Error|ERROR)\b|doAnalyses|Timestep too small|simulation\(s\) aborted|"
                 r"failed to load|[Cc]annot open|[Cc]ould not find|no such vector|unknown subckt")


def env(name: str) -> str:
    return benchenv.env(name, "signoff sim signoff/ustapll.toml pairing --corner tt")


class Bench:
    """The run folder with its include file; run() is one point, in a folder of its own."""

    def __init__(self, header: Path, netlist: Path, folder: Path, vdd: float):
        for p in (header, netlist, DECK):
            if not p.is_file():
                raise benchenv.BenchError(f"missing file {p}")
        htxt = header.read_text()
        m = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", htxt, re.M)
        if not m or abs(float(m.group(1)) - vdd) > 1e-9:
            raise benchenv.BenchError(f"the header {header} does not set .param vdd = {vdd}")
        self.vdd, self.folder = vdd, folder
        self.kit = measure.kit_cells()
        if not self.kit.is_file():
            raise benchenv.BenchError(f"missing file {self.kit}")
        folder.mkdir(parents=True, exist_ok=True)
        self.include = "\n".join(["* written by benches/pump/pairing.py: the corner, the leaves, the kit's cells",
                                  f".include {header.resolve()}", f".include {netlist.resolve()}",
                                  f".include {self.kit}"]) + "\n"
        self.lock = threading.Lock()
        self.runs: list[tuple[str, float, float]] = []     # (folder, ngspice CPU s, wall s)

    def run(self, start: str, request: float) -> pairing.Point:
        sched = pairing.schedule(start, request)
        tag = "m" if request < 0 else "p"
        name = f"s{start.replace('-', '')}_{tag}{abs(request) * 1e12:07.1f}ps".replace(".", "p")
        work = self.folder / name
        if work.exists():
            raise benchenv.BenchError(f"{work} exists: the same point twice")
        work.mkdir()
        shutil.copy(DECK, work / DECK.name)
        (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
        (work / "pairing_include.sp").write_text(self.include)
        (work / "pairing_params.sp").write_text(
            "* written by benches/pump/pairing.py: this run's length (python/ustapll/pairing.py schedule)\n"
            f".csparam tstop={sched.t_stop:.6g}\n")
        src = [f"* written by benches/pump/pairing.py: start {start}, requested offset {request * 1e12:.3f} ps",
               f"Vrs rsrc 0 {pairing.source_pwl(self.vdd, sched.ref)}"]
        src += [f"Vcs{j} cs{j} 0 {pairing.source_pwl(self.vdd, sched.ch[j])}" for j in range(pairing.N_SLICES)]
        (work / "pairing_src.sp").write_text("\n".join(src) + "\n")
        log = work / "pairing.log"
        t0 = time.monotonic()
        with open(log, "w") as fh:
            proc = subprocess.Popen(["ngspice", "-b", DECK.name], cwd=work, stdout=fh, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - t0
        with self.lock:
            self.runs.append((name, usage.ru_utime + usage.ru_stime, wall))
        out = log.read_text()
        bad = [ln for ln in out.splitlines() if BAD.search(ln) and "Warning" not in ln]
        if proc.returncode != 0 or bad or not measure.rows(out, "done"):
            tail = "\n".join(bad[:5] or out.splitlines()[-10:])
            raise benchenv.BenchError(f"ngspice failed on {work / DECK.name} (exit {proc.returncode}):\n{tail}")
        w = wave.read_wrdata(work / "pairing_wave.txt")
        n = range(pairing.N_SLICES)
        return pairing.point(w.time, w["v(ref)"], [w[f"v(ch{j})"] for j in n], w["i(vcp)"],
                             [w[f"v(up{j})"] for j in n], [w[f"v(dn{j})"] for j in n], self.vdd, sched)


def pool_map(fn, items):
    """fn over items, at most MAXJOBS at a time; every item runs, then the first failure is raised."""
    with ThreadPoolExecutor(MAXJOBS) as ex:
        futs = [ex.submit(fn, it) for it in items]
        errs = [f.exception() for f in futs]
    for e in errs:
        if e is not None:
            raise e
    return [f.result() for f in futs]


def fmt_slices(p: pairing.Point) -> str:
    return " / ".join(f"{x * 1e9:+.2f}" for x in p.slices)


def main() -> int:
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    try:
        vdd = float(env("SIGNOFF_VDD"))
    except ValueError:
        raise benchenv.BenchError(f"$SIGNOFF_VDD is {os.environ.get('SIGNOFF_VDD')!r}, not a number") from None
    bench = Bench(header, netlist, folder, vdd)
    t_start = time.monotonic()
    starts = pairing.STARTS
    jobs = [(s, x) for s in starts for x in GRID]
    pts = pool_map(lambda sx: bench.run(*sx), jobs)
    grid = {s: [p for (s2, _), p in zip(jobs, pts) if s2 == s] for s in starts}
    table = [f"# pairing bench, corner {corner}: start, requested offset (ps), pin offset (ps), net charge per "
             "cycle (fC), each slice's UP minus DN time per cycle (ns)"]
    for s in starts:
        for p in grid[s]:
            table.append(f"grid {s} {p.request * 1e12:.3f} {p.offset * 1e12:.3f} {p.charge * 1e15:.5f} "
                         f"{fmt_slices(p)}")
    brackets = [(s, lo, hi) for s in starts for lo, hi in pairing.restoring_brackets(grid[s])]

    def narrow(item):
        s, lo, hi = item
        return pairing.refine(lambda x: bench.run(s, x), lo, hi)

    done = pool_map(narrow, brackets)
    zeros: dict[str, list[float]] = {s: [] for s in starts}
    notes = []
    for (s, lo0, hi0), (lo, hi, steps) in zip(brackets, done):
        z = pairing.crossing(lo, hi)
        slope = pairing.slope(lo, hi)
        table.append(f"bracket {s} {lo.request * 1e12:.3f} {lo.offset * 1e12:.3f} {lo.charge * 1e15:.5f} "
                     f"{fmt_slices(lo)} | {hi.request * 1e12:.3f} {hi.offset * 1e12:.3f} {hi.charge * 1e15:.5f} "
                     f"{fmt_slices(hi)}")
        if z is None:
            notes.append(f"note: start {s}: the bracket {lo0.offset * 1e12:.0f}..{hi0.offset * 1e12:.0f} ps is a step "
                         f"between pairings, not a zero (slope {slope * 1e-12 * 1e15:.3g} fC/ps over "
                         f"{(hi.offset - lo.offset) * 1e12:.1f} ps after {steps} runs, above "
                         f"{pairing.JUMP_FACTOR:g} x {pairing.GAIN_IDEAL * 1e-12 * 1e15:.3g} fC/ps)")
            continue
        zeros[s].append(z)
        notes.append(f"note: start {s}: restoring zero at {z * 1e12:+.1f} ps (pin offset, channel minus reference), "
                     f"slope {slope * 1e-12 * 1e15:.4f} fC/ps over {(hi.offset - lo.offset) * 1e12:.1f} ps after "
                     f"{steps} runs; each slice's UP minus DN per cycle there {fmt_slices(hi)} ns")
    (folder / "pairing_points.txt").write_text("\n".join(table) + "\n")
    for s in starts:
        if not zeros[s]:
            notes.append(f"note: start {s}: no restoring zero between {GRID[0] * 1e9:+g} and {GRID[-1] * 1e9:+g} ns: "
                         "the check cannot decide")
    cpu = sum(r[1] for r in bench.runs)
    walls = [r[2] for r in bench.runs]
    notes.append(f"note: {len(bench.runs)} ngspice runs ({len(jobs)} grid points, {len(bench.runs) - len(jobs)} "
                 f"in the brackets), {cpu:.0f} s of ngspice CPU ({min(walls):.0f} to {max(walls):.0f} s a run), "
                 f"{time.monotonic() - t_start:.0f} s wall, at most {MAXJOBS} side by side")
    print("\n".join(notes))
    sys.stdout.flush()
    w = pairing.worst(zeros)          # PairingError when a start has no zero
    print(f"pairing_offset_ps = {w * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (benchenv.BenchError, pairing.PairingError, measure.MeasureError, wave.WaveError, OSError) as exc:
        print(f"pairing bench: {exc}", file=sys.stderr)
        sys.exit(1)
