"""Known answers for the pairing bench's measurement (python/ustapll/pairing.py) and its driver's failures
(benches/pump/pairing.py).

tests/cases/pairing/points_tt.txt, points_ss.txt and points_ff.txt are the tables of points that benches/pump/pairing.py
wrote in `USTAPLL_NGSPICE_STORE=off signoff sim signoff/ustapll.toml pairing --corner C` (schematic, the four PFD slices
with their shared reset): the grid of each start and the two points of each bracket after refinement.
"""
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll import pairing as pa  # noqa: E402
from benchload import load  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pairing"
T = pa.T_REF
I_SLICE = 10e-6
NS, PS, FC = 1e-9, 1e-12, 1e-15


# ---- the schedule -------------------------------------------------------------------------------------------

def test_schedule_3_1_leaves_out_channel_3s_first_edge():
    s = pa.schedule("3-1", -2.5 * NS)
    assert s.ref.size == pa.N_SKIP + pa.N_COUNT == 4
    assert np.diff(s.ref) == pytest.approx([T] * 3, abs=1e-18)
    for j in range(3):
        assert s.ch[j] - s.ref == pytest.approx([-2.5 * NS] * 4, abs=1e-18)     # channel minus reference
    assert s.ch[3] == pytest.approx(s.ref[1:] - 2.5 * NS, abs=1e-18)
    assert min(s.ref[0], min(c[0] for c in s.ch)) == pytest.approx(pa.T_FIRST, abs=1e-18)
    assert s.ch[0][0] == pytest.approx(pa.T_FIRST, abs=1e-18)          # the channels come first
    assert s.t_stop == pytest.approx(s.ref[-1] + T / 2 + pa.TAIL, abs=1e-18)
    # slice 3 has no channel edge against the first reference edge, and its first against the second
    with pytest.raises(pa.PairingError, match="no edge"):
        s.paired(3, 0)
    assert s.paired(3, 1) == 0 and s.paired(0, 1) == 1


def test_schedule_1_3_adds_an_edge_a_period_early():
    s = pa.schedule("1-3", 2.5 * NS)
    assert s.ch[3].size == 5 and s.ch[0].size == 4
    assert s.ch[3][0] == pytest.approx(s.ref[0] + 2.5 * NS - T, abs=1e-18)
    assert s.ch[3][1:] == pytest.approx(s.ch[0], abs=1e-18)
    assert s.ch[3][0] == pytest.approx(pa.T_FIRST, abs=1e-18)
    assert s.paired(3, 0) == 1


def test_schedule_sign_of_the_offset():
    late, early = pa.schedule("3-1", 1.5 * NS), pa.schedule("3-1", -1.5 * NS)
    assert (late.ch[0] - late.ref)[0] == pytest.approx(1.5 * NS, abs=1e-18)       # channel later: positive
    assert (early.ch[0] - early.ref)[0] == pytest.approx(-1.5 * NS, abs=1e-18)
    assert late.ref[0] == pytest.approx(pa.T_FIRST, abs=1e-18)                        # the reference first


@pytest.mark.parametrize("start, req", [("2-2", 0.0), ("", 0.0), ("3-1", 5 * NS), ("1-3", -5.1 * NS),
                                        ("3-1", float("nan")), ("3-1", "x"), ("3-1", None), ("3-1", True)])
def test_schedule_bad_inputs_fail(start, req):
    with pytest.raises(pa.PairingError):
        pa.schedule(start, req)


def test_source_pwl_falls_on_each_edge():
    text = pa.source_pwl(1.8, [1e-9, 11e-9])
    nums = [float(x) for x in text[text.index("(") + 1:text.index(")")].split()]
    pts = list(zip(nums[::2], nums[1::2]))
    assert pts[0] == (0.0, 1.8)                                   # starts high: the pin low
    assert (0.95e-9, 1.8) in pts and (1.05e-9, 0.0) in pts        # falls over 100 ps centred on 1 ns
    assert (10.95e-9, 1.8) in pts and (11.05e-9, 0.0) in pts
    assert text.endswith("td=0")
    with pytest.raises(pa.PairingError):
        pa.source_pwl(1.8, [1e-9, 3e-9])                          # closer than half a period
    with pytest.raises(pa.PairingError):
        pa.source_pwl(1.8, [])


# ---- high time ----------------------------------------------------------------------------------------------

def test_high_time_known_answers():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 2.0, 2.0, 0.0])       # above 1.0 from 1.5 to 3.5
    assert pa.high_time(t, v, 1.0, 0.0, 4.0) == pytest.approx(2.0)
    assert pa.high_time(t, v, 1.0, 2.5, 4.0) == pytest.approx(1.0)   # window cuts the pulse
    assert pa.high_time(t, v, 1.5, 0.0, 4.0) == pytest.approx(1.5)   # 1.75 .. 3.25
    assert pa.high_time(t, 2.0 - v, 1.0, 0.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(pa.PairingError):
        pa.high_time(t, v, 1.0, -1.0, 4.0)


# ---- one run: synthetic waveforms of a known pairing ---------------------------------------------------------

def square(t, rises, vdd, width=T / 2, edge=50 * PS):
    """A pin: low, rising linearly over `edge` centred on each of `rises`, falling `width` later."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - edge / 2)) / edge, 0, 1)
        dn = np.clip((t - (r + width - edge / 2)) / edge, 0, 1)
        v += vdd * (up - dn)
    return v


def pulses(t, pairs):
    """A 0/1 waveform high between each (a, b); b None: high to the end."""
    v = np.zeros_like(t)
    for a, b in pairs:
        v[(t >= a) & (t < (b if b is not None else np.inf))] = 1.0
    return v


def synthetic(start, off, d_ref=130 * PS, d_ch=130 * PS, vdd=1.8, i_slice=I_SLICE, pair=None, dt=1 * PS):
    """Waveforms of a run of schedule(start, off) in which slice j pairs its channel edges with the reference edges
    as `pair` says ({j: [(ref index, ch index), ...]}; ch index None: UP to the end, ref index None: DN to the end;
    by default each channel edge with the reference edge it is scheduled against): UP from the reference edge to the
    channel edge when the channel is later, DN the other way round, i(vcp) = i_slice (UP - DN) summed."""
    s = pa.schedule(start, off)
    t = np.arange(0.0, s.t_stop + dt / 2, dt)
    r = s.ref + d_ref
    chs = [c + d_ch for c in s.ch]
    ups, dns = [], []
    for j in range(4):
        if pair is not None and j in pair:
            pj = pair[j]
        else:
            pj = [(k, s.paired(j, k)) for k in range(4)]
        up, dn = [], []
        for k, m in pj:
            if k is None:                      # DN from the channel edge to the end
                dn.append((chs[j][m], None))
                continue
            a = r[k]
            b = chs[j][m] if m is not None else None
            if b is None or b >= a:
                up.append((a, b))
            else:
                dn.append((b, a))
        ups.append(vdd * pulses(t, up))
        dns.append(vdd * pulses(t, dn))
    i = sum(i_slice * (u - d) / vdd for u, d in zip(ups, dns))
    return s, t, square(t, r, vdd), [square(t, c, vdd) for c in chs], i, ups, dns


def slipped_3_1(off):
    """Start 3-1 with channels early, slice 3 held a reference edge behind (the pairing the bench must detect): slice 3
    pairs reference edge k with its channel edge k (the reference's next but one), its last UP running to the end."""
    return {3: [(0, 0), (1, 1), (2, 2), (3, None)]}


def slipped_1_3(off):
    """Start 1-3 with channels late, slice 3 held a reference edge ahead: slice 3's DN from its channel edge m to
    reference edge m, its last DN running to the end."""
    return {3: [(k, k) for k in range(4)] + [(None, 4)]}


def test_point_three_against_one_known_answer():
    # three slices DN for 2 ns, one UP for T - 2 ns = 8 ns: I (4 off + T) = 10 uA x 2 ns = +20 fC
    s, t, vr, vc, i, u, d = synthetic("3-1", -2.0 * NS, pair=slipped_3_1(-2.0 * NS))
    p = pa.point(t, vr, vc, i, u, d, 1.8, s)
    assert p.request == -2.0 * NS
    assert p.offset == pytest.approx(-2.0 * NS, abs=0.01 * PS)
    assert p.charge == pytest.approx(20 * FC, abs=0.05 * FC)
    assert p.slices == pytest.approx((-2 * NS, -2 * NS, -2 * NS, 8 * NS), abs=2 * PS)


def test_point_one_against_three_known_answer_and_sign():
    # three slices UP for 2 ns, one DN for T - 2 ns: I (4 off - T) = 10 uA x (-2 ns) = -20 fC
    s, t, vr, vc, i, u, d = synthetic("1-3", 2.0 * NS, pair=slipped_1_3(2.0 * NS))
    p = pa.point(t, vr, vc, i, u, d, 1.8, s)
    assert p.offset == pytest.approx(2.0 * NS, abs=0.01 * PS)
    assert p.charge == pytest.approx(-20 * FC, abs=0.05 * FC)
    assert p.slices == pytest.approx((2 * NS, 2 * NS, 2 * NS, -8 * NS), abs=2 * PS)


def test_point_common_pairing_and_the_paths_skew():
    # every slice on its own reference edge (3-1's channel 3 has no first edge: slice 3 UP from ref 0 to ref 1's
    # channel edge, then common): 4 x 10 uA x 0.5 ns = 20 fC; the channel pins 40 ps earlier than the reference's
    s, t, vr, vc, i, u, d = synthetic("3-1", 0.54 * NS, d_ref=170 * PS, d_ch=130 * PS,
                                      pair={3: [(0, 0), (2, 1), (3, 2)]})
    p = pa.point(t, vr, vc, i, u, d, 1.8, s)
    assert p.offset == pytest.approx(0.50 * NS, abs=0.01 * PS)
    assert p.charge == pytest.approx(20 * FC, abs=0.05 * FC)
    # twice the slice current is twice the charge
    s, t, vr, vc, i, u, d = synthetic("3-1", 0.54 * NS, d_ref=170 * PS, d_ch=130 * PS, i_slice=2 * I_SLICE,
                                      pair={3: [(0, 0), (2, 1), (3, 2)]})
    assert pa.point(t, vr, vc, i, u, d, 1.8, s).charge == pytest.approx(40 * FC, abs=0.1 * FC)


def base():
    return synthetic("3-1", -2.0 * NS, pair=slipped_3_1(-2.0 * NS))


def test_point_fails_on_a_missing_or_extra_edge():
    s, t, vr, vc, i, u, d = base()
    r = s.ref + 130 * PS
    with pytest.raises(pa.PairingError, match="reference edges"):
        pa.point(t, square(t, r[:-1], 1.8), vc, i, u, d, 1.8, s)
    narrow = [square(t, c + 130 * PS, 1.8, width=2 * NS) for c in s.ch]      # 2 ns pulses: room for one more
    assert pa.point(t, vr, narrow, i, u, d, 1.8, s).charge == pytest.approx(20 * FC, abs=0.05 * FC)
    extra = [square(t, np.append(s.ch[0] + 130 * PS, s.ch[0][-1] + 130 * PS + 3 * NS), 1.8, width=2 * NS)]
    with pytest.raises(pa.PairingError, match="edges of channel 0"):
        pa.point(t, vr, extra + narrow[1:], i, u, d, 1.8, s)
    # channel 3 swapped for channel 0 (its first edge a period late): wrong count
    with pytest.raises(pa.PairingError, match="edges of channel"):
        pa.point(t, vr, [vc[3], vc[1], vc[2], vc[0]], i, u, d, 1.8, s)


def test_point_fails_on_a_stray_or_moving_offset():
    s, t, vr, vc, i, u, d = synthetic("3-1", -2.0 * NS, d_ch=330 * PS, pair=slipped_3_1(-2.0 * NS))
    with pytest.raises(pa.PairingError, match="stray"):
        pa.point(t, vr, vc, i, u, d, 1.8, s)
    s, t, vr, vc, i, u, d = base()
    moved = s.ch[1] + 130 * PS
    moved[-1] += 5 * PS
    with pytest.raises(pa.PairingError, match="moves"):
        pa.point(t, vr, [vc[0], square(t, moved, 1.8), vc[2], vc[3]], i, u, d, 1.8, s)


def test_point_fails_when_the_charge_has_not_settled():
    s, t, vr, vc, i, u, d = base()
    i = i.copy()
    r3 = s.ref[3] + 130 * PS
    i[(t > r3 + 1 * NS) & (t < r3 + 1.2 * NS)] += 10e-6        # 2 fC more in the last counted cycle
    with pytest.raises(pa.PairingError, match="not settled"):
        pa.point(t, vr, vc, i, u, d, 1.8, s)


def test_point_fails_on_garbled_waveforms():
    s, t, vr, vc, i, u, d = base()
    bad = i.copy()
    bad[100] = np.nan
    with pytest.raises(pa.PairingError, match="finite"):
        pa.point(t, vr, vc, bad, u, d, 1.8, s)
    with pytest.raises(pa.PairingError, match="as long"):
        pa.point(t, vr, vc, i[:-1], u, d, 1.8, s)
    with pytest.raises(pa.PairingError, match="channels"):
        pa.point(t, vr, vc[:3], i, u, d, 1.8, s)
    t2 = t.copy()
    t2[10] = t2[9]
    with pytest.raises(pa.PairingError, match="rise"):
        pa.point(t2, vr, vc, i, u, d, 1.8, s)
    with pytest.raises(pa.PairingError):
        pa.point(t, vr, vc, i, u, d, float("nan"), s)


# ---- zeros --------------------------------------------------------------------------------------------------

def three_against_one(x):
    """The analytic charge of a start 3-1 whose slice 3 stayed a reference edge behind (channels early: I/4 (4 off + T)
    with I = 4 x 10 uA, the zero at -T/4 that the bench must find if the slices held it) below -0.2 ns and the common
    pairing, 4 x 10 uA x off, above."""
    return I_SLICE * (4 * x + T) if x < -0.2 * NS else 4 * I_SLICE * x


def pt(x, q=None, fn=three_against_one):
    return pa.Point(x, x, fn(x) if q is None else q)


def test_zero_of_the_three_against_one_line_is_minus_a_quarter_period():
    grid = [pt(x * NS) for x in (-4.25, -3.25, -2.25, -1.25, -0.25, 0.75, 1.75)]
    br = pa.restoring_brackets(grid)
    assert [(a.request, b.request) for a, b in br] == [(-3.25 * NS, -2.25 * NS)]
    assert pa.crossing(*br[0]) == pytest.approx(-T / 4, abs=1e-18)
    # a grid point on the zero itself: the bracket ends there
    grid = [pt(x * NS) for x in (-4.5, -3.5, -2.5, -1.5)]
    br = pa.restoring_brackets(grid)
    assert len(br) == 1 and br[0][1].request == -2.5 * NS
    assert pa.crossing(*br[0]) == pytest.approx(-T / 4, abs=1e-18)


def test_refine_stops_on_a_straight_line_after_one_run():
    lo, hi = pt(-3.5 * NS), pt(-1.5 * NS)
    lo2, hi2, n = pa.refine(lambda x: pt(x), lo, hi)
    assert n == 1                                                   # the middle run lies on the chord
    assert (lo2.request, hi2.request) == (-3.5 * NS, -2.5 * NS)    # the half that holds the zero
    assert lo2.charge < 0 <= hi2.charge
    assert pa.crossing(lo2, hi2) == pytest.approx(-T / 4, abs=1e-18)


def test_refine_halves_a_curve_until_it_is_straight():
    # a zero at +20 ps on a curve, 0.04 fC/ps x (x - 20 ps) + 20 fC/ns^2 x (x - 20 ps)^2: a middle run lies
    # 20 fC/ns^2 x w^2 / 4 off the chord of a bracket w wide, 7.2 fC for 1.2 ns, 0.45 fC for 0.3 ns, 0.11 fC for
    # 0.15 ns: four runs, then the zero interpolated on a 75 ps half within 1 ps
    z = 20 * PS

    def curve(x):
        return pa.Point(x, x, 4 * I_SLICE * (x - z) + 20 * FC / NS ** 2 * (x - z) ** 2)

    lo, hi = curve(-0.6 * NS), curve(0.6 * NS)
    lo2, hi2, n = pa.refine(curve, lo, hi)
    assert n == 4                                                  # not the 7 halvings to 10 ps
    assert abs(curve(0.5 * (lo2.request + hi2.request)).charge
               - pa._chord(lo2, hi2, 0.5 * (lo2.offset + hi2.offset))) < pa.LINE_TOL
    assert pa.crossing(lo2, hi2) == pytest.approx(z, abs=1 * PS)
    # with a tolerance 10 x tighter (0.025 fC) it takes 0.0375 ns: six runs
    assert pa.refine(curve, lo, hi, line_tol=pa.LINE_TOL / 10)[2] == 6


def test_refine_does_not_take_a_steep_line_for_a_zero():
    # a straight line 5 x the ideal gain (no pairing is that steep): halved down to 10 ps, then a step
    g5 = 5 * pa.GAIN_IDEAL

    def steep(x):
        return pa.Point(x, x, g5 * (x - 0.1 * NS))

    lo, hi, n = pa.refine(steep, steep(-0.5 * NS), steep(0.5 * NS))
    assert n == 7 and hi.request - lo.request <= pa.BISECT_TOL
    assert pa.crossing(lo, hi) is None


SKEW = -39 * PS          # the pins' skew: the channel pins this much earlier than the request (the bench's paths)


def shared_3_1(x):
    """Start 3-1 on the shared reset at pin offset x: where the channels lead by more than 0.3 ns (the reset's
    overlap) every slice pairs reference edge k with channel edge k + 1, 4 x 10 uA x (T + x); closer, the common
    pairing, 4 x 10 uA x (x - 16 ps), whose restoring zero at +16 ps lies 0.316 ns right of the step down."""
    return 4 * I_SLICE * (T + x) if x < -0.3 * NS else 4 * I_SLICE * (x - 16 * PS)


def at(request):
    return pa.Point(request, request + SKEW, shared_3_1(request + SKEW))


def test_the_old_grid_misses_the_short_stretch_and_the_new_one_finds_it():
    # the 1 ns grid -4.5 .. +4.5 ns: -0.5 ns (slipped, +381 fC) and +0.5 ns (common, +18 fC) lie around the stretch:
    # no bracket, and the start has no restoring zero (the check cannot decide)
    old = [at((-4.5 + k) * NS) for k in range(10)]
    assert old[4].charge == pytest.approx(4 * I_SLICE * (T - 539 * PS), abs=1e-20)
    assert old[5].charge == pytest.approx(4 * I_SLICE * 445 * PS, abs=1e-20)
    assert pa.restoring_brackets(old) == []
    with pytest.raises(pa.PairingError, match="no restoring zero"):
        pa.worst({"3-1": []})
    # the grid: -0.3 ns requested is slipped (+386 fC), -0.15 ns common (-8.2 fC, the step down is no bracket),
    # then 0 (-2.2 fC) and +0.15 ns (+3.8 fC) bracket the zero
    new = [at(x) for x in pa.grid()]
    q = {round(p.request / PS): p.charge for p in new}
    assert q[-300] == pytest.approx(4 * I_SLICE * (T - 339 * PS), abs=1e-20)
    assert q[-150] == pytest.approx(-4 * I_SLICE * 205 * PS, abs=1e-20)
    br = pa.restoring_brackets(new)
    assert [(round(a.request / PS), round(b.request / PS)) for a, b in br] == [(0, 150)]
    runs = []
    lo, hi, n = pa.refine(lambda x: runs.append(x) or at(x), *br[0])
    assert n == 1 and runs == [pytest.approx(75 * PS, abs=1e-18)]   # the middle run is on the chord
    z = pa.crossing(lo, hi)
    assert z == pytest.approx(16 * PS, abs=1e-18)                   # a pin offset, not the request (+55 ps)
    assert pa.worst({"3-1": [z]}) == pytest.approx(16 * PS, abs=1e-18)


def test_the_jump_rule_at_three_times_the_ideal_gain():
    g = pa.GAIN_IDEAL
    assert g == pytest.approx(0.040 * FC / PS)
    lo = pa.Point(0.0, 0.0, -1 * FC)
    steep = pa.Point(10 * PS, 10 * PS, -1 * FC + 3.1 * g * 10 * PS)
    gentle = pa.Point(10 * PS, 10 * PS, -1 * FC + 2.9 * g * 10 * PS)
    assert pa.crossing(lo, steep) is None
    assert pa.crossing(lo, gentle) == pytest.approx(1 * FC / (2.9 * g), rel=1e-9)


def test_falling_charge_is_not_a_restoring_bracket():
    grid = [pa.Point(x * NS, x * NS, -4 * I_SLICE * x * NS) for x in (-1.5, -0.5, 0.5, 1.5)]
    assert pa.restoring_brackets(grid) == []
    with pytest.raises(pa.PairingError, match="restoring"):
        pa.crossing(grid[1], grid[2])


@pytest.mark.parametrize("points", [
    [],
    [pa.Point(0.0, 0.0, 1e-15)],
    [pa.Point(0.0, 0.0, -1e-15), pa.Point(1e-9, 1e-9, float("nan"))],
    [pa.Point(1e-9, 1e-9, 1e-15), pa.Point(0.0, 0.0, -1e-15)],                         # unsorted
    [pa.Point(0.0, 0.0, -1e-15), pa.Point(1e-9, -1e-9, 1e-15)],                        # pin offset falls
    [pa.Point(0.0, 0.0, -1e-15), pa.Point(0.0, 0.0, 1e-15)],                           # the same point twice
    [(0.0, 0.0, -1e-15), (1e-9, 1e-9, 1e-15)],                                         # not Points
    [pa.Point(0.0, 0.0, -1e-15), pa.Point(1e-9, 1e-9, "x")],
    None,
])
def test_bad_points_fail(points):
    with pytest.raises(pa.PairingError):
        pa.restoring_brackets(points)


def test_refine_fails_on_a_bad_middle_run_or_too_many_steps():
    lo, hi = pt(-3.5 * NS), pt(-1.5 * NS)
    with pytest.raises(pa.PairingError, match="middle run"):
        pa.refine(lambda x: pa.Point(x, -4 * NS, 0.0), lo, hi)           # pin offset outside the bracket
    with pytest.raises(pa.PairingError, match="middle"):
        pa.refine(lambda x: pa.Point(x, x, float("nan")), lo, hi)
    def steep(x):                                                       # 5 x the gain: never straight
        return pa.Point(x, x, 5 * pa.GAIN_IDEAL * (x + 2.5 * NS))
    with pytest.raises(pa.PairingError, match="still wider"):
        pa.refine(steep, steep(-3.5 * NS), steep(-1.5 * NS), max_steps=3)
    with pytest.raises(pa.PairingError, match="rising order"):
        pa.refine(lambda x: pt(x), hi, lo)
    with pytest.raises(pa.PairingError, match="restoring"):
        pa.refine(lambda x: pt(x), pt(-4.5 * NS), pt(-3.5 * NS))
    for bad in ({"tol": 0.0}, {"line_tol": -1e-15}, {"line_tol": float("nan")}, {"gain": 0.0}, {"factor": "x"}):
        with pytest.raises(pa.PairingError):
            pa.refine(lambda x: pt(x), lo, hi, **bad)


def test_worst_both_orders():
    a, b = -2.4785e-9, 16.2e-12
    assert pa.worst({"3-1": [a], "1-3": [b]}) == pytest.approx(abs(a))
    assert pa.worst({"1-3": [b], "3-1": [a]}) == pytest.approx(abs(a))
    assert pa.worst({"1-3": [b, 2.4883e-9], "3-1": [a]}) == pytest.approx(2.4883e-9)
    assert pa.worst({"1-3": [2.4883e-9, b], "3-1": [a]}) == pytest.approx(2.4883e-9)
    assert pa.worst({"3-1": [-b], "1-3": [b / 2]}) == pytest.approx(b)       # a magnitude, from a negative zero


@pytest.mark.parametrize("zeros", [{}, {"3-1": [-2.5e-9], "1-3": []}, {"3-1": [float("nan")]}, None,
                                   {"3-1": ["x"]}])
def test_worst_fails_without_a_zero(zeros):
    with pytest.raises(pa.PairingError):
        pa.worst(zeros)


# ---- the three corners' tables (tests/cases/pairing/points_<corner>.txt) ------------------------------------------

CORNERS = ("tt", "ss", "ff")


def table(corner, kind):
    out = []
    for line in (CASES / f"points_{corner}.txt").read_text().splitlines():
        f = line.split()
        if not f or f[0] != kind:
            continue
        if kind == "grid":
            out.append((f[1], pa.Point(float(f[2]) * PS, float(f[3]) * PS, float(f[4]) * FC)))
        else:
            lo = pa.Point(float(f[2]) * PS, float(f[3]) * PS, float(f[4]) * FC)
            k = f.index("|")
            hi = pa.Point(float(f[k + 1]) * PS, float(f[k + 2]) * PS, float(f[k + 3]) * FC)
            out.append((f[1], lo, hi))
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_tables_hold_the_grid(corner):
    grid = table(corner, "grid")
    for s in pa.STARTS:
        assert [round(p.request / PS) for s2, p in grid if s2 == s] == [round(x / PS) for x in pa.grid()]


@pytest.mark.parametrize("corner, step", [("tt", (-1500, -600)), ("ss", (-1500, -600)), ("ff", (-600, -450))])
def test_tables_one_bracket_a_start_and_start_3_1_steps_down(corner, step):
    grid = table(corner, "grid")
    for s in pa.STARTS:
        pts = [p for s2, p in grid if s2 == s]
        br = pa.restoring_brackets(pts)
        assert [(round(a.request / PS), round(b.request / PS)) for a, b in br] == [(0, 150)]
    # start 3-1: the slipped pairing (every slice UP for T + off, over +200 fC) while the channels lead far enough,
    # then a step down to the common pairing's small negative charge, which is no bracket
    pts = [p for s2, p in grid if s2 == "3-1"]
    downs = [(round(a.request / PS), round(b.request / PS)) for a, b in zip(pts, pts[1:]) if b.charge < a.charge]
    assert downs == [step]
    a = next(p for p in pts if round(p.request / PS) == step[0])
    b = next(p for p in pts if round(p.request / PS) == step[1])
    assert a.charge > 200 * FC and -40 * FC < b.charge < 0
    # start 1-3 stays in the common pairing: its charge rises at every step
    pts = [p for s2, p in grid if s2 == "1-3"]
    assert all(b.charge > a.charge for a, b in zip(pts, pts[1:]))


@pytest.mark.parametrize("corner", CORNERS)
def test_tables_replay_the_refinement(corner):
    # the grid's bracket (0, +150 ps) and its middle run (+75 ps, the bracket's high end in the table): one run, on
    # the chord within LINE_TOL (tt 3-1: the chord gives 1.4186 fC at 36.108 ps, the run 1.33392 fC, 0.085 apart)
    grid = table(corner, "grid")
    for s, lo, hi in table(corner, "bracket"):
        pts = {round(p.request / PS): p for s2, p in grid if s2 == s}
        assert lo == pts[0] and round(hi.request / PS) == 75
        runs = []
        lo2, hi2, n = pa.refine(lambda x: runs.append(x) or hi, pts[0], pts[150])
        assert n == 1 and (lo2, hi2) == (lo, hi) and runs == [pytest.approx(75 * PS, abs=1e-18)]
        assert abs(hi.charge - pa._chord(pts[0], pts[150], hi.offset)) < pa.LINE_TOL
    lo, hi = table("tt", "bracket")[0][1:]
    assert pa._chord(*[p for s2, p in table("tt", "grid") if s2 == "3-1" and round(p.request / PS) in (0, 150)],
                     hi.offset) == pytest.approx(1.4186 * FC, abs=0.0005 * FC)


@pytest.mark.parametrize("corner, z31, z13, worst", [("tt", 4.279, 4.473, 4.473), ("ss", -0.623, -0.367, 0.623),
                                                     ("ff", 2.190, 2.349, 2.349)])
def test_tables_give_the_printed_zeros(corner, z31, z13, worst):
    # by hand from the table's rounded figures, e.g. tt 3-1: -38.961 + 1.81213 x (36.108 + 38.961) / (1.33392 +
    # 1.81213) = +4.279 ps (the bench printed +4.3 / +4.5 ps at tt, -0.6 / -0.4 at ss, +2.2 / +2.3 at ff, and
    # pairing_offset_ps = 4.473, 0.6229 and 2.349 from its full values)
    zs = {s: [] for s in pa.STARTS}
    for s, lo, hi in table(corner, "bracket"):
        zs[s].append(pa.crossing(lo, hi))
    assert zs["3-1"] == [pytest.approx(z31 * PS, abs=0.001 * PS)]
    assert zs["1-3"] == [pytest.approx(z13 * PS, abs=0.001 * PS)]
    assert pa.worst(zs) == pytest.approx(worst * PS, abs=0.001 * PS)


# ---- the driver: a run that cannot run fails ------------------------------------------------------------------

SCRIPT = ROOT / "benches" / "pump" / "pairing.py"


def run_script(env):
    e = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    e.update(env)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=e, capture_output=True, text=True)


def signoff_env(tmp_path, vdd="1.8", header_vdd="1.8"):
    h = tmp_path / "header.spice"
    h.write_text(f".temp 27\n.param vdd={header_vdd}\n")
    n = tmp_path / "cells.spice"
    n.write_text("* cells\n")
    return {"SIGNOFF_HEADER": str(h), "SIGNOFF_NETLIST": str(n), "SIGNOFF_DIR": str(tmp_path / "run"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": vdd}


@pytest.mark.parametrize("drop", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_script_fails_without_its_environment(tmp_path, drop):
    env = signoff_env(tmp_path)
    del env[drop]
    p = run_script(env)
    assert p.returncode != 0 and drop in p.stderr
    assert "pairing_offset_ps" not in p.stdout


@pytest.mark.parametrize("vdd, header_vdd", [("x", "1.8"), ("1.8", "1.71")])
def test_script_fails_on_a_garbled_or_disagreeing_supply(tmp_path, vdd, header_vdd):
    p = run_script(signoff_env(tmp_path, vdd, header_vdd))
    assert p.returncode != 0 and "pairing_offset_ps" not in p.stdout


def test_a_failed_ngspice_run_fails_the_point(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    ng = fake / "ngspice"
    ng.write_text("#!/bin/sh\necho 'Error: unknown subckt: pfd'\nexit 1\n")
    ng.chmod(ng.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the bench needs the kit's standard cells")
    env = signoff_env(tmp_path)
    mod = load("pairing_bench_driver", SCRIPT)
    bench = mod.Bench(Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"]), 1.8)
    with pytest.raises(mod.benchenv.BenchError, match="ngspice failed"):
        bench.run("3-1", -2.5e-9)
    assert len(bench.runs) == 1
    # the same point twice is refused (each run has a folder of its own)
    with pytest.raises(mod.benchenv.BenchError, match="twice"):
        bench.run("3-1", -2.5e-9)


def test_pool_map_runs_everything_then_raises():
    mod = load("pairing_bench_pool", SCRIPT)
    seen = []

    def fn(x):
        seen.append(x)
        if x == 2:
            raise ValueError("two")
        return x * 10

    assert mod.pool_map(fn, [1, 3]) == [10, 30]
    with pytest.raises(ValueError, match="two"):
        mod.pool_map(fn, [1, 2, 3, 4])
    assert sorted(seen) == [1, 1, 2, 3, 3, 4]


def test_the_grid():
    g = np.array(pa.grid())
    assert g.size == 17 and np.all(np.diff(g) > 0)
    assert g[0] == pytest.approx(-4.5 * NS, abs=1e-18) and g[-1] == pytest.approx(4.5 * NS, abs=1e-18)
    dense = g[np.abs(g) <= pa.DENSE_HALF + 1e-15]
    assert dense.size == 9 and np.diff(dense) == pytest.approx([0.15 * NS] * 8, abs=1e-18)
    assert 0.0 in dense and dense[0] == pytest.approx(-0.6 * NS, abs=1e-18)
    # no gap wider than 1 ns, every step within 0.6 ns of the reference edge under the shortest reset overlap (0.26 ns)
    assert np.max(np.diff(g)) <= 1 * NS + 1e-18
    assert pa.DENSE_STEP < 0.26 * NS
    mod = load("pairing_bench_grid", SCRIPT)
    assert mod.GRID == pa.grid()
    assert mod.MAXJOBS <= 3


@pytest.mark.parametrize("kw", [{"dense_step": 0.0}, {"dense_step": -0.15e-9}, {"dense_half": 0.1e-9},
                                {"dense_half": 0.5e-9}, {"coarse_ns": (-0.5, 1.5)}, {"coarse_ns": (5.0,)},
                                {"coarse_ns": ("x",)}, {"dense_step": float("nan")}, {"period": 1e-9}])
def test_bad_grids_fail(kw):
    with pytest.raises(pa.PairingError):
        pa.grid(**kw)
