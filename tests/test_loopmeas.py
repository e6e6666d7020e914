"""Tests of ustapll.loopmeas: the phase error, the clk_out frequency, the start error, the reference spur, the
power and the PFD error from known-answer edge trains, and the loop bench's measuring chain on a synthetic wrdata
file. The verdict's functions (lock_check, lock_decision, pump_activity, spur_floor, step_response, mismatch_pct)
are in tests/test_loopmeas_lock.py."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from ustapll import loopmeas as lm  # noqa: E402
from ustapll.loopmeas import Cycles, MeasError  # noqa: E402
from ustapll.wave import find_edges, read_wrdata  # noqa: E402

FREF = 100e6
T = 1 / FREF
RATIO = 9.3
FOUT = RATIO * FREF
TV = 1 / FOUT
PS = 1e-12


def ref_edges(n, t0=1e-9):
    return t0 + T * np.arange(n)


def out_train(t_start, t_stop, f=FOUT, tie_amp=0.0, tie_f=FREF, tie_phase=0.0):
    n = int((t_stop - t_start) * f) + 1
    base = t_start + np.arange(n) / f
    return base + tie_amp * np.sin(2 * np.pi * tie_f * base + tie_phase)


def cycles_from(e, t0=1e-9):
    e = np.asarray(e, dtype=float)
    t = ref_edges(e.size + 1, t0)
    return Cycles(t=t[:-1], e=e, t_close=float(t[-1]))


# ---------------------------------------------------------------- phase error


@pytest.mark.parametrize("offset", [+37 * PS, -37 * PS])
def test_phase_error_sign(offset):
    r = ref_edges(12)
    ch = [r + offset for _ in range(4)]
    cyc = lm.measure_cycles(r, ch, FREF)
    assert cyc.n == 11  # the last reference edge only closes the last cycle
    np.testing.assert_allclose(cyc.e, offset, atol=1e-16)


def test_phase_error_is_the_mean_of_the_channels():
    r = ref_edges(9)
    offs = [10 * PS, 20 * PS, 30 * PS, 100 * PS]
    cyc = lm.measure_cycles(r, [r + o for o in offs], FREF)
    np.testing.assert_allclose(cyc.e, 40 * PS, atol=1e-16)


def test_lead_and_lag_edges_average_to_a_known_mean():
    # Channel c takes the lag edge (one VCO cycle later) in cycle k when (k + c) % 4 < k_lag[k].
    n = 16
    r = ref_edges(n + 1)
    d = 25 * PS
    k_lag = np.array([0, 1, 2, 3] * 4)
    ch = []
    for c in range(4):
        lag = ((np.arange(n + 1) + c) % 4) < np.append(k_lag, 0)
        ch.append(r + d + lag * TV)
    cyc = lm.measure_cycles(r, ch, FREF)
    np.testing.assert_allclose(cyc.e, d + k_lag * TV / 4, atol=1e-16)
    off = lm.channel_offsets(r[:-1], ch, FREF)
    np.testing.assert_allclose(off[5], [d, d, d, d + TV], atol=1e-16)  # k = 5: one lag edge, channel 3
    np.testing.assert_allclose(off[7], [d, d + TV, d + TV, d + TV], atol=1e-16)  # k = 7: three, channels 1..3


@pytest.mark.parametrize("bad", [0, 3])
def test_missing_channel_edge_raises(bad):
    r = ref_edges(10)
    ch = [r + 5 * PS for _ in range(4)]
    ch[bad] = np.delete(ch[bad], 4)
    with pytest.raises(MeasError, match=f"channel {bad}: no rising edge.*reference edge 4"):
        lm.measure_cycles(r, ch, FREF)


@pytest.mark.parametrize("bad", [1, 2])
def test_channel_edge_more_than_half_a_period_away_raises(bad):
    r = ref_edges(10)
    ch = [r + 5 * PS for _ in range(4)]
    ch[bad] = ch[bad].copy()
    ch[bad][4] = r[4] + 0.55 * T  # more than half a period after its reference edge
    with pytest.raises(MeasError, match=f"channel {bad}: no rising edge.*reference edge 4"):
        lm.measure_cycles(r, ch, FREF)


def test_double_channel_edge_raises():
    r = ref_edges(10)
    ch = [r + 5 * PS for _ in range(4)]
    ch[2] = np.sort(np.append(ch[2], r[6] + 2e-9))
    with pytest.raises(MeasError, match="channel 2: 2 rising edges.*reference edge 6"):
        lm.measure_cycles(r, ch, FREF)


def test_wrong_reference_period_raises():
    r = ref_edges(10)
    ch = [r for _ in range(4)]
    with pytest.raises(MeasError, match="reference interval"):
        lm.measure_cycles(r, ch, 2 * FREF)


def test_release_drops_earlier_cycles():
    r = ref_edges(12)
    ch = [r + np.where(r < 40e-9, 2e-9, 10 * PS) for _ in range(4)]
    cyc = lm.measure_cycles(r, ch, FREF, release=40e-9)
    assert cyc.t[0] == pytest.approx(41e-9)
    np.testing.assert_allclose(cyc.e, 10 * PS, atol=1e-16)
    assert lm.start_phase_error(cyc, 40e-9) == pytest.approx(10 * PS, abs=1e-16)


# ---------------------------------------------------------------- frequency and lock


@pytest.mark.parametrize("rel, ok", [(+0.0015, False), (-0.0015, False), (+0.0007, True), (-0.0007, True)])
def test_lock_frequency_tolerance(rel, ok):
    cyc = cycles_from(np.full(30, 10 * PS))
    t_out = out_train(0, 400e-9, f=FOUT * (1 + rel))
    res = lm.lock_check(cyc, t_out, f_target=FOUT, hold=20)
    assert res.freq_ok is ok and res.locked is ok
    assert res.f_vco == pytest.approx(FOUT * (1 + rel), rel=1e-9)
    assert res.error_ok and res.drift_ok


@pytest.mark.parametrize("mean_e, ok", [(+200 * PS, False), (-200 * PS, False), (+140 * PS, True), (-140 * PS, True)])
def test_lock_error_window(mean_e, ok):
    cyc = cycles_from(np.full(30, mean_e))
    res = lm.lock_check(cyc, out_train(0, 400e-9), f_target=FOUT, window=150 * PS)
    assert res.error_ok is ok and res.locked is ok
    assert res.mean_error == pytest.approx(mean_e, abs=1e-16)


@pytest.mark.parametrize("step, ok", [(+40 * PS, False), (-40 * PS, False), (+20 * PS, True), (-20 * PS, True)])
def test_lock_drift(step, ok):
    e = np.zeros(30)
    e[20:] = step  # the last 10 of the hold window of 20 (cycles 10..29) are shifted
    cyc = cycles_from(e)
    res = lm.lock_check(cyc, out_train(0, 400e-9), f_target=FOUT, hold=20, drift=30 * PS)
    assert res.half_difference == pytest.approx(step, abs=1e-16)
    assert res.drift_ok is ok and res.locked is ok


def test_lock_needs_enough_cycles():
    cyc = cycles_from(np.zeros(10))
    with pytest.raises(MeasError, match="only 10 cycles"):
        lm.lock_check(cyc, out_train(0, 200e-9), f_target=FOUT, hold=20)


def test_clk_out_gap_raises():
    t_out = np.delete(out_train(0, 400e-9), 100)
    with pytest.raises(MeasError, match="missing or extra clk_out edge"):
        lm.vco_frequency(t_out, 50e-9, 250e-9)


def test_start_phase_error_is_the_first_cycle_after_release():
    e = np.arange(10) * 11 * PS
    cyc = cycles_from(e, t0=0.0)
    assert lm.start_phase_error(cyc, 25e-9) == pytest.approx(33 * PS, abs=1e-16)  # cycle 3 at 30 ns
    assert lm.start_phase_error(cyc, 30e-9) == pytest.approx(33 * PS, abs=1e-16)
    with pytest.raises(MeasError):
        lm.start_phase_error(cyc, 1e-6)


# ---------------------------------------------------------------- reference spur


def expected_dbc(amp, f=FOUT):
    return 20 * np.log10(np.pi * f * amp)


@pytest.mark.parametrize("amp, phase", [(1 * PS, 0.3), (3 * PS, 2.0), (0.5 * PS, -1.0)])
def test_ref_spur_known_tie(amp, phase):
    f = FOUT * 1.0003  # slightly off the target: the line takes it out
    t_out = out_train(0, 400e-9, f=f, tie_amp=amp, tie_phase=phase)
    t0, t1 = 51e-9, 51e-9 + 20 * T
    s = lm.ref_spur(t_out, t0, t1, FREF)
    assert s.tie_amplitude == pytest.approx(amp, rel=0.02)
    assert abs(s.dbc - expected_dbc(amp, f)) < 0.5
    assert s.f_out == pytest.approx(f, rel=1e-7)
    assert s.edges in (186, 187)


def test_ref_spur_values_in_both_orders():
    # 1 ps gives about -50.7 dBc, 2 ps about 6 dB more: neither a factor of 2 nor a swap passes.
    a = lm.ref_spur(out_train(0, 400e-9, tie_amp=1 * PS), 51e-9, 251e-9, FREF).dbc
    b = lm.ref_spur(out_train(0, 400e-9, tie_amp=2 * PS), 51e-9, 251e-9, FREF).dbc
    assert a == pytest.approx(-50.69, abs=0.5)
    assert b - a == pytest.approx(6.02, abs=0.2)


def test_fractional_tone_is_not_the_reference_spur():
    # 10 ps of TIE at 0.3 f_ref (6 whole periods in 20 reference cycles) and 1 ps at f_ref.
    base = out_train(0, 400e-9)
    t_out = base + 10 * PS * np.sin(2 * np.pi * 0.3 * FREF * base) + 1 * PS * np.sin(2 * np.pi * FREF * base)
    s = lm.ref_spur(t_out, 51e-9, 251e-9, FREF)
    assert s.tie_amplitude == pytest.approx(1 * PS, rel=0.05)


def test_ref_spur_window_must_hold_whole_periods():
    with pytest.raises(MeasError, match="integer number"):
        lm.ref_spur(out_train(0, 400e-9, tie_amp=1 * PS), 51e-9, 51e-9 + 20.5 * T, FREF)


# ---------------------------------------------------------------- power


def test_power_both_conventions():
    t = np.linspace(0, 100e-9, 1001)
    i_source = np.full_like(t, -5e-3)  # ngspice's current of the supply source: delivered current negative
    assert lm.supply_power(t, i_source, 1.8, 10e-9, 90e-9, "source") == pytest.approx(9e-3, rel=1e-12)
    assert lm.supply_power(t, -i_source, 1.8, 10e-9, 90e-9, "load") == pytest.approx(9e-3, rel=1e-12)
    with pytest.raises(MeasError, match="wrong current convention"):
        lm.supply_power(t, i_source, 1.8, 10e-9, 90e-9, "load")
    with pytest.raises(MeasError, match="wrong current convention"):
        lm.supply_power(t, -i_source, 1.8, 10e-9, 90e-9, "source")
    with pytest.raises(MeasError):
        lm.supply_power(t, i_source, 1.8, 10e-9, 90e-9, "positive")


def test_power_is_a_time_average_not_a_sample_average():
    # -10 mA for 0..50 ns sampled densely, -2 mA for 50..100 ns sampled sparsely: the mean is -6 mA.
    t = np.concatenate([np.linspace(0, 50e-9, 501), np.linspace(50.001e-9, 100e-9, 6)])
    i = np.where(t <= 50e-9, -10e-3, -2e-3)
    assert lm.supply_power(t, i, 1.8, 0.0, 100e-9) == pytest.approx(1.8 * 6e-3, rel=1e-3)
    # the other order: -2 mA densely sampled first, -10 mA sparsely after; the sample means would be 2.1 / 9.5 mA
    i = np.where(t <= 50e-9, -2e-3, -10e-3)
    assert lm.supply_power(t, i, 1.8, 0.0, 100e-9) == pytest.approx(1.8 * 6e-3, rel=1e-3)
    # a window over one part only
    assert lm.supply_power(t, i, 1.8, 60e-9, 90e-9) == pytest.approx(1.8 * 10e-3, rel=1e-9)


def test_power_window_outside_the_data_raises():
    t = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasError, match="not inside the data"):
        lm.supply_power(t, np.full_like(t, -1e-3), 1.8, 50e-9, 150e-9)


# ---------------------------------------------------------------- the bench's chain on a synthetic wrdata file

TR = 60e-12  # edge time of every synthetic signal (10 to 90 % over 48 ps)
VDD = 1.8


def _pulses(rises, width):
    """Piecewise-linear breakpoints of pulses whose mid-level crossings are at rises and rises + width."""
    tt, vv = [], []
    for r in rises:
        tt += [r - TR / 2, r + TR / 2, r + width - TR / 2, r + width + TR / 2]
        vv += [0.0, VDD, VDD, 0.0]
    return np.array(tt), np.array(vv)


def write_loop_file(path, *, stop=300e-9, early_offset=1e-9, late_offset=37e-12, settle_at=60e-9,
                    tie_amp=2e-12, i_supply=-5e-3, f_out=FOUT):
    r = np.arange(1e-9, stop - 2e-9, T)
    sig = {"v(ref)": _pulses(r, T / 2)}
    off = np.where(r < settle_at, early_offset, late_offset)
    for c in range(4):
        sig[f"v(ch{c})"] = _pulses(r + off, 2e-9)
    base = np.arange(0.5e-9, stop - 1e-9, 1 / f_out)
    sig["v(clk_out)"] = _pulses(base + tie_amp * np.sin(2 * np.pi * FREF * base), 0.5 / f_out)
    # Supply: i_supply plus a 200 ps triangle of 20 mA more at every reference edge (2 pC a cycle).
    tt = np.concatenate([[0.0, stop], r - 100e-12, r, r + 100e-12])
    spike = np.concatenate([[0.0, 0.0], np.zeros(r.size), np.full(r.size, 20e-3), np.zeros(r.size)])
    o = np.argsort(tt, kind="stable")
    sig["i(vdd)"] = (tt[o], i_supply + np.sign(i_supply) * spike[o])
    grid = np.unique(np.concatenate([[0.0, stop]] + [s[0] for s in sig.values()]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    cols = {k: np.interp(grid, tk, vk, left=vk[0] if k.startswith("i") else 0.0,
                         right=vk[-1] if k.startswith("i") else 0.0) for k, (tk, vk) in sig.items()}
    names = list(cols)
    with open(path, "w") as f:
        f.write(" time " + " ".join(f"{n:<16}" for n in names) + "\n")
        data = np.column_stack([grid] + [cols[n] for n in cols])
        np.savetxt(f, data, fmt="%.8e")
    return 5.2e-3 * VDD  # expected power: 5 mA + 2 pC / 10 ns


ARGS = ["--fref", "100e6", "--ratio", "9.3", "--hold", "20", "--release-ns", "20", "--window-ps", "150",
        "--vdd", "1.8", "--ref", "v(ref)", "--ch", "v(ch0),v(ch1),v(ch2),v(ch3)", "--out", "v(clk_out)",
        "--ivdd", "i(vdd)"]


LOOP_COLUMNS = ["v(ref)", "v(ch0)", "v(ch1)", "v(ch2)", "v(ch3)", "v(clk_out)", "i(vdd)"]


def measure_loop_file(path, release=20e-9, hold=20):
    """The loop bench's chain on one wrdata file: edges at vdd/2 with 10 % of vdd hysteresis, the cycles from the
    release, the lock criterion, the start error, the spur and the power over the hold."""
    w = read_wrdata(path, LOOP_COLUMNS)

    def rising(col):
        return find_edges(w.time, w[col], VDD / 2, 0.1 * VDD, "rising")

    t_out = rising("v(clk_out)")
    cyc = lm.measure_cycles(rising("v(ref)"), [rising(f"v(ch{c})") for c in range(4)], FREF, release)
    t0, t1 = lm.hold_window(cyc, hold)
    return {"cycles": cyc, "lock": lm.lock_check(cyc, t_out, f_target=FOUT, hold=hold),
            "start": lm.start_phase_error(cyc, release), "spur": lm.ref_spur(t_out, t0, t1, FREF),
            "power": lm.supply_power(w.time, w["i(vdd)"], VDD, t0, t1)}


@pytest.fixture(scope="module")
def loop_file(tmp_path_factory):
    p = tmp_path_factory.mktemp("loop") / "loop.txt"
    power = write_loop_file(p)
    return p, power


def test_file_known_answers(loop_file):
    path, power = loop_file
    m = measure_loop_file(path)
    assert m["lock"].locked
    assert m["lock"].mean_error == pytest.approx(37 * PS, abs=0.01 * PS)
    assert m["start"] == pytest.approx(1000 * PS, abs=0.01 * PS)        # the first cycle at 21 ns
    assert m["lock"].f_vco == pytest.approx(FOUT, rel=1e-5)           # the 2 ps TIE moves a plain line fit by 1e-6
    assert m["spur"].dbc == pytest.approx(expected_dbc(2e-12), abs=0.5)
    assert m["power"] == pytest.approx(power, rel=1e-6)
    assert m["cycles"].n == 27                                         # reference edges at 21..291 ns


def test_file_off_frequency_is_not_locked(tmp_path):
    p = tmp_path / "off.txt"
    write_loop_file(p, f_out=FOUT * 1.0015)
    lock = measure_loop_file(p)["lock"]
    assert not lock.freq_ok and not lock.locked
    assert lock.f_vco == pytest.approx(FOUT * 1.0015, rel=1e-5)


def test_file_early_channels_give_a_negative_error(tmp_path):
    p = tmp_path / "early.txt"
    write_loop_file(p, early_offset=-1e-9, late_offset=-37e-12)
    m = measure_loop_file(p)
    assert m["lock"].mean_error == pytest.approx(-37 * PS, abs=0.01 * PS)
    assert m["start"] == pytest.approx(-1000 * PS, abs=0.01 * PS)
    assert m["lock"].locked


def test_file_falling_reference_is_caught(tmp_path):
    # The reference column inverted: its rising edges are the true falling ones, half a period later. The
    # channels then read about 5 ns early: not locked, and no 37 ps figure.
    p = tmp_path / "inv.txt"
    write_loop_file(p)
    text = p.read_text().splitlines()
    rows = [text[0]]
    for ln in text[1:]:
        v = ln.split()
        v[1] = f"{VDD - float(v[1]):.8e}"
        rows.append(" ".join(v))
    p.write_text("\n".join(rows) + "\n")
    lock = measure_loop_file(p)["lock"]
    assert not lock.locked and not lock.error_ok
    assert lock.mean_error == pytest.approx(37 * PS - 5e-9, abs=0.01 * PS)


# ---- pfd_error -------------------------------------------------------------------------------------------

def _slice(ref, ch, d_up=0.2e-9, d_dn=0.17e-9, overlap=0.18e-9):
    """Edges of one tri-state PFD slice for one reference edge ``ref`` and a channel edge ``ch``: with the
    channel first, DN rises at ch + d_dn and both fall when UP (ref + d_up) has been high for ``overlap``;
    with the reference first, UP rises at ref + d_up and both fall ``overlap`` after DN rises."""
    if ch < ref:
        dn_r, up_r = ch + d_dn, ref + d_up
        fall = up_r + overlap
    else:
        up_r, dn_r = ref + d_up, ch + d_dn
        fall = dn_r + overlap
    return (np.array([up_r]), np.array([fall]), np.array([dn_r]), np.array([fall + 2e-12]))


def test_pfd_error_known_answers_and_sign():
    r = 100e-9
    early = _slice(r, r - 1.0e-9)
    late = _slice(r, r + 1.0e-9)
    e_early = lm.pfd_error(r, [early], 100e6)
    e_late = lm.pfd_error(r, [late], 100e6)
    # channel early by 1 ns: DN wins by 1 ns plus the delay difference (0.2 - 0.17 ns)
    assert e_early == pytest.approx(-(1.0e-9 + 0.03e-9), abs=5e-12)
    assert e_late == pytest.approx(1.0e-9 - 0.03e-9, abs=5e-12)
    # a channel 8.7 ns after the reference edge: the PFD reports +8.7 ns, a whole period from -1.3 ns
    wrapped = _slice(r, r + 8.7e-9)
    assert lm.pfd_error(r, [wrapped], 100e6) == pytest.approx(8.7e-9 - 0.03e-9, abs=5e-12)
    # the mean over slices of unequal errors, in both orders (each DN falls 2 ps after its UP, which the known
    # answers above leave within their 5 ps): (-1.032 + 0.968 + 0.968 + 8.668) / 4 ns
    for slices in ([early, late, late, wrapped], [wrapped, late, early, late]):
        assert lm.pfd_error(r, slices, 100e6) == pytest.approx(2.393e-9, abs=1e-13)


def test_pfd_error_faults():
    r = 100e-9
    ok = _slice(r, r - 1e-9)
    with pytest.raises(lm.MeasError):
        lm.pfd_error(r, [], 100e6)
    with pytest.raises(lm.MeasError):     # no UP pulse after the reference edge
        lm.pfd_error(r + 5e-9, [ok], 100e6)
    with pytest.raises(lm.MeasError):     # the DN pulse does not end with the UP pulse
        lm.pfd_error(r, [(ok[0], ok[1], ok[2], ok[3] + 1e-9)], 100e6)
    with pytest.raises(lm.MeasError):     # garbled edges
        lm.pfd_error(r, [(ok[0], np.array([np.nan]), ok[2], ok[3])], 100e6)
    with pytest.raises(lm.MeasError):
        lm.pfd_error(r, [(ok[0], ok[1], ok[2])], 100e6)
    with pytest.raises(lm.MeasError):
        lm.pfd_error(r, [ok], 0.0)
