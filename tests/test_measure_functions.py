"""Known answers for the model measurement's functions (benches/model/measure.py): result lines, pump tables,
charge per cycle, settling, UP/DN overlap, delays after a clock edge, the filter fits and the band choice."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import measure as m  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"


# ---- result lines -------------------------------------------------------------------------------------------

def test_rows_reads_only_its_tag():
    text = (CASES / "pump_dc_tail.log").read_text()
    up = m.rows(text, "pump_up")
    assert up[0] == [8.0, 0.6, pytest.approx(1.00595e-05)]
    assert len(up) == 3 and len(m.rows(text, "pump_dn")) == 3
    assert m.rows(text, "preset") == [[1.0, 0.760524], [2.0, 0.906226], [4.0, 1.05193]]
    assert m.rows(text, "done") == [[]]


def test_rows_fails_on_an_empty_field():
    # ngspice prints "ROW skew " when the vector it substitutes does not exist: a number is missing
    with pytest.raises(m.MeasureError, match="unparsed"):
        m.rows("ROW offset 2 2E-09 &tr\n", "offset")
    with pytest.raises(m.MeasureError, match="non-finite"):
        m.rows("ROW skew nan\n", "skew")


# ---- pump table ---------------------------------------------------------------------------------------------

def pump_rows(codes, vouts, scale_dn=1.0):
    up = [[c, v, 1e-6 * (8 + c) * (1 + 0.01 * j)] for c in codes for j, v in enumerate(vouts)]
    dn = [[c, v, scale_dn * 1e-6 * (8 + c) * (1 - 0.01 * j)] for c in codes for j, v in enumerate(vouts)]
    return up, dn


def test_pump_table_pairs_up_and_dn_by_code_and_voltage():
    up, dn = pump_rows([7, 8], (0.6, 0.9, 1.2))
    t = m.pump_table(up[::-1], dn, [7, 8], (0.6, 0.9, 1.2))     # order of the lines does not matter
    assert t[(8, 2)] == (pytest.approx(16e-6 * 1.02), pytest.approx(16e-6 * 0.98))
    assert t[(7, 0)] == (pytest.approx(15e-6), pytest.approx(15e-6))


def test_pump_table_fails():
    vouts = (0.6, 0.9, 1.2)
    up, dn = pump_rows([8], vouts)
    with pytest.raises(m.MeasureError, match="missing"):
        m.pump_table(up[:-1], dn, [8], vouts)
    with pytest.raises(m.MeasureError, match="twice"):
        m.pump_table(up + up[:1], dn, [8], vouts)
    with pytest.raises(m.MeasureError, match="not positive"):
        m.pump_table(up, pump_rows([8], vouts, scale_dn=-1.0)[1], [8], vouts)   # DN with its sign
    with pytest.raises(m.MeasureError, match="unexpected point"):
        m.pump_table(up, [[8, 0.7, 1e-5]] + dn[1:], [8], vouts)


# ---- charge per cycle ---------------------------------------------------------------------------------------

def pulse_current(t, starts, width, amp):
    i = np.zeros_like(t)
    for s in starts:
        i[(t >= s) & (t < s + width)] = amp
    return i


def test_charge_per_cycle_known_pulses():
    t = np.linspace(0, 50e-9, 50001)                 # 1 ps samples
    # +10 uA for 500 ps in each cycle (5 fC), and in the second cycle a -10 uA, 200 ps pulse as well
    i = pulse_current(t, [23e-9, 33e-9, 43e-9], 500e-12, 10e-6) + pulse_current(t, [35e-9], 200e-12, -10e-6)
    q = m.charge_per_cycle(t, i, 18e-9, 10e-9, 3)
    assert q == pytest.approx([5e-15, 3e-15, 5e-15], abs=2e-17)
    # sign: a current out of cp gives negative charge
    assert m.charge_per_cycle(t, -i, 18e-9, 10e-9, 3)[0] == pytest.approx(-5e-15, abs=2e-17)


def test_charge_per_cycle_interpolates_window_ends():
    # a constant current over windows that do not fall on samples: q = I * T exactly
    t = np.array([0.0, 3.3e-9, 7.7e-9, 21e-9, 40e-9])
    q = m.charge_per_cycle(t, np.full(5, 2e-6), 1e-9, 10e-9, 2)
    assert q == pytest.approx([2e-14, 2e-14], rel=1e-12)
    # a ramp i = a t: charge over [t1, t2] = a (t2^2 - t1^2) / 2, exact for the trapezoidal rule on a line
    t = np.linspace(0, 30e-9, 7)
    a = 1e3
    q = m.charge_per_cycle(t, a * t, 2e-9, 10e-9, 2)
    assert q == pytest.approx([a * (12e-9 ** 2 - 2e-9 ** 2) / 2, a * (22e-9 ** 2 - 12e-9 ** 2) / 2], rel=1e-9)


def test_charge_per_cycle_fails_short_or_garbled():
    t = np.linspace(0, 40e-9, 101)
    with pytest.raises(m.MeasureError, match="do not span"):
        m.charge_per_cycle(t, np.zeros_like(t), 18e-9, 10e-9, 3)
    t2 = t.copy()
    t2[50] = t2[49]
    with pytest.raises(m.MeasureError, match="rise"):
        m.charge_per_cycle(t2, np.zeros_like(t), 1e-9, 10e-9, 2)


def test_settled_mean():
    assert m.settled_mean([5.00e-15, 5.01e-15, 5.02e-15]) == pytest.approx(5.01e-15)
    with pytest.raises(m.MeasureError, match="not settled"):
        m.settled_mean([4e-15, 5e-15, 6e-15])
    with pytest.raises(m.MeasureError, match="two cycles"):
        m.settled_mean([5e-15])


# ---- overlap, pulses, delays --------------------------------------------------------------------------------

def test_overlap_both_orders():
    # UP 1.00..1.30 ns, DN 1.05..1.32 ns: both high 1.05..1.30 = 250 ps, whichever rises first
    assert m.overlap(1.00e-9, 1.30e-9, 1.05e-9, 1.32e-9) == pytest.approx(250e-12)
    assert m.overlap(1.05e-9, 1.32e-9, 1.00e-9, 1.30e-9) == pytest.approx(250e-12)


def test_overlap_fails():
    with pytest.raises(m.MeasureError, match="before its rising"):
        m.overlap(1.3e-9, 1.0e-9, 1.05e-9, 1.32e-9)          # UP's edges swapped
    with pytest.raises(m.MeasureError, match="do not overlap"):
        m.overlap(1.0e-9, 1.1e-9, 1.2e-9, 1.4e-9)


def test_pulse_after():
    assert m.pulse_after([1e-9, 11e-9], [1.2e-9, 11.3e-9], 5e-9) == (11e-9, 11.3e-9)
    with pytest.raises(m.MeasureError, match="no falling"):
        m.pulse_after([1e-9, 11e-9], [1.2e-9], 5e-9)
    with pytest.raises(m.MeasureError, match="no rising"):
        m.pulse_after([1e-9], [1.2e-9], 5e-9)


def test_delays_after_latest_clock_edge():
    ck = np.arange(20) * 1.075e-9
    lead = ck[[3, 12]] + 157e-12
    ch = ck[[4, 5, 13]] + 105e-12
    assert m.delays_after(ck, lead) == pytest.approx([157e-12, 157e-12])
    assert m.delays_after(ck, ch) == pytest.approx([105e-12] * 3)
    with pytest.raises(m.MeasureError, match="no clock edge"):
        m.delays_after(ck + 1e-9, [0.5e-9])


# ---- filter fits --------------------------------------------------------------------------------------------

F = np.logspace(4, 7, 31)
S = 2j * np.pi * F


def test_fit_shunt_rc():
    g, c, mis = m.fit_shunt_rc(F, 1 / 30.35e3 + S * 1.0e-12)
    assert 1 / g == pytest.approx(30.35e3, rel=1e-9) and c == pytest.approx(1.0e-12, rel=1e-9) and mis < 1e-9
    # a series R-C is not a shunt R || C: the misfit shows it
    assert m.fit_shunt_rc(F, m.series_rc(F, 30e3, 1e-12))[2] > 0.1


@pytest.mark.parametrize("r1, c1, c2", [(6397.0, 157.9e-12, 2.878e-12), (12e3, 40e-12, 9e-12)])
def test_fit_zero_branch_known_values(r1, c1, c2):
    y = 3e-9 + m.series_rc(F, r1, c1) + S * c2
    fr1, fc1, fc2, g0, mis = m.fit_zero_branch(F, y)
    assert (fr1, fc1, fc2) == (pytest.approx(r1, rel=1e-6), pytest.approx(c1, rel=1e-6), pytest.approx(c2, rel=1e-6))
    assert g0 == pytest.approx(3e-9, rel=1e-3) and mis < 1e-6


def test_fit_zero_branch_with_rounded_input():
    # six significant digits, as ngspice's echo prints them
    y = m.series_rc(F, 6397.0, 157.9e-12) + S * 3.17e-12
    yr = np.array([complex(float(f"{v.real:.6g}"), float(f"{v.imag:.6g}")) for v in y])
    r1, c1, c2, _, mis = m.fit_zero_branch(F, yr)
    assert r1 == pytest.approx(6397, rel=1e-3) and c1 == pytest.approx(157.9e-12, rel=1e-3)
    assert c2 == pytest.approx(3.17e-12, rel=1e-3) and mis < 1e-4


def test_fit_zero_branch_refuses_a_branch_without_c2():
    # no shunt C2: tau C2 comes out zero or negative, which is not this filter
    with pytest.raises(m.MeasureError, match="non-physical"):
        m.fit_zero_branch(F, m.series_rc(F, 6397.0, 157.9e-12) - S * 1e-13)


def test_nearest_band_ties_and_order():
    assert m.nearest_band({4: 900e6, 5: 925e6, 6: 950e6}, 930e6) == 5
    assert m.nearest_band({6: 950e6, 5: 910e6}, 930e6) == 5          # a tie: the lower band
    assert m.nearest_band({5: 910e6, 6: 935e6}, 930e6) == 6
    with pytest.raises(m.MeasureError):
        m.nearest_band({}, 930e6)


# ---- linear loop --------------------------------------------------------------------------------------------

def design_filter(r1_scale=1.0):
    # the filter that analog/lpf.sp's header gives with its design run (30 fF on vctrl folded into C3 here)
    return {"lpf_r1_ohm": 6397.0 * r1_scale, "lpf_c1_f": 157.9e-12, "lpf_c2_f": 2.878e-12, "lpf_r3_ohm": 30350.0,
            "lpf_c3_f": 0.9594e-12 + 30e-15}


def test_linear_loop_design_point():
    # the design run (Icp 40.33 uA, Kvco 284.3 MHz/V, N 9.3) gives 2.00 MHz and 1.00 dB (analog/lpf.sp header)
    bw, peak = m.linear_loop(design_filter(), 40.33e-6 * 284.3e6)
    assert bw == pytest.approx(2.00e6, rel=0.01) and peak == pytest.approx(1.00, abs=0.05)


def test_linear_loop_moves_with_r1_and_gain():
    bw0, _ = m.linear_loop(design_filter(), 40.33e-6 * 284.3e6)
    bw2, _ = m.linear_loop(design_filter(2.0), 40.33e-6 * 284.3e6)
    assert bw2 > 1.5 * bw0                        # twice R1: the crossover moves up nearly in proportion
    bwg, _ = m.linear_loop(design_filter(), 0.5 * 40.33e-6 * 284.3e6)
    assert bwg < 0.8 * bw0                        # half the gain: lower


# ---- the run folder refuses a wrong corner header -----------------------------------------------------------

def test_runner_needs_a_matching_header(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt x a\n.ends x\n")
    with pytest.raises(m.MeasureError, match="missing file"):
        m.Runner(tmp_path / "none.spice", net, tmp_path / "run", 1.8)
    hdr = tmp_path / "hdr.spice"
    hdr.write_text("* corner\n.temp 27\n.param vdd=1.71\n")
    with pytest.raises(m.MeasureError, match="vdd = 1.8"):
        m.Runner(hdr, net, tmp_path / "run", 1.8)
    hdr.write_text("* corner\n.param vdd=1.8\n")
    with pytest.raises(m.MeasureError, match="no .temp"):
        m.Runner(hdr, net, tmp_path / "run", 1.8)
    hdr.write_text("* corner\n.temp -40\n.param vdd=1.8\n")
    run = m.Runner(hdr, net, tmp_path / "run", 1.8)
    assert run.temp == -40
    assert f".include {hdr.resolve()}" in (tmp_path / "run" / "measure_include.sp").read_text()


def test_measure_refuses_an_unknown_subset(tmp_path):
    with pytest.raises(m.MeasureError, match="unknown subset"):
        m.measure(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, "tt", subset="fast")
