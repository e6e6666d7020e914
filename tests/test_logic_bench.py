"""Tests of the logic bench's Python (benches/logic/run.py, benches/logic/make_params.py).

Run from the repository's root: build/venv/bin/python -m pytest -q tests/test_logic_bench.py
Inputs: tests/cases/logic/ (a case log, a garbled parameter file) and the committed benches/logic/model_params_tt.txt
and model_params_unreachable.txt.
"""
from __future__ import annotations

import importlib.util
import shutil
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"

from ustapll import paramfile  # noqa: E402


def _load(name: str, path: Path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


make_params = _load("logic_make_params", ROOT / "benches" / "logic" / "make_params.py")
logic_run = _load("logic_run", ROOT / "benches" / "logic" / "run.py")


def test_figures_known_answer():
    figs = logic_run.figures((CASES / "case_log.txt").read_text())
    # the last value of a name wins; a line that is not `name = number` is not a figure
    assert figs == {"band": 5.0, "cptrim": 8.0, "failures": 2.0, "cal_vctrl_v": 0.9214}
    assert "lock" not in figs


def _fake_exe(tmp_path: Path, lines: list[str], rc: int = 0) -> Path:
    exe = tmp_path / "fake_tb"
    body = "\n".join(f"echo '{line}'" for line in lines)
    exe.write_text(f"#!/bin/sh\n{body}\nexit {rc}\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return exe


CASE = ("t", 37, 1, 3, ROOT / "benches" / "logic" / "model_params_tt.txt", 0, 0, {})


def test_run_case_reads_failures(tmp_path):
    exe = _fake_exe(tmp_path, ["check FAILED: t: lock", "band = 7", "failures = 3"])
    figs = logic_run.run_case(exe, tmp_path, CASE)
    assert figs["failures"] == 3 and figs["band"] == 7


def test_run_case_passes_the_benchs_lead(tmp_path):
    # the bench's own lead (+ext=, +ext_ppm=, +ext_off_ns=) reaches the run's command line, after the case's own
    exe = tmp_path / "fake_tb"
    exe.write_text("#!/bin/sh\n"
                   "case \"$*\" in *'+disturb=0 +name=t +ext=1 +ext_ppm=-1000 +ext_off_ns=0.5') echo 'seen = 1';; esac\n"
                   "echo 'failures = 0'\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    figs = logic_run.run_case(exe, tmp_path, CASE[:7] + ({"ext": 1, "ext_ppm": -1000, "ext_off_ns": 0.5},))
    assert figs.get("seen") == 1
    assert "seen" not in logic_run.run_case(exe, tmp_path, CASE)
    assert "seen" not in logic_run.run_case(exe, tmp_path, CASE[:7] + ({"ext": 1, "ext_ppm": 1000, "ext_off_ns": 0.5},))


def test_cases_of_the_benchs_lead_cover_both_criteria():
    # 1000 ppm both ways and a static phase outside either edge of the phase criterion, each expected never to
    # lock (ext 1), and one inside that must lock (ext 2)
    ext = {c[0]: c[7] for c in logic_run.CASES if c[7]}
    never = [e for e in ext.values() if e["ext"] == 1]
    assert sorted(e["ext_ppm"] for e in never) == [-1000, 0, 0, 1000]
    offs = sorted(e["ext_off_ns"] for e in never if e["ext_ppm"] == 0)
    assert offs[0] < -5.0 and offs[1] > 0.0
    good = [e for e in ext.values() if e["ext"] == 2]
    assert len(good) == 1 and good[0]["ext_ppm"] == 0 and -5.0 < good[0]["ext_off_ns"] < 0.0


def test_run_case_without_summary_fails(tmp_path):
    exe = _fake_exe(tmp_path, ["band = 7"])
    with pytest.raises(logic_run.BenchError, match="no `failures`"):
        logic_run.run_case(exe, tmp_path, CASE)


def test_run_case_crash_fails(tmp_path):
    exe = _fake_exe(tmp_path, ["failures = 0"], rc=3)
    with pytest.raises(logic_run.BenchError, match="exited with 3"):
        logic_run.run_case(exe, tmp_path, CASE)


def test_run_case_missing_params_fails(tmp_path):
    exe = _fake_exe(tmp_path, ["failures = 0"])
    case = CASE[:4] + (tmp_path / "nothing.txt",) + CASE[5:]
    with pytest.raises(logic_run.BenchError, match="missing"):
        logic_run.run_case(exe, tmp_path, case)


def with_gain_curves(values: dict) -> dict:
    """values with gain-code curves added (band 7's curve times 0.8, 0.9, 1.0, 1.1 for codes 0..3)."""
    out = dict(values, vco_gain_band=7)
    for k in range(4):
        for i in range(values["vco_nv"]):
            out[f"vco_f_hz_k{k}_{i}"] = (0.8 + 0.1 * k) * values[f"vco_f_hz_b7_{i}"]
    return out


def test_scaled_vco_halves_only_the_curves():
    values = paramfile.read(ROOT / "benches" / "logic" / "model_params_tt.txt")
    half = make_params.scaled_vco(values, 0.5)
    assert half["vco_f_hz_b5_3"] == pytest.approx(0.5 * values["vco_f_hz_b5_3"])
    gains = with_gain_curves(values)
    assert make_params.scaled_vco(gains, 0.5)["vco_f_hz_k2_0"] == pytest.approx(0.5 * gains["vco_f_hz_k2_0"])
    # not 2x, not unchanged, and nothing else touched
    assert half["vco_f_hz_b15_0"] < values["vco_f_hz_b15_0"]
    assert half["vco_vctrl_v_3"] == values["vco_vctrl_v_3"]
    assert half["preset_v_c2"] == values["preset_v_c2"]
    with pytest.raises(ValueError):
        make_params.scaled_vco(values, 0.0)
    no_curves = {k: v for k, v in values.items() if not k.startswith("vco_f_hz_")}
    with pytest.raises(ValueError, match="no VCO curves"):
        make_params.scaled_vco(no_curves, 0.5)


def test_make_params_writes_both_files(tmp_path):
    src = tmp_path / "src.txt"
    shutil.copy(ROOT / "benches" / "logic" / "model_params_tt.txt", src)
    assert make_params.main([str(src), "--out", str(tmp_path)]) == 0
    tt = (tmp_path / "model_params_tt.txt").read_text().splitlines()
    assert tt[0].startswith("# GENERATED by `build/venv/bin/python benches/logic/make_params.py")
    a = paramfile.read(tmp_path / "model_params_tt.txt")
    b = paramfile.read(tmp_path / "model_params_unreachable.txt")
    last = f"vco_f_hz_b15_{a['vco_nv'] - 1}"
    assert a[last] == pytest.approx(2.0 * b[last])
    assert a["lpf_c1_f"] == b["lpf_c1_f"]


def test_committed_file_is_of_the_present_form():
    # the hold's measured resistances and the PFD tables at three pump voltages, which the model reads (without
    # them it would hold the taps through its former 520 ohm bound and use one table at every cp)
    for name in ("model_params_tt.txt", "model_params_unreachable.txt"):
        values = paramfile.read(ROOT / "benches" / "logic" / name)
        make_params.present_form(values)
        assert all(0 < values[f"preset_r_hold_ohm_c{c}"] < 520 for c in (1, 2, 4))
        assert values["pfd_ncp"] >= 2
        text = (ROOT / "benches" / "logic" / name).read_text().splitlines()
        assert text[0].startswith("# GENERATED by `build/venv/bin/python benches/logic/make_params.py")
        assert "signoff sim signoff/ustapll.toml model --corner tt" in text[0]


def test_make_params_copies_every_key(tmp_path):
    # gain-code curves and the hold's resistances come through unchanged; the unreachable file differs only in
    # the VCO curves
    src = tmp_path / "src.txt"
    values = with_gain_curves(paramfile.read(ROOT / "benches" / "logic" / "model_params_tt.txt"))
    paramfile.write(src, values, comments=["a test source"])
    assert make_params.main([str(src), "--out", str(tmp_path)]) == 0
    a = paramfile.read(tmp_path / "model_params_tt.txt")
    b = paramfile.read(tmp_path / "model_params_unreachable.txt")
    assert set(a) == set(b) == set(values)
    assert all(a[k] == pytest.approx(values[k], rel=1e-8) if not isinstance(values[k], str) else a[k] == values[k]
               for k in values)
    assert {k for k in values if a[k] != b[k]} == {k for k in values if k.startswith("vco_f_hz_")}


def test_make_params_refuses_an_older_form(tmp_path):
    values = paramfile.read(ROOT / "benches" / "logic" / "model_params_tt.txt")
    old = {k: v for k, v in values.items() if not k.startswith("preset_r_hold_ohm_")}
    src = tmp_path / "old.txt"
    paramfile.write(src, old)
    with pytest.raises(paramfile.ParamFileError, match="preset_r_hold_ohm_c1"):
        make_params.main([str(src), "--out", str(tmp_path / "out")])
    assert not (tmp_path / "out" / "model_params_tt.txt").exists()
    with pytest.raises(paramfile.ParamFileError, match="pfd_ncp"):
        make_params.present_form({k: v for k, v in values.items() if k != "pfd_ncp"})


def test_make_params_garbled_source_fails(tmp_path):
    with pytest.raises(paramfile.ParamFileError):
        make_params.main([str(CASES / "garbled_params.txt"), "--out", str(tmp_path)])
    with pytest.raises(paramfile.ParamFileError):
        make_params.main([str(tmp_path / "missing.txt"), "--out", str(tmp_path)])


def test_reset_test_runs_clean(tmp_path):
    assert logic_run.run_reset_test(tmp_path) == 0
