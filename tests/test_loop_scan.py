"""The VCO scan's count as the loop bench uses it (python/ustapll/curves.py with its default count: the band pick and
the 930 MHz control voltage of the loop bench come from it).

The count is NCOUNT = 8 cycles from rising edge NSETTLE = 4 (0-based), so 13 edges are needed. The known-answer
edge train has a different period in every cycle (1 ns + 10 ps per cycle), so a count that starts one edge early
or late, or counts one cycle more or less, gives another frequency: 8 / (8 ns + 10 ps x (4 + ... + 11)) = 8 / 8.6 ns
= 930.23 MHz here, against 939.0 MHz (from edge 3), 921.7 MHz (from edge 5), 925.9 MHz (9 cycles) and
934.6 MHz (7 cycles). Pure Python: no simulation is run."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll import curves  # noqa: E402

VDD = 1.8
NS = 1e-9
PS = 1e-12


def chirp_edges(n, t0=0.3 * NS):
    """n rising edges; the period from edge k to edge k + 1 is 1 ns + 10 ps x k."""
    periods = 1.0 * NS + 10 * PS * np.arange(n - 1)
    return t0 + np.concatenate([[0.0], np.cumsum(periods)])


def waveform(rises, high=0.45 * NS, edge=20e-12, dt=1e-12):
    """A sampled clock whose mid-swing crossings are the given rising edges and those edges plus `high`."""
    tt, vv = [0.0], [0.0]
    for r in rises:
        tt += [r - edge / 2, r + edge / 2, r + high - edge / 2, r + high + edge / 2]
        vv += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, rises[-1] + 1.5 * NS, dt)
    return t, np.interp(t, tt, vv)


EXPECTED = 8 / (8 * NS + 10 * PS * sum(range(4, 12)))


def test_known_answer_of_the_default_count():
    assert EXPECTED == pytest.approx(930.233e6, rel=1e-6)
    assert curves.frequency(chirp_edges(20)) == pytest.approx(EXPECTED, rel=1e-12)


@pytest.mark.parametrize("nsettle, ncount, f_mhz", [(3, 8, 939.0), (5, 8, 921.7), (4, 9, 925.9), (4, 7, 934.6)])
def test_a_count_one_off_gives_another_frequency(nsettle, ncount, f_mhz):
    f = curves.frequency(chirp_edges(20), nsettle, ncount)
    assert f == pytest.approx(f_mhz * 1e6, abs=0.1e6)
    assert abs(f / EXPECTED - 1) > 4e-3


def test_the_count_needs_thirteen_edges():
    assert curves.frequency(chirp_edges(13)) == pytest.approx(EXPECTED, rel=1e-12)
    with pytest.raises(curves.CurvesError):
        curves.frequency(chirp_edges(12))


def test_measure_from_a_waveform_uses_the_same_count():
    # the bench's path: ck and clk_out waveforms into curves.measure with its default count
    rises = chirp_edges(16)
    t, ck = waveform(rises)
    r = curves.measure(t, ck, ck, VDD)
    assert r["f_hz"] == pytest.approx(EXPECTED, rel=1e-6)
    # the duty cycle over the same 8 periods from edge 4: 8 x 0.45 ns high over 8.6 ns
    assert r["duty_pct"] == pytest.approx(100 * 8 * 0.45 / 8.6, abs=0.01)


def test_garbled_edges_fail():
    with pytest.raises(curves.CurvesError):
        curves.frequency(np.full(20, 1.0 * NS))                 # no time between the counted edges
    with pytest.raises(curves.CurvesError):
        curves.frequency([])
