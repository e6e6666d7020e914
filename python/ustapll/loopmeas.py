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

Static phase error
    ``mean(e)`` over the hold window, signed; its magnitude is what the specification's row limits.

Settling time
    ``m[k]`` = trailing average of e over 4 cycles (``e[k-3] .. e[k]``, cycles at or after the start time).
    The settle cycle is the first k from which ``|m[j]| <= window`` for every later j to the end of the
    file; the settle time is ``t_ref[k] - t_start``. If the last ``m`` is outside the window the loop has
    not settled and the measurement fails (:class:`NotSettled`); no settle time is given.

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

Command line (``PYTHONPATH=python``)::

    python3 -m ustapll.loopmeas FILE --fref 100e6 --ratio 9.3 --hold 20 --release-ns T --window-ps 150 \\
        --vdd 1.8 --ref COL --ch COL,COL,COL,COL --out COL --ivdd COL

prints ``name = number`` lines: ``locked`` (1/0), ``static_phase_error_ps`` (magnitude),
``static_phase_error_signed_ps``, ``start_phase_error_ps`` (magnitude), ``start_phase_error_signed_ps``,
``settle_ns`` (from the release time), ``ref_spur_dbc``, ``power_mw``, ``vco_freq_mhz``,
``phase_drift_ps`` (second-half mean minus first-half mean of e), ``cycles_measured`` (cycles at or after
the release), and exits 0. Edges are taken at ``vdd/2`` with a hysteresis band of ``0.1*vdd`` unless
``--threshold``/``--hysteresis`` say otherwise. On any fault in the input or in a measurement it prints
``loopmeas: error: ...`` on stderr and exits non-zero (2 for an input fault, 1 for a loop that did not
settle, after printing the figures that could be measured). It never prints a figure it could not measure.
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from ustapll.wave import WaveError, find_edges, read_wrdata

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
    "static_phase_error",
    "settle_time",
    "start_phase_error",
    "pfd_error",
    "supply_power",
    "measure_file",
    "main",
]

#: Cycles in the trailing average used for the settling time.
SETTLE_AVERAGE = 4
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


def measure_cycles(t_ref, channels, f_ref: float, release: float | None = None) -> Cycles:
    """Phase error of every reference cycle that starts at or after ``release`` (seconds; None: all).

    The last reference edge only closes the last cycle. Fails if fewer than one cycle remains or if a
    reference interval is more than 1% off ``1/f_ref``.
    """
    t_ref = _edges("reference", t_ref)
    if release is not None:
        t_ref = t_ref[t_ref >= release]
    if t_ref.size < 2:
        raise MeasError(
            f"fewer than two reference edges at or after the release time ({t_ref.size}); no cycle to measure"
        )
    period = np.diff(t_ref) * f_ref
    if (np.abs(period - 1.0) > REF_PERIOD_TOL).any():
        k = int(np.argmax(np.abs(period - 1.0) > REF_PERIOD_TOL))
        raise MeasError(
            f"reference interval {k} is {np.diff(t_ref)[k] * 1e9:.4f} ns, not 1/f_ref = {1e9 / f_ref:.4f} ns "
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


def static_phase_error(cycles: Cycles, hold: int = 20) -> float:
    """Mean phase error over the last ``hold`` cycles (seconds, signed; positive = channels late)."""
    hold_window(cycles, hold)
    return float(cycles.e[cycles.n - hold :].mean())


def settle_time(cycles: Cycles, window: float, t_start: float, navg: int = SETTLE_AVERAGE) -> float:
    """Settling time (seconds from ``t_start``) by the trailing ``navg``-cycle average (module text).

    Raises :class:`NotSettled` if the last average is outside the window.
    """
    keep = cycles.t >= t_start
    t, e = cycles.t[keep], cycles.e[keep]
    if e.size < navg:
        raise MeasError(f"only {e.size} cycles after the start time; the settling average needs {navg}")
    m = np.convolve(e, np.ones(navg) / navg, mode="valid")  # m[j] averages e[j .. j+navg-1]
    out = np.nonzero(np.abs(m) > window)[0]
    if out.size and out[-1] == m.size - 1:
        raise NotSettled(
            f"the {navg}-cycle average phase error is {m[-1] * 1e12:.1f} ps at the end of the run, outside "
            f"+-{window * 1e12:.1f} ps: the loop did not settle"
        )
    first = 0 if out.size == 0 else int(out[-1]) + 1
    k = first + navg - 1  # the cycle at which that average ends
    return float(t[k] - t_start)


def start_phase_error(cycles: Cycles, release: float) -> float:
    """Phase error (seconds, signed) of the first cycle at or after ``release``."""
    k = np.nonzero(cycles.t >= release)[0]
    if k.size == 0:
        raise MeasError("no measured cycle at or after the release time")
    return float(cycles.e[k[0]])


def open_loop_phase(t_ref, t_lead, channels, release: float, f_ref: float) -> float:
    """Phase error (seconds, signed, in (-T/2, T/2]) at the first reference edge at or after ``release``,
    when the loop has not been closed yet and the channels may lie anywhere against the reference.

    The channel edges are grouped by the lead edge that they follow: for lead edge m, the channel-mean edge
    ``c_m`` is the mean over the channels of each one's first rising edge after ``t_lead[m]`` (one or two VCO
    cycles later). The result is ``c_m - t_ref`` for the ``c_m`` nearest that reference edge. Fails if no
    reference edge follows ``release``, or no complete group of channel edges lies around it.
    """
    if not f_ref > 0:
        raise MeasError("f_ref must be positive")
    t_ref = _edges("reference", t_ref)
    t_lead = _edges("lead", t_lead)
    chans = [_edges(f"channel {c}", tc) for c, tc in enumerate(channels)]
    if not chans:
        raise MeasError("no channel edges given")
    after = t_ref[t_ref >= release]
    if after.size == 0:
        raise MeasError("no reference edge at or after the release time")
    r = float(after[0])
    means = []
    for m in range(t_lead.size - 1):
        firsts = []
        for tc in chans:
            j = np.searchsorted(tc, t_lead[m], side="right")
            if j >= tc.size or tc[j] >= t_lead[m + 1]:
                break
            firsts.append(tc[j])
        else:
            means.append(float(np.mean(firsts)))
    if not means:
        raise MeasError("no lead edge is followed by an edge of every channel before the next lead edge")
    means = np.asarray(means)
    best = means[np.argmin(np.abs(means - r))]
    half = 0.5 / f_ref
    if abs(best - r) > half:
        raise MeasError(f"the nearest channel-mean edge is {abs(best - r) * 1e9:.3f} ns from the reference "
                        "edge, more than half a period: the channel edges do not cover the reference edge")
    return float(best - r)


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


def measure_file(
    path,
    *,
    f_ref: float,
    ratio: float,
    release: float,
    ref: str,
    channels: list[str],
    out: str,
    ivdd: str,
    vdd: float,
    hold: int = 20,
    window: float = 150e-12,
    drift: float = 30e-12,
    f_tol: float = 1e-3,
    threshold: float | None = None,
    hysteresis: float | None = None,
    convention: str = "source",
) -> tuple[dict, list[str]]:
    """Every figure of the command line from one wrdata file.

    Returns (figures, failures): figures maps the printed names to numbers (ps, ns, dBc, mW, MHz);
    failures lists figures that could not be measured (only a loop that did not settle ends up here; every
    other fault raises :class:`MeasError` or :class:`ustapll.wave.WaveError`).
    """
    for name, value in (("f_ref", f_ref), ("ratio", ratio), ("window", window), ("drift", drift),
                        ("f_tol", f_tol), ("vdd", vdd)):
        if not (np.isfinite(value) and value > 0):
            raise MeasError(f"{name} must be a positive number, not {value!r}")
    if not np.isfinite(release):
        raise MeasError(f"release must be a finite time, not {release!r}")
    wave = read_wrdata(path, [ref, *channels, out, ivdd])
    thr = vdd / 2.0 if threshold is None else threshold
    hys = 0.1 * vdd if hysteresis is None else hysteresis
    t = wave.time

    def rising(col):
        edges = find_edges(t, wave[col], thr, hys, "rising")
        if edges.size == 0:
            raise MeasError(f"column '{col}' has no rising edge through {thr:.3g} V")
        return edges

    t_ref = rising(ref)
    t_ch = [rising(c) for c in channels]
    t_out = rising(out)
    cycles = measure_cycles(t_ref, t_ch, f_ref, release)
    t0, t1 = hold_window(cycles, hold)
    lock = lock_check(
        cycles, t_out, f_target=ratio * f_ref, hold=hold, window=window, drift=drift, f_tol=f_tol
    )
    spe = static_phase_error(cycles, hold)
    start = start_phase_error(cycles, release)
    spur = ref_spur(t_out, t0, t1, f_ref)
    power = supply_power(t, wave[ivdd], vdd, t0, t1, convention)

    figures: dict[str, float] = {}
    failures: list[str] = []
    figures["locked"] = 1 if lock.locked else 0
    figures["static_phase_error_ps"] = abs(spe) * 1e12
    figures["static_phase_error_signed_ps"] = spe * 1e12
    figures["start_phase_error_ps"] = abs(start) * 1e12
    figures["start_phase_error_signed_ps"] = start * 1e12
    try:
        figures["settle_ns"] = settle_time(cycles, window, release) * 1e9
    except NotSettled as exc:
        failures.append(f"settle_ns: {exc}")
    figures["ref_spur_dbc"] = spur.dbc
    figures["power_mw"] = power * 1e3
    figures["vco_freq_mhz"] = lock.f_vco * 1e-6
    figures["phase_drift_ps"] = lock.half_difference * 1e12
    figures["cycles_measured"] = cycles.n
    return figures, failures


def _format(value) -> str:
    """Integers as they are; other figures to 1e-6 of their unit (ps, ns, dBc, mW, MHz), no '-0'."""
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    v = round(float(value), 6)
    return f"{v + 0.0 if v != 0 else 0.0:.9g}"


def _parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(
        prog="python3 -m ustapll.loopmeas",
        description="Lock, phase error, settling, reference spur and power of the transistor loop, "
        "from an ngspice wrdata file (wr_singlescale, wr_vecnames).",
    )
    p.add_argument("file", help="waveform file written by wrdata")
    p.add_argument("--fref", type=float, required=True, help="reference frequency, Hz")
    p.add_argument("--ratio", type=float, required=True, help="N + alpha; target f_out = ratio * fref")
    p.add_argument("--hold", type=int, default=20, help="cycles in the hold window (default 20)")
    p.add_argument("--release-ns", type=float, required=True, help="release time, ns (start of measurement)")
    p.add_argument("--window-ps", type=float, default=150.0, help="phase-error window, ps (default 150)")
    p.add_argument("--drift-ps", type=float, default=30.0, help="half-window drift bound, ps (default 30)")
    p.add_argument("--freq-tol", type=float, default=1e-3, help="relative frequency tolerance (default 1e-3)")
    p.add_argument("--vdd", type=float, required=True, help="supply voltage, V")
    p.add_argument("--ref", required=True, help="reference column (at the PFD input)")
    p.add_argument("--ch", required=True, help="the four channel columns, comma-separated")
    p.add_argument("--out", required=True, help="clk_out column")
    p.add_argument("--ivdd", required=True, help="supply current column")
    p.add_argument(
        "--ivdd-convention",
        choices=("source", "load"),
        default="source",
        help="'source': ngspice current of the supply source, negative when it delivers (default); "
        "'load': positive into the circuit",
    )
    p.add_argument("--threshold", type=float, default=None, help="edge threshold, V (default vdd/2)")
    p.add_argument("--hysteresis", type=float, default=None, help="edge hysteresis band, V (default 0.1*vdd)")
    return p


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    channels = [c.strip() for c in args.ch.split(",")]
    prog = "loopmeas"
    if len(channels) != 4 or any(not c for c in channels):
        print(f"{prog}: error: --ch needs four column names, got {args.ch!r}", file=sys.stderr)
        return 2
    try:
        figures, failures = measure_file(
            args.file,
            f_ref=args.fref,
            ratio=args.ratio,
            release=args.release_ns * 1e-9,
            ref=args.ref,
            channels=channels,
            out=args.out,
            ivdd=args.ivdd,
            vdd=args.vdd,
            hold=args.hold,
            window=args.window_ps * 1e-12,
            drift=args.drift_ps * 1e-12,
            f_tol=args.freq_tol,
            threshold=args.threshold,
            hysteresis=args.hysteresis,
            convention=args.ivdd_convention,
        )
    except (WaveError, MeasError, ValueError) as exc:
        print(f"{prog}: error: {exc}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    for msg in failures:
        print(f"{prog}: error: {msg}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
