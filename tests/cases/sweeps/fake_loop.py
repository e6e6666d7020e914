#!/usr/bin/env python3
"""A stand-in for the loop bench (benches/loop/loop.py) in the sweeps driver's end-to-end test: it reads the bench's
environment, checks that the header and the netlist are there, and prints figures in the bench's form, made up from
the bin and the sign (no simulation). FAKE_LOOP (a comma list of CORNER:BIN:MODE) makes a run misbehave: fail (exit
1 after a line), garble (a figure that is not a number), unlocked (locked = 0, no figures at lock), wrongbin (another
bin_n_alpha) or sleep (waits 60 s, for the deadline)."""
import os
import sys
import time
from pathlib import Path

from ustapll import startpoint

VALUE = {"8": 8.0, "9+1/3": 28.0 / 3.0, "9.3": 9.3, "10+2/3": 32.0 / 3.0}
OWN = {"tt": "9.3", "ss": "10+2/3", "ff": "8"}
CODES = {"8": 3, "9+1/3": 5, "9.3": 6, "10+2/3": 9}

corner = os.environ["SIGNOFF_CORNER"]
b = os.environ.get("LOOP_BIN") or OWN[corner]
err = float(os.environ.get("LOOP_START_ERROR_S")
            or startpoint.planned_start_error(startpoint.speed_bin(b)))     # the bench's own plan at the bin
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
if f".param vdd={os.environ['SIGNOFF_VDD']}" not in header:
    sys.exit("fake loop: the header does not set the corner's supply")
if not Path(os.environ["SIGNOFF_NETLIST"]).is_file() or not Path(os.environ["SIGNOFF_DIR"]).is_dir():
    sys.exit("fake loop: no netlist or no folder")
modes = {tuple(m.split(":")[:2]): m.split(":")[2] for m in os.environ.get("FAKE_LOOP", "").split(",") if m}
mode = modes.get((corner, b), "")
if mode == "sleep":
    time.sleep(60)
locked = 0 if mode == "unlocked" else 1
print(f"bin_n_alpha = {VALUE[b] + (1.0 if mode == 'wrongbin' else 0.0):.6f}")
print(f"start_band = {CODES[b]}")
print("start_kvco = 2")
minus = "LOOP_START_ERROR_S" in os.environ
print(f"start_cptrim = {7 + minus}")
print(f"start_error_planned_ps = {err * 1e12:.1f}")
print(f"run_cycles = {60 + CODES[b]}")
print(f"locked = {locked}")
print(f"hold_mean_error_ps = {12.25 if minus else -5.5}")
if mode == "fail":
    print("loop bench failed: the main run", file=sys.stderr)
    sys.exit(1)
if locked:
    print(f"static_phase_error_ps = {20 + CODES[b]:.2f}")
    print(f"ref_spur_dbc = {'big' if mode == 'garble' else '-70.50'}")
    print("power_mw = 3.210")
else:
    print("note: not locked: the hold's mean phase error is outside the window")
print(f"settle_mismatch_pct = {1.5 * CODES[b]:.2f}")
print("overshoot_mismatch_pct = 4.00")
