"""Tests of the loop bench's own code (benches/loop/loop.py): the printed verdict and its gate on the figures at
lock (report), the lock criterion's constants as the bench passes them to ustapll.loopmeas, the PFD error read from
a waveform (rising, falling, pfd_error_at), the logic's reset codes (cosim_params, code_bits), the operating
point's node filter (OP_NODE) and the deck's start include (write_start). Pure Python: no simulation is run."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from ustapll import loopmeas as lm  # noqa: E402
from ustapll import wave  # noqa: E402


from benchload import load as _load  # noqa: E402


loop = _load("loop_bench", ROOT / "benches" / "loop" / "loop.py")
from ustapll import startpoint as sp  # the start rules that the bench imports
from ustapll import phase_step as ps  # noqa: E402  (the linear loop after a phase step)

NS = 1e-9
PS = 1e-12
VDD = 1.8
T = loop.T_REF
FOUT = loop.F_TARGET


def figures(lines):
    """name -> number of the `name = number` lines; any other line must be a note."""
    out = {}
    for line in lines:
        m = re.fullmatch(r"([a-z0-9_]+) = (-?[0-9.]+)", line)
        if m:
            assert m.group(1) not in out, f"{m.group(1)} printed twice"
            out[m.group(1)] = float(m.group(2))
        else:
            assert line.startswith("note: "), line
    return out


def lock_result(mean_error=-37 * PS, locked=True):
    return lm.LockResult(locked=locked, mean_error=mean_error, half_difference=4 * PS, f_vco=930.1e6,
                         f_target=FOUT, error_ok=locked, drift_ok=True, freq_ok=True)


def spur(dbc):
    return lm.SpurResult(dbc=dbc, tie_amplitude=1e-13, f_out=FOUT, edges=372)


AT_LOCK = ("static_phase_error_ps", "ref_spur_dbc", "ref_spur_measured_dbc", "ref_spur_floor_dbc", "power_mw")


# ---------------------------------------------------------------- report: the verdict and its gate


def test_report_locked_gives_the_figures_at_lock():
    lines = loop.report(True, [], lock_result(-37 * PS), 1.21 * NS, 1.25 * NS, 0, spur(-58.0), spur(-71.5),
                        2.345e-3)
    fig = figures(lines)
    assert fig["locked"] == 1
    assert "static_phase_error_ps" not in fig                       # the settled value's: static_error_lines
    assert fig["hold_mean_error_ps"] == -37.00                      # signed
    assert fig["ref_spur_dbc"] == -58.00 and fig["ref_spur_measured_dbc"] == -58.00
    assert fig["ref_spur_floor_dbc"] == -71.50
    assert fig["power_mw"] == 2.345
    assert fig["start_pfd_error_ps"] == 1210.0 and fig["start_phase_error_ps"] == 1250.0
    assert fig["vco_freq_mhz"] == 930.1 and fig["hold_half_difference_ps"] == 4.00
    assert fig["pump_pulses_missing"] == 0
    assert not any(line.startswith("note:") for line in lines)


@pytest.mark.parametrize("measured, floor, given", [(-75.0, -70.0, -70.0), (-70.0, -75.0, -70.0),
                                                    (-60.2, -60.1, -60.1)])
def test_report_spur_is_never_below_the_floor_in_both_orders(measured, floor, given):
    lines = loop.report(True, [], lock_result(), 1.2 * NS, 1.2 * NS, 0, spur(measured), spur(floor), 2e-3)
    fig = figures(lines)
    assert fig["ref_spur_dbc"] == given
    assert fig["ref_spur_measured_dbc"] == measured and fig["ref_spur_floor_dbc"] == floor
    below = any("below the method's floor" in line for line in lines)
    assert below is (measured < floor)


@pytest.mark.parametrize("with_figures", [True, False])
def test_report_not_locked_gives_no_figure_at_lock(with_figures):
    reasons = ["the hold's mean phase error 400.0 ps is outside the window",
               "3 UP or DN pulses missing from the hold's cycles (a slice in a dead zone)"]
    extra = (spur(-58.0), spur(-71.0), 2e-3) if with_figures else (None, None, None)
    lines = loop.report(False, reasons, lock_result(400 * PS, locked=False), 1.2 * NS, 1.2 * NS, 3, *extra)
    fig = figures(lines)
    assert fig["locked"] == 0
    assert fig["hold_mean_error_ps"] == 400.0 and fig["pump_pulses_missing"] == 3
    assert not set(AT_LOCK) & set(fig)
    assert [line for line in lines if line.startswith("note: not locked: ")] == [
        f"note: not locked: {r}" for r in reasons]


@pytest.mark.parametrize("settled, shown", [(-37.0, 37.0), (37.0, 37.0), (-0.4, 0.4)])
def test_static_phase_error_is_the_magnitude_of_the_settled_value(settled, shown):
    fig = figures(loop.static_error_lines(True, settled))
    assert fig == {"static_phase_error_ps": shown}


def test_static_phase_error_only_at_lock_and_only_with_a_settled_value():
    assert loop.static_error_lines(False, 20.0) == []
    for missing in (None, float("nan")):
        lines = loop.static_error_lines(True, missing)
        assert len(lines) == 1 and lines[0].startswith("note: static_phase_error_ps is not given")


@pytest.mark.parametrize("missing", ["spur", "floor", "power"])
def test_report_locked_without_a_figure_at_lock_fails(missing):
    args = {"spur": spur(-58.0), "floor": spur(-71.0), "power": 2e-3}
    args[missing] = None
    with pytest.raises(loop.BenchError):
        loop.report(True, [], lock_result(), 1.2 * NS, 1.2 * NS, 0, **args)


# ---------------------------------------------------------------- the bench's lock criterion as it passes it


def bench_lock(t_out, e):
    e = np.asarray(e, dtype=float)
    t = 1 * NS + T * np.arange(e.size + 1)
    cyc = lm.Cycles(t=t[:-1], e=e, t_close=float(t[-1]))
    return lm.lock_check(cyc, t_out, f_target=loop.F_TARGET, hold=loop.HOLD_CYCLES, window=loop.LOCK_WINDOW,
                         drift=loop.DRIFT, f_tol=loop.FREQ_TOL)


def clk_out(f, t_stop=700e-9):
    return np.arange(int(t_stop * f) + 1) / f


@pytest.mark.parametrize("rel, ok", [(+1.5e-3, False), (-1.5e-3, False), (+0.7e-3, True), (-0.7e-3, True)])
def test_bench_frequency_tolerance(rel, ok):
    res = bench_lock(clk_out(930e6 * (1 + rel)), np.full(60, 20 * PS))
    assert res.freq_ok is ok and res.locked is ok


@pytest.mark.parametrize("mean, ok", [(140 * PS, True), (-140 * PS, True), (160 * PS, False), (-160 * PS, False)])
def test_bench_error_window(mean, ok):
    assert bench_lock(clk_out(930e6), np.full(60, mean)).locked is ok


@pytest.mark.parametrize("step, ok", [(25 * PS, True), (-25 * PS, True), (35 * PS, False), (-35 * PS, False)])
def test_bench_drift_and_hold(step, ok):
    # 60 cycles, the hold the last 40: a 1 ns error in the first 20 is outside it; the hold's second half moves
    e = np.concatenate([np.full(20, 1 * NS), np.zeros(20), np.full(20, step)])
    res = bench_lock(clk_out(930e6), e)
    assert res.half_difference == pytest.approx(step, abs=1e-16)
    assert res.locked is ok


def test_bench_start_rules():
    # the start error is a phase step the linear loop and the PFDs can see: 1.25 ns, at least 1 ns, agreeing within
    # 150 ps; 930 MHz exactly
    assert loop.F_TARGET == 930e6
    assert loop.START_ERROR == 1.25 * NS
    assert loop.MIN_START_ERROR <= abs(loop.START_ERROR) < T / 2
    ok = lock_result()
    assert lm.lock_decision(ok, 1.25 * NS, 1.14 * NS, 0, min_start=loop.MIN_START_ERROR,
                            agree=loop.START_AGREE) == (True, [])
    assert lm.lock_decision(ok, 1.25 * NS, 1.09 * NS, 0, min_start=loop.MIN_START_ERROR,
                            agree=loop.START_AGREE)[0] is False
    assert lm.lock_decision(ok, 1.05 * NS, 0.98 * NS, 0, min_start=loop.MIN_START_ERROR,
                            agree=loop.START_AGREE)[0] is False


# ---------------------------------------------------------------- the PFD error from a waveform

TR = 60e-12


def pulse_column(grid, rises, widths):
    tt, vv = [0.0], [0.0]
    for r, w in zip(rises, widths):
        tt += [r - TR / 2, r + TR / 2, r + w - TR / 2, r + w + TR / 2]
        vv += [0.0, VDD, VDD, 0.0]
    tt.append(grid[-1])
    vv.append(0.0)
    return np.interp(grid, tt, vv)


def pfd_wave(up_widths, dn_widths, ref=20 * NS):
    """A Wave with the four slices' up and dn: UP rises 0.2 ns after the reference edge `ref` and lasts its width;
    DN lasts its own width and falls with UP (the two are reset together)."""
    grid = np.linspace(0.0, 40 * NS, 40001)
    names, cols = ["time"], [grid]
    for i, (wu, wd) in enumerate(zip(up_widths, dn_widths)):
        up_rise = ref + 0.2 * NS
        fall = up_rise + wu
        names += [loop.UP[i], loop.DN[i]]
        cols += [pulse_column(grid, [up_rise], [wu]), pulse_column(grid, [fall - wd], [wd])]
    return wave.Wave(names, np.column_stack(cols))


def test_pfd_error_at_known_answer_and_sign():
    # UP 1.2 ns and DN 0.2 ns in every slice: +1.0 ns (the channels late); swapped: -1.0 ns
    late = pfd_wave([1.2 * NS] * 4, [0.2 * NS] * 4)
    assert loop.pfd_error_at(late, VDD, 20 * NS) == pytest.approx(1.0 * NS, abs=2 * PS)
    early = pfd_wave([0.2 * NS] * 4, [1.2 * NS] * 4)
    assert loop.pfd_error_at(early, VDD, 20 * NS) == pytest.approx(-1.0 * NS, abs=2 * PS)


def test_pfd_error_at_is_the_mean_of_the_four_slices():
    data = pfd_wave([1.2 * NS, 1.0 * NS, 0.8 * NS, 1.6 * NS], [0.2 * NS] * 4)
    assert loop.pfd_error_at(data, VDD, 20 * NS) == pytest.approx(0.95 * NS, abs=2 * PS)
    assert loop.rising(data, loop.UP[3], VDD) == pytest.approx([20.2 * NS], abs=1e-15)
    assert loop.falling(data, loop.UP[3], VDD) == pytest.approx([21.8 * NS], abs=1e-15)


def test_pfd_error_at_fails_without_a_pulse_or_a_column():
    data = pfd_wave([1.2 * NS] * 4, [0.2 * NS] * 4)
    with pytest.raises(lm.MeasError):
        loop.pfd_error_at(data, VDD, 30 * NS)                       # no UP pulse after this edge
    bad = wave.Wave(["time", *loop.UP], np.column_stack([data.time] + [data[c] for c in loop.UP]))
    with pytest.raises(wave.WaveColumnMissing):
        loop.pfd_error_at(bad, VDD, 20 * NS)


# ---------------------------------------------------------------- the logic's codes and the operating point


def test_code_bits_lsb_first():
    assert loop.code_bits(9, 4) == [1, 0, 0, 1]
    assert loop.code_bits(2, 2) == [0, 1]
    assert loop.code_bits(6, 4) == [0, 1, 1, 0]


def test_cosim_params_carry_the_band_and_the_reset_codes():
    assert loop.cosim_params(5) == ("-GKRst=37 -GFracRst=200 -GModRst=1000 -GBandRst=5 -GKvcoRst=2 -GCptrimRst=8 "
                                    "-GModeRst=0 -GPresetCodeRst=0")
    assert "-GBandRst=15 " in loop.cosim_params(15)
    for bad in (-1, 16):
        with pytest.raises(loop.BenchError):
            loop.cosim_params(bad)


def test_cosim_params_carry_the_bins_words_and_the_calibrated_codes():
    got = loop.cosim_params(11, 13, 1, (42, 2, 3))
    assert got == ("-GKRst=42 -GFracRst=2 -GModRst=3 -GBandRst=11 -GKvcoRst=1 -GCptrimRst=13 -GModeRst=0 "
                   "-GPresetCodeRst=0")
    with pytest.raises(loop.BenchError):
        loop.cosim_params(5, 8, 4)                       # a gain code 0..3
    with pytest.raises(loop.BenchError):
        loop.cosim_params(5, 16)
    with pytest.raises(sp.StartError):
        loop.cosim_params(5, 8, 2, (42, 3, 3))           # f < MOD


@pytest.mark.parametrize("node, kept", [("xcore.xbias.n3", True), ("xcore.xcp2.x1.g", True),
                                        ("xcore.xvco.xv2i.vs", True), ("xcore.ib_cp0", True),
                                        ("xcore.ib_v2i", True), ("xcore.xvco.xring.a0", False),
                                        ("xcore.xcp4.g", False), ("xcore.cp", False), ("xcore.ib_cp", False),
                                        ("v(xcore.ib_cp0)", False)])
def test_operating_point_keeps_only_the_bias_v2i_and_pump_nodes(node, kept):
    assert bool(loop.OP_NODE.match(node)) is kept


# ---------------------------------------------------------------- the deck's start include


def test_kit_cells_need_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kitroot")
    assert loop.kit_cells() == Path("kitroot") / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for unset in (None, ""):
        if unset is None:
            monkeypatch.delenv("PDK_ROOT")
        else:
            monkeypatch.setenv("PDK_ROOT", unset)
        with pytest.raises(loop.BenchError, match="PDK_ROOT"):
            loop.includes(Path("h.spice"), Path("c.spice"))


@pytest.mark.parametrize("text, value", [(None, sp.START_ERROR), ("", sp.START_ERROR), ("-1.25e-9", -1.25e-9)])
def test_start_error_reads_the_development_option(text, value):
    assert loop.start_error(text) == value


@pytest.mark.parametrize("text", ["-1.25ns", "nan", "0", "inf"])
def test_start_error_stops_on_a_bad_value(text):
    with pytest.raises(SystemExit, match="LOOP_START_ERROR_S"):
        loop.start_error(text)


def test_write_start(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kitroot")
    header, netlist, lib = Path("/x/header.spice"), Path("/x/cells.spice"), Path("/x/ustapll_cosim.so")
    deck = loop.write_start(tmp_path, header=header, netlist=netlist, lib=lib, vdd=1.62,
                            ic={"xcore.cp": 0.93, "vctrl": 0.93, "xcore.up0": 0.0}, ref_source="0", t_stop=14e-9,
                            what="the start run")
    assert deck == tmp_path / "loop.sp"
    assert deck.read_text() == loop.DECK.read_text()
    lines = (tmp_path / "start.inc").read_text().splitlines()
    assert lines[0].startswith("* start.inc of the loop deck: the start run")
    assert lines[1:4] == [f".include {header}", f".include {netlist}", f".include {loop.kit_cells()}"]
    assert lines[4:7] == [f".include {ROOT / 'analog' / n}" for n in ("mmd.sp", "vco.sp", "pll_core.sp")]
    assert ".param vdd_v=1.62" in lines
    assert f'.model ulogic d_cosim simulation="{lib}" delay=1e-12' in lines
    assert "vrefsrc refsrc 0 0" in lines
    assert ".ic v(vctrl)=0.93 v(xcore.cp)=0.93 v(xcore.up0)=0" in lines
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1
    step, stop = (float(x) for x in tran[0].split()[1:])
    assert stop == 14e-9
    assert step <= 1 / (930e6 * 50) * 1.001                          # at least 50 steps a VCO cycle
    assert step >= 1 / (930e6 * 50) * 0.99


# ---------------------------------------------------------------- the PFD error from a waveform file

CASES = ROOT / "tests" / "cases" / "loop"


def test_pfd_error_at_from_a_file():
    data = wave.read_wrdata(CASES / "pfd_four_slices.txt", loop.UP + loop.DN)
    assert loop.pfd_error_at(data, VDD, 20 * NS) == pytest.approx(0.9 * NS, abs=1 * PS)
    assert loop.rising(data, loop.DN[3], VDD) == pytest.approx([20.8 * NS], abs=1e-15)
    assert loop.falling(data, loop.DN[3], VDD) == pytest.approx([21.4 * NS], abs=1e-15)


def test_pfd_error_at_from_a_file_fails_on_a_missing_or_garbled_column():
    data = wave.read_wrdata(CASES / "pfd_no_dn3.txt")
    with pytest.raises(wave.WaveColumnMissing):
        loop.pfd_error_at(data, VDD, 20 * NS)
    with pytest.raises(wave.WaveFormatError):
        wave.read_wrdata(CASES / "pfd_garbled.txt")


# ---------------------------------------------------------------- the comparison of step 7

# a filter whose step response has a zero's tail 13 % deep at 80 cycles (the first design of analog/lpf.sp, R1 C1 C2
# R3 C3): the comparison's known answers below rest on it, not on the present design (python/ustapll/phase_step.py's LPF)
LPF_TAIL = (6.397e3, 157.9e-12, 2.878e-12, 30.35e3, 0.9594e-12)


def linear_response(cycles, kvco=213e6, icp=40e-6, e0=0.6 * NS):
    t = np.linspace(0.0, cycles * T, cycles * 20 + 1)
    e, _ = ps.phase_error(t, LPF_TAIL, 30e-15, icp, kvco, 9.3, 100e6, e0, 0.0)
    return e[::20]


def test_compare_from_start_known_answer_with_a_static_error_and_the_pattern():
    # the same linear response in both, each on its own static error and the modulator's pattern; the transistors'
    # settled value is read from their hold less the model's tail there
    pattern = np.tile([100, -200, 50, -20, 70], 300) * PS
    resp = linear_response(loop.MODEL_CYCLES + 10)
    e_md = resp[:loop.MODEL_CYCLES] + 3 * PS + pattern[:loop.MODEL_CYCLES]
    e_tr = resp[:130] + 9 * PS + pattern[:130]
    c = loop.compare_from_start(e_tr, e_md)
    assert c["settled_model_s"] == pytest.approx(3 * PS, abs=0.1 * PS)
    assert c["settled_transistors_s"] == pytest.approx(9 * PS, abs=0.1 * PS)
    assert c["step_seen_transistors_s"] == pytest.approx(c["step_seen_model_s"], abs=0.1 * PS)
    assert c["settle_cycles_transistors"] == c["settle_cycles_model"]
    assert c["overshoot_pct_transistors"] == pytest.approx(c["overshoot_pct_model"], abs=1e-6)
    assert c["overshoot_pct_model"] > 10                        # the zero's tail, past 10 % of the step
    assert c["step_rms_difference_s"] < 0.1 * PS
    # a transistor response with a 20 % larger step and tail reads as a different step and a longer settling
    c2 = loop.compare_from_start(1.2 * resp[:130] + 9 * PS + pattern[:130], e_md)
    assert c2["step_seen_transistors_s"] == pytest.approx(1.2 * c2["step_seen_model_s"], rel=0.01)
    assert c2["settle_cycles_transistors"] != c2["settle_cycles_model"]
    # the same response cut at 80 cycles has not settled to 10 % of its step (its tail is 13 % deep): no figure
    with pytest.raises(lm.NotSettled):
        loop.compare_from_start(e_tr[:80], e_md)


def test_compare_from_start_fails_on_short_garbled_or_unsettled_runs():
    e = linear_response(loop.MODEL_CYCLES + 10)[:loop.MODEL_CYCLES]
    with pytest.raises(loop.BenchError):
        loop.compare_from_start(e[:40], e)                       # fewer cycles than the hold and the reset periods
    with pytest.raises(loop.BenchError):
        loop.compare_from_start(e[:100], e[:500])                # the model shorter than MODEL_CYCLES
    bad = e[:100].copy()
    bad[50] = np.nan
    with pytest.raises(loop.BenchError):
        loop.compare_from_start(bad, e)
    with pytest.raises(lm.NotSettled):                           # still 20 % of the step off at the end
        loop.compare_from_start(np.concatenate([e[:60], np.full(40, 0.2 * NS)]), e)


def test_compare_from_start_interpolated_settling_is_within_a_cycle_below_the_whole_cycle_figure():
    resp = linear_response(loop.MODEL_CYCLES + 10)
    e_md = resp[:loop.MODEL_CYCLES]
    c = loop.compare_from_start(resp[:200] + 5 * PS, e_md)
    for side in ("transistors", "model"):
        assert c[f"settle_cycles_{side}"] - 1 < c[f"settle_interp_cycles_{side}"] <= c[f"settle_cycles_{side}"]
    assert c["settle_interp_cycles_transistors"] == pytest.approx(c["settle_interp_cycles_model"], abs=1e-6)


def test_settled_values_take_the_models_tail_off_the_transistors_hold():
    e_md = np.concatenate([np.full(100, 40 * PS), np.full(900, 10 * PS)])     # the model: 30 ps of tail to go
    e_tr = np.full(100, 70 * PS)
    v = loop.settled_values(e_tr, e_md)
    assert v["hold_transistors_s"] == pytest.approx(70 * PS)
    assert v["hold_model_s"] == pytest.approx(40 * PS) and v["settled_model_s"] == pytest.approx(10 * PS)
    assert v["settled_transistors_s"] == pytest.approx(40 * PS)                 # 70 less the model's 30
    with pytest.raises(loop.BenchError):
        loop.settled_values(e_tr[:30], e_md)
    with pytest.raises(loop.BenchError):
        loop.settled_values(np.append(e_tr, np.nan), e_md)


def test_compare_own_hold_known_answer_without_the_model():
    # each side's own hold mean as its final value: a scaled copy of the same response on another static error
    # gives the same settling and overshoot; the transistors' figure does not change with the model
    pattern = np.tile([100, -200, 50, -20, 70], 300) * PS
    resp = linear_response(400)[:400]
    e_md = resp + 3 * PS + pattern[:400]
    e_tr = resp[:130] + 9 * PS + pattern[:130]
    c = loop.compare_own_hold(e_tr, e_md)
    assert c["own_hold_final_transistors_s"] == pytest.approx(float(e_tr[90:].mean()))
    assert c["own_hold_final_model_s"] == pytest.approx(float(e_md[90:130].mean()))
    assert c["settling_own_hold_cycles_transistors"] == pytest.approx(c["settling_own_hold_cycles_model"], abs=0.05)
    assert c["overshoot_own_hold_pct_transistors"] == pytest.approx(c["overshoot_own_hold_pct_model"], abs=1e-6)
    assert c["overshoot_own_hold_pct_model"] > 1
    scaled = loop.compare_own_hold(1.3 * resp[:130] + 9 * PS, resp + 3 * PS)     # no pattern: a scaled copy
    assert scaled["settling_own_hold_cycles_transistors"] == pytest.approx(
        scaled["settling_own_hold_cycles_model"], abs=1e-6)
    assert scaled["own_hold_step_transistors_s"] == pytest.approx(1.3 * scaled["own_hold_step_model_s"], rel=1e-3)
    first = loop.startpoint.RESET_PERIODS
    final = float(e_tr[90:].mean())
    s_ref, o_ref = lm.settling_interpolated(e_tr[first:], float(e_tr[first]), final=final)
    assert c["settling_own_hold_cycles_transistors"] == s_ref and c["overshoot_own_hold_pct_transistors"] == o_ref
    c_other = loop.compare_own_hold(e_tr, 0.5 * e_md + 40 * PS)
    assert c_other["settling_own_hold_cycles_transistors"] == c["settling_own_hold_cycles_transistors"]
    # a slower transistor loop (a lower pump current) settles later
    slow = linear_response(130, icp=20e-6)[:130] + 9 * PS
    assert loop.compare_own_hold(slow, e_md)["settling_own_hold_cycles_transistors"] > \
        c["settling_own_hold_cycles_transistors"] + 2


def test_compare_own_hold_fails_on_short_or_garbled_runs():
    e = linear_response(400)[:400]
    with pytest.raises(loop.BenchError):
        loop.compare_own_hold(e[:40], e)
    with pytest.raises(loop.BenchError):
        loop.compare_own_hold(e[:130], e[:100])
    bad = e[:130].copy()
    bad[70] = np.inf
    with pytest.raises(loop.BenchError):
        loop.compare_own_hold(bad, e)


# ---------------------------------------------------------------- the development option LOOP_CYCLES

@pytest.mark.parametrize("text, n", [(None, None), ("", None), ("280", 280), (" 300 ", 300),
                                     (str(loop.CYCLES_MIN), loop.CYCLES_MIN)])
def test_fixed_cycles_reads_a_whole_count(text, n):
    assert loop.fixed_cycles(text) == n


@pytest.mark.parametrize("text", ["28O", "2.5e2", "280.5", "-280", "10", str(loop.CYCLES_MIN - 1)])
def test_fixed_cycles_stops_on_a_bad_value(text):
    with pytest.raises(loop.BenchError, match="LOOP_CYCLES"):
        loop.fixed_cycles(text)


# ---------------------------------------------------------------- step 8: the bandwidth from the step response

from ustapll import linloop  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "measure" / "good_loop.txt"     # a made-up loop-subset parameter file


def loop_params():
    from ustapll import paramfile
    return loop.linear_loop_params(paramfile.read(PARAMS, subset="loop"), 200e6, 0.9)


def test_linear_loop_params_are_the_models_values_at_cptrim_8():
    p = loop_params()
    assert p.n_div == loop.RATIO and p.kvco_hz_per_v == 200e6 and p.f_ref_hz == 1e8
    assert p.c2_f == 2.878e-12 and p.r1_ohm == 6397


@pytest.mark.parametrize("k_tr", [0.6, 1.6])
def test_bandwidth_fit_known_answer(k_tr):
    p = loop_params()
    first = loop.startpoint.RESET_PERIODS
    pattern = np.tile([300, -250, 100, -200, 50], 60) * PS
    e_tr = np.concatenate([[0.9 * NS, 0.7 * NS], 12 * PS + 0.5 * NS * linloop.step_response(
        linloop.with_gain(p, k_tr), 250)]) + pattern[:252]
    e_md = np.concatenate([[0.9 * NS, 0.7 * NS], -4 * PS + 0.55 * NS * linloop.step_response(p, 1000)])
    b = loop.bandwidth_fit(p, e_tr, e_md, +1)
    assert b["k_transistors"] == pytest.approx(k_tr, rel=2e-3)
    assert b["k_model"] == pytest.approx(1.0, rel=2e-3)
    assert b["bw_transistors_hz"] == pytest.approx(linloop.bandwidth_peaking(linloop.with_gain(p, k_tr))[0], rel=2e-3)
    assert b["bw_model_hz"] == pytest.approx(b["bw_linear_model_params_hz"], rel=2e-3)
    assert (b["bw_transistors_hz"] > b["bw_model_hz"]) is (k_tr > 1)
    assert b["fit_settled_transistors_s"] == pytest.approx(12 * PS, abs=0.5 * PS)
    assert b["fit_step_transistors_s"] == pytest.approx(0.5 * NS, rel=2e-3)
    assert b["fit_rms_transistors_s"] < 0.5 * PS
    assert first == 2


def test_bandwidth_fit_fails_on_a_short_or_swapped_response():
    p = loop_params()
    e = np.concatenate([[0.9 * NS, 0.7 * NS], 0.5 * NS * linloop.step_response(p, 250)])
    with pytest.raises(loop.BenchError):
        loop.bandwidth_fit(p, e[:15], e, +1)
    with pytest.raises(loop.BenchError):
        loop.bandwidth_fit(p, e, e[:100], +1)
    with pytest.raises(lm.MeasError, match="other sign"):
        loop.bandwidth_fit(p, -e, -e, +1)


def test_bandwidth_lines_print_the_figures_or_a_note(tmp_path):
    p = loop_params()
    e = np.concatenate([[0.9 * NS, 0.7 * NS], 0.5 * NS * linloop.step_response(linloop.with_gain(p, 1.4), 250)])
    e_md = np.concatenate([[0.9 * NS, 0.7 * NS], 0.5 * NS * linloop.step_response(p, 1000)])
    fig = figures(loop.bandwidth_lines(PARAMS, 200e6, 0.9, e, e_md))
    assert fig["bw_fit_k_transistors"] == pytest.approx(1.4, rel=1e-3)
    assert fig["bw_fit_k_model"] == pytest.approx(1.0, rel=1e-3)
    assert fig["bw_linear_model_params_mhz"] == pytest.approx(linloop.bandwidth_peaking(p)[0] / 1e6, rel=1e-3)
    assert fig["bw_transistors_mhz"] > fig["bw_model_fit_mhz"]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(PARAMS.read_text().replace("lpf_c1_f = 1.579e-10", "lpf_c1_f = 1.57x9e-10"))
    for bad in (tmp_path / "missing.txt", garbled):
        lines = loop.bandwidth_lines(bad, 200e6, 0.9, e, e_md)
        assert len(lines) == 1 and lines[0].startswith("note: bw_transistors_mhz is not given")
