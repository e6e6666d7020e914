"""Measurement code of benches/vco/ck_load.py: charge per edge over vdd, the pick of the worst, the readers.

Known answers are synthetic pin currents i = C dv/dt of a 50 % trapezoid clock (60 ps ramps, sampled every 1 ps)
into capacitances set here; the netlist cases are in tests/cases/vco/.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "vco"))
import ck_load  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vco"
VDD = 1.8
T0, PERIOD, EDGE = 0.2e-9, 1e-9, 60e-12


def pin_current(c_rise, c_fall, ncyc=8, dt=1e-12, rising_first=True):
    """Time and current into a pin whose capacitance is c_rise while its voltage rises and c_fall while it falls,
    driven by the bench's 50 % clock (first edge toward vdd with rising_first, else toward 0)."""
    t = np.arange(0.0, T0 + ncyc * PERIOD + dt / 2, dt)
    ph = np.mod(t - T0, PERIOD)
    dv = np.where(ph < EDGE, VDD / EDGE, np.where((ph >= PERIOD / 2) & (ph < PERIOD / 2 + EDGE), -VDD / EDGE, 0.0))
    dv = np.where(t < T0, 0.0, dv)
    if not rising_first:
        dv = -dv
    return t, np.where(dv > 0, c_rise, c_fall) * dv


def test_known_capacitance():
    t, i = pin_current(50e-15, 50e-15)
    rise, fall = ck_load.edge_capacitances(t, i, VDD, T0, PERIOD, 2, 5)
    assert rise.size == 5 and fall.size == 5
    assert np.allclose(rise, 50e-15, rtol=0.01) and np.allclose(fall, 50e-15, rtol=0.01)
    assert ck_load.pin_figures(rise, fall)["c"] == pytest.approx(50e-15, rel=0.01)


def test_falling_first_pin():
    t, i = pin_current(30e-15, 30e-15, rising_first=False)
    rise, fall = ck_load.edge_capacitances(t, i, VDD, T0, PERIOD, 1, 4, rising_first=False)
    assert np.allclose(rise, 30e-15, rtol=0.01) and np.allclose(fall, 30e-15, rtol=0.01)


def test_swapped_sign_or_edge_fails():
    t, i = pin_current(50e-15, 50e-15)
    with pytest.raises(ck_load.LoadError):
        ck_load.edge_capacitances(t, -i, VDD, T0, PERIOD, 2, 5)
    with pytest.raises(ck_load.LoadError):
        ck_load.edge_capacitances(t, i, VDD, T0, PERIOD, 2, 5, rising_first=False)


@pytest.mark.parametrize("cr, cf", [(40e-15, 60e-15), (60e-15, 40e-15)])
def test_worst_of_rise_and_fall(cr, cf):
    t, i = pin_current(cr, cf)
    f = ck_load.pin_figures(*ck_load.edge_capacitances(t, i, VDD, T0, PERIOD, 2, 5))
    assert f["c_rise"] == pytest.approx(cr, rel=0.01)
    assert f["c_fall"] == pytest.approx(cf, rel=0.01)
    assert f["c"] == pytest.approx(60e-15, rel=0.01)
    assert f["c_edge_max"] == pytest.approx(60e-15, rel=0.01)


def test_edge_max_picks_the_largest_edge():
    f = ck_load.pin_figures(np.array([10e-15, 14e-15, 10e-15]), np.array([11e-15, 11e-15, 11e-15]))
    assert f["c"] == pytest.approx(11.333e-15, rel=1e-3)
    assert f["c_edge_max"] == pytest.approx(14e-15)


@pytest.mark.parametrize("order", [(9, 10), (10, 9)])
def test_worst_over_ratios_in_both_orders(order):
    def figs(c):
        return {p: {"c": c, "c_rise": c, "c_fall": c, "c_edge_max": c} for p in ck_load.SOURCES}
    per = {order[0]: figs(70e-15), order[1]: figs(75e-15)}
    w = ck_load.worst(per)
    assert w["ck_sel"]["c"] == 75e-15 and w["ck_sel"]["ratio"] == order[1]
    with pytest.raises(ck_load.LoadError):
        ck_load.worst({})


def test_garbled_inputs_fail():
    t, i = pin_current(50e-15, 50e-15)
    with pytest.raises(ck_load.LoadError):
        ck_load.edge_capacitances(t, i[:-1], VDD, T0, PERIOD, 2, 5)
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(ck_load.LoadError):
        ck_load.edge_capacitances(t, bad, VDD, T0, PERIOD, 2, 5)
    with pytest.raises(ck_load.LoadError):   # the window runs past the data
        ck_load.edge_capacitances(t, i, VDD, T0, PERIOD, 4, 10)
    with pytest.raises(ck_load.LoadError):
        ck_load.edge_capacitances(t[::-1], i, VDD, T0, PERIOD, 2, 5)
    with pytest.raises(ck_load.LoadError):
        ck_load.pin_figures(np.array([]), np.array([]))


def test_count_rising():
    t, i = pin_current(1.0, 1.0)
    v = np.cumsum(i) * 1e-12  # the clock itself (charge over a 1 F pin)
    assert ck_load.count_rising(t, v, VDD, T0 + 1.5 * PERIOD, T0 + 4.5 * PERIOD) == 3


def test_wiring_sum_and_garbled_netlist():
    txt = (CASES / "ck_wiring.spice").read_text()
    assert ck_load.wiring_ff(txt, "ck") == pytest.approx(5.0)
    assert ck_load.wiring_ff(txt, "ckb") == pytest.approx(4.0)
    with pytest.raises(ck_load.LoadError):
        ck_load.wiring_ff(txt, "lead")
    with pytest.raises(ck_load.LoadError):
        ck_load.wiring_ff((CASES / "ck_wiring_garbled.spice").read_text(), "ck")


def test_wire_estimate_reader():
    txt = "c_w_ck ck vss 20f\nc_w_ckb ckb vss 15f\n"
    assert ck_load.wire_estimate_ff(txt, "c_w_ck") == 20.0
    assert ck_load.wire_estimate_ff(txt, "c_w_ckb") == 15.0
    with pytest.raises(ck_load.LoadError):
        ck_load.wire_estimate_ff(txt, "c_w_lead")
    pll = (ROOT / "analog" / "pll_core.sp").read_text()
    assert ck_load.wire_estimate_ff(pll, "c_w_ck") > 0
