"""Tests of benches/loop/plot_lock.py: the title's bin and start codes (known answers, garbled inputs fail), the
default title of today's call, and a plot of a synthetic loop run (square waves with known channel offsets)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/loop"))
import plot_lock  # noqa: E402


def test_bin_text_known_answers_and_refusals():
    assert plot_lock.bin_text(9.3) == "9.3"
    assert plot_lock.bin_text(8) == "8"
    assert plot_lock.bin_text(32 / 3) == "10.67"
    assert plot_lock.bin_text(" 10 + 2/3 ") == "10 + 2/3"
    for bad in ("", "  ", True, -1.0, 0, float("nan"), None, [9.3]):
        with pytest.raises(plot_lock.PlotError):
            plot_lock.bin_text(bad)


def test_codes_text_in_order_and_refusals():
    assert plot_lock.codes_text({"cptrim": 9, "band": 7, "kvco": 2}) == "band 7, kvco 2, cptrim 9"
    assert plot_lock.codes_text({"band": np.int64(15), "kvco": 3, "cptrim": 0}) == "band 15, kvco 3, cptrim 0"
    for bad in ({"band": 7, "kvco": 2}, {"band": 7, "kvco": 2, "cptrim": 9, "x": 1},
                {"band": 16, "kvco": 2, "cptrim": 9}, {"band": 7, "kvco": 4, "cptrim": 9},
                {"band": 7, "kvco": 2, "cptrim": -1}, {"band": 7.0, "kvco": 2, "cptrim": 9},
                {"band": True, "kvco": 2, "cptrim": 9}, (7, 2, 9)):
        with pytest.raises(plot_lock.PlotError):
            plot_lock.codes_text(bad)


def test_title_of_todays_call_and_with_the_bin_and_codes():
    t = plot_lock.title("tt")
    assert t.splitlines()[0] == "ustapll loop, corner tt, N + alpha = 9.3, step 1/4"
    assert "model" in t.splitlines()[1]
    assert "model" not in plot_lock.title("tt", with_model=False)
    t = plot_lock.title("ss", "10 + 2/3", {"band": 7, "kvco": 2, "cptrim": 9})
    assert t.splitlines()[0] == ("ustapll loop, corner ss, N + alpha = 10 + 2/3, step 1/4; "
                                 "start codes band 7, kvco 2, cptrim 9")


class FakeRun:
    """A loop run: ref and four channels as square waves (ramps of 20 ps), channel k's edges k ps late."""

    def __init__(self, cycles=30, f_ref=1e8):
        dt = 5e-12
        self.time = np.arange(0, (cycles + 1.5) / f_ref, dt)
        self.cols = {"v(ref)": self.square(0.3e-9, f_ref), "v(vctrl)": 0.8 + 0.01 * np.exp(-self.time / 1e-7)}
        for k in range(4):
            self.cols[f"v(ch{k})"] = self.square(0.3e-9 + (50 + k) * 1e-12, f_ref)

    def square(self, t0, f_ref):
        ph = ((self.time - t0) * f_ref) % 1.0
        return np.where((self.time >= t0) & (ph < 0.5), 1.8, 0.0)

    def __getitem__(self, k):
        return self.cols[k]


@pytest.mark.parametrize("kw", [{}, {"speed_bin": 8, "codes": {"band": 3, "kvco": 2, "cptrim": 4},
                                     "run_label": "a label"}])
def test_plot_writes_a_picture_with_todays_call_and_the_new_inputs(tmp_path, kw):
    run = FakeRun()
    model = (np.arange(30) * 1e-8, np.full(30, 51.5e-12))
    png = tmp_path / "lock.png"
    plot_lock.plot(run, png, "tt", 0.2e-9, 1e8, 0.9, [f"v(ch{k})" for k in range(4)], model=model, **kw)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_refuses_an_empty_label_and_bad_codes(tmp_path):
    run = FakeRun()
    ch = [f"v(ch{k})" for k in range(4)]
    with pytest.raises(plot_lock.PlotError):
        plot_lock.plot(run, tmp_path / "a.png", "tt", 0.2e-9, 1e8, 0.9, ch, run_label=" ")
    with pytest.raises(plot_lock.PlotError):
        plot_lock.plot(run, tmp_path / "b.png", "tt", 0.2e-9, 1e8, 0.9, ch, codes={"band": 99, "kvco": 2,
                                                                                   "cptrim": 8})
    assert not (tmp_path / "a.png").exists() and not (tmp_path / "b.png").exists()
