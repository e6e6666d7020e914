#!/usr/bin/env python3
"""Corner headers for the block benches run outside signoff: the same sections of the kit's combined models
that signoff's headers include (libs.tech/combined), for a process, a temperature and a supply.

    build/venv/bin/python -m ustapll.corner_header CORNER [--temp T] [--vdd V] [--mismatch] OUT

CORNER is tt, ss or ff (the specification's corners: tt 1.8 V 27 C, ss 1.71 V 125 C res/cap high, ff 1.89 V
-40 C res/cap low); --temp and --vdd move the temperature or the supply (e.g. ff at 125 C). The header sets
`.param vdd`, `.temp`, `.option seed=1` and MC_MM_SWITCH=0 (1 with --mismatch). The kit is read from
$PDK_ROOT/sky130A; an unset PDK_ROOT stops it with a message naming the variable.
"""
from __future__ import annotations

import argparse
import os
from pathlib import Path

CORNERS = {"tt": ("tt", "nom", "typical", 1.8, 27.0),
           "ss": ("ss", "high", "high", 1.71, 125.0),
           "ff": ("ff", "low", "low", 1.89, -40.0)}


def header_text(corner: str, temp: float | None = None, vdd: float | None = None, mismatch: bool = False) -> str:
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r}: tt, ss or ff")
    proc, rc, rescap, v0, t0 = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ValueError("PDK_ROOT is not set (the folder that holds the kit's sky130A)")
    kit = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise FileNotFoundError(f"{kit}: the kit's combined models are missing")
    rs = "typical__cap_typical" if rescap == "typical" else f"{rescap}__cap_{rescap}"
    c = kit / "continuous"
    inc = [c / f"parameters_fet_{proc}.spice", c / f"parameters_res_{rc}.spice", c / f"parameters_cap_{rc}.spice",
           c / "models_global.spice", c / "models_fet.spice", c / "models_bjt.spice", c / "models_diodes.spice",
           c / "models_resistors.spice", c / "models_capacitors.spice", kit / "corners" / f"{proc}.spice",
           kit / "corners" / proc / "specialized_cells.spice", kit / "rescap" / f"res_{rs}.spice",
           kit / "rescap" / f"res_{rs}__lin.spice"]
    for f in inc:
        if not f.is_file():
            raise FileNotFoundError(f"{f}: missing from the kit")
    t = t0 if temp is None else float(temp)
    v = v0 if vdd is None else float(vdd)
    lines = [f"* {corner} corner, {v:g} V, {t:g} C (python/ustapll/corner_header.py)",
             f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {f}" for f in inc]
    lines += [".option seed=1", f".temp {t:g}", f".param vdd={v:g}"]
    return "\n".join(lines) + "\n"


def bench_header(path: str | None, corner: str, temp: float | None, who: str) -> str:
    """The header text a block bench includes: the file `path` (its --header), else $SIGNOFF_HEADER's, else this
    module's header of the corner at `temp`. A missing file or an unknown corner stops the bench `who`."""
    path = path or os.environ.get("SIGNOFF_HEADER")
    try:
        return Path(path).read_text() if path else header_text(corner, temp)
    except (OSError, ValueError) as e:
        raise SystemExit(f"{who}: no corner header (give --header or set $SIGNOFF_HEADER): {e}") from None


def main() -> None:
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(CORNERS))
    ap.add_argument("out")
    ap.add_argument("--temp", type=float)
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--mismatch", action="store_true")
    a = ap.parse_args()
    try:
        text = header_text(a.corner, a.temp, a.vdd, a.mismatch)
    except (OSError, ValueError) as e:
        raise SystemExit(f"corner_header: {e}") from None
    Path(a.out).write_text(text)


if __name__ == "__main__":
    main()
