"""Measurement code of benches/vco/ck_edges.py: 10..90 % rise and 90..10 % fall times, the point list.

Known answers are synthetic clocks (trapezoids sampled every 1 ps) with a 100 ps rising ramp and a 50 ps falling one
(0..100 %), so 10..90 % takes 80 ps and 40 ps; a clock with the two swapped gives the two swapped.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "vco"))
import ck_edges  # noqa: E402

VDD = 1.8


def clock(t_rise, t_fall, f=1e9, t_end=12e-9, t0=0.3e-9, dt=1e-12):
    t = np.arange(0.0, t_end, dt)
    T = 1.0 / f
    ph = np.mod(t - t0, T)
    v = np.where(ph < t_rise, ph / t_rise,
                 np.where(ph < T / 2, 1.0, np.where(ph < T / 2 + t_fall, 1.0 - (ph - T / 2) / t_fall, 0.0)))
    v = np.where(t < t0, 0.0, v)
    return t, VDD * v


@pytest.mark.parametrize("tr, tf", [(100e-12, 50e-12), (50e-12, 100e-12)])
def test_rise_and_fall_known_answer(tr, tf):
    t, v = clock(tr, tf)
    f = ck_edges.edge_figures(t, v, VDD, nsettle=4, n=5)
    assert f["rise_mean"] == pytest.approx(0.8 * tr, rel=0.01)
    assert f["fall_mean"] == pytest.approx(0.8 * tf, rel=0.01)
    assert f["rise_max"] == pytest.approx(0.8 * tr, rel=0.01)


def test_largest_edge_is_reported():
    t, v = clock(50e-12, 50e-12)
    # one slower rising edge (twice the ramp) inside the counted edges
    t2, v2 = clock(100e-12, 50e-12)
    sel = (t >= 6.3e-9 - 1e-12) & (t < 6.8e-9)
    v = np.where(sel, v2, v)
    f = ck_edges.edge_figures(t, v, VDD, nsettle=4, n=6)
    assert f["rise_max"] == pytest.approx(80e-12, rel=0.01)
    assert 40e-12 < f["rise_mean"] < 80e-12


def test_too_few_edges_or_garbled_fail():
    t, v = clock(50e-12, 50e-12, t_end=4e-9)
    with pytest.raises(ck_edges.EdgeError):
        ck_edges.edge_figures(t, v, VDD, nsettle=2, n=6)
    t, v = clock(50e-12, 50e-12)
    v[500] = np.nan
    with pytest.raises((ck_edges.EdgeError, RuntimeError)):
        ck_edges.edge_figures(t, v, VDD, nsettle=4, n=5)
    with pytest.raises(ck_edges.EdgeError):
        ck_edges.transition_times(t[:-1], v, VDD, 0.0, "rising")
    with pytest.raises(ck_edges.EdgeError):
        ck_edges.transition_times(t, np.nan_to_num(v), VDD, 0.0, "up")


def test_parse_points():
    assert ck_edges.parse_points("15:1.2,0:0.6") == [(15, 1.2), (0, 0.6)]
    for bad in ("", "16:1.2", "15-1.2", "a:0.6"):
        with pytest.raises(ck_edges.EdgeError):
            ck_edges.parse_points(bad)
