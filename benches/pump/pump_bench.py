#!/usr/bin/env python3
"""The signoff `pump` bench: one cp_slice with the bias, its output held at $SIGNOFF_VCTRL.

signoff runs this once per corner, vctrl point and mismatch sample (row pump_mismatch: vctrl 0.6 / 0.9 / 1.2 V,
30 samples). The corner header ($SIGNOFF_HEADER) switches the kit's mismatch on (`.param MC_MM_SWITCH=1`) and
sets the sample's seed (`.option seed=N`); every device's mismatch is drawn when the deck is read (AGAUSS in the
kit's device subcircuits), so the four steering states below, all in one deck and one ngspice run, share one
sample. The deck (benches/pump/pump_mm.sp) holds the bias (cptrim 8) with four slices on its outputs; slice 0
is measured by DC operating points in four steering states:

    UP only on out, DN only on out, both on out, both dumped.

Figures (`name = number`):
    updn_mismatch_pct      (I_up - I_dn) / mean, %, signed (UP alone and DN alone into out held at vctrl)
    i_up_ua, i_dn_ua       the two currents (magnitudes), uA
    both_on_mismatch_pct   the net current with both on out over the mean of I_up and I_dn, %, signed
    dump_track_up_mv, _dn_mv, _both_mv, _idle_mv   v(dmp) - v(out) in each state, mV, signed
    dump_track_mv          the worst magnitude of the four, mV
    mismatch_on            1 when the header switches the kit's mismatch on, 0 when not

Length: DC operating points only (no transient), one deck a sample and vctrl point, as signoff runs the row: at tt
the 90 runs took 251 s of CPU (`/usr/bin/time -v signoff sim -j 2 signoff/ustapll.toml pump --corner tt`, 233 s
user, 18 s system, the machine shared with other work), about 2.8 s a run, most of it ngspice reading the kit's
models with their mismatch.
Exits non-zero when ngspice fails, a value is missing or garbled, a current has the wrong sign, or the output
was not held at vctrl. Usage: signoff runs it from the project's root; by hand,
    SIGNOFF_HEADER=H SIGNOFF_NETLIST=N SIGNOFF_DIR=D SIGNOFF_VCTRL=0.9 SIGNOFF_VDD=1.8 build/venv/bin/python benches/pump/pump_bench.py
"""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
import pumpmeas as pm  # this bench's own measurement (benches/pump/pumpmeas.py, beside this script)
from ustapll import benchenv

DECK = Path(__file__).resolve().parent / "pump_mm.sp"


def env(name: str) -> str:
    try:
        return benchenv.env(name, "make blocks CORNER=tt")
    except benchenv.BenchError as exc:
        raise SystemExit(f"pump bench: {exc}") from None


def main() -> int:
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    folder = Path(env("SIGNOFF_DIR"))
    vctrl = pm.number(env("SIGNOFF_VCTRL"), "SIGNOFF_VCTRL")
    vdd = pm.number(env("SIGNOFF_VDD"), "SIGNOFF_VDD")
    for f in (header, netlist):
        if not f.is_file():
            raise SystemExit(f"pump bench: {f} is missing")
    htxt = header.read_text()
    hv = pm.header_params(htxt)
    if abs(hv["vctrl"] - vctrl) > 1e-9 or abs(hv["vdd"] - vdd) > 1e-9:
        raise SystemExit(f"pump bench: the header's vctrl/vdd {hv} differ from the environment's {vctrl}/{vdd}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text().replace("HEADER", str(header)).replace("NETLIST", str(netlist))
    deck = deck.replace("VDDV", repr(vdd))
    path = folder / "pump_mm.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    p = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "pump_mm.log").write_text(p.stdout + "\n---- stderr\n" + p.stderr)
    if p.returncode != 0:
        raise SystemExit(f"pump bench: ngspice exited with {p.returncode} on {path}")
    pm.check_ngspice_text(p.stdout + p.stderr, str(path))
    fig = pm.figures(p.stdout, vctrl, str(path))
    fig["mismatch_on"] = float(hv["MC_MM_SWITCH"])
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except pm.BlockMeasError as exc:   # a missing, garbled or impossible value: the run has no figure
        print(f"pump bench: {exc}", file=sys.stderr)
        sys.exit(1)
