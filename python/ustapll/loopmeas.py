"""Loop measurements of the ustapll transistor PLL from one ngspice waveform file.

Inputs: the rising edges of the reference at the PFD input (``t_ref``), the rising edges of the M = 4
channel outputs of the phase selector (the PFD feedback inputs), the rising edges of ``clk_out``, and the
supply current. Edges come from :func:`ustapll.wave.find_edges` (linear interpolation, hysteresis).

Definitions (all times in seconds inside the code; the command line prints ps, ns, MHz, mW):

Reference cycle k
    The interval from reference edge ``t_ref[k]`` to ``t_ref[k+1]``. Only cycles whose first edge is at or
    after the release time are measured, and the last reference edge only closes the last cycle. Every
    measured reference interval must lie within 1% of ``1/f_ref``.

Phase error e[k]
    ``e[k] = mean over the channels c of (t_c[k] - t_ref[k])``, where ``t_c[k]`` is the channel's rising edge
    nearest ``t_ref[k]``. Positive means the channels are late. In each cycle every channel must have
    exactly one rising edge in ``(t_ref[k] - T/2, t_ref[k] + T/2]`` (``T = 1/f_ref``); a missing edge, an
    edge more than half a reference period away, or two edges in that span, is a fault and the measurement
    fails.

Hold window
    The last H measured cycles (default H = 20), ``k = n-H .. n-1``; in time, from ``t_ref[n-H]`` to the
    edge that closes cycle n-1: an integer number (H) of reference periods.

Lock (the criterion, by definition)
    The loop is locked when, over the hold window, all three hold:

    1. ``|mean(e)| <= window`` (default 150 ps);
    2. ``|mean(e over the first half) - mean(e over the second half)| <= drift`` (default 30 ps); the halves
       are the first ``H//2`` and the last ``H//2`` cycles of the window (for an odd H the middle cycle is
       in neither);
    3. the mean VCO frequency, ``1/slope`` of a least-squares line through the ``clk_out`` rising-edge times
       against their edge index over the hold window, is within ``f_tol`` (default 0.1%) of the target
       ``ratio * f_ref`` (9.3 x 100 MHz = 930 MHz).

Hold mean
    ``mean(e)`` over the hold window (``LockResult.mean_error``), signed. Where the loop's slow tail (the
    filter's zero) has not died out by the end of a run this is not yet the loop's static phase error; the loop
    bench gives that as the settled value of its comparison (benches/loop/loop.py).

Settling to a fraction of a cycle (:func:`settling_interpolated`)
    The same centred moving average and band as :func:`step_response`; the settling time is where the average
    last crosses the band's edge, interpolated linearly between the last cycle outside the band and the first
    inside it (in the same cycle count as :func:`step_response`, whose whole-cycle figure is one more than the
    cycle before the crossing).

Loop gain from a step response (:func:`fit_gain`)
    The measured per-cycle error ``e[j]`` against a linear loop's step response ``r_k[j]`` (1 at the step's
    cycle, 0 when settled) with its loop gain scaled by ``k``: least squares of the moving averages,
    ``mean_navg(e) ~ c + A * mean_navg(r_k)`` with ``c`` (the settled error) and ``A`` (the step) solved at each
    ``k``, and ``k`` searched on a logarithmic grid and then refined between its grid neighbours. The fit fails
    when its best ``k`` is at an end of the grid, when ``A`` has the other sign than the step the caller expects,
    or when the rms residual is larger than ``max_rms`` times ``|A|``.

Start phase error
    ``e`` at the first measured cycle whose reference edge is at or after the release time.

PFD error
    What one PFD slice reports at a reference edge r: the width of its UP pulse minus the width of its DN
    pulse in the pair that r closes or opens. The UP pulse is the one whose rising edge follows r within half a
    reference period (r always raises UP unless UP is high already, and then the measurement fails); the DN
    pulse is the one that falls with it (within 5% of a reference period: the two are reset together).
    Positive means UP wins (the channel late, or the PFD pairing r with a channel edge up to a period after
    it); a tri-state PFD pairs edges by their order, so this can differ from ``e`` by a whole period.
    :func:`pfd_error` averages it over the slices given.

Reference spur
    The ``clk_out`` rising edges ``t_i`` (index i) in the hold window are fitted by least squares with
    ``a + b*i + c*cos(w*(t_i - t0)) + d*sin(w*(t_i - t0))``, ``w = 2*pi*f_ref``: the line is the ideal edge
    train (``f_out = 1/b``), the residual is the time-interval error (TIE), and ``A = sqrt(c^2 + d^2)`` is
    the TIE amplitude at f_ref. Fitting the line and the sinusoid together is the DFT at f_ref over the
    non-uniform edge times with the line removed, without the small leakage of the sinusoid into a line
    fitted alone. With small-angle narrow-band phase modulation the phase amplitude is
    ``2*pi*f_out*A`` and each sideband over the carrier is half of it:
    ``spur_dBc = 20*log10(pi * f_out * A)``.

Power
    ``vdd`` times the time average (trapezoidal, over the hold window) of the supply current. ngspice
    gives the current through a voltage source as positive when it flows from the + terminal through the
    source to the - terminal, so the current that a supply source delivers out of its + terminal reads
    negative: ``convention="source"`` (power = -vdd * mean(i)). ``convention="load"`` is for a column that
    reads positive when current flows into the circuit (for example a 0 V ammeter with + on the supply
    side): power = +vdd * mean(i). A power that comes out zero or negative means the wrong convention or
    the wrong column, and the measurement fails.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


__all__ = [
    "MeasError",
    "NotSettled",
    "Cycles",
    "LockResult",
    "SpurResult",
    "channel_offsets",
    "measure_cycles",
    "hold_window",
    "vco_frequency",
    "ref_spur",
    "lock_check",
    "tone_amplitude",
    "spur_floor",
    "pump_activity",
    "lock_decision",
    "step_response",
    "settling_interpolated",
    "GainFit",
    "fit_gain",
    "moving_mean",
    "mismatch_pct",
    "start_phase_error",
    "pfd_error",
    "supply_power",
]

#: Allowed deviation of a measured reference interval from 1/f_ref.
REF_PERIOD_TOL = 0.01


class MeasError(Exception):
    """A measurement that cannot be made from the given edges or samples."""


class NotSettled(MeasError):
    """The trailing average of the phase error is outside the window at the end of the run."""


@dataclass(frozen=True)
class Cycles:
    """Measured reference cycles: start edges ``t`` (n), phase errors ``e`` (n, seconds) and the edge
    ``t_close`` that closes the last cycle."""

    t: np.ndarray
    e: np.ndarray
    t_close: float

    def __post_init__(self):
        t = np.asarray(self.t, dtype=float)
        e = np.asarray(self.e, dtype=float)
        object.__setattr__(self, "t", t)
        object.__setattr__(self, "e", e)
        if t.ndim != 1 or t.shape != e.shape or t.size == 0:
            raise MeasError("Cycles: t and e must be non-empty one-dimensional arrays of the same length")
        if not (np.isfinite(t).all() and np.isfinite(e).all() and np.isfinite(self.t_close)):
            raise MeasError("Cycles: non-finite edge time or phase error")
        if (np.diff(t) <= 0).any() or self.t_close <= t[-1]:
            raise MeasError("Cycles: reference edges must increase")

    @property
    def n(self) -> int:
        return int(self.t.size)


@dataclass(frozen=True)
class LockResult:
    locked: bool
    mean_error: float  # s, signed, over the hold window
    half_difference: float  # s, mean of the second half minus mean of the first half
    f_vco: float  # Hz
    f_target: float  # Hz
    error_ok: bool
    drift_ok: bool
    freq_ok: bool

    @property
    def f_rel_error(self) -> float:
        return self.f_vco / self.f_target - 1.0


@dataclass(frozen=True)
class SpurResult:
    dbc: float
    tie_amplitude: float  # s
    f_out: float  # Hz
    edges: int


def _edges(name: str, t) -> np.ndarray:
    a = np.asarray(t, dtype=float)
    if a.ndim != 1:
        raise MeasError(f"{name}: edge times must be a one-dimensional array")
    if not np.isfinite(a).all():
        raise MeasError(f"{name}: non-finite edge time")
    if (np.diff(a) <= 0).any():
        raise MeasError(f"{name}: edge times must increase")
    return a


def channel_offsets(t_ref, channels, f_ref: float) -> np.ndarray:
    """Per reference edge k and channel c, ``t_c[k] - t_ref[k]`` (seconds), shape (len(t_ref), M).

    Each channel must have exactly one rising edge in ``(t_ref[k] - T/2, t_ref[k] + T/2]``, ``T = 1/f_ref``;
    otherwise :class:`MeasError` names the channel and the cycle.
    """
    if not f_ref > 0:
        raise MeasError("f_ref must be positive")
    t_ref = _edges("reference", t_ref)
    if len(channels) < 1:
        raise MeasError("no channel edges given")
    half = 0.5 / f_ref
    out = np.empty((t_ref.size, len(channels)))
    for c, tc in enumerate(channels):
        tc = _edges(f"channel {c}", tc)
        lo = np.searchsorted(tc, t_ref - half, side="right")  # first edge > t_ref - T/2
        hi = np.searchsorted(tc, t_ref + half, side="right")  # first edge > t_ref + T/2
        count = hi - lo
        if (count == 0).any():
            k = int(np.argmax(count == 0))
            raise MeasError(
                f"channel {c}: no rising edge within half a reference period of reference edge {k} "
                f"(t = {t_ref[k] * 1e9:.4f} ns)"
            )
        if (count > 1).any():
            k = int(np.argmax(count > 1))
            raise MeasError(
                f"channel {c}: {int(count[k])} rising edges within half a reference period of reference "
                f"edge {k} (t = {t_ref[k] * 1e9:.4f} ns)"
            )
        out[:, c] = tc[lo] - t_ref
    return out


def measure_cycles(t_ref, channels, f_ref: float, release: float | None = None,
                   step_edge: float | None = None, step: float = 0.0) -> Cycles:
    """Phase error of every reference cycle that starts at or after ``release`` (seconds; None: all).

    The last reference edge only closes the last cycle. Fails if fewer than one cycle remains or if a
    reference interval is more than 1% off ``1/f_ref``. With ``step_edge`` (seconds), the reference was stepped
    ``step`` earlier (a reference phase step) from its edge nearest ``step_edge`` on: the interval that this edge
    closes must then be ``1/f_ref - step`` within the same 1%, and that edge must lie within a quarter period of
    ``step_edge``.
    """
    t_ref = _edges("reference", t_ref)
    if release is not None:
        t_ref = t_ref[t_ref >= release]
    if t_ref.size < 2:
        raise MeasError(
            f"fewer than two reference edges at or after the release time ({t_ref.size}); no cycle to measure"
        )
    expected = np.full(t_ref.size - 1, 1.0 / f_ref)
    if step_edge is not None:
        if not (np.isfinite(step_edge) and np.isfinite(step) and abs(step) < 0.5 / f_ref):
            raise MeasError(f"bad reference step {step!r} at {step_edge!r}")
        j = int(np.argmin(np.abs(t_ref[1:] - step_edge)))
        if abs(t_ref[1 + j] - step_edge) > 0.25 / f_ref:
            raise MeasError(f"no reference edge within a quarter period of the step at {step_edge * 1e9:.4f} ns")
        expected[j] -= step
    period = np.diff(t_ref) / expected
    if (np.abs(period - 1.0) > REF_PERIOD_TOL).any():
        k = int(np.argmax(np.abs(period - 1.0) > REF_PERIOD_TOL))
        raise MeasError(
            f"reference interval {k} is {np.diff(t_ref)[k] * 1e9:.4f} ns, not {expected[k] * 1e9:.4f} ns "
            "(wrong column, wrong --fref, or a glitch on the reference)"
        )
    starts = t_ref[:-1]
    e = channel_offsets(starts, channels, f_ref).mean(axis=1)
    return Cycles(t=starts, e=e, t_close=float(t_ref[-1]))


def hold_window(cycles: Cycles, hold: int) -> tuple[float, float]:
    """Start and end time of the last ``hold`` cycles."""
    if hold < 2:
        raise MeasError(f"hold must be at least 2 cycles, not {hold}")
    if cycles.n < hold:
        raise MeasError(f"only {cycles.n} cycles measured after the release; the hold window needs {hold}")
    return float(cycles.t[cycles.n - hold]), float(cycles.t_close)


def _out_edges_in(t_out, t0: float, t1: float) -> np.ndarray:
    t_out = _edges("clk_out", t_out)
    sel = t_out[(t_out >= t0) & (t_out < t1)]
    if sel.size < 8:
        raise MeasError(
            f"only {sel.size} clk_out rising edges between {t0 * 1e9:.3f} and {t1 * 1e9:.3f} ns; need at least 8"
        )
    d = np.diff(sel)
    med = float(np.median(d))
    if (d < 0.5 * med).any() or (d > 1.5 * med).any():
        k = int(np.argmax((d < 0.5 * med) | (d > 1.5 * med)))
        raise MeasError(
            f"clk_out edge interval at {sel[k] * 1e9:.4f} ns is {d[k] * 1e12:.1f} ps against a median of "
            f"{med * 1e12:.1f} ps: a missing or extra clk_out edge"
        )
    return sel


def vco_frequency(t_out, t0: float, t1: float) -> float:
    """Mean frequency (Hz): 1/slope of a least-squares line through the clk_out rising-edge times in
    ``[t0, t1)`` against their index."""
    sel = _out_edges_in(t_out, t0, t1)
    idx = np.arange(sel.size, dtype=float)
    slope = np.polyfit(idx, sel - sel[0], 1)[0]
    return 1.0 / slope


def ref_spur(t_out, t0: float, t1: float, f_ref: float) -> SpurResult:
    """Reference spur (dBc) from the clk_out rising edges in ``[t0, t1)``, an integer number of reference
    periods long (see the module text)."""
    periods = (t1 - t0) * f_ref
    if round(periods) < 1 or abs(periods - round(periods)) > 0.01:
        raise MeasError(f"the spur window is {periods:.4f} reference periods, not an integer number")
    sel = _out_edges_in(t_out, t0, t1)
    idx = np.arange(sel.size, dtype=float)
    w = 2.0 * np.pi * f_ref
    x = sel - t0
    basis = np.column_stack([np.ones_like(idx), idx, np.cos(w * x), np.sin(w * x)])
    coef, *_ = np.linalg.lstsq(basis, x, rcond=None)
    f_out = 1.0 / coef[1]
    amp = float(np.hypot(coef[2], coef[3]))
    if amp == 0.0:
        raise MeasError("the TIE at f_ref is exactly zero; the spur cannot be given in dBc")
    return SpurResult(dbc=20.0 * np.log10(np.pi * f_out * amp), tie_amplitude=amp, f_out=f_out, edges=sel.size)


def tone_amplitude(t_out, t0: float, t1: float, f_tone: float) -> float:
    """TIE amplitude (s) of the clk_out rising edges in ``[t0, t1)`` at the frequency ``f_tone``: the same
    least-squares fit as :func:`ref_spur` (line plus sinusoid), at any frequency."""
    if not f_tone > 0:
        raise MeasError("the tone frequency must be positive")
    sel = _out_edges_in(t_out, t0, t1)
    idx = np.arange(sel.size, dtype=float)
    w = 2.0 * np.pi * f_tone
    x = sel - t0
    basis = np.column_stack([np.ones_like(idx), idx, np.cos(w * x), np.sin(w * x)])
    coef, *_ = np.linalg.lstsq(basis, x, rcond=None)
    return float(np.hypot(coef[2], coef[3]))


#: Offsets from f_ref, in units of the window's resolution 1/(t1 - t0), at which the spur method's floor is read:
#: odd multiples, orthogonal over the window to f_ref itself and to every line at an even multiple.
FLOOR_OFFSETS = (-5.0, -3.0, -1.0, 1.0, 3.0, 5.0)


def spur_floor(t_out, t0: float, t1: float, f_ref: float, offsets=FLOOR_OFFSETS) -> SpurResult:
    """The method's measured floor: the largest TIE amplitude that the fit of :func:`ref_spur` finds at
    ``f_ref + n / (t1 - t0)`` for the odd n of ``offsets``, over the same edges, in dBc. These frequencies are
    orthogonal over the window to a line at f_ref and to every line at an even multiple of the resolution; with a
    40-cycle window (2.5 MHz resolution) no line of a pattern that repeats within 20 reference cycles (lines at
    multiples of 5 MHz) falls there. What the fit finds there is the edge interpolation's error and what is left
    of the settling. The largest is taken, so a line that does fall there raises the floor (and with it the spur
    that is reported), never lowers it."""
    span = t1 - t0
    if not span > 0:
        raise MeasError("the floor window must have a positive length")
    offs = [float(n) for n in offsets]
    if not offs or any(abs(n) % 2 != 1 for n in offs):
        raise MeasError("the floor offsets must be odd multiples of the window's resolution")
    amps = [tone_amplitude(t_out, t0, t1, f_ref + n / span) for n in offs]
    sel = _out_edges_in(t_out, t0, t1)
    idx = np.arange(sel.size, dtype=float)
    f_out = 1.0 / np.polyfit(idx, sel - sel[0], 1)[0]
    amp = max(amps)
    if amp == 0.0:
        raise MeasError("the TIE is exactly zero at every floor frequency; no floor can be given in dBc")
    return SpurResult(dbc=20.0 * np.log10(np.pi * f_out * amp), tie_amplitude=amp, f_out=f_out, edges=sel.size)


def pump_activity(t_ref, slices, f_ref: float) -> tuple[int, int, int]:
    """Whether every PFD slice fired both UP and DN in every reference cycle of the hold.

    ``t_ref``: the hold's reference edges (each opens one cycle; the last one closes the last cycle).
    ``slices``: per slice (up_rises, dn_rises). Returns (missing, slice, cycle): the count of (slice, cycle,
    output) cases with no rising edge within ``[t_ref[k] - T/2, t_ref[k] + T/2)``, and the first one's slice and
    cycle (-1, -1 when none is missing). A tri-state PFD with a reset delay raises both outputs at every reference
    edge in lock; a slice that stops raising one of them is in a dead zone or lost its pairing."""
    if not f_ref > 0:
        raise MeasError("f_ref must be positive")
    t_ref = _edges("reference", t_ref)
    if t_ref.size < 2:
        raise MeasError("the hold needs at least two reference edges")
    slices = list(slices)
    if not slices:
        raise MeasError("no PFD slice given")
    half = 0.5 / f_ref
    missing, first = 0, (-1, -1)
    for n, sl in enumerate(slices):
        if len(sl) != 2:
            raise MeasError(f"PFD slice {n}: expected (up rises, dn rises)")
        for edges in (_edges(f"slice {n} up", sl[0]), _edges(f"slice {n} dn", sl[1])):
            lo = np.searchsorted(edges, t_ref[:-1] - half, side="left")
            hi = np.searchsorted(edges, t_ref[:-1] + half, side="left")
            none = np.nonzero(hi - lo == 0)[0]
            if none.size:
                if missing == 0:
                    first = (n, int(none[0]))
                missing += int(none.size)
    return missing, first[0], first[1]


def lock_decision(lock: "LockResult", start_pfd: float, start_channels: float, activity_missing: int, *,
                  min_start: float, agree: float) -> tuple[bool, list[str]]:
    """The loop bench's verdict: locked only if the lock criterion holds over the hold (``lock``), the start
    error that the PFDs saw and the one the channels show are both at least ``min_start`` in magnitude and agree
    within ``agree`` (a PFD that paired edges a period off, or a start that was no phase step, fails here), and
    every pump slice fired both UP and DN in every hold cycle (``activity_missing`` = 0). Returns (locked, the
    reasons it is not)."""
    for name, v in (("start_pfd", start_pfd), ("start_channels", start_channels), ("min_start", min_start),
                    ("agree", agree)):
        if not np.isfinite(v):
            raise MeasError(f"{name} is not a finite number: {v!r}")
    if not (min_start > 0 and agree > 0):
        raise MeasError("min_start and agree must be positive")
    reasons = []
    if not lock.error_ok:
        reasons.append(f"the hold's mean phase error {lock.mean_error * 1e12:.1f} ps is outside the window")
    if not lock.drift_ok:
        reasons.append(f"the hold's two halves differ by {lock.half_difference * 1e12:.1f} ps: still settling")
    if not lock.freq_ok:
        reasons.append(f"the VCO runs {lock.f_rel_error * 100:+.4f} % off target over the hold")
    if abs(start_pfd) < min_start:
        reasons.append(f"the PFDs' start error {start_pfd * 1e12:.0f} ps is below {min_start * 1e12:.0f} ps")
    if abs(start_channels) < min_start:
        reasons.append(f"the channels' start error {start_channels * 1e12:.0f} ps is below {min_start * 1e12:.0f} ps")
    if abs(start_pfd - start_channels) > agree:
        reasons.append(f"the PFDs' start error {start_pfd * 1e12:.0f} ps and the channels' "
                       f"{start_channels * 1e12:.0f} ps differ by more than {agree * 1e12:.0f} ps")
    if activity_missing:
        reasons.append(f"{activity_missing} UP or DN pulses missing from the hold's cycles (a slice in a dead zone)")
    return (not reasons), reasons


def _step_parts(e, e_start: float, navg: int, band: float, nfinal: int, final: float | None):
    """The checks and pieces that step_response and settling_interpolated share: (the moving average m, the
    final value, the step, the indices of m outside the band, the average's lead)."""
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or not np.isfinite(e).all():
        raise MeasError("the step response must be a finite one-dimensional array")
    if not (np.isfinite(e_start) and e_start != 0):
        raise MeasError("the step must be a finite, non-zero error")
    if final is not None and not np.isfinite(final):
        raise MeasError(f"the final value {final!r} is not a finite number")
    if navg < 1 or nfinal < 1 or e.size < navg + (nfinal if final is None else 1):
        raise MeasError(f"only {e.size} cycles for a {navg}-cycle average and a {nfinal}-cycle final value")
    if not 0 < band < 1:
        raise MeasError("the settling band must lie between 0 and 1")
    final = float(e[-nfinal:].mean()) if final is None else float(final)
    step = e_start - final
    if abs(step) < 0.5 * abs(e_start):
        raise MeasError(f"the final value {final * 1e12:.0f} ps is not a settled state after a "
                        f"{e_start * 1e12:.0f} ps step")
    m = np.convolve(e, np.ones(navg) / navg, mode="valid")   # m[j] averages e[j .. j+navg-1]
    lead = navg // 2                                           # m[j] is centred on cycle j + lead
    out = np.nonzero(np.abs(m - final) > band * abs(step))[0]
    if out.size and out[-1] == m.size - 1:
        raise NotSettled(f"the {navg}-cycle average is {(m[-1] - final) * 1e12:.1f} ps from the final value at "
                         f"the end, outside {band * 100:.0f} % of the {step * 1e12:.0f} ps step")
    return m, final, step, out, lead


def _overshoot(m: np.ndarray, final: float, step: float) -> float:
    other = -np.sign(step) * (m - final)
    return max(0.0, float(other.max())) / abs(step) * 100.0


def step_response(e, e_start: float, navg: int = 10, band: float = 0.1, nfinal: int = 20,
                  final: float | None = None) -> tuple[int, float]:
    """Settling and overshoot of the phase error after a phase step, from one value a reference cycle.

    ``e``: phase error of each cycle from the step on (s); ``e_start``: the error at the step's first edge (s,
    signed, non-zero). The error is first averaged over ``navg`` cycles (a centred moving average, which removes
    the modulator's pattern when its period divides ``navg``: 10 cycles at alpha = 0.3). The final value is
    ``final`` when given (the loop's settled static error, measured apart), else the mean of the last ``nfinal``
    cycles. The step is ``e_start - final``. Returns (settle_cycles, overshoot_pct): the cycle index (in ``e``)
    from which the average stays within ``band`` times ``|step|`` of the final value to the end, and the largest
    excursion of the average beyond the final value on the other side from the step, as a percentage of
    ``|step|`` (0 if none). Fails if the average has not entered the band by the end."""
    m, final, step, out, lead = _step_parts(e, e_start, navg, band, nfinal, final)
    settle = (0 if out.size == 0 else int(out[-1]) + 1) + lead
    return settle, _overshoot(m, final, step)


def settling_interpolated(e, e_start: float, navg: int = 10, band: float = 0.1, nfinal: int = 20,
                          final: float | None = None) -> tuple[float, float]:
    """step_response's settling to a fraction of a cycle, and its overshoot (the module text). The moving
    average's last crossing of the band's edge is interpolated linearly between the last average outside the band
    (m[j]) and the next one (m[j+1], inside): settle = j + (m[j] - edge) / (m[j] - m[j+1]) + lead, where the
    whole-cycle figure of step_response is j + 1 + lead. An average inside the band from its first value on gives
    the lead itself. Fails as step_response does."""
    m, final, step, out, lead = _step_parts(e, e_start, navg, band, nfinal, final)
    if out.size == 0:
        return float(lead), _overshoot(m, final, step)
    j = int(out[-1])
    edge = final + np.sign(m[j] - final) * band * abs(step)
    frac = (m[j] - edge) / (m[j] - m[j + 1])
    return j + float(frac) + lead, _overshoot(m, final, step)


@dataclass(frozen=True)
class GainFit:
    k: float              # the loop gain's scale
    offset: float         # c: the settled error the fit gives (s)
    amplitude: float      # A: the step the fit gives (s)
    rms: float            # rms residual of the moving averages (s)
    cycles: int           # cycles fitted


def fit_gain(e, response, sign: float, k_lo: float = 0.25, k_hi: float = 4.0, points: int = 97, navg: int = 10,
             max_rms: float = 0.2) -> GainFit:
    """The linear loop's gain scale k that fits a measured step response best (the module text). ``e``: the
    measured error of each cycle from the step's cycle on (s); ``response(k)``: the linear loop's step response
    at gain scale k, one value a reference cycle from the same cycle, at least ``len(e)`` long; ``sign``: the sign
    of the step the caller expects (that of the start error less the settled value). Fails (MeasError) on a
    garbled input or response, a best k at an end of the grid [k_lo, k_hi], a step of the other sign, or an rms
    residual above ``max_rms * |A|``."""
    from scipy.optimize import minimize_scalar
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or e.size < navg + 3 or not np.isfinite(e).all():
        raise MeasError(f"the fit needs at least {navg + 3} finite errors, one a cycle ({e.size} given)")
    if sign not in (1, -1, 1.0, -1.0):
        raise MeasError(f"the expected step's sign must be +1 or -1, not {sign!r}")
    if not (0 < k_lo < 1 < k_hi and points >= 5):
        raise MeasError(f"bad gain grid {k_lo} .. {k_hi} ({points} points)")
    me = np.convolve(e, np.ones(navg) / navg, mode="valid")

    def solve(k: float):
        r = np.asarray(response(k), dtype=float)
        if r.ndim != 1 or r.size < e.size or not np.isfinite(r[:e.size]).all():
            raise MeasError(f"the linear loop's response at k = {k:.4g} is not {e.size} finite values")
        mr = np.convolve(r[:e.size], np.ones(navg) / navg, mode="valid")
        basis = np.column_stack([np.ones_like(mr), mr])
        coef, *_ = np.linalg.lstsq(basis, me, rcond=None)
        res = me - basis @ coef
        return float(np.sqrt(np.mean(res ** 2))), float(coef[0]), float(coef[1])

    grid = np.geomspace(k_lo, k_hi, points)
    cost = [solve(k)[0] for k in grid]
    i = int(np.argmin(cost))
    if i == 0 or i == points - 1:
        raise MeasError(f"the best loop-gain scale is at the end of the grid ({grid[i]:.3g}; grid {k_lo} .. "
                        f"{k_hi}): no fit")
    best = minimize_scalar(lambda x: solve(float(np.exp(x)))[0], bounds=(np.log(grid[i - 1]), np.log(grid[i + 1])),
                           method="bounded", options={"xatol": 1e-5})
    k = float(np.exp(best.x))
    rms, c, a = solve(k)
    if cost[i] < rms:                                  # the grid point was better than the refinement
        k = float(grid[i])
        rms, c, a = solve(k)
    if np.sign(a) != np.sign(sign):
        raise MeasError(f"the fitted step {a * 1e12:.0f} ps has the other sign than the step expected")
    if rms > max_rms * abs(a):
        raise MeasError(f"the fit's rms residual {rms * 1e12:.1f} ps is over {max_rms * 100:.0f} % of its "
                        f"{abs(a) * 1e12:.0f} ps step: the linear loop does not describe this response")
    return GainFit(k=k, offset=c, amplitude=a, rms=rms, cycles=int(e.size))


def moving_mean(e, navg: int = 10) -> np.ndarray:
    """The centred ``navg``-cycle moving average of step_response: element j averages e[j .. j+navg-1]."""
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or e.size < navg or navg < 1 or not np.isfinite(e).all():
        raise MeasError(f"a {navg}-cycle average needs that many finite values, not {e.size}")
    return np.convolve(e, np.ones(navg) / navg, mode="valid")


def mismatch_pct(model: float, transistors: float) -> float:
    """|model - transistors| / |transistors| in %; fails on a zero or non-finite transistor figure."""
    if not (np.isfinite(model) and np.isfinite(transistors)) or transistors == 0:
        raise MeasError(f"cannot compare model {model!r} with transistors {transistors!r}")
    return abs(model - transistors) / abs(transistors) * 100.0


def lock_check(
    cycles: Cycles,
    t_out,
    *,
    f_target: float,
    hold: int = 20,
    window: float = 150e-12,
    drift: float = 30e-12,
    f_tol: float = 1e-3,
) -> LockResult:
    """The lock criterion of the module text over the last ``hold`` cycles."""
    t0, t1 = hold_window(cycles, hold)
    eh = cycles.e[cycles.n - hold :]
    mean_e = float(eh.mean())
    half = hold // 2
    diff = float(eh[hold - half :].mean() - eh[:half].mean())
    f_vco = vco_frequency(t_out, t0, t1)
    error_ok = abs(mean_e) <= window
    drift_ok = abs(diff) <= drift
    freq_ok = abs(f_vco / f_target - 1.0) <= f_tol
    return LockResult(
        locked=bool(error_ok and drift_ok and freq_ok),
        mean_error=mean_e,
        half_difference=diff,
        f_vco=f_vco,
        f_target=f_target,
        error_ok=bool(error_ok),
        drift_ok=bool(drift_ok),
        freq_ok=bool(freq_ok),
    )


def start_phase_error(cycles: Cycles, release: float) -> float:
    """Phase error (seconds, signed) of the first cycle at or after ``release``."""
    k = np.nonzero(cycles.t >= release)[0]
    if k.size == 0:
        raise MeasError("no measured cycle at or after the release time")
    return float(cycles.e[k[0]])


def _pulses(name: str, rises, falls) -> np.ndarray:
    """(rise, fall) pairs: each rising edge with the first falling edge after it; a falling edge before the
    first rising edge is dropped, and a pulse still high at the end has no pair."""
    rises = _edges(f"{name} rising", rises)
    falls = _edges(f"{name} falling", falls)
    out = []
    for r in rises:
        j = np.searchsorted(falls, r, side="right")
        if j < falls.size:
            out.append((r, falls[j]))
    return np.asarray(out, dtype=float).reshape(-1, 2)


def pfd_error(t_ref_edge: float, slices, f_ref: float) -> float:
    """Mean over the PFD slices of (UP width - DN width) in the pair at the reference edge ``t_ref_edge``
    (seconds, signed; see PFD error in the module docstring). ``slices`` is a sequence of
    (up_rises, up_falls, dn_rises, dn_falls) edge-time arrays, one tuple a slice."""
    if not f_ref > 0:
        raise MeasError("f_ref must be positive")
    if not np.isfinite(t_ref_edge):
        raise MeasError("the reference edge time is not finite")
    period = 1.0 / f_ref
    slices = list(slices)
    if not slices:
        raise MeasError("no PFD slice given")
    values = []
    for n, sl in enumerate(slices):
        if len(sl) != 4:
            raise MeasError(f"PFD slice {n}: expected up rises, up falls, dn rises, dn falls")
        up = _pulses(f"slice {n} up", sl[0], sl[1])
        dn = _pulses(f"slice {n} dn", sl[2], sl[3])
        k = np.where((up[:, 0] >= t_ref_edge) & (up[:, 0] < t_ref_edge + period / 2))[0] if up.size else []
        if len(k) != 1:
            raise MeasError(f"PFD slice {n}: {len(k)} UP pulses start within half a period after the reference "
                            f"edge at {t_ref_edge * 1e9:.3f} ns (one expected)")
        u0, u1 = up[k[0]]
        m = np.where(np.abs(dn[:, 1] - u1) <= 0.05 * period)[0] if dn.size else []
        if len(m) != 1:
            raise MeasError(f"PFD slice {n}: {len(m)} DN pulses end with the UP pulse that ends at "
                            f"{u1 * 1e9:.3f} ns (one expected)")
        d0, d1 = dn[m[0]]
        values.append((u1 - u0) - (d1 - d0))
    return float(np.mean(values))


def supply_power(t, i, vdd: float, t0: float, t1: float, convention: str = "source") -> float:
    """Mean supply power (W) over ``[t0, t1]``: ``vdd`` times the time average of the current ``i``.

    ``convention``: 'source' (ngspice's current of the supply source: delivered current reads negative)
    or 'load' (current into the circuit reads positive). A zero or negative result fails.
    """
    if convention not in ("source", "load"):
        raise MeasError(f"current convention must be 'source' or 'load', not {convention!r}")
    if not vdd > 0:
        raise MeasError("vdd must be positive")
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.shape != i.shape or t.ndim != 1 or t.size < 2:
        raise MeasError("supply current: t and i must be one-dimensional arrays of the same length")
    if not t1 > t0 or t0 < t[0] or t1 > t[-1]:
        raise MeasError(
            f"power window {t0 * 1e9:.3f}..{t1 * 1e9:.3f} ns is not inside the data "
            f"({t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns)"
        )
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    ii = np.concatenate([[np.interp(t0, t, i)], i[inner], [np.interp(t1, t, i)]])
    mean_i = float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)) / (t1 - t0))
    power = vdd * (-mean_i if convention == "source" else mean_i)
    if not power > 0:
        raise MeasError(
            f"supply power comes out {power * 1e3:.4g} mW (mean current {mean_i * 1e3:.4g} mA, convention "
            f"'{convention}'): wrong current convention or not the supply current"
        )
    return power
