"""The model bench's tie runs (benches/model/model.py, step 5 of its text): the held middle tap (held_middle), the
register words of a tie (tie_words), the tie nearest each bin within the frequency plan (tie_points) and the tie
runs among the bench's runs (bench_runs). Known answers on a synthetic parameter dict; no model is built or run."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from benchload import load as _load  # noqa: E402

bench = _load("model_bench_ties", ROOT / "benches" / "model" / "model.py")

F_REF = 100e6
# The pump at cptrim 8: DN rises with the cp voltage, UP is flat and larger (taking UP, or DN at another voltage,
# gives another tap). At the middle tap 1.1 V the DN current is 25 uA + 15 uA * 0.2 / 0.6 = 30 uA.
PUMP_V = (0.3, 0.9, 1.5)
PUMP_DN = (20e-6, 25e-6, 40e-6)
TAP_V, R_HOLD = 1.1, 500.0
V_MID = TAP_V - R_HOLD * 4 * 30e-6            # 1.04 V: four slices' DN current through the hold resistance


def params(f0=700e6, step=40e6, k=200e6, v_center=0.9):
    """16 bands, straight lines in vctrl: f_b(v) = f0 + b step + k (v - v_center), at 9 points 0.1 V apart
    around v_center."""
    p = {"preset_v_c2": TAP_V, "preset_r_hold_ohm_c2": R_HOLD, "pump_nv": 3, "vco_nv": 9, "f_ref_hz": F_REF}
    for j, (v, dn) in enumerate(zip(PUMP_V, PUMP_DN)):
        p.update({f"pump_vout_v_{j}": v, f"pump_i_up_a_c8_{j}": 50e-6, f"pump_i_dn_a_c8_{j}": dn})
    for i in range(9):
        v = v_center + (i - 4) * 0.1
        p[f"vco_vctrl_v_{i}"] = v
        for b in range(16):
            p[f"vco_f_hz_b{b}_{i}"] = f0 + b * step + k * (v - v_center)
    return p


def tie_n(b, f0=700e6, step=40e6, k=200e6):
    """N + alpha half way between bands b and b + 1 at the held tap, by hand: 7.48 + 0.4 b with the defaults."""
    return (f0 + (b + 0.5) * step + k * (V_MID - 0.9)) / F_REF


def test_held_middle_is_the_tap_less_four_dn_slices_through_the_hold():
    assert bench.held_middle(params()) == pytest.approx(V_MID, rel=1e-12)
    assert V_MID == pytest.approx(1.04, rel=1e-12)


def test_tie_points_known_answers():
    # ties 7.48 + 0.4 b: at 8 the nearest (7.88, b 1) and at 10 + 2/3 the nearest (10.68, b 8) lie outside the
    # plan 8.0 .. 32/3, so the nearest inside are taken (8.28, b 2; 10.28, b 7); 9 + 1/3 and 9.3 share 9.48, b 5
    got = bench.tie_points(params())
    assert [(name, b) for name, b, _ in got] == [("8", 2), ("9+1/3", 5), ("9.3", 5), ("10+2/3", 7)]
    for (_, b, n), want in zip(got, (8.28, 9.48, 9.48, 10.28)):
        assert n == pytest.approx(tie_n(b), rel=1e-9) and n == pytest.approx(want, rel=1e-9)


def test_tie_points_nearest_in_both_orders_and_a_draw_to_the_lower_band():
    # ties 9.08 (b 4) and 9.48 (b 5): target 9.2 is nearer the lower one, 9.4 nearer the upper one
    bins = (("9.2", 36, 4, 5), ("9.4", 37, 3, 5))
    assert [b for _, b, _ in bench.tie_points(params(), bins)] == [4, 5]
    assert [b for _, b, _ in bench.tie_points(params(), bins[::-1])] == [5, 4]
    # the held tap on a curve point: the ties are exactly 7.25 + 0.5 b; 9.0 lies 0.25 from 8.75 (b 3) and 9.25 (b 4)
    p = params(step=50e6, v_center=V_MID)
    assert bench.held_middle(p) == p["vco_vctrl_v_4"]
    assert bench.tie_points(p, (("9", 36, 0, 1),)) == [("9", 3, 8.75)]


def test_tie_points_fail_on_missing_or_garbled_curves():
    def fails(p, match=None):
        with pytest.raises(bench.BenchError, match=match):
            bench.tie_points(p)

    for key in ("vco_f_hz_b15_8", "vco_vctrl_v_3", "vco_nv", "f_ref_hz", "preset_v_c2", "preset_r_hold_ohm_c2",
                "pump_i_dn_a_c8_1", "pump_vout_v_2"):
        p = params()
        del p[key]
        fails(p)
    for key, bad in (("vco_f_hz_b3_4", "abc"), ("f_ref_hz", None), ("preset_v_c2", "x"), ("vco_nv", [9])):
        fails(dict(params(), **{key: bad}))
    fails(dict(params(), preset_r_hold_ohm_c2=1e4))          # the held tap far below the curves' 0.5 V
    swapped = params()
    for i in range(9):                                        # bands 7 and 8 swapped: they fall at the tap
        a, b = f"vco_f_hz_b7_{i}", f"vco_f_hz_b8_{i}"
        swapped[a], swapped[b] = swapped[b], swapped[a]
    fails(swapped, "do not rise")
    fails(params(step=0.0), "do not rise")                    # all bands equal
    fails(params(f0=3000e6), "no two adjacent bands")         # every tie above 30
    fails(params(f0=100e6, step=10e6), "no two adjacent bands")   # every tie below 3


def test_tie_words_known_answers():
    k, f, mod = bench.tie_words(8.010684)
    assert (k, f, mod) == (32, 175, 4095) and abs((k + f / mod) / 4 - 8.010684) <= 1 / (8 * mod)
    assert bench.tie_words(9.25) == (37, 0, 4095)
    assert bench.tie_words(8.0) == (32, 0, 4095)
    assert bench.tie_words(32.0 / 3.0) == (42, 2730, 4095)
    assert bench.tie_words(28.0 / 3.0, 3) == (37, 1, 3) and bench.tie_words(9.3, 1000) == (37, 200, 1000)
    for x in (8.28, 9.48, 9.999, 10.5, 10.66):
        k, f, mod = bench.tie_words(x)
        assert 0 <= f < mod and abs((k + f / mod) / 4 - x) <= 1 / (8 * mod)
    # a remainder that rounds to MOD carries into K; just below it does not
    assert bench.tie_words((37 - 1e-5) / 4) == (37, 0, 4095)
    assert bench.tie_words((37 - 2e-4) / 4) == (36, 4094, 4095)


@pytest.mark.parametrize("bad", [7.999, 10.67, -9.0, float("nan"), float("inf"), 9, "9.25", None, True])
def test_tie_words_outside_the_plan_or_not_a_float_fail(bad):
    with pytest.raises(bench.BenchError):
        bench.tie_words(bad)


def test_bench_runs_with_ties(tmp_path):
    tones = tmp_path / "tones.txt"
    before = bench.bench_runs(tmp_path, tones)
    assert bench.bench_runs(tmp_path, tones, ()) == before and len(before) == 43
    runs = bench.bench_runs(tmp_path, tones, bench.tie_points(params()))
    words = {2: (33, 491), 5: (37, 3767), 7: (41, 491)}      # 8.28, 9.48, 10.28 at MOD 4095
    want = [f"{band}/{k}/{f}/4095" for b, (k, f) in words.items() for band in (b, b + 1)]
    assert [r[0] for r in runs] == [r[0] for r in before[:4]] + [("tie", w) for w in want] \
        + [r[0] for r in before[4:]]                         # the tie shared by 9 + 1/3 and 9.3 runs once
    assert [r for r in runs if r[0][0] != "tie"] == before
    resp = dict((r[0], r) for r in runs)[("resp", "9.3")][3]
    for key, scenario, out, args in runs[4:10]:
        band, k, f, mod = (int(x) for x in key[1].split("/"))
        assert scenario == "resp" and out.parent == tmp_path
        assert args == {"k": k, "frac": f, "mod": mod, "quarter": 1, "mode": 2, "band": band,
                        "cycles": resp["cycles"], "tones": tones, "tone_start": bench.TONE_START}
    assert len({r[2].with_suffix("") for r in runs}) == len(runs) == 49
    # two bins on one tie: its two runs once
    shared = bench.bench_runs(tmp_path, tones, [("a", 5, 9.48), ("b", 5, 9.48)])
    assert [r[0] for r in shared if r[0][0] == "tie"] == [("tie", "5/37/3767/4095"), ("tie", "6/37/3767/4095")]
