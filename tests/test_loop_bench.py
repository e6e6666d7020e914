"""Tests of the loop bench's own choices (benches/loop/loop.py, benches/loop/start.py): the start point that it picks
from the VCO scan, the sign of the start phase error, and the start's register writes and initial conditions."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = _load("loop_bench", ROOT / "benches" / "loop" / "loop.py")
start = _load("loop_start", ROOT / "benches" / "loop" / "start.py")


def test_pick_start_nearest_in_both_orders():
    a = {(5, 0b010): 927.4e6, (6, 0b001): 931.0e6, (4, 0b100): 960.0e6}
    assert loop.pick_start(a) == (6, 0b001)
    b = dict(reversed(list(a.items())))
    assert loop.pick_start(b) == (6, 0b001)
    # the nearer point below 930 MHz wins over one above it, and the other way round
    assert loop.pick_start({(5, 2): 929.0e6, (6, 2): 932.0e6}) == (5, 2)
    assert loop.pick_start({(6, 2): 932.0e6, (5, 2): 926.0e6}) == (6, 2)


def test_pick_start_tie_takes_the_lower_band():
    assert loop.pick_start({(7, 1): 931.0e6, (6, 4): 929.0e6}) == (6, 4)
    assert loop.pick_start({(6, 4): 929.0e6, (7, 1): 931.0e6}) == (6, 4)


def test_pick_start_empty_fails():
    with pytest.raises(loop.BenchError):
        loop.pick_start({})


def test_start_error_sign():
    assert loop.start_error_sign(935e6) == -1.0     # fast VCO: channels start early
    assert loop.start_error_sign(925e6) == 1.0      # slow VCO: channels start late
    for bad in (0.0, -930e6, float("nan")):
        with pytest.raises(loop.BenchError):
            loop.start_error_sign(bad)


def test_writes_put_the_preset_code_first_and_restart_last():
    w = start.writes(band=5, preset_code=0b100)
    assert w[0] == (0x8, 0b100)
    assert w[1] == (0x6, 5 | (start.RESET["kvco"] << 4))
    assert len(w) == 3
    assert w[-1][0] == 0x5 and w[-1][1] & 0x80 and w[-1][1] & 0x08 and w[-1][1] & 0x01
    assert start.RELEASE_CYCLES == 1 + len(w) + start.PRESET_CYCLES + 2
    # the restart (write n at cycle n, acted on at that cycle's falling edge) comes before the reset's own preset
    # count ends, at the PRESET_CYCLES-th falling edge after reset
    assert len(w) < start.PRESET_CYCLES
    for bad in (0b011, 0, 0b1000):
        with pytest.raises(ValueError):
            start.writes(band=5, preset_code=bad)
    with pytest.raises(ValueError):
        start.writes(band=16, preset_code=0b010)


def test_preset_voltage_taps():
    assert start.preset_voltage(1.8, 0b001) == pytest.approx(0.75)
    assert start.preset_voltage(1.8, 0b010) == pytest.approx(0.90)
    assert start.preset_voltage(1.8, 0b100) == pytest.approx(1.05)
    with pytest.raises(ValueError):
        start.preset_voltage(1.8, 0b110)


def test_initial_conditions_line():
    line = start.initial_conditions({"xcore.cp": 0.9061, "vctrl": 0.9}, "xcore.xvco.xring.a0")
    assert line == ".ic v(vctrl)=0.9 v(xcore.cp)=0.9061 v(xcore.xvco.xring.a0)=0"
    assert start.initial_conditions({"a": 1.0}, "") == ".ic v(a)=1"
    with pytest.raises(ValueError):
        start.initial_conditions({}, "")


def test_start_sign_is_the_fastest_one():
    assert loop.start_sign(5.6e-9, 935e6) == -1.0
    assert loop.start_sign(-5.6e-9, 925e6) == 1.0
    assert loop.start_sign(2.0e-9, 935e6) == -1.0
    assert loop.start_sign(-2.0e-9, 925e6) == 1.0
    with pytest.raises(loop.BenchError):
        loop.start_sign(10.5e-9, 930e6)


def test_step_parts_and_reference_edges():
    assert loop.step_parts(3.0e-9) == 1
    assert loop.step_parts(-3.9e-9) == 1
    assert loop.step_parts(-4.1e-9) == 2
    assert loop.step_parts(-8.5e-9) == 3
    # the rising edges of ref are the source's falling edges (an inverter follows): parse the PWL back
    for step in (-8.5e-9, -2e-9, 6e-9):
        text = loop.reference_pwl(1.8, 2e-9, 12, step, 5)
        vals = [float(x) for x in text[4:-1].split()]
        pts = list(zip(vals[0::2], vals[1::2]))
        falls = [t0 for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 > 0.9 >= v1]
        periods = [b - a for a, b in zip(falls, falls[1:])]
        assert min(periods) >= 6e-9 - 1e-15
        # before the step cycle the edges are unshifted; from the last part on they are shifted by the whole step
        assert falls[4] == pytest.approx(2e-9 + 4 * loop.T_REF - 50e-12, abs=1e-13)
        assert falls[11] - falls[0] == pytest.approx(11 * loop.T_REF + step, abs=1e-13)
        assert len(falls) == 13


def test_choose_start_grows_with_the_frequency_error():
    # the linear loop (tt Kvco): 1 MHz fast wants the smallest early start, 4.5 MHz fast a larger one
    e_small, t_small = loop.choose_start(-1.0, 285e6, 1e6)
    e_large, t_large = loop.choose_start(-1.0, 285e6, 4.5e6)
    assert e_small == pytest.approx(-1.3e-9)
    assert abs(e_large) > 2.0e-9
    assert t_small is not None and t_large is not None and t_small < 0.6e-6
    # the sign is kept as given
    e_pos, _ = loop.choose_start(1.0, 285e6, -1e6)
    assert e_pos > 0
    with pytest.raises(loop.BenchError):
        loop.choose_start(0.5, 285e6, 0.0)


def test_settle_cycles_bounds():
    assert loop.settle_cycles(None) == loop.SETTLE_CYCLES_MAX
    assert loop.settle_cycles(100e-9) == loop.SETTLE_CYCLES
    assert loop.settle_cycles(0.5e-6) == 65
    assert loop.settle_cycles(5e-6) == loop.SETTLE_CYCLES_MAX


def test_start_kvco_from_the_outer_taps():
    f = {(5, 0b001): 888.44e6, (5, 0b010): 927.79e6, (5, 0b100): 971.15e6}
    v = {(5, 0b001): 0.761, (5, 0b010): 0.906, (5, 0b100): 1.052}
    assert loop.start_kvco(f, v, 5) == pytest.approx((971.15e6 - 888.44e6) / (1.052 - 0.761))
    with pytest.raises(loop.BenchError):
        loop.start_kvco({(5, 0b010): 927.79e6}, v, 5)
    with pytest.raises(loop.BenchError):     # frequency falling with vctrl
        loop.start_kvco({(5, 0b001): 971e6, (5, 0b100): 888e6}, v, 5)
    with pytest.raises(loop.BenchError):     # no vctrl difference
        loop.start_kvco(f, {(5, 0b001): 0.9, (5, 0b100): 0.9}, 5)
