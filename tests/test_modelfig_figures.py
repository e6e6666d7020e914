"""Known-answer tests of the model's figures (python/ustapll/modelfig.py)."""
import math

import numpy as np
import pytest

from ustapll import modelfig as mf


def single_pole_db(f, fc):
    return 20 * np.log10(np.abs(1 / (1 + 1j * f / fc)))


def test_bandwidth_of_a_single_pole():
    f = np.logspace(5, 8, 300)
    bw, pk = mf.bandwidth_peaking(f, single_pole_db(f, 2e6))
    assert bw == pytest.approx(2e6, rel=0.01)        # a factor of 2 is far outside
    assert pk == pytest.approx(0.0, abs=0.02)


def test_peaking_of_a_second_order_response():
    # H = wn^2 / (s^2 + 2 zeta wn s + wn^2), zeta = 0.3: peak 1/(2 zeta sqrt(1 - zeta^2)) = 4.85 dB
    f = np.logspace(4, 8, 4000)
    wn, zeta = 2 * np.pi * 1e6, 0.3
    s = 2j * np.pi * f
    h = wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    bw, pk = mf.bandwidth_peaking(f, 20 * np.log10(np.abs(h)))
    assert pk == pytest.approx(20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta ** 2))), abs=0.02)
    # -3 dB: wn * sqrt(1 - 2 z^2 + sqrt(4 z^4 - 4 z^2 + 2))
    z2 = zeta ** 2
    assert bw == pytest.approx(1e6 * math.sqrt(1 - 2 * z2 + math.sqrt(4 * z2 ** 2 - 4 * z2 + 2)), rel=0.005)


def test_bandwidth_garbled_inputs_fail():
    f = np.logspace(5, 8, 30)
    with pytest.raises(mf.FigureError):
        mf.bandwidth_peaking(f[::-1], single_pole_db(f, 2e6))          # falling frequencies
    with pytest.raises(mf.FigureError):
        mf.bandwidth_peaking(f, np.zeros_like(f))                        # never falls through -3 dB
    bad = single_pole_db(f, 2e6)
    bad[3] = np.nan
    with pytest.raises(mf.FigureError):
        mf.bandwidth_peaking(f, bad)
    with pytest.raises(mf.FigureError):
        mf.bandwidth_peaking(f[:2], single_pole_db(f[:2], 2e6))


def test_tone_response_of_a_known_delay_and_gain():
    fs, f0, n = 1e8, 1e6, 2000
    t = np.arange(n) / fs
    phi = 100e-12 * np.sin(2 * np.pi * f0 * t)
    x = 0.5 * 100e-12 * np.sin(2 * np.pi * f0 * t - math.pi / 2)     # output: half, 90 degrees late
    h = mf.tone_response(t, x - phi, phi, f0)
    assert abs(h) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(np.angle(h)) == pytest.approx(-90, abs=0.2)
    with pytest.raises(mf.FigureError):
        mf.tone_response(t, x - phi, np.zeros(n), f0)                  # no modulation


def test_psd_of_white_noise_has_its_level():
    rng = np.random.default_rng(1)
    fs, sigma = 1e8, 1e-3
    x = rng.normal(0, sigma, 1 << 16)
    f, s = mf.psd(x, fs)
    level = np.median(s[100:-100]) / math.log(2)     # median of a chi-square(2) spectrum is ln2 x mean
    assert level == pytest.approx(2 * sigma ** 2 / fs, rel=0.05)


def test_inband_ratio_of_flat_spectra_in_both_orders():
    f = np.linspace(0, 5e7, 1001)
    a, b = np.full(f.size, 4e-12), np.full(f.size, 1e-12)
    assert mf.inband_ratio_db(f, a, b, 1e5, 2e6) == pytest.approx(10 * math.log10(4), abs=1e-9)
    assert mf.inband_ratio_db(f, b, a, 1e5, 2e6) == pytest.approx(-10 * math.log10(4), abs=1e-9)
    with pytest.raises(mf.FigureError):
        mf.inband_ratio_db(f, a, b, 2e6, 1e5)
    with pytest.raises(mf.FigureError):
        mf.inband_ratio_db(f, a, b[:-1], 1e5, 2e6)


def test_spur_of_a_known_tone_and_the_larger_of_two_in_both_orders():
    fs, n = 1e8, 1 << 14
    k = np.arange(n)
    beta = 2e-3                              # rad: sideband (beta/2)^2 -> -60 dBc
    tone = beta * np.cos(2 * np.pi * 12.345e6 * k / fs)
    dbc, fsp = mf.largest_spur_dbc(tone, fs, 1e5)
    assert dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.2)
    assert fsp == pytest.approx(12.345e6, abs=2 * fs / n)
    small = 0.2 * beta * np.cos(2 * np.pi * 30.1e6 * k / fs)
    for x in (tone + small, 0.2 * tone + small / 0.2):
        dbc, fsp = mf.largest_spur_dbc(x, fs, 1e5)
        assert dbc == pytest.approx(20 * math.log10(beta / 2), abs=0.2)
    assert mf.largest_spur_dbc(tone + small, fs, 1e5)[1] == pytest.approx(12.345e6, abs=2 * fs / n)
    assert mf.largest_spur_dbc(0.2 * tone + small / 0.2, fs, 1e5)[1] == pytest.approx(30.1e6, abs=2 * fs / n)
    with pytest.raises(mf.FigureError):
        mf.largest_spur_dbc(tone[:10], fs, 1e5)
    bad = tone.copy()
    bad[5] = np.inf
    with pytest.raises(mf.FigureError):
        mf.largest_spur_dbc(bad, fs, 1e5)
