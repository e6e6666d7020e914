"""The model's parameter file (python/ustapll/paramfile.py): round trip, and each way a file must fail."""
from pathlib import Path

import pytest

from ustapll import paramfile as pf

CASES = Path(__file__).resolve().parent / "cases" / "measure"


def full_set() -> dict:
    """A complete subset-"all" parameter set with distinct values (a test input, not a measurement)."""
    v = pf.parse((CASES / "good_loop.txt").read_text())
    vctrl = [0.3, 0.6, 0.9, 1.2, 1.5]
    v.update({"vco_kvco_code": 2, "vco_nv": len(vctrl), "vco_gain_band": 5})
    for i, x in enumerate(vctrl):
        v[f"vco_vctrl_v_{i}"] = x
        for b in range(16):
            v[f"vco_f_hz_b{b}_{i}"] = 7e8 + 2e7 * b + 2.8e8 * x
        for k in range(4):
            v[f"vco_f_hz_k{k}_{i}"] = 8e8 + (0.15e9 + 0.05e9 * k) * x
    for c in range(16):
        for j in range(3):
            v[f"pump_i_up_a_c{c}_{j}"] = 10e-6 * (8 + c) / 16 * (1 - 0.001 * j)
            v[f"pump_i_dn_a_c{c}_{j}"] = 10e-6 * (8 + c) / 16 * (1 + 0.001 * j)
    return v


def test_round_trip_loop(tmp_path):
    v = pf.read(CASES / "good_loop.txt", subset="loop")
    assert v["corner"] == "tt" and v["source"] == "schematic"
    assert v["pfd_noff"] == 5 and isinstance(v["pfd_noff"], int)
    assert v["lpf_c2_f"] == pytest.approx(2.878e-12, rel=1e-12)   # trailing comment stripped
    out = pf.write(tmp_path / "p.txt", v, subset="loop", comments=["made by a test"])
    back = pf.read(out, subset="loop")
    assert back == v
    assert out.read_text().startswith("# made by a test\n")


def test_round_trip_all_keeps_every_digit(tmp_path):
    v = full_set()
    v["pump_i_up_a_c3_1"] = 6.87654321e-06
    out = pf.write(tmp_path / "all.txt", v, subset="all")
    back = pf.read(out, subset="all")
    assert back["pump_i_up_a_c3_1"] == pytest.approx(6.87654321e-06, rel=1e-9)
    assert back["vco_f_hz_b15_4"] == pytest.approx(7e8 + 3e8 + 4.2e8, rel=1e-9)
    assert pf.curve(back, "vco_f_hz_k3_", back["vco_nv"]) == [pytest.approx(8e8 + 0.3e9 * x)
                                                             for x in (0.3, 0.6, 0.9, 1.2, 1.5)]
    assert back.keys() == v.keys()
    # the file's order: a band curve comes before the gain curves, the pump's codes in order
    keys = [ln.split(" = ")[0] for ln in out.read_text().splitlines() if not ln.startswith("#")]
    assert keys.index("vco_f_hz_b15_4") < keys.index("vco_f_hz_k0_0")
    assert keys.index("pump_i_up_a_c2_0") < keys.index("pump_i_up_a_c10_0")


def test_all_subset_needs_the_vco_curves():
    with pytest.raises(pf.ParamFileError, match="missing key"):
        pf.read(CASES / "good_loop.txt", subset="all")


@pytest.mark.parametrize("case, message", [
    ("bad_missing_key.txt", "missing key.*lpf_r3_ohm"),
    ("bad_nonnumber.txt", "lpf_c1_f = '158p' is not a number"),
    ("bad_not_rising.txt", "pfd_offset_s_.* not rising at point 3"),
    ("bad_duplicate.txt", "duplicate key preset_v_c2"),
    ("bad_short_axis.txt", "does not cover"),
    ("bad_garbled.txt", "not a `key = value` line"),
    ("bad_negative.txt", "pump_i_dn_a_c8_1 .* must be positive"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(pf.ParamFileError, match=message):
        pf.read(CASES / case, subset="loop")


def test_missing_file_fails(tmp_path):
    with pytest.raises(pf.ParamFileError, match="cannot read"):
        pf.read(tmp_path / "nowhere.txt", subset="loop")


def test_write_refuses_what_read_would_refuse(tmp_path):
    v = full_set()
    v["vco_vctrl_v_2"] = 0.5          # below point 1 (0.6 V)
    with pytest.raises(pf.ParamFileError, match="vco_vctrl_v_.* not rising at point 2"):
        pf.write(tmp_path / "x.txt", v)
    assert not (tmp_path / "x.txt").exists()
    v = full_set()
    v["vco_vctrl_v_4"] = 1.4          # rising, but short of 1.5 V
    with pytest.raises(pf.ParamFileError, match="does not cover"):
        pf.write(tmp_path / "x.txt", v)
    v = full_set()
    v["vco_nv"] = 4.5
    with pytest.raises(pf.ParamFileError, match="not a whole number"):
        pf.write(tmp_path / "x.txt", v)
    v = full_set()
    v["vco_f_hz_b16_0"] = 1e9         # a band that does not exist
    with pytest.raises(pf.ParamFileError, match="unknown key"):
        pf.write(tmp_path / "x.txt", v)
    v = full_set()
    v["lpf_r1_ohm"] = float("nan")
    with pytest.raises(pf.ParamFileError, match="not a finite number"):
        pf.write(tmp_path / "x.txt", v)


# ---- the PFD tables at three pump voltages, and the loop's extra pump codes -------------------------------------

def test_round_trip_cp_tables_and_an_extra_code(tmp_path):
    v = pf.read(CASES / "good_loop_cp.txt", subset="loop")
    assert v["pfd_ncp"] == 3 and isinstance(v["pfd_ncp"], int)
    assert pf.pump_codes(v, "loop") == [8, 11]
    assert pf.pfd_stems(v) == [("pfd_offset_s_v0_", "pfd_charge_c_v0_"), ("pfd_offset_s_", "pfd_charge_c_"),
                               ("pfd_offset_s_v2_", "pfd_charge_c_v2_")]        # the middle table unsuffixed
    assert v["pfd_charge_c_v2_4"] == pytest.approx(1.52e-14, rel=1e-12)
    out = pf.write(tmp_path / "p.txt", v, subset="loop")
    assert pf.read(out, subset="loop") == v
    keys = [ln.split(" = ")[0] for ln in out.read_text().splitlines() if not ln.startswith("#")]
    assert keys.index("pump_i_dn_a_c8_2") < keys.index("pump_i_up_a_c11_0")
    assert keys.index("pfd_cp_v_2") < keys.index("pfd_offset_s_v0_0") < keys.index("pfd_offset_s_0") \
        < keys.index("pfd_offset_s_v2_0")


def test_the_one_table_form_still_reads():
    # a file written before the tables at three voltages: one table, no pfd_ncp (the form of the logic bench's file
    # before it was regenerated from a model bench run of commit 07e5dda)
    v = pf.read(CASES / "good_loop.txt", subset="loop")
    assert "pfd_ncp" not in v and pf.pfd_stems(v) == [("pfd_offset_s_", "pfd_charge_c_")]
    assert pf.pump_codes(v, "loop") == [8]


def edited(tmp_path, drop=(), change=None, add=None):
    lines = []
    for ln in (CASES / "good_loop_cp.txt").read_text().splitlines():
        key = ln.split("=")[0].strip()
        if key in drop:
            continue
        if change and key in change:
            ln = f"{key} = {change[key]}"
        lines.append(ln)
    lines += [f"{k} = {x}" for k, x in (add or {}).items()]
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    ({"drop": ["pfd_charge_c_v2_3"]}, "missing key.*pfd_charge_c_v2_3"),
    ({"drop": ["pfd_cp_v_0"]}, "missing key.*pfd_cp_v_0"),
    ({"drop": ["pump_i_dn_a_c11_2"]}, "missing key.*pump_i_dn_a_c11_2"),
    ({"change": {"pfd_cp_v_1": "0.5"}}, "pfd_cp_v_.* not rising at point 1"),
    ({"change": {"pfd_cp_v_2": "1.1"}}, "pfd_cp_v_.* does not cover"),
    ({"change": {"pfd_offset_s_v0_3": "-6e-10"}}, "pfd_offset_s_v0_.* not rising at point 3"),
    ({"change": {"pfd_ncp": "2.5"}}, "pfd_ncp .* not a whole number"),
    ({"change": {"pfd_charge_c_v0_1": "-5.1f"}}, "pfd_charge_c_v0_1 = '-5.1f' is not a number"),
    ({"add": {"pfd_charge_c_v3_0": "1e-15"}}, "unknown key.*pfd_charge_c_v3_0"),
    ({"add": {"pump_i_up_a_c16_0": "1e-5"}}, "unknown key.*pump_i_up_a_c16_0"),
    ({"change": {"pump_i_up_a_c11_1": "-1.2e-5"}}, "pump_i_up_a_c11_1 .* must be positive"),
])
def test_bad_cp_tables_fail(tmp_path, edit, message):
    with pytest.raises(pf.ParamFileError, match=message):
        pf.read(edited(tmp_path, **edit), subset="loop")


def test_one_table_form_refuses_a_stray_cp_table(tmp_path):
    path = tmp_path / "stray.txt"
    path.write_text((CASES / "good_loop.txt").read_text() + "pfd_cp_v_0 = 0.6\n")
    with pytest.raises(pf.ParamFileError, match="unknown key.*pfd_cp_v_0"):
        pf.read(path, subset="loop")


def test_write_refuses_a_single_cp_table(tmp_path):
    v = pf.read(CASES / "good_loop_cp.txt", subset="loop")
    for k in [k for k in v if "_v0_" in k or "_v2_" in k or k.startswith("pfd_cp_v_")]:
        del v[k]
    v["pfd_ncp"] = 1
    v["pfd_cp_v_0"] = 0.9
    with pytest.raises(pf.ParamFileError, match="at least 2 PFD tables"):
        pf.write(tmp_path / "x.txt", v, subset="loop")
    assert not (tmp_path / "x.txt").exists()


# ---- the form without gain-code curves (the model bench's measurement writes it) ------------------------------

NO_GAIN = Path(__file__).resolve().parent / "cases" / "model" / "typed_tt_no_gain.txt"
WITH_GAIN = Path(__file__).resolve().parent / "cases" / "model" / "typed_tt.txt"


def test_all_subset_without_gain_curves_is_read_and_round_trips(tmp_path):
    v = pf.read(NO_GAIN)
    assert "vco_gain_band" not in v and not any(k.startswith("vco_f_hz_k") for k in v)
    assert not pf.gain_curves(v) and pf.gain_curves(pf.read(WITH_GAIN))
    out = pf.write(tmp_path / "no_gain.txt", v, subset="all")
    assert pf.read(out) == v
    assert "vco_f_hz_k" not in out.read_text() and "vco_gain_band" not in out.read_text()
    # the same set from full_set, with the gain curves taken out
    s = {k: x for k, x in full_set().items() if not (k.startswith("vco_f_hz_k") or k == "vco_gain_band")}
    back = pf.read(pf.write(tmp_path / "s.txt", s, subset="all"))
    assert back.keys() == pf.check(s).keys()
    assert back["vco_f_hz_b15_4"] == pytest.approx(7e8 + 3e8 + 4.2e8, rel=1e-9)


def edited_vco(tmp_path, src, drop=(), add=()):
    """src's text without the lines whose key is in drop, with the lines of add at the end (a test input)."""
    lines = [ln for ln in src.read_text().splitlines() if ln.split(" = ")[0] not in drop]
    p = tmp_path / "edited.txt"
    p.write_text("\n".join(lines + list(add)) + "\n")
    return p


@pytest.mark.parametrize("src, drop, add, match", [
    (NO_GAIN, (), ["vco_f_hz_k1_3 = 9.5e8"], "without vco_gain_band"),         # a stray gain-curve point
    (NO_GAIN, (), ["vco_gain_band = 5"], "missing key.*vco_f_hz_k0_0"),       # the band without its curves
    (WITH_GAIN, ("vco_gain_band",), (), "without vco_gain_band"),             # the curves without their band
    (WITH_GAIN, ("vco_f_hz_k3_12",), (), "missing key.*vco_f_hz_k3_12"),      # one gain-curve point missing
    (NO_GAIN, ("vco_f_hz_b9_4",), (), "missing key.*vco_f_hz_b9_4"),          # a band point missing
    (NO_GAIN, ("vco_kvco_code",), (), "missing key.*vco_kvco_code"),
    (NO_GAIN, ("vco_kvco_code",), ["vco_kvco_code = 2x"], "not a number"),    # garbled
    (NO_GAIN, ("vco_kvco_code",), ["vco_kvco_code = 4"], "outside 0..3"),
    (WITH_GAIN, ("vco_gain_band",), ["vco_gain_band = five"], "not a number"),
    (WITH_GAIN, ("vco_gain_band",), ["vco_gain_band = 16"], "outside 0..15"),
    (WITH_GAIN, ("vco_f_hz_k0_2",), ["vco_f_hz_k0_2 = -9e8"], "must be positive"),
])
def test_gain_curves_half_given_or_garbled_fail(tmp_path, src, drop, add, match):
    with pytest.raises(pf.ParamFileError, match=match):
        pf.read(edited_vco(tmp_path, src, drop, add))


# ---- the hold's resistances (all three or none) ---------------------------------------------------------------

HOLD = {"preset_r_hold_ohm_c1": 39.75, "preset_r_hold_ohm_c2": 41.875, "preset_r_hold_ohm_c4": 43.5}


def test_hold_resistances_round_trip_and_the_former_form_reads(tmp_path):
    v = pf.read(CASES / "good_loop.txt", subset="loop")
    assert not pf.hold_measured(v)
    w = dict(v, **HOLD)
    assert pf.hold_measured(w)
    out = pf.write(tmp_path / "h.txt", w, subset="loop")
    back = pf.read(out, subset="loop")
    assert back == w and back["preset_r_hold_ohm_c4"] == 43.5
    keys = [ln.split(" = ")[0] for ln in out.read_text().splitlines() if not ln.startswith("#")]
    assert keys.index("preset_r_hold_ohm_c1") == keys.index("preset_v_c4") + 1


@pytest.mark.parametrize("drop, add, match", [
    (("preset_r_hold_ohm_c2",), {}, "missing key.*preset_r_hold_ohm_c2"),   # one of three missing
    ((), {"preset_r_hold_ohm_c4": -3.0}, "must be positive"),
    ((), {"preset_r_hold_ohm_c1": "40ohm"}, "not a number"),
    ((), {"preset_r_hold_ohm_c3": 40.0}, "unknown key"),                    # no such tap
])
def test_hold_resistances_half_given_or_garbled_fail(tmp_path, drop, add, match):
    v = dict(pf.read(CASES / "good_loop.txt", subset="loop"), **HOLD)
    for k in drop:
        del v[k]
    v.update(add)
    with pytest.raises(pf.ParamFileError, match=match):
        pf.check(v, subset="loop")
