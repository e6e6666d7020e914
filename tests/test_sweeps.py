"""benches/sweeps/run.py and record.py: point names and order, the deadline, the netlist check, the header, the
held-code verdict, the bench-output parse and the generated page (known answers; missing or garbled inputs fail)."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll import rnm  # noqa: E402


def _load(name: str, path: Path):
    """The module at `path` under its own name (benches/*/run.py share a file name)."""
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


sweeps = _load("sweeps_run", ROOT / "benches" / "sweeps" / "run.py")
record = _load("sweeps_record", ROOT / "benches" / "sweeps" / "record.py")


def test_point_names():
    assert sweeps.point_name("tt", 1.8, 27) == "tt_1v80_27c"
    assert sweeps.point_name("ss", 1.71, 125) == "ss_1v71_125c"
    assert sweeps.point_name("ff", 1.89, -40) == "ff_1v89_m40c"
    with pytest.raises(sweeps.SweepError):
        sweeps.point_name("nokit", 1.8, 27)
    with pytest.raises(sweeps.SweepError):
        sweeps.point_name("tt", 18, 27)


def test_point_order_extremes_first_and_every_point_once():
    order = sweeps.point_order("all")
    assert order[:5] == [("ss", 1.71, 125.0), ("ff", 1.89, -40.0), ("tt", 1.80, -40.0), ("tt", 1.80, 27.0),
                         ("tt", 1.80, 125.0)]
    assert len(order) == 27 and len(set(order)) == 27
    assert set(order) == {(p, v, t) for p in sweeps.PROCESSES for v in sweeps.VDDS for t in sweeps.TEMPS}
    assert order[5:9] == [("ss", 1.71, 27.0), ("ff", 1.89, 27.0), ("ss", 1.71, -40.0), ("ff", 1.89, 125.0)]
    # then each process and supply's 27 C point comes before its two ends
    assert order.index(("tt", 1.71, 27.0)) < order.index(("tt", 1.71, -40.0))
    assert order.index(("ff", 1.8, 27.0)) < order.index(("ff", 1.8, 125.0))
    assert sweeps.point_order("extremes") == order[:5]
    with pytest.raises(sweeps.SweepError):
        sweeps.point_order("some")


def test_deadline_and_fits():
    d = sweeps.parse_deadline("2026-12-19T16:20Z")
    assert d.hour == 16 and d.minute == 20 and d.utcoffset().total_seconds() == 0
    assert sweeps.parse_deadline("16:20").minute == 20
    for bad in ("25:00", "soon", "16h20"):
        with pytest.raises(sweeps.SweepError):
            sweeps.parse_deadline(bad)
    assert sweeps.fits(1000.0, 600.0, 1600.0)
    assert not sweeps.fits(1000.0, 601.0, 1600.0)
    assert sweeps.fits(1000.0, 1e6, None)
    with pytest.raises(sweeps.SweepError):
        sweeps.fits(1000.0, float("nan"), 1600.0)


def test_netlist_check(tmp_path):
    good = tmp_path / "cells.spice"
    good.write_text("* cells\n" + "".join(f".subckt {c} a b\nr1 a b 1\n.ends {c}\n" for c in sweeps.CELLS))
    assert sweeps.check_netlist(good) == good
    assert sweeps.subckts(".SUBCKT Pfd a\n  .subckt lpf x y\n* .subckt bias\n") == {"Pfd", "lpf"}
    short = tmp_path / "short.spice"
    short.write_text("".join(f".subckt {c} a b\n.ends\n" for c in sweeps.CELLS if c != "phase_sel"))
    with pytest.raises(sweeps.SweepError, match="phase_sel"):
        sweeps.check_netlist(short)
    with pytest.raises(sweeps.SweepError, match="missing"):
        sweeps.check_netlist(tmp_path / "none.spice")


def test_header_sets_supply_temperature_and_sections(tmp_path):
    h = sweeps.write_header(tmp_path / "h.spice", "ss", 1.89, -40.0)
    text = h.read_text()
    assert ".param vdd=1.89" in text and ".temp -40" in text
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    t = sweeps.write_header(tmp_path / "t.spice", "tt", 1.71, 125.0).read_text()
    assert "parameters_res_nom.spice" in t and "res_typical__cap_typical.spice" in t and ".param vdd=1.71" in t


def _record(tmp_path, offsets_ps, vctrl=0.8, ratio=9.3, lock=1):
    """A model record: reference edges at 100 MHz, the oscillator at ratio x f_ref, four channels offset_ps late."""
    lines = ["X 2.5e-08"]
    for k, off in enumerate(offsets_ps + [offsets_ps[-1]]):
        t = 5e-9 + k * 1e-8
        lines.append(f"R {k} {t:.16e} {vctrl:.6f} {ratio * k:.9f} {lock}")
        for c in range(4):
            lines.append(f"C {c} {t + off * 1e-12:.16e}")
    p = tmp_path / "rec.events"
    p.write_text("\n".join(lines) + "\n")
    return rnm.Record(p)


def test_held_lock_known_answers(tmp_path):
    rec = _record(tmp_path, [20.0] * 80)
    j = sweeps.held_lock(rec, 100e6, 930e6)
    assert j["end_ok"] and j["vctrl_v"] == pytest.approx(0.8) and j["mean_error_ps"] == pytest.approx(20.0)
    # the two halves of the window differ by 60 ps: not settled
    rec = _record(tmp_path, [0.0] * 50 + [60.0] * 30)
    assert not sweeps.held_lock(rec, 100e6, 930e6)["end_ok"]
    # the oscillator 1 % off target
    rec = _record(tmp_path, [20.0] * 80, ratio=9.3 * 1.01)
    assert not sweeps.held_lock(rec, 100e6, 930e6)["end_ok"]
    with pytest.raises(sweeps.SweepError, match="fewer"):
        sweeps.held_lock(_record(tmp_path, [20.0] * 30), 100e6, 930e6)


def test_hold_verdict():
    v = sweeps.hold_verdict({"lock": 1, "assertion_failures": 0}, {"end_ok": True, "vctrl_v": 0.95})
    assert v == {"locked": 1, "vctrl_v": 0.95, "in_window": 1, "assertion_failures": 0, "ok": 1}
    v = sweeps.hold_verdict({"lock": 1, "assertion_failures": 2}, {"end_ok": True, "vctrl_v": 1.25})
    assert v["in_window"] == 0 and v["ok"] == 0 and v["locked"] == 1
    assert sweeps.hold_verdict({"lock": 0, "assertion_failures": 0}, {"end_ok": True, "vctrl_v": 0.9})["ok"] == 0
    with pytest.raises(sweeps.SweepError):
        sweeps.hold_verdict({"assertion_failures": 0}, {"end_ok": True, "vctrl_v": 0.9})


def test_parse_bench_output():
    text = "start_band = 7\nnote: not locked: drift\n\nlocked = 0\nhold_mean_error_ps = 278.90\n"
    figs, notes = sweeps.parse_bench_output(text)
    assert figs == {"start_band": 7.0, "locked": 0.0, "hold_mean_error_ps": 278.9}
    assert notes == ["not locked: drift"]
    with pytest.raises(sweeps.SweepError, match="unparsed"):
        sweeps.parse_bench_output("locked = 1\nTraceback (most recent call last):\n")
    with pytest.raises(sweeps.SweepError, match="not a number"):
        sweeps.parse_bench_output("locked = yes\n")
    with pytest.raises(sweeps.SweepError, match="printed no locked"):
        sweeps.parse_bench_output("start_band = 7\n")


def _results():
    bin_ok = {"bin": "8", "status": "done", "band": 5, "kvco": 2, "cptrim": 8, "cal_done": 1, "cal_fail": 0,
              "cold_start_locked": 1, "cal_vctrl_v": 0.8281, "lock_time_us": 23.2, "assertion_failures": 0}
    measured = {"lpf_r1_ohm": 6388.0, "lpf_c1_f": 157.87e-12, "lpf_c2_f": 3.378e-12, "pump_i_up_a_c8": 10.04e-6,
                "vco_f_hz_b0_0v6": 300e6, "vco_f_hz_b15_1v2": 1.5e9, "vco_gain_band": 7}
    return {"command": "build/venv/bin/python benches/sweeps/run.py --jobs 6", "started": "2026-12-19 15:45:00 UTC",
            "finished": "2026-12-19 16:19:00 UTC", "netlist": "build/sweeps/cells.spice", "jobs": 6,
            "points": [{"process": "tt", "vdd": 1.8, "temp": 27.0, "name": "tt_1v80_27c", "status": "done",
                        "measure_s": 420.0, "measured": measured, "bins": [bin_ok], "command": "run.py point"},
                       {"process": "ss", "vdd": 1.71, "temp": -40.0, "name": "ss_1v71_m40c", "status": "not run",
                        "reason": "its estimated 11 minutes would pass the deadline"}],
            "holds": [{"process": "tt", "vdd": 1.8, "bin": "8", "temp": 125.0, "status": "done",
                       "codes": {"band": 5, "kvco": 2, "cptrim": 8}, "cal_vctrl_v": 0.8281, "locked": 1,
                       "vctrl_v": 0.9512, "in_window": 1, "assertion_failures": 0, "ok": 1, "lock_time_us": 7.1,
                       "command": "Vtb_rnm +scenario=cold"}],
            "loop_rows": ["locked", "power_mw"], "loop_ci": [{"corner": "tt", "bin": "9.3", "sign": 1, "start_error_s": 1.25e-9}],
            "loop": [{"name": "tt_9d3_mstep", "label": "tt, N + alpha = 9.3, step -0.50 ns (first edge +0.255 ns)", "corner": "tt",
                      "bin": "9.3", "sign": -1, "start_error_s": 0.255376e-9, "status": "not run",
                      "reason": "its estimated 55 minutes would pass the deadline"}]}


def test_record_known_page():
    text = record.render(_results(), "build/sweeps/results.json")
    first = text.splitlines()[:4]
    assert "Generated by benches/sweeps/record.py" in first[0] and "do not edit" in first[1]
    assert "`build/venv/bin/python benches/sweeps/run.py --jobs 6`" in first[3]
    assert "started 2026-12-19 15:45:00 UTC" in first[3]
    assert "| tt 1.80 V 27 C | done | 7.0 | 8 | 5 | 2 | 8 | 1 / 0 | 1 | 0.8281 | 23.20 | 0 |" in text
    assert "| tt 1.80 V 27 C | 6.388 | 157.87 | 3.378 | 10.040 | 300.0 | 1500.0 | 7 |" in text
    assert "- ss 1.71 V -40 C: not run: its estimated 11 minutes would pass the deadline" in text
    assert "| tt 1.80 V | 8 | 5 / 2 / 8 | 0.8281 | 125 C | done | 1 | 0.9512 | 1 | 0 | 7.10 | 1 |" in text
    assert ("- tt, N + alpha = 9.3, step -0.50 ns (first edge +0.255 ns): not run: its estimated 55 minutes would pass the deadline"
            in text)


def test_record_garbled_results_fail(tmp_path):
    r = _results()
    del r["points"][0]["bins"][0]["cal_vctrl_v"]
    with pytest.raises(record.RecordError, match="cal_vctrl_v"):
        record.render(r, "x")
    r = _results()
    r["holds"][0]["status"] = "maybe"
    with pytest.raises(record.RecordError, match="unknown status"):
        record.render(r, "x")
    r = _results()
    del r["loop"]
    with pytest.raises(record.RecordError, match="loop"):
        record.render(r, "x")
    r = _results()
    r["points"][0]["measured"]["lpf_c1_f"] = "big"
    with pytest.raises(record.RecordError, match="not a number"):
        record.render(r, "x")
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    out = tmp_path / "out.md"
    assert record.main([str(bad), "--out", str(out)]) == 1 and not out.exists()
    assert record.main([str(tmp_path / "none.json"), "--out", str(out)]) == 1 and not out.exists()
    good = tmp_path / "good.json"
    good.write_text(json.dumps(_results()))
    assert record.main([str(good), "--out", str(out)]) == 0 and "tt 1.80 V 27 C" in out.read_text()


def test_record_paths_relative_to_the_root_only():
    root = str(record.ROOT)
    text = f"cd {root} && build/venv/bin/python {root}/benches/sweeps/run.py --out {root}x/other kit/sky130A {root}"
    got = record.rel(text)
    assert got == f"cd . && build/venv/bin/python benches/sweeps/run.py --out {root}x/other kit/sky130A ."
    assert record.rel("no path here") == "no path here"


def test_point_index_finds_the_voltage_not_the_position():
    # the voltage lists name their points by index; the index of 0.9 V differs between point sets
    p = {"vco_vctrl_v_0": 0.3, "vco_vctrl_v_1": 0.6, "vco_vctrl_v_4": 0.9, "vco_vctrl_v_7": 1.2,
         "pump_vout_v_0": 0.3, "pump_vout_v_2": 0.9}
    assert sweeps.point_index(p, "vco_vctrl_v", 1.2) == 7
    assert sweeps.point_index(p, "vco_vctrl_v", 0.6) == 1
    assert sweeps.point_index(p, "pump_vout_v", 0.9) == 2
    with pytest.raises(sweeps.SweepError):
        sweeps.point_index(p, "vco_vctrl_v", 1.05)
    with pytest.raises(sweeps.SweepError):
        sweeps.point_index({}, "pump_vout_v", 0.9)


def test_the_driver_makes_its_own_header_and_netlist(tmp_path, monkeypatch):
    seen = []

    class Done:
        def __init__(self, rc):
            self.returncode = rc

    def fake_run(argv, cwd=None, stdout=None, stderr=None, stdin=None):
        seen.append(list(argv))
        folder = Path(argv[argv.index("--out") + 1]) / "spec" / "model" / "tt"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text("* tt\n")
        (folder / "cells.spice").write_text("".join(f".subckt {c} a b\n.ends\n" for c in sweeps.CELLS))
        return Done(0)

    monkeypatch.setattr(sweeps.subprocess, "run", fake_run)
    got = sweeps.build_inputs(tmp_path / "signoff-tt")
    assert seen == [["signoff", "sim", "signoff/ustapll.toml", "model", "--corner", "tt", "--out",
                     str(tmp_path / "signoff-tt")]]
    assert got == tmp_path / "signoff-tt" / "spec" / "model" / "tt" and (got / "SOURCE").is_file()
    h, n = sweeps.loop_inputs(tmp_path / "loop", got / "header.spice", got / "cells.spice")
    assert h.read_text() == "* tt\n" and n.is_file() and h.parent == tmp_path / "loop"


def test_a_failed_input_run_stops_the_driver(tmp_path, monkeypatch):
    class Done:
        returncode = 1

    monkeypatch.setattr(sweeps.subprocess, "run", lambda *a, **k: Done())
    with pytest.raises(sweeps.SweepError, match="left no header"):
        sweeps.build_inputs(tmp_path / "signoff-tt")
    with pytest.raises(sweeps.SweepError, match="missing"):
        sweeps.loop_inputs(tmp_path / "loop", tmp_path / "h.spice", tmp_path / "nowhere.spice")


# ---------------------------------------------------------------------------------------------------------------
# The transistor loop at every bin and both signs
# ---------------------------------------------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases" / "sweeps"
ALL_RUNS = ["ss_8_pstep", "ff_10p2_3_pstep", "tt_8_pstep", "tt_10p2_3_pstep",
            "ss_9p1_3_pstep", "ff_9p1_3_pstep", "tt_9p1_3_pstep", "ss_9d3_pstep", "ff_9d3_pstep",
            "ss_10p2_3_mstep", "ff_8_mstep", "tt_9d3_mstep",
            "ss_8_mstep", "ff_10p2_3_mstep", "tt_8_mstep", "tt_10p2_3_mstep",
            "ss_9p1_3_mstep", "ff_9p1_3_mstep", "tt_9p1_3_mstep", "ss_9d3_mstep", "ff_9d3_mstep"]


def test_spec_corners_from_the_limits(tmp_path):
    cs = sweeps.spec_corners()
    assert [(c["name"], c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in cs] == [
        ("tt", "tt", 1.8, 27.0, "nom", "nom"), ("ss", "ss", 1.71, 125.0, "high", "high"),
        ("ff", "ff", 1.89, -40.0, "low", "low")]
    bad = tmp_path / "l.toml"
    bad.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(sweeps.SweepError, match="temp"):
        sweeps.spec_corners(bad)
    bad.write_text('kind = "models"\n')
    with pytest.raises(sweeps.SweepError, match="no corner"):
        sweeps.spec_corners(bad)
    with pytest.raises(sweeps.SweepError):
        sweeps.spec_corners(tmp_path / "none.toml")


def test_loop_runs_leave_out_the_ci_run_in_order():
    runs = sweeps.loop_runs(sweeps.spec_corners())
    assert [r["name"] for r in runs] == ALL_RUNS
    for corner, own in (("tt", "9.3"), ("ss", "10+2/3"), ("ff", "8")):
        mine = [(r["bin"], r["sign"]) for r in runs if r["corner"] == corner]
        assert len(mine) == 7 and (own, 1) not in mine and (own, -1) in mine
        assert {b for b, s in mine if s > 0} == set(sweeps.LOOP_BINS) - {own}
        # at each corner: its other bins at the + step first, then its own and the rest at the - step
        signs = [s for _, s in mine]
        assert signs == sorted(signs, reverse=True)
        assert mine[3] == (own, -1)
    r = runs[0]
    assert (r["corner"], r["bin"], r["vdd"], r["temp"], r["label"]) == (
        "ss", "8", 1.71, 125.0, "ss, N + alpha = 8, step +0.50 ns (first edge +0.497 ns)")
    assert runs[-1]["label"] == "ff, N + alpha = 9.3, step -0.50 ns (first edge +0.255 ns)"
    assert r["start_error_s"] == pytest.approx(0.497312e-9) and runs[-1]["start_error_s"] == pytest.approx(0.255376e-9)
    assert runs[-1]["n_alpha"] == pytest.approx(9.3) and runs[6]["n_alpha"] == pytest.approx(28 / 3)
    # a development choice keeps the order and still leaves the CI's run out
    tt = [c for c in sweeps.spec_corners() if c["name"] == "tt"]
    assert [r["name"] for r in sweeps.loop_runs(tt, ("8", "9.3"))] == ["tt_8_pstep", "tt_9d3_mstep",
                                                                       "tt_8_mstep"]
    assert [r["name"] for r in sweeps.loop_runs(tt, ("9.3",), (1,))] == []
    with pytest.raises(sweeps.SweepError, match="no bin"):
        sweeps.loop_runs([dict(tt[0], name="hot")])
    with pytest.raises(sweeps.SweepError, match="bin"):
        sweeps.loop_runs(tt, ("9.5",))
    assert [c["bin"] for c in sweeps.ci_runs(sweeps.spec_corners())] == ["9.3", "10+2/3", "8"]


def test_select_corners_bins_signs():
    cs = sweeps.spec_corners()
    c, b, s = sweeps.select(cs, "ff,tt", "9.3,8", "-")
    assert [x["name"] for x in c] == ["tt", "ff"] and b == ("8", "9.3") and s == (-1,)
    assert sweeps.select(cs, None, None, None) == (cs, sweeps.LOOP_BINS, (1, -1))
    assert sweeps.select(cs, "tt", None, "minus,plus")[2] == (1, -1)
    for args in (("xx", None, None), (None, "9", None), (None, None, "+-"), (None, ",", None), (",", None, None)):
        with pytest.raises(sweeps.SweepError):
            sweeps.select(cs, *args)


def test_row_figures_are_the_limits_loop_rows(tmp_path):
    assert sweeps.row_figures() == ["ref_spur_dbc", "static_phase_error_ps", "power_mw", "locked",
                                    "settle_mismatch_pct", "overshoot_mismatch_pct"]
    f = tmp_path / "l.toml"
    f.write_text('[[spec]]\nname = "x"\nfigure = "vco.band_fmin_ghz"\n')
    with pytest.raises(sweeps.SweepError, match="no row"):
        sweeps.row_figures(f)


LOOP_TEXT = """vco_band6_mid_mhz = 912.50
start_band = 6
start_kvco = 2
start_cptrim = 9
bin_n_alpha = 9.333333
start_error_planned_ps = 395.5
run_cycles = 74
locked = 1
hold_mean_error_ps = -3.75
static_phase_error_ps = 27.50
ref_spur_dbc = -70.25
power_mw = 3.125
settle_mismatch_pct = 2.50
note: a note of the bench
"""
ROWS = ["ref_spur_dbc", "static_phase_error_ps", "power_mw", "locked", "settle_mismatch_pct",
        "overshoot_mismatch_pct"]


def test_parse_loop_output_known_answer():
    r = sweeps.parse_loop_output(LOOP_TEXT, "9+1/3", -1, ROWS)
    assert r["start_codes"] == {"band": 6, "kvco": 2, "cptrim": 9}
    assert r["locked"] == 1 and r["cycles"] == 74 and r["notes"] == ["a note of the bench"]
    assert r["rows"] == {"ref_spur_dbc": -70.25, "static_phase_error_ps": 27.5, "power_mw": 3.125, "locked": 1.0,
                         "settle_mismatch_pct": 2.5, "overshoot_mismatch_pct": None}
    assert r["figures"]["vco_band6_mid_mhz"] == 912.5
    # not locked: no figures at lock, none needed
    text = "".join(x + "\n" for x in LOOP_TEXT.splitlines()
                   if not x.startswith(("static", "ref_spur", "power", "locked")))
    r = sweeps.parse_loop_output(text + "locked = 0\n", "9+1/3", -1, ROWS)
    assert r["locked"] == 0 and r["rows"]["power_mw"] is None and r["rows"]["ref_spur_dbc"] is None


def test_parse_loop_output_missing_garbled_or_other_run_fails():
    def without(name):
        return "".join(x + "\n" for x in LOOP_TEXT.splitlines() if not x.startswith(name + " "))

    for name in sweeps.LOOP_NEED + sweeps.LOOP_AT_LOCK:
        with pytest.raises(sweeps.SweepError, match=name):
            sweeps.parse_loop_output(without(name), "9+1/3", -1, ROWS)
    with pytest.raises(sweeps.SweepError, match="not a number"):
        sweeps.parse_loop_output(LOOP_TEXT.replace("power_mw = 3.125", "power_mw = 3.1.2"), "9+1/3", -1, ROWS)
    with pytest.raises(sweeps.SweepError, match="unparsed"):
        sweeps.parse_loop_output(LOOP_TEXT + "Traceback (most recent call last):\n", "9+1/3", -1, ROWS)
    # another bin than asked, in both directions; 9.3 is not 9 + 1/3
    with pytest.raises(sweeps.SweepError, match="not 9.3"):
        sweeps.parse_loop_output(LOOP_TEXT, "9.3", -1, ROWS)
    with pytest.raises(sweeps.SweepError, match="not 9 \\+ 1/3"):
        sweeps.parse_loop_output(LOOP_TEXT.replace("9.333333", "9.300000"), "9+1/3", -1, ROWS)
    # the other sign than asked
    with pytest.raises(sweeps.SweepError, match="not \\+1390.2 ps"):
        sweeps.parse_loop_output(LOOP_TEXT, "9+1/3", 1, ROWS)
    # the + step's planned error at 9 + 1/3 is accepted for +1 and refused for -1
    plus = LOOP_TEXT.replace("start_error_planned_ps = 395.5", "start_error_planned_ps = 1390.2")
    assert sweeps.parse_loop_output(plus, "9+1/3", 1, ROWS)["locked"] == 1
    with pytest.raises(sweeps.SweepError, match="not \\+395.5 ps"):
        sweeps.parse_loop_output(plus, "9+1/3", -1, ROWS)
    with pytest.raises(sweeps.SweepError, match="start_cptrim"):
        sweeps.parse_loop_output(LOOP_TEXT.replace("start_cptrim = 9", "start_cptrim = 9.5"), "9+1/3", -1, ROWS)
    with pytest.raises(sweeps.SweepError, match="start_band"):
        sweeps.parse_loop_output(LOOP_TEXT.replace("start_band = 6", "start_band = 16"), "9+1/3", -1, ROWS)
    with pytest.raises(sweeps.SweepError, match="locked"):
        sweeps.parse_loop_output(LOOP_TEXT.replace("locked = 1", "locked = 2"), "9+1/3", -1, ROWS)


def test_header_compare():
    ours = "* ss corner\n.include /k/a.spice\n.option seed=1\n.temp 125\n.param vdd=1.71\n"
    theirs = "* ss vctrl=0.9\n.include /k/a.spice\n.option seed=1 \n.temp 125\n.param vdd=1.71\n.param vctrl=0.9\n"
    sweeps.compare_headers(ours, theirs, "signoff's", drop_params=("vctrl",))
    with pytest.raises(sweeps.SweepError, match="line 5 of its 5: '\\(none\\)' against '.param vctrl=0.9'"):
        sweeps.compare_headers(ours, theirs + "", "signoff's", drop_params=())
    with pytest.raises(sweeps.SweepError, match="'.temp 125' against '.temp 27'"):
        sweeps.compare_headers(ours, theirs.replace(".temp 125", ".temp 27"), "x", drop_params=("vctrl",))
    with pytest.raises(sweeps.SweepError, match="line 1"):
        sweeps.compare_headers(ours, theirs.replace("a.spice", "b.spice"), "x", drop_params=("vctrl",))
    assert sweeps.header_lines(".PARAM Vctrl = 1\n.param vdd=1\n", ("vctrl",)) == [".param vdd=1"]


def test_corner_header_of_each_corner():
    cs = {c["name"]: c for c in sweeps.spec_corners()}
    ss = sweeps.corner_header_text(cs["ss"])
    assert "parameters_fet_ss.spice" in ss and "res_high__cap_high.spice" in ss
    assert ".temp 125" in ss and ".param vdd=1.71" in ss
    ff = sweeps.corner_header_text(cs["ff"])
    assert "res_low__cap_low.spice" in ff and ".temp -40" in ff and ".param vdd=1.89" in ff
    with pytest.raises(sweeps.SweepError, match="sections"):
        sweeps.corner_header_text(dict(cs["ss"], res="low", cap="low"))


def test_signoff_header_and_the_corner_check(tmp_path, monkeypatch):
    seen = []

    class Done:
        def __init__(self, rc):
            self.returncode = rc

    def fake_run(argv, cwd=None, stdout=None, stderr=None, stdin=None):
        seen.append(list(argv))
        c = argv[argv.index("--corner") + 1]
        d = Path(argv[argv.index("--out") + 1]) / "spec" / "pump" / f"{c}_vctrl_0.9"
        d.mkdir(parents=True)
        corner = {x["name"]: x for x in sweeps.spec_corners()}[c]
        (d / "header.spice").write_text(f"* {c} vctrl=0.9\n" + sweeps.corner_header_text(corner)
                                        + ".param vctrl=0.9\n")
        return Done(0)

    monkeypatch.setattr(sweeps.subprocess, "run", fake_run)
    got = sweeps.corner_headers(sweeps.spec_corners()[1:], tmp_path)
    assert seen[0][:6] == ["signoff", "sim", "signoff/ustapll.toml", "pump", "--corner", "ss"]
    assert "--samples" in seen[0] and "vctrl=0.9" in seen[0]
    assert set(got) == {"ss", "ff"} and ".temp 125" in Path(got["ss"]["header"]).read_text()

    def bad_run(argv, **k):       # signoff's header at another temperature
        fake_run(argv, **k)
        d = Path(argv[argv.index("--out") + 1]) / "spec" / "pump"
        for h in d.glob("*/header.spice"):
            h.write_text(h.read_text().replace(".temp 125", ".temp 100"))
        return Done(0)

    monkeypatch.setattr(sweeps.subprocess, "run", bad_run)
    with pytest.raises(sweeps.SweepError, match=".temp 100"):
        sweeps.corner_headers(sweeps.spec_corners()[1:2], tmp_path / "b")
    monkeypatch.setattr(sweeps.subprocess, "run", lambda *a, **k: Done(1))
    with pytest.raises(sweeps.SweepError, match="left no header"):
        sweeps.signoff_header("ss", tmp_path / "c")


def test_loop_command_sets_the_bin_and_only_the_other_sign(tmp_path, monkeypatch):
    monkeypatch.setenv("LOOP_START_ERROR_S", "5e-9")
    monkeypatch.setenv("LOOP_CYCLES", "280")
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    runs = {r["name"]: r for r in sweeps.loop_runs(sweeps.spec_corners())}
    argv, env = sweeps.loop_command(tmp_path, runs["ss_8_pstep"])
    assert argv[-1].endswith("benches/loop/loop.py")
    assert env["LOOP_BIN"] == "8" and env["SIGNOFF_CORNER"] == "ss" and env["SIGNOFF_VDD"] == "1.71"
    assert env["SIGNOFF_HEADER"] == str(tmp_path / "header.spice") and env["SIGNOFF_DIR"] == str(tmp_path)
    assert "LOOP_START_ERROR_S" not in env and "LOOP_CYCLES" not in env and "SIGNOFF_SEED" not in env
    argv, env = sweeps.loop_command(tmp_path, runs["tt_9p1_3_mstep"], CASES / "fake_loop.py")
    assert env["LOOP_START_ERROR_S"] == "3.95545e-10" and env["LOOP_BIN"] == "9+1/3" and env["SIGNOFF_VDD"] == "1.8"
    assert argv[-1] == str(CASES / "fake_loop.py")


def test_record_loop_section_from_a_results_file():
    data = json.loads((CASES / "results.json").read_text())
    text = record.render(data, "tests/cases/sweeps/results.json")
    assert ("| ss, N + alpha = 8, step +0.50 ns (first edge +0.497 ns) | done | 41.0 | 3 / 2 / 9 | 1 | 71 | -6.25 | -71.25 | 31.50 | "
            "2.875 | 3.50 | 12.75 |") in text
    assert ("| tt, N + alpha = 8, step +0.50 ns (first edge +0.497 ns) | done | 110.0 | 4 / 2 / 8 | 0 | 110 | 212.50 | - | - | - | - "
            "| - |") in text
    assert "| ss, N + alpha = 9.3, step +0.50 ns (first edge +1.250 ns) | failed | 5.0 | - | - | - | - | - | - | - | - | - |" in text
    assert "- tt, N + alpha = 9.3, step -0.50 ns (first edge +0.255 ns): not run: its estimated 100 minutes would pass the deadline" \
        in text
    assert "- ss, N + alpha = 9.3, step +0.50 ns (first edge +1.250 ns): failed: exit 1: the bench printed no start_band" in text
    assert "Left out: the runs of sign-off's loop bench, tt at 9.3, ss at 10 + 2/3, each at the + step" in text
    assert "header of ss: `build/sweeps/headers/ss/header.spice`" in text
    assert "- every point: not run in this record: not asked (--loop-only)" in text
    assert "- every held run: not run in this record: not asked (--loop-only)" in text
    # the columns are the rows' figures, in the results' order
    assert ("| hold mean error (ps) | ref_spur_dbc | static_phase_error_ps | power_mw | settle_mismatch_pct | "
            "overshoot_mismatch_pct |") in text


def test_record_loop_section_garbled_fails():
    base = json.loads((CASES / "results.json").read_text())
    for drop in ("start_codes", "locked", "cycles", "rows"):
        d = json.loads(json.dumps(base))
        del d["loop"][0][drop]
        with pytest.raises(record.RecordError, match=drop):
            record.render(d, "x")
    d = json.loads(json.dumps(base))
    d["loop"][0]["rows"]["power_mw"] = "big"
    with pytest.raises(record.RecordError, match="not a number"):
        record.render(d, "x")
    d = json.loads(json.dumps(base))
    del d["loop_rows"]
    with pytest.raises(record.RecordError, match="loop_rows"):
        record.render(d, "x")
    d = json.loads(json.dumps(base))
    del d["loop"][3]["bin"]
    with pytest.raises(record.RecordError, match="bin"):
        record.render(d, "x")
    d = json.loads(json.dumps(base))
    d["not_asked"] = {"loop": "not asked (--no-loop)"}
    assert "Not run in this record: not asked (--no-loop)." in record.render(d, "x")


def _drive(tmp_path, monkeypatch, args, fake=""):
    """The driver in this process, its loop runs the stand-in (tests/cases/sweeps/fake_loop.py) as subprocesses;
    signoff's header at each corner stands in as corner_header's text with the pump bench's point parameter."""
    def fake_signoff(corner, out):
        c = {x["name"]: x for x in sweeps.spec_corners()}[corner]
        return f"* {corner}\n" + sweeps.corner_header_text(c) + ".param vctrl=0.9\n", f"signoff sim ... {corner}"

    monkeypatch.setattr(sweeps, "signoff_header", fake_signoff)
    monkeypatch.setenv("FAKE_LOOP", fake)
    out = tmp_path / "out"
    rc = sweeps.main(["--loop-only", "--netlist", str(CASES / "cells.spice"), "--loop-bench",
                      str(CASES / "fake_loop.py"), "--out", str(out), "--page", str(tmp_path / "page.md")] + args)
    return rc, json.loads((out / "results.json").read_text()), out


def test_driver_end_to_end_with_a_stand_in(tmp_path, monkeypatch):
    # an output of an earlier run in the folders that the driver writes is removed first
    old = tmp_path / "out" / "loop" / "tt_8_pstep" / "stale.txt"
    old.parent.mkdir(parents=True)
    old.write_text("locked = 1\n")
    stale = tmp_path / "out" / "loop" / "ff_8_pstep"       # a run that this one does not make
    stale.mkdir()
    rc, data, out = _drive(tmp_path, monkeypatch, ["--corners", "tt,ss", "--bins", "8,9.3,10+2/3", "--jobs", "3"],
                           fake="ss:8:fail,tt:10+2/3:garble,ss:9.3:wrongbin,tt:8:unlocked")
    assert rc == 0 and data["finished"]
    got = {r["name"]: r for r in data["loop"]}
    asked = [r["name"] for r in sweeps.loop_runs([c for c in sweeps.spec_corners() if c["name"] != "ff"],
                                                 ("8", "9.3", "10+2/3"))]
    assert data["loop_planned"] == asked and len(asked) == 10
    # every run of the full list is recorded: the asked ones done or failed, the rest not asked
    assert set(got) == set(ALL_RUNS)
    for n in ALL_RUNS:
        assert got[n]["status"] == ("not run" if n not in asked else got[n]["status"])
        if n not in asked:
            assert got[n]["reason"] == "not asked (--corners tt,ss --bins 8,9.3,10+2/3)"
    ok = got["tt_9d3_mstep"]
    assert ok["status"] == "done" and ok["start_codes"] == {"band": 6, "kvco": 2, "cptrim": 8}
    assert ok["locked"] == 1 and ok["cycles"] == 66 and ok["rows"]["static_phase_error_ps"] == 26.0
    assert "LOOP_START_ERROR_S=2.55376e-10" in ok["command"] and "LOOP_BIN=9.3" in ok["command"]
    assert ok["seconds"] > 0 and Path(ok["header"]).read_text() == Path(data["headers"]["tt"]["header"]).read_text()
    assert got["ss_10p2_3_mstep"]["status"] == "done"
    assert "LOOP_START_ERROR_S" not in got["ss_9d3_pstep"]["command"]
    assert got["ss_8_pstep"]["status"] == "failed" and "exit 1" in got["ss_8_pstep"]["reason"]
    assert got["tt_10p2_3_pstep"]["status"] == "failed" and "not a number" in got["tt_10p2_3_pstep"]["reason"]
    assert got["ss_9d3_pstep"]["status"] == "failed" and "not 9.3" in got["ss_9d3_pstep"]["reason"]
    assert got["tt_8_pstep"]["status"] == "done" and got["tt_8_pstep"]["locked"] == 0
    assert not old.exists() and not stale.exists() and (out / "loop" / "tt_8_pstep" / "loop.stdout").is_file()
    assert data["not_asked"] == {"points": "not asked (--loop-only)", "holds": "not asked (--loop-only)"}
    assert data["points"] == [] and data["holds"] == []
    page = (tmp_path / "page.md").read_text()
    assert "| tt, N + alpha = 9.3, step -0.50 ns (first edge +0.255 ns) | done |" in page
    assert "| ss, N + alpha = 8, step +0.50 ns (first edge +0.497 ns) | failed |" in page


def test_driver_deadline_stops_and_skips(tmp_path, monkeypatch):
    import datetime as dt
    end = (dt.datetime.now(dt.timezone.utc) + dt.timedelta(seconds=6)).isoformat()
    rc, data, out = _drive(tmp_path, monkeypatch, ["--corners", "tt", "--bins", "8,9.3", "--jobs", "1",
                                                   "--deadline", end, "--loop-minutes", "0.01"], fake="tt:8:sleep")
    got = {r["name"]: r for r in data["loop"]}
    # the first run sleeps past the deadline: stopped there; the next would pass it: not started
    assert got["tt_8_pstep"]["status"] == "not run"
    assert got["tt_8_pstep"]["reason"].startswith("not finished by the deadline")
    for n in ("tt_9d3_mstep", "tt_8_mstep"):
        assert got[n]["status"] == "not run" and "would pass the deadline" in got[n]["reason"]
        assert "command" not in got[n]
    assert rc == 0


def test_close_adds_the_planned_loop_runs(tmp_path, monkeypatch):
    rc, data, out = _drive(tmp_path, monkeypatch, ["--corners", "ff", "--bins", "8", "--signs", "-"])
    assert [r["name"] for r in data["loop"] if r["status"] == "done"] == ["ff_8_mstep"]
    data["loop"] = [r for r in data["loop"] if r["name"] != "ff_8_mstep"]
    (out / "results.json").write_text(json.dumps(data))
    assert sweeps.main(["--out", str(out), "--page", str(tmp_path / "p2.md"), "close", "--reason",
                        "stopped by hand"]) == 0
    closed = {r["name"]: r for r in json.loads((out / "results.json").read_text())["loop"]}
    assert closed["ff_8_mstep"]["status"] == "not run"
    assert closed["ff_8_mstep"]["reason"].startswith("stopped by hand")
    assert len(closed) == len(ALL_RUNS)
