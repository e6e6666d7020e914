"""The model bench's runs side by side (benches/model/model.py: bench_runs, run_side_by_side): every run once,
each with files of its own, at most `jobs` at a time, the figures under each run's key whatever the order they
end in; two runs on one output and a failed run fail the bench. The runs here are a stand-in for rnm.run (no
model is built); tests/test_rnm_runner.py runs the model itself side by side."""
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import model as bench  # noqa: E402


def test_bench_runs_are_the_43_with_files_of_their_own(tmp_path):
    runs = bench.bench_runs(tmp_path, tmp_path / "tones.txt")
    keys = [r[0] for r in runs]
    release = [("release", f"{b[0]}/{ps}") for b in bench.BINS for ps in (0, 1250, 2500, 3750, 5000, 6250, 7500, 8750)]
    assert sorted(keys) == sorted([(s, b[0]) for s in ("cold", "resp") for b in bench.BINS]
                                  + [("qn", q[0]) for q in bench.QN_RUNS + (bench.SPUR_RUN,)] + release)
    outs = [r[2] for r in runs]
    assert len({o.with_suffix("") for o in outs}) == 43 and all(o.parent == tmp_path for o in outs)
    # the longest first, the release-phase sweep last (after the cold runs, whose keys and order stay)
    assert [r[0][0] for r in runs] == ["resp"] * 4 + ["qn"] * 3 + ["cold"] * 4 + ["release"] * 32
    assert keys[-32:] == release
    assert tmp_path / "resp_9p3.csv" in outs and tmp_path / "cold_9p3.csv" in outs     # the jitter's bin
    cold8 = dict((r[0], r) for r in runs)[("cold", "8")]
    assert cold8[1] == "cold" and cold8[3] == {"k": 32, "frac": 0, "mod": 1, "quarter": 1, "cycles": 4300}
    cold93 = dict((r[0], r) for r in runs)[("cold", "9.3")]
    assert cold93[3] == {"k": 37, "frac": 200, "mod": 1000, "quarter": 1, "cycles": 4300}
    # the release runs: cold at each bin's words, the ring delayed by k x 1.25 ns (eight over one 10 ns period)
    by_key = dict((r[0], r) for r in runs)
    r = by_key[("release", "10+2/3/3750")]
    assert r[1] == "cold" and r[2] == tmp_path / "release_10p2_3_d3750ps.csv"
    assert r[3] == {"k": 42, "frac": 2, "mod": 3, "quarter": 1, "cycles": 4300, "vco_delay_s": "3.750000e-09"}
    assert by_key[("release", "8/0")][3]["vco_delay_s"] == "0.000000e+00"
    assert by_key[("release", "8/8750")][3]["vco_delay_s"] == "8.750000e-09"
    assert bench.RELEASE_PHASES * bench.RELEASE_STEP_S == pytest.approx(10e-9, rel=1e-12)


class FakeRun:
    """Stands in for rnm.run: sleeps a little (the later-listed runs less, so they end first), writes its csv and
    returns figures made from its plusargs; counts the runs in flight."""

    def __init__(self, fail_on=None):
        self.lock = threading.Lock()
        self.now = self.most = 0
        self.fail_on = fail_on

    def __call__(self, exe, params, scenario, out_csv, plusargs):
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)
        try:
            time.sleep(0.02 + 0.01 * (9 - int(plusargs["n"])))
            if plusargs["n"] == self.fail_on:
                raise bench.rnm.RnmError(f"run {plusargs['n']} failed")
            Path(out_csv).write_text(f"{scenario} {plusargs['n']}\n")
            return {"n": float(plusargs["n"]), "scenario": scenario}
        finally:
            with self.lock:
                self.now -= 1


def fake_runs(folder, n=9):
    return [(("r", i), "cold", folder / f"r{i}.csv", {"n": i}) for i in range(n)]


@pytest.mark.parametrize("jobs", [1, 2, 4])
def test_runs_side_by_side_give_every_run_its_figures(tmp_path, jobs):
    fake = FakeRun()
    got = bench.run_side_by_side("exe", "params", fake_runs(tmp_path), jobs, run=fake)
    assert got == {("r", i): {"n": float(i), "scenario": "cold"} for i in range(9)}
    assert fake.most <= jobs and (jobs == 1 or fake.most > 1)
    assert all((tmp_path / f"r{i}.csv").read_text() == f"cold {i}\n" for i in range(9))


def test_two_runs_on_one_output_fail(tmp_path):
    runs = fake_runs(tmp_path, 3)
    runs[2] = (("r", 2), "cold", tmp_path / "r0.log", {"n": 2})     # r0.log would be both runs' log
    with pytest.raises(bench.BenchError, match="same csv"):
        bench.run_side_by_side("exe", "params", runs, 4, run=FakeRun())
    runs = fake_runs(tmp_path, 3) + [fake_runs(tmp_path, 3)[1]]
    with pytest.raises(bench.BenchError):
        bench.run_side_by_side("exe", "params", runs, 4, run=FakeRun())
    with pytest.raises(bench.BenchError, match="jobs"):
        bench.run_side_by_side("exe", "params", fake_runs(tmp_path, 3), 0, run=FakeRun())


def test_a_failed_run_fails_the_bench(tmp_path):
    with pytest.raises(bench.rnm.RnmError, match="run 5 failed"):
        bench.run_side_by_side("exe", "params", fake_runs(tmp_path), 4, run=FakeRun(fail_on=5))


# ---- the linear loop of a resp run (linear_params: python/ustapll/linloop.py's builder)

def resp_values():
    import test_linloop as tl
    return tl.values()


def test_linear_params_from_a_resp_run():
    p = resp_values()
    up, dn = 10.6e-6 * (1 + 0.02 / 3), 10.6e-6 * (1.01 - 0.01)
    resp = {"kvco_end_hz_per_v": 209e6, "cptrim": 9, "vcp_end_v": 0.8, "i_up_end_a": up, "i_dn_end_a": dn}
    lp = bench.linear_params(p, resp, 28 / 3)
    assert lp.i_pump_a == pytest.approx(4 * 0.5 * (up + dn), rel=1e-12)
    assert lp.kvco_hz_per_v == 209e6 and lp.n_div == pytest.approx(28 / 3)
    # a missing figure, or a model current that the builder does not reproduce (half, twice), fails
    for key in resp:
        bad = dict(resp)
        del bad[key]
        with pytest.raises(bench.BenchError):
            bench.linear_params(p, bad, 28 / 3)
    for k in (0.5, 2.0):
        with pytest.raises(bench.BenchError, match="slice current"):
            bench.linear_params(p, dict(resp, i_up_end_a=k * up, i_dn_end_a=k * dn), 28 / 3)
    with pytest.raises(bench.BenchError):
        bench.linear_params(p, dict(resp, kvco_end_hz_per_v=float("nan")), 28 / 3)


# ---- the logic's lock through a run (lock_held)

class LockRecord:
    def __init__(self, lock):
        self.lock = lock
        self.k = list(range(len(lock)))


def test_lock_held_known_answers():
    held = [0] * 30 + [1] * 70
    assert bench.lock_held(LockRecord(held), 35, "t") == 30
    # lock after the start edge, a drop after it rose (early or late in the run), no lock, no column: each fails
    with pytest.raises(bench.BenchError, match="not before edge 30"):
        bench.lock_held(LockRecord(held), 30, "t")
    for k_drop in (31, 99):
        bad = list(held)
        bad[k_drop] = 0
        with pytest.raises(bench.BenchError, match=f"fell at reference edge {k_drop}"):
            bench.lock_held(LockRecord(bad), 35, "t")
    with pytest.raises(bench.BenchError, match="never"):
        bench.lock_held(LockRecord([0] * 100), 35, "t")
    with pytest.raises(bench.BenchError, match="no lock column"):
        bench.lock_held(LockRecord([]), 35, "t")


# ---- the release-phase sweep's figures (release_figures)

def write_release_record(path, offset, lock_from, n=100, channels=4):
    """A model record: reference edges every 10 ns, the first `channels` channels `offset` after them, the logic's
    lock from edge lock_from on (None: never)."""
    lines = ["X 2.0e-08"]
    for k in range(n + 1):
        t = 5e-9 + k * 1e-8
        lock = int(lock_from is not None and k >= lock_from)
        lines.append(f"R {k} {t:.16e} 0.9 {9.3e8 * t:.15e} {lock}")
        lines += [f"C {c} {t + offset:.16e}" for c in range(channels)]
    path.with_suffix(".events").write_text("\n".join(lines) + "\n")


def test_release_figures_print_each_run_in_order(tmp_path, capsys):
    got, outs, want = {}, {}, []
    for i, (name, *_) in enumerate(bench.BINS):
        for j, d in enumerate(bench.RELEASE_DELAYS_S):
            key = ("release", f"{name}/{int(round(d * 1e12))}")
            out = tmp_path / f"r{i}_{j}.csv"
            never = (i, j) == (2, 5)
            # unequal offsets, the sign alternating: the figure is the magnitude
            off = (-1) ** j * (10 + 10 * i + j) * 1e-12
            write_release_record(out, off, None if never else 20)
            outs[key] = out
            got[key] = {"assertion_failures": float(i == 1 and j == 3), "band": 7.0, "cptrim": 5.0, "cal_done": 1.0,
                        "cal_fail": 0.0, "cold_start_locked": float(not never), "end_phase_error_ps": off * 1e12}
            want.append((int(not never), None if never else abs(off) * 1e12))
    failures = bench.release_figures(got, outs, 1e8)
    assert failures == 1
    lines = [ln for ln in capsys.readouterr().out.splitlines() if not ln.startswith("note:")]
    expect = []
    for locked, off in want:
        expect.append(f"release_locked = {locked}")
        if off is not None:
            expect.append(f"release_lock_offset_ps = {off:.2f}")
    assert lines == expect
    k = lines.index("release_locked = 0")
    assert lines[k + 1].startswith("release_locked = ")                  # no offset for the run never locked


def test_release_figures_fail_on_an_undefined_offset_under_lock(tmp_path):
    got, outs = {}, {}
    for i, (name, *_) in enumerate(bench.BINS):
        for j, d in enumerate(bench.RELEASE_DELAYS_S):
            key = ("release", f"{name}/{int(round(d * 1e12))}")
            out = tmp_path / f"r{i}_{j}.csv"
            # one run with channel 3 silent: no defined mean offset while the logic shows lock
            write_release_record(out, 0.0, 20, channels=3 if (i, j) == (0, 1) else 4)
            outs[key] = out
            got[key] = {"assertion_failures": 0.0, "band": 7.0, "cptrim": 5.0, "cal_done": 1.0, "cal_fail": 0.0,
                        "cold_start_locked": 1.0, "end_phase_error_ps": 0.0}
    with pytest.raises(bench.BenchError, match="ring delayed 1.25 ns"):
        bench.release_figures(got, outs, 1e8)
