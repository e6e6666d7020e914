#!/usr/bin/env python3
"""vctrl_preset released (all presets low): leakage out of cp and the capacitance on cp, at cp = 0.6 / 0.9 /
1.2 V (deck benches/pump/preset_release.sp, schematic).

    build/venv/bin/python benches/pump/preset_release.py CORNER [--temp T ...] [--cell analog/vctrl_preset.sp]

CORNER is tt, ss or ff; each --temp runs the corner's models at that temperature (default: the corner's own;
e.g. `ff --temp 125 --temp -40` for both ends). Runs one ngspice at a time in build/pump/release/, one thread.
Prints, per run (prefix CORNER_T<temp>_):
    leak_max_na      the largest |leakage| out of cp over the three voltages, nA
    leak_0p6_na ...  the signed leakage (positive: current flows out of cp into the block), nA
    cap_max_ff       the largest capacitance on cp over the three voltages, fF
    ivdd_max_na      the block's supply current, largest of the three, nA
Exits non-zero when ngspice fails or a value is missing or garbled.
"""
from __future__ import annotations

import argparse
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
import pumpmeas as pm  # this bench's own measurement (benches/pump/pumpmeas.py, beside this script)
from ustapll import corner_header as ch


def run(corner: str, temp: float | None, cell: Path, folder: Path) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    tag = f"{corner}_T{'nom' if temp is None else f'{temp:g}'}"
    hdr = folder / f"{tag}.spice"
    hdr.write_text(ch.header_text(corner, temp))
    vdd = pm.header_params(hdr.read_text() + ".param vctrl=0\n")["vdd"]
    deck = (HERE / "preset_release.sp").read_text()
    deck = deck.replace("HEADER", str(hdr)).replace("CELL", str(cell)).replace("VDDV", repr(vdd))
    path = folder / f"release_{tag}.sp"
    path.write_text(deck)
    p = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"release_{tag}.log").write_text(p.stdout + "\n---- stderr\n" + p.stderr)
    if p.returncode != 0:
        raise SystemExit(f"preset_release: ngspice exited with {p.returncode} on {path}")
    pm.check_ngspice_text(p.stdout + p.stderr, str(path))
    return pm.release_figures(p.stdout, str(path))


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(ch.CORNERS))
    ap.add_argument("--temp", type=float, action="append")
    ap.add_argument("--cell", default=str(ROOT / "analog" / "vctrl_preset.sp"))
    a = ap.parse_args()
    folder = ROOT / "build" / "pump" / "release"
    for t in (a.temp or [None]):
        r = run(a.corner, t, Path(a.cell).resolve(), folder)
        tag = f"{a.corner}_T{ch.CORNERS[a.corner][4] if t is None else t:g}_"
        for k, v in r.items():
            print(f"{tag}{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
