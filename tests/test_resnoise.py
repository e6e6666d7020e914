"""Resistor noise in the jitter budget (python/ustapll/resnoise.py, benches/budget/budget.py).

- Every kit resistor instance of the leaf netlists that the budget's .noise decks simulate has its noise in a
  recorded summary of a real budget run (tests/cases/budget/resistor-noise-tt.txt, written by the bench; its
  first lines say by what run), each element of its kit model present and non-zero, a behavioural body through its
  twin. A summary with one resistor left out, a zero entry, or a garbled summary fails.
- Known answer of the twin: a 1 MOhm sky130_fd_pr__res_xhigh_po_0p69 body, whose noise ngspice leaves out, gets
  4kT/R (R from an operating point of the same kit resistor, T the corner's temperature) within 2 % at tt (27 C)
  and at ss (125 C, the kit's high resistance); without the twin the deck's resistor noise is less than 1 % of it.
These tests run ngspice and read the kit ($PDK_ROOT/sky130A); either missing fails the tests.
"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ustapll import resnoise as rn

ROOT = Path(__file__).resolve().parents[1]
from ustapll import corner_header  # noqa: E402

CASE = ROOT / "tests" / "cases" / "budget" / "resistor-noise-tt.txt"
K_B = 1.380649e-23
# the leaf cells of the budget's .noise decks (benches/budget/budget.py: vco_noise, pump_noise, filter_noise,
# refbuf, whose transient copy drives four PFDs); the kit inverter has no resistor
NOISE_CELLS = ["bias", "vco_v2i", "vco_ring", "clk_buf", "cp_slice", "lpf", "vctrl_preset", "pfd"]


def library(tmp_path: Path) -> dict:
    hdr = tmp_path / "tt.spice"
    hdr.write_text(corner_header.header_text("tt"))
    lib = {}
    for c in NOISE_CELLS:
        lib.update(rn.subckts((ROOT / "analog" / f"{c}.sp").read_text()))
    lib.update(rn.kit_library(hdr))
    return lib


# ---- parsing

def test_logical_lines_join_continuations_and_drop_comments():
    text = "* c\n.subckt a x y  p = 1\n+ q=2 ; tail\nr1 x y {p * 2}\n* mid\n+ tc1 = 3\n.ends a\n"
    assert rn.logical_lines(text) == [".subckt a x y  p=1  q=2", "r1 x y {p * 2}  tc1=3", ".ends a"]
    s = rn.subckts(text)["a"]
    assert s.ports == ["x", "y"] and s.defaults == {"p": "1", "q": "2"}


def test_behavioural_resistor_is_found_and_gets_a_twin(tmp_path):
    lib = library(tmp_path)
    els = rn.resistors(["xr a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=345",
                        "xh a b 0 sky130_fd_pr__res_high_po_1p41 l=36"], lib, ())
    by = {e.path: e for e in els}
    assert set(by) == {"xr.x0.rend1", "xr.x0.rend2", "xr.x0.rbody", "xh.x0.rhead", "xh.x0.rbody"}
    assert by["xr.x0.rbody"].behavioural and not by["xh.x0.rbody"].behavioural
    assert not by["xr.x0.rend1"].behavioural
    assert by["xr.x0.rbody"].params["w"] == pytest.approx(0.69) and by["xr.x0.rbody"].params["l"] == 345
    assert by["xr.x0.rbody"].nodes == ("xr.x0.t1", "xr.x0.t2")
    lines, alias = rn.twins(els, lib)
    assert alias == {"xtw0.rtw_body": "xr.x0.rbody"}
    assert lines[-1].startswith("xtw0 xr.x0.t1 xr.x0.t2 noise_twin__sky130_fd_pr__res_xhigh_po__rbody ")
    assert not any("v(" in ln for ln in lines)


def test_every_resistor_of_the_bench_netlists_is_listed(tmp_path):
    lib = library(tmp_path)
    inst = rn.netlist_resistor_instances(lib, NOISE_CELLS)
    # the netlists' resistors today: bias 2, vco_v2i 1, lpf 2, vctrl_preset 13 (a count that only moves with them)
    assert ("bias", "xr0") in inst and ("lpf", "xr3") in inst and ("vctrl_preset", "xrb") in inst
    assert len(inst) == sum(1 for c in NOISE_CELLS for ln in rn.logical_lines((ROOT / "analog" / f"{c}.sp")
                                                                               .read_text())
                            if ln.split()[-1].startswith("sky130_fd_pr__res") or
                            any(t.startswith("sky130_fd_pr__res") for t in ln.split()))


# ---- the recorded summary of a real budget run

def test_recorded_summary_counts_every_resistor_of_the_netlists(tmp_path):
    lib = library(tmp_path)
    head = CASE.read_text().split("\n")[:2]
    assert head[0].startswith("# ") and "generated" in " ".join(head)
    rows = rn.read_summary(CASE)
    inst = rn.netlist_resistor_instances(lib, NOISE_CELLS)
    assert inst, "no resistor found in the netlists"
    assert rn.missing_instances(rows, inst, lib) == []


def test_summary_missing_one_resistor_fails(tmp_path):
    lib = library(tmp_path)
    rows = [r for r in rn.read_summary(CASE) if not (r["cell"] == "lpf" and r["instance"] == "xr3")]
    bad = rn.missing_instances(rows, rn.netlist_resistor_instances(lib, NOISE_CELLS), lib)
    assert bad == ["lpf.xr3: no noise entry"]
    # one element of an instance (its head) left out
    rows = [r for r in rn.read_summary(CASE) if not r["element"].endswith("xrv.x0.rhead")]
    bad = rn.missing_instances(rows, rn.netlist_resistor_instances(lib, NOISE_CELLS), lib)
    assert bad == ["vco_v2i.xrv: its element x0.rhead has no model noise entry"]


def test_summary_with_a_zero_entry_fails(tmp_path):
    lib = library(tmp_path)
    rows = rn.read_summary(CASE)
    for r in rows:
        if r["cell"] == "bias" and r["instance"] == "xrc":
            r["s"] = 0.0
    bad = rn.missing_instances(rows, rn.netlist_resistor_instances(lib, NOISE_CELLS), lib)
    assert bad == ["bias.xrc: a noise entry that is zero or not finite"]


def test_behavioural_body_without_twin_fails(tmp_path):
    lib = library(tmp_path)
    lib["cellx"] = rn.Subckt("cellx", ["a", "b"], {}, ["xf a b a sky130_fd_pr__res_xhigh_po_0p69 l=250"])
    rows = [dict(deck="d", cell="cellx", instance="xf", element=f"xu.xf.x0.{e}", kind="model", s=1e-26)
            for e in ("rend1", "rend2", "rbody")]
    assert rn.missing_instances(rows, [("cellx", "xf")], lib) == ["cellx.xf: its element x0.rbody has no twin "
                                                                   "noise entry"]
    rows[2]["kind"] = "twin"
    assert rn.missing_instances(rows, [("cellx", "xf")], lib) == []


@pytest.mark.parametrize("text", [
    "",
    "# only a header\n",
    "deck cell instance element kind\nvco_noise bias xr0 xbias.xr0.x0.rbody model\n",
    " ".join(rn.SUMMARY_COLUMNS) + "\nvco_noise bias xr0 xbias.xr0.x0.rbody model 1.0e-26 extra\n",
    " ".join(rn.SUMMARY_COLUMNS) + "\nvco_noise bias xr0 xbias.xr0.x0.rbody model nan?\n",
    " ".join(rn.SUMMARY_COLUMNS) + "\nvco_noise bias xr0 xbias.xr0.x0.rbody guess 1.0e-26\n",
    " ".join(rn.SUMMARY_COLUMNS) + "\n",
])
def test_garbled_summary_fails(tmp_path, text):
    p = tmp_path / "s.txt"
    p.write_text(text)
    with pytest.raises(rn.ResNoiseError):
        rn.read_summary(p)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(rn.ResNoiseError):
        rn.read_summary(tmp_path / "none.txt")


# ---- known answer of the twin: 4kT/R of a 1 MOhm res_xhigh_po body

def twin_run(tmp_path: Path, corner: str, with_twin: bool):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the twin's known answer cannot run")
    hdr = tmp_path / f"{corner}.spice"
    hdr.write_text(corner_header.header_text(corner))
    lib = rn.kit_library(hdr)
    # w = 0.69 um, l = 345 um: about 1.09 MOhm at tt (2 kOhm/sq)
    xr = "xr h 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=345"
    els = rn.resistors([xr], lib, ())
    twin_lines, alias = rn.twins(els, lib) if with_twin else ([], {})
    deck = ["* twin known answer", f".include {hdr}", xr, "rh h 0 1",
            "xq q 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=345", "vq q 0 0.01", "vs s 0 dc 0 ac 1", "rs s 0 1"]
    deck += twin_lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                          "option numdgt=10", "op", "print i(vq)", "noise v(h) vs dec 1 1e6 1e7 1",
                          "setplot noise1", "wrdata n.txt all", ".endc", ".end"]
    run = tmp_path / f"{corner}_{int(with_twin)}"
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (run / "t.sp").write_text("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", "t.sp"], cwd=run, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    i_q = None
    for ln in p.stdout.split("\n"):
        if ln.strip().startswith("i(vq)"):
            i_q = abs(float(ln.split("=")[1]))
    assert i_q, "no operating point current printed"
    lines = (run / "n.txt").read_text().split("\n")
    names, vals = lines[0].split(), [float(x) for x in lines[1].split()]
    found = {}
    for n, v in zip(names, vals):
        r = rn.resistor_vector(n, alias)
        if r and r[0].startswith("xr."):
            found[r[0]] = [v ** 2]
    temp = corner_header.CORNERS[corner][4]
    return els, found, 0.01 / i_q, temp


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_twin_gives_4kt_over_r(tmp_path, corner):
    els, found, r_dc, temp = twin_run(tmp_path, corner, True)
    assert 0.8e6 < r_dc < 1.6e6
    want = 4 * K_B * (temp + 273.15) / r_dc
    body = found["xr.x0.rbody"][0]
    assert body == pytest.approx(want, rel=0.02)
    assert rn.coverage(els, found, lambda o: True) == []


def test_without_twin_the_body_is_missing(tmp_path):
    els, found, r_dc, temp = twin_run(tmp_path, "tt", False)
    want = 4 * K_B * (temp + 273.15) / r_dc
    assert "xr.x0.rbody" not in found
    assert sum(v[0] for v in found.values()) < 0.01 * want        # the heads alone
    assert rn.coverage(els, found, lambda o: True) == ["xr.x0.rbody (behavioural, no twin)"]



def test_joined_lines_keep_case_and_optionally_the_tails():
    text = "* title\n.include /opt/Kit/A.spice\nR1 a b\n+ 1k $ note\necho x; y\n"
    assert rn.joined_lines(text) == [".include /opt/Kit/A.spice", "R1 a b  1k", "echo x"]
    assert rn.joined_lines(text, tails=False) == [".include /opt/Kit/A.spice", "R1 a b  1k $ note", "echo x; y"]
    assert rn.logical_lines(text) == [".include /opt/kit/a.spice", "r1 a b  1k", "echo x"]
