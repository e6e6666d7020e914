"""Known answers for the model measurement's functions (python/ustapll/measure.py): result lines, pump tables,
charge per cycle, settling, UP/DN overlap, delays after a clock edge, the filter fits and the band choice."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll import measure as m  # noqa: E402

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


def test_preset_values_known_answer():
    pre = [[1.0, 0.74499], [2.0, 0.894312], [4.0, 1.04356]]
    held = [[4.0, 1.04182], [1.0, 0.74340], [2.0, 0.892637]]          # any order
    out = m.preset_values(pre, held, 1.8, i_test=40e-6)
    assert out["preset_v_c1"] == 0.74499 and out["preset_v_c4"] == 1.04356
    assert out["preset_r_hold_ohm_c1"] == pytest.approx(39.75, rel=1e-9)
    assert out["preset_r_hold_ohm_c2"] == pytest.approx(41.875, rel=1e-9)
    assert out["preset_r_hold_ohm_c4"] == pytest.approx(43.5, rel=1e-9)
    # the same fall at half the current is twice the resistance
    assert m.preset_values(pre, held, 1.8, i_test=20e-6)["preset_r_hold_ohm_c4"] == pytest.approx(87.0, rel=1e-9)


@pytest.mark.parametrize("held, match", [
    ([[1.0, 0.74340], [2.0, 0.892637]], "preset_hold lines"),                   # a line missing
    ([[1.0, 0.74340], [2.0, 0.892637], [2.0, 1.04182]], "preset_hold lines"),   # a code twice
    ([[1.0, 0.74340], [2.0, 0.892637], [4.0]], "preset_hold lines"),            # garbled
    ([[1.0, 0.74600], [2.0, 0.892637], [4.0, 1.04182]], "hold resistance"),     # cp rose under a sunk current
    ([[1.0, 0.2], [2.0, 0.892637], [4.0, 1.04182]], "hold resistance"),         # no hold (13.6 kOhm)
    ([[1.0, 0.74340], [2.0, 0.892637], [4.0, 1.9]], "holds cp at"),             # above vdd
])
def test_preset_values_bad_lines_fail(held, match):
    pre = [[1.0, 0.74499], [2.0, 0.894312], [4.0, 1.04356]]
    with pytest.raises(m.MeasureError, match=match):
        m.preset_values(pre, held, 1.8, i_test=40e-6)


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
    # the filter that analog/lpf.sp's header gives with its design run (C2 as cp sees it, vctrl's 58 fF folded into
    # C3 here)
    return {"lpf_r1_ohm": 11240.0 * r1_scale, "lpf_c1_f": 111.6e-12, "lpf_c2_f": 1.276e-12, "lpf_r3_ohm": 12500.0,
            "lpf_c3_f": 1.276e-12 + 58e-15}


DESIGN_PRODUCT = 40.24e-6 * 163.7e6               # Icp x Kvco0 of the design run (analog/lpf.sp header)


def test_linear_loop_design_point():
    # the design run (Icp 40.24 uA, Kvco0 163.7 MHz/V, N 9.3) gives 1.885 MHz and 0.75 dB (analog/lpf.sp header)
    bw, peak = m.linear_loop(design_filter(), DESIGN_PRODUCT)
    assert bw == pytest.approx(1.885e6, rel=0.01) and peak == pytest.approx(0.75, abs=0.05)
    assert m.ICP_KVCO_DESIGN == pytest.approx(DESIGN_PRODUCT, rel=1e-9)


def test_linear_loop_moves_with_r1_and_gain():
    bw0, _ = m.linear_loop(design_filter(), DESIGN_PRODUCT)
    bw2, _ = m.linear_loop(design_filter(2.0), DESIGN_PRODUCT)
    assert bw2 > 1.5 * bw0                        # twice R1: the crossover moves up nearly in proportion
    bwg, _ = m.linear_loop(design_filter(), 0.5 * DESIGN_PRODUCT)
    assert bwg < 0.8 * bw0                        # half the gain: lower


def test_linear_loop_needs_the_filter():
    bad = design_filter()
    del bad["lpf_c2_f"]
    with pytest.raises(m.MeasureError, match="lpf_c2_f"):
        m.linear_loop(bad, DESIGN_PRODUCT)
    bad = dict(design_filter(), lpf_r1_ohm=float("nan"))
    with pytest.raises(m.MeasureError):
        m.linear_loop(bad, DESIGN_PRODUCT)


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


# ---- the pump codes of a measurement -------------------------------------------------------------------------

def test_trim_codes():
    assert m.trim_codes("all") == list(range(16))
    assert m.trim_codes("all", [3]) == list(range(16))
    assert m.trim_codes("loop") == [8]
    assert m.trim_codes("loop", None) == [8]
    assert m.trim_codes("loop", [11, 8, 11]) == [8, 11]          # 8 always, each code once, rising
    assert m.trim_codes("loop", (c for c in (0, 15))) == [0, 8, 15]
    assert m.trim_codes("loop", [np.int64(5)]) == [5, 8]


@pytest.mark.parametrize("codes", [[16], [-1], [2.5], [True], "8", 8, [None]])
def test_trim_codes_refuses_a_bad_code(codes):
    with pytest.raises(m.MeasureError, match="cptrim code|iterable"):
        m.trim_codes("loop", codes)


def test_measure_refuses_a_bad_code_before_running(tmp_path):
    with pytest.raises(m.MeasureError, match="cptrim code"):
        m.measure(tmp_path / "h", tmp_path / "n", tmp_path, 1.8, "tt", subset="loop", codes=[20])


# ---- the PFD deck's reference and its sweep ------------------------------------------------------------------

def test_pfd_schedule_known_edges():
    # channel edges at 2 ns + k 10 ns; offset = channel - reference, so a positive offset puts the reference first
    edges, seg = m.pfd_schedule([-1e-9, 0.0, 1e-9], 2e-9, 10e-9, settle=1, ncyc=2)
    assert list(seg) == [-1, 0, 0, 1, 1, 2, 2]
    assert edges == pytest.approx([3e-9, 13e-9, 23e-9, 32e-9, 42e-9, 51e-9, 61e-9], abs=1e-18)
    with pytest.raises(m.MeasureError):
        m.pfd_schedule([4e-9], 2e-9, 10e-9)                       # beyond a third of the period
    with pytest.raises(m.MeasureError):
        m.pfd_schedule([], 2e-9, 10e-9)


def pwl_points(text):
    body, td = text.split(") td=")
    vals = [float(x) for x in body[len("pwl("):].split()]
    return list(zip(vals[0::2], vals[1::2])), td


def test_pfd_reference_known_waveform():
    pts, td = pwl_points(m.pfd_reference(1.8, [1e-9, 11e-9], 10e-9, edge=100e-12))
    want = [(0, 1.8), (0.95e-9, 1.8), (1.05e-9, 0), (5.95e-9, 0), (6.05e-9, 1.8), (10.95e-9, 1.8), (11.05e-9, 0),
            (15.95e-9, 0), (16.05e-9, 1.8)]
    assert len(pts) == len(want)
    for (t, v), (tw, vw) in zip(pts, want):
        assert t == pytest.approx(tw, abs=1e-15) and v == pytest.approx(vw)
    assert td == "{dref}"
    # the source falls at each edge (the kit inverter makes the pin rise there)
    assert pts[1][1] > pts[2][1]


def test_pfd_reference_refuses_bad_edges():
    with pytest.raises(m.MeasureError, match="closer"):
        m.pfd_reference(1.8, [1e-9, 5e-9], 10e-9)
    with pytest.raises(m.MeasureError, match="bad edges"):
        m.pfd_reference(1.8, [0.01e-9, 11e-9], 10e-9)
    with pytest.raises(m.MeasureError, match="bad edges"):
        m.pfd_reference(1.8, [], 10e-9)


T_P = 10e-9


def ramp_wave(t, rises, width, vdd=1.8, edge=20e-12):
    """High from each rising edge (crossing vdd/2 there) for `width`, linear edges of `edge`."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        dn = np.clip((t - (r + width - edge / 2)) / edge, 0, 1)
        v = np.maximum(v, vdd * (up - dn))
    return v


def sweep_case(offsets, i_slice=10e-6, td=200e-12, q_bias=(0.0,), skew=(0.0,)):
    """Synthetic PFD deck run: channel edges at 2 ns + k T_P (each slice's channel `skew` later), the schedule's
    reference edges, and into cp per cycle I (td + max(off, 0)) - I (td + max(-off, 0)) + q_bias: the ideal slice
    plus a known extra charge."""
    edges, seg = m.pfd_schedule(offsets, 2e-9, T_P)
    t = np.arange(0, 2e-9 + seg.size * T_P, 1e-12)
    ch0 = 2e-9 + np.arange(seg.size) * T_P
    v_ref = ramp_wave(t, edges, 3e-9)
    v_chs, i_outs = [], []
    for j, (qb, sk) in enumerate(zip(q_bias, skew)):
        ch = ch0 + sk
        v_chs.append(ramp_wave(t, ch, 3e-9))
        i = np.zeros_like(t)
        for r, c in zip(edges, ch):
            off = c - r
            t_both = max(r, c)
            i[(t >= r) & (t < t_both + td)] += i_slice            # UP from the reference edge to the reset
            i[(t >= c) & (t < t_both + td)] -= i_slice            # DN from the channel edge to the reset
            i[(t >= t_both + 1e-9) & (t < t_both + 1e-9 + 100e-12)] += qb / 100e-12
        i_outs.append(i)
    return t, v_ref, v_chs, i_outs, seg


def test_pfd_sweep_known_charges():
    offs = [-1.5e-9, -0.5e-9, 0.0, 0.5e-9, 1.5e-9]
    t, v_ref, v_chs, i_outs, seg = sweep_case(offs, q_bias=(0.0, 0.3e-15), skew=(0.0, 0.5e-12))
    tabs = m.pfd_sweep(t, v_ref, v_chs, i_outs, 1.8, T_P, seg, offs)
    assert len(tabs) == 2
    pins0, q0 = tabs[0]
    assert pins0 == pytest.approx(offs, abs=0.05e-12)
    # 10 uA x offset: +15 fC when the channel is 1.5 ns late (UP wins), -5 fC when it is 0.5 ns early
    assert q0 == pytest.approx([-15e-15, -5e-15, 0.0, 5e-15, 15e-15], abs=0.02e-15)
    pins1, q1 = tabs[1]
    assert pins1 == pytest.approx([o + 0.5e-12 for o in offs], abs=0.05e-12)   # each slice on its own pins
    assert q1 == pytest.approx([q + 0.3e-15 + 10e-6 * 0.5e-12 for q in q0], abs=0.02e-15)


def test_pfd_sweep_fails_on_a_missing_edge_or_a_stray_offset():
    offs = [-0.5e-9, 0.0, 0.5e-9]
    t, v_ref, v_chs, i_outs, seg = sweep_case(offs)
    with pytest.raises(m.MeasureError, match="reference edges"):
        m.pfd_sweep(t, np.where(t > 40e-9, 0.0, v_ref), v_chs, i_outs, 1.8, T_P, seg, offs)
    with pytest.raises(m.MeasureError, match="channel 0"):
        m.pfd_sweep(t, v_ref, [np.where(t > 40e-9, 0.0, v_chs[0])], i_outs, 1.8, T_P, seg, offs)
    with pytest.raises(m.MeasureError, match="requested"):
        m.pfd_sweep(t, v_ref, v_chs, i_outs, 1.8, T_P, seg, [o + 10e-12 for o in offs])
    with pytest.raises(m.MeasureError, match="periods"):
        m.pfd_sweep(t, v_ref, v_chs, i_outs, 1.8, 0.99 * T_P, seg, offs)
    with pytest.raises(m.MeasureError, match="one current"):
        m.pfd_sweep(t, v_ref, v_chs, [], 1.8, T_P, seg, offs)


def test_pfd_sweep_fails_when_the_charge_is_not_settled():
    offs = [-0.5e-9, 0.0, 0.5e-9]
    t, v_ref, v_chs, i_outs, seg = sweep_case(offs)
    i = i_outs[0].copy()
    k = int(np.flatnonzero(seg == 2)[1])                         # the second counted cycle at +0.5 ns
    t_k = 2e-9 + k * T_P
    i[(t >= t_k + 2e-9) & (t < t_k + 2.1e-9)] += 1e-15 / 100e-12  # 1 fC more in that cycle only
    with pytest.raises(m.MeasureError, match="not settled"):
        m.pfd_sweep(t, v_ref, v_chs, [i], 1.8, T_P, seg, offs)


# ---- the linear loop's PFD slope (python/ustapll/linloop.py, which both the model bench and the budget use) -----

def test_pfd_slope_takes_both_ends_of_its_span():
    from ustapll import linloop
    # 10 fC/ns through -0.2 fC near zero, 12 fC/ns out to +-0.5 ns (the +-0.5 ns points measured 0.4 ps outside their
    # request), the +-1.5 ns points off the line (they must not count). Least squares over the five points within
    # +-0.5 ns: sum(x q) / sum(x^2) = 2 (0.5004 ns x 6.0048 fC + 0.1 ns x 1 fC) / (2 (0.5004^2 + 0.1^2) ns^2)
    off = [-1.5e-9, -0.5004e-9, -0.1e-9, 0.0, 0.1e-9, 0.5004e-9, 1.5e-9]
    q = [-30e-15, -6.0048e-15 - 0.2e-15, -1e-15 - 0.2e-15, -0.2e-15, 1e-15 - 0.2e-15, 6.0048e-15 - 0.2e-15, 30e-15]
    want = (0.5004e-9 * 6.0048e-15 + 0.1e-9 * 1e-15) / (0.5004e-9 ** 2 + 0.1e-9 ** 2)      # 11.92 fC/ns
    p = {"pfd_noff": len(off)}
    p.update({f"pfd_offset_s_{i}": o for i, o in enumerate(off)})
    p.update({f"pfd_charge_c_{i}": x for i, x in enumerate(q)})
    assert linloop.pfd_slope(p) == pytest.approx(want, rel=1e-9)
    assert want == pytest.approx(11.92e-6, rel=1e-3)
    # sign: a charge that falls with the offset (a late channel pumping down) is refused
    p.update({f"pfd_charge_c_{i}": -x for i, x in enumerate(q)})
    with pytest.raises(linloop.LoopError):
        linloop.pfd_slope(p)


@pytest.mark.parametrize("jobs", [0, 9, 2.0, "4"])
def test_measure_jobs_must_be_a_count(tmp_path, jobs):
    # checked before any deck runs: no header or netlist is read
    with pytest.raises(m.MeasureError):
        m.measure(tmp_path / "none.spice", tmp_path / "none.sp", tmp_path, 1.8, "tt", jobs=jobs)


@pytest.mark.parametrize("gains", [None, 1, "no"])
def test_measure_vco_gains_must_be_a_flag(tmp_path, gains):
    with pytest.raises(m.MeasureError, match="vco_gains"):
        m.measure(tmp_path / "none.spice", tmp_path / "none.sp", tmp_path, 1.8, "tt", jobs=4, vco_gains=gains)


# ---- decks side by side: the VCO bands' and the PFD offsets' split ----------------------------------------------

@pytest.mark.parametrize("n, groups, sizes", [(16, 1, [16]), (16, 2, [8, 8]), (16, 4, [4, 4, 4, 4]),
                                              (9, 3, [3, 3, 3]), (10, 4, [3, 3, 2, 2]), (5, 5, [1] * 5)])
def test_consecutive_groups_cover_every_index_once_in_order(n, groups, sizes):
    g = m.consecutive_groups(n, groups)
    assert [len(x) for x in g] == sizes
    assert [i for x in g for i in x] == list(range(n))            # every index once, in order
    assert all(x == list(range(x[0], x[0] + len(x))) for x in g)  # each group consecutive


@pytest.mark.parametrize("n, groups", [(9, 0), (9, 10), (0, 1), (9, 2.0), (9.0, 3), (True, 1), (9, None)])
def test_consecutive_groups_refuse_a_bad_split(n, groups):
    with pytest.raises(m.MeasureError):
        m.consecutive_groups(n, groups)


def test_deck_counts_follow_the_jobs():
    assert [m.deck_counts(j) for j in (1, 2, 3, 4, 8)] == [(1, 1), (2, 3), (2, 3), (4, 3), (4, 3)]
    for bad in (0, -1, 2.5, "4", True):
        with pytest.raises(m.MeasureError):
            m.deck_counts(bad)


@pytest.mark.parametrize("decks", [1, 2, 4])
def test_band_decks_cover_every_band_once(decks):
    got = m.vco_band_decks(decks)
    assert len(got) == decks
    assert sorted(b for bands, _ in got for b in bands) == list(range(16))
    folders = [w for _, w in got]
    assert len(set(folders)) == decks                      # each deck in a folder of its own
    if decks == 1:
        assert folders == ["vco"]
    if decks == 4:
        assert got[1] == ([4, 5, 6, 7], "vco_b4_7")


def test_pfd_decks_cover_every_offset_once_in_the_sweeps_order():
    assert m.pfd_decks(1) == [(list(range(9)), "pfd_tran")]
    got = m.pfd_decks(3)
    assert [idx for idx, _ in got] == [[0, 1, 2], [3, 4, 5], [6, 7, 8]]
    assert [w for _, w in got] == ["pfd_tran_off0_2", "pfd_tran_off3_5", "pfd_tran_off6_8"]
    # the middle deck holds zero (the reset delay's deck)
    assert [m.PFD_OFFSETS_NS[i] for i in got[1][0]] == [-0.03, 0.0, 0.03]


def pfd_part(idx, shift=0.0):
    """A pfd_deck result for the offsets idx: pins at the offsets (+shift), charge 10 fC/ns times the pin (+ j
    0.1 fC at cp j), the reset delay 188 ps where idx holds zero (a test input)."""
    offs = [m.PFD_OFFSETS_NS[i] * 1e-9 + shift for i in idx]
    tables = [(offs, [1e-5 * o + 0.1e-15 * j for o in offs]) for j in range(len(m.PFD_CP_V))]
    delay = 188e-12 if 4 in idx else None
    return {"idx": list(idx), "tables": tables, "reset_delay_s": delay, "ref_error_s": 0.1e-12, "work": "x"}


def test_pfd_values_join_the_decks_in_the_offsets_order():
    one = m.pfd_values([pfd_part(range(9))])
    three = m.pfd_values([pfd_part([6, 7, 8]), pfd_part([0, 1, 2]), pfd_part([3, 4, 5])])   # any order
    assert one == three
    assert one["pfd_noff"] == 9 and one["pfd_ncp"] == 3 and one["pfd_reset_delay_s"] == 188e-12
    assert one["pfd_offset_s_4"] == 0.0 and one["pfd_charge_c_v2_8"] == pytest.approx(15e-15 + 0.2e-15)
    assert [one[f"pfd_offset_s_v0_{i}"] for i in range(9)] == [o * 1e-9 for o in m.PFD_OFFSETS_NS]


def test_pfd_values_refuse_a_missing_doubled_or_short_deck():
    with pytest.raises(m.MeasureError, match="offsets"):
        m.pfd_values([pfd_part([0, 1, 2]), pfd_part([6, 7, 8])])                    # 3..5 missing
    with pytest.raises(m.MeasureError, match="offsets"):
        m.pfd_values([pfd_part(range(9)), pfd_part([6, 7, 8])])                     # 6..8 twice
    two_delays = pfd_part([0, 1, 2])
    two_delays["reset_delay_s"] = 190e-12
    with pytest.raises(m.MeasureError, match="reset delay"):
        m.pfd_values([two_delays, pfd_part([3, 4, 5]), pfd_part([6, 7, 8])])
    short = pfd_part([6, 7, 8])
    short["tables"][1] = (short["tables"][1][0][:2], short["tables"][1][1][:2])
    with pytest.raises(m.MeasureError, match="one entry per slice and offset"):
        m.pfd_values([pfd_part([0, 1, 2]), pfd_part([3, 4, 5]), short])


@pytest.mark.parametrize("idx", [[], [2, 4], [8, 9], [-1, 0]])
def test_pfd_deck_refuses_offsets_that_are_not_a_run(tmp_path, idx):
    # checked before the deck is written or run
    with pytest.raises(m.MeasureError, match="consecutive"):
        m.pfd_deck(None, idx, "pfd_tran_x")


def test_vco_values_with_and_without_gain_curves():
    res = {(b, 2, v): {"f_hz": 4e8 + 6e7 * b + 1e8 * v} for b in range(16) for v in m.VCTRL_POINTS}
    res.update({(7, k, v): {"f_hz": 8e8 + (0.1e9 + 0.03e9 * k) * v} for k in (0, 1, 3) for v in m.VCTRL_POINTS})
    without = m.vco_values(res, None)
    assert "vco_gain_band" not in without and not any(k.startswith("vco_f_hz_k") for k in without)
    i09 = m.VCTRL_POINTS.index(0.9)
    last = len(m.VCTRL_POINTS) - 1
    assert without["vco_kvco_code"] == 2 and without[f"vco_f_hz_b15_{i09}"] == pytest.approx(4e8 + 9e8 + 0.9e8)
    assert without["vco_nv"] == len(m.VCTRL_POINTS) and without[f"vco_vctrl_v_{last}"] == 1.5
    with_ = m.vco_values(res, 7)
    assert with_["vco_gain_band"] == 7
    assert with_[f"vco_f_hz_k2_{last}"] == res[(7, 2, 1.5)]["f_hz"]     # the reset code's curve is the band's
    assert set(with_) - set(without) == {"vco_gain_band"} | {f"vco_f_hz_k{k}_{i}" for k in range(4)
                                                             for i in range(len(m.VCTRL_POINTS))}
    assert m.gain_band_of(res) == m.nearest_band({b: res[(b, 2, 0.9)]["f_hz"] for b in range(16)}, 930e6)


# ---- measure()'s order of decks, with stand-ins for the decks (no ngspice) ------------------------------------

class FakeRunner:
    def __init__(self, header, netlist, folder, vdd):
        self.folder, self.vdd, self.temp = Path(folder), vdd, 27.0
        self.seconds, self.notes = {}, {}
        self.folder.mkdir(parents=True, exist_ok=True)


def fake_decks(monkeypatch):
    """Stand-ins for the deck functions measure() runs; returns the log of what ran, in order (a test input)."""
    import threading
    log, lock = [], threading.Lock()
    loop = m.paramfile.parse((CASES / "good_loop.txt").read_text())

    def note(what):
        with lock:
            log.append(what)

    def scout(run):
        note(("scout",))
        return 0.9, (8, 2, 0.9), {"f_hz": 4e8 + 6e7 * 8 + 1e8 * 0.9}

    def bands(run, group, work, scout=None):
        note(("bands", tuple(group), work, scout is not None))
        return {(b, 2, v): {"f_hz": 4e8 + 6e7 * b + 1e8 * v} for b in group for v in m.VCTRL_POINTS}

    def gains(run, gb):
        note(("gains", gb))
        return {(gb, k, v): {"f_hz": 8e8 + (0.1e9 + 0.03e9 * k) * v} for k in (0, 1, 3) for v in m.VCTRL_POINTS}

    def pump(run, codes):
        note(("pump", tuple(codes)))
        out = {k: v for k, v in loop.items() if k.startswith(("pump_nv", "pump_vout", "preset_"))}
        for c in codes:
            for j in range(3):
                out[f"pump_i_up_a_c{c}_{j}"] = out[f"pump_i_dn_a_c{c}_{j}"] = 1e-5 * (8 + c) / 16
        return out

    def pfd(run, idx, work):
        note(("pfd", tuple(idx), work))
        return pfd_part(idx)

    def lpf(run):
        note(("lpf",))
        return {k: v for k, v in loop.items() if k.startswith("lpf_")}

    def delays(run):
        note(("delays",))
        return {"lead_delay_s": loop["lead_delay_s"], "ch_delay_s": loop["ch_delay_s"]}

    for name, fn in (("Runner", FakeRunner), ("vco_scout", scout), ("vco_band_deck", bands), ("vco_gain_deck", gains),
                     ("measure_pump_preset", pump), ("pfd_deck", pfd), ("measure_lpf", lpf),
                     ("measure_delays", delays)):
        monkeypatch.setattr(m, name, fn)
    return log


def test_measure_one_deck_at_a_time_keeps_the_former_order_with_the_pfd_in_one_deck(monkeypatch, tmp_path):
    log = fake_decks(monkeypatch)
    p = m.measure(tmp_path / "h.spice", tmp_path / "n.sp", tmp_path, 1.8, "tt")
    assert log == [("bands", tuple(range(16)), "vco", False), ("gains", 7), ("pump", tuple(range(16))),
                   ("pfd", tuple(range(9)), "pfd_tran"), ("lpf",), ("delays",)]
    v = m.paramfile.read(p)
    assert v["vco_gain_band"] == 7 and v["pfd_noff"] == 9       # 4e8 + 6e7 b + 9e7 nearest 930 MHz: band 7
    loop_log = fake_decks(monkeypatch)
    p = m.measure(tmp_path / "h.spice", tmp_path / "n.sp", tmp_path, 1.8, "tt", subset="loop", codes=[11])
    assert loop_log == [("pump", (8, 11)), ("pfd", tuple(range(9)), "pfd_tran"), ("lpf",), ("delays",)]
    assert m.paramfile.pump_codes(m.paramfile.read(p, "loop"), "loop") == [8, 11]


@pytest.mark.parametrize("gains", [False, True])
def test_measure_four_jobs_runs_every_deck_once(monkeypatch, tmp_path, gains):
    log = fake_decks(monkeypatch)
    p = m.measure(tmp_path / "h.spice", tmp_path / "n.sp", tmp_path, 1.8, "tt", jobs=4, vco_gains=gains)
    bands = [x for x in log if x[0] == "bands"]
    assert sorted(b for x in bands for b in x[1]) == list(range(16)) and len(bands) == 4
    # one scout, before every band deck, which each take its scale
    assert log.count(("scout",)) == 1 and log.index(("scout",)) < min(log.index(x) for x in bands)
    assert all(x[3] for x in bands)
    assert sorted(x[1] for x in log if x[0] == "pfd") == [(0, 1, 2), (3, 4, 5), (6, 7, 8)]
    assert sorted(x[0] for x in log if x[0] not in ("bands", "pfd", "gains", "scout")) == ["delays", "lpf", "pump"]
    got = [x for x in log if x[0] == "gains"]
    assert got == ([("gains", 7)] if gains else [])
    if gains:
        assert log.index(got[0]) > max(log.index(x) for x in bands)     # the gain codes follow the bands
    v = m.paramfile.read(p)
    assert ("vco_gain_band" in v) == gains and any(k.startswith("vco_f_hz_k") for k in v) == gains
    # the same file as one deck at a time, but for its first comment line
    one = m.measure(tmp_path / "h.spice", tmp_path / "n.sp", tmp_path / "one", 1.8, "tt", vco_gains=gains)
    assert m.paramfile.read(one) == v


def test_measure_stops_on_a_failed_deck(monkeypatch, tmp_path):
    fake_decks(monkeypatch)

    def broken(run):
        raise m.MeasureError("lpf_ac: a broken deck")
    monkeypatch.setattr(m, "measure_lpf", broken)
    with pytest.raises(m.MeasureError, match="broken deck"):
        m.measure(tmp_path / "h.spice", tmp_path / "n.sp", tmp_path, 1.8, "tt", jobs=4, vco_gains=False)
    assert not (tmp_path / "model_params.txt").exists()


def test_vco_curve_points_are_dense_over_the_control_window():
    # the model's pchip through 0.3 V steps put the local gain at lock 6 to 11 % off the transistors': the curve
    # holds 0.1 V steps over 0.6..1.2 V and still covers the parameter file's 0.3..1.5 V
    pts = m.VCTRL_POINTS
    inner = [v for v in pts if 0.6 - 1e-9 <= v <= 1.2 + 1e-9]
    assert pts[0] == 0.3 and pts[-1] == 1.5 and list(pts) == sorted(pts)
    assert len(inner) == 7 and max(np.diff(inner)) <= 0.1 + 1e-9


def test_kit_cells_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(m.MeasureError, match="PDK_ROOT"):
        m.kit_cells()
    monkeypatch.setenv("PDK_ROOT", "kit")
    assert m.kit_cells().parts[:2] == ("kit", "sky130A")


def test_measure_takes_the_benchs_own_pump_values_instead_of_running_the_deck_again(monkeypatch, tmp_path):
    log = fake_decks(monkeypatch)
    loop = m.paramfile.parse((CASES / "good_loop.txt").read_text())
    pump = {k: v for k, v in loop.items() if k.startswith(("pump_nv", "pump_vout", "preset_"))}
    for j in range(int(pump["pump_nv"])):
        pump[f"pump_i_up_a_c8_{j}"] = pump[f"pump_i_dn_a_c8_{j}"] = 1e-5
    assert m.pump_codes_in(pump) == [8]
    p = m.measure(tmp_path / "h.spice", tmp_path / "n.sp", tmp_path, 1.8, "tt", subset="loop", codes=[8], pump=pump)
    assert [x for x in log if x[0] == "pump"] == []                       # no pump deck run
    v = m.paramfile.read(p, "loop")
    assert v["pump_i_up_a_c8_0"] == 1e-5 and v["preset_v_c2"] == pump["preset_v_c2"]
    with pytest.raises(m.MeasureError, match="codes"):
        m.measure(tmp_path / "h.spice", tmp_path / "n.sp", tmp_path / "b", 1.8, "tt", subset="loop", codes=[11],
                  pump=pump)
