"""benches/vco/lock_range.py: vctrl from a band curve, band choice, and the temperature range's ends."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "vco"))
import lock_range as lr  # noqa: E402

CURVE = (0.8e9, 0.9e9, 1.1e9)      # Hz at 0.6, 0.9, 1.2 V


def test_vctrl_known_answer():
    assert lr.vctrl_for(0.85e9, CURVE) == pytest.approx(0.75)
    assert lr.vctrl_for(1.0e9, CURVE) == pytest.approx(1.05)
    assert lr.vctrl_for(0.79e9, CURVE) is None
    assert lr.vctrl_for(1.11e9, CURVE) is None


def test_vctrl_of_a_falling_curve_fails():
    with pytest.raises(lr.RangeError):
        lr.vctrl_for(0.85e9, (0.9e9, 0.8e9, 1.1e9))


def test_pick_band_nearest_mid_window():
    table = {}
    for b, f0 in enumerate((0.7e9, 0.8e9, 0.9e9)):
        for v in lr.VC:
            table[(b, v)] = f0 + 0.3e9 * (v - 0.6) / 0.6
    # 0.95 GHz: band 1 at 0.9 V exactly, band 0 at 1.1 V, band 2 at 0.7 V
    assert lr.pick_band(table, 0.95e9) == 1
    assert lr.pick_band(table, 1.15e9) == 2
    with pytest.raises(lr.RangeError):
        lr.pick_band(table, 1.3e9)


def test_margin_inside_and_outside():
    assert lr.margin(0.75, 0.85e9, CURVE) == pytest.approx(0.15)
    # 20 MHz below the curve's bottom, whose slope is 1/3 GHz/V: 60 mV outside
    assert lr.margin(None, 0.78e9, CURVE) == pytest.approx(-0.06)
    assert lr.margin(None, 1.12e9, CURVE) == pytest.approx(-0.02 / (0.2 / 0.3))


@pytest.mark.parametrize("margins,expect", [
    ([-0.1, 0.1, 0.3, 0.1, -0.3], (-20.0, 87.5)),
    ([-0.3, 0.1, 0.3, 0.1, -0.1], (-10.0, 100.0)),
])
def test_edge_both_orders(margins, expect):
    temps = [-40, 0, 27, 75, 125]
    lo, hi = lr.edge(temps, margins, 2)
    assert (lo, hi) == pytest.approx(expect)


def test_edge_stays_inside():
    assert lr.edge([-40, 27, 125], [0.1, 0.2, 0.05], 1) == (-40, 125)


def test_edge_outside_at_calibration_fails():
    with pytest.raises(lr.RangeError):
        lr.edge([-40, 27, 125], [0.1, -0.01, 0.05], 1)


def test_header_without_temp_fails():
    with pytest.raises(lr.RangeError):
        lr.header_at("* no temperature\n.param vdd=1.8\n", 27)
    assert ".temp -40" in lr.header_at(".temp 27\n", -40)
