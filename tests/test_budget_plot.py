"""Tests of the jitter budget's plot (benches/budget/budget.py: band_average and plot): known answers of the bins'
average on a flat spectrum and on a line, their sum against the band's integral, refusals, and a picture written."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
_spec = importlib.util.spec_from_file_location("budget_plot", ROOT / "benches" / "budget" / "budget.py")
budget = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(budget)
from ustapll import noisebudget as nb  # noqa: E402


def test_band_average_of_a_flat_spectrum_is_flat_over_the_band():
    f = np.linspace(1e3, 5e7, 4001)
    edges, dens = budget.band_average(f, np.full(f.size, 2e-30))
    assert edges[0] == pytest.approx(1e4) and edges[-1] == pytest.approx(5e7)
    assert len(dens) == int(np.ceil(20 * np.log10(5e7 / 1e4)))             # 74 bins of a twentieth of a decade
    assert np.allclose(dens, 2e-30, rtol=1e-9)


def test_band_average_keeps_a_lines_power_in_its_bin():
    f = np.arange(1, 8193) * 6103.515625                                    # a Welch grid at 100 MHz / 16384
    s = np.full(f.size, 1e-32)
    k = int(np.argmin(np.abs(f - 20e6)))
    s[k] = 1e-24                                                            # a line at 20 MHz
    edges, dens = budget.band_average(f, s)
    total = float(np.sum(dens * np.diff(edges)))
    assert total == pytest.approx(nb.integrate(f, s, 1e4, f[-1], cover=False), rel=1e-9)
    j = int(np.searchsorted(edges, f[k]) - 1)
    assert dens[j] == dens.max() and dens[j] > 100 * np.median(dens)        # the line is in its own bin
    assert dens[j] * (edges[j + 1] - edges[j]) == pytest.approx(1e-24 * 6103.5, rel=0.05)


def test_band_average_refuses_garbled_input():
    with pytest.raises(nb.BudgetError):
        budget.band_average([1e4, 1e5], [1e-30, -1e-30])
    with pytest.raises(budget.BenchError):
        budget.band_average([1e8, 1e9], [1e-30, 1e-30])                     # the grid misses the band


def test_plot_writes_a_picture(tmp_path):
    f = budget.GRID
    ring = nb.Source("ring", f, 1e-27 / (1 + (f / 1e6) ** 2))
    fq = np.arange(1, 8193) * 6103.515625
    quant = nb.Source("quant", fq, 1e-34 * (fq / 1e6) ** 2, sampled=True)
    png = tmp_path / "pn.png"
    budget.plot(png, [ring, quant], 1e9, "tt", "test", run_label="a label")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
