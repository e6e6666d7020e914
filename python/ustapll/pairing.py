"""The pairing bench's measurement (benches/pump/pairing.py): which reference edge each PFD slice pairs its channel
edge with, seen as the net pump charge per reference cycle against the channel offset.

The vector PFD is four tri-state slices on one reference with one shared reset (analog/pfd_reset.sp): every slice's
UP and DN stay high until the last of the five edges (the reference and the four channels), then all fall together.
A slice that paired its channel edge with a reference edge apart from the other three's would pump for nearly a
whole period each cycle: three slices DN for |off| (channels early, off < 0) and one UP from reference edge k to its
channel edge k + 1, for T + off, give I/4 (3 off + T + off) = I/4 (4 off + T) a cycle, zero at off = -T/4 with the
PFD's restoring slope, a lock a quarter period off. The bench starts the slices in such a pairing (schedule: start
"3-1", channel 3's first edge a period late; start "1-3", channel 3 one extra edge a period early) and finds every
offset at which the net charge crosses zero with a restoring slope.

With the shared reset the first reset leaves all four slices in one of two consistent pairings:
  the common one   reference edge k with channel edge k on every slice: 4 I_slice off a cycle, the restoring zero
                   near 0 (the PFD's static offset);
  the slipped one  reference edge k with channel edge k + 1 on every slice (channels early): UP for T + off on all
                   four, 4 I_slice (T + off) a cycle, large and positive, no zero within -T/2..+T/2. It holds only
                   while the channels lead by more than the time from the last channel edge until the slices take
                   a reference edge again (the reset's overlap, 0.26 to 0.44 ns over the corners, and its release):
                   closer, the reference edge comes during the reset and is lost, and the common pairing follows.
Start 3-1 goes to the slipped pairing when its channels lead by more than that time, so its charge steps down from
large positive to small negative there and then rises through zero near 0: its restoring zero lies in a stretch
that begins at the step, as little as the overlap to the left of 0.

What is here (known-answer tests: tests/test_pairing.py):
  schedule(start, request)   the source edge times of the reference and the four channels for one run (the pins
                             rise on them), and the run's length.
  grid()                     the requested offsets of each start's first runs (GRID below).
  point(...)                 one run's waveforms to a Point: the pin offset (the mean channel edge minus the
                             reference edge over the counted cycles, each channel's edge paired with the reference
                             edge it was scheduled against), the net charge per reference cycle into the held cp
                             (measure.charge_per_cycle over a window of one period centred on each counted
                             reference edge; the counted cycles must agree, measure.settled_mean), and each slice's
                             UP minus DN high time per cycle (which slice pumps how long: the pairing itself).
  restoring_brackets(points) neighbouring points of a grid whose charge goes from below zero to zero or above.
  refine(measure, lo, hi)    narrows a bracket until its charge is one straight line (LINE rule below), else halves
                             it (in the requested offset) down to BISECT_TOL, at most BISECT_MAX runs.
  crossing(lo, hi)           the zero by linear interpolation between the bracket's two points (their pin
                             offsets), or None when the bracket is a jump between two pairings (JUMP rule below).
  worst(zeros)               the largest magnitude over every start's zeros; a start without one fails.

GRID: a pairing changes only where an edge comes within the reset's window of another (from the last edge until the
slices take an edge again: the overlap and the release; start 3-1's step lies 0.64 to 0.84 ns from the reference
edge at tt, benches/pump/pairing.py's header), so stretches of one pairing that reach beyond that window run on to
the grid's ends (+-T/2), and 1 ns steps there (GRID_COARSE_NS: +-1.5 .. +-4.5 ns) sample each of them several
times. Within DENSE_HALF = 0.6 ns of the reference edge a stretch can be as short as the reset's overlap (start
3-1's, from the step to the zero near 0): there the grid steps by DENSE_STEP = 0.15 ns, under the shortest overlap
(0.26 ns, ff), so that a zero that lies that far inside its stretch has a grid point on each side within the
stretch.

The LINE rule: within one pairing the charge is linear in the offset (the PFD has no dead zone: analog/pfd.sp's
deviation from a straight line is within 0.09 fC a slice over +-300 ps). A bracket whose middle run lies within
LINE_TOL = 0.25 fC of the chord of its two ends (6 ps of offset at the PFD's gain), and whose chord is no steeper
than the JUMP rule allows, is one straight line: its zero is interpolated on the half that holds it (one extra run).
Else the bracket is halved again, towards BISECT_TOL = 10 ps.

The JUMP rule: within one pairing the charge rises with the offset at the PFD's gain, the whole pump current
(each of the four slices adds its slice current times the offset): GAIN_IDEAL = 4 x 10 uA = 0.040 fC/ps at the
bench's cptrim 8 (analog/bias.sp: 10 uA (4 + C)/12 a slice; the corners' slice currents, 8.6 to 12.3 uA, give 0.034
to 0.049 fC/ps). Where a bracket's slope, after refinement, is above JUMP_FACTOR = 3 times GAIN_IDEAL
(0.12 fC/ps), the charge has stepped from one pairing to another inside the bracket (a step of one to four slice
currents times a period, 100 to 400 fC, over 10 ps is 10 to 40 fC/ps): no offset holds the charge at zero there, so
it is not a zero. A bracket that holds such a step fails the LINE rule (its middle run lies on one side of the step,
tens of fC off the chord, and the chord is steep), so it is halved down to BISECT_TOL.
"""
from __future__ import annotations

import dataclasses
import math

import numpy as np

from ustapll import measure, wave

T_REF = 10e-9                 # the reference period, 100 MHz
N_SLICES = 4
STARTS = ("3-1", "1-3")       # which pairing the run starts in (schedule)
N_SKIP = 2                    # reference cycles not counted (the start's pairing settles within them)
N_COUNT = 2                   # counted cycles, which must agree (measure.settled_mean)
T_FIRST = 1e-9                # the earliest source edge of a run
TAIL = 1e-9                   # the run goes on this long past half a period after the last reference edge
SOURCE_EDGE = 100e-12         # the sources' linear edges (the loop's reference pwl)
I_SLICE_NOMINAL = 10e-6       # one pump slice at cptrim 8 (analog/bias.sp)
GAIN_IDEAL = N_SLICES * I_SLICE_NOMINAL   # C per s of offset: 40 uA = 0.040 fC/ps
JUMP_FACTOR = 3.0
LINE_TOL = 0.25e-15           # a middle run this close to its bracket's chord: one straight line (refine)
BISECT_TOL = 10e-12           # else a bracket is halved until its requested offsets lie this close
BISECT_MAX = 12               # and never more often than this (a 1 ns bracket takes 7 halvings)
GRID_COARSE_NS = (-4.5, -3.5, -2.5, -1.5, 1.5, 2.5, 3.5, 4.5)   # requested offsets away from the reference edge
DENSE_HALF = 0.6e-9           # and every DENSE_STEP within this of it (grid)
DENSE_STEP = 0.15e-9
PIN_TOL = 100e-12             # a channel's pin offset may stray from the request by this (the paths' skew)
PIN_MOVE = 2e-12              # and move between the counted cycles by this


class PairingError(RuntimeError):
    """A schedule, a run's waveforms or a set of points that the measurement cannot use."""


def _finite(x, what: str) -> float:
    if isinstance(x, bool):
        raise PairingError(f"{what} is {x!r}, not a number")
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise PairingError(f"{what} is {x!r}, not a number") from None
    if not math.isfinite(v):
        raise PairingError(f"{what} is {v}, not a finite number")
    return v


# ---------------------------------------------------------------------------------------------------------------
# The stimulus
# ---------------------------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Schedule:
    """The source edge times of one run (each pin rises on its source's falling edge, at these times plus its
    path's delay): `ref` the reference's N_SKIP + N_COUNT edges, `ch` each channel's, `t_stop` the run's end."""
    start: str
    request: float
    ref: np.ndarray
    ch: tuple
    t_stop: float

    def paired(self, j: int, k: int) -> int:
        """The index of channel j's edge that the schedule pairs with reference edge k (at ref[k] + request)."""
        want = self.ref[k] + self.request
        idx = np.flatnonzero(np.abs(self.ch[j] - want) < 1e-15)
        if idx.size != 1:
            raise PairingError(f"channel {j} has no edge scheduled against reference edge {k}")
        return int(idx[0])


def schedule(start: str, request: float, period: float = T_REF) -> Schedule:
    """The edges of one run at the requested offset (channel minus reference, s; |request| < period/2):
    reference edges k = 0 .. N_SKIP + N_COUNT - 1 a period apart; channels 0..2 at each reference edge plus the
    request; channel 3 the same, except that start "3-1" leaves out its first edge (slice 3 takes the first reference
    edge alone) and start "1-3" adds one a period before its first (slice 3 pairs each channel edge with the next
    reference edge). Every edge is moved so that the earliest is at T_FIRST; the run stops TAIL after the last
    counted window (half a period after the last reference edge)."""
    if start not in STARTS:
        raise PairingError(f"start {start!r}: one of {', '.join(STARTS)}")
    request = _finite(request, "the requested offset")
    period = _finite(period, "the period")
    if not period > 0 or not abs(request) < period / 2:
        raise PairingError(f"the requested offset {request:g} s must lie within half a period ({period:g} s)")
    n = N_SKIP + N_COUNT
    ref = np.arange(n) * period
    ch = [ref + request for _ in range(N_SLICES)]
    if start == "3-1":
        ch[3] = ch[3][1:]
    else:
        ch[3] = np.concatenate(([request - period], ch[3]))
    shift = T_FIRST - min(float(ref[0]), min(float(c[0]) for c in ch))
    ref = ref + shift
    ch = tuple(c + shift for c in ch)
    return Schedule(start, request, ref, ch, float(ref[-1] + period / 2 + TAIL))


def source_pwl(vdd: float, edges, period: float = T_REF) -> str:
    """A source's pwl (before its kit inverter) with falling edges centred on `edges`: measure.pfd_reference's
    waveform (it starts high, the pin low), with no delay."""
    try:
        return measure.pfd_reference(vdd, edges, period, SOURCE_EDGE, delay="0")
    except measure.MeasureError as e:
        raise PairingError(str(e)) from None


def grid(coarse_ns=GRID_COARSE_NS, dense_half: float = DENSE_HALF, dense_step: float = DENSE_STEP,
         period: float = T_REF) -> tuple:
    """The requested offsets (s) of each start's first runs, rising: the coarse points (ns) and every dense_step
    from -dense_half to +dense_half (the module's GRID). Every offset within half a period; PairingError for a
    step that is not positive, a dense half below a step, or a coarse point inside the dense range."""
    dense_half, dense_step = _finite(dense_half, "the dense half"), _finite(dense_step, "the dense step")
    period = _finite(period, "the period")
    if not (dense_step > 0 and dense_half >= dense_step and period > 0):
        raise PairingError(f"dense step {dense_step:g} s and half {dense_half:g} s: the step positive, the half "
                           "at least one step")
    n = int(round(dense_half / dense_step))
    if abs(n * dense_step - dense_half) > 1e-15:
        raise PairingError(f"the dense half {dense_half:g} s is not a whole number of steps {dense_step:g} s")
    dense = [k * dense_step for k in range(-n, n + 1)]
    coarse = [_finite(x, "a coarse point") * 1e-9 for x in coarse_ns]
    if any(abs(x) <= dense_half for x in coarse):
        raise PairingError(f"a coarse point lies within the dense range +-{dense_half:g} s")
    pts = sorted(coarse + dense)
    if any(not abs(x) < period / 2 for x in pts) or len(set(pts)) != len(pts):
        raise PairingError("the grid's offsets must be distinct and within half a period")
    return tuple(round(x, 15) for x in pts)


# ---------------------------------------------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    """One run: the requested offset, the pin offset (mean channel edge minus reference edge, s), the net charge
    per reference cycle into cp (C, UP positive) and each slice's UP minus DN high time per cycle (s)."""
    request: float
    offset: float
    charge: float
    slices: tuple = ()


def high_time(t, v, threshold: float, t0: float, t1: float) -> float:
    """Time within [t0, t1] that v (piecewise linear between the samples) spends above `threshold`."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not (t[0] <= t0 < t1 <= t[-1]):
        raise PairingError(f"high_time: the window {t0:g}..{t1:g} s is not inside the samples")
    inner = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inner], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inner], [np.interp(t1, t, v)])) - threshold
    dt = np.diff(tt)
    a, b = vv[:-1], vv[1:]
    both = (a > 0) & (b > 0)
    cross = (a > 0) != (b > 0)
    frac = np.zeros_like(dt)
    frac[both] = 1.0
    c = cross
    # the part of a crossing segment above the threshold: the share from the crossing to the high end
    frac[c] = np.where(a[c] > 0, a[c], b[c]) / np.abs(b[c] - a[c])
    return float(np.sum(frac * dt))


def point(t, v_ref, v_chs, i_cp, v_ups, v_dns, vdd: float, sched: Schedule, period: float = T_REF) -> Point:
    """The Point of one run with the schedule `sched` (waveforms: the reference pin, the four channel pins, the
    current into the source that holds cp, each slice's up and dn). Every pin must show exactly its scheduled
    rising edges; each channel's pin offset against the reference edge it is scheduled against must lie within
    PIN_TOL of the request and move by at most PIN_MOVE over the counted cycles; the counted cycles' charges
    must agree (measure.settled_mean). PairingError otherwise."""
    vdd = _finite(vdd, "vdd")
    if not vdd > 0:
        raise PairingError(f"vdd {vdd:g} V")
    if not (len(v_chs) == len(v_ups) == len(v_dns) == N_SLICES):
        raise PairingError(f"{N_SLICES} channels, ups and dns are needed")
    t = np.asarray(t, float)
    sigs = [v_ref, *v_chs, i_cp, *v_ups, *v_dns]
    arrs = [np.asarray(s, float) for s in sigs]
    if t.ndim != 1 or t.size < 2 or any(a.shape != t.shape for a in arrs):
        raise PairingError("the waveforms must be one-dimensional and as long as the time")
    if not np.all(np.isfinite(t)) or not all(np.all(np.isfinite(a)) for a in arrs):
        raise PairingError("a waveform holds a value that is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise PairingError("the time does not rise")
    half, hyst = vdd / 2, 0.1 * vdd
    r_ref = wave.find_edges(t, arrs[0], half, hyst, "rising")
    if r_ref.size != sched.ref.size:
        raise PairingError(f"{r_ref.size} reference edges, {sched.ref.size} scheduled")
    counted = range(N_SKIP, sched.ref.size)
    offs = []
    for j in range(N_SLICES):
        r_ch = wave.find_edges(t, arrs[1 + j], half, hyst, "rising")
        if r_ch.size != sched.ch[j].size:
            raise PairingError(f"{r_ch.size} edges of channel {j}, {sched.ch[j].size} scheduled")
        d = np.array([r_ch[sched.paired(j, k)] - r_ref[k] for k in counted])
        if np.any(np.abs(d - sched.request) > PIN_TOL):
            raise PairingError(f"channel {j}'s pin offsets {np.round(d * 1e12, 1)} ps stray from the request "
                               f"{sched.request * 1e12:.1f} ps by more than {PIN_TOL * 1e12:.0f} ps")
        if d.max() - d.min() > PIN_MOVE:
            raise PairingError(f"channel {j}'s pin offset moves between the counted cycles "
                               f"({d.min() * 1e12:.2f}..{d.max() * 1e12:.2f} ps)")
        offs.append(d.mean())
    i_cp = arrs[1 + N_SLICES]
    try:
        qs = [measure.charge_per_cycle(t, i_cp, r_ref[k] - period / 2, period, 1)[0] for k in counted]
        q = measure.settled_mean(qs, what=f"net charge per cycle at {sched.request * 1e12:.1f} ps (start "
                                          f"{sched.start})")
    except measure.MeasureError as e:
        raise PairingError(str(e)) from None
    ups, dns = arrs[2 + N_SLICES:2 + 2 * N_SLICES], arrs[2 + 2 * N_SLICES:]
    slices = tuple(float(np.mean([high_time(t, ups[j], half, r_ref[k] - period / 2, r_ref[k] + period / 2)
                                  - high_time(t, dns[j], half, r_ref[k] - period / 2, r_ref[k] + period / 2)
                                  for k in counted])) for j in range(N_SLICES))
    return Point(sched.request, float(np.mean(offs)), float(q), slices)


# ---------------------------------------------------------------------------------------------------------------
# Zeros
# ---------------------------------------------------------------------------------------------------------------

def _check_point(p, what: str) -> Point:
    if not isinstance(p, Point):
        raise PairingError(f"{what} is {p!r}, not a Point")
    for name in ("request", "offset", "charge"):
        _finite(getattr(p, name), f"{what}'s {name}")
    return p


def check_points(points) -> list:
    """The points as a list: at least two, every field a finite number, the requested and the pin offsets both
    strictly rising (a grid in order; a pin offset that does not follow its request is a garbled run)."""
    try:
        pts = list(points)
    except TypeError:
        raise PairingError(f"points {points!r} are not a list") from None
    if len(pts) < 2:
        raise PairingError(f"{len(pts)} points: at least two are needed to bracket a zero")
    for n, p in enumerate(pts):
        _check_point(p, f"point {n}")
    for a, b in zip(pts, pts[1:]):
        if not (b.request > a.request and b.offset > a.offset):
            raise PairingError(f"the points are not in rising order of offset (request {a.request:g} then "
                               f"{b.request:g} s, pin offset {a.offset:g} then {b.offset:g} s)")
    return pts


def restoring_brackets(points) -> list:
    """(lo, hi) for each pair of neighbouring points whose charge goes from below zero to zero or above as the
    offset rises (more UP when the channel is later: the restoring sense)."""
    pts = check_points(points)
    return [(a, b) for a, b in zip(pts, pts[1:]) if a.charge < 0 <= b.charge]


def _check_bracket(lo, hi):
    _check_point(lo, "the bracket's low end")
    _check_point(hi, "the bracket's high end")
    if not (hi.request > lo.request and hi.offset > lo.offset):
        raise PairingError(f"the bracket's ends are not in rising order ({lo.request:g}, {hi.request:g} s)")
    if not (lo.charge < 0 <= hi.charge):
        raise PairingError(f"not a restoring bracket: charge {lo.charge:g} C then {hi.charge:g} C")


def _chord(lo: Point, hi: Point, x: float) -> float:
    """The charge that the straight line through lo and hi gives at the pin offset x."""
    return lo.charge + (hi.charge - lo.charge) * (x - lo.offset) / (hi.offset - lo.offset)


def refine(measure_at, lo: Point, hi: Point, tol: float = BISECT_TOL, max_steps: int = BISECT_MAX,
           line_tol: float = LINE_TOL, gain: float = GAIN_IDEAL, factor: float = JUMP_FACTOR):
    """Narrow the restoring bracket (lo, hi) until the charge in it is one straight line or its ends lie within
    `tol` (in the requested offset). Each step runs measure_at(the middle request) -> Point and keeps the half whose
    ends still change sign; it stops on that half when the middle point lies within `line_tol` of the chord of
    lo and hi and the chord is no steeper than factor x gain (one pairing, whose charge is linear in the offset:
    the zero is then interpolated on the half), else it halves again, down to `tol` (a step between pairings is
    never on its chord: crossing() then finds it steep). At most `max_steps` runs (PairingError beyond). Returns
    (lo, hi, the number of runs)."""
    _check_bracket(lo, hi)
    tol = _finite(tol, "the tolerance")
    line_tol = _finite(line_tol, "the line tolerance")
    gain, factor = _finite(gain, "the gain"), _finite(factor, "the factor")
    if not (tol > 0 and line_tol > 0 and gain > 0 and factor > 0):
        raise PairingError(f"the tolerances ({tol:g} s, {line_tol:g} C), gain {gain:g} and factor {factor:g} "
                           "must be positive")
    steps = 0
    while hi.request - lo.request > tol:
        if steps >= max_steps:
            raise PairingError(f"the bracket {lo.request:g}..{hi.request:g} s is still wider than {tol:g} s after "
                               f"{steps} runs")
        mid = 0.5 * (lo.request + hi.request)
        p = _check_point(measure_at(mid), "the middle point")
        steps += 1
        if abs(p.request - mid) > 1e-18 or not (lo.offset < p.offset < hi.offset):
            raise PairingError(f"the middle run (request {mid:g} s) gave request {p.request:g} s and pin offset "
                               f"{p.offset:g} s, outside {lo.offset:g}..{hi.offset:g} s")
        straight = (abs(p.charge - _chord(lo, hi, p.offset)) <= line_tol
                    and (hi.charge - lo.charge) / (hi.offset - lo.offset) <= factor * gain)
        if p.charge < 0:
            lo = p
        else:
            hi = p
        if straight:
            break
    return lo, hi, steps


def slope(lo: Point, hi: Point) -> float:
    """The bracket's slope, charge over pin offset (C/s)."""
    _check_bracket(lo, hi)
    return (hi.charge - lo.charge) / (hi.offset - lo.offset)


def crossing(lo: Point, hi: Point, gain: float = GAIN_IDEAL, factor: float = JUMP_FACTOR):
    """The pin offset (s) where the charge crosses zero between lo and hi, by linear interpolation; None when the
    bracket's slope is above factor x gain (a step between pairings, not a zero)."""
    s = slope(lo, hi)
    gain, factor = _finite(gain, "the gain"), _finite(factor, "the factor")
    if not (gain > 0 and factor > 0):
        raise PairingError(f"gain {gain:g} and factor {factor:g} must be positive")
    if s > factor * gain:
        return None
    return lo.offset - lo.charge / s


def worst(zeros: dict) -> float:
    """The largest magnitude (s) over every start's zeros ({start: [zero, ...]}). PairingError when there is no
    start, or a start has no zero (the check cannot decide), or a zero is not a finite number."""
    if not isinstance(zeros, dict) or not zeros:
        raise PairingError("no start's zeros to judge")
    mags = []
    for start, zs in zeros.items():
        zs = list(zs)
        if not zs:
            raise PairingError(f"start {start} has no restoring zero in the range")
        mags += [abs(_finite(z, f"a zero of start {start}")) for z in zs]
    return max(mags)
