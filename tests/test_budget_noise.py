"""The jitter budget's VCO noise reader (benches/budget/budget.py: ring_devices, vco_keep, read_noise).

- ring_devices splits vco_ring's instances by whether a terminal is a held node (a ring node or vring): on the
  netlist as committed the output stage (the output latch's NAND2s, the middle and output inverters) and the
  restorer's cross-coupled PMOS pair are the loads, every other ring device is counted; a small netlist gives the
  known split, a gate-only or bulk-only terminal on a held node counts; no vco_ring, or an instance without
  terminals, fails.
- vco_keep picks the V2I's, the bias's and the ring's counted devices, not the ring's loads nor the bench's own
  cells; a device below the ring that the netlist does not hold fails.
- read_noise on a frozen state's noise file (tests/cases/budget/vco-noise-frozen-state.txt: the columns of an
  ngspice wrdata file of a noise1 plot, cut to four devices, values typed; the channel noise (.id) of the output
  inverter's NMOS xo2an and of clk_buf's xi3n is '-nan' there, as ngspice writes it for the kit's negative channel
  noise at ff, -40 C): the counted devices' densities are the squares of their totals, the loads and clk_buf are
  left out; the same NaN in a counted device's channel noise fails, as do a garbled number, a short row, a file
  without data and a missing file.
"""
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("budget", ROOT / "benches" / "budget" / "budget.py")
budget = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(budget)
from ustapll import resnoise  # noqa: E402

CASE = ROOT / "tests" / "cases" / "budget" / "vco-noise-frozen-state.txt"
XO2AN_ID = "onoise.m.xvco.xring.xo2an.msky130_fd_pr__nfet_01v8.id"
XRA0N_ID = "onoise.m.xvco.xring.xra0n.msky130_fd_pr__nfet_01v8.id"


def ring_library(text: str) -> dict:
    return resnoise.subckts(text)


def committed_split():
    return budget.ring_devices(ring_library((ROOT / "analog" / "vco_ring.sp").read_text()))


def keep():
    return budget.vco_keep(*committed_split())


# ---- which ring devices are counted

def test_committed_ring_splits_at_the_held_nodes():
    counted, loads = committed_split()
    assert not counted & loads
    for d in ("xra0n", "xra0p", "xrb2n", "xxab0n", "xxba2p", "xdma0", "xdpb1", "xlsna", "xlsib"):
        assert d in counted
    assert loads == {"xlspa", "xlspb", "xo1apa", "xo1apb", "xo1ana", "xo1anb", "xo1bpa", "xo1bpb", "xo1bna",
                     "xo1bnb", "xom1ap", "xom1an", "xom1bp", "xom1bn", "xo2ap", "xo2an", "xo2bp", "xo2bn"}


def test_small_ring_known_split():
    text = (".subckt vco_ring vdd vss vring ck ckb\n"
            "xinv a1 a0 vring vring sky130_fd_pr__pfet_01v8 w=3 l=0.15\n"
            "xgate vss a2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15\n"
            "xout ck w1 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15\n"
            "XNAND y1 x1 na vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15\n"
            "C_w_a0 a0 vss 1e-15\n"
            ".ends vco_ring\n")
    counted, loads = budget.ring_devices(ring_library(text))
    assert counted == {"xinv", "xgate"}
    assert loads == {"xout", "xnand"}


def test_no_vco_ring_fails():
    with pytest.raises(budget.BenchError, match="no vco_ring"):
        budget.ring_devices({})


def test_instance_without_terminals_fails():
    text = ".subckt vco_ring vdd vss vring ck ckb\nxbad model\n.ends vco_ring\n"
    with pytest.raises(budget.BenchError, match="without terminals"):
        budget.ring_devices(ring_library(text))


def test_ring_without_held_terminals_fails():
    text = ".subckt vco_ring vdd vss vring ck ckb\nxo ck w1 vdd vdd sky130_fd_pr__pfet_01v8 w=28\n.ends vco_ring\n"
    with pytest.raises(budget.BenchError, match="no device has a terminal"):
        budget.ring_devices(ring_library(text))


def test_keep_picks_the_counted_blocks_only():
    k = keep()
    assert k("xvco.xring.xra0n")
    assert k("xvco.xring.xlsna") and k("xvco.xv2i.xmn0") and k("xbias.xienn")
    assert not k("xvco.xring.xo2an") and not k("xvco.xring.xlspa") and not k("xvco.xring.xom1bn")
    assert not k("xbuf.xi3n") and not k("xpd0")


def test_keep_fails_on_a_ring_device_the_netlist_does_not_hold():
    with pytest.raises(budget.BenchError, match="not an instance of vco_ring"):
        keep()("xvco.xring.xnew0")


# ---- the noise file of a frozen state

def test_read_noise_known_answer_leaves_the_loads_out():
    f, dev = budget.read_noise(CASE, keep())
    assert list(f) == [1e3, 1e4, 1e5]
    assert set(dev) == {"xvco.xring.xra0n", "xvco.xv2i.xmn0"}
    assert np.allclose(dev["xvco.xring.xra0n"], 4e-24, rtol=1e-12)
    assert np.allclose(dev["xvco.xv2i.xmn0"], 9e-24, rtol=1e-12)
    assert all(np.isfinite(v).all() for v in dev.values())


def test_the_case_holds_the_nan_of_a_load():
    lines = CASE.read_text().split("\n")
    names = lines[0].split()
    col = [ln.split()[names.index(XO2AN_ID)] for ln in lines[1:] if ln.strip()]
    assert col and all(math.isnan(float(x)) for x in col)


def replaced(tmp_path: Path, column: str, value: str, row: int | None = None) -> Path:
    lines = [ln for ln in CASE.read_text().split("\n") if ln.strip()]
    i = lines[0].split().index(column)
    out = [lines[0]]
    for r, ln in enumerate(lines[1:]):
        t = ln.split()
        if row is None or r == row:
            t[i] = value
        out.append(" ".join(t))
    p = tmp_path / "noise.txt"
    p.write_text("\n".join(out) + "\n")
    return p


def test_nan_in_a_counted_device_fails(tmp_path):
    with pytest.raises(budget.BenchError, match="xra0n.*not a finite number"):
        budget.read_noise(replaced(tmp_path, XRA0N_ID, "-nan", row=1), keep())


def test_garbled_number_fails(tmp_path):
    with pytest.raises(budget.BenchError):
        budget.read_noise(replaced(tmp_path, XRA0N_ID, "1.2e-1x", row=2), keep())


def test_short_row_fails(tmp_path):
    lines = CASE.read_text().split("\n")
    p = tmp_path / "noise.txt"
    p.write_text("\n".join([lines[0], lines[1], " ".join(lines[2].split()[:-1]), lines[3]]) + "\n")
    with pytest.raises(budget.BenchError):
        budget.read_noise(p, keep())


def test_file_without_data_fails(tmp_path):
    p = tmp_path / "noise.txt"
    p.write_text(CASE.read_text().split("\n")[0] + "\n")
    with pytest.raises(budget.BenchError, match="no data"):
        budget.read_noise(p, keep())


def test_missing_file_fails(tmp_path):
    with pytest.raises(budget.BenchError):
        budget.read_noise(tmp_path / "absent.txt", keep())
