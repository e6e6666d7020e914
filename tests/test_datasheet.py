"""Tests of docs/datasheet.py's reading of signoff's spec/table.md and spec/values.csv (known-answer files in
tests/cases/datasheet/), of its quoting of source headers, and of its refusal of missing or garbled input."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "docs/datasheet.py")
ds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds)


def test_table_rows_known_answer():
    rows = ds.table_rows((CASES / "table.md").read_text(), "table.md")
    assert len(rows) == 2
    assert rows[1]["Worst"] == "3.5" and rows[1]["Where"] == "ss" and rows[1]["Unit"] == "mW"
    assert rows[0]["Status"] == "met on the schematic"


def test_values_keep_order_and_source():
    v = ds.values((CASES / "values.csv").read_text(), "values.csv")
    assert [w for w, *_ in v["power"]] == ["tt", "ss", "ff"]
    assert v["power"][1] == ("ss", "3.5", "mW", "extracted layout")
    assert v["power"][0][3] == "schematic"


def test_spec_section_puts_each_corner_with_its_row():
    rows = ds.table_rows((CASES / "table.md").read_text(), "table.md")
    v = ds.values((CASES / "values.csv").read_text(), "values.csv")
    lim = {"spec": [{"name": "power", "about": rows[1]["Row"]}, {"name": "lock_tt", "about": rows[0]["Row"]}]}
    out = ds.spec_section(ds.attach_names(rows, v, lim), v)
    line = [ln for ln in out.splitlines() if ln.startswith("| Supply power")][0]
    assert "tt 3.0 (schematic); ss 3.5 (extracted layout); ff 2.5 (schematic)" in line
    assert "| 3.5 | mW | ss |" in line


def test_garbled_table_fails():
    with pytest.raises(ds.DatasheetError):
        ds.table_rows("| Row | Limit |\n|---|---|\n| only one cell |\n", "t")
    with pytest.raises(ds.DatasheetError):
        ds.table_rows("no table here\n", "t")


def test_values_without_columns_fail():
    with pytest.raises(ds.DatasheetError):
        ds.values("row,where,value\npower,tt,3\n", "v")
    with pytest.raises(ds.DatasheetError):
        ds.values("row,where,value,unit,netlist\n", "v")


def test_header_block_quotes_and_missing_marker_fails(tmp_path):
    f = tmp_path / "x.sv"
    f.write_text("// a\n// Register map\n//   0x0 K\n`timescale 1ns/1ps\n")
    assert ds.header_block(f, r"Register map", r"^`timescale") == "Register map\n  0x0 K"
    with pytest.raises(ds.DatasheetError):
        ds.header_block(f, r"Sequence", r"^`timescale")


def test_missing_run_files_fail(tmp_path, capsys):
    (tmp_path / "signoff/ustapll/spec").mkdir(parents=True)
    shutil.copy(CASES / "table.md", tmp_path / "signoff/ustapll/spec/table.md")
    rc = ds.main(["--run", "test", "--build", str(tmp_path), "--out", str(tmp_path / "d.md")])
    assert rc == 1
    err = capsys.readouterr().err
    assert "missing" in err and "run `signoff run signoff/ustapll.toml`" in err   # names the run to make
    assert not (tmp_path / "d.md").exists()
    # the whole IP's run complete, phase_sel's missing: the message names phase_sel's run
    shutil.copy(CASES / "values.csv", tmp_path / "signoff/ustapll/spec/values.csv")
    (tmp_path / "signoff/ustapll/report.json").write_text(json.dumps({"figures": {}}))
    assert ds.main(["--run", "test", "--build", str(tmp_path), "--out", str(tmp_path / "d.md")]) == 1
    err = capsys.readouterr().err
    assert "phase_sel" in err and "run `signoff run signoff/phase_sel.toml`" in err
    assert not (tmp_path / "d.md").exists()


# ------------------------------------------------------------------------------ the integrator's sections

def write_run(root, logs):
    """A build folder's spec/<bench>/<folder>/command.log from {(bench, folder): text}."""
    for (bench, folder), text in logs.items():
        d = root / "signoff/ustapll/spec" / bench / folder
        d.mkdir(parents=True, exist_ok=True)
        (d / "command.log").write_text(text)


def test_bench_logs_read_figure_lines_and_fail_on_a_garbled_one(tmp_path):
    write_run(tmp_path, {("loop", "tt"): "note: x = 3\npower_mw = 4.059\nlocked = 1\n",
                         ("loop", "ss"): "power_mw = 3.774\n"})
    logs = ds.bench_logs(tmp_path / "signoff/ustapll/spec", "loop")
    assert logs == {"ss": {"power_mw": 3.774}, "tt": {"power_mw": 4.059, "locked": 1.0}}
    assert ds.bench_logs(tmp_path / "signoff/ustapll/spec", "budget") == {}
    write_run(tmp_path, {("loop", "ff"): "power_mw = 4.4x\n"})
    with pytest.raises(ds.DatasheetError):
        ds.bench_logs(tmp_path / "signoff/ustapll/spec", "loop")


MODEL_LOG = """note: model parameters x
note: speed bin N + alpha = 8 (800.0 MHz): band 5, cptrim 3, cal_done 1, cal_fail 0
cal_vctrl_v = 0.8431
lock_time_us = 26.970
bw_mhz = 2.0542
note: speed bin N + alpha = 10+2/3 (1066.7 MHz): band 9, cptrim 7, cal_done 1, cal_fail 0
cal_vctrl_v = 0.8467
bw_mhz = 1.9267
assertion_failures = 0
"""


def test_model_bins_give_each_bin_its_own_figures():
    bins = ds.model_bins(MODEL_LOG)
    assert [b["name"] for b in bins] == ["8", "10+2/3"]
    assert bins[0]["band"] == 5 and bins[0]["cptrim"] == 3 and bins[0]["mhz"] == 800.0
    assert bins[0]["bw_mhz"] == 2.0542 and bins[1]["bw_mhz"] == 1.9267       # not swapped
    assert bins[0]["lock_time_us"] == 26.97 and "lock_time_us" not in bins[1]
    with pytest.raises(ds.DatasheetError):
        ds.model_bins(MODEL_LOG.replace("bw_mhz = 1.9267", "bw_mhz = nope"))


def test_speed_bins_from_the_model_bench_and_refusal(tmp_path):
    bins = ds.speed_bins(ROOT / "benches/model/model.py")
    assert ("9.3", 37, 200, 1000) in bins and ("8", 32, 0, 1) in bins
    f = tmp_path / "m.py"
    f.write_text("X = 1\n")
    with pytest.raises(ds.DatasheetError):
        ds.speed_bins(f)
    f.write_text("BINS = ((\"8\", 32, 0),)\n")
    with pytest.raises(ds.DatasheetError):
        ds.speed_bins(f)


LIMITS = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
                     {"name": "ss", "process": "ss", "vdd": 1.71, "temp": 125},
                     {"name": "ff", "process": "ff", "vdd": 1.89, "temp": -40}]}


def test_integrator_sections_figures_and_what_is_not_in_the_run(tmp_path):
    write_run(tmp_path, {
        ("loop", "tt"): "power_mw = 4.0\n", ("loop", "ss"): "power_mw = 3.0\n",
        ("flow", "tt"): "power_locked_ss_100C_1v60_mw = 1.5\npower_cal_ss_100C_1v60_mw = 5.0\n"
                        "power_locked_ff_n40C_1v95_mw = 2.5\npower_locked_ss_n40C_1v60_mw = 1.4\n",
        ("budget", "tt"): "jitter_ps = 6.5\nperiod_jitter_ps = 0.47\ncc_jitter_ps = 0.64\n",
        ("vco", "tt_temp_-40"): "duty_min_pct = 48.1\nduty_max_pct = 49.6\n",
        ("vco", "tt_temp_125"): "duty_min_pct = 49.5\nduty_max_pct = 49.7\n",
        ("model", "tt"): MODEL_LOG,
        ("pump", "tt_vctrl_0.6_sample_1"): "i_up_ua = 1\n", ("pump", "tt_vctrl_0.6_sample_7"): "i_up_ua = 1\n"})
    pdk = tmp_path / "pdk/sky130A/libs.tech/ngspice/corners"
    pdk.mkdir(parents=True)
    for c in ("tt", "ss", "ff", "sf", "fs", "leak"):
        (pdk / (c + ".spice")).write_text("")
    text = "\n".join(ds.integrator_sections(tmp_path, LIMITS, "a test run", pdk_root=tmp_path / "pdk"))
    rows = {ln.split("|")[1].strip(): ln for ln in text.splitlines() if ln.startswith("| ")}
    # power: the core's at each corner, the logic's share as design arithmetic on the nearest Liberty corner
    assert "| 3 | 1.5 at ss_100C_1v60 | 5 at ss_100C_1v60 | 33.3 (design arithmetic" in rows["ss (ss, 1.71 V, 125 C)"]
    assert rows["tt (tt, 1.80 V, 27 C)"].count("not in the run") == 3 and "| 4 |" in rows["tt (tt, 1.80 V, 27 C)"]
    assert "| not in the run | 2.5 at ff_n40C_1v95 |" in rows["ff (ff, 1.89 V, -40 C)"]   # no loop power at ff
    assert "1.4" in rows["(Liberty corner ss_n40C_1v60 alone)"]
    # jitter and duty per corner, missing corners said so
    assert "| tt | 6.5 | 0.47 | 0.64 | 48.10..49.60 at -40 C; 49.50..49.70 at 125 C |" in text
    assert "| ss | not in the run | not in the run | not in the run | not in the run |" in text
    # the frequency plan: K, f, MOD from the model bench, the run's figures where it printed them
    assert "| 8 | 32 | 0 | 1 | 8.0000 | 800.0 | 5, 3, 0.8431, 2.054, 26.97 | not in the run | not in the run |" in text
    assert "| 9.3 | 37 | 200 | 1000 | 9.3000 | not in the run |" in text
    assert "| 10+2/3 | 42 | 2 | 3 | 10.6667 | 1066.7 | 9, 7, 0.8467, 1.927, not in the run |" in text
    # read-only registers, power-down, corners not covered
    assert "no read port" in text and "write-only" in text
    assert "supply 58 pA (tt)" in text
    assert "fs and sf of the kit's corners" in text and "pump bench's 7 samples" in text


def test_config_specs_takes_the_rows_of_every_included_file(tmp_path):
    # a project row of an included part gets its name, so its corners appear beside it (not "not measured")
    (tmp_path / "signoff" / "parts").mkdir(parents=True)
    (tmp_path / "signoff" / "x.limits.toml").write_text('[[spec]]\nname = "power"\nabout = "Supply power"\n')
    (tmp_path / "signoff" / "parts" / "p.toml").write_text('[[spec]]\nname = "tie"\nabout = "Tie bandwidth"\n')
    (tmp_path / "signoff" / "x.toml").write_text(
        'include = ["signoff/x.limits.toml", "signoff/parts/p.toml"]\n[[spec]]\nname = "own"\nabout = "Own row"\n')
    specs = ds.config_specs(tmp_path / "signoff" / "x.toml", tmp_path)
    assert [s["name"] for s in specs] == ["own", "power", "tie"]
    rows = [{"Row": "Tie bandwidth"}, {"Row": "Supply power"}, {"Row": "Unknown"}]
    named = ds.attach_names(rows, {}, {"spec": specs})
    assert [r["_name"] for r in named] == ["tie", "power", ""]


def test_config_specs_missing_include_fails(tmp_path):
    (tmp_path / "x.toml").write_text('include = ["nope.toml"]\n')
    with pytest.raises(ds.DatasheetError):
        ds.config_specs(tmp_path / "x.toml", tmp_path)
