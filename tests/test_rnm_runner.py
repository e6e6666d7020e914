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


def write_record(path, offsets, n=30, f_vco=9.3e8, drop=None, release=2e-8, lock=lambda k: 1):
    """A record with reference edges at 5 ns + k T and channel c at offsets[c] (s, a callable of k or a
    number) after them; `drop` = (channel, k) leaves one edge out; lock(k) the logic's lock at edge k."""
    lines = [f"X {release:.16e}"]
    for k in range(n + 1):
        t = 5e-9 + k * T
        lines.append(f"R {k} {t:.16e} 0.9 {f_vco * t:.15e} {lock(k)}")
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


def test_lock_window_offset_takes_only_windows_held_locked(tmp_path):
    h = rnm.HOLD
    # 2 ns off the reference while the logic shows no lock, then 50 ps from edge 40 with lock: 50 ps, from edge 40
    rec = rnm.Record(write_record(tmp_path / "l.events", [lambda k: 2e-9 if k < 40 else 50e-12] * 4, n=200,
                                  lock=lambda k: int(k >= 40)))
    off, k0, count = rnm.lock_window_offset(rec, rec.errors(F_REF, strict=False))
    assert off == pytest.approx(50e-12, abs=1e-18) and k0 == 40 and count == 200 - 40 - h + 1
    # one cycle 2 ns off at edge 150 while the lock drops there: no window holds it (with it, 43 ps)
    rec = rnm.Record(write_record(tmp_path / "m.events", [lambda k: 2e-9 if k == 150 else 10e-12] * 4, n=300,
                                  lock=lambda k: int(k != 150)))
    off, _, _ = rnm.lock_window_offset(rec, rec.errors(F_REF, strict=False))
    assert off == pytest.approx(10e-12, abs=1e-18)


def test_lock_window_offset_is_the_largest_magnitude_in_both_orders(tmp_path):
    # -300 ps then +100 ps, and the other way round, both under lock: 300 ps either way (a magnitude), where it is
    h = rnm.HOLD
    for first, second, k_want in ((-300e-12, 100e-12, range(20, 110 - h + 1)),
                                  (100e-12, -300e-12, range(110, 200 - h + 1))):
        rec = rnm.Record(write_record(tmp_path / "o.events",
                                      [lambda k, a=first, b=second: a if k < 110 else b] * 4, n=200,
                                      lock=lambda k: int(k >= 20)))
        off, k0, _ = rnm.lock_window_offset(rec, rec.errors(F_REF, strict=False))
        assert off == pytest.approx(300e-12, abs=1e-18) and k0 in k_want     # a window wholly in the -300 ps part


def test_lock_window_offset_without_a_held_window_and_with_bad_input(tmp_path):
    h = rnm.HOLD
    # lock for HOLD - 1 edges at a time: no window
    rec = rnm.Record(write_record(tmp_path / "p.events", [0.0] * 4, n=200, lock=lambda k: int(k % h != 0)))
    assert rnm.lock_window_offset(rec, rec.errors(F_REF, strict=False)) == (None, None, 0)
    # a cycle with no defined error inside a window held locked; errors of the wrong length
    rec = rnm.Record(write_record(tmp_path / "q.events", [0.0] * 4, n=200, drop=(1, 90)))
    with pytest.raises(rnm.RnmError, match="no defined mean channel offset"):
        rnm.lock_window_offset(rec, rec.errors(F_REF, strict=False))
    rec = rnm.Record(write_record(tmp_path / "r.events", [0.0] * 4, n=200))
    err = rec.errors(F_REF, strict=False)
    for bad in (err[:-1], np.concatenate((err, [0.0]))):
        with pytest.raises(rnm.RnmError, match="one fewer"):
            rnm.lock_window_offset(rec, bad)
    # a lock column that is not 0 or 1
    rec = rnm.Record(write_record(tmp_path / "s.events", [0.0] * 4, n=200, lock=lambda k: 2 if k == 7 else 1))
    with pytest.raises(rnm.RnmError, match="other than 0 and 1"):
        rnm.lock_window_offset(rec, rec.errors(F_REF, strict=False))


def test_sources_hold_every_model_block_and_the_shared_pfd_reset():
    names = [p.name for p in rnm.sources()]
    assert names[0] == "rnm_pkg.sv"
    assert "pfd_reset_rnm.sv" in names and "pfd_rnm.sv" in names and "pll_rnm.sv" in names
    assert set(p.name for p in rnm.MODEL.glob("*.sv")) <= set(names)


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


def test_vco_delay_moves_the_channels_by_the_delay(product_exe, tmp_path):
    # +vco_delay_s=D starts the ring D later: the first edge of each channel comes D later (within the few ps that the
    # filter's start, read at a later instant, moves the ring's first cycles)
    first = {}
    for d in (0.0, 3e-9, 7.5e-9):
        rnm.run(product_exe, CASES / "typed_tt.txt", "cold", tmp_path / f"d{d:g}.csv",
                {"k": 37, "frac": 200, "mod": 1000, "cycles": 100, "vco_delay_s": d})
        first[d] = np.array([c[0] for c in rnm.record(tmp_path / f"d{d:g}.csv").ch])
    for d in (3e-9, 7.5e-9):
        assert np.allclose(first[d] - first[0.0], d, atol=20e-12)


@pytest.mark.parametrize("d", [-1e-9, 100e-9, 2e-7])
def test_vco_delay_out_of_range_fails(product_exe, tmp_path, d):
    with pytest.raises(rnm.RnmError):
        rnm.run(product_exe, CASES / "typed_tt.txt", "cold", tmp_path / "bad.csv",
                {"k": 37, "frac": 200, "mod": 1000, "cycles": 100, "vco_delay_s": d})


def test_step_run_refuses_a_vco_delay(step_exe, tmp_path):
    with pytest.raises(rnm.RnmError, match="vco_delay_s"):
        rnm.run(step_exe, CASES / "typed_tt.txt", "step", tmp_path / "s.csv",
                {"vctrl0_v": 0.9, "start_error_s": 0.0, "t_ref0_s": 6e-9, "t_rst_s": 8e-9, "cycles": 40,
                 "vco_delay_s": 1e-9})
