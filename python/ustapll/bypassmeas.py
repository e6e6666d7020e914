"""Measurements of the V2I filter-bypass bench (benches/vco/run_bypass.py): the mean ck period in a window, the
frequency step between two windows in ppm, the time after which a waveform stays within a relative tolerance of
its final value, and the -3 dB corner of a low-pass magnitude response. Every function checks its input and
raises BypassMeasError (a ValueError) on a missing, short or garbled one; nothing returns a default."""
from __future__ import annotations

import math

import numpy as np


class BypassMeasError(ValueError):
    """An input that cannot give the figure."""


def _arr(x, name: str, min_size: int) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise BypassMeasError(f"{name}: not numbers") from None
    if a.ndim != 1 or a.size < min_size:
        raise BypassMeasError(f"{name}: need at least {min_size} values, got {a.size if a.ndim == 1 else a.shape}")
    if not np.all(np.isfinite(a)):
        raise BypassMeasError(f"{name}: not finite")
    return a


def mean_period(rises, t_from: float, t_to: float, min_cycles: int = 10) -> float:
    """Mean period (s) of the rising edges inside [t_from, t_to]: (last - first) / (count - 1), at least
    min_cycles periods."""
    r = _arr(rises, "mean_period: edges", 2)
    if np.any(np.diff(r) <= 0):
        raise BypassMeasError("mean_period: edge times do not increase")
    if not t_to > t_from:
        raise BypassMeasError("mean_period: empty window")
    w = r[(r >= t_from) & (r <= t_to)]
    if w.size < min_cycles + 1:
        raise BypassMeasError(f"mean_period: {max(w.size - 1, 0)} periods in the window, {min_cycles} needed")
    return float((w[-1] - w[0]) / (w.size - 1))


def step_ppm(period_before: float, period_after: float) -> float:
    """Frequency step from the first period to the second, in ppm (positive: faster after)."""
    for p, n in ((period_before, "before"), (period_after, "after")):
        if not (isinstance(p, (int, float)) and math.isfinite(p) and p > 0):
            raise BypassMeasError(f"step_ppm: period {n} {p!r} is not a positive number")
    return (period_before / period_after - 1.0) * 1e6


def settle_time(t, x, t_from: float, final: float, tol: float) -> float:
    """Time after t_from (s) from which |x / final - 1| stays within tol to the end of the record; raises when the
    record ends outside the tolerance or holds no sample after t_from."""
    t = _arr(t, "settle_time: t", 2)
    x = _arr(x, "settle_time: x", 2)
    if t.shape != x.shape:
        raise BypassMeasError("settle_time: t and x differ in length")
    if np.any(np.diff(t) <= 0):
        raise BypassMeasError("settle_time: time does not increase")
    if not (math.isfinite(final) and final != 0 and tol > 0):
        raise BypassMeasError("settle_time: final must be non-zero and tol positive")
    k = t >= t_from
    if not np.any(k):
        raise BypassMeasError("settle_time: no sample after t_from")
    tt, err = t[k], np.abs(x[k] / final - 1.0)
    out = np.nonzero(err > tol)[0]
    if out.size == 0:
        return 0.0
    i = out[-1]
    if i == tt.size - 1:
        raise BypassMeasError(f"settle_time: still {err[-1]:.3g} off at the end of the record (tol {tol:g})")
    # interpolate the last crossing of the tolerance between samples i and i + 1
    e0, e1 = err[i], err[i + 1]
    tc = tt[i] + (tt[i + 1] - tt[i]) * (e0 - tol) / (e0 - e1) if e0 != e1 else tt[i + 1]
    return float(tc - t_from)


def pole_hz(f, mag) -> float:
    """-3 dB corner (Hz) of a low-pass magnitude: the first frequency where mag falls to mag[0]/sqrt(2),
    interpolated in log f and log mag. The lowest frequency must lie well below the corner."""
    f = _arr(f, "pole_hz: f", 3)
    m = _arr(mag, "pole_hz: mag", 3)
    if f.shape != m.shape:
        raise BypassMeasError("pole_hz: f and mag differ in length")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(m <= 0):
        raise BypassMeasError("pole_hz: f must rise and both must be positive")
    if abs(m[1] / m[0] - 1.0) > 0.01:
        raise BypassMeasError("pole_hz: the sweep does not start on the flat part (the corner lies too low)")
    lvl = m[0] / math.sqrt(2.0)
    below = np.nonzero(m < lvl)[0]
    if below.size == 0:
        raise BypassMeasError("pole_hz: the magnitude never falls by 3 dB")
    i = below[0]
    if i < 2:
        raise BypassMeasError("pole_hz: the sweep starts too close to the corner")
    lf0, lf1, lm0, lm1 = math.log(f[i - 1]), math.log(f[i]), math.log(m[i - 1]), math.log(m[i])
    return float(math.exp(lf0 + (lf1 - lf0) * (math.log(lvl) - lm0) / (lm1 - lm0)))


def read_table(path, first: str, column: str) -> tuple[np.ndarray, np.ndarray]:
    """Two columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames: the scale (whose
    header name must be `first`, e.g. 'frequency') and the vector `column`. Raises on a missing or empty file, a
    header without those names, a row of another length or a token that is not a finite number."""
    try:
        with open(path, "r", encoding="ascii") as fh:
            lines = [ln.split() for ln in fh if ln.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise BypassMeasError(f"{path}: cannot read ({exc})") from None
    if len(lines) < 3:
        raise BypassMeasError(f"{path}: fewer than two rows")
    head = lines[0]
    if not head or head[0] != first or column not in head:
        raise BypassMeasError(f"{path}: header {head!r} lacks {first!r} first or {column!r}")
    k = head.index(column)
    rows = []
    for n, toks in enumerate(lines[1:], start=2):
        if len(toks) != len(head):
            raise BypassMeasError(f"{path}:{n}: {len(toks)} fields, {len(head)} expected")
        try:
            rows.append((float(toks[0]), float(toks[k])))
        except ValueError:
            raise BypassMeasError(f"{path}:{n}: not a number") from None
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise BypassMeasError(f"{path}: not finite")
    return a[:, 0], a[:, 1]
