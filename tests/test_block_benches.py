"""Tests of the block benches' measurements (ustapll.blockmeas and the functions left in the bench files).

Each measurement gets a known answer tight enough to catch a factor of 2, a swapped edge or a swapped sign;
every function that picks a worst (max, min) gets unequal values in both orders; and missing or garbled input
(an empty text, a non-numeric value, a truncated table or waveform, too few edges) must raise.

The files in tests/cases/blocks/ are ngspice-45's own output of the bench decks at tt (a corner header of the kit's
combined models at tt, written outside the project when they were made), copied as written except where "trimmed": there the operating-point listings and
the progress lines ("Reference value") are taken out. vco_kvco_tt_b5.out (trimmed): run_vco.py's fine sweep on
band 5; vco_biasdc_tt_c8.out: run_vco.py --bias, cptrim 8; bias_compliance_tt.log, bias_cold_tt.log (trimmed):
run_bias.py; pump_slice_dc_tt.log, pump_preset_hold_tt.log, pump_lpf_ac_tt.log, pump_pfd_tt_p0.log (trimmed):
run_pump.py. Figures marked "printed" are what the benches printed from those runs.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from ustapll import blockmeas as bm  # noqa: E402
from ustapll.blockmeas import BlockMeasError, MeasMissing, OutOfRange  # noqa: E402

CASES = ROOT / "tests" / "cases" / "blocks"
PS, NS = 1e-12, 1e-9


from benchload import load as _load  # noqa: E402


def text(name):
    return (CASES / name).read_text()


# ================================================================ ngspice text output

VCO_KEYS = ["f", "idd", "iddb", "vr", "ckmin", "ckmax", "tr", "tf", "trb", "tfb", "tro"]


def test_vco_result_blocks_known_answer():
    blocks = bm.result_blocks(text("vco_kvco_tt_b5.out"))
    assert list(blocks) == ["0.855", "0.905", "0.955"]
    d = {k: bm.print_values(b, VCO_KEYS, k) for k, b in blocks.items()}
    assert d["0.855"]["f"] == 9.161869e08
    assert d["0.905"]["f"] == 9.301901e08
    assert d["0.955"]["f"] == 9.446159e08
    # each block is followed by the next run's padded meas lines with the same names: only print's are read
    assert d["0.855"]["idd"] == -4.53748e-04
    assert d["0.905"]["idd"] != d["0.855"]["idd"]
    # what the bench prints from them: Kvco 284.3 MHz/V, vctrl_930 0.9043 V (printed)
    v = [0.855, 0.905, 0.955]
    f = [d[k]["f"] for k in blocks]
    assert bm.line_fit(v, f)[0] == pytest.approx((9.446159e08 - 9.161869e08) / 0.1, rel=1e-9)
    assert round(bm.line_fit(v, f)[0] / 1e6, 1) == 284.3
    assert round(bm.v_at_f(0.93e9, v, f), 4) == 0.9043
    # supply currents: i(vdd) = -453.7 uA is 453.7 uA delivered
    assert bm.supply_current(d["0.855"]["idd"]) == pytest.approx(4.53748e-04)


def test_vco_block_without_print_raises():
    # print prints all its vectors or none: a run whose count window was too short has no 'name = value' lines
    txt = text("vco_kvco_tt_b5.out")
    blocks = bm.result_blocks(txt)
    cut = "\n".join(ln for ln in blocks["0.905"].splitlines() if " = " not in ln or "  =  " in ln)
    with pytest.raises(MeasMissing, match="f not found"):
        bm.print_values(cut, VCO_KEYS, "0.905")
    # the padded meas lines alone (same names) are not taken for print's
    with pytest.raises(MeasMissing):
        bm.print_values(cut, ["idd"], "0.905")


@pytest.mark.parametrize("bad, why", [
    ("f = 9.30x901e+08", "not a number"),
    ("f = nan", "not finite"),
    ("f = inf", "not finite"),
])
def test_vco_block_garbled_value_raises(bad, why):
    txt = text("vco_kvco_tt_b5.out").replace("f = 9.301901e+08", bad)
    blocks = bm.result_blocks(txt)
    bm.print_values(blocks["0.855"], VCO_KEYS)  # the other blocks are still readable
    with pytest.raises(MeasMissing, match=why):
        bm.print_values(blocks["0.905"], VCO_KEYS)


def test_result_blocks_bad_markers_raise():
    with pytest.raises(BlockMeasError, match="twice"):
        bm.result_blocks("RESULT vc=0.9\nf = 1\nRESULT vc=0.9\nf = 2\n")
    with pytest.raises(BlockMeasError, match="names nothing"):
        bm.result_blocks("RESULT vc=\nf = 1\n")
    assert bm.result_blocks("") == {}  # nothing to split; the bench then names the lost points
    with pytest.raises(MeasMissing):
        bm.print_values("", ["f"])
    with pytest.raises(MeasMissing, match="printed 2 times"):
        bm.print_values("f = 1\nf = 2\n", ["f"])


def test_parse_meas_reads_padded_and_print_lines():
    vals = bm.parse_meas(text("pump_slice_dc_tt.log"), "slice_dc")
    assert vals["vib"] == 4.663101e-01  # print line
    assert vals["iup_0p6"] == 9.986586e-06  # padded meas line
    assert vals["idn_b"] == 9.990178e-06
    assert vals["dtrk_0p9"] == -2.499469e-03  # the sign is kept
    assert "TEMP" not in vals and "Doing" not in vals
    with pytest.raises(MeasMissing, match="not found"):
        vals["iup_2p0"]
    with pytest.raises(KeyError):  # a MeasMissing is a KeyError too
        vals["nothing"]
    assert vals.need(["iup_a", "iup_b"]) == {"iup_a": 9.985752e-06, "iup_b": 9.983439e-06}


def test_parse_meas_bad_values_raise():
    vals = bm.parse_meas("a = 1.0\nb   =  2.0e-3 from= 1\nb = 3\nc = 1.0.0\nd = nan\n", "x")
    assert vals["a"] == 1.0
    assert "b" not in vals and "c" not in vals and "d" not in vals
    with pytest.raises(MeasMissing, match="b printed 2 times"):
        vals["b"]
    with pytest.raises(MeasMissing, match="'1.0.0' is not a number"):
        vals["c"]
    with pytest.raises(MeasMissing, match="not finite"):
        vals["d"]
    with pytest.raises(MeasMissing, match=r"b printed 2 times \(2.0e-3, 3\); e not found"):
        vals.need(["a", "b", "e"])
    assert len(bm.parse_meas("", "empty")) == 0
    with pytest.raises(MeasMissing):
        bm.meas_values("", ["a"])
    with pytest.raises(BlockMeasError):
        bm.parse_meas(None)


def test_sweep_table_known_answer():
    v, i = bm.sweep_table(text("bias_compliance_tt.log"), "isink", "compliance")
    assert v.size == 20
    assert v[0] == 0.35 and v[-1] == 1.3
    assert i[0] == 1.006087e-05 and i[-1] == 1.008615e-05  # not swapped with the sweep column
    assert np.all(np.diff(v) > 0)


def test_sweep_table_bad_tables_raise():
    good = text("bias_compliance_tt.log")
    truncated = good.replace("19\t1.300000e+00\t1.008615e-05\t\n", "")
    with pytest.raises(BlockMeasError, match="19 table rows, ngspice reported 20"):
        bm.sweep_table(truncated, "isink")
    with pytest.raises(BlockMeasError, match="fields"):
        bm.sweep_table(good.replace("5\t6.000000e-01\t1.007698e-05", "5\t6.000000e-01"), "isink")
    with pytest.raises(BlockMeasError, match="not a number"):
        bm.sweep_table(good.replace("1.007698e-05", "1.00x698e-05"), "isink")
    with pytest.raises(BlockMeasError, match="index"):
        bm.sweep_table(good.replace("\n7\t7.000000e-01", "\n8\t7.000000e-01"), "isink")
    with pytest.raises(BlockMeasError, match="no table"):
        bm.sweep_table(good, "ivdd")
    with pytest.raises(BlockMeasError, match="no table"):
        bm.sweep_table("", "isink")
    head = good[: good.index("0\t3.5")]
    with pytest.raises(BlockMeasError):
        bm.sweep_table(head, "isink")


# ================================================================ benches/bias/run_bias.py


@pytest.fixture(scope="module")
def run_bias():
    return _load("run_bias_under_test", ROOT / "benches" / "bias" / "run_bias.py")


def test_bias_outputs_known_answer(run_bias):
    cold = run_bias.check_output(text("bias_cold_tt.log"), "cold")
    assert cold == {"i_v2i_final": -1.006864e-05, "t_v2i_2pct": 6.063043e-08,
                    "v_ib_cp0_final": 4.651836e-01, "t_ib_cp0_10mv": 3.538560e-07}
    v, i = run_bias.check_output(text("bias_compliance_tt.log"), "compliance")
    assert (v.size, i[13]) == (20, 1.008291e-05)


def test_bias_outputs_bad_raise(run_bias):
    cold = text("bias_cold_tt.log")
    with pytest.raises(MeasMissing, match="t_ib_cp0_10mv not found"):
        run_bias.check_output(cold.replace("t_ib_cp0_10mv", "t_other"), "cold")
    with pytest.raises(MeasMissing, match="not a number"):
        run_bias.check_output(cold.replace("6.063043e-08", "6.06e-08x"), "cold")
    with pytest.raises(MeasMissing, match="printed 2 times"):
        run_bias.check_output(cold + "t_v2i_2pct          =  7.0e-08\n", "cold")
    with pytest.raises(MeasMissing):
        run_bias.check_output("", "cold")
    with pytest.raises(BlockMeasError):
        run_bias.check_output("", "compliance")
    with pytest.raises(ValueError):
        run_bias.check_output(cold, "hot")


# ================================================================ run_vco.py --bias: trim linearity, compliance


def test_bias_dc_print_values_and_figures():
    keys = ("icp", "iv", "idd", "ilo", "ihi", "off", "offv", "offdd")
    d = bm.print_values(text("vco_biasdc_tt_c8.out"), keys, "biasdc")
    assert d["icp"] == 1.008289e-05 and d["off"] == 1.254281e-12
    # printed: ib_cp_c8_compliance_pct = 0.092, ib_cp_c8_lin_err_pct = 0.00
    assert round(bm.compliance_pct(d["ilo"], d["ihi"], d["icp"]), 3) == 0.092
    assert bm.compliance_pct(d["ihi"], d["ilo"], d["icp"]) == bm.compliance_pct(d["ilo"], d["ihi"], d["icp"])
    assert bm.trim_lin_err_pct(d["icp"], d["icp"], 8, base=8) == 0.0
    with pytest.raises(MeasMissing, match="ihi not found"):
        bm.print_values(text("vco_biasdc_tt_c8.out").replace("ihi =", "ihx ="), keys)


def test_trim_linearity_known_answer():
    i8 = 10e-6
    assert bm.trim_lin_err_pct(5e-6, i8, 0, base=8) == pytest.approx(0.0, abs=1e-12)  # (8+0)/16 of i8
    assert bm.trim_lin_err_pct(14.375e-6, i8, 15, base=8) == pytest.approx(0.0, abs=1e-12)  # 23/16
    assert bm.trim_lin_err_pct(5.05e-6, i8, 0, base=8) == pytest.approx(1.0)
    assert bm.trim_lin_err_pct(10e-6, i8, 0, base=8) == pytest.approx(100.0)  # a factor of 2
    assert bm.trim_lin_err_pct(i8, 5e-6, 0, base=8) == pytest.approx(300.0)  # arguments swapped
    assert bm.trim_lin_err_pct(10e-6, 5e-6, 8, ref_code=0, base=8) == pytest.approx(0.0, abs=1e-12)  # 16/8 of i0
    assert bm.trim_lin_err_pct(10e-6 * 4 / 12, i8, 0, base=4) == pytest.approx(0.0, abs=1e-12)  # (4+0)/12 of i8
    assert bm.trim_lin_err_pct(10e-6 * 19 / 12, i8, 15, base=4) == pytest.approx(0.0, abs=1e-12)  # 19/12
    assert bm.trim_lin_err_pct(5e-6, i8, 0, base=4) == pytest.approx(50.0)    # the law of base 8 read with base 4
    for args in ((0.0, i8, 0), (5e-6, -i8, 0), (5e-6, i8, 16), (5e-6, i8, 0.5), (math.nan, i8, 0)):
        with pytest.raises(BlockMeasError):
            bm.trim_lin_err_pct(*args, base=8)
    with pytest.raises(TypeError):      # the DAC's law has no default: a call without it fails
        bm.trim_lin_err_pct(5e-6, i8, 0)


def test_compliance_pct_known_answer_and_bad():
    assert bm.compliance_pct(10.0e-6, 10.1e-6, 10e-6) == pytest.approx(1.0)
    assert bm.compliance_pct(10.1e-6, 10.0e-6, 10e-6) == pytest.approx(1.0)
    with pytest.raises(BlockMeasError):
        bm.compliance_pct(10e-6, 10.1e-6, 0.0)
    with pytest.raises(BlockMeasError):
        bm.compliance_pct(10e-6, "x", 10e-6)


# ================================================================ edges and edge arithmetic


def square(period=2 * NS, first_rise=0.5 * NS, duty=0.5, tstop=10 * NS, n=10001, vdd=1.8):
    t = np.linspace(0, tstop, n)
    v = np.where(((t - first_rise) % period) < duty * period, vdd, 0.0)
    return t, v


def test_edges_known_answer():
    # 30 % duty: rising at 0.5, 2.5, ... ns and falling 0.6 ns after; a swapped edge would be 1.4 ns off
    t, v = square(duty=0.3)
    r = bm.edges(t, v, 1.8)
    f = bm.edges(t, v, 1.8, "falling")
    np.testing.assert_allclose(r, 0.5 * NS + 2 * NS * np.arange(5), atol=1 * PS)
    np.testing.assert_allclose(f, 1.1 * NS + 2 * NS * np.arange(5), atol=1 * PS)
    np.testing.assert_allclose(bm.periods_in_cycles(r, 1 * NS), 2.0, atol=1e-3)  # factor 2: 1 or 4


def test_edges_use_the_hysteresis_band():
    # a 0.1 V runt across vdd/2 is not an edge; the full swing after it is
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * NS
    v = np.array([0.0, 0.95, 0.85, 0.0, 1.8, 1.8])
    np.testing.assert_allclose(bm.edges(t, v, 1.8), [3.5 * NS])


@pytest.mark.parametrize("case", ["one sample", "lengths", "time backwards", "nan", "vdd"])
def test_edges_bad_input_raises(case):
    t, v = square()
    args = {
        "one sample": (t[:1], v[:1], 1.8),
        "lengths": (t, v[:-1], 1.8),
        "time backwards": (t[::-1], v, 1.8),
        "nan": (t, np.where(t > 5 * NS, np.nan, v), 1.8),
        "vdd": (t, v, 0.0),
    }[case]
    with pytest.raises(BlockMeasError):
        bm.edges(*args)


def test_periods_in_cycles_bad_input_raises():
    with pytest.raises(BlockMeasError):
        bm.periods_in_cycles([1.0], 1.0)  # one edge
    with pytest.raises(BlockMeasError):
        bm.periods_in_cycles([], 1.0)
    with pytest.raises(BlockMeasError):
        bm.periods_in_cycles([2.0, 1.0], 1.0)  # not in time order
    with pytest.raises(BlockMeasError):
        bm.periods_in_cycles([1.0, 2.0], 0.0)


def test_preceding_both_orders_and_bad():
    np.testing.assert_array_equal(bm.preceding([1.0, 3.0], [2.0, 3.5]), [1.0, 3.0])
    np.testing.assert_array_equal(bm.preceding([1.0, 3.0], [3.5, 2.0]), [3.0, 1.0])
    np.testing.assert_array_equal(bm.preceding([1.0, 3.0], [3.0]), [3.0])  # an edge at the time counts
    with pytest.raises(BlockMeasError, match="no edge at or before"):
        bm.preceding([1.0, 3.0], [0.5, 2.0])  # never a NaN for the first
    with pytest.raises(BlockMeasError):
        bm.preceding([], [2.0])
    with pytest.raises(BlockMeasError):
        bm.preceding([3.0, 1.0], [2.0])


def test_first_after():
    assert bm.first_after([1.0, 2.0, 3.0], 2.0) == 3.0  # strictly after
    assert bm.first_after([1.0, 2.0, 3.0], 0.0) == 1.0
    with pytest.raises(BlockMeasError):
        bm.first_after([1.0, 2.0], 2.0)
    with pytest.raises(BlockMeasError):
        bm.first_after([], 0.0)


def test_high_times_known_answer_swapped_and_missing():
    rises, falls = [1.0, 11.0, 21.0], [4.0, 14.0, 24.0]
    np.testing.assert_allclose(bm.high_times(rises, falls), [3.0, 3.0, 3.0])
    # rises and falls swapped: a different answer, and the last 'pulse' has no end
    with pytest.raises(BlockMeasError):
        bm.high_times(falls, rises)
    np.testing.assert_allclose(bm.high_times(falls, rises, open_end_ok=True), [7.0, 7.0])
    # the waveform ends while high: dropped only when allowed
    np.testing.assert_allclose(bm.high_times(rises, falls[:2], open_end_ok=True), [3.0, 3.0])
    with pytest.raises(BlockMeasError, match="no falling edge after"):
        bm.high_times(rises, falls[:2])
    with pytest.raises(BlockMeasError, match="between"):
        bm.high_times(rises, [4.0, 24.0])  # the middle pulse lost its fall
    with pytest.raises(BlockMeasError):
        bm.high_times([1.0], [], open_end_ok=True)  # no complete pulse


def test_value_at():
    changes = [(0.0, 9), (10.0, 5), (20.0, 7)]
    assert [bm.value_at(changes, t) for t in (5.0, 10.0, 10.1, 25.0)] == [9, 9, 5, 7]
    with pytest.raises(BlockMeasError):
        bm.value_at(changes, 0.0)
    with pytest.raises(BlockMeasError):
        bm.value_at([], 1.0)
    with pytest.raises(BlockMeasError):
        bm.value_at([(10.0, 1), (0.0, 2)], 5.0)


def current_pulses(starts_ps, amps, width_ps=10, tstop_ps=300):
    """Branch currents on 1 ps samples: -amp (the source delivers amp) on the samples from each start for
    width_ps samples, zero elsewhere; the trapezoidal charge of one pulse is amp * width exactly."""
    t = np.arange(tstop_ps + 1) * PS
    i = np.zeros_like(t)
    for s, a in zip(starts_ps, amps):
        i[s:s + width_ps] = -a
    return t, i


def test_charge_per_edge_known_answer():
    # 1 mA for 10 ps = 10 fC; 2 mA in the second window = 20 fC (order kept, no factor of 2 lost)
    t, i = current_pulses([20, 120], [1e-3, 2e-3])
    q = bm.charge_per_edge(t, i, [0.0, 100 * PS], 100 * PS)
    np.testing.assert_allclose(q, [10e-15, 20e-15], rtol=1e-9)
    assert bm.capacitance(q[0], 1.8) == pytest.approx(10e-15 / 1.8)
    # a source that absorbs the charge (sign the other way round) gives a negative charge, and no capacitance
    q_neg = bm.charge_per_edge(t, -i, [0.0], 100 * PS)
    assert q_neg[0] == pytest.approx(-10e-15)
    with pytest.raises(BlockMeasError):
        bm.capacitance(q_neg[0], 1.8)


def test_charge_per_edge_bad_input_raises():
    t, i = current_pulses([20], [1e-3])
    with pytest.raises(BlockMeasError, match="not inside"):
        bm.charge_per_edge(t, i, [250 * PS], 100 * PS)  # the waveform ends inside the window
    with pytest.raises(BlockMeasError, match="not inside"):
        bm.charge_per_edge(t, i, [-10 * PS], 100 * PS)
    with pytest.raises(BlockMeasError, match="fewer than 3"):
        bm.charge_per_edge(t, i, [20.2 * PS], 0.5 * PS)
    with pytest.raises(BlockMeasError):
        bm.charge_per_edge(t, i, [], 100 * PS)  # no edges
    with pytest.raises(BlockMeasError):
        bm.charge_per_edge(t, i[:-1], [0.0], 100 * PS)
    with pytest.raises(BlockMeasError):
        bm.charge_per_edge(t, np.where(t > 50 * PS, np.nan, i), [0.0], 100 * PS)
    with pytest.raises(BlockMeasError):
        bm.charge_per_edge(t, i, [0.0], 0.0)
    with pytest.raises(BlockMeasError):
        bm.capacitance(10e-15, 0.0)


# ================================================================ benches/div: ratios, sequence, phase_sel

TCK = 0.8 * NS


def div_edges(changes, t0=1.0 * NS, n=40):
    """Div rising edges of an ideal divider: each period lasts the ratio in effect at its first edge; the
    div pulse is high 2 cycles for an even ratio, 3 for an odd one (as the mmd's)."""
    r = [t0]
    for _ in range(n):
        r.append(r[-1] + bm.value_at(changes, r[-1]) * TCK)
    r = np.array(r)
    f = np.array([x + (2 + bm.value_at(changes, x) % 2) * TCK for x in r[:-1]])
    return r, f


def test_ratio_periods_known_answer():
    changes = [(0.0, 9), (40.5 * NS, 4), (60.1 * NS, 5)]
    r, f = div_edges(changes)
    p4, h4 = bm.ratio_periods(r, f, changes, TCK, 4)
    p5, h5 = bm.ratio_periods(r, f, changes, TCK, 5)
    p9, h9 = bm.ratio_periods(r, f, changes, TCK, 9)
    # ratio 9 from 1 ns (7.2 ns periods): rises 22.6, 29.8, 37.0 ns judged (the first three are not);
    # ratio 4 from 44.2 ns: 44.2 .. 57.0 ns, five; 60.2 ns is within 1 ns of the change at 60.1 ns
    assert (p9.size, p4.size) == (3, 5)
    assert p5.size == 40 - 12
    np.testing.assert_allclose(p4, 4.0)
    np.testing.assert_allclose(p5, 5.0)
    np.testing.assert_allclose(p9, 9.0)
    np.testing.assert_allclose(h4, 2.0)  # even ratio: high 2 cycles, the low time would be 2 as well...
    np.testing.assert_allclose(h5, 3.0)  # ...but for 5 the low time is 2: a swapped edge shows here
    np.testing.assert_allclose(h9, 3.0)
    assert bm.ratio_ok(p4, 4) and bm.ratio_ok(p5, 5)
    assert not bm.ratio_ok(p4, 5)


def test_ratio_periods_sees_a_wrong_period_and_bad_input():
    changes = [(0.0, 9), (40.5 * NS, 4)]
    r, f = div_edges(changes)
    j = int(np.argmax(r > 50 * NS))
    r2 = r.copy()
    r2[j + 1:] += TCK  # one period of 4 lasts 5
    f2 = f.copy()
    f2[j + 1:] += TCK
    p, _ = bm.ratio_periods(r2, f2, changes, TCK, 4)
    assert sorted(np.round(p, 6).tolist()).count(5.0) == 1
    assert not bm.ratio_ok(p, 4)
    assert bm.ratio_periods(r, f, changes, TCK, 12)[0].size == 0  # a ratio never applied: none judged
    assert not bm.ratio_ok([], 12)
    assert not bm.ratio_ok([4.0], 4)  # one period is not enough
    with pytest.raises(BlockMeasError):
        bm.ratio_ok([4.0, math.nan], 4)
    with pytest.raises(BlockMeasError):
        bm.ratio_periods(r[:1], f, changes, TCK, 4)  # too few edges
    with pytest.raises(BlockMeasError):
        bm.ratio_periods(r, [], changes, TCK, 4)
    with pytest.raises(BlockMeasError):
        bm.ratio_periods(r, f, changes, 0.0, 4)


def test_period_errors():
    seq = [9, 10, 8, 11, 4, 15]
    r = 2 * NS + TCK * np.concatenate([[0], np.cumsum(seq)])
    bad, got = bm.period_errors(r, TCK, seq)
    assert bad == 0
    np.testing.assert_array_equal(got, seq)
    bad, got = bm.period_errors(r, TCK, [10, 9, 8, 11, 4, 15])  # two swapped: two errors
    assert bad == 2
    assert bm.period_errors(r, TCK, seq[:4])[0] == 0  # extra measured periods are not judged
    with pytest.raises(BlockMeasError, match="6 periods measured, 7 expected"):
        bm.period_errors(r, TCK, seq + [9])
    with pytest.raises(BlockMeasError):
        bm.period_errors(r[:1], TCK, seq)


def phase_sel_edges(codes, bit, ratio=9, n=6, d_lead=150 * PS, d_ch=100 * PS, late=0, high=None):
    """ck, lead and channel edges of an ideal phase selector: lead one ck cycle after each div period start,
    channel 1 + sel_bit cycles after lead's ck edge; sel changes half a cycle after each lead edge."""
    ck = 0.1 * NS + TCK * np.arange(n * ratio + 20)
    starts = [4 * TCK + ratio * TCK * k for k in range(n)]
    e_lead = [ck[np.searchsorted(ck, s)] + TCK for s in starts]
    r_lead = np.array(e_lead) + d_lead
    f_lead = r_lead + 2 * TCK
    sel = [(0.0, codes[0])] + [(r_lead[k] + TCK / 2, codes[k + 1]) for k in range(n - 1)]
    r_ch, f_ch = [], []
    for k, e in enumerate(e_lead):
        s = (codes[k] >> bit) & 1
        x = e + (1 + s + (late if k == 2 else 0)) * TCK + d_ch
        r_ch.append(x)
        f_ch.append(x + (high if (high is not None and k == 3) else 2 * TCK))
    return ck, r_lead, f_lead, np.array(r_ch), np.array(f_ch), sel


def test_check_channel_known_answer():
    codes = [0, 1, 2, 3, 15, 0]
    ck, rl, fl, rc, fc, sel = phase_sel_edges(codes, bit=0)
    errs, delays, falls = bm.check_channel(ck, rl, fl, rc, fc, sel, 0, TCK)
    assert errs == []
    assert [d[1] for d in delays] == [c & 1 for c in codes]  # sel bit read at lead's edge, not a period late
    np.testing.assert_allclose([d[2] for d in delays], 100 * PS, atol=1e-15)
    np.testing.assert_allclose(falls, 100 * PS, atol=1e-15)


def test_check_channel_sees_faults():
    codes = [0, 1, 2, 3, 15, 0]
    ck, rl, fl, rc, fc, sel = phase_sel_edges(codes, bit=1, late=1)
    errs, _, _ = bm.check_channel(ck, rl, fl, rc, fc, sel, 1, TCK)
    assert errs == ["ch1 period 2: 3 cycles after lead, sel 1"]
    ck, rl, fl, rc, fc, sel = phase_sel_edges(codes, bit=1, high=3 * TCK)
    errs, _, _ = bm.check_channel(ck, rl, fl, rc, fc, sel, 1, TCK)
    assert len(errs) == 1 and errs[0].startswith("ch1 period 3: high 3.00 cycles, lead 2.00")
    errs, delays, falls = bm.check_channel(ck, rl, fl, rc[:-1], fc, sel, 1, TCK)
    assert errs == ["ch1 edges: 5, lead edges 6"] and delays == [] and falls == []
    with pytest.raises(BlockMeasError):  # lead's last pulse has lost its fall
        bm.check_channel(ck, rl, fl[:-1], rc, fc, sel, 1, TCK)
    with pytest.raises(BlockMeasError):  # no ck edge before the channel edges
        bm.check_channel(ck[ck > rc[0]], rl, fl, rc, fc, sel, 1, TCK)


def test_channel_skew_max_both_orders():
    a = {0: [1.0, 2.0, 3.0, 4.0], 1: [1.0, 1.5, 1.0, 1.0], 2: [0.0, 9.0, 0.0]}  # period 2 lacks a channel
    b = {1: [1.0, 1.0, 1.5, 1.0], 0: [4.0, 3.0, 2.0, 1.0], 2: [0.0, 9.0, 0.0]}
    assert bm.channel_skew_max(a) == 3.0
    assert bm.channel_skew_max(b) == 3.0
    assert bm.channel_skew_max({0: [1.0, 1.5, 1.0, 1.0], 1: [1.0, 2.0, 3.0, 4.0]}) == 3.0
    with pytest.raises(BlockMeasError):
        bm.channel_skew_max({0: [1.0, 2.0, 3.0]})
    with pytest.raises(BlockMeasError):
        bm.channel_skew_max({0: [1.0, math.nan, 3.0, 4.0]})


@pytest.fixture(scope="module")
def run_div():
    return _load("run_div_under_test", ROOT / "benches" / "div" / "run_div.py")


def test_run_div_selftest_in_process(run_div, capsys):
    assert run_div.selftest(None) == 0
    assert "selftest_failures = 0" in capsys.readouterr().out


def test_run_div_selftest_command():
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "div" / "run_div.py"), "selftest"],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.strip().splitlines()[-1] == "selftest_failures = 0"


# ================================================================ VCO


def test_line_fit_known_answer():
    s, c, r = bm.line_fit([0.6, 0.9, 1.2], [0.8e9, 0.9e9, 1.0e9])
    assert s == pytest.approx(1e8 / 0.3) and c == pytest.approx(0.6e9) and r == pytest.approx(0, abs=1e-3)
    s, c, r = bm.line_fit([1.2, 0.9, 0.6], [0.8e9, 0.9e9, 1.0e9])  # falling: the sign is kept
    assert s == pytest.approx(-1e8 / 0.3)
    s, c, r = bm.line_fit([0.0, 1.0, 2.0], [0.0, 1.0, 0.0])
    assert (s, c, r) == (pytest.approx(0, abs=1e-12), pytest.approx(1 / 3), pytest.approx(2 / 3))
    # three equally spaced points: the slope is the end points' (the bench's old (f2 - f0) / 0.1)
    assert bm.line_fit([0.85, 0.9, 0.95], [1.0, 7.0, 2.0])[0] == pytest.approx((2.0 - 1.0) / 0.1)


@pytest.mark.parametrize("x, y", [
    ([0.6, 1.2], [1.0, 2.0]),  # two points
    ([0.6, 0.6, 1.2], [1.0, 2.0, 3.0]),  # repeated x
    ([0.6, 0.9, 1.2], [1.0, math.nan, 3.0]),
    ([0.6, 0.9, 1.2], [1.0, 2.0]),
    ([], []),
])
def test_line_fit_bad_input_raises(x, y):
    with pytest.raises(BlockMeasError):
        bm.line_fit(x, y)


def test_v_at_f():
    assert bm.v_at_f(0.95e9, [0.6, 0.9, 1.2], [0.8e9, 0.9e9, 1.0e9]) == pytest.approx(1.05)
    assert bm.v_at_f(0.8e9, [0.6, 0.9, 1.2], [0.8e9, 0.9e9, 1.0e9]) == pytest.approx(0.6)
    with pytest.raises(OutOfRange):
        bm.v_at_f(1.1e9, [0.6, 0.9, 1.2], [0.8e9, 0.9e9, 1.0e9])  # not clamped to 1.2 V
    with pytest.raises(OutOfRange):
        bm.v_at_f(0.7e9, [0.6, 0.9, 1.2], [0.8e9, 0.9e9, 1.0e9])
    with pytest.raises(BlockMeasError) as e:
        bm.v_at_f(0.95e9, [0.6, 0.9, 1.2], [1.0e9, 0.9e9, 0.8e9])  # gain with the wrong sign
    assert not isinstance(e.value, OutOfRange)
    with pytest.raises(BlockMeasError):
        bm.v_at_f(0.95e9, [0.6, 0.9, 1.2], [0.8e9, 0.95e9, 0.9e9])  # not monotonic
    with pytest.raises(BlockMeasError):
        bm.v_at_f(0.95e9, [1.2, 0.9, 0.6], [0.8e9, 0.9e9, 1.0e9])
    with pytest.raises(BlockMeasError):
        bm.v_at_f(0.95e9, [0.6], [0.8e9])


def test_band_overlap():
    assert bm.band_overlap(1.2e9, 1.1e9, 1.0e9) == pytest.approx(0.5)
    assert bm.band_overlap(1.2e9, 1.25e9, 1.0e9) == pytest.approx(-0.25)  # a gap
    assert bm.band_overlap(1.2e9, 1.0e9, 1.1e9) == pytest.approx(2.0)  # arguments swapped: not 0.5
    with pytest.raises(BlockMeasError):
        bm.band_overlap(1.0e9, 1.1e9, 1.2e9)  # the band does not tune up
    with pytest.raises(BlockMeasError):
        bm.band_overlap(math.nan, 1.1e9, 1.0e9)


VC = [0.6, 0.9, 1.2]


def table(curves):
    return {(b, v): f for b, fs in curves.items() for v, f in zip(VC, fs)}


def test_pick_band_both_orders():
    # the bench's tuning table at tt (printed), bands 4 and 5: 930 MHz at 1.16 V in band 4, 0.904 V in band 5
    t = table({4: [0.7748e9, 0.8456e9, 0.9391e9], 5: [0.8610e9, 0.9285e9, 1.0180e9]})
    b, v = bm.pick_band(t, [4, 5], VC, 0.93e9, 0.9)
    assert b == 5 and v == pytest.approx(0.9 + 0.3 * (0.93e9 - 0.9285e9) / (1.0180e9 - 0.9285e9))
    assert bm.pick_band(t, [5, 4], VC, 0.93e9, 0.9) == (b, v)
    # unequal distances the other way round: band 4 nearer
    t2 = table({4: [0.8610e9, 0.9285e9, 1.0180e9], 5: [0.7748e9, 0.8456e9, 0.9391e9]})
    assert bm.pick_band(t2, [4, 5], VC, 0.93e9, 0.9)[0] == 4
    assert bm.pick_band(t2, [5, 4], VC, 0.93e9, 0.9)[0] == 4
    # equal distances: the lower band
    t3 = table({6: [0.8e9, 0.9e9, 1.0e9], 7: [0.8e9, 0.9e9, 1.0e9]})
    assert bm.pick_band(t3, [7, 6], VC, 0.9e9, 0.9) == (6, pytest.approx(0.9))


def test_pick_band_bad_input_raises():
    t = table({0: [0.4e9, 0.5e9, 0.6e9], 1: [0.5e9, 0.6e9, 0.7e9]})
    with pytest.raises(OutOfRange):
        bm.pick_band(t, [0, 1], VC, 0.93e9, 0.9)
    with pytest.raises(BlockMeasError, match="does not rise"):
        bm.pick_band(table({0: [1.0e9, 0.93e9, 0.9e9]}), [0], VC, 0.95e9, 0.9)
    with pytest.raises(BlockMeasError, match="no frequency for band 2"):
        bm.pick_band(t, [0, 1, 2], VC, 0.55e9, 0.9)


def test_coverage_ok():
    assert bm.coverage_ok(0.79e9, 1.07e9, 0.12)
    assert not bm.coverage_ok(0.81e9, 1.07e9, 0.12)
    assert not bm.coverage_ok(0.79e9, 1.06e9, 0.12)
    assert not bm.coverage_ok(0.79e9, 1.07e9, 0.09)
    assert not bm.coverage_ok(1.07e9, 0.79e9, 0.12)  # low and high swapped
    with pytest.raises(BlockMeasError):
        bm.coverage_ok(math.nan, 1.07e9, 0.12)


def clock_edges(t0, t1, period_of, first=None):
    """Rising edges from t0 to t1 of a clock whose period starting at t is period_of(t)."""
    e = [t0 if first is None else first]
    while e[-1] < t1:
        e.append(e[-1] + period_of(e[-1]))
    return np.array(e)


def exp_settle(ts=2 * NS, p0=1.6 * NS, p=1.0 * NS, a=0.2, tau=5 * NS):
    """Period p0 before the step at ts, then p * (1 + a exp(-(t - ts)/tau))."""
    return lambda t: p0 if t < ts else p * (1 + a * math.exp(-(t - ts) / tau))


def test_settling_time_known_answer():
    # |a| exp(-x/tau) = 0.5 % at x = tau ln(40) = 18.44 ns; the answer is the end of the last period off
    # by more than 0.5 %, so it lies within one period (1.0..1.2 ns) after that
    r = clock_edges(0.1 * NS, 62 * NS, exp_settle())
    t, final, dev = bm.settling_time(r, 2 * NS, 60 * NS)
    assert 18.44 * NS < t < 19.7 * NS
    assert final == pytest.approx(1.0 * NS, rel=2e-4, abs=0)  # the tail left: 0.2 exp(-38/5) = 1e-4
    assert 0 < dev < 2e-4
    # twice the time constant: twice the time (a factor of 2 is seen)
    t2, _, _ = bm.settling_time(clock_edges(0.1 * NS, 102 * NS, exp_settle(tau=10 * NS)), 2 * NS, 100 * NS)
    assert 36.9 * NS < t2 < 38.2 * NS
    # a step to a faster clock that first runs too fast (a < 0) settles the same way
    t3, _, _ = bm.settling_time(clock_edges(0.1 * NS, 62 * NS, exp_settle(a=-0.2)), 2 * NS, 60 * NS)
    assert 18.44 * NS < t3 < 19.7 * NS
    # a looser tolerance: tau ln(0.2/0.02) = 11.5 ns
    t4, _, _ = bm.settling_time(r, 2 * NS, 60 * NS, tol=0.02)
    assert 11.51 * NS < t4 < 12.7 * NS
    # no period off: the first edge after the step
    steady = clock_edges(0.35 * NS, 62 * NS, lambda t: 1.0 * NS)
    assert bm.settling_time(steady, 2 * NS, 60 * NS)[0] == pytest.approx(0.35 * NS, rel=1e-9, abs=0)


def test_settling_time_picks_the_last_period_off_in_both_orders():
    base = clock_edges(0.0, 62 * NS, lambda t: 1.0 * NS)
    p = np.diff(base)
    for first, second in ((1.01, 0.99), (0.99, 1.01)):  # one long and one short period, both orders
        q = p.copy()
        q[10], q[15] = first * NS, second * NS  # periods starting near 10 and 15 ns
        r = np.concatenate([[0.0], np.cumsum(q)])
        t, _, _ = bm.settling_time(r, 2 * NS, 60 * NS)
        assert t == pytest.approx(r[16] - 2 * NS, rel=1e-9, abs=0)
    # the worst deviation inside the window, both orders (0.3 % long and 0.4 % short, then swapped)
    for a_, b_ in ((1.003, 0.996), (0.996, 1.003)):
        q = p.copy()
        q[50], q[52] = a_ * NS, b_ * NS
        r = np.concatenate([[0.0], np.cumsum(q)])
        _, final, dev = bm.settling_time(r, 2 * NS, 60 * NS)
        assert dev == pytest.approx(abs(0.996 * NS - final) / final, rel=1e-6)
        assert 0.0039 < dev < 0.0041


def test_settling_time_not_settled_raises():
    # still moving inside the window (time constant 20 ns): NotSettled, with the window's figures
    r = clock_edges(0.1 * NS, 42 * NS, exp_settle(tau=20 * NS))
    with pytest.raises(bm.NotSettled) as exc:
        bm.settling_time(r, 2 * NS, 40 * NS)
    # the mean of 1 + 0.2 exp(-x/20 ns) over x = 18..38 ns (the window, counted from the step)
    mean = 1 + 0.2 * (math.exp(-18 / 20) - math.exp(-38 / 20))
    assert exc.value.final == pytest.approx(1.0 * NS * mean, rel=0.003, abs=0)
    assert exc.value.dev > 0.005
    assert isinstance(exc.value, BlockMeasError)


@pytest.mark.parametrize("case, match", [
    ("swapped", "not after"),
    ("window", "window"),
    ("tol", "tol"),
    ("few", "in the final window, 4 needed"),
    ("stopped", "clock stopped"),
    ("unsorted", "do not increase"),
    ("nan", "NaN"),
    ("empty", "at least 2"),
])
def test_settling_time_bad_input_raises(case, match):
    r = clock_edges(0.1 * NS, 62 * NS, exp_settle())
    args = {
        "swapped": (r, 60 * NS, 2 * NS),  # step and end swapped
        "window": (r, 2 * NS, 20 * NS, 20 * NS),  # window as long as the segment
        "tol": (r, 2 * NS, 60 * NS, 20 * NS, 1.5),
        "few": (r[r < 42 * NS], 2 * NS, 60 * NS, 20 * NS),  # edges stop 18 ns before the end
        "stopped": (r[r < 57 * NS], 2 * NS, 60 * NS, 20 * NS),
        "unsorted": (r[::-1], 2 * NS, 60 * NS),
        "nan": (np.where(r > 30 * NS, np.nan, r), 2 * NS, 60 * NS),
        "empty": ([], 2 * NS, 60 * NS),
    }[case]
    with pytest.raises(BlockMeasError, match=match):
        bm.settling_time(*args)


def test_window_mean_and_peak_excursion_known_answer():
    t = np.linspace(0, 10 * NS, 1001)
    v = 0.77 + 0.01 * t / NS  # a ramp: the mean over [2, 4] ns is the value at 3 ns
    assert bm.window_mean(t, v, 2 * NS, 4 * NS) == pytest.approx(0.80)
    assert bm.window_mean(t, v, 0.0, 10 * NS) == pytest.approx(0.82)
    # a dip of 30 mV and a bump of 10 mV, and the other way round: the larger one, with its sign
    dip = 0.77 - 0.030 * np.exp(-((t - 3 * NS) / (0.5 * NS)) ** 2) + 0.010 * np.exp(-((t - 7 * NS) / (0.5 * NS)) ** 2)
    assert bm.peak_excursion(t, dip, 2 * NS, 10 * NS, 0.77) == pytest.approx(-0.030, abs=1e-5)
    bump = 0.77 + 0.030 * np.exp(-((t - 7 * NS) / (0.5 * NS)) ** 2) - 0.010 * np.exp(-((t - 3 * NS) / (0.5 * NS)) ** 2)
    assert bm.peak_excursion(t, bump, 2 * NS, 10 * NS, 0.77) == pytest.approx(0.030, abs=1e-5)
    # only the window counts: the dip at 3 ns lies outside [5, 10] ns
    assert bm.peak_excursion(t, dip, 5 * NS, 10 * NS, 0.77) == pytest.approx(0.010, abs=1e-5)


@pytest.mark.parametrize("func", [bm.window_mean, bm.peak_excursion])
def test_window_functions_bad_input_raise(func):
    t = np.linspace(0, 10 * NS, 101)
    v = np.full(t.size, 0.77)
    extra = (0.77,) if func is bm.peak_excursion else ()
    for args in ((t, v, 5 * NS, 11 * NS), (t, v, -1 * NS, 5 * NS),  # off the waveform
                 (t, v, 5 * NS, 5 * NS), (t, v, 6 * NS, 5 * NS),  # empty or reversed window
                 (t, v[:-1], 2 * NS, 5 * NS), (t[::-1], v, 2 * NS, 5 * NS),
                 (t, np.where(t > 3 * NS, np.nan, v), 2 * NS, 5 * NS),
                 (t, v, 2.01 * NS, 2.05 * NS)):  # no two samples inside
        with pytest.raises(BlockMeasError):
            func(*args, *extra)


def test_supply_current_sign():
    assert bm.supply_current(-4.53748e-04) == pytest.approx(453.748e-6)
    with pytest.raises(BlockMeasError):
        bm.supply_current(4.53748e-04)  # a source that absorbs current: sign the wrong way round
    with pytest.raises(BlockMeasError):
        bm.supply_current(math.nan)


def test_min_max_and_worst_abs_both_orders():
    assert bm.min_max([261.7, 273.9, 265.0]) == (261.7, 273.9)
    assert bm.min_max([273.9, 265.0, 261.7]) == (261.7, 273.9)
    assert bm.worst_abs([-0.0424, -0.199, -0.433, -0.93]) == pytest.approx(0.93)  # printed (lpf, tt)
    assert bm.worst_abs([-0.93, 0.5]) == pytest.approx(0.93)
    assert bm.worst_abs([0.5, -0.93]) == pytest.approx(0.93)
    for bad in ([1.0, math.nan], [math.nan, 1.0], []):  # Python's min and max answer these silently
        with pytest.raises(BlockMeasError):
            bm.min_max(bad)
        with pytest.raises(BlockMeasError):
            bm.worst_abs(bad)


# ================================================================ pump: slice DC, mismatch, filter, preset


def test_slice_dc_figures_known_answer():
    vals = bm.parse_meas(text("pump_slice_dc_tt.log"), "slice_dc")
    # printed: tt_mismatch_0p6_pct = 0.348061, tt_rout_up_mohm = 86.4678, tt_rout_dn_mohm = 17.4171
    assert bm.mismatch_pct(vals["iup_0p6"], vals["idn_0p6"]) == pytest.approx(0.348061, rel=1e-5)
    assert bm.rout_source(0.8, vals["iup_a"], 1.0, vals["iup_b"]) / 1e6 == pytest.approx(86.4678, rel=1e-5)
    assert bm.rout_sink(0.8, vals["idn_a"], 1.0, vals["idn_b"]) / 1e6 == pytest.approx(17.4171, rel=1e-5)


def test_mismatch_pct_sign_and_bad():
    assert bm.mismatch_pct(10.1e-6, 9.9e-6) == pytest.approx(2.0)
    assert bm.mismatch_pct(9.9e-6, 10.1e-6) == pytest.approx(-2.0)
    for args in ((-10e-6, 10e-6), (10e-6, 0.0), (math.nan, 1e-6)):
        with pytest.raises(BlockMeasError):
            bm.mismatch_pct(*args)


def test_output_resistance_sign_and_bad():
    # a source delivering 10 uA at 0.8 V and 9.99 uA at 1.0 V: 20 MOhm; a sink drawing 9.99 then 10 uA: 20 MOhm
    assert bm.rout_source(0.8, 10e-6, 1.0, 9.99e-6) == pytest.approx(20e6)
    assert bm.rout_sink(0.8, 9.99e-6, 1.0, 10e-6) == pytest.approx(20e6)
    assert bm.rout_source(0.8, 9.99e-6, 1.0, 10e-6) == pytest.approx(-20e6)  # the sink's data: sign shows it
    with pytest.raises(BlockMeasError):
        bm.rout_source(1.0, 9.99e-6, 0.8, 10e-6)  # voltages in the wrong order
    with pytest.raises(BlockMeasError):
        bm.rout_sink(0.8, 10e-6, 1.0, 10e-6)  # infinite
    with pytest.raises(BlockMeasError):
        bm.rout_sink(0.8, "x", 1.0, 10e-6)


def test_spread_3sigma_both_signs():
    assert bm.spread_3sigma([1.0, 2.0, 3.0]) == (pytest.approx(2.0), pytest.approx(1.0), pytest.approx(5.0))
    assert bm.spread_3sigma([3.0, 2.0, 1.0])[2] == pytest.approx(5.0)
    assert bm.spread_3sigma([-1.0, -2.0, -3.0])[2] == pytest.approx(5.0)  # |mu - 3 sigma|
    assert bm.spread_3sigma([-3.0, -2.0, -1.0])[2] == pytest.approx(5.0)
    with pytest.raises(BlockMeasError):
        bm.spread_3sigma([1.0])  # no sigma from one seed
    with pytest.raises(BlockMeasError):
        bm.spread_3sigma([1.0, math.nan])


def test_sigma_pct_and_pct_error():
    assert bm.sigma_pct([9.0, 10.0, 11.0]) == pytest.approx(10.0)
    with pytest.raises(BlockMeasError):
        bm.sigma_pct([-1.0, 1.0])
    with pytest.raises(BlockMeasError):
        bm.sigma_pct([1.0])
    assert bm.pct_error(101.0, 100.0) == pytest.approx(1.0)
    assert bm.pct_error(100.0, 101.0) == pytest.approx(-0.990099, rel=1e-5)
    assert bm.pct_error(50.0, 100.0) == pytest.approx(-50.0)
    with pytest.raises(BlockMeasError):
        bm.pct_error(1.0, 0.0)


def test_lpf_values_read():
    vals = bm.meas_values(text("pump_lpf_ac_tt.log"), ["z_100k", "z_1m", "z_3m", "z_10m", "p_1m", "p_3m"])
    assert vals["z_100k"] == 1.164350e04 and vals["p_3m"] == -5.473569e01
    with pytest.raises(MeasMissing):
        bm.meas_values(text("pump_lpf_ac_tt.log").replace("z_10m", "z_1Om"), ["z_10m"])


def test_preset_hold_figures_known_answer_and_both_orders():
    h = bm.meas_values(text("pump_preset_hold_tt.log"), ["v0_0", "v0_p", "v0_m", "iddp"])
    # printed: tt_preset0_shift_full_pump_mv = 13.51, tt_preset0_rout_ohm = 231
    assert round(bm.hold_shift(h["v0_0"], h["v0_p"], h["v0_m"]) * 1e3, 2) == 13.51
    assert round(bm.hold_rout(h["v0_p"], h["v0_m"], 57.6e-6), 1) == 231.0
    assert bm.hold_shift(0.9, 0.905, 0.897) == pytest.approx(0.005)  # the plus side is larger
    assert bm.hold_shift(0.9, 0.903, 0.895) == pytest.approx(0.005)  # the minus side is larger
    assert bm.hold_rout(0.905, 0.895, 57.6e-6) == pytest.approx(0.01 / 115.2e-6)
    assert bm.hold_rout(0.895, 0.905, 57.6e-6) < 0  # plus and minus swapped
    with pytest.raises(BlockMeasError):
        bm.hold_rout(0.905, 0.895, 0.0)
    with pytest.raises(BlockMeasError):
        bm.hold_shift(0.9, math.nan, 0.895)


# ================================================================ pump: PFD sweep


def test_pfd_values_known_answer():
    z = bm.parse_meas(text("pump_pfd_tt_p0.log"), "pfd")
    # ref's edge at 43.13795 ns, fb's at 43.10833 ns: fb first, so the offset is negative
    assert bm.pin_offset_ps(z["tr5"], z["tf5"]) == pytest.approx(-29.62, abs=0.01)
    assert bm.pin_offset_ps(z["tf5"], z["tr5"]) == pytest.approx(29.62, abs=0.01)
    assert bm.capacitance(z["qin_ref"], 1.8) * 1e15 == pytest.approx(2.157, abs=5e-4)  # printed 2.157
    assert bm.supply_current(z["q_vdd"] / 50e-9) * 1e6 == pytest.approx(119.65, abs=0.01)
    assert bm.pulse_width(z["up_r"], z["up_f"]) == pytest.approx(4.350435e-08 - 4.331424e-08)
    assert z["q_tot"] == -2.33455e-15


def test_pulse_width_swapped_raises():
    assert bm.pulse_width(1.0 * NS, 1.2 * NS) == pytest.approx(0.2 * NS)
    with pytest.raises(BlockMeasError):
        bm.pulse_width(1.2 * NS, 1.0 * NS)
    with pytest.raises(BlockMeasError):
        bm.pulse_width(1.0 * NS, 1.0 * NS)


OFFSETS = np.array([-1000, -500, -300, -200, -100, -50, -20, -10, 0, 10, 20, 50, 100, 200, 300, 500, 1000.0])


def test_zero_cross_known_answer():
    q = 0.0106 * (OFFSETS - 9.187)  # 10.6 fC/ns, zero at +9.187 ps
    assert bm.zero_cross(OFFSETS, q) == pytest.approx(9.187, abs=1e-9)
    assert bm.zero_cross(OFFSETS[::-1], q[::-1]) == pytest.approx(9.187, abs=1e-9)  # any order
    assert bm.zero_cross(OFFSETS, -q) == pytest.approx(9.187, abs=1e-9)
    assert bm.zero_cross([-40, -20, 0, 20, 40], [-0.5, -0.3, -0.1, 0.1, 0.3]) == pytest.approx(10.0)
    assert bm.zero_cross([-40, -20, 0, 20, 40], [-0.6, -0.4, -0.2, 0.0, 0.2]) == 20.0  # a sample at zero


def test_zero_cross_gives_the_exact_zero_sample():
    # the bench's old finder counted a sample exactly at zero as two crossings and failed
    assert bm.zero_cross([-20, -10, 0, 10, 20], [-0.2, -0.1, 0.0, 0.1, 0.2]) == 0.0
    # not the line through the neighbours either (that would give -10)
    assert bm.zero_cross([-20, 0, 20], [-0.1, 0.0, 0.3]) == 0.0


@pytest.mark.parametrize("x, y, match", [
    ([-20, 0, 20], [0.1, 0.2, 0.3], "0 times"),
    ([-20, 0, 20], [0.1, 0.0, 0.3], "0 times"),  # touches zero without crossing
    ([-20, 0, 20, 40], [-0.1, 0.2, -0.3, 0.4], "3 times"),
    ([-20, 0, 20], [-0.1, 0.0, 0.0], "fewer than two non-zero"),
    ([-20, 0, 20, 40], [-0.1, 0.0, 0.0, 0.3], "several values exactly at zero"),
    ([0], [0.1], "at least 2"),
    ([-20, 0, 0], [-0.1, 0.1, 0.2], "repeated"),
    ([-20, 0, 20], [-0.1, math.nan, 0.2], "NaN"),
    ([-20, 0, 20], [-0.1, 0.2], "differ"),
])
def test_zero_cross_bad_input_raises(x, y, match):
    with pytest.raises(BlockMeasError, match=match):
        bm.zero_cross(x, y)


def test_pfd_sweep_uses_the_checked_zero_cross():
    pfd_sweep = _load("pfd_sweep_under_test", ROOT / "benches" / "pump" / "pfd_sweep.py")
    assert pfd_sweep.zero_cross([-20, 0, 20], [-0.2, -0.1, 0.1]) == pytest.approx(10.0)
    with pytest.raises(BlockMeasError):
        pfd_sweep.zero_cross([-20, 0, 20], [0.2, 0.1, 0.1])
