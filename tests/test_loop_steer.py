"""Tests of the loop bench's steered runs (benches/loop/loop.py): SteeredRun (ngspice in pipe mode, on a small RC
deck of tests/cases/loop/steer_rc.sp, against the same deck in batch mode), the main run's stop rule (stop_here)
and the lock criterion on a check's waveform file (lock_so_far, on waveforms written here). The RC runs take about
a second of ngspice; nothing of the loop deck is simulated."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll import wave  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop"


from benchload import load as _load  # noqa: E402


loop = _load("loop_bench_steer", ROOT / "benches" / "loop" / "loop.py")


# ---------------------------------------------------------------- SteeredRun on a small deck

def _deck(tmp_path, name="steer_rc.sp"):
    shutil.copy(CASES / name, tmp_path / name)
    return tmp_path / name


def test_stop_and_resume_give_the_batch_runs_waveform(tmp_path):
    deck = _deck(tmp_path)
    with loop.SteeredRun(deck, tmp_path / "steer.log") as sp:
        sp.command("stop when time > 200n\nrun")
        sp.command("wrdata part.txt v(out)")
        sp.command("delete all\nstop when time > 500n\nresume")
        sp.command("delete all\nresume")
        sp.command("wrdata steered.txt v(out)")
        text = sp.command("rusage all")
    assert "Total analysis time" in text
    part = np.loadtxt(tmp_path / "part.txt", skiprows=1)
    assert 200e-9 < part[-1, 0] < 201e-9                        # stopped just past 200 ns
    batch = tmp_path / "batch"
    batch.mkdir()
    (batch / "b.sp").write_text((CASES / "steer_rc.sp").read_text().replace(
        ".end\n", ".control\nrun\nwrdata batch.txt v(out)\n.endc\n.end\n"))
    subprocess.run(["ngspice", "-b", "b.sp"], cwd=batch, check=True, stdout=subprocess.DEVNULL,
                   stderr=subprocess.DEVNULL)
    a, b = (np.loadtxt(p, skiprows=1) for p in (tmp_path / "steered.txt", batch / "batch.txt"))
    assert a.shape == b.shape and a[-1, 0] == pytest.approx(1e-6)
    assert np.array_equal(a, b)                                  # the same steps and values


def test_an_error_line_fails(tmp_path):
    deck = _deck(tmp_path)
    with pytest.raises(loop.BenchError, match="ngspice failed"):
        with loop.SteeredRun(deck, tmp_path / "steer.log") as sp:
            sp.command("wrdata x.txt v(nosuchnode)")        # no vector of that name before a run


def test_an_ngspice_that_ends_early_fails(tmp_path):
    deck = _deck(tmp_path)
    with pytest.raises(loop.BenchError, match="ended before"):
        with loop.SteeredRun(deck, tmp_path / "steer.log") as sp:
            sp.command("quit")


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(loop.BenchError):
        with loop.SteeredRun(tmp_path / "absent.sp", tmp_path / "steer.log") as sp:
            sp.command("run")


# ---------------------------------------------------------------- the stop rule

@pytest.mark.parametrize("n, locked, stop", [
    (51, True, False),            # locked, but fewer than the least count
    (52, True, True),             # the least count, locked
    (52, False, False),
    (80, False, False),
    (109, False, False),
    (110, False, True),           # the most: stop, locked or not
    (110, True, True),
])
def test_stop_here(n, locked, stop):
    assert loop.stop_here(n, locked, 52, 110) is stop


@pytest.mark.parametrize("n, locked, ready, stop", [
    (60, True, False, False),     # locked, but the comparison cannot be made yet: run on
    (60, True, True, True),
    (110, True, False, True),     # the most: stop, ready or not
    (110, False, False, True),
])
def test_stop_here_waits_for_the_comparison(n, locked, ready, stop):
    asked = []

    def settled():
        asked.append(n)
        return ready
    assert loop.stop_here(n, locked, 52, 110, settled) is stop
    # asked only where it decides: locked, within the bounds
    assert asked == ([n] if locked and n < 110 else [])


def test_stop_here_asks_nothing_before_lock():
    def settled():
        raise AssertionError("asked before the lock criterion held")
    assert loop.stop_here(60, False, 52, 110, settled) is False
    assert loop.stop_here(51, True, 52, 110, settled) is False


@pytest.mark.parametrize("lo, hi", [(0, 110), (60, 52), (-1, 5)])
def test_stop_here_bad_bounds(lo, hi):
    with pytest.raises(loop.BenchError):
        loop.stop_here(60, True, lo, hi)


def test_the_least_count_is_what_the_comparison_needs():
    # the reset periods, the 40-cycle hold and the 10 cycles of the centred mean (compare_from_start's minimum)
    assert loop.CYCLES_MIN == 2 + 40 + 10 == 52
    assert loop.CYCLES_MAX == 110


# ---------------------------------------------------------------- the lock criterion on a check's file

VDD = 1.8
T_REF = 10e-9
T_REF0 = 5e-9


def _square(t, edges, width, rise=20e-12):
    """A 0 / VDD waveform on grid t with rising edges at `edges` (mid-swing), each high for `width`."""
    knots = np.column_stack([edges - rise / 2, edges + rise / 2, edges + width - rise / 2,
                             edges + width + rise / 2]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], len(edges))
    return np.interp(t, knots, levels, left=0.0, right=0.0)


def _check_file(path, cycles, lag_of_cycle, f_out=930e6, drop=None):
    t = np.arange(0.0, T_REF0 + (cycles + 0.3) * T_REF, 10e-12)
    ref_edges = T_REF0 + T_REF * np.arange(cycles + 1)
    cols = {"v(ref)": _square(t, ref_edges, T_REF / 2)}
    for j in range(4):              # each channel lags the reference edge by the cycle's lag, +-1 ps by channel
        lags = np.array([lag_of_cycle(k) for k in range(cycles + 1)]) + (j - 1.5) * 1e-12
        cols[f"v(xcore.ch{j})"] = _square(t, ref_edges + lags, 2e-9)
    cols["v(clk_out)"] = _square(t, np.arange(0.2e-9, t[-1] - 1e-9, 1 / f_out), 0.5 / f_out)
    cols["v(vctrl)"] = np.full_like(t, 0.9)     # read by the stop rule's comparison check, not by the lock criterion
    names = [n for n in loop.CHECK.split() if n != drop]
    with open(path, "w") as f:
        f.write(" ".join(["time"] + names) + "\n")
        np.savetxt(f, np.column_stack([t] + [cols[n] for n in names]), fmt="%.9e")
    return path


def test_lock_so_far_known_answer(tmp_path):
    # a steady 25 ps lag at 930 MHz: 50 cycles measured, the hold mean +25 ps, halves equal, locked
    path = _check_file(tmp_path / "c.txt", 50, lambda k: 25e-12)
    n, lock = loop.lock_so_far(path, VDD, T_REF0 - 0.25 * T_REF)
    assert n == 50
    assert lock.mean_error == pytest.approx(25e-12, abs=0.5e-12)
    assert abs(lock.half_difference) < 0.5e-12
    assert lock.f_vco == pytest.approx(930e6, rel=1e-4)
    assert lock.locked


@pytest.mark.parametrize("first, second, locked", [(60e-12, 20e-12, False), (20e-12, 60e-12, False),
                                                   (30e-12, 45e-12, True), (45e-12, 30e-12, True)])
def test_lock_so_far_halves_in_both_orders(tmp_path, first, second, locked):
    # the last 40 cycles: 20 at `first`, then 20 at `second`; 40 ps apart fails the 30 ps drift, 15 ps passes
    path = _check_file(tmp_path / "c.txt", 60, lambda k: first if k < 40 else second)
    n, lock = loop.lock_so_far(path, VDD, T_REF0 - 0.25 * T_REF)
    assert n == 60
    assert lock.half_difference == pytest.approx(second - first, abs=0.5e-12)
    assert lock.locked is locked


def test_lock_so_far_off_frequency_is_no_lock(tmp_path):
    path = _check_file(tmp_path / "c.txt", 50, lambda k: 25e-12, f_out=935e6)     # 0.54 % off
    _, lock = loop.lock_so_far(path, VDD, T_REF0 - 0.25 * T_REF)
    assert not lock.locked and not lock.freq_ok


def test_lock_so_far_before_the_hold_gives_no_verdict(tmp_path):
    path = _check_file(tmp_path / "c.txt", 30, lambda k: 25e-12)
    assert loop.lock_so_far(path, VDD, T_REF0 - 0.25 * T_REF) == (30, None)


def test_lock_so_far_missing_column_or_file_fails(tmp_path):
    path = _check_file(tmp_path / "c.txt", 50, lambda k: 25e-12, drop="v(xcore.ch2)")
    with pytest.raises(wave.WaveError):
        loop.lock_so_far(path, VDD, T_REF0 - 0.25 * T_REF)
    with pytest.raises(wave.WaveError):
        loop.lock_so_far(tmp_path / "absent.txt", VDD, T_REF0 - 0.25 * T_REF)


# ---------------------------------------------------------------- a halt's report against a failure

HALT = ["24 : condition met: stop  when time > 5.26121e-07\n", "doAnalyses: Too many iterations without convergence\n",
        "\n", "run simulation interrupted\n"]


def test_a_halt_at_the_stop_condition_is_no_error():
    assert loop.spice_errors(HALT) == []
    assert loop.spice_errors([HALT[0], "doAnalyses: pause requested\n", HALT[3]]) == []
    assert loop.spice_errors(["24: condition met: stop  when time > 5.26121e-07\n"] + HALT[1:]) == []  # as the loop deck printed it


def test_a_non_convergence_without_a_halt_fails():
    assert loop.spice_errors(HALT[1:2] + ["run simulation(s) aborted\n"]) != []
    assert loop.spice_errors(HALT[1:]) == [HALT[1]]                       # no stop condition met before it


def test_an_aborted_run_fails_even_after_a_stop_condition():
    lines = HALT[:2] + ["run simulation(s) aborted\n"]
    assert HALT[1] in loop.spice_errors(lines)
    # and an error line elsewhere in a halted run's output still fails it
    assert loop.spice_errors(HALT + ["Error: no such vector v(x)\n"]) == ["Error: no such vector v(x)\n"]


# ---------------------------------------------------------------- the stop rule's comparison check

def _ready(tmp_path, monkeypatch, compare):
    """comparison_ready on a 60-cycle check file with the model's run and the VCO line replaced: `compare` stands in
    for compare_from_start; returns (the answer, what the model run was given)."""
    path = _check_file(tmp_path / "c.txt", 60, lambda k: 25e-12)
    given = {}

    def model_step(folder, model, tag, vctrl, line, transient, t_ref0, t_fall0, start_error):
        given.update(tag=tag, vctrl=vctrl, line=line, start_error=start_error)
        return np.zeros(loop.MODEL_CYCLES), np.zeros(loop.MODEL_CYCLES), {}
    monkeypatch.setattr(loop, "run_model_step", model_step)
    monkeypatch.setattr(loop.startpoint, "loop_kvco", lambda *a: (200e6, 930e6, 0.9))
    monkeypatch.setattr(loop, "compare_from_start", compare)
    return loop.comparison_ready(path, tmp_path, ("p", "exe"), VDD, T_REF0, 0.91, (0.0, 0.0), 0.0), given


def test_comparison_ready_runs_the_model_from_the_run_so_far(tmp_path, monkeypatch):
    seen = {}

    def compare(e_tran, e_model, hold):
        seen.update(n=e_tran.size, hold=hold)
        return {}
    ok, given = _ready(tmp_path, monkeypatch, compare)
    assert ok is True
    assert seen == {"n": 60, "hold": loop.HOLD_CYCLES}
    assert given["tag"] == "step_check" and given["vctrl"] == 0.91 and given["line"] == (200e6, 930e6, 0.9)
    assert given["start_error"] == pytest.approx(25e-12, abs=0.5e-12)


def test_comparison_ready_false_while_not_settled(tmp_path, monkeypatch):
    def compare(e_tran, e_model, hold):
        raise loop.loopmeas.NotSettled("the 10-cycle average is 50 ps from the final value")
    ok, _ = _ready(tmp_path, monkeypatch, compare)
    assert ok is False


def test_comparison_ready_stops_when_the_check_fails(tmp_path, monkeypatch, capsys):
    def compare(e_tran, e_model, hold):
        raise loop.BenchError("the comparison needs more cycles")
    ok, _ = _ready(tmp_path, monkeypatch, compare)
    assert ok is True and "the stop rule's comparison check failed" in capsys.readouterr().out


def test_comparison_ready_missing_check_file_stops(tmp_path, capsys):
    ok = loop.comparison_ready(tmp_path / "none.txt", tmp_path, ("p", "exe"), VDD, T_REF0, 0.9, (0.0, 0.0), 0.0)
    assert ok is True and "the stop rule's comparison check failed" in capsys.readouterr().out
