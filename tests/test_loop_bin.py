"""Tests of the loop bench's speed bin and calibrated start (python/ustapll/startpoint.py: the bin, its target, reset
ratio, modulator period, hold and planned start error, the codes from the model's cold start; benches/loop/loop.py:
LOOP_BIN, the least start error, the cold start's plusargs, the first estimate on the band's curve, the step run's
parameter file; python/ustapll/measure.py: the rail means of the band decks). Pure Python: no simulation is run."""
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from ustapll import paramfile  # noqa: E402


from benchload import load as _load  # noqa: E402


loop = _load("loop_bench_bins", ROOT / "benches" / "loop" / "loop.py")
from ustapll import startpoint as sp
from ustapll import measure
NS = 1e-9
VDD = 1.8
PARAMS = ROOT / "benches" / "logic" / "model_params_tt.txt"     # a measured file of subset all (the logic bench's)


# ---------------------------------------------------------------- the bin's figures


@pytest.mark.parametrize("name, n_alpha, f_target, ratio", [
    ("8", Fraction(8), 800e6, 8), ("9+1/3", Fraction(28, 3), 933.3333333e6, 9),
    ("9.3", Fraction(93, 10), 930e6, 9), ("10+2/3", Fraction(32, 3), 1066.6666667e6, 10)])
def test_bin_n_alpha_target_and_reset_ratio(name, n_alpha, f_target, ratio):
    b = sp.speed_bin(name)
    k, fr, md = sp.BINS[name]
    assert sp.n_alpha(k, fr, md) == n_alpha                      # exact: (K + f/MOD) / 4
    assert b.n_alpha == pytest.approx(float(n_alpha), rel=1e-15)
    assert b.f_target == pytest.approx(f_target, rel=1e-9)       # 100 MHz x (N + alpha), not half or twice it
    assert b.reset_ratio == ratio
    assert b.max_step == pytest.approx(1 / (50 * f_target), rel=1e-9)


def test_n_alpha_step_1_and_refused_words():
    assert sp.n_alpha(9, 1, 3, quarter=1) == Fraction(28, 3)
    for args in ((256, 0, 1), (37, 3, 3), (37, 0, 0), (37, 1, 4096), (-1, 0, 1), (37.0, 0, 1), (True, 0, 1)):
        with pytest.raises(sp.StartError):
            sp.n_alpha(*args)
    with pytest.raises(sp.StartError):
        sp.n_alpha(37, 200, 1000, quarter=2)


def test_reset_ratio_is_the_logics_floor_saturated():
    assert [sp.reset_ratio(k) for k in (32, 35, 37, 42, 43, 44)] == [8, 8, 9, 10, 10, 11]
    assert sp.reset_ratio(3) == 4 and sp.reset_ratio(255) == 15          # saturated to the divider's 4..15
    for bad in (-1, 256, 9.0, None):
        with pytest.raises(sp.StartError):
            sp.reset_ratio(bad)


def test_modulator_period_known_answers():
    assert sp.modulator_period(0, 1) == 1
    assert sp.modulator_period(200, 1000) == 5            # the bin 9.3: the former MODULATOR_PERIOD
    assert sp.modulator_period(200, 1000) == sp.MODULATOR_PERIOD
    assert sp.modulator_period(2, 3) == 9 and sp.modulator_period(1, 3) == 9
    assert sp.modulator_period(1, 2) == 4                 # 1/2: acc1 0,1; the second and third stages double it
    for bad in ((3, 3), (-1, 3), (1, 0), (1, 4096), (1.0, 3)):
        with pytest.raises(sp.StartError):
            sp.modulator_period(*bad)
    with pytest.raises(sp.StartError):
        sp.modulator_period(819, 4093, limit=1000)


def test_modulator_period_is_the_period_of_the_mash_output():
    # c[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2] (rtl/ustapll_mash111.sv): its sequence
    # repeats with the state's period and with no shorter one
    def seq(f, m, n):
        a = [0, 0, 0]
        c1, c2, c3, out = [], [], [], []
        for i in range(n):
            s = [a[0] + f, a[1] + a[0], a[2] + a[1]]
            k = [int(x >= m) for x in s]
            a = [x - m * y for x, y in zip(s, k)]
            c1.append(k[0]); c2.append(k[1]); c3.append(k[2])
            g = lambda lst, j: lst[j] if j >= 0 else 0     # noqa: E731
            out.append(g(c1, i - 2) + g(c2, i - 1) - g(c2, i - 2) + g(c3, i) - 2 * g(c3, i - 1) + g(c3, i - 2))
        return out[5:]
    for f, m in ((2, 3), (200, 1000), (1, 2)):
        p = sp.modulator_period(f, m)
        c = seq(f, m, 200)
        assert all(c[i] == c[i + p] for i in range(len(c) - p))
        assert not any(all(c[i] == c[i + q] for i in range(len(c) - q)) for q in range(1, p))
        assert sum(c[10:10 + p]) == Fraction(f * p, m)     # the mean of c is f/MOD over a period


def test_hold_cycles_whole_periods_in_each_half():
    assert sp.hold_cycles(1) == 40 and sp.hold_cycles(5) == 40
    assert sp.hold_cycles(9) == 54                        # 27 a half: three periods
    assert sp.hold_cycles(3) == 42 and sp.hold_cycles(7) == 42
    assert sp.hold_cycles(31) == 40                       # longer than HOLD_PERIOD_MAX: the minimum
    assert [sp.speed_bin(n).hold for n in ("8", "9.3", "10+2/3")] == [40, 40, 54]
    for bad in (0, -5, 2.0, True):
        with pytest.raises(sp.StartError):
            sp.hold_cycles(bad)


def test_bin_for_takes_loop_bin_or_the_corners_bin():
    assert sp.bin_for("tt", None).name == "9.3"
    assert sp.bin_for("ss", "").name == "10+2/3"
    assert sp.bin_for("ff", "  ").name == "8"
    assert sp.bin_for("tt", "10+2/3").name == "10+2/3"
    assert sp.bin_for("ss", " 8 ").name == "8"
    assert sp.bin_for("sf", "9+1/3").name == "9+1/3"
    for corner, text in (("tt", "9.30"), ("tt", "10 + 2/3"), ("tt", "ten"), ("sf", None), ("sf", "")):
        with pytest.raises(sp.StartError):
            sp.bin_for(corner, text)


def test_loop_bin_stops_the_bench_on_a_bad_value():
    assert loop.loop_bin("ss", None).k == 42
    with pytest.raises(SystemExit, match="LOOP_BIN"):
        loop.loop_bin("tt", "9,3")
    with pytest.raises(SystemExit, match="no speed bin"):
        loop.loop_bin("fs", None)


def test_start_shift_known_answers():
    # 2 reset periods, each N + alpha - ratio cycles short, and the modulator's two updates without f/MOD
    assert sp.start_shift(sp.speed_bin("9.3")) == pytest.approx((2 * 0.3 + 2 * 0.2 / 4) / 930e6, rel=1e-12)
    assert sp.start_shift(sp.speed_bin("10+2/3")) == pytest.approx(1.5625 * NS, rel=1e-12)   # the ss pre-run's
    assert sp.start_shift(sp.speed_bin("8")) == 0.0                                           # -1562.4 ps
    assert sp.start_shift(sp.speed_bin("9+1/3")) == pytest.approx((2 / 3 + 1 / 6) / 933.3333333e6, rel=1e-9)


def test_planned_start_error_leaves_the_same_error_after_the_reset_periods():
    tt, ss, ff = (sp.speed_bin(n) for n in ("9.3", "10+2/3", "8"))
    assert sp.planned_start_error(tt) == 1.25 * NS                                  # the bench's former start
    seen = 1.25 * NS - (2 * 0.3 + 0.1) / 930e6                                      # 0.4973 ns
    assert sp.START_ERROR_SEEN == pytest.approx(seen, abs=1e-15)
    assert sp.planned_start_error(ss) == pytest.approx(seen + 1.5625 * NS, abs=1e-15)
    assert sp.planned_start_error(ss) == pytest.approx(2.0598 * NS, abs=1e-4 * NS)  # the channels early: larger
    assert sp.planned_start_error(ff) == pytest.approx(seen, abs=1e-15)             # ratio 8 = N: no change
    assert sp.planned_start_error(ss, seen=-0.6 * NS) == pytest.approx(-0.6 * NS + 1.5625 * NS, abs=1e-15)
    with pytest.raises(sp.StartError):
        sp.planned_start_error(tt, seen=float("nan"))


def test_min_start_error_follows_the_planned_start():
    assert loop.min_start_error(1.25 * NS) == pytest.approx(1.0 * NS)
    assert loop.min_start_error(-1.25 * NS) == pytest.approx(1.0 * NS)
    assert loop.min_start_error(1.8548 * NS) == pytest.approx(1.6048 * NS)
    assert loop.min_start_error(0.4 * NS) == pytest.approx(0.2 * NS)              # half of it at the least
    for bad in (0.0, float("inf"), float("nan")):
        with pytest.raises(loop.BenchError):
            loop.min_start_error(bad)


def test_configure_sets_the_bins_figures():
    saved = (loop.BIN, loop.START_ERROR)
    try:
        loop.configure(sp.speed_bin("10+2/3"), 1.85e-9)
        assert loop.F_TARGET == pytest.approx(1066.6666667e6) and loop.RATIO == pytest.approx(32 / 3)
        assert loop.HOLD_CYCLES == 54 and loop.CYCLES_MIN == 66
        assert loop.MIN_START_ERROR == pytest.approx(1.6e-9)
        loop.configure(sp.speed_bin("8"), 0.6e-9)
        assert loop.F_TARGET == 800e6 and loop.HOLD_CYCLES == 40 and loop.CYCLES_MIN == 52
    finally:
        loop.configure(*saved)
    assert loop.F_TARGET == 930e6 and loop.CYCLES_MIN == 52


def test_state_and_code_ic_at_the_bins_reset_ratio_and_codes():
    ic = sp.state_ic(VDD, 0.9, ratio=10)                  # 10 = 0b1010
    assert [ic[f"xcore.xmmd.{n}"] for n in ("p0", "p1", "p2", "r3q", "r3n")] == [0.0, VDD, 0.0, VDD, 0.0]
    ic = sp.state_ic(VDD, 0.9, ratio=8)                   # 8 = 0b1000
    assert [ic[f"xcore.xmmd.{n}"] for n in ("p0", "p1", "p2", "r3q", "r3n")] == [0.0, 0.0, 0.0, VDD, 0.0]
    codes = sp.code_ic(VDD, 11, cptrim=13, kvco=1, ratio=10)
    assert [codes[f"ratio{i}"] for i in range(4)] == [0.0, VDD, 0.0, VDD]
    assert [codes[f"kvco{i}"] for i in range(2)] == [VDD, 0.0]
    assert [codes[f"cptrim{i}"] for i in range(4)] == [VDD, 0.0, VDD, VDD]
    for bad in (3, 16):
        with pytest.raises(sp.StartError):
            sp.state_ic(VDD, 0.9, ratio=bad)
        with pytest.raises(sp.StartError):
            sp.code_ic(VDD, 5, ratio=bad)
    with pytest.raises(sp.StartError):
        sp.code_ic(VDD, 5, kvco=4)


# ---------------------------------------------------------------- the codes from the model's cold start

COLD = {"band": 9.0, "kvco": 2.0, "cptrim": 7.0, "cal_done": 1.0, "cal_fail": 0.0, "cold_start_locked": 1.0,
        "assertion_failures": 0.0}


def test_codes_from_cold_known_answer_in_order():
    assert sp.codes_from_cold(COLD) == (9, 2, 7)
    assert sp.codes_from_cold(dict(COLD, band=7.0, cptrim=9.0)) == (7, 2, 9)     # band and trim not swapped


@pytest.mark.parametrize("change", [{"cal_fail": 1.0}, {"cal_done": 0.0}, {"cold_start_locked": 0.0},
                                    {"band": 16.0}, {"cptrim": -1.0}, {"kvco": 4.0}, {"band": 8.5},
                                    {"cptrim": float("nan")}, {"band": "9"}, {"cal_fail": True}])
def test_codes_from_cold_fails_on_a_failed_calibration_or_a_garbled_code(change):
    with pytest.raises(sp.StartError):
        sp.codes_from_cold(dict(COLD, **change))


@pytest.mark.parametrize("key", ["band", "kvco", "cptrim", "cal_done", "cal_fail", "cold_start_locked"])
def test_codes_from_cold_fails_on_a_missing_figure(key):
    figs = dict(COLD)
    del figs[key]
    with pytest.raises(sp.StartError, match=key):
        sp.codes_from_cold(figs)


def test_cold_plusargs_are_the_bins_words_at_step_one_quarter():
    assert loop.cold_plusargs(sp.speed_bin("10+2/3")) == {"k": 42, "frac": 2, "mod": 3, "quarter": 1,
                                                        "cycles": loop.rnm.COLD_CYCLES}
    assert loop.cold_plusargs(sp.speed_bin("8"), 100)["cycles"] == 100
    with pytest.raises(loop.BenchError):
        loop.cold_plusargs(sp.speed_bin("8"), 0)


# ---------------------------------------------------------------- the first estimate and the step run's file


def test_curve_estimate_on_the_bands_curve():
    vals = paramfile.read(PARAMS)
    v = [vals[f"vco_vctrl_v_{i}"] for i in range(vals["vco_nv"])]
    f = [vals[f"vco_f_hz_b7_{i}"] for i in range(vals["vco_nv"])]
    target = 0.5 * (f[3] + f[4])                          # halfway between the 0.8 and 0.9 V points
    vc, slope, volts = loop.curve_estimate(vals, 7, 2, target)
    assert volts == v
    assert slope == pytest.approx((f[4] - f[3]) / (v[4] - v[3]), rel=1e-12)
    assert vc == pytest.approx(0.5 * (v[3] + v[4]), abs=1e-12)
    with pytest.raises(loop.BenchError):
        loop.curve_estimate(vals, 7, 1, target)           # another gain code: no curve in the file
    with pytest.raises(loop.BenchError):
        loop.curve_estimate({k: x for k, x in vals.items() if not k.startswith("vco_f_hz_b7_")}, 7, 2, target)
    with pytest.raises(sp.StartError):
        loop.curve_estimate(vals, 7, 2, 10 * target)      # beyond the band


def test_loop_params_keeps_every_value_but_the_vco(tmp_path):
    out = loop.loop_params(PARAMS, tmp_path / "loop.txt")
    full = paramfile.read(PARAMS)
    got = paramfile.read(out, subset="loop")
    assert not any(k.startswith("vco_") for k in got)
    assert got == {k: v for k, v in full.items() if not k.startswith("vco_")}
    assert paramfile.pump_codes(got, "loop") == list(range(16))
    with pytest.raises(paramfile.ParamFileError):
        loop.loop_params(tmp_path / "missing.txt", tmp_path / "x.txt")


def test_rails_of_the_band_decks():
    res = {(3, 2, 0.8): {"f_hz": 1e9, "rail": {"v(xvco.vring)": 1.1}},
           (3, 2, 0.9): {"f_hz": 1.1e9, "rail": {"v(xvco.vring)": 1.2}},
           (3, 1, 0.9): {"f_hz": 1.0e9}}                  # another gain code: left out
    assert measure.rails_of(res) == {(3, 0.8): {"v(xvco.vring)": 1.1}, (3, 0.9): {"v(xvco.vring)": 1.2}}
    with pytest.raises(measure.MeasureError):
        measure.rails_of({(3, 2, 0.8): {"f_hz": 1e9}})
