"""Measurements of the V2I filter-bypass bench (python/ustapll/bypassmeas.py, benches/vco/run_bypass.py).

Known answers are set here: an ideal edge train with a known period step, an exponential approach with a known
time constant, a one-pole magnitude with a known corner; each tight enough to catch a factor of 2 or a swapped
sign. Missing, short or garbled input must raise (tests/cases/bypass/step_garbled.txt: a waveform with a token
that is not a number)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from ustapll import bypassmeas as pm  # noqa: E402
from ustapll import wave  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bypass"


def test_mean_period_and_step_known_answer():
    p0, p1 = 1.0e-9, 1.0e-9 * (1 - 500e-6)  # 500 ppm shorter period after 100 ns
    before = np.arange(0, 101) * p0
    after = before[-1] + np.arange(1, 201) * p1
    r = np.concatenate([before, after])
    assert pm.mean_period(r, 10e-9, 95e-9) == pytest.approx(p0, rel=1e-9)
    assert pm.mean_period(r, 110e-9, 290e-9) == pytest.approx(p1, rel=1e-9)
    ppm = pm.step_ppm(pm.mean_period(r, 10e-9, 95e-9), pm.mean_period(r, 110e-9, 290e-9))
    assert ppm == pytest.approx(500.25, abs=0.1)  # faster after: positive
    assert pm.step_ppm(p1, p0) == pytest.approx(-500.0, abs=0.1)


def test_mean_period_rejects_bad_input():
    with pytest.raises(pm.BypassMeasError):
        pm.mean_period([1e-9, 2e-9, 3e-9], 0, 5e-9)  # too few periods
    with pytest.raises(pm.BypassMeasError):
        pm.mean_period(np.arange(30)[::-1] * 1e-9, 0, 30e-9)  # time runs backwards
    with pytest.raises(pm.BypassMeasError):
        pm.mean_period([], 0, 1)
    with pytest.raises(pm.BypassMeasError):
        pm.mean_period(["a", "b"], 0, 1)
    with pytest.raises(pm.BypassMeasError):
        pm.step_ppm(0.0, 1e-9)
    with pytest.raises(pm.BypassMeasError):
        pm.step_ppm(float("nan"), 1e-9)


def test_settle_time_known_answer():
    tau, tol = 0.2e-6, 1e-3
    t = np.linspace(0, 3e-6, 30001)
    x = 100e-6 * (1 - np.exp(-t / tau))
    # |x/final - 1| = exp(-t/tau) <= tol from t = tau * ln(1/tol) = 1.3816 us
    assert pm.settle_time(t, x, 0.0, 100e-6, tol) == pytest.approx(tau * math.log(1 / tol), rel=1e-3)
    assert pm.settle_time(t, x, 0.5e-6, 100e-6, tol) == pytest.approx(tau * math.log(1 / tol) - 0.5e-6, rel=1e-3)
    # an overshoot from above gives the same time
    assert pm.settle_time(t, 100e-6 * (1 + np.exp(-t / tau)), 0.0, 100e-6, tol) == pytest.approx(
        tau * math.log(1 / tol), rel=1e-3)


def test_settle_time_rejects_unsettled_and_garbled():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(pm.BypassMeasError):
        pm.settle_time(t, 1 - np.exp(-t / 1e-6), 0.0, 1.0, 1e-3)  # still off at the end
    with pytest.raises(pm.BypassMeasError):
        pm.settle_time(t, np.ones(100), 0.0, 1.0, 1e-3)  # lengths differ
    with pytest.raises(pm.BypassMeasError):
        pm.settle_time(t, np.ones(101), 2e-6, 1.0, 1e-3)  # nothing after t_from
    with pytest.raises(pm.BypassMeasError):
        pm.settle_time(t, np.ones(101), 0.0, 0.0, 1e-3)


def test_pole_known_answer():
    f = np.logspace(1, 7, 121)
    fc = 1.06e3
    m = 1 / np.sqrt(1 + (f / fc) ** 2)
    assert pm.pole_hz(f, m) == pytest.approx(fc, rel=0.01)
    assert pm.pole_hz(f, 3.0 * m) == pytest.approx(fc, rel=0.01)  # a flat gain does not move it


def test_pole_rejects_bad_input():
    f = np.logspace(1, 7, 121)
    with pytest.raises(pm.BypassMeasError):
        pm.pole_hz(f, np.ones_like(f))  # never falls
    with pytest.raises(pm.BypassMeasError):
        pm.pole_hz(f, 1 / np.sqrt(1 + (f / 5.0) ** 2))  # corner below the sweep
    with pytest.raises(pm.BypassMeasError):
        pm.pole_hz(f[::-1], np.ones_like(f))
    with pytest.raises(pm.BypassMeasError):
        pm.pole_hz(f, np.full_like(f, np.nan))


def test_garbled_waveform_file_raises():
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(CASES / "step_garbled.txt", ["v(ck)"])
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(CASES / "missing.txt", ["v(ck)"])


def test_read_table():
    f, h = pm.read_table(CASES / "ac_ok.txt", "frequency", "h")
    assert list(f) == [10.0, 100.0, 1000.0] and list(h) == [1.0, 0.99, 0.5]
    with pytest.raises(pm.BypassMeasError):
        pm.read_table(CASES / "ac_truncated.txt", "frequency", "h")
    with pytest.raises(pm.BypassMeasError):
        pm.read_table(CASES / "ac_ok.txt", "time", "h")
    with pytest.raises(pm.BypassMeasError):
        pm.read_table(CASES / "ac_ok.txt", "frequency", "v(x)")
    with pytest.raises(pm.BypassMeasError):
        pm.read_table(CASES / "step_garbled.txt", "time", "v(ck)")
    with pytest.raises(pm.BypassMeasError):
        pm.read_table(CASES / "missing.txt", "frequency", "h")
