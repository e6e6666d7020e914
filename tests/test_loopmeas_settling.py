"""Tests of ustapll.loopmeas's settling to a fraction of a cycle (settling_interpolated) and of the loop-gain fit to
a step response (fit_gain): known-answer responses (an analytic second-order step, the linear loop of
python/ustapll/phase_step.py at a known gain), both orders where a largest excursion is picked, and garbled or missing
input. Pure Python: no simulation is run."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]

from ustapll import loopmeas as lm  # noqa: E402
from ustapll import phase_step as ps  # noqa: E402  (the linear loop after a phase step)

PS = 1e-12
NS = 1e-9
ZETA = 0.5
WN = 2 * np.pi / 80.0           # rad a reference cycle: about 90 cycles a ring, smooth between samples


def second_order(t):
    """The error of a second-order loop after a unit step: 1 - y(t), y the step response of
    wn^2 / (s^2 + 2 zeta wn s + wn^2); it crosses zero and overshoots by exp(-pi zeta / sqrt(1 - zeta^2))."""
    wd = WN * np.sqrt(1 - ZETA ** 2)
    return np.exp(-ZETA * WN * t) * (np.cos(wd * t) + ZETA / np.sqrt(1 - ZETA ** 2) * np.sin(wd * t))


OVERSHOOT = 100 * np.exp(-np.pi * ZETA / np.sqrt(1 - ZETA ** 2))        # 16.30 %


def last_band_crossing(band=0.1, t_end=600.0):
    """The analytic time of the last crossing of |e| = band (cycles), found on a fine grid and refined."""
    t = np.linspace(0, t_end, 600001)
    outside = np.nonzero(np.abs(second_order(t)) > band)[0][-1]
    edge = np.sign(second_order(t[outside])) * band
    return brentq(lambda x: second_order(x) - edge, t[outside], t[outside + 1])


def test_settling_interpolated_known_second_order_answer_and_sign():
    e = 0.8 * NS * second_order(np.arange(600.0))
    t_settle = last_band_crossing()
    s, o = lm.settling_interpolated(e, e[0], navg=1, final=0.0)
    assert s == pytest.approx(t_settle, abs=0.02)
    assert o == pytest.approx(OVERSHOOT, abs=0.05)
    # the whole-cycle figure of step_response is the first cycle inside the band for good
    s_int, o_int = lm.step_response(e, e[0], navg=1, final=0.0)
    assert s_int == int(np.ceil(t_settle)) and o_int == pytest.approx(o)
    # the other sign of the step: the same figures
    s_neg, o_neg = lm.settling_interpolated(-e, -e[0], navg=1, final=0.0)
    assert s_neg == pytest.approx(s, abs=1e-9) and o_neg == pytest.approx(o, abs=1e-9)
    # a settled value off zero: the same figures about it
    s_off, o_off = lm.settling_interpolated(e + 30 * PS, e[0] + 30 * PS, navg=1, final=30 * PS)
    assert s_off == pytest.approx(s, abs=1e-6) and o_off == pytest.approx(o, abs=1e-6)


def test_settling_interpolated_removes_the_modulators_pattern_with_the_ten_cycle_mean():
    e = 0.8 * NS * second_order(np.arange(600.0))
    pattern = np.tile([300, -250, 100, -200, 50], 120) * PS
    clean = lm.settling_interpolated(e, e[0], final=0.0)
    with_pattern = lm.settling_interpolated(e + pattern, e[0], final=0.0)
    assert with_pattern[0] == pytest.approx(clean[0], abs=1e-6)
    assert with_pattern[1] == pytest.approx(clean[1], abs=1e-6)
    # the ten-cycle mean lags the settling by about half its length: later than the raw samples' crossing
    assert last_band_crossing() < clean[0] < last_band_crossing() + 6


@pytest.mark.parametrize("dips", [(-0.2, -0.3), (-0.3, -0.2)])
def test_overshoot_is_the_largest_excursion_in_both_orders(dips):
    e = np.zeros(60)
    e[:3] = 1.0
    e[10], e[20] = dips
    s, o = lm.settling_interpolated(e * NS, 1.0 * NS, navg=1, final=0.0)
    assert o == pytest.approx(30.0)
    # the last excursion out of the band is the dip at cycle 20, back to 0 at cycle 21: it crosses the edge on
    # its own side (-0.1), at 20 + (d - (-0.1)) / d
    d = dips[1]
    assert s == pytest.approx(20 + (d + 0.1) / d)
    assert lm.step_response(e * NS, 1.0 * NS, navg=1, final=0.0)[0] == 21


def test_settling_inside_the_band_from_the_start_is_the_lead():
    e = np.concatenate([[1.0], np.full(40, 0.01)]) * NS
    s, o = lm.settling_interpolated(e[1:], 1.0 * NS, final=0.0)
    assert s == 5.0 and o == 0.0


def test_settling_interpolated_fails_on_garbled_short_or_unsettled_input():
    e = 0.8 * NS * second_order(np.arange(200.0))
    bad = e.copy()
    bad[50] = np.nan
    with pytest.raises(lm.MeasError):
        lm.settling_interpolated(bad, e[0], final=0.0)
    with pytest.raises(lm.MeasError):
        lm.settling_interpolated(e[:5], e[0], final=0.0)            # shorter than the average
    with pytest.raises(lm.MeasError):
        lm.settling_interpolated(np.array([]), e[0], final=0.0)
    with pytest.raises(lm.MeasError):
        lm.settling_interpolated(e, 0.0, final=0.0)                  # no step
    with pytest.raises(lm.NotSettled):
        lm.settling_interpolated(e[:30], e[0], final=0.0)            # still swinging at the end


# ---------------------------------------------------------------- the loop-gain fit

T = 10e-9
KVCO, ICP, N, F_REF = 213e6, 40e-6, 9.3, 100e6
# the loop filter of an earlier design of analog/lpf.sp (R1, C1, C2 on cp, R3, C3), kept as a known loop for these
# fits: with the present filter (python/ustapll/phase_step.py's LPF) and this Kvco and Icp the gain 8 case below fails the
# fit on its sign before it reaches the grid's end
LPF_T = (7.877e3, 142.2e-12, 1.855e-12, 8.400e3, 1.855e-12)


def linear(k, cycles=180):
    """The linear loop's error after a unit step, one value a reference cycle, with its gain scaled by k."""
    t = T * np.arange(cycles + 1.0)          # the exact solution on the grid: one point a cycle is enough
    e, _ = ps.phase_error(t, LPF_T, 30e-15, ICP * k, KVCO, N, F_REF, 1.0, 0.0)
    return e[:cycles]


@pytest.mark.parametrize("k_true", [0.7, 2.0])
def test_fit_gain_known_answer(k_true):
    pattern = np.tile([300, -250, 100, -200, 50], 40)[:150] * PS
    e = 9 * PS + 0.6 * NS * linear(k_true)[:150] + pattern
    fit = lm.fit_gain(e, linear, sign=+1)
    assert fit.k == pytest.approx(k_true, rel=2e-3)                 # a factor of 2 in the gain is far off
    assert fit.offset == pytest.approx(9 * PS, abs=0.5 * PS)
    assert fit.amplitude == pytest.approx(0.6 * NS, rel=2e-3)
    assert fit.rms < 0.5 * PS and fit.cycles == 150


def test_fit_gain_other_sign_and_a_swapped_sign():
    e = -0.6 * NS * linear(2.0)[:150] - 20 * PS
    fit = lm.fit_gain(e, linear, sign=-1)
    assert fit.k == pytest.approx(2.0, rel=2e-3) and fit.amplitude == pytest.approx(-0.6 * NS, rel=2e-3)
    assert fit.offset == pytest.approx(-20 * PS, abs=0.5 * PS)
    with pytest.raises(lm.MeasError, match="other sign"):
        lm.fit_gain(e, linear, sign=+1)


def test_fit_gain_fails_off_the_grid_noisy_or_garbled():
    with pytest.raises(lm.MeasError, match="end of the grid"):
        lm.fit_gain(0.6 * NS * linear(8.0)[:150], linear, sign=+1)
    rng = np.random.default_rng(7)
    noisy = 0.6 * NS * linear(2.0)[:150] + rng.normal(0, 1.0 * NS, 150)
    with pytest.raises(lm.MeasError):
        lm.fit_gain(noisy, linear, sign=+1)
    bad = 0.6 * NS * linear(2.0)[:150]
    bad[40] = np.nan
    with pytest.raises(lm.MeasError):
        lm.fit_gain(bad, linear, sign=+1)
    with pytest.raises(lm.MeasError):
        lm.fit_gain(bad[:8], linear, sign=+1)
    with pytest.raises(lm.MeasError, match="not 150 finite"):
        lm.fit_gain(0.6 * NS * linear(2.0)[:150], lambda k: linear(k)[:100], sign=+1)
    with pytest.raises(lm.MeasError):
        lm.fit_gain(0.6 * NS * linear(2.0)[:150], linear, sign=0)
