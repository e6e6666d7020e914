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
