"""Tests of ustapll.wave: the wrdata reader and the edge finder."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

from ustapll.wave import (  # noqa: E402
    WaveColumnMissing,
    WaveError,
    WaveFileEmpty,
    WaveFileMissing,
    WaveFormatError,
    WaveTimeError,
    WaveValueError,
    find_edges,
    read_wrdata,
    read_wrdata_pairs,
)

CASES = ROOT / "tests" / "cases" / "meas"


# ---------------------------------------------------------------- reader


def test_reads_good_file():
    w = read_wrdata(CASES / "good.txt", ["v(a)", "i(vmeas)"])
    assert w.names == ["time", "v(a)", "v(b)", "i(vmeas)"]
    np.testing.assert_allclose(w.time, [0.0, 1e-10, 2e-10, 3e-10])
    np.testing.assert_allclose(w["v(a)"], [0.0, 0.9, 1.8, 1.8])
    np.testing.assert_allclose(w["v(b)"], [1.8, 0.9, 0.0, 0.0])  # columns not swapped
    np.testing.assert_allclose(w["I(VMEAS)"], -5e-3)  # case-insensitive
    np.testing.assert_allclose(w["b"], w["v(b)"])  # plain node name finds v(node)
    assert len(w) == 4


def test_reads_file_written_in_memory(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(x)\n 0 1\n 1e-9 2\n\n")  # a trailing blank line is harmless
    w = read_wrdata(p)
    np.testing.assert_allclose(w["v(x)"], [1.0, 2.0])


@pytest.mark.parametrize(
    "name, exc",
    [
        ("empty.txt", WaveFileEmpty),
        ("header_only.txt", WaveFileEmpty),
        ("truncated.txt", WaveFormatError),
        ("nonnumeric.txt", WaveFormatError),
        ("garbled_word.txt", WaveFormatError),
        ("time_backwards.txt", WaveTimeError),
        ("time_repeated.txt", WaveTimeError),
        ("nan_value.txt", WaveValueError),
        ("no_header.txt", WaveFormatError),
        ("no_singlescale.txt", WaveFormatError),
    ],
)
def test_bad_files_raise(name, exc):
    with pytest.raises(exc):
        read_wrdata(CASES / name)


def test_bad_file_messages_name_the_line():
    with pytest.raises(WaveFormatError, match=r"nonnumeric.txt:3: '9.0000x000e-01' is not a number"):
        read_wrdata(CASES / "nonnumeric.txt")
    with pytest.raises(WaveTimeError, match=r"time_backwards.txt:4:"):
        read_wrdata(CASES / "time_backwards.txt")
    with pytest.raises(WaveFormatError, match=r"truncated.txt:5: short row"):
        read_wrdata(CASES / "truncated.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveFileMissing):
        read_wrdata(tmp_path / "not_there.txt")


def test_missing_column_raises():
    with pytest.raises(WaveColumnMissing, match="i\\(vmeas\\)"):
        read_wrdata(CASES / "missing_column.txt", ["v(a)", "i(vmeas)"])
    w = read_wrdata(CASES / "missing_column.txt")
    with pytest.raises(WaveColumnMissing):
        w["v(ref)"]
    assert issubclass(WaveColumnMissing, WaveError)


def test_infinite_value_raises(tmp_path):
    p = tmp_path / "inf.txt"
    p.write_text(" time v(x)\n 0 1\n 1e-9 inf\n")
    with pytest.raises(WaveValueError):
        read_wrdata(p)


def test_long_row_raises(tmp_path):
    p = tmp_path / "long.txt"
    p.write_text(" time v(x)\n 0 1\n 1e-9 2 3\n")
    with pytest.raises(WaveFormatError, match="long row"):
        read_wrdata(p)


# ---------------------------------------------------------------- edges


def test_single_ramp_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    # 0.9 V is crossed half way up the ramp from 1 to 2; 0.45 V a quarter of the way.
    np.testing.assert_allclose(find_edges(t, v, 0.9, 0.2), [1.5])
    np.testing.assert_allclose(find_edges(t, v, 0.45, 0.2), [1.25])
    assert find_edges(t, v, 0.9, 0.2, "falling").size == 0


def _pulse_train(rises, falls, tr, vhi=1.8):
    """Piecewise-linear pulses: the mid-level crossings sit exactly at rises/falls."""
    tt, vv = [0.0], [0.0]
    for r, f in zip(rises, falls):
        tt += [r - tr / 2, r + tr / 2, f - tr / 2, f + tr / 2]
        vv += [0.0, vhi, vhi, 0.0]
    return np.array(tt), np.array(vv)


def test_rising_and_falling_are_not_confused():
    # 30% duty: rising edges at 1, 11, 21 ns; falling 3 ns later.
    rises = np.array([1.0, 11.0, 21.0]) * 1e-9
    falls = rises + 3e-9
    t, v = _pulse_train(rises, falls, 50e-12)
    np.testing.assert_allclose(find_edges(t, v, 0.9, 0.18, "rising"), rises, atol=1e-16)
    np.testing.assert_allclose(find_edges(t, v, 0.9, 0.18, "falling"), falls, atol=1e-16)


def test_hysteresis_suppresses_double_edges():
    # A slow ramp with a wiggle of +-20 mV riding on it: it crosses 0.9 V several times on the way up.
    t = np.linspace(0.0, 1e-9, 2001)
    v = 1.8 * t / 1e-9 + 0.02 * np.sin(2 * np.pi * t / 10e-12)
    raw = np.nonzero((v[:-1] < 0.9) & (v[1:] >= 0.9))[0]
    # with a band narrower than the wiggle every crossing counts; with 0.1 V only one edge is left
    assert find_edges(t, v, 0.9, 0.001).size == raw.size == 3
    edges = find_edges(t, v, 0.9, 0.1)
    assert edges.size == 1
    assert abs(edges[0] - 0.5e-9) < 15e-12
    # The edge is the last crossing of the threshold before the band's top is reached.
    i = raw[-1]
    assert t[i] <= edges[0] <= t[i + 1]


def test_noise_inside_the_band_gives_no_edges():
    t = np.linspace(0.0, 1e-9, 501)
    v = 0.9 + 0.04 * np.sin(2 * np.pi * t / 37e-12)  # stays within 0.9 +- 0.05
    assert find_edges(t, v, 0.9, 0.1, "rising").size == 0
    assert find_edges(t, v, 0.9, 0.1, "falling").size == 0


def test_signal_starting_high_has_no_leading_rising_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([1.8, 1.8, 0.0, 1.8, 1.8])
    np.testing.assert_allclose(find_edges(t, v, 0.9, 0.2), [2.5])
    np.testing.assert_allclose(find_edges(t, v, 0.9, 0.2, "falling"), [1.5])


def test_edge_finder_rejects_bad_arguments():
    t = np.array([0.0, 1.0])
    v = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        find_edges(t, v, 0.5, 0.0)
    with pytest.raises(ValueError):
        find_edges(t, v, 0.5, 0.1, "up")
    with pytest.raises(ValueError):
        find_edges(t, v[:1], 0.5, 0.1)


# ---------------------------------------------------------------- files without a header (read_wrdata_pairs)


def _write(tmp_path, name, body):
    p = tmp_path / name
    p.write_text(body)
    return p


GOOD_PAIRS = (" 0.000000e+00 0.0 0.000000e+00 -1.0e-03\n"
              " 1.000000e-12 0.9 1.000000e-12 -2.0e-03\n"
              " 2.000000e-12 1.8 2.000000e-12 -3.0e-03\n")


def test_read_wrdata_pairs_known_answer(tmp_path):
    t, s = read_wrdata_pairs(_write(tmp_path, "w.txt", GOOD_PAIRS), 2)
    np.testing.assert_array_equal(t, [0.0, 1e-12, 2e-12])
    np.testing.assert_array_equal(s[:, 0], [0.0, 0.9, 1.8])
    np.testing.assert_array_equal(s[:, 1], [-1e-3, -2e-3, -3e-3])  # columns not swapped, sign kept
    assert s.shape == (3, 2)


@pytest.mark.parametrize("body, exc, match", [
    ("", WaveFileEmpty, "empty"),
    ("\n\n", WaveFileEmpty, "empty"),
    (GOOD_PAIRS + " 3.0e-12 1.8 3.0e-12\n", WaveFormatError, "short row.*truncated"),
    (GOOD_PAIRS + " 3.0e-12 1.8 3.0e-12 -4e-3 5\n", WaveFormatError, "long row"),
    (GOOD_PAIRS.replace("0.9", "0.9x"), WaveFormatError, "'0.9x' is not a number"),
    (" time v(a) time i(v)\n" + GOOD_PAIRS, WaveFormatError, "not a number"),
    (GOOD_PAIRS.replace("0.9", "nan"), WaveValueError, "NaN"),
    (GOOD_PAIRS.replace("1.000000e-12 -2.0e-03", "1.500000e-12 -2.0e-03"), WaveFormatError, "time column 3"),
    (GOOD_PAIRS.replace("2.000000e-12", "0.500000e-12"), WaveTimeError, "does not increase"),
    (" 0 0.0 0 -1e-3\n", WaveFileEmpty, "one row"),
])
def test_read_wrdata_pairs_bad_files_raise(tmp_path, body, exc, match):
    with pytest.raises(exc, match=match):
        read_wrdata_pairs(_write(tmp_path, "bad.txt", body), 2)


def test_read_wrdata_pairs_missing_file_and_wrong_count(tmp_path):
    with pytest.raises(WaveFileMissing):
        read_wrdata_pairs(tmp_path / "none.txt", 2)
    with pytest.raises(WaveFormatError, match="4 values, 6 expected"):
        read_wrdata_pairs(_write(tmp_path, "w.txt", GOOD_PAIRS), 3)  # deck and analysis disagree
