"""Measurements of the pump bench (benches/pump/pump_bench.py, deck pump_mm.sp) and the preset ladder's
released-load bench (benches/pump/preset_release.py).

Every function fails with ``ustapll.blockmeas.BlockMeasError`` (a ``ValueError``) on input it cannot
measure: a missing or repeated value, a token that is not a number, a current of the wrong sign, an output
not held where the bench put it. Units: A and V in, uA, mV, nA, fF and % out where the names say so.
"""
from __future__ import annotations

import math
import re

from ustapll import blockmeas as bm
from ustapll.blockmeas import BlockMeasError

STATES = ("up", "dn", "both", "idle")
PUMP_KEYS = ["i_up", "trk_up", "i_dn", "trk_dn", "i_both", "trk_both", "i_idle", "trk_idle", "v_out"]

# ngspice messages that void a run even when it exits with 0
_FATAL = re.compile(r"(?im)^.*(error|singular matrix|timestep too small|no convergence|"
                    r"simulation\(s\) aborted|iteration limit reached).*$")


def number(x, name: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError) as exc:
        raise BlockMeasError(f"{name}: {x!r} is not a number") from exc
    if not math.isfinite(v):
        raise BlockMeasError(f"{name}: {x!r} is not finite")
    return v


def check_ngspice_text(text: str, where: str) -> None:
    """Raise on an ngspice message that voids the run (an error, a singular matrix, a failed convergence)."""
    if not isinstance(text, str) or not text.strip():
        raise BlockMeasError(f"{where}: no ngspice output")
    m = _FATAL.search(text)
    if m:
        raise BlockMeasError(f"{where}: ngspice reported '{m.group(0).strip()}'")


_PARAM = re.compile(r"(?im)^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$")


def header_params(text: str) -> dict[str, float]:
    """vdd, vctrl and MC_MM_SWITCH from a signoff corner header (one `.param NAME=VALUE` a line; each must be
    there once, as a number)."""
    found: dict[str, list[str]] = {}
    for m in _PARAM.finditer(text):
        found.setdefault(m.group(1), []).append(m.group(2))
    out = {}
    for k in ("vdd", "vctrl", "MC_MM_SWITCH"):
        if len(found.get(k, [])) != 1:
            raise BlockMeasError(f"header: .param {k} found {len(found.get(k, []))} times, once expected")
        out[k] = number(found[k][0], f"header .param {k}")
    if out["MC_MM_SWITCH"] not in (0.0, 1.0):
        raise BlockMeasError(f"header: MC_MM_SWITCH = {out['MC_MM_SWITCH']}, expected 0 or 1")
    return out


def worst_track_mv(tracks_v: dict[str, float]) -> float:
    """Largest |v(dmp) - v(out)| over the steering states, in mV."""
    if set(tracks_v) != set(STATES):
        raise BlockMeasError(f"worst_track_mv: states {sorted(tracks_v)}, expected {sorted(STATES)}")
    return 1e3 * bm.worst_abs([tracks_v[s] for s in STATES], "dump tracking")


def figures(text: str, vctrl: float, where: str = "pump_mm") -> dict[str, float]:
    """The pump bench's figures from the `print` lines of pump_mm.sp (see benches/pump/pump_bench.py).

    i_up: current the slice drives into out with UP alone on out (positive); i_dn: current it draws from out
    with DN alone (positive); i_both: net current into out with both on; v_out: the held output (must equal
    vctrl within 1 mV, else the instrument did not hold it)."""
    v = bm.print_values(text, PUMP_KEYS, where)
    vctrl = number(vctrl, "vctrl")
    if abs(v["v_out"] - vctrl) > 1e-3:
        raise BlockMeasError(f"{where}: out at {v['v_out']} V, not held at vctrl {vctrl} V")
    if v["i_up"] <= 0 or v["i_dn"] <= 0:
        raise BlockMeasError(f"{where}: UP {v['i_up']} A and DN {v['i_dn']} A must both be positive "
                             "(UP into out, DN out of it): a sign or a steering level is wrong")
    mean = 0.5 * (v["i_up"] + v["i_dn"])
    if abs(v["i_idle"]) > 0.01 * mean:
        raise BlockMeasError(f"{where}: {v['i_idle']} A into out with both sources dumped (steering leaks)")
    tr = {s: v[f"trk_{s}"] for s in STATES}
    out = {
        "updn_mismatch_pct": bm.mismatch_pct(v["i_up"], v["i_dn"]),
        "i_up_ua": 1e6 * v["i_up"],
        "i_dn_ua": 1e6 * v["i_dn"],
        "both_on_mismatch_pct": 100.0 * v["i_both"] / mean,
    }
    for s in STATES:
        out[f"dump_track_{s}_mv"] = 1e3 * tr[s]
    out["dump_track_mv"] = worst_track_mv(tr)
    return out


# ---------------------------------------------------------------- vctrl_preset released

RELEASE_V = ("0p6", "0p9", "1p2")


def release_figures(text: str, where: str = "preset_release") -> dict[str, float]:
    """Figures of preset_release.sp: the leakage out of cp (nA, signed: positive flows out of cp into the block;
    the deck prints ilk_* as the current its source delivers into cp), the capacitance on cp (fF) and the supply
    current (nA) at cp = 0.6 / 0.9 / 1.2 V, with the worst of each. A capacitance that is not positive or above
    100 pF means the AC point or its sign is wrong and raises."""
    keys = [f"{q}_{v}" for v in RELEASE_V for q in ("ilk", "idd", "cap")]
    v = bm.print_values(text, keys, where)
    out: dict[str, float] = {}
    for s in RELEASE_V:
        c = v[f"cap_{s}"]
        if not 0 < c < 100e-12:
            raise BlockMeasError(f"{where}: capacitance {c!r} F at cp = {s} V is not a capacitance")
        out[f"leak_{s}_na"] = 1e9 * v[f"ilk_{s}"]
        out[f"cap_{s}_ff"] = 1e15 * c
        out[f"ivdd_{s}_na"] = 1e9 * v[f"idd_{s}"]
    out["leak_max_na"] = bm.worst_abs([out[f"leak_{s}_na"] for s in RELEASE_V], "leakage")
    out["cap_max_ff"] = bm.min_max([out[f"cap_{s}_ff"] for s in RELEASE_V], "capacitance")[1]
    out["ivdd_max_na"] = bm.worst_abs([out[f"ivdd_{s}_na"] for s in RELEASE_V], "supply current")
    return out
