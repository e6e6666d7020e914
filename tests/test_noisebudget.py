"""Known-answer tests of the jitter budget's combination (python/ustapll/noisebudget.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from ustapll import noisebudget as nb

ROOT = Path(__file__).resolve().parents[1]


# ---- integration: a flat spectrum, a power law, a single pole

def test_flat_spectrum_integrates_to_its_level_times_the_band():
    f = np.logspace(3, 9, 241)
    s0 = 4e-26                                         # s^2/Hz
    j = nb.rms(f, np.full_like(f, s0), 10e3, 50e6)
    assert j == pytest.approx(math.sqrt(s0 * (50e6 - 10e3)), rel=1e-9)
    # 2.0 ps exactly for a level that puts 4 ps^2 into 10 kHz..50 MHz
    s1 = 4e-24 / (50e6 - 10e3)
    assert nb.rms(f, np.full_like(f, s1), 10e3, 50e6) * 1e12 == pytest.approx(2.0, rel=1e-9)


def test_one_over_f_squared_integrates_exactly():
    f = np.logspace(3, 10, 57)
    c = 1e-12
    got = nb.integrate(f, c / f ** 2, 1e4, 5e7)
    assert got == pytest.approx(c * (1 / 1e4 - 1 / 5e7), rel=1e-9)


def test_single_pole_shape():
    f = np.logspace(3, 10, 7 * 40 + 1)
    s0, fp = 1e-25, 2e6
    s = s0 / (1 + (f / fp) ** 2)
    got = nb.integrate(f, s, 10e3, 50e6)
    want = s0 * fp * (math.atan(50e6 / fp) - math.atan(10e3 / fp))
    assert got == pytest.approx(want, rel=2e-3)
    # the whole single pole: pi/2 * s0 * fp
    assert nb.integrate(f, s, 1e3, 1e10) == pytest.approx(0.5 * math.pi * s0 * fp, rel=3e-3)


def test_band_must_be_covered_unless_clipped():
    f = np.logspace(4, 7, 31)
    s = np.ones_like(f)
    with pytest.raises(nb.BudgetError):
        nb.integrate(f, s, 1e4, 5e7)                    # the grid stops at 10 MHz
    assert nb.integrate(f, s, 1e4, 5e7, cover=False) == pytest.approx(1e7 - 1e4, rel=1e-9)


# ---- period and cycle-to-cycle jitter of white frequency noise

def test_period_and_cc_jitter_of_white_frequency_noise():
    # S(dx/dt) = c flat: sigma_period^2 = c T / 2 and sigma_cc^2 = c T (independent periods)
    f0 = 1e9
    c = 1e-20
    f = np.logspace(2, math.log10(60 * f0), 400)
    src = nb.Source("vco", f, c / (2 * np.pi * f) ** 2)
    res = nb.combine([src], f0, (1e3, 50e6), 50 * f0)
    t = 1 / f0
    assert res["period_jitter_s"] ** 2 == pytest.approx(c * t / 2, rel=0.01)
    assert res["cc_jitter_s"] ** 2 == pytest.approx(c * t, rel=0.01)
    assert res["jitter_s"] ** 2 == pytest.approx(c / (4 * np.pi ** 2) * (1 / 1e3 - 1 / 50e6), rel=1e-6)
    assert res["share_pct"]["vco"] == pytest.approx(100.0)


def test_shares_add_up():
    f = np.logspace(3, 10, 200)
    a = nb.Source("a", f, np.full_like(f, 1e-26))
    b = nb.Source("b", f, np.full_like(f, 3e-26))
    res = nb.combine([a, b], 1e9, (1e4, 5e7), 1e9)
    assert res["share_pct"]["a"] == pytest.approx(25.0)
    assert res["share_pct"]["b"] == pytest.approx(75.0)
    assert res["jitter_s"] == pytest.approx(math.sqrt(4e-26 * (5e7 - 1e4)), rel=1e-9)


# ---- the oscillator

def test_cyclostationary_rate_psd_known_answers():
    k, nf = 32, 5
    tau = np.arange(k) / k
    s_white = 2e-24
    # constant sensitivity, stationary white noise: Gamma^2 S at every frequency
    g = np.full(k, 3e3)
    a = np.outer(g, np.full(nf, math.sqrt(s_white)))
    assert np.allclose(nb.cyclo_rate_psd(a, a[:, 0]), (3e3) ** 2 * s_white, rtol=1e-12)
    # a sensitivity with zero mean: flicker does not enter, white noise enters as the mean square
    g = 5e3 * np.sin(2 * np.pi * tau)
    s_fl = 1e-20
    a = np.outer(g, np.full(nf, math.sqrt(s_fl + s_white)))
    out = nb.cyclo_rate_psd(a, g * math.sqrt(s_white))
    assert np.allclose(out, 0.5 * (5e3) ** 2 * s_white, rtol=1e-9)
    with pytest.raises(nb.BudgetError):
        nb.cyclo_rate_psd(a, g[:-1])
    with pytest.raises(nb.BudgetError):
        nb.cyclo_rate_psd(np.where(a > 0, np.nan, a), g)


def test_edge_shifts_recovers_known_kicks():
    t0, t = 1e-9, 1.1e-9
    n = np.arange(300)
    kicks = np.array([40.3, 80.6, 120.1, 200.9]) * t
    shift = np.array([-3e-12, 1.5e-12, 0.25e-12, 6e-12])
    e = t0 + n * t
    for k, d in zip(kicks, shift):
        e = e + d * (e > k)
        near = (e > k) & (e < k + 2 * t)
        e = e + 0.7e-12 * near                          # a transient that the settling window leaves out
    got, period, resid = nb.edge_shifts(e, kicks, [3, 3, 3, 3], 5 * t)
    assert np.allclose(got, shift, atol=1e-16)
    assert period == pytest.approx(t, rel=1e-12)
    assert resid < 1e-18
    with pytest.raises(nb.BudgetError):
        nb.edge_shifts(e, kicks[::-1], [3, 3, 3, 3], 5 * t)      # kicks not rising
    with pytest.raises(nb.BudgetError):
        nb.edge_shifts(e, np.array([40.3, 40.8]) * t, [3, 3], 5 * t)   # no settled edge between two kicks


def test_gated_source():
    f = np.logspace(3, 9, 61)
    floor = 1e-22
    slow = 1e-18 / f
    out = nb.gated_psd(f, floor + slow, floor, 0.05)
    assert np.allclose(out, 0.05 ** 2 * slow + 0.05 * floor)
    with pytest.raises(nb.BudgetError):
        nb.gated_psd(f, floor + slow, floor, 0.0)


# ---- the modulator, the averaging generator and the slices

def test_mash_mean_and_dwa_sums():
    c = nb.mash111(200, 1000, 5000)
    assert abs(int(c.sum()) - 0.2 * 5000) <= 4                     # the shaped error telescopes
    assert c.min() >= -3 and c.max() <= 4
    y = 37 + c
    d, ndwa, flags = nb.dwa(y)
    assert np.array_equal(4 * d + ndwa.sum(axis=1), y)              # the channels' ratios add up to y
    assert set(np.unique(flags)) <= {0, 1}
    assert not flags[:, 3].any()                                    # channel 3 is the lead
    with pytest.raises(nb.BudgetError):
        nb.mash111(1000, 1000, 10)                                  # f must be below MOD


def test_averaged_quantization_error_variance():
    # e = -(T/4) (1 - z^-1)^2 e3/MOD with e3/MOD uniform: variance (T/4)^2 * 6/12
    t = 1 / 930e6
    e, flags = nb.averaged_time_error(37, 819, 4093, 1 << 16, t)
    assert np.var(e) == pytest.approx((t / 4) ** 2 * 0.5, rel=0.05)
    assert flags.shape == (1 << 16, 4)


def test_mismatch_time_error_known_answer():
    t = 1e-9
    flags = np.array([[1, 0, 0, 0], [0, 0, 0, 0]])
    e_q = np.zeros(2)
    iu = np.array([1.01, 1.0, 1.0, 1.0]) * 1e-5
    idn = np.full(4, 1e-5)
    e = nb.mismatch_time_error(e_q, flags, t, iu, idn)
    # cycle 0: offsets T (0.75, -0.25, -0.25, -0.25); mean current 1.00125e-5; charge 0.0075 T * 1e-5 over 4.005e-5
    x = 0.0075 * t / 4.005
    assert np.allclose(e, [x / 2, -x / 2], rtol=1e-9, atol=0)
    assert np.allclose(nb.mismatch_time_error(e_q, flags, t, np.full(4, 1e-5), np.full(4, 1e-5)), 0.0)
    # the same with the flagged slice last in the vector: the last edge is the same, and so is the error
    e_last = nb.mismatch_time_error(e_q, flags[:, ::-1], t, iu[::-1], idn)
    assert np.allclose(e_last, [x / 2, -x / 2], rtol=1e-9, atol=0)
    with pytest.raises(nb.BudgetError):
        nb.mismatch_time_error(e_q, flags, t, iu, -idn)
    with pytest.raises(nb.BudgetError):
        nb.mismatch_time_error(e_q, flags[:, :3], t, iu, idn)
    with pytest.raises(nb.BudgetError):
        nb.mismatch_time_error(np.array([0.0, np.nan]), flags, t, iu, idn)


def test_mismatch_time_error_common_mode_times_the_shared_overlap():
    # every slice's UP 1 % above its DN (common-mode mismatch): the shared reset's overlap L, the last channel's offset
    # after the reference, carries sum (I_up - I_dn) L = 0.04 I L; L = 0.75 T, 0.5 T, 0 in the three cycles (one, two,
    # no channel flagged); slope 4.02 I. (Each slice with its own reset would give 0.005 I sum |off_i|: 1.5 T, 2 T, 0,
    # the first two the other way round.)
    t = 1e-9
    i = 1e-5
    flags = np.array([[1, 0, 0, 0], [1, 1, 0, 0], [0, 0, 0, 0]])
    e = nb.mismatch_time_error(np.zeros(3), flags, t, np.full(4, 1.01 * i), np.full(4, i))
    raw = np.array([0.03, 0.02, 0.0]) * t / 4.02
    assert np.allclose(e, raw - raw.mean(), rtol=1e-9, atol=0)
    assert e[0] > e[1] > e[2]
    # the averaged error moves every offset: at -0.5 T the flagged channel is 0.25 T after the reference (L = 0.25 T),
    # at -0.9 T every channel is before it (L = 0, the reference the last edge); sum off_i = 4 e_q enters through the
    # DN mismatch, which is equal here, so only L differs
    e_q = np.array([-0.5 * t, -0.9 * t])
    fl = np.array([[1, 0, 0, 0], [1, 0, 0, 0]])
    e = nb.mismatch_time_error(e_q, fl, t, np.full(4, 1.01 * i), np.full(4, i))
    im = 0.5 * (1.01 * i + i)
    q = [4 * (1.01 * i - im) * last - 4 * (i - im) * (last - eq)
         for last, eq in ((0.25 * t, -0.5 * t), (0.0, -0.9 * t))]
    raw = np.array(q) / (4.02 * i)
    assert np.allclose(e, raw - raw.mean(), rtol=1e-9, atol=0)


def test_sequence_psd_of_white_noise():
    rng = np.random.default_rng(1)
    x = rng.normal(0, 2e-12, 1 << 16)
    f, s = nb.sequence_psd(x, 100e6, nperseg=4096)
    # white: one-sided level 2 sigma^2 / fs
    assert np.median(s) == pytest.approx(2 * (2e-12) ** 2 / 100e6, rel=0.1)
    assert f[-1] == pytest.approx(50e6)


# ---- missing or garbled input

@pytest.mark.parametrize("f,s", [
    (None, [1, 2, 3]),
    ([1e3, 1e4, 1e5], None),
    ([1e3, 1e4, 1e5], [1, 2]),                                     # lengths differ
    ([1e3, 1e5, 1e4], [1, 2, 3]),                                  # not rising
    ([1e3, 1e4, 1e5], [1, float("nan"), 3]),
    ([1e3, 1e4, 1e5], [1, -2, 3]),                                 # a negative density
    ([0.0, 1e4, 1e5], [1, 2, 3]),
    ([1e3, 1e4, 1e5], ["a", "b", "c"]),
    ([1e3], [1.0]),
])
def test_garbled_spectra_fail(f, s):
    with pytest.raises(nb.BudgetError):
        nb.integrate(f, s, 2e3, 5e4, cover=False)


def test_combine_rejects_bad_input():
    f = np.logspace(3, 10, 50)
    a = nb.Source("a", f, np.full_like(f, 1e-26))
    with pytest.raises(nb.BudgetError):
        nb.combine([], 1e9, (1e4, 5e7), 1e9)
    with pytest.raises(nb.BudgetError):
        nb.combine([a, a], 1e9, (1e4, 5e7), 1e9)                    # a source twice
    with pytest.raises(nb.BudgetError):
        nb.combine([nb.Source("z", f, np.zeros_like(f))], 1e9, (1e4, 5e7), 1e9)   # no power
    with pytest.raises(nb.BudgetError):
        nb.Source("bad", f, np.full_like(f, np.inf))
    short = nb.Source("short", np.logspace(5, 10, 20), np.full(20, 1e-26))
    with pytest.raises(nb.BudgetError):
        nb.combine([short], 1e9, (1e4, 5e7), 1e9)                   # its grid misses the band's start


def test_slice_offsets_known_answer_and_bad_input():
    e = np.array([1e-12, -2e-12])
    fl = np.array([[0, 1, 1, 0], [1, 1, 1, 0]])
    t = 1e-9
    got = nb.slice_offsets(e, fl, t)
    assert got.shape == (2, 4)
    assert got[0] == pytest.approx([1e-12 - 0.5e-9, 1e-12 + 0.5e-9, 1e-12 + 0.5e-9, 1e-12 - 0.5e-9])
    assert got[1] == pytest.approx([-2e-12 + 0.25e-9] * 3 + [-2e-12 - 0.75e-9])
    with pytest.raises(nb.BudgetError):
        nb.slice_offsets(e, fl[:1], t)                       # rows do not match e_q
    with pytest.raises(nb.BudgetError):
        nb.slice_offsets(e, fl, 0.0)


def test_pump_share_known_answer():
    # one cycle: three slices 0.25 ns early, one 0.75 ns late (the last edge, L = 0.75 ns), td 0.3 ns, 100 MHz:
    # UP on L + td = 1.05 ns in every slice; DN on 1.30 ns in the three early ones and 0.30 ns in the late one;
    # the mean of UP and DN over the slices 1.05 - 0.5 * mean(off) = 1.05 ns (mean off 0), share 0.105
    off = np.array([[-0.25e-9, -0.25e-9, -0.25e-9, 0.75e-9]])
    assert nb.pump_share(off, 0.3e-9, 1e8) == pytest.approx(0.105, rel=1e-12)
    # every channel 0.4 ns early: L = 0 (the reference is last), UP td, DN td + 0.4 ns: share f (td + 0.2 ns)
    assert nb.pump_share(np.full((2, 4), -0.4e-9), 0.3e-9, 1e8) == pytest.approx(0.05, rel=1e-12)
    # every channel 0.4 ns late: L = 0.4 ns, UP td + 0.4 ns, DN td: the same share (a swapped sign gives 0.03 or 0.07)
    assert nb.pump_share(np.full((2, 4), 0.4e-9), 0.3e-9, 1e8) == pytest.approx(0.05, rel=1e-12)


@pytest.mark.parametrize("off, td, f", [(np.zeros(4), 0.3e-9, 1e8), (np.full((1, 4), np.nan), 0.3e-9, 1e8),
                                        (np.zeros((1, 4)), 0.0, 1e8), (np.zeros((1, 4)), 0.3e-9, -1e8),
                                        (np.full((1, 4), 20e-9), 0.3e-9, 1e8)])
def test_pump_share_refuses_bad_input(off, td, f):
    with pytest.raises(nb.BudgetError):
        nb.pump_share(off, td, f)
