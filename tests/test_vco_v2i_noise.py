"""Reading code of benches/vco/v2i_noise.py: the noise file, log-log interpolation, the filter's body and heads.

The inputs are small hand-written noise files in tests/cases/vco/ (wrdata layout of a noise1 plot, densities in
V/rtHz): at 1 MHz the filter body's copy carries 1 pA/rtHz, its head 0.1 pA/rtHz, the total 5 pA/rtHz.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "vco"))
import v2i_noise  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vco"
ALIAS = {"xtw0.rtw_body": "xv2i.xrf0.x0.rbody"}
OWNERS = {"xv2i.xrf0.x0.rbody": "xv2i.xrf0", "xv2i.xrf0.x0.rend1": "xv2i.xrf0"}


def test_body_and_heads_known_answer():
    f, cols = v2i_noise.read_noise_file(CASES / "v2i_noise_small.txt")
    assert "frequency" not in cols
    assert cols["onoise_spectrum"][1] == pytest.approx(25e-24)   # squared
    p = v2i_noise.split_filter(cols, ALIAS, OWNERS, ["xv2i.xrf0"], f, 1e6)
    assert p["body"] == pytest.approx(1e-24, rel=1e-6)
    assert p["heads"] == pytest.approx(1e-26, rel=1e-6)
    assert p["total"] == pytest.approx(25e-24, rel=1e-6)


def test_loglog_interpolation():
    f = np.array([1e5, 1e7])
    s = np.array([1e-20, 1e-24])
    assert v2i_noise.at(f, s, 1e6) == pytest.approx(1e-22, rel=1e-9)
    with pytest.raises(v2i_noise.NoiseError):
        v2i_noise.at(f, s, 1e8)
    with pytest.raises(v2i_noise.NoiseError):
        v2i_noise.at(f, np.array([1e-20, 0.0]), 1e6)


def test_a_missing_filter_element_fails():
    f, cols = v2i_noise.read_noise_file(CASES / "v2i_noise_small.txt")
    owners = dict(OWNERS, **{"xv2i.xrf1.x0.rbody": "xv2i.xrf1"})
    with pytest.raises(v2i_noise.NoiseError, match="xrf1"):
        v2i_noise.split_filter(cols, ALIAS, owners, ["xv2i.xrf0", "xv2i.xrf1"], f, 1e6)
    # without the alias the body's copy is not the body: the body is missing
    with pytest.raises(v2i_noise.NoiseError):
        v2i_noise.split_filter(cols, {}, OWNERS, ["xv2i.xrf0"], f, 1e6)


def test_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(v2i_noise.NoiseError):
        v2i_noise.read_noise_file(CASES / "v2i_noise_garbled.txt")
    with pytest.raises(v2i_noise.NoiseError):
        v2i_noise.read_noise_file(tmp_path / "none.txt")
    twice = tmp_path / "twice.txt"
    twice.write_text("frequency onoise_spectrum onoise_spectrum\n1e5 1e-12 1e-12\n1e6 1e-12 1e-12\n")
    with pytest.raises(v2i_noise.NoiseError):
        v2i_noise.read_noise_file(twice)
    no_total = tmp_path / "no_total.txt"
    no_total.write_text("frequency onoise_r.xtw0.rtw_body onoise_r.xv2i.xrf0.x0.rend1\n"
                        "1e5 1e-12 1e-13\n1e6 1e-12 1e-13\n1e7 1e-12 1e-13\n")
    f, cols = v2i_noise.read_noise_file(no_total)
    with pytest.raises(v2i_noise.NoiseError):
        v2i_noise.split_filter(cols, ALIAS, OWNERS, ["xv2i.xrf0"], f, 1e6)
