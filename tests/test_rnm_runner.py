"""Tests of the model's runner (python/ustapll/rnm.py): the edge record, the per-cycle error, the lock
figures, and one build and step run of the model with the typed-in test parameter file (a test input)."""
import math
from pathlib import Path

import numpy as np
import pytest

from ustapll import rnm

CASES = Path(__file__).resolve().parent / "cases" / "model"
F_REF = 1e8
T = 1 / F_REF


def write_record(path, offsets, n=30, f_vco=9.3e8, drop=None, release=2e-8):
    """A record with reference edges at 5 ns + k T and channel c at offsets[c] (s, a callable of k or a
    number) after them; `drop` = (channel, k) leaves one edge out."""
    lines = [f"X {release:.16e}"]
    for k in range(n + 1):
        t = 5e-9 + k * T
        lines.append(f"R {k} {t:.16e} 0.9 {f_vco * t:.15e} 1")
        for c in range(4):
            if drop == (c, k):
                continue
            o = offsets[c](k) if callable(offsets[c]) else offsets[c]
            lines.append(f"C {c} {t + o:.16e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_error_is_the_mean_channel_offset(tmp_path):
    rec = rnm.Record(write_record(tmp_path / "a.events", [100e-12, -300e-12, 200e-12, 400e-12]))
    e = rec.errors(F_REF, strict=True)
    assert e.size == 30                                  # the last edge only closes a cycle
    assert np.allclose(e, 100e-12, atol=1e-15)           # (100 - 300 + 200 + 400) / 4 ps
    late = rnm.Record(write_record(tmp_path / "b.events", [1.3e-9] * 4)).errors(F_REF, True)
    early = rnm.Record(write_record(tmp_path / "c.events", [-1.3e-9] * 4)).errors(F_REF, True)
    assert late[0] == pytest.approx(1.3e-9, abs=1e-15) and early[0] == pytest.approx(-1.3e-9, abs=1e-15)


def test_missing_channel_edge_fails_strict_and_is_blank_lenient(tmp_path):
    rec = rnm.Record(write_record(tmp_path / "d.events", [0.0] * 4, drop=(2, 7)))
    with pytest.raises(rnm.RnmError, match="channel 2"):
        rec.errors(F_REF, strict=True)
    e = rec.errors(F_REF, strict=False)
    assert math.isnan(e[7]) and np.isfinite(np.delete(e, 7)).all()


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(rnm.RnmError, match="unparsed"):
        rnm.Record(CASES / "garbled_record.events")
    with pytest.raises(rnm.RnmError):
        rnm.Record(tmp_path / "nowhere.events")
    p = tmp_path / "norel.events"
    p.write_text("R 0 5e-9 0.9 1.0 0\nR 1 1.5e-8 0.9 10.3 0\n")
    with pytest.raises(rnm.RnmError, match="reset release"):
        rnm.Record(p)


def test_lock_time_is_the_end_of_the_first_good_window(tmp_path):
    # error 2 ns until cycle 40, then 50 ps: the first window of HOLD good cycles ends at edge 40 + HOLD
    rec = rnm.Record(write_record(tmp_path / "e.events", [lambda k: 2e-9 if k < 40 else 50e-12] * 4, n=200,
                                  release=1e-9))
    err = rec.errors(F_REF, strict=False)
    figs = rnm.lock_figures(rec, err, 9.3e8, {"lock": 1, "cal_done": 1, "cal_fail": 0})
    assert figs["lock_time_us"] == pytest.approx((5e-9 + (40 + rnm.HOLD) * T - 1e-9) * 1e6, abs=1e-6)
    assert figs["cold_start_locked"] == 1
    # the same loop at the wrong frequency target, or with the calibration failed: not locked
    assert rnm.lock_figures(rec, err, 9.0e8, {"lock": 1, "cal_done": 1, "cal_fail": 0})["cold_start_locked"] == 0
    assert rnm.lock_figures(rec, err, 9.3e8, {"lock": 1, "cal_done": 1, "cal_fail": 1})["cold_start_locked"] == 0


def test_drift_breaks_the_lock_criterion_in_both_orders(tmp_path):
    h = rnm.HOLD
    for first, second in ((0.0, 40e-12), (40e-12, 0.0)):
        rec = rnm.Record(write_record(tmp_path / "f.events",
                                      [lambda k, a=first, b=second: a if k % h < h // 2 else b] * 4, n=2 * h))
        err = rec.errors(F_REF, strict=False)
        assert not rnm.lock_window_ok(err[h:2 * h], rec.phase[h:2 * h + 1], rec.t_ref[h:2 * h + 1], 9.3e8)
        assert rnm.lock_window_ok(np.full(h, first), rec.phase[h:2 * h + 1], rec.t_ref[h:2 * h + 1], 9.3e8)


def test_figures_parse_and_bad_plusargs_fail(tmp_path):
    figs = rnm.parse_figures("scenario = step\nband = 5\nx = 1.5e-3\nnote: y = 2\n")
    assert figs == {"band": 5.0, "x": 1.5e-3}
    with pytest.raises(rnm.RnmError):
        rnm.run(tmp_path / "missing_exe", CASES / "typed_tt.txt", "step", tmp_path / "s.csv", {})
    with pytest.raises(rnm.RnmError):
        rnm.run(tmp_path / "missing_exe", CASES / "typed_tt.txt", "nonsense", tmp_path / "s.csv", {})


def test_build_takes_only_a_known_optimisation(tmp_path):
    # checked before Verilator runs: no build folder is made
    for bad in ("-O3", "-Ofast", "-ffast-math", "", "O2"):
        with pytest.raises(rnm.RnmError):
            rnm.build(tmp_path / "never", opt=bad)
    assert not (tmp_path / "never").exists()
    assert rnm.OPT_BUILD in ("-O1", "-O2") and rnm.OPT_LONG_RUNS in ("-O1", "-O2")


@pytest.fixture(scope="module")
def step_exe(tmp_path_factory):
    return rnm.build(tmp_path_factory.mktemp("rnm"), {"BandRst": 5, "ModeRst": 0, "PresetCodeRst": 0})


def test_step_run_starts_as_asked(step_exe, tmp_path):
    csv = tmp_path / "step.csv"
    for start in (-1.3e-9, 0.8e-9):
        figs = rnm.run(step_exe, CASES / "typed_tt.txt", "step", csv,
                       {"vctrl0_v": 0.9, "start_error_s": start, "t_ref0_s": 6e-9, "t_rst_s": 8e-9, "cycles": 40})
        lines = csv.read_text().splitlines()
        assert lines[0] == "cycle,t_ref_s,err_s,vctrl_v"
        first = lines[1].split(",")
        assert float(first[1]) == pytest.approx(6e-9, abs=1e-15)
        assert float(first[2]) == pytest.approx(start, abs=1e-14)     # the first channel edge, as asked
        assert float(first[3]) == pytest.approx(0.9, abs=2e-3)        # the filter started at vctrl0_v
        assert len(lines) == 1 + 40
        assert figs["assertion_failures"] == 0 and figs["band"] == 5
    # the loop acts: an early start lowers vctrl (DN pulses), a late one raises it
    v = np.genfromtxt(csv, delimiter=",", names=True)["vctrl_v"]
    assert v[5] > 0.9


def test_runs_side_by_side_in_one_folder_match_the_runs_one_at_a_time(step_exe, tmp_path):
    # a run writes only its csv, record and log (named after its csv), so runs in one folder do not meet
    from concurrent.futures import ThreadPoolExecutor
    starts = (-1.3e-9, -0.2e-9, 0.8e-9)

    def one(folder, i):
        return rnm.run(step_exe, CASES / "typed_tt.txt", "step", folder / f"s{i}.csv",
                       {"vctrl0_v": 0.9, "start_error_s": starts[i], "t_ref0_s": 6e-9, "t_rst_s": 8e-9, "cycles": 40})

    (tmp_path / "apart").mkdir()
    (tmp_path / "beside").mkdir()
    apart = [one(tmp_path / "apart", i) for i in range(3)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        beside = list(pool.map(lambda i: one(tmp_path / "beside", i), range(3)))
    assert beside == apart
    for i in range(3):
        for ext in (".csv", ".events"):
            assert (tmp_path / "beside" / f"s{i}{ext}").read_bytes() == (tmp_path / "apart" / f"s{i}{ext}").read_bytes()
    assert sorted(p.name for p in (tmp_path / "beside").iterdir()) == sorted(
        f"s{i}{ext}" for i in range(3) for ext in (".csv", ".events", ".log"))


@pytest.fixture(scope="module")
def product_exe(tmp_path_factory):
    return rnm.build(tmp_path_factory.mktemp("rnm_product"))


def test_cold_run_takes_the_mode_and_band_asked(product_exe, tmp_path):
    # mode 2 (pump trim only) takes the band from its register: two unequal bands in both orders come out as
    # written; mode 3 (the product's default, no +mode) searches and need not land on either
    got = {}
    for band in (9, 4):
        figs = rnm.run(product_exe, CASES / "typed_tt.txt", "cold", tmp_path / f"m2_b{band}.csv",
                       {"k": 37, "frac": 200, "mod": 1000, "mode": 2, "band": band, "cycles": 400})
        got[band] = figs["band"]
        assert figs["assertion_failures"] == 0
    assert got == {9: 9, 4: 4}


@pytest.mark.parametrize("extra", [{"mode": 4}, {"mode": -1}, {"band": 16}, {"band": -1}, {"band": "x"},
                                   {"band": "5x"}, {"mode": ""}])
def test_cold_run_refuses_a_bad_mode_or_band(product_exe, tmp_path, extra):
    with pytest.raises(rnm.RnmError, match="must be a whole number"):
        rnm.run(product_exe, CASES / "typed_tt.txt", "cold", tmp_path / "bad.csv",
                dict({"k": 37, "frac": 200, "mod": 1000, "cycles": 400}, **extra))
