"""Tests of the divider hold bench's measurements (benches/div/run_div.py: frozen_drift, freeze_sequence,
corner_header with a temperature)."""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll.blockmeas import BlockMeasError  # noqa: E402


def _load():
    spec = importlib.util.spec_from_file_location("run_div", ROOT / "benches" / "div" / "run_div.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


rd = _load()


def test_frozen_drift_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    v = 1.8 - 2e6 * t                      # a node leaking down 2 mV/ns from 1.8 V
    # window 10..60 ns: 100 mV; window 70..80 ns: 20 mV
    assert rd.frozen_drift(t, v, [(10e-9, 60e-9)]) == pytest.approx(0.1, rel=1e-6)
    assert rd.frozen_drift(t, v, [(70e-9, 80e-9)]) == pytest.approx(0.02, rel=1e-6)


def test_frozen_drift_worst_in_both_orders():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t < 50e-9, 0.0 + 1e6 * t, 1.8)   # rises 1 mV/ns to 50 ns, then flat
    w_a, w_b = (0.0, 40e-9), (60e-9, 90e-9)
    assert rd.frozen_drift(t, v, [w_a, w_b]) == pytest.approx(0.04, rel=1e-6)
    assert rd.frozen_drift(t, v, [w_b, w_a]) == pytest.approx(0.04, rel=1e-6)
    assert rd.frozen_drift(t, v, [w_b]) == pytest.approx(0.0, abs=1e-12)


def test_frozen_drift_bad_input_raises():
    t = np.linspace(0, 100e-9, 101)
    v = np.zeros_like(t)
    with pytest.raises(BlockMeasError):
        rd.frozen_drift(t, v, [])
    with pytest.raises(BlockMeasError):
        rd.frozen_drift(t, v, [(50e-9, 150e-9)])   # runs off the waveform
    with pytest.raises(BlockMeasError):
        rd.frozen_drift(t, v, [(60e-9, 50e-9)])    # end before start
    v[10] = math.nan
    with pytest.raises(BlockMeasError):
        rd.frozen_drift(t, v, [(0.0, 50e-9)])


def test_freeze_sequence():
    seq, runs = rd.freeze_sequence(400, 1.25e-9)
    assert seq[:2] == [9, 9]
    assert [seq[i0] for i0, _ in runs] == [4, 5, 6, 7]
    n = [i1 - i0 + 1 for i0, i1 in runs]
    assert n == [80, 16, 13, 11]                     # 400 ns of 4, 100 ns each of 5, 6, 7 at 0.8 GHz
    for (i0, i1) in runs:
        assert all(x == seq[i0] for x in seq[i0:i1 + 1])
        assert seq[i1 + 1] == seq[i1 + 2] == seq[i0] + 8   # cell 3 used again right after
    assert max(seq) == 15 and min(seq) == 4


def test_corner_header_with_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    h, vdd = rd.corner_header("ff", None, 125.0)
    txt = Path(h).read_text()
    assert vdd == 1.89 and ".temp 125" in txt and "parameters_fet_ff.spice" in txt
    with pytest.raises(SystemExit):
        rd.corner_header("ff", str(tmp_path / "given.spice"), 125.0)   # --temp with a given header
