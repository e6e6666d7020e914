#!/usr/bin/env python3
"""The signoff `pairing` bench: the static error that a slice's pairing with the wrong reference edge leaves at lock.

The vector PFD is four independent tri-state slices on one reference (analog/pfd.sp, analog/pll_core.sp). Nothing
makes them agree on which reference edge a channel edge belongs to: after a cycle slip one slice can stay a reference
edge apart from the other three, and the net charge per cycle then crosses zero with the restoring slope at about
-T/4 (one slice a reference edge behind: three pump DN for |off|, one UP for T + off) or +T/4 (one a reference edge
ahead: its DN lasts T - off), where the loop holds lock. This bench holds the four PFD slices, the four pump slices
and the bias as transistors (benches/pump/pairing.sp: the loop's edges and loads, cp held at 0.9 V) and starts them
in such a pairing:
  start "3-1"  channels 0..2 have their first edge in the first reference cycle at the offset, channel 3's first
               edge comes a period later (slice 3 takes the first reference edge alone);
  start "1-3"  channel 3 has one extra edge a period before the others' first (its slice pairs each channel edge
               with the next reference edge).
For each start: a grid of GRID_NS requested offsets (channel minus reference at the sources), then each bracket where
the net charge per cycle goes from below zero to zero or above bisected to 10 ps (python/ustapll/pairing.py bisect),
then the zero by linear interpolation on the pin offsets (the mean channel edge minus the reference edge at the PFD
pins); a bracket steeper than 3 x the ideal gain (4 x 10 uA = 0.040 fC/ps) is a step between pairings, not a zero
(pairing.crossing). Prints each start's zeros as notes and

    pairing_offset_ps = the largest magnitude over the starts and their zeros (ps)

once; the row pairing_static_error (signoff/parts/pump.toml) holds it to 150 ps, the specification's static phase
error before trim. A start without a restoring zero in the range is a note and a failure (exit 1), as is a failed
simulation or measurement.

Runs: one ngspice run a point, each in a folder of its own under $SIGNOFF_DIR (<start>_<offset>), at most MAXJOBS = 3
side by side, one thread each (`set num_threads=1`, .spiceinit); the grid's 20 points (10 a start), then the
brackets side by side, each bracket's halvings in turn (7 for a 1 ns bracket). The cost is counted by runs: 20 grid
runs and 7 a bracket, 41 runs at tt on today's circuit (three brackets).
Why 1 ns steps: a zero lies in a stretch of one pairing, whose charge rises at the PFD's gain (0.040 fC/ps). The
pairing zeros at +-T/4 lie in stretches that reach from an end of the grid to within 1.5 ns of zero (at tt: start
3-1 keeps slice 3 a reference edge behind up to a pin offset between -0.54 and +0.46 ns, start 1-3 keeps it one
ahead from between +0.46 and +1.46 ns), each several steps long; the zero of the common pairing near 0 ps lies in one
from -T/2 to +T/2 when every slice takes the same reference edge (as after the four slices' shared reset). A zero
within one step of a downward step between pairings can hide (python/ustapll/pairing.py's header): at tt start 3-1
falls back to the common pairing too close to that pairing's zero (+16 ps) for the grid to bracket it there, and at
ff (one point by hand, below) start 1-3 still holds slice 3 ahead at +0.46 ns, so its grid does not bracket it either;
the figure, the largest magnitude, is the same.

Figures (transistors, schematic):
  `USTAPLL_NGSPICE_STORE=off signoff sim signoff/ustapll.toml pairing --corner tt --out /tmp/pairing_tt_before`
  (tt, 1.8 V, 27 C; the circuit of four independent PFD slices; the machine shared with other work):
    start 3-1  restoring zero at -2478.5 ps (slope 0.0402 fC/ps), each slice's UP minus DN per cycle there
               -2.50 / -2.50 / -2.50 / +7.49 ns (three slices DN, slice 3 UP from reference edge k to channel
               edge k + 1)
    start 1-3  restoring zeros at +16.2 ps (the common pairing: every slice +0.00 ns; slope 0.0579 fC/ps) and at
               +2488.3 ps (+2.47 / +2.47 / +2.47 / -7.52 ns; slope 0.0401 fC/ps)
    pairing_offset_ps = 2488 (the row pairing_static_error, at most 150 ps: missed)
    41 ngspice runs (20 grid points, 3 brackets of 7 halvings), 639 s of ngspice CPU (9 to 21 s a run), 223 s of
    wall time for the bench (signoff sim: 3 min 44 s wall, 632 s user and 10 s system CPU, /usr/bin/time -v).
    Grid (pin offset, net charge per cycle): 3-1 -4539 / -3539 / -2539 / -1539 / -539 ps: -82.7 / -42.6 / -2.4 /
    +37.7 / +77.8 fC, then the common pairing at +461 .. +4461 ps: +19.5 .. +179.9 fC; 1-3 the common pairing at
    -4539 .. +461 ps: -183.4 .. +19.5 fC, then +1461 / +2461 / +3461 / +4461 ps: -41.2 / -1.1 / +39.0 / +79.2 fC
    (the tt run's table: tests/cases/pairing/points_tt.txt). The pins' skew (channel minus reference at the pins
    less the request at the sources) -39 ps. The same command again with this code (--out /tmp/pairing_tt_final;
    only comments, names and the run folders' .spiceinit had changed): the same table in every digit written, the
    same notes; 585 s of ngspice CPU (11 to 21 s a run), 211 s of wall time for the bench (signoff sim: 3 min 32 s
    wall, 580 s user and 8 s system CPU).
  One point a run by hand (Bench.run with python/ustapll/corner_header.py's header and the three leaves, schematic):
    ss (1.71 V, 125 C), start 3-1 at -2.5 ns requested: pin offset -2544.9 ps, -1.93 fC, slices -2.58 / -2.58 /
    -2.58 / +7.42 ns, 15.5 s of ngspice CPU; start 1-3 at -4.5 ns: -4544.9 ps, -159.2 fC, 17.6 s. ff (1.89 V,
    -40 C), start 3-1 at -2.5 ns: -2537.3 ps, -2.84 fC, slices -2.56 / -2.56 / -2.56 / +7.44 ns, 15.2 s; start 1-3
    at +0.5 ns: +462.3 ps, -96.1 fC, slices +0.45 / +0.45 / +0.45 / -9.55 ns (slice 3 still a reference edge ahead),
    16.7 s.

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
GRID_NS = tuple(-4.5 + k for k in range(10))      # -4.5, -3.5, ..., +4.5 ns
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
    jobs = [(s, x * 1e-9) for s in starts for x in GRID_NS]
    pts = pool_map(lambda sx: bench.run(*sx), jobs)
    grid = {s: [p for (s2, _), p in zip(jobs, pts) if s2 == s] for s in starts}
    table = [f"# pairing bench, corner {corner}: start, requested offset (ps), pin offset (ps), net charge per "
             "cycle (fC), each slice's UP minus DN time per cycle (ns)"]
    for s in starts:
        for p in grid[s]:
            table.append(f"grid {s} {p.request * 1e12:.3f} {p.offset * 1e12:.3f} {p.charge * 1e15:.5f} "
                         f"{fmt_slices(p)}")
    brackets = [(s, lo, hi) for s in starts for lo, hi in pairing.restoring_brackets(grid[s])]

    def halve(item):
        s, lo, hi = item
        return pairing.bisect(lambda x: bench.run(s, x), lo, hi)

    done = pool_map(halve, brackets)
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
                         f"{(hi.offset - lo.offset) * 1e12:.1f} ps after {steps} halvings, above "
                         f"{pairing.JUMP_FACTOR:g} x {pairing.GAIN_IDEAL * 1e-12 * 1e15:.3g} fC/ps)")
            continue
        zeros[s].append(z)
        notes.append(f"note: start {s}: restoring zero at {z * 1e12:+.1f} ps (pin offset, channel minus reference), "
                     f"slope {slope * 1e-12 * 1e15:.4f} fC/ps over {(hi.offset - lo.offset) * 1e12:.1f} ps after "
                     f"{steps} halvings; each slice's UP minus DN per cycle there {fmt_slices(hi)} ns")
    (folder / "pairing_points.txt").write_text("\n".join(table) + "\n")
    for s in starts:
        if not zeros[s]:
            notes.append(f"note: start {s}: no restoring zero between {GRID_NS[0]:+g} and {GRID_NS[-1]:+g} ns: the "
                         "check cannot decide")
    cpu = sum(r[1] for r in bench.runs)
    walls = [r[2] for r in bench.runs]
    notes.append(f"note: {len(bench.runs)} ngspice runs ({len(jobs)} grid points, {len(bench.runs) - len(jobs)} "
                 f"halvings), {cpu:.0f} s of ngspice CPU ({min(walls):.0f} to {max(walls):.0f} s a run), "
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
