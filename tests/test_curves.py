"""Measurement code of python/ustapll/curves.py: edges, frequency, duty cycle, the step check, the waveform reader.

Known answers are synthetic clocks (trapezoids with 20 ps edges, sampled every 2 ps) whose frequency and duty
cycle are set here; garbled waveform files are in tests/cases/vco/.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll import curves  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vco"
VDD = 1.8


def clock(f, duty, t_end, t0=0.3e-9, dt=2e-12, edge=20e-12, vdd=VDD):
    """A trapezoid clock: rising edges (mid-swing) at t0 + k/f, high for duty/f (mid-swing to mid-swing)."""
    t = np.arange(0.0, t_end, dt)
    T = 1.0 / f
    ph = np.mod(t - t0 + edge / 2, T)          # 0 at the start of a rising ramp
    hi = duty * T
    v = np.where(ph < edge, ph / edge,
                 np.where(ph < hi, 1.0, np.where(ph < hi + edge, 1.0 - (ph - hi) / edge, 0.0)))
    v = np.where(t < t0 - edge / 2, 0.0, v)
    return t, vdd * v


def test_frequency_and_duty_known_answer():
    t, ck = clock(1.25e9, 0.5, 20e-9)
    _, out = clock(1.25e9, 0.45, 20e-9, t0=0.4e-9)
    r = curves.measure(t, ck, out, VDD)
    assert r["f_hz"] == pytest.approx(1.25e9, rel=1e-3)
    assert r["duty_pct"] == pytest.approx(45.0, abs=0.1)


def test_duty_of_inverted_clock_is_the_complement():
    # a swapped edge (falling taken for rising) would give 45 again
    t, ck = clock(0.8e9, 0.5, 30e-9)
    _, out = clock(0.8e9, 0.45, 30e-9, t0=0.4e-9)
    r = curves.measure(t, ck, VDD - out, VDD)
    assert r["duty_pct"] == pytest.approx(55.0, abs=0.1)


def test_frequency_counts_from_the_settling_edge():
    # the first five periods are 20 % long; the count starts at rising edge NSETTLE (4) and spans NCOUNT cycles
    edges = np.concatenate([np.arange(5) * 1.2e-9, 4.8e-9 + np.arange(1, 12) * 1.0e-9])
    assert curves.frequency(edges, 4, 8) == pytest.approx(1.0e9, rel=1e-9)
    assert curves.frequency(edges, 0, 4) == pytest.approx(1 / 1.2e-9, rel=1e-9)


def test_missing_edge_fails():
    t, ck = clock(1.0e9, 0.5, 10e-9)          # 10 rising edges, 13 needed
    with pytest.raises(curves.CurvesError):
        curves.measure(t, ck, ck, VDD)


def test_missing_falling_edge_fails():
    rises = np.arange(10) * 1e-9
    falls = np.delete(rises + 0.5e-9, 3)
    with pytest.raises(curves.CurvesError):
        curves.duty_pct(rises, falls, 0.0, 8)


def test_flat_output_fails():
    t, ck = clock(1.0e9, 0.5, 20e-9)
    with pytest.raises(curves.CurvesError):
        curves.measure(t, ck, np.full_like(t, VDD), VDD)


def test_hysteresis_ignores_a_glitch():
    t, v = clock(1.0e9, 0.5, 5e-9)
    v = v.copy()
    v[(t > 0.7e-9) & (t < 0.72e-9)] = 0.85  # a dip inside the hysteresis band (0.81..0.99 V) while high
    assert len(curves.edges(t, v, 0.9, 0.18, "falling")) == len(curves.edges(*clock(1.0e9, 0.5, 5e-9), 0.9, 0.18,
                                                                              "falling"))


def test_step_check():
    t, ck = clock(1.0e9, 0.5, 20e-9, dt=10e-12)   # 100 steps a cycle
    curves.steps_ok(t, ck, VDD, 1.0e9)
    t, ck = clock(1.0e9, 0.5, 20e-9, dt=25e-12)   # 40 steps a cycle: fewer than 50
    with pytest.raises(curves.CurvesError):
        curves.steps_ok(t, ck, VDD, 1.0e9)


def test_guess_rises_with_vctrl_and_gain():
    assert curves.f_guess(5, 2, 0.9) == pytest.approx(0.9277e9)
    assert curves.f_guess(5, 2, 0.6) < curves.f_guess(5, 2, 0.9) < curves.f_guess(5, 2, 1.2)
    assert curves.f_guess(5, 3, 1.2) > curves.f_guess(5, 0, 1.2)


def test_read_wave(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(ck) v(clk_out)\n0 0 1.8\n1e-12 0.1 1.7\n2e-12 0.2 1.6\n")
    w = curves.read_wave(p, ["v(ck)", "v(clk_out)"])
    assert list(w["v(clk_out)"]) == [1.8, 1.7, 1.6]


@pytest.mark.parametrize("case", ["garbled_value.txt", "short_row.txt", "no_header.txt", "empty.txt"])
def test_garbled_wave_fails(case):
    with pytest.raises(curves.CurvesError):
        curves.read_wave(CASES / case, ["v(ck)", "v(clk_out)"])


def test_missing_wave_and_column_fail(tmp_path):
    with pytest.raises(curves.CurvesError):
        curves.read_wave(tmp_path / "none.txt", ["v(ck)"])
    with pytest.raises(curves.CurvesError):
        curves.read_wave(CASES / "ok_two_columns.txt", ["v(ck)", "v(clk_out)"])


# ---- the running ring's rail state (curves.rail_means)

def _square(t, f, vdd):
    return np.where((t * f) % 1.0 < 0.5, vdd, 0.0)


def test_rail_means_known_answer_over_the_counted_window():
    vdd, f = 1.8, 1e9
    t = np.linspace(0, 20e-9, 200001)
    ck = _square(t + 0.25e-9, f, vdd)
    waves = {n: np.full_like(t, 1.5) for n in curves.RAIL_NODES}
    # vring steps from 1.6 V (the operating point) to 1.1 V at 2 ns: the counted window (edges 4 to 12) sees 1.1 V
    waves["v(xvco.vring)"] = np.where(t < 2e-9, 1.6, 1.1)
    # a drain that ramps: its mean is the ramp's value at the window's middle
    waves["v(xvco.xv2i.db0)"] = 1.0 + 1e7 * t
    r = curves.rail_means(t, ck, waves, vdd)
    edges = curves.edges(t, ck, vdd / 2, 0.1 * vdd, "rising")
    a, b = edges[curves.NSETTLE], edges[curves.NSETTLE + curves.NCOUNT]
    assert r["v(xvco.vring)"] == pytest.approx(1.1, abs=1e-6)
    assert r["v(xvco.xv2i.db0)"] == pytest.approx(1.0 + 1e7 * 0.5 * (a + b), abs=1e-5)
    assert r["v(xvco.xv2i.dk1)"] == pytest.approx(1.5, abs=1e-9)
    assert set(r) == set(curves.RAIL_NODES)


def test_rail_means_fails_on_few_edges_or_a_missing_node():
    vdd = 1.8
    t = np.linspace(0, 5e-9, 5001)
    ck = _square(t, 1e9, vdd)
    waves = {n: np.full_like(t, 1.5) for n in curves.RAIL_NODES}
    with pytest.raises(curves.CurvesError):
        curves.rail_means(t, ck, waves, vdd)          # 5 edges, 13 needed
    t = np.linspace(0, 20e-9, 20001)
    ck = _square(t, 1e9, vdd)
    waves = {n: np.full_like(t, 1.5) for n in curves.RAIL_NODES[1:]}
    with pytest.raises(curves.CurvesError):
        curves.rail_means(t, ck, waves, vdd)          # no vring column


def fake_run(f_of_point, seen):
    """Stands in for curves._run: writes each wrdata file of the deck as a clean clock at f_of_point(band, vctrl),
    over the deck's own transient, and records (deck name, points, the tran lines)."""
    import re

    def run(deck, *args, **kw):
        text = deck.read_text()
        pts = [(int(b), float(v)) for b, v in re.findall(r"^echo POINT \d+ band (\d+) kvco \d+ vctrl (\S+)", text, re.M)]
        trans = [tuple(float(x) for x in m) for m in re.findall(r"^tran (\S+) (\S+) 0 \S+", text, re.M)]
        files = re.findall(r"^wrdata (\S+)", text, re.M)
        seen.append((deck.name, pts, trans))
        for (b, v), (tmax, tstop), name in zip(pts, trans, files):
            t, ck = clock(f_of_point(b, v), 0.5, tstop, dt=min(tmax, 2e-12))
            np.savetxt(deck.parent / name, np.column_stack([t, ck, ck]), header="time v(ck) v(clk_out)",
                       comments="")
        return "POINTS DONE"
    return run


def test_scale_sizes_the_deck_and_known_points_are_not_run(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(curves, "_run", fake_run(lambda b, v: 0.9 * curves.f_guess(b, 2, v), seen))
    (tmp_path / "h.spice").write_text("* h\n")
    (tmp_path / "n.spice").write_text("* n\n")
    pts = [(b, 2, v) for b in range(4, 8) for v in (0.6, 0.9, 1.2)]      # 12 points: a scout without a scale
    known = {(5, 2, 0.9): {"f_hz": 1.0e9, "duty_pct": 50.0}}
    res = curves.vco_points(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "run", VDD, pts, "t",
                            scale=0.9, known=known)
    assert [s[0] for s in seen] == ["t.sp"]                        # no scout deck, no repeat deck
    assert (5, 0.9) not in seen[0][1] and len(seen[0][1]) == 11    # the known point is not run
    assert res[(5, 2, 0.9)] == known[(5, 2, 0.9)]
    for (b, v), (tmax, tstop) in zip(seen[0][1], seen[0][2]):
        g = 0.9 * curves.f_guess(b, 2, v)
        assert tmax == pytest.approx(1 / (curves.STEPS_PER_CYCLE * curves.GUESS_HIGH * g), rel=1e-3)
        assert tstop == pytest.approx(1e-9 + (curves.NSETTLE + curves.NCOUNT + 2) / (curves.GUESS_LOW * g), rel=1e-3)
        assert res[(b, 2, v)]["f_hz"] == pytest.approx(g, rel=1e-3)


@pytest.mark.parametrize("kw", [{"scale": 0.0}, {"scale": True}, {"scale": 50.0},
                                {"known": {(9, 2, 0.9): {"f_hz": 1e9, "duty_pct": 50.0}}},
                                {"known": {(5, 2, 0.9): {"f_hz": 1e9, "duty_pct": 50.0}}, "rails": True}])
def test_bad_scale_or_known_fails_before_any_run(tmp_path, monkeypatch, kw):
    def never(deck, *args, **kw):
        raise AssertionError("ran a deck")
    monkeypatch.setattr(curves, "_run", never)
    (tmp_path / "h.spice").write_text("* h\n")
    (tmp_path / "n.spice").write_text("* n\n")
    with pytest.raises(curves.CurvesError):
        curves.vco_points(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "run", VDD,
                          [(5, 2, 0.9), (5, 2, 0.6)], "t", **kw)


# ------------------------------------------------------------------------------------- the run's halt (curves._run)

def test_needed_rows_is_the_shortest_prefix_with_the_whole_waves_figures():
    t, ck = clock(1.0e9, 0.5, 20e-9)
    w = {"time": t, "v(ck)": ck, "v(clk_out)": ck}
    n = curves.needed_rows(w, VDD)
    full = curves.measure(t, ck, ck, VDD)
    cut = curves.measure(t[:n], ck[:n], ck[:n], VDD)
    assert cut == full                                            # every digit
    with pytest.raises(curves.CurvesError):
        curves.measure(t[:n - 1], ck[:n - 1], ck[:n - 1], VDD)
    # the last rising edge read (NSETTLE + NCOUNT) lies inside the prefix, the one after it does not
    r = curves.edges(t, ck, VDD / 2, 0.1 * VDD, "rising")
    assert r[curves.NSETTLE + curves.NCOUNT] < t[n - 1] < r[curves.NSETTLE + curves.NCOUNT + 1]


def test_needed_rows_none_when_the_wave_is_too_short():
    t, ck = clock(1.0e9, 0.5, 10e-9)
    assert curves.needed_rows({"time": t, "v(ck)": ck, "v(clk_out)": ck}, VDD) is None


def test_stop_rows_first_point_runs_to_its_stop_time_and_later_ones_are_predicted():
    assert curves.stop_rows(None, None, 20e-12, 20e-9) is None
    # a previous point at its guess, 1 GHz: 1 ns plus 13 cycles needed, one row per maximum step
    g = 1.0e9
    prev = {"f_hz": g, "guess_hz": g, "t_need": 1e-9 + 13e-9, "rows": 700, "tmax": 20e-12}
    tstop = 1e-9 + (curves.NSETTLE + curves.NCOUNT + 2) / (curves.GUESS_LOW * g)
    n = curves.stop_rows(prev, None, 20e-12, tstop)
    assert n == int(np.ceil(700 * (1 + curves.STOP_MARGIN))) + curves.STOP_EXTRA_ROWS
    # a point guessed at half the frequency: twice the time after 1 ns at the same step
    n2 = curves.stop_rows(prev, None, 20e-12, 1e-9 + 2 * (tstop - 1e-9))
    assert n2 == int(np.ceil(50 * (1 + 26) * (1 + curves.STOP_MARGIN))) + curves.STOP_EXTRA_ROWS
    # the smaller of the two ratios (measured over guess) is taken: the longer predicted run
    same = dict(prev, f_hz=0.8 * g)
    assert curves.stop_rows(prev, same, 20e-12, tstop) > n


def test_point_blocks_split_the_deck_that_deck_writes(tmp_path):
    (tmp_path / "h.spice").write_text("* h\n")
    (tmp_path / "n.spice").write_text("* n\n")
    pts = [(4, 2, 0.6), (4, 2, 0.9), (5, 2, 0.6)]
    deck, files = curves._deck(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, VDD, pts, "t", 8,
                               [(0.9e9, 1.1e9)] * 3)
    head, settings, blocks = curves._point_blocks(deck.read_text())
    assert ".include" in head and ".control" not in head
    assert "set num_threads=1" in settings and not any(s.startswith("tran") for s in settings)
    assert len(blocks) == 3 and [b[0].split()[-1] for b in blocks] == ["0.6", "0.9", "0.6"]
    for b, f in zip(blocks, files):
        assert b[-1] == "destroy all" and sum(ln.startswith("tran ") for ln in b) == 1
        assert any(ln.startswith(f"wrdata {f} ") for ln in b)
    with pytest.raises(curves.CurvesError):
        curves._point_blocks(head)


def test_needed_rows_with_a_later_clk_out_covers_its_counted_periods():
    t, ck = clock(1.0e9, 0.5, 20e-9)
    _, co = clock(1.0e9, 0.45, 20e-9, t0=0.3e-9 + 0.6e-9)     # clk_out 0.6 ns after ck, another duty
    w = {"time": t, "v(ck)": ck, "v(clk_out)": co}
    n = curves.needed_rows(w, VDD)
    full = curves.measure(t, ck, co, VDD)
    assert curves.measure(t[:n], ck[:n], co[:n], VDD) == full
    with pytest.raises(curves.CurvesError):
        curves.measure(t[:n - 1], ck[:n - 1], co[:n - 1], VDD)
    ro = curves.edges(t, co, VDD / 2, 0.1 * VDD, "rising")
    rck = curves.edges(t, ck, VDD / 2, 0.1 * VDD, "rising")
    last = ro[ro >= rck[curves.NSETTLE]][curves.NCOUNT]
    assert last > rck[curves.NSETTLE + curves.NCOUNT] and t[n - 1] > last


# ---- the waveform reader is the project's one (ustapll.wave.read_wrdata): the values of the former own reader


def _former_read_wave(path, columns):
    """The reader that curves.py had of its own before it read through ustapll.wave: float() of every token."""
    lines = [ln for ln in Path(path).read_text().split("\n") if ln.strip()]
    names = lines[0].split()
    rows = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    out = {"time": rows[:, 0]}
    for c in columns:
        out[c] = rows[:, names.index(c)]
    return out


def test_read_wave_gives_the_former_readers_values(tmp_path):
    # ngspice's wrdata form (%e with 15 digits, a leading space, mixed signs and exponents): every value the same
    # in every bit, in the same column (a swapped column or a dropped row fails)
    rng = np.random.default_rng(1)
    n = 2000
    t = np.cumsum(rng.uniform(1e-13, 2e-12, n))
    ck = rng.uniform(-0.2, 2.0, n)
    co = rng.uniform(-1e-3, 1.9, n) * 10.0 ** rng.integers(-6, 1, n)
    body = "".join(f" {a:.15e}  {b:.15e}  {c:.15e}\n" for a, b, c in zip(t, ck, co))
    p = tmp_path / "w.txt"
    p.write_text(" time v(ck) v(clk_out)\n".lstrip() + body)
    new, old = curves.read_wave(p, ["v(ck)", "v(clk_out)"]), _former_read_wave(p, ["v(ck)", "v(clk_out)"])
    for k in ("time", "v(ck)", "v(clk_out)"):
        np.testing.assert_array_equal(new[k], old[k])
    assert not np.array_equal(new["v(ck)"], new["v(clk_out)"])


def test_read_wave_one_row_fails(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text("time v(ck) v(clk_out)\n0 0 1.8\n")
    with pytest.raises(curves.CurvesError, match="no data"):
        curves.read_wave(p, ["v(ck)", "v(clk_out)"])
