"""ustapll's jitter budget: noise sources combined through the closed loop into the output's time deviation, its
integrated, period and cycle-to-cycle jitter and each source's share.

Every figure here is an estimate: ngspice has no periodic noise analysis, so the oscillator's noise comes from its
impulse sensitivity (charge kicks in a transient) and from `.noise` at frozen states of its cycle, and the sampled
sources (the modulator, the slices' mismatch, the reference buffer's edges) come from their sequences. The bench
that measures the inputs is benches/budget/budget.py.

Units and conventions (SI throughout: seconds, hertz, amperes, coulombs):
  x(t)     time deviation of an edge from its ideal time (s); S_x(f) its one-sided PSD (s^2/Hz). Phase noise
           L(f) = 10 log10(S_phi(f) / 2) with S_phi = (2 pi f0)^2 S_x (dBc/Hz).
  Gamma    impulse sensitivity in time units: the lasting edge shift (s) per charge (C) injected at a node, as a
           function of the injection's phase in the cycle (s/C). A noise current i_n into that node makes
           dx/dt = Gamma(t) i_n(t).
  Loop     the linear loop of python/ustapll/linloop.py (the model bench's too): H = closed_loop takes a time
           error at the PFD input to the output (1 at low frequency); E = error_loop = 1 - H takes the
           oscillator's own time deviation to the output.

Functions (known-answer tests: tests/test_noisebudget.py):
  integrate(f, s, f_lo, f_hi)      integral of s over [f_lo, f_hi], exact for a power law between grid points
  rms(f, s_x, f_lo, f_hi)          sqrt of that: the rms jitter of S_x over the band
  period_weight, cc_weight         |1 - z^-1|^2 and |1 - z^-1|^4 at z = exp(j 2 pi f / f0): S_x weighted by
                                   them integrates to the period and cycle-to-cycle jitter
  cyclo_rate_psd(a_lf, a_hf)       the low-frequency PSD of dx/dt from a cyclostationary source seen through an
                                   impulse sensitivity (see the function)
  edge_shifts(...)                 the lasting edge shift each kick of a transient caused (least squares)
  mash111, dwa, averaged_time_error, mismatch_time_error   the modulator, the averaging generator and the PFD
                                   and pump slices' charge, from the model's equations
  sequence_psd(x, fs)              one-sided PSD of a sampled sequence (scipy's Welch estimate)
  combine(sources, ...)            the budget: jitter, period and cycle-to-cycle jitter, shares
A missing, garbled, non-finite or inconsistent input raises BudgetError.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np


class BudgetError(ValueError):
    """An input of the budget is missing, garbled or inconsistent."""


def spectrum(name: str, f, s, min_len: int = 2) -> tuple[np.ndarray, np.ndarray]:
    """(f, s) as float arrays after the checks every spectrum must pass: one-dimensional, equal lengths, at least
    min_len points, finite, f positive and rising, s not negative."""
    if f is None or s is None:
        raise BudgetError(f"{name}: missing spectrum")
    try:
        f = np.asarray(f, dtype=float)
        s = np.asarray(s, dtype=float)
    except (TypeError, ValueError) as e:
        raise BudgetError(f"{name}: not a numeric spectrum ({e})") from None
    if f.ndim != 1 or s.ndim != 1 or f.shape != s.shape:
        raise BudgetError(f"{name}: frequency and density must be 1-d arrays of one length ({f.shape}, {s.shape})")
    if f.size < min_len:
        raise BudgetError(f"{name}: {f.size} points, at least {min_len} needed")
    if not (np.isfinite(f).all() and np.isfinite(s).all()):
        raise BudgetError(f"{name}: a non-finite frequency or density")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise BudgetError(f"{name}: frequencies must be positive and rising")
    if np.any(s < 0):
        raise BudgetError(f"{name}: a negative density")
    return f, s


def integrate(f, s, f_lo: float, f_hi: float, cover: bool = True, name: str = "spectrum") -> float:
    """Integral of s(f) df over [f_lo, f_hi]. Between grid points s is taken as a power law (a straight line in
    log-log; a straight line where an end is zero), so a flat, 1/f or 1/f^2 spectrum integrates exactly. With
    cover, the grid must span the band; without, the band is clipped to the grid."""
    f, s = spectrum(name, f, s)
    if not (0 < f_lo < f_hi) or not math.isfinite(f_hi):
        raise BudgetError(f"{name}: bad band {f_lo:g}..{f_hi:g} Hz")
    if cover and (f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9)):
        raise BudgetError(f"{name}: the grid {f[0]:g}..{f[-1]:g} Hz does not span {f_lo:g}..{f_hi:g} Hz")
    lo, hi = max(f_lo, f[0]), min(f_hi, f[-1])
    if not lo < hi:
        return 0.0
    # the grid cut to the band, its ends interpolated (log-log, or linearly where a value is zero)
    inner = (f > lo) & (f < hi)
    fx = np.concatenate(([lo], f[inner], [hi]))
    sx = np.array([_interp_pl(f, s, x) for x in (lo, hi)])
    sx = np.concatenate(([sx[0]], s[inner], [sx[1]]))
    total = 0.0
    for a, b, ya, yb in zip(fx[:-1], fx[1:], sx[:-1], sx[1:]):
        if ya <= 0 or yb <= 0:
            total += 0.5 * (ya + yb) * (b - a)
            continue
        k = math.log(yb / ya) / math.log(b / a)
        if abs(k + 1) < 1e-9:
            total += ya * a * math.log(b / a)
        else:
            total += ya * a / (k + 1) * ((b / a) ** (k + 1) - 1)
    return float(total)


def _interp_pl(f: np.ndarray, s: np.ndarray, x: float) -> float:
    i = int(np.searchsorted(f, x))
    if i <= 0:
        return float(s[0])
    if i >= f.size:
        return float(s[-1])
    a, b, ya, yb = f[i - 1], f[i], s[i - 1], s[i]
    if x == b:
        return float(yb)
    if ya <= 0 or yb <= 0:
        return float(ya + (yb - ya) * (x - a) / (b - a))
    return float(ya * (yb / ya) ** (math.log(x / a) / math.log(b / a)))


def interp_loglog(f_new, f, s) -> np.ndarray:
    """s(f) at f_new, straight lines in log-log (zero stays zero); held at the end values outside the grid."""
    f, s = spectrum("interpolation", f, s)
    f_new = np.asarray(f_new, dtype=float)
    return np.array([_interp_pl(f, s, float(x)) for x in f_new])


def rms(f, s_x, f_lo: float, f_hi: float, cover: bool = True, name: str = "spectrum") -> float:
    """rms time jitter (s) of the time-deviation PSD s_x (s^2/Hz) over [f_lo, f_hi]."""
    return math.sqrt(integrate(f, s_x, f_lo, f_hi, cover, name))


def period_weight(f, f0: float) -> np.ndarray:
    """|1 - exp(-j 2 pi f / f0)|^2 = 4 sin^2(pi f / f0): S_x times this is the PSD of the period's deviation."""
    return 4.0 * np.sin(np.pi * np.asarray(f, dtype=float) / f0) ** 2


def cc_weight(f, f0: float) -> np.ndarray:
    """|1 - exp(-j 2 pi f / f0)|^4: S_x times this is the PSD of the difference of two adjacent periods."""
    return period_weight(f, f0) ** 2


def phase_noise_dbc(f0: float, s_x) -> np.ndarray:
    """L(f) in dBc/Hz of a time-deviation PSD (s^2/Hz) on a carrier f0: 10 log10((2 pi f0)^2 S_x / 2)."""
    s_x = np.asarray(s_x, dtype=float)
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(0.5 * (2 * np.pi * f0) ** 2 * s_x)


# ---------------------------------------------------------------------------------------------------------------
# The oscillator: impulse sensitivity and cyclostationary noise
# ---------------------------------------------------------------------------------------------------------------

def edge_shifts(edges, kicks, settle_cycles, t_from: float) -> tuple[np.ndarray, float, float]:
    """The lasting shift (s) of the edge train that each kick caused, by one least-squares fit of
        t_n = t_0 + n T + sum_k D_k [t_n > kick_k]
    to the edges after t_from, leaving out the edges within settle_cycles[k] periods after kick k (the transient
    the kick leaves). Returns (D, T, rms residual). kicks: kick times, rising; settle_cycles: one count a kick. The
    fit needs at least two edges between two kicks."""
    e = np.asarray(edges, dtype=float)
    kt = np.asarray(kicks, dtype=float)
    st = np.asarray(settle_cycles, dtype=float)
    if e.ndim != 1 or e.size < 8 or not np.isfinite(e).all() or np.any(np.diff(e) <= 0):
        raise BudgetError("edge_shifts: the edges must be a rising 1-d array of at least 8 finite times")
    if kt.ndim != 1 or kt.size < 1 or kt.shape != st.shape or np.any(np.diff(kt) <= 0) or not np.isfinite(kt).all():
        raise BudgetError("edge_shifts: kick times must be rising and have one settling count each")
    n = np.arange(e.size, dtype=float)
    t_guess = float(np.median(np.diff(e)))
    use = e > t_from
    for t, c in zip(kt, st):
        use &= ~((e > t) & (e < t + c * t_guess))
    bounds = np.concatenate(([t_from], kt, [np.inf]))
    for a, b in zip(bounds[:-1], bounds[1:]):
        if np.count_nonzero(use & (e > a) & (e < b)) < 2:
            raise BudgetError(f"edge_shifts: fewer than two settled edges between {a:.4g} s and {b:.4g} s")
    cols = [np.ones_like(e), n] + [(e > t).astype(float) for t in kt]
    a = np.stack(cols, axis=1)[use]
    y = e[use]
    x, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - a @ x
    return x[2:], float(x[1]), float(np.sqrt(np.mean(res ** 2)))


def periodic_interp(phase, values, at) -> np.ndarray:
    """Linear interpolation of a function of the cycle's phase (0..1, periodic) sampled at `phase`."""
    ph = np.mod(np.asarray(phase, dtype=float), 1.0)
    v = np.asarray(values, dtype=float)
    if ph.ndim != 1 or ph.shape != v.shape or ph.size < 2 or not np.isfinite(v).all():
        raise BudgetError("periodic_interp: phases and values must be 1-d, of one length, finite")
    o = np.argsort(ph)
    ph, v = ph[o], v[o]
    if np.any(np.diff(ph) <= 0):
        raise BudgetError("periodic_interp: a phase is given twice")
    xp = np.concatenate((ph - 1, ph, ph + 1))
    fp = np.concatenate((v, v, v))
    return np.interp(np.mod(np.asarray(at, dtype=float), 1.0), xp, fp)


def cyclo_rate_psd(a_lf, a_hf) -> np.ndarray:
    """Low-frequency one-sided PSD of dx/dt = Gamma(t) i_n(t) for a noise current that changes with the cycle.

    a_lf: K x F array, a_lf[k, j] = Gamma(tau_k) sqrt(S_i(tau_k, f_j)) at K equally spaced states tau_k of the cycle
    (S_i the current's PSD with the circuit frozen at tau_k, at the offset f_j); a_hf: K values, the same at a
    frequency near the carrier, where the noise is white. With Gamma sqrt(S_i) written as a Fourier series c_m,
    dx/dt at an offset f holds |c_0|^2 S(f) plus the noise near every harmonic folded down, sum_{m != 0} |c_m|^2
    S(m f0). The first is the square of the cycle's mean of a_lf; the second, by Parseval, the cycle's mean of
    a_hf^2 less the square of its mean. Flicker thus enters through the mean of Gamma alone and white noise
    through its rms."""
    a = np.asarray(a_lf, dtype=float)
    w = np.asarray(a_hf, dtype=float)
    if a.ndim != 2 or w.ndim != 1 or a.shape[0] != w.size or a.shape[0] < 2:
        raise BudgetError("cyclo_rate_psd: a_lf must be K x F and a_hf K long, K >= 2")
    if not (np.isfinite(a).all() and np.isfinite(w).all()):
        raise BudgetError("cyclo_rate_psd: a non-finite input")
    folded = max(float(np.mean(w ** 2) - np.mean(w) ** 2), 0.0)
    return np.mean(a, axis=0) ** 2 + folded


def gated_psd(f, s, floor: float, duty: float) -> np.ndarray:
    """PSD at low frequency of a noise current that reaches its node only for a share `duty` of each cycle (a pump
    source steered to the filter): the slow part (s - floor) scaled by duty^2, the white floor by duty (its
    samples in different cycles independent)."""
    f, s = spectrum("gated source", f, s)
    if not (0 < duty <= 1) or not (floor >= 0) or not math.isfinite(floor):
        raise BudgetError(f"gated_psd: bad duty {duty!r} or floor {floor!r}")
    return duty ** 2 * np.clip(s - floor, 0.0, None) + duty * np.minimum(s, floor)


# ---------------------------------------------------------------------------------------------------------------
# The modulator, the averaging generator and the slices (the model's equations: rtl/ustapll_mash111.sv,
# rtl/ustapll_dwa.sv, model/pfd_rnm.sv, model/cp_slice_rnm.sv)
# ---------------------------------------------------------------------------------------------------------------

def mash111(frac: int, modulus: int, n: int) -> np.ndarray:
    """n outputs c[1..n] of the MASH 1-1-1 from its all-zero reset: three accumulators modulo `modulus`,
    c[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2] (rtl/ustapll_mash111.sv)."""
    frac, modulus, n = int(frac), int(modulus), int(n)
    if not (1 <= modulus <= 4095 and 0 <= frac < modulus and n >= 1):
        raise BudgetError(f"mash111: needs 1 <= MOD <= 4095, 0 <= f < MOD, n >= 1 (f {frac}, MOD {modulus}, n {n})")
    a1 = a2 = a3 = 0
    c1 = [0, 0, 0]   # carries at n, n-1, n-2 (registered)
    c2 = [0, 0, 0]
    c3 = [0, 0, 0]
    out = np.empty(n, dtype=np.int64)
    for i in range(n):
        s1, s2, s3 = a1 + frac, a2 + a1, a3 + a2
        k1, k2, k3 = int(s1 >= modulus), int(s2 >= modulus), int(s3 >= modulus)
        a1, a2, a3 = s1 - k1 * modulus, s2 - k2 * modulus, s3 - k3 * modulus
        c1 = [k1, c1[0], c1[1]]
        c2 = [k2, c2[0], c2[1]]
        c3 = [k3, c3[0], c3[1]]
        out[i] = c1[2] + c2[1] - c2[2] + c3[0] - 2 * c3[1] + c3[2]
    return out


def dwa(y) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The averaging generator at step 1/4 (rtl/ustapll_dwa.sv) for the words y[k] = K + c[k]: returns (d_inte,
    n_dwa, flags), n_dwa[k, i] = 1 where channel i takes an extra count in period k and flags[k, i] = F_i[k]
    (channel i takes the lag edge that ends period k). DivN_i[k] = d_inte[k] + n_dwa[k, i]."""
    y = np.asarray(y, dtype=np.int64)
    if y.ndim != 1 or y.size < 1 or np.any(y < 0):
        raise BudgetError("dwa: the words must be a 1-d array of non-negative integers")
    d_inte = y // 4
    j = y % 4
    p = 0
    f = np.zeros(4, dtype=np.int64)
    n_out = np.zeros((y.size, 4), dtype=np.int64)
    f_out = np.zeros((y.size, 4), dtype=np.int64)
    for k in range(y.size):
        nn = np.array([int(((i - p) % 4) < j[k]) for i in range(4)])
        f = f ^ nn ^ nn[3]
        p = (p + int(j[k])) % 4
        n_out[k] = nn
        f_out[k] = f
    return d_inte, n_out, f_out


def averaged_time_error(k_int: int, frac: int, modulus: int, n: int, t_vco: float, skip: int = 64):
    """The four channels' mean edge against the ideal edge (s) at step 1/4, from the model's equations: the mean
    channel advances by y[k]/4 VCO periods a reference period, the ideal by (K + f/MOD)/4, so e[k] =
    t_vco (sum_{m <= k} y[m]/4 - k (K + f/MOD)/4) (mean removed). Also returns the flags F_i[k] (the channel
    offsets from the lead edge in VCO periods). The first `skip` updates after reset are dropped."""
    if not (t_vco > 0 and math.isfinite(t_vco)):
        raise BudgetError(f"averaged_time_error: VCO period {t_vco!r}")
    c = mash111(frac, modulus, n + skip)
    y = int(k_int) + c
    _, _, flags = dwa(y)
    ratio = (int(k_int) + frac / modulus) / 4.0
    e = t_vco * (np.cumsum(y / 4.0) - ratio * np.arange(1, y.size + 1))
    e, flags = e[skip:], flags[skip:]
    return e - e.mean(), flags


def slice_offsets(e_q, flags, t_vco: float) -> np.ndarray:
    """Each slice's channel edge against the reference edge at lock (s), K x M: the averaged error e_q plus the
    slice's flag less the cycle's mean flag, in VCO periods t_vco (the four channels of averaged_time_error)."""
    e_q = np.asarray(e_q, dtype=float)
    fl = np.asarray(flags, dtype=float)
    if fl.ndim != 2 or fl.shape[0] != e_q.size:
        raise BudgetError("slice_offsets: flags must be K x M with K the length of e_q")
    if not (t_vco > 0 and math.isfinite(t_vco)):
        raise BudgetError(f"slice_offsets: VCO period {t_vco!r}")
    return e_q[:, None] + t_vco * (fl - fl.mean(axis=1, keepdims=True))


def pump_share(off, td: float, f_ref: float) -> float:
    """The share of the cycle in which a pump slice's sources reach cp, the mean of its UP and DN times over the
    cycles and slices times f_ref. The four slices share one reset (analog/pfd_reset.sp), td after the last of the
    five edges: slice i's UP runs from the reference edge for L + td and its DN from its own channel edge for
    L + td - off_i, L = max(0, max_j off_j) the last edge against the reference, so the share is
    f_ref (td + mean(L - off_i / 2)). off: K x M channel offsets (slice_offsets), s."""
    o = np.asarray(off, dtype=float)
    if o.ndim != 2 or o.shape[0] < 1 or o.shape[1] < 1 or not np.isfinite(o).all():
        raise BudgetError("pump_share: the offsets must be a finite K x M array")
    if not (td > 0 and math.isfinite(td) and f_ref > 0 and math.isfinite(f_ref)):
        raise BudgetError(f"pump_share: bad reset delay {td!r} or reference frequency {f_ref!r}")
    last = np.clip(o.max(axis=1), 0.0, None)
    d = f_ref * (td + float(np.mean(last[:, None] - 0.5 * o)))
    if not 0 < d < 1:
        raise BudgetError(f"pump_share: a share of {d!r} is not within the cycle")
    return d


def mismatch_time_error(e_q, flags, t_vco: float, i_up, i_dn) -> np.ndarray:
    """The time error (s) that the slices' current mismatch adds to the averaged edge. The four slices share one
    reset (model/pfd_rnm.sv, model/pfd_reset_rnm.sv): every slice's UP runs from the reference edge and its DN from
    its own channel edge to the reset, td after the last of the five edges, so slice i puts
        q_i = I_up,i (L + td) - I_dn,i (L + td - off_i),   L = max(0, max_j off_j),
    on the filter a cycle (with the currents of model/cp_slice_rnm.sv), off_i = e_q + t_vco (F_i - mean_i F) the
    channel's offset from the reference at lock and L the last edge's time after the reference edge. The error is
    that charge less what equal currents I_m (the mean of every slice's UP and DN) would put there, I_m off_i, over
    the loop's slope sum_i (I_up,i + I_dn,i) / 2:
        sum_i [(I_up,i - I_m) (L + td) - (I_dn,i - I_m) (L + td - off_i)] / (sum_i (I_up,i + I_dn,i) / 2),
    less its mean over the record. The reset delay's share, sum_i (I_up,i - I_dn,i) td, is the same every cycle
    and drops out with the mean (td is not an input); the common-mode mismatch sum_i (I_up,i - I_dn,i) times the
    overlap L, which follows the channels' spread from cycle to cycle, does not."""
    e_q = np.asarray(e_q, dtype=float)
    fl = np.asarray(flags, dtype=float)
    iu = np.asarray(i_up, dtype=float)
    idn = np.asarray(i_dn, dtype=float)
    if fl.ndim != 2 or fl.shape[0] != e_q.size or fl.shape[1] != iu.size or iu.shape != idn.shape:
        raise BudgetError("mismatch_time_error: flags must be K x M with M slice currents of each kind")
    if not (np.all(iu > 0) and np.all(idn > 0) and np.isfinite(iu).all() and np.isfinite(idn).all()):
        raise BudgetError("mismatch_time_error: slice currents must be positive")
    if not np.isfinite(e_q).all():
        raise BudgetError("mismatch_time_error: a non-finite averaged error")
    i_mean = 0.5 * (iu.mean() + idn.mean())
    off = slice_offsets(e_q, fl, t_vco)
    last = np.clip(off.max(axis=1, keepdims=True), 0, None)
    q = (iu - i_mean) * last - (idn - i_mean) * (last - off)
    e = q.sum(axis=1) / (0.5 * (iu + idn).sum())
    return e - e.mean()


def sequence_psd(x, fs: float, nperseg: int = 16384) -> tuple[np.ndarray, np.ndarray]:
    """One-sided PSD (units^2/Hz) of a sequence sampled at fs: scipy.signal.welch, Hann window, half overlap,
    a straight line taken off each segment. The zero bin is dropped."""
    from scipy import signal
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2 * nperseg or not np.isfinite(x).all():
        raise BudgetError(f"sequence_psd: need a finite 1-d record of at least {2 * nperseg} samples")
    if not (fs > 0 and math.isfinite(fs)):
        raise BudgetError(f"sequence_psd: bad sample rate {fs!r}")
    f, s = signal.welch(x, fs=fs, window="hann", nperseg=nperseg, detrend="linear", scaling="density")
    return f[1:], s[1:]


# ---------------------------------------------------------------------------------------------------------------
# The budget
# ---------------------------------------------------------------------------------------------------------------

@dataclass
class Source:
    """One noise source at the output: its time-deviation PSD s_x (s^2/Hz) on its own grid f, and whether the
    grid is a sampled sequence's (up to f_ref / 2) rather than a continuous spectrum."""
    name: str
    f: np.ndarray
    s_x: np.ndarray
    sampled: bool = False

    def __post_init__(self):
        self.f, self.s_x = spectrum(self.name, self.f, self.s_x)


def combine(sources: list[Source], f0: float, band: tuple[float, float], f_top: float) -> dict:
    """The budget of output sources: {"jitter_s", "period_jitter_s", "cc_jitter_s", "var_s2" {name: variance in the
    band}, "share_pct" {name: %}}. The integrated jitter is over `band` (every source's grid must span it);
    the period and cycle-to-cycle jitter weight S_x by period_weight / cc_weight from band[0] to f_top (a sampled
    source only to the end of its grid)."""
    if not sources:
        raise BudgetError("combine: no sources")
    if not (f0 > 0 and math.isfinite(f0)):
        raise BudgetError(f"combine: bad carrier {f0!r}")
    names = [s.name for s in sources]
    if len(set(names)) != len(names):
        raise BudgetError(f"combine: a source is given twice ({names})")
    if not f_top > band[0]:
        raise BudgetError(f"combine: the period jitter's top {f_top!r} Hz lies below the band")
    var, per, cc = {}, 0.0, 0.0
    for s in sources:
        var[s.name] = integrate(s.f, s.s_x, band[0], band[1], True, s.name)
        if s.sampled:
            fw, sw = s.f, s.s_x
        else:
            # the weights swing once every f0: above f0/8 the spectrum is resampled on a linear grid of f0/64
            if s.f[0] > band[0] * (1 + 1e-9) or s.f[-1] < f_top * (1 - 1e-9):
                raise BudgetError(f"{s.name}: the grid {s.f[0]:g}..{s.f[-1]:g} Hz does not span "
                                  f"{band[0]:g}..{f_top:g} Hz")
            knee = min(f0 / 8, f_top)
            lin = np.linspace(knee, f_top, max(int(math.ceil(64 * (f_top - knee) / f0)), 1) + 1)
            fw = np.concatenate(([band[0]], s.f[(s.f > band[0]) & (s.f < knee)], lin))
            sw = interp_loglog(fw, s.f, s.s_x)
        per += integrate(fw, sw * period_weight(fw, f0), band[0], f_top, not s.sampled, s.name)
        cc += integrate(fw, sw * cc_weight(fw, f0), band[0], f_top, not s.sampled, s.name)
    total = sum(var.values())
    if not total > 0:
        raise BudgetError("combine: no power in the band")
    return {"jitter_s": math.sqrt(total), "period_jitter_s": math.sqrt(per), "cc_jitter_s": math.sqrt(cc),
            "var_s2": var, "share_pct": {k: 100.0 * v / total for k, v in var.items()}}
