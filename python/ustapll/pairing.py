"""The pairing bench's measurement (benches/pump/pairing.py): which reference edge each PFD slice pairs its channel
edge with, seen as the net pump charge per reference cycle against the channel offset.

The vector PFD is four tri-state slices on one reference. A slice that has slipped a reference edge against the
other three pumps for nearly a whole period each cycle: with three slices pumping DN for |off| (channels early,
off < 0) and one pumping UP from reference edge k to its channel edge k + 1, for T + off, the net charge per cycle is
I/4 (3 off + T + off) = I/4 (4 off + T), zero at off = -T/4 with the PFD's restoring slope, so a loop holds lock
there. The bench starts the slices in such pairings (schedule: start "3-1", channel 3's first edge a period late;
start "1-3", channel 3 one extra edge a period early) and finds every offset at which the net charge crosses zero
with a restoring slope.

What is here (known-answer tests: tests/test_pairing.py):
  schedule(start, request)   the source edge times of the reference and the four channels for one run (the pins
                             rise on them), and the run's length.
  point(...)                 one run's waveforms to a Point: the pin offset (the mean channel edge minus the
                             reference edge over the counted cycles, each channel's edge paired with the reference
                             edge it was scheduled against), the net charge per reference cycle into the held cp
                             (measure.charge_per_cycle over a window of one period centred on each counted
                             reference edge; the counted cycles must agree, measure.settled_mean), and each slice's
                             UP minus DN high time per cycle (which slice pumps how long: the pairing itself).
  restoring_brackets(points) neighbouring points of a grid whose charge goes from below zero to zero or above.
  bisect(measure, lo, hi)    halves a bracket (in the requested offset) down to BISECT_TOL, at most BISECT_MAX
                             runs.
  crossing(lo, hi)           the zero by linear interpolation between the bracket's two points (their pin
                             offsets), or None when the bracket is a jump between two pairings (JUMP rule below).
  worst(zeros)               the largest magnitude over every start's zeros; a start without one fails.

The JUMP rule: within one pairing the charge rises with the offset at the PFD's gain, the whole pump current
(each of the four slices adds its slice current times the offset): GAIN_IDEAL = 4 x 10 uA = 0.040 fC/ps at the
bench's cptrim 8 (analog/bias.sp: 10 uA (4 + C)/12 a slice; the corners' slice currents, 8.6 to 12.3 uA, give 0.034
to 0.049 fC/ps). Where a bracket's slope, after bisection, is above JUMP_FACTOR = 3 times GAIN_IDEAL (0.12 fC/ps),
the charge has stepped from one pairing to another inside the bracket (a step of about a slice current times a
period, 100 fC, over 10 ps is 10 fC/ps): no offset holds the charge at zero there, so it is not a zero.

Limits of the grid: a restoring zero that lies within one grid step of a downward step between pairings can be
missed (no sign change between the two grid points around both); the figure is the largest magnitude, and the
pairing zeros at +-T/4 lie in stretches of one pairing several grid steps long (benches/pump/pairing.py's header),
which a 1 ns grid cannot miss.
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
BISECT_TOL = 10e-12           # a bracket is halved until its requested offsets lie this close
BISECT_MAX = 12               # and never more often than this (a 1 ns bracket takes 7 halvings)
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


def bisect(measure_at, lo: Point, hi: Point, tol: float = BISECT_TOL, max_steps: int = BISECT_MAX):
    """Halve the restoring bracket (lo, hi) in the requested offset until its ends lie within `tol`: each step
    runs measure_at(the middle request) -> Point and keeps the half whose ends still change sign. At most
    `max_steps` runs (PairingError beyond). Returns (lo, hi, the number of runs)."""
    _check_bracket(lo, hi)
    tol = _finite(tol, "the tolerance")
    if not tol > 0:
        raise PairingError(f"the tolerance {tol:g} s")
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
        if p.charge < 0:
            lo = p
        else:
            hi = p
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
