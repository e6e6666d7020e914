"""Figures of ustapll's real-number model: closed-loop response, its -3 dB bandwidth and peaking, the in-band
ratio of two phase-noise spectra, and the largest spur of a phase record.

Definitions (times in seconds, frequencies in Hz, phase in radians unless named otherwise):

Closed-loop response by lock-in (:func:`tone_response`)
    The reference edge k sits at t_k + phi_k, phi_k = a sin(2 pi f (t_k - t_0)), t_k the unmodulated edge
    times; the output's edge deviation is x_k = err_k + phi_k (err_k the mean channel edge minus the
    modulated reference edge, so x_k is the channels' own deviation from t_k). Over a whole number of the
    tone's periods, H(f) = sum x_k e^(-j w t_k) / sum phi_k e^(-j w t_k), w = 2 pi f.

Bandwidth and peaking (:func:`bandwidth_peaking`)
    |H| in dB against f, rising f. Peaking = the largest |H| in dB (0 dB is |H| = 1, the loop's own
    low-frequency gain). Bandwidth = the lowest f above the peak at which |H| falls through -3 dB,
    interpolated linearly in (log f, dB) between the two points around the crossing.

Phase spectrum (:func:`psd`)
    One-sided power spectral density of a sampled record x (rad^2/Hz), after removing its mean and straight
    line, with a Hann window over the whole record: S(f_m) = 2 |X_m|^2 / (fs sum w^2).

In-band ratio (:func:`inband_ratio_db`)
    10 log10 of the integral of S_a over (f_lo, f_hi] over that of S_b (the same bins).

Largest spur (:func:`largest_spur_dbc`)
    Blackman-Harris window (4 terms) over the whole record. A spur is a local maximum of |X|^2 above f_min
    (and below fs/2 less the lobe); its power is the sum of |X|^2 over the main lobe (+-4 bins), which for a
    phase tone A cos(w t) gives the sideband (A/2)^2 = sum / (N sum w^2). dBc = 10 log10 of that. The
    largest over every local maximum is returned (a noise bump counts as a spur: the figure bounds the
    spurs from above).
Every function raises FigureError on a missing, non-finite, too short or inconsistent input.
"""
from __future__ import annotations

import math

import numpy as np


class FigureError(ValueError):
    """A figure cannot be made from the given input."""


def _finite(name: str, x, ndim: int = 1, min_len: int = 2) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != ndim or a.size < min_len:
        raise FigureError(f"{name}: need a {ndim}-d array of at least {min_len} values, got shape {a.shape}")
    if not np.isfinite(a).all():
        raise FigureError(f"{name}: non-finite value")
    return a


def tone_response(t, err, phi, f_tone: float) -> complex:
    """H at f_tone from the unmodulated edge times t, the errors err and the reference modulation phi
    (seconds, one value an edge; a whole number of tone periods is the caller's choice)."""
    t = _finite("t", t, min_len=4)
    err = _finite("err", err, min_len=4)
    phi = _finite("phi", phi, min_len=4)
    if not (t.shape == err.shape == phi.shape):
        raise FigureError("t, err and phi must have one length")
    if not f_tone > 0 or not math.isfinite(f_tone):
        raise FigureError(f"tone frequency {f_tone} is not positive")
    if np.any(np.diff(t) <= 0):
        raise FigureError("t must rise")
    rot = np.exp(-2j * np.pi * f_tone * (t - t[0]))
    den = np.sum(phi * rot)
    if abs(den) <= 1e-3 * np.sum(np.abs(phi)) or not np.any(phi):
        raise FigureError("the reference modulation has no component at the tone's frequency")
    return complex(np.sum((err + phi) * rot) / den)


def bandwidth_peaking(f, mag_db) -> tuple[float, float]:
    """(-3 dB bandwidth in Hz, peaking in dB) of a closed-loop magnitude response (see the docstring)."""
    f = _finite("f", f, min_len=3)
    m = _finite("mag_db", mag_db, min_len=3)
    if f.shape != m.shape:
        raise FigureError("f and mag_db must have one length")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise FigureError("f must be positive and rising")
    peak = int(np.argmax(m))
    peaking = float(m[peak])
    if m[0] < -3.0:
        raise FigureError(f"the response starts at {m[0]:.2f} dB, already below -3 dB: no pass band in range")
    for i in range(peak, f.size - 1):
        if m[i] >= -3.0 > m[i + 1]:
            lf0, lf1 = math.log(f[i]), math.log(f[i + 1])
            x = lf0 + (lf1 - lf0) * (m[i] + 3.0) / (m[i] - m[i + 1])
            return float(math.exp(x)), peaking
    raise FigureError("the response does not fall through -3 dB within the frequencies given")


def psd(x, fs: float) -> tuple[np.ndarray, np.ndarray]:
    """(f, S) one-sided PSD of x (units^2/Hz), mean and line removed, Hann window (see the docstring)."""
    x = _finite("x", x, min_len=16)
    if not fs > 0:
        raise FigureError("fs must be positive")
    n = x.size
    k = np.arange(n)
    x = x - np.polyval(np.polyfit(k, x, 1), k)
    w = np.hanning(n)
    spec = np.fft.rfft(w * x)
    s = 2.0 * np.abs(spec) ** 2 / (fs * np.sum(w ** 2))
    f = np.fft.rfftfreq(n, 1.0 / fs)
    return f, s


def inband_ratio_db(f, s_a, s_b, f_lo: float, f_hi: float) -> float:
    """10 log10 of the power of s_a over that of s_b in (f_lo, f_hi]."""
    f = _finite("f", f, min_len=3)
    a = _finite("s_a", s_a, min_len=3)
    b = _finite("s_b", s_b, min_len=3)
    if not (f.shape == a.shape == b.shape):
        raise FigureError("f, s_a and s_b must have one length")
    if not 0 <= f_lo < f_hi:
        raise FigureError(f"bad band {f_lo}..{f_hi} Hz")
    band = (f > f_lo) & (f <= f_hi)
    if band.sum() < 2:
        raise FigureError(f"fewer than two bins in {f_lo}..{f_hi} Hz")
    pa, pb = float(np.sum(a[band])), float(np.sum(b[band]))
    if not (pa > 0 and pb > 0):
        raise FigureError("a spectrum has no power in the band")
    return 10.0 * math.log10(pa / pb)


_BH = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4


def largest_spur_dbc(phase, fs: float, f_min: float) -> tuple[float, float]:
    """(dBc, f in Hz) of the largest spur of a phase record (radians, sampled at fs) above f_min."""
    x = _finite("phase", phase, min_len=64)
    if not fs > 0 or not 0 < f_min < fs / 2:
        raise FigureError(f"bad fs {fs} or f_min {f_min}")
    n = x.size
    k = np.arange(n)
    x = x - np.polyval(np.polyfit(k, x, 1), k)
    a = 2 * np.pi * k / (n - 1)
    w = _BH[0] - _BH[1] * np.cos(a) + _BH[2] * np.cos(2 * a) - _BH[3] * np.cos(3 * a)
    p = np.abs(np.fft.rfft(w * x)) ** 2
    f = np.fft.rfftfreq(n, 1.0 / fs)
    norm = n * np.sum(w ** 2)
    lo = max(int(np.searchsorted(f, f_min)), LOBE + 1)
    hi = p.size - LOBE - 1
    if hi <= lo:
        raise FigureError("the record is too short for a spur search above f_min")
    best, best_f = -math.inf, math.nan
    for i in range(lo, hi):
        if p[i] >= p[i - 1] and p[i] > p[i + 1]:
            line = float(np.sum(p[i - LOBE:i + LOBE + 1])) / norm
            if line > best:
                best, best_f = line, float(f[i])
    if not best > 0:
        raise FigureError("no spectral line found above f_min")
    return 10.0 * math.log10(best), best_f
