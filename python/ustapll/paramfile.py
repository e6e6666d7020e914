"""The model's parameter file: one `key = value` a line, written by the model's measurement
(python/ustapll/measure.py) from block simulations at one corner, read by the real-number model.

Format: plain text; `#` starts a comment (a whole line or the rest of one); every other non-blank line is
`key = value`. Values are numbers in SI units (the unit is in the key's name), except `corner` and `source`,
which are words. Keys (N, M, P, K are counts written in the file itself):

    corner, source, vdd_v, temp_c, f_ref_hz
    vco_kvco_code                      the gain code of the band curves (the logic's reset gain code)
    vco_nv, vco_vctrl_v_0..N-1         the control voltages of every VCO curve: rising, covering 0.3..1.5 V
    vco_f_hz_b<B>_<i>                  band B = 0..15 at vco_kvco_code, control voltage i
    vco_gain_band                      the band at which the four gain codes are measured (only in a file with
                                       gain-code curves, below)
    vco_f_hz_k<K>_<i>                  gain code K = 0..3 at vco_gain_band, control voltage i (the same)
    pump_nv, pump_vout_v_0..M-1        output voltages of the pump currents, rising
    pump_i_up_a_c<C>_<j>               one slice's UP current sourced into cp (> 0), cptrim C, voltage j
    pump_i_dn_a_c<C>_<j>               one slice's DN current sunk from cp (magnitude, > 0), same
    pfd_reset_delay_s                  UP/DN overlap of one PFD slice with its pump at zero offset, the four slices
                                       fed alike with their shared reset (> 0)
    pfd_noff                           the offsets of each PFD table
    pfd_ncp, pfd_cp_v_0..K-1           the pump output voltages (cp held) of the PFD tables: K >= 2, rising,
                                       covering 0.6..1.2 V
    pfd_offset_s_<i>, pfd_charge_c_<i> the PFD table at the middle voltage pfd_cp_v_<K // 2>: channel edge minus
                                       reference edge (rising, covering -1.5..+1.5 ns) and the net charge of one
                                       PFD + pump slice into cp per reference cycle
    pfd_offset_s_v<j>_<i>, pfd_charge_c_v<j>_<i>   the same at pfd_cp_v_<j>, for every other j
    lpf_r1_ohm, lpf_c1_f, lpf_c2_f, lpf_r3_ohm, lpf_c3_f    the loop filter at the corner (> 0)
    preset_v_c1, preset_v_c2, preset_v_c4                   cp held by each one-hot preset code
    preset_r_hold_ohm_c1, _c2, _c4     the hold's resistance at each tap (> 0): the fall of cp held by that code
                                       under a sunk current, over the current (see Hold below)
    lead_delay_s, ch_delay_s           ck rising -> lead rising, ck rising -> channel rising (> 0)

Gain-code curves: a file of subset "all" with vco_gain_band holds the four gain codes' curves vco_f_hz_k<K>_<i>; one
without vco_gain_band holds none of them (no vco_f_hz_k* key), only the bands at vco_kvco_code, and the model then
runs at that gain code alone (model/vco_rnm.sv stops on another). python/ustapll/measure.py writes the form without
them with vco_gains=False (the model bench, and so the logic bench's files benches/logic/model_params_*.txt,
copied from its run), the form with them by default (benches/sweeps/run.py). A gain-code curve without vco_gain_band, or
vco_gain_band without every curve, fails.
Pump codes: a file of subset "all" holds every cptrim code 0..15; one of subset "loop" (what the transistor
loop's comparison needs) holds every key but the VCO curves (vco_*), with the pump at cptrim 8 and at any other
codes 0..15 of which it holds a pump key (the trim code that calibration picks at the corner), each complete.
Hold: a file with preset_r_hold_ohm_c<C> holds all three (one or two of them fail); the model then holds cp at
each tap through that resistance. A file without them is of the form written before the hold was measured: the
model takes its former bound, 520 ohm, for every tap (model/vctrl_preset_rnm.sv). python/ustapll/measure.py
always writes them.
PFD tables: a file without pfd_ncp is of the form written before the tables at three pump voltages: it holds
one table (pfd_offset_s_<i>, pfd_charge_c_<i>, taken with cp at 0.9 V) and no pfd_cp_v_* or pfd_*_v<j>_* key; the
model then uses that table at every cp (model/pfd_rnm.sv). python/ustapll/measure.py always writes pfd_ncp and
every table.
`read` fails (ParamFileError) on a missing key, a value that is not a number (or not a whole number where a
count or code is meant), a non-rising or short axis, a duplicate key, an unknown key, an unparsed line, and a
current, delay or filter element that is not positive; `write` refuses what `read` would refuse.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

WORD_KEYS = ("corner", "source")
SOURCES = ("schematic", "extracted")
CORNERS = ("tt", "ss", "ff")
N_BANDS = 16
N_KVCO = 4
N_CPTRIM = 16
LOOP_CPTRIM = 8
PRESET_CODES = (1, 2, 4)
# Ranges that the axes must cover: control voltage 0.3..1.5 V; PFD offset -1.5..+1.5 ns; the PFD tables' pump
# voltages 0.6..1.2 V (the loop's control window). A measured offset axis lands within a few ps of its request,
# hence the 20 ps of slack on the offset ends.
VCTRL_COVER = (0.3, 1.5)
OFFSET_COVER = (-1.5e-9 + 20e-12, 1.5e-9 - 20e-12)
PFD_CP_COVER = (0.6, 1.2)
COUNT_KEYS = ("vco_nv", "pump_nv", "pfd_noff", "pfd_ncp", "vco_kvco_code", "vco_gain_band")
_PUMP_KEY = re.compile(r"pump_i_(?:up|dn)_a_c([0-9]+)_[0-9]+")
SUBSETS = ("all", "loop")


class ParamFileError(ValueError):
    """The parameter file is missing, unreadable, incomplete or inconsistent."""


def _fmt(value) -> str:
    if isinstance(value, str):
        return value
    if isinstance(value, (int,)) and not isinstance(value, bool):
        return str(value)
    return f"{float(value):.9g}"


def _scalar_keys(subset: str, cp_tables: bool, gain_curves: bool = True, hold: bool = False) -> list[str]:
    keys = ["corner", "source", "vdd_v", "temp_c", "f_ref_hz"]
    if subset == "all":
        keys += ["vco_kvco_code", "vco_nv"] + (["vco_gain_band"] if gain_curves else [])
    keys += ["pump_nv", "pfd_reset_delay_s", "pfd_noff"] + (["pfd_ncp"] if cp_tables else [])
    keys += ["lpf_r1_ohm", "lpf_c1_f", "lpf_c2_f", "lpf_r3_ohm", "lpf_c3_f"]
    keys += [f"preset_v_c{c}" for c in PRESET_CODES]
    if hold:
        keys += [f"preset_r_hold_ohm_c{c}" for c in PRESET_CODES]
    keys += ["lead_delay_s", "ch_delay_s"]
    return keys


def hold_measured(values: dict) -> bool:
    """True when a set holds the hold's resistances (any preset_r_hold_ohm_* key: then all three must be there)."""
    return any(k.startswith("preset_r_hold_ohm_") for k in values)


def pump_codes(values: dict, subset: str = "all") -> list[int]:
    """The cptrim codes whose pump currents a set of this subset holds, rising: every code for "all"; for "loop"
    LOOP_CPTRIM and every other code 0..N_CPTRIM-1 that has a pump_i_* key in `values` (a key of another code is
    left to the unknown-key check)."""
    if subset == "all":
        return list(range(N_CPTRIM))
    found = {int(m.group(1)) for k in values if (m := _PUMP_KEY.fullmatch(k))}
    return sorted({LOOP_CPTRIM} | {c for c in found if c < N_CPTRIM})


def pfd_stems(values: dict) -> list[tuple[str, str]]:
    """(offset stem, charge stem) of each PFD table, in the order of pfd_cp_v_*: the middle voltage's table is
    pfd_offset_s_<i> / pfd_charge_c_<i>, every other pfd_offset_s_v<j>_<i> / pfd_charge_c_v<j>_<i>. A set without
    pfd_ncp has the one table (see the module text)."""
    if "pfd_ncp" not in values:
        return [("pfd_offset_s_", "pfd_charge_c_")]
    ncp = _count("pfd_ncp", values["pfd_ncp"])
    return [("pfd_offset_s_", "pfd_charge_c_") if j == ncp // 2 else (f"pfd_offset_s_v{j}_", f"pfd_charge_c_v{j}_")
            for j in range(ncp)]


def gain_curves(values: dict, subset: str = "all") -> bool:
    """True when a set of this subset holds the four gain codes' curves: subset "all" with vco_gain_band (see the
    module text)."""
    return subset == "all" and "vco_gain_band" in values


def expected_keys(values: dict, subset: str = "all") -> list[str]:
    """Every key a file of this subset must hold, in the order `write` puts them, given its counts (vco_nv,
    pump_nv, pfd_noff, pfd_ncp), its gain-code curves (gain_curves), its pump codes (pump_codes) and its PFD tables
    (pfd_stems) as read from `values`."""
    if subset not in SUBSETS:
        raise ParamFileError(f"unknown subset {subset!r} (known: {SUBSETS})")
    cp_tables = "pfd_ncp" in values
    gains = gain_curves(values, subset)
    keys = _scalar_keys(subset, cp_tables, gains, hold_measured(values))
    counts = {}
    names = ("vco_nv", "pump_nv", "pfd_noff") if subset == "all" else ("pump_nv", "pfd_noff")
    for k in names + (("pfd_ncp",) if cp_tables else ()):
        if k not in values:
            raise ParamFileError(f"missing key {k}")
        counts[k] = _count(k, values[k])
    out = list(keys)
    if subset == "all":
        nv = counts["vco_nv"]
        out += [f"vco_vctrl_v_{i}" for i in range(nv)]
        out += [f"vco_f_hz_b{b}_{i}" for b in range(N_BANDS) for i in range(nv)]
        if gains:
            out += [f"vco_f_hz_k{k}_{i}" for k in range(N_KVCO) for i in range(nv)]
    npv = counts["pump_nv"]
    out += [f"pump_vout_v_{j}" for j in range(npv)]
    for c in pump_codes(values, subset):
        out += [f"pump_i_up_a_c{c}_{j}" for j in range(npv)]
        out += [f"pump_i_dn_a_c{c}_{j}" for j in range(npv)]
    nof = counts["pfd_noff"]
    if cp_tables:
        out += [f"pfd_cp_v_{j}" for j in range(counts["pfd_ncp"])]
    for off_stem, q_stem in pfd_stems(values):
        out += [f"{off_stem}{i}" for i in range(nof)]
        out += [f"{q_stem}{i}" for i in range(nof)]
    return out


def _count(key: str, value) -> int:
    if isinstance(value, str):
        raise ParamFileError(f"{key} = {value!r} is not a number")
    v = float(value)
    if not math.isfinite(v) or v != int(v) or v < 0:
        raise ParamFileError(f"{key} = {value!r} is not a whole number")
    return int(v)


def _positive(key: str) -> bool:
    return (key.startswith(("pump_i_", "lpf_", "preset_r_hold_ohm_")) or key in ("pfd_reset_delay_s", "lead_delay_s", "ch_delay_s",
                                                            "f_ref_hz", "vdd_v")
            or key.startswith(("vco_f_hz_", "pfd_cp_v_")))


def _axis(values: dict, stem: str, n: int) -> list[float]:
    return [values[f"{stem}{i}"] for i in range(n)]


def check(values: dict, subset: str = "all") -> dict:
    """Check a parameter set (as `read` returns it or `write` takes it); return it with counts as ints.
    Raises ParamFileError on the first fault found."""
    keys = expected_keys(values, subset)
    missing = [k for k in keys if k not in values]
    if missing:
        raise ParamFileError(f"missing key(s): {', '.join(missing[:8])}{' ...' if len(missing) > 8 else ''}")
    extra = sorted(set(values) - set(keys))
    stray = [k for k in extra if k.startswith("vco_f_hz_k")]
    if stray and subset == "all" and not gain_curves(values, subset):
        raise ParamFileError(f"gain-code curve key(s) without vco_gain_band: {', '.join(stray[:8])}")
    if extra:
        raise ParamFileError(f"unknown key(s) for subset {subset!r}: {', '.join(extra[:8])}")
    out = {}
    for k in keys:
        v = values[k]
        if k in WORD_KEYS:
            if not isinstance(v, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", v):
                raise ParamFileError(f"{k} = {v!r} is not a word")
            out[k] = v
            continue
        if isinstance(v, str) or isinstance(v, bool):
            raise ParamFileError(f"{k} = {v!r} is not a number")
        try:
            f = float(v)
        except (TypeError, ValueError):
            raise ParamFileError(f"{k} = {v!r} is not a number") from None
        if not math.isfinite(f):
            raise ParamFileError(f"{k} = {v!r} is not a finite number")
        if k in COUNT_KEYS:
            out[k] = _count(k, f)
        else:
            out[k] = f
            if _positive(k) and not f > 0:
                raise ParamFileError(f"{k} = {v!r} must be positive")
    if out["corner"] not in CORNERS:
        raise ParamFileError(f"corner = {out['corner']!r} is not one of {CORNERS}")
    if out["source"] not in SOURCES:
        raise ParamFileError(f"source = {out['source']!r} is not one of {SOURCES}")
    if subset == "all":
        if not 0 <= out["vco_kvco_code"] < N_KVCO:
            raise ParamFileError(f"vco_kvco_code = {out['vco_kvco_code']} is outside 0..{N_KVCO - 1}")
        if "vco_gain_band" in out and not 0 <= out["vco_gain_band"] < N_BANDS:
            raise ParamFileError(f"vco_gain_band = {out['vco_gain_band']} is outside 0..{N_BANDS - 1}")
        _rising(out, "vco_vctrl_v_", out["vco_nv"], VCTRL_COVER, "V")
    if out["pump_nv"] < 1:
        raise ParamFileError("pump_nv must be at least 1")
    _rising(out, "pump_vout_v_", out["pump_nv"], None, "V")
    if "pfd_ncp" in out:
        if out["pfd_ncp"] < 2:
            raise ParamFileError(f"pfd_ncp = {out['pfd_ncp']}: at least 2 PFD tables are needed")
        _rising(out, "pfd_cp_v_", out["pfd_ncp"], PFD_CP_COVER, "V")
    for off_stem, _ in pfd_stems(out):
        _rising(out, off_stem, out["pfd_noff"], OFFSET_COVER, "s")
    return out


def _rising(values: dict, stem: str, n: int, cover: tuple[float, float] | None, unit: str) -> None:
    if n < 2 and cover is not None:
        raise ParamFileError(f"the axis {stem}* has {n} point(s); at least 2 are needed")
    ax = _axis(values, stem, n)
    for i in range(1, n):
        if not ax[i] > ax[i - 1]:
            raise ParamFileError(f"the axis {stem}* is not rising at point {i}: {ax[i - 1]:g} then {ax[i]:g} {unit}")
    if cover is not None and (ax[0] > cover[0] or ax[-1] < cover[1]):
        raise ParamFileError(f"the axis {stem}* ({ax[0]:g}..{ax[-1]:g} {unit}) does not cover "
                             f"{cover[0]:g}..{cover[1]:g} {unit}")


def write(path: Path, values: dict, subset: str = "all", comments: list[str] | tuple[str, ...] = ()) -> Path:
    """Check `values` and write them to `path` in the file's order (the key list above), `comments` as `#` lines at the top."""
    path = Path(path)
    vals = check(values, subset)
    lines = [f"# {c}" if c else "#" for c in comments]
    lines.append(f"# subset = {subset} (a comment: the reader is told the subset by its caller)")
    for k in expected_keys(vals, subset):
        lines.append(f"{k} = {_fmt(vals[k])}")
    path.write_text("\n".join(lines) + "\n")
    return path


_LINE = re.compile(r"^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse(text: str, where: str = "parameter file") -> dict:
    """Parse `key = value` lines (no checks beyond the syntax and duplicates)."""
    values: dict = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0]
        if not line.strip():
            continue
        m = _LINE.match(line)
        if not m:
            raise ParamFileError(f"{where}:{n}: not a `key = value` line: {raw.strip()!r}")
        key, val = m.groups()
        if key in values:
            raise ParamFileError(f"{where}:{n}: duplicate key {key}")
        if key in WORD_KEYS:
            values[key] = val
            continue
        try:
            f = float(val)
        except ValueError:
            raise ParamFileError(f"{where}:{n}: {key} = {val!r} is not a number") from None
        values[key] = f
    return values


def read(path: Path, subset: str = "all") -> dict:
    """Read and check a parameter file. Counts and codes come back as int, other numbers as float, corner and
    source as str."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise ParamFileError(f"cannot read {path}: {e}") from None
    return check(parse(text, str(path)), subset)


def curve(values: dict, stem: str, n: int) -> list[float]:
    """Values `stem`0 .. `stem`(n-1), e.g. curve(p, 'vco_f_hz_b5_', p['vco_nv'])."""
    return _axis(values, stem, n)
