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
            "loop": [{"name": "tt, start error -1.25 ns", "status": "not run",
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
    assert "- tt, start error -1.25 ns: not run: its estimated 55 minutes would pass the deadline" in text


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
    text = f"cd {root} && python3 {root}/benches/sweeps/run.py --out {root}x/other kit/sky130A {root}"
    got = record.rel(text)
    assert got == f"cd . && python3 benches/sweeps/run.py --out {root}x/other kit/sky130A ."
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
    h, n = sweeps.loop_inputs(tmp_path / "loop", got)
    assert h.read_text() == "* tt\n" and n.is_file()


def test_a_failed_input_run_stops_the_driver(tmp_path, monkeypatch):
    class Done:
        returncode = 1

    monkeypatch.setattr(sweeps.subprocess, "run", lambda *a, **k: Done())
    with pytest.raises(sweeps.SweepError, match="left no header"):
        sweeps.build_inputs(tmp_path / "signoff-tt")
    with pytest.raises(sweeps.SweepError, match="no header.spice"):
        sweeps.loop_inputs(tmp_path / "loop", tmp_path / "nowhere")
