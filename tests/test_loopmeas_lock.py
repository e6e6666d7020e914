"""Tests of the loop bench's verdict functions in ustapll.loopmeas: the lock criterion over the hold (lock_check),
the verdict (lock_decision), the pump's activity (pump_activity), the reference spur's floor (tone_amplitude,
spur_floor), the step response (step_response) and the model's mismatch (mismatch_pct).

Every input is a synthetic edge train or error sequence with a known answer; no simulation is run."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from ustapll import loopmeas as lm  # noqa: E402
from ustapll.loopmeas import Cycles, LockResult, MeasError, NotSettled  # noqa: E402

FREF = 100e6
T = 1 / FREF
FOUT = 9.3 * FREF
PS = 1e-12
NS = 1e-9
HOLD = 40                      # the loop bench's hold (cycles)


def cycles_from(e, t0=1e-9):
    e = np.asarray(e, dtype=float)
    t = t0 + T * np.arange(e.size + 1)
    return Cycles(t=t[:-1], e=e, t_close=float(t[-1]))


def train(t_start, t_stop, f):
    return t_start + np.arange(int((t_stop - t_start) * f) + 1) / f


def two_rate_train(t_switch, f_before, f_after, t_start=0.0, t_stop=700e-9):
    """clk_out edges at f_before up to t_switch and at f_after from there on, with no phase jump."""
    a = train(t_start, t_switch, f_before)
    b = a[-1] + np.arange(1, int((t_stop - a[-1]) * f_after) + 1) / f_after
    return np.concatenate([a, b])


# ---------------------------------------------------------------- lock_check: frequency over the hold


@pytest.mark.parametrize("rel, ok", [(+1.5e-3, False), (-1.5e-3, False), (+0.7e-3, True), (-0.7e-3, True)])
def test_frequency_tolerance_is_a_tenth_of_a_percent(rel, ok):
    # 0.15 % off fails and 0.07 % off passes at f_tol = 0.1 %: a tolerance twice as wide passes the first.
    cyc = cycles_from(np.full(50, 10 * PS))
    res = lm.lock_check(cyc, train(0, 600e-9, FOUT * (1 + rel)), f_target=FOUT, hold=HOLD, f_tol=1e-3)
    assert res.f_vco == pytest.approx(FOUT * (1 + rel), rel=1e-9)
    assert res.f_rel_error == pytest.approx(rel, abs=1e-9)
    assert res.freq_ok is ok and res.locked is ok
    assert res.error_ok and res.drift_ok


def test_lock_frequency_is_read_over_the_hold_only():
    # 60 cycles measured, the hold is the last 40 (from 201 ns). The VCO runs 1 % fast before the hold and on
    # target in it: locked, at 930 MHz. Taken over the whole run it would read about 0.3 % fast and fail.
    cyc = cycles_from(np.full(60, 10 * PS))
    t0, t1 = lm.hold_window(cyc, HOLD)
    assert (t0, t1) == (pytest.approx(201 * NS), pytest.approx(601 * NS))
    t_out = two_rate_train(t0 - 0.3 * NS, FOUT * 1.01, FOUT)
    res = lm.lock_check(cyc, t_out, f_target=FOUT, hold=HOLD)
    assert res.f_vco == pytest.approx(FOUT, rel=1e-9)
    assert res.freq_ok and res.locked
    # the other order: on target before the hold, 0.3 % fast in it: not locked, and the hold's frequency is read
    t_out = two_rate_train(t0 - 0.3 * NS, FOUT, FOUT * 1.003)
    res = lm.lock_check(cyc, t_out, f_target=FOUT, hold=HOLD)
    assert res.f_vco == pytest.approx(FOUT * 1.003, rel=1e-9)
    assert not res.freq_ok and not res.locked


def test_lock_error_is_read_over_the_hold_only():
    # 1 ns of error before the hold, 37 ps in it: locked with a mean of 37 ps; the other order fails
    e = np.concatenate([np.full(20, 1 * NS), np.full(HOLD, 37 * PS)])
    res = lm.lock_check(cycles_from(e), train(0, 700e-9, FOUT), f_target=FOUT, hold=HOLD)
    assert res.mean_error == pytest.approx(37 * PS, abs=1e-16) and res.locked
    e = np.concatenate([np.full(20, 37 * PS), np.full(HOLD, 1 * NS)])
    res = lm.lock_check(cycles_from(e), train(0, 700e-9, FOUT), f_target=FOUT, hold=HOLD)
    assert res.mean_error == pytest.approx(1 * NS, abs=1e-16) and not res.error_ok and not res.locked


@pytest.mark.parametrize("step, ok", [(+40 * PS, False), (-40 * PS, False), (+20 * PS, True), (-20 * PS, True)])
def test_lock_drift_between_the_halves(step, ok):
    e = np.zeros(50)
    e[30:] = step               # the hold is cycles 10..49: its second half (30..49) is moved by `step`
    res = lm.lock_check(cycles_from(e), train(0, 600e-9, FOUT), f_target=FOUT, hold=HOLD, drift=30 * PS)
    assert res.half_difference == pytest.approx(step, abs=1e-16)
    assert res.drift_ok is ok and res.locked is ok


@pytest.mark.parametrize("slope", [+1 * PS, -1 * PS])
def test_lock_drift_of_a_ramp_is_the_difference_of_the_two_halves(slope):
    # e = slope x k over the hold of 40: the halves' means are 9.5 and 29.5 slopes apart by 20; with a hold of 41
    # the middle cycle (20) is in neither half: 0..19 and 21..40, 21 slopes apart
    e = np.concatenate([np.full(10, 1 * NS), slope * np.arange(HOLD)])
    res = lm.lock_check(cycles_from(e), train(0, 600e-9, FOUT), f_target=FOUT, hold=HOLD)
    assert res.half_difference == pytest.approx(20 * slope, abs=1e-16)
    assert res.mean_error == pytest.approx(19.5 * slope, abs=1e-16)
    e = np.concatenate([np.full(9, 1 * NS), slope * np.arange(HOLD + 1)])
    res = lm.lock_check(cycles_from(e), train(0, 600e-9, FOUT), f_target=FOUT, hold=HOLD + 1)
    assert res.half_difference == pytest.approx(21 * slope, abs=1e-16)


def test_lock_check_fails_on_a_missing_clk_out_edge_or_too_few_cycles():
    t_out = np.delete(train(0, 600e-9, FOUT), 300)
    with pytest.raises(MeasError, match="missing or extra clk_out edge"):
        lm.lock_check(cycles_from(np.zeros(50)), t_out, f_target=FOUT, hold=HOLD)
    with pytest.raises(MeasError, match="only 30 cycles"):
        lm.lock_check(cycles_from(np.zeros(30)), train(0, 600e-9, FOUT), f_target=FOUT, hold=HOLD)


# ---------------------------------------------------------------- lock_decision


def lock_result(error_ok=True, drift_ok=True, freq_ok=True):
    return LockResult(locked=error_ok and drift_ok and freq_ok, mean_error=37 * PS if error_ok else 400 * PS,
                      half_difference=5 * PS if drift_ok else 60 * PS, f_vco=FOUT if freq_ok else FOUT * 1.003,
                      f_target=FOUT, error_ok=error_ok, drift_ok=drift_ok, freq_ok=freq_ok)


def decide(start_pfd, start_ch, missing=0, lock=None):
    return lm.lock_decision(lock or lock_result(), start_pfd, start_ch, missing, min_start=1.0 * NS,
                            agree=150 * PS)


@pytest.mark.parametrize("pfd, ch", [(1.20 * NS, 1.25 * NS), (1.25 * NS, 1.20 * NS), (-1.20 * NS, -1.32 * NS),
                                     (1.06 * NS, 1.19 * NS)])
def test_decision_locked_when_both_starts_are_large_and_agree(pfd, ch):
    assert decide(pfd, ch) == (True, [])


@pytest.mark.parametrize("pfd, ch, what", [
    (1.05 * NS, 0.95 * NS, "channels' start error"),     # the channels below 1 ns, the two agree
    (0.95 * NS, 1.05 * NS, "PFDs' start error"),         # the PFDs below 1 ns, the two agree
    (-0.95 * NS, -1.05 * NS, "PFDs' start error"),
    (1.50 * NS, 1.20 * NS, "differ by more than"),       # both above 1 ns, 300 ps apart
    (1.20 * NS, 1.50 * NS, "differ by more than"),
    (1.20 * NS, 1.36 * NS, "differ by more than"),       # 160 ps apart
    (1.20 * NS, -1.20 * NS, "differ by more than"),      # equal magnitudes, opposite signs
    (0.50 * NS, 0.50 * NS, "below"),                     # agree but no phase step at all
])
def test_decision_fails_when_either_start_condition_fails(pfd, ch, what):
    locked, reasons = decide(pfd, ch)
    assert locked is False
    assert any(what in r for r in reasons), reasons


def test_decision_names_each_start_fault_once():
    _, reasons = decide(0.5 * NS, 1.2 * NS)                # PFDs low and the two disagree: two reasons
    assert len(reasons) == 2
    assert "PFDs' start error 500 ps is below 1000 ps" in reasons[0]
    assert "differ by more than 150 ps" in reasons[1]


@pytest.mark.parametrize("flags, what", [((False, True, True), "mean phase error"),
                                         ((True, False, True), "still settling"),
                                         ((True, True, False), "off target")])
def test_decision_fails_on_each_lock_criterion(flags, what):
    locked, reasons = decide(1.2 * NS, 1.2 * NS, lock=lock_result(*flags))
    assert locked is False and len(reasons) == 1 and what in reasons[0]


@pytest.mark.parametrize("missing", [1, 7])
def test_decision_fails_on_a_missing_pump_pulse(missing):
    locked, reasons = decide(1.2 * NS, 1.2 * NS, missing)
    assert locked is False and reasons == [f"{missing} UP or DN pulses missing from the hold's cycles "
                                           "(a slice in a dead zone)"]


def test_decision_fails_on_garbled_input():
    for bad in (float("nan"), float("inf")):
        with pytest.raises(MeasError):
            decide(bad, 1.2 * NS)
        with pytest.raises(MeasError):
            decide(1.2 * NS, bad)
    with pytest.raises(MeasError):
        lm.lock_decision(lock_result(), 1.2 * NS, 1.2 * NS, 0, min_start=0.0, agree=150 * PS)
    with pytest.raises(MeasError):
        lm.lock_decision(lock_result(), 1.2 * NS, 1.2 * NS, 0, min_start=1 * NS, agree=-1.0)


# ---------------------------------------------------------------- pump_activity


def pump_edges(n_slices=4, n_cycles=HOLD, t0=101 * NS, up_delay=0.2 * NS, dn_delay=-0.3 * NS):
    """The hold's reference edges (n_cycles + 1) and per slice (up rises, dn rises), one of each a cycle."""
    r = t0 + T * np.arange(n_cycles + 1)
    slices = [[r[:-1] + up_delay + 1e-12 * s, r[:-1] + dn_delay + 2e-12 * s] for s in range(n_slices)]
    return r, slices


def test_pump_activity_none_missing():
    r, slices = pump_edges()
    assert lm.pump_activity(r, slices, FREF) == (0, -1, -1)


@pytest.mark.parametrize("slice_, out, cycle", [(2, 0, 7), (0, 1, 3), (3, 1, 0), (1, 0, HOLD - 1)])
def test_pump_activity_counts_a_missing_up_or_dn(slice_, out, cycle):
    r, slices = pump_edges()
    slices[slice_][out] = np.delete(slices[slice_][out], cycle)
    assert lm.pump_activity(r, slices, FREF) == (1, slice_, cycle)


def test_pump_activity_counts_every_missing_pulse_and_reports_the_first():
    r, slices = pump_edges()
    slices[1][0] = np.delete(slices[1][0], 5)              # slice 1: UP and DN of cycle 5
    slices[1][1] = np.delete(slices[1][1], 5)
    slices[3][1] = np.delete(slices[3][1], [10, 11, 12])   # slice 3: DN of cycles 10..12
    assert lm.pump_activity(r, slices, FREF) == (5, 1, 5)
    r, slices = pump_edges()
    slices[2][1] = np.array([])                              # slice 2's DN never fires
    assert lm.pump_activity(r, slices, FREF) == (HOLD, 2, 0)


def test_pump_activity_edge_more_than_half_a_period_away_is_missing():
    r, slices = pump_edges()
    slices[0][0] = slices[0][0].copy()
    slices[0][0][4] = r[4] + 0.55 * T                       # within half a period of cycle 5's edge, not 4's
    slices[0][0] = np.sort(slices[0][0])
    assert lm.pump_activity(r, slices, FREF) == (1, 0, 4)
    slices[1][1] = slices[1][1].copy()
    slices[1][1][9] = r[9] - 0.55 * T                       # a DN edge early by more than half a period
    assert lm.pump_activity(r, slices, FREF) == (2, 0, 4)


def test_pump_activity_fails_on_garbled_input():
    r, slices = pump_edges()
    with pytest.raises(MeasError):
        lm.pump_activity(r, [], FREF)
    with pytest.raises(MeasError):
        lm.pump_activity(r, [slices[0][:1]], FREF)            # a slice without its DN edges
    with pytest.raises(MeasError):
        lm.pump_activity(r[:1], slices, FREF)
    with pytest.raises(MeasError):
        lm.pump_activity(r, [[slices[0][0], np.array([np.nan])]], FREF)
    with pytest.raises(MeasError):
        lm.pump_activity(r[::-1], slices, FREF)
    with pytest.raises(MeasError):
        lm.pump_activity(r, slices, 0.0)


# ---------------------------------------------------------------- tone_amplitude and spur_floor

T0_SPUR = 51 * NS
T1_SPUR = T0_SPUR + HOLD * T
SPAN = T1_SPUR - T0_SPUR


def tie_train(tones, f=FOUT * 1.0002, t_stop=600e-9):
    """clk_out edges at f with TIE sum(a * sin(2 pi f_tone t + phase)) for (a, f_tone, phase) in tones."""
    base = train(0.0, t_stop, f)
    return base + sum(a * np.sin(2 * np.pi * ft * base + ph) for a, ft, ph in tones)


def floor_f(n):
    """The floor's frequency at the odd offset n (units of the window's resolution 1/SPAN)."""
    return FREF + n / SPAN


@pytest.mark.parametrize("amp, f_tone", [(1.0 * PS, FREF), (0.4 * PS, floor_f(3)), (0.25 * PS, floor_f(-5))])
def test_tone_amplitude_known_answer(amp, f_tone):
    t_out = tie_train([(amp, f_tone, 0.9)])
    assert lm.tone_amplitude(t_out, T0_SPUR, T1_SPUR, f_tone) == pytest.approx(amp, rel=0.01)


def test_tone_amplitude_separates_f_ref_from_a_floor_offset():
    t_out = tie_train([(1.0 * PS, FREF, 0.3), (0.3 * PS, floor_f(3), 2.1)])
    assert lm.tone_amplitude(t_out, T0_SPUR, T1_SPUR, FREF) == pytest.approx(1.0 * PS, rel=0.02)
    assert lm.tone_amplitude(t_out, T0_SPUR, T1_SPUR, floor_f(3)) == pytest.approx(0.3 * PS, rel=0.02)
    with pytest.raises(MeasError):
        lm.tone_amplitude(t_out, T0_SPUR, T1_SPUR, 0.0)


@pytest.mark.parametrize("a3, a5", [(0.6 * PS, 0.2 * PS), (0.2 * PS, 0.6 * PS)])
def test_spur_floor_is_the_largest_offset_in_both_orders(a3, a5):
    # tones at the +3 and -5 offsets (whole bins of the window: orthogonal to each other and to f_ref)
    f = FOUT * 1.0002
    t_out = tie_train([(a3, floor_f(3), 0.4), (a5, floor_f(-5), 1.9)], f=f)
    fl = lm.spur_floor(t_out, T0_SPUR, T1_SPUR, FREF)
    assert fl.tie_amplitude == pytest.approx(0.6 * PS, rel=0.02)
    assert fl.dbc == pytest.approx(20 * np.log10(np.pi * f * 0.6 * PS), abs=0.2)
    assert fl.f_out == pytest.approx(f, rel=1e-6)
    assert fl.edges in (371, 372)


def test_spur_floor_below_a_pure_reference_spur():
    # a 2 ps line at f_ref alone: the spur reads 2 ps; the floor's offsets are whole bins of the window away, so
    # they are orthogonal to the line and read (almost) nothing of it
    t_out = tie_train([(2.0 * PS, FREF, 0.7)])
    spur = lm.ref_spur(t_out, T0_SPUR, T1_SPUR, FREF)
    fl = lm.spur_floor(t_out, T0_SPUR, T1_SPUR, FREF)
    assert spur.tie_amplitude == pytest.approx(2.0 * PS, rel=0.01)
    assert fl.tie_amplitude < 0.02 * 2.0 * PS
    assert fl.dbc < spur.dbc - 30.0


def test_spur_floor_does_not_read_a_line_at_an_even_offset():
    # a line at f_ref + 2/SPAN (a pattern line: 5 MHz off with a 400 ns window) stays out of the floor
    t_out = tie_train([(1.0 * PS, FREF + 2 / SPAN, 0.3), (0.1 * PS, floor_f(3), 0.0)])
    fl = lm.spur_floor(t_out, T0_SPUR, T1_SPUR, FREF)
    assert fl.tie_amplitude == pytest.approx(0.1 * PS, rel=0.05)


def test_spur_floor_fails_on_bad_offsets_or_window():
    t_out = tie_train([(0.5 * PS, floor_f(1), 0.0)])
    with pytest.raises(MeasError):
        lm.spur_floor(t_out, T0_SPUR, T1_SPUR, FREF, offsets=(1.0, 2.0))
    with pytest.raises(MeasError):
        lm.spur_floor(t_out, T0_SPUR, T1_SPUR, FREF, offsets=())
    with pytest.raises(MeasError):
        lm.spur_floor(t_out, T1_SPUR, T0_SPUR, FREF)
    with pytest.raises(MeasError):                          # a missing clk_out edge in the window
        lm.spur_floor(np.delete(t_out, 150), T0_SPUR, T1_SPUR, FREF)


# ---------------------------------------------------------------- step_response


def test_step_response_piecewise_known_answer():
    # 8 cycles at the step, 30 at -0.3 of it, then zero. The 10-cycle average's lowest value is -0.3: 30 %.
    # The -0.3 cycles are 8..37. The average last leaves the 10 % band at m[34] (cycles 34..43: four of them,
    # -0.12); it stays inside from m[35] (-0.09), which is centred on cycle 35 + 5 = 40.
    e0 = 1.25 * NS
    e = np.concatenate([np.full(8, e0), np.full(30, -0.3 * e0), np.zeros(40)])
    settle, over = lm.step_response(e, e0)
    assert settle == 40
    assert over == pytest.approx(30.0, abs=1e-9)
    # the step of the other sign, mirrored: the same answers
    assert lm.step_response(-e, -e0) == (40, pytest.approx(30.0, abs=1e-9))


def test_step_response_overshoot_is_on_the_other_side_of_the_step():
    # a response that never crosses zero has no overshoot; read against a step of the other sign it is all
    # overshoot (the average's largest value, 0.8 of the step at m[0]). The average holds two or more step cycles
    # up to m[6] (cycles 6..15) and one (0.1, inside the band) at m[7], centred on cycle 12.
    e0 = 1.0 * NS
    e = np.concatenate([np.full(8, e0), np.zeros(50)])
    assert lm.step_response(e, e0) == (12, 0.0)
    assert lm.step_response(e, -e0)[1] == pytest.approx(80.0, abs=1e-9)


@pytest.mark.parametrize("a, period", [(0.03, 60), (0.05, 40), (0.02, 80)])
@pytest.mark.parametrize("sign", [+1, -1])
def test_step_response_decaying_cosine(a, period, sign):
    # e[k] = e0 exp(-a k) cos(w k). Its 10-cycle average is |G| exp(-a j) cos(w j + arg G), with
    # G = (1 - z^10) / (10 (1 - z)), z = exp(-a + i w); the lowest value is at w j = pi - atan(a / w) - arg G.
    e0 = sign * 1.25 * NS
    w = 2 * np.pi / period
    k = np.arange(500)                       # long enough that the final value (last 20 cycles) is zero
    e = e0 * np.exp(-a * k) * np.cos(w * k)
    z = np.exp(-a + 1j * w)
    g = (1 - z ** 10) / (10 * (1 - z))
    phi = np.arctan(a / w)
    j = (np.pi - phi - np.angle(g)) / w
    expected = 100 * abs(g) * np.exp(-a * j) * np.cos(phi)
    settle, over = lm.step_response(e, e0)
    assert over == pytest.approx(expected, abs=0.1)
    # the envelope |G| exp(-a j) enters the 10 % band at j_env; the last exit lies within half a period before it
    j_env = np.log(10 * abs(g)) / a
    assert j_env + 5 - period / 2 - 1 <= settle <= j_env + 5 + 1


def test_step_response_that_never_settles_fails():
    e0 = 1.0 * NS
    k = np.arange(120)
    with pytest.raises(NotSettled):
        lm.step_response(e0 * np.cos(2 * np.pi * k / 40), e0)        # no decay
    with pytest.raises(MeasError):                                   # ends at 80 % of the step: no settled state
        lm.step_response(np.concatenate([np.full(10, e0), np.full(110, 0.8 * e0)]), e0)


def test_step_response_settles_to_its_static_offset():
    # the loop settles to a static offset, not to zero: a step of 1 ns that decays to +0.1 ns has no overshoot,
    # and its band is 10 % of the 0.9 ns that it moves, around +0.1 ns
    e0 = 1.0 * NS
    e = np.concatenate([np.full(8, e0), np.full(60, 0.1 * e0)])
    settle, over = lm.step_response(e, e0)
    assert over == 0.0
    assert settle == 12                      # the average reaches the band when at most one step cycle is in it
    # the same response dipping to 0 before it settles at +0.1 ns: 0.1 / 0.9 of the step is overshoot
    e2 = np.concatenate([np.full(8, e0), np.zeros(20), np.full(60, 0.1 * e0)])
    assert lm.step_response(e2, e0)[1] == pytest.approx(100 * 0.1 / 0.9, abs=1e-6)


def test_step_response_fails_on_garbled_input():
    e = np.zeros(40)
    for bad in (0.0, float("nan")):
        with pytest.raises(MeasError):
            lm.step_response(e, bad)
    with pytest.raises(MeasError):
        lm.step_response(np.zeros(29), 1 * NS)                       # fewer than navg + nfinal cycles
    with pytest.raises(MeasError):
        lm.step_response(np.append(e, np.nan), 1 * NS)
    with pytest.raises(MeasError):
        lm.step_response(e.reshape(4, 10), 1 * NS)
    with pytest.raises(MeasError):
        lm.step_response(e, 1 * NS, band=1.5)


# ---------------------------------------------------------------- mismatch_pct


def test_mismatch_pct_both_orders():
    assert lm.mismatch_pct(110.0, 100.0) == pytest.approx(10.0, abs=1e-12)
    assert lm.mismatch_pct(100.0, 110.0) == pytest.approx(100 / 11, abs=1e-12)   # the transistors' figure divides
    assert lm.mismatch_pct(90.0, 100.0) == pytest.approx(10.0, abs=1e-12)
    assert lm.mismatch_pct(-5.0, -4.0) == pytest.approx(25.0, abs=1e-12)
    assert lm.mismatch_pct(37.0, 37.0) == 0.0


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (0.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_mismatch_pct_fails_on_a_zero_or_garbled_reference(model, transistors):
    with pytest.raises(MeasError):
        lm.mismatch_pct(model, transistors)


# ---------------------------------------------------------------- step_response against a given final value

def test_step_response_with_a_given_final_value():
    # a step of 1 ns settling linearly to a static error of +20 ps over 30 cycles, then a 15 % tail the other way
    e0, fin = 1 * NS, 20 * PS
    k = np.arange(120)
    e = fin + (e0 - fin) * np.clip(1 - k / 30, 0, None) - 0.15 * (e0 - fin) * np.clip((k - 30) / 10, 0, 1) * \
        np.clip(1 - (k - 40) / 60, 0, 1)
    settle, over = lm.step_response(e, e0, final=fin)
    m = np.convolve(e, np.ones(10) / 10, mode="valid")
    assert over == pytest.approx(100 * (fin - m.min()) / (e0 - fin), rel=1e-9)   # the tail, against the settled value
    assert 13 < over < 15                                        # the 10-cycle mean of a 15 % tail
    assert 60 < settle < 100                                     # it leaves the 10 % band and comes back late
    # the mean of the last 20 cycles would be the settled value here; a final value 50 ps off moves both figures
    s2, o2 = lm.step_response(e, e0, final=fin - 50 * PS)
    assert o2 < over and s2 != settle
    with pytest.raises(lm.MeasError):
        lm.step_response(e, e0, final=float("nan"))
    with pytest.raises(lm.MeasError):
        lm.step_response(e, e0, final=0.9 * NS)                  # not a settled state after the step


def test_measure_cycles_with_a_reference_step():
    t_ref = 5 * NS + np.arange(31) * 10 * NS
    t_ref[12:] -= 1.25 * NS
    ch = [t_ref + 0.1 * NS] * 4
    cyc = lm.measure_cycles(t_ref, ch, 100e6, step_edge=t_ref[12], step=1.25 * NS)
    assert cyc.n == 30 and np.allclose(cyc.e, 0.1 * NS)
    with pytest.raises(lm.MeasError):                            # the step not declared: a glitch
        lm.measure_cycles(t_ref, ch, 100e6)
    with pytest.raises(lm.MeasError):                            # declared with the other sign
        lm.measure_cycles(t_ref, ch, 100e6, step_edge=t_ref[12], step=-1.25 * NS)
    with pytest.raises(lm.MeasError):                            # declared at another edge
        lm.measure_cycles(t_ref, ch, 100e6, step_edge=t_ref[20], step=1.25 * NS)


def test_moving_mean_known_answer_and_bad_input():
    assert np.allclose(lm.moving_mean(np.arange(12.0), 10), [4.5, 5.5, 6.5])
    with pytest.raises(lm.MeasError):
        lm.moving_mean(np.arange(5.0), 10)
