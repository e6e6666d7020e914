#!/usr/bin/env python3
"""Bias block benches: the pump sink's compliance (DC) and the cold start into the real loads (transient).

usage: build/venv/bin/python benches/bias/run_bias.py CORNER {compliance,cold} [--header FILE] [--out DIR]
The corner header is FILE, else $SIGNOFF_HEADER. Each run writes its deck in DIR (default build/bias/CORNER/),
runs ngspice there with one thread, and prints ngspice's own results (the .meas values or the swept current).
Exits non-zero when ngspice fails, prints no result, or prints a result that is incomplete: for cold, each of
i_v2i_final, t_v2i_2pct, v_ib_cp0_final and t_ib_cp0_10mv exactly once as a number; for compliance, the isink
table with as many rows as ngspice's "No. of Data Rows" (ustapll.blockmeas.meas_values and sweep_table).
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
# The measurement functions are in python/ustapll/blockmeas.py (tested in tests/test_block_benches.py).
from ustapll import blockmeas as bm

COLD_KEYS = ("i_v2i_final", "t_v2i_2pct", "v_ib_cp0_final", "t_ib_cp0_10mv")


def check_output(text: str, bench: str, where: str = "ngspice output"):
    """The results of one run, checked: {name: value} for cold, (swept voltage, isink) for compliance.
    Raises ustapll.blockmeas.BlockMeasError when a result is missing, repeated, garbled or truncated."""
    if bench == "cold":
        return bm.meas_values(text, COLD_KEYS, where)
    if bench == "compliance":
        return bm.sweep_table(text, "isink", where)
    raise ValueError(f"check_output: unknown bench {bench!r}")


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("corner")
    ap.add_argument("bench", choices=["compliance", "cold"])
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--out", default=None)
    a = ap.parse_args()
    if not a.header or not Path(a.header).is_file():
        print(f"run_bias: no corner header (give --header or set $SIGNOFF_HEADER): {a.header}", file=sys.stderr)
        return 2
    out = Path(a.out or ROOT / "build" / "bias" / a.corner)
    out.mkdir(parents=True, exist_ok=True)
    name = {"compliance": "compliance", "cold": "cold_start"}[a.bench]
    deck = out / f"{name}.sp"
    deck.write_text((HERE / f"{name}.sp.tpl").read_text().format(HEADER=a.header, ROOT=ROOT))
    (out / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=out, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    (out / f"{name}.log").write_text(proc.stdout)
    lines = [l for l in proc.stdout.splitlines()
             if re.match(r"^(i_v2i_final|t_v2i_2pct|v_ib_cp0_final|t_ib_cp0_10mv)\s+=", l)
             or re.match(r"^\d+\s+\S+\s+\S+$", l.strip())]
    if proc.returncode != 0 or not lines or "failed" in proc.stdout:
        print(f"run_bias: ngspice failed or printed no result; see {out / (name + '.log')}", file=sys.stderr)
        return 1
    try:
        check_output(proc.stdout, a.bench, str(out / (name + ".log")))
    except bm.BlockMeasError as e:
        print(f"run_bias: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
