"""Measurements of the block benches: benches/vco, benches/div, benches/pump and benches/bias.

The benches run ngspice and hand its text output or its waveform files to the functions here; the functions
turn them into figures. Every function fails loudly on input it cannot measure: a missing or repeated value,
a token that is not a number, NaN or infinity, too few points or edges, a window that runs off the end of a
waveform, a zero divisor, an edge or a sign that contradicts what the function measures. The error is
:class:`BlockMeasError` (a ``ValueError``), or for waveform files the :class:`ustapll.wave.WaveError`
subclasses. No function returns a zero, a NaN or a default in place of a measurement.

Units are SI (s, V, A, C, Hz) unless a name says otherwise (``_ps``, ``_pct``).

ngspice text output
    :func:`parse_meas` reads lines ``name = value`` (both the padded lines that ``meas`` prints and the
    ``name = value`` lines of ``print``); :func:`print_values` reads only ``print``'s lines (exactly one space
    on each side of ``=``), which the VCO bench needs because each of its result blocks is followed by the
    next run's ``meas`` lines with the same names. :func:`result_blocks` splits the output at marker lines
    (``RESULT vc=0.9``) that a deck echoes. :func:`sweep_table` reads the table that ``print`` writes for a
    swept vector and checks it against ngspice's ``No. of Data Rows``.

Waveform files
    are read by :mod:`ustapll.wave`, the project's one wrdata reader (``read_wrdata`` with a header,
    ``read_wrdata_pairs`` without one).

Settling
    :func:`settling_time` is how long after a step the clock period stays within a tolerance of its final
    value; :func:`window_mean` and :func:`peak_excursion` are a node's level before a step and its largest
    move after it.

Edges
    :func:`edges` is :func:`ustapll.wave.find_edges` at ``vdd/2`` with a ``0.1*vdd`` hysteresis band, after
    checking that the samples are finite and the time increases.
"""

from __future__ import annotations

import math
import re
from collections.abc import Mapping

import numpy as np

from ustapll.wave import find_edges

_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")


class BlockMeasError(ValueError):
    """Input that a block measurement cannot measure."""


class MeasMissing(BlockMeasError, KeyError):
    """A value that ngspice did not print, printed more than once, or printed as something not a number."""

    def __str__(self) -> str:  # KeyError would quote the message
        return str(self.args[0]) if self.args else ""


class OutOfRange(BlockMeasError):
    """A target that lies outside the range a curve covers."""


# ---------------------------------------------------------------- helpers


def _num(x, name: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError) as exc:
        raise BlockMeasError(f"{name}: {x!r} is not a number") from exc
    if not math.isfinite(v):
        raise BlockMeasError(f"{name}: {v!r} is not finite")
    return v


def _arr(x, name: str, min_size: int = 1) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise BlockMeasError(f"{name}: not an array of numbers") from exc
    if a.ndim != 1:
        raise BlockMeasError(f"{name}: must be one-dimensional")
    if a.size < min_size:
        raise BlockMeasError(f"{name}: {a.size} value(s), at least {min_size} needed")
    if not np.all(np.isfinite(a)):
        raise BlockMeasError(f"{name}: holds NaN or infinite values")
    return a


def _sorted_edges(x, name: str, min_size: int = 1) -> np.ndarray:
    a = _arr(x, name, min_size)
    if a.size > 1 and np.any(np.diff(a) <= 0):
        raise BlockMeasError(f"{name}: edge times do not increase")
    return a


def min_max(values, name: str = "values") -> tuple[float, float]:
    """Smallest and largest of ``values``; fails on an empty list or a NaN (Python's min and max would not)."""
    a = _arr(values, name, 1)
    return float(a.min()), float(a.max())


def worst_abs(values, name: str = "values") -> float:
    """Largest magnitude among ``values``."""
    a = _arr(values, name, 1)
    return float(np.max(np.abs(a)))


# ---------------------------------------------------------------- ngspice text output

_ASSIGN_ANY = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_ASSIGN_PRINT = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class MeasValues(Mapping):
    """Values that ngspice printed, by name. Looking up a name that is missing, repeated or not a number
    raises :class:`MeasMissing` and says which of the three it is; ``name in values`` is true only for a name
    printed exactly once with a finite number."""

    def __init__(self, tokens: dict[str, list[str]], where: str):
        self.where = where
        self._good: dict[str, float] = {}
        self._bad: dict[str, str] = {}
        for name, toks in tokens.items():
            if len(toks) > 1:
                self._bad[name] = f"printed {len(toks)} times ({', '.join(toks)})"
                continue
            try:
                v = float(toks[0])
            except ValueError:
                self._bad[name] = f"'{toks[0]}' is not a number"
                continue
            if not math.isfinite(v):
                self._bad[name] = f"'{toks[0]}' is not finite"
                continue
            self._good[name] = v

    def _why(self, key: str) -> str:
        return self._bad.get(key, "not found")

    def __getitem__(self, key: str) -> float:
        if key in self._good:
            return self._good[key]
        raise MeasMissing(f"{self.where}: {key} {self._why(key)}")

    def __iter__(self):
        return iter(self._good)

    def __len__(self) -> int:
        return len(self._good)

    def need(self, keys) -> dict[str, float]:
        """The values of ``keys``; raises one :class:`MeasMissing` naming every key that is not usable."""
        bad = [f"{k} {self._why(k)}" for k in keys if k not in self._good]
        if bad:
            raise MeasMissing(f"{self.where}: " + "; ".join(bad))
        return {k: self._good[k] for k in keys}


def _scan(text: str, pattern) -> dict[str, list[str]]:
    if not isinstance(text, str):
        raise BlockMeasError("ngspice output: not text")
    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        m = pattern.match(line)
        if m:
            found.setdefault(m.group(1), []).append(m.group(2))
    return found


def parse_meas(text: str, where: str = "ngspice output") -> MeasValues:
    """Every ``name = value`` line of ngspice's output (``meas`` results and ``print`` lines)."""
    return MeasValues(_scan(text, _ASSIGN_ANY), where)


def meas_values(text: str, keys, where: str = "ngspice output") -> dict[str, float]:
    """The values of ``keys`` from :func:`parse_meas`; each must appear exactly once, as a finite number."""
    return parse_meas(text, where).need(keys)


def print_values(text: str, keys, where: str = "ngspice output") -> dict[str, float]:
    """The values of ``keys`` from the ``name = value`` lines that ngspice's ``print`` writes for scalars.
    The padded lines of ``meas`` (``name      =  value``) are not read."""
    return MeasValues(_scan(text, _ASSIGN_PRINT), where).need(keys)


def result_blocks(text: str, marker: str = "RESULT vc=") -> dict[str, str]:
    """Split ngspice's output at lines that start with ``marker``: {token after the marker: the text up to
    the next marker line}. A marker without a token, or a token seen twice, raises."""
    if not isinstance(text, str):
        raise BlockMeasError("ngspice output: not text")
    blocks: dict[str, list[str]] = {}
    cur = None
    for line in text.splitlines():
        if line.startswith(marker):
            tok = line[len(marker):].split()
            if not tok:
                raise BlockMeasError(f"ngspice output: marker line '{line.strip()}' names nothing")
            if tok[0] in blocks:
                raise BlockMeasError(f"ngspice output: '{marker}{tok[0]}' appears twice")
            cur = blocks[tok[0]] = []
        elif cur is not None:
            cur.append(line)
    return {k: "\n".join(v) for k, v in blocks.items()}


_DATA_ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)")
_TABLE_HEAD = re.compile(r"^\s*Index\s+(\S+(?:\s+\S+)*)\s*$")
_TABLE_ROW = re.compile(r"^\s*(\d+)\s")


def sweep_table(text: str, column: str, where: str = "ngspice output") -> tuple[np.ndarray, np.ndarray]:
    """The table ngspice's ``print COLUMN`` writes after a sweep: (sweep values, COLUMN values).

    Rows are ``index sweep value``; the indices must run 0, 1, 2, ... (a page header that ngspice repeats is
    skipped), every value must be a finite number, and the row count must equal the ``No. of Data Rows``
    line printed before the table (when there is one). Fewer than two rows raises."""
    if not isinstance(text, str):
        raise BlockMeasError(f"{where}: not text")
    lines = text.splitlines()
    head = None
    for n, line in enumerate(lines):
        m = _TABLE_HEAD.match(line)
        if m and column in m.group(1).split():
            head = n
            names = m.group(1).split()
            break
    if head is None:
        raise BlockMeasError(f"{where}: no table with a column '{column}'")
    if len(names) != 2 or names[1] != column:
        raise BlockMeasError(f"{where}: the table has columns {names}, expected a sweep and '{column}'")
    expect = None
    for line in lines[:head]:
        m = _DATA_ROWS.match(line)
        if m:
            expect = int(m.group(1))
    rows = []
    for n, line in enumerate(lines[head + 1:], start=head + 2):
        if not _TABLE_ROW.match(line):
            continue
        toks = line.split()
        if len(toks) != 3:
            raise BlockMeasError(f"{where}:{n}: table row '{line.strip()}' has {len(toks)} fields, not 3")
        if int(toks[0]) != len(rows):
            raise BlockMeasError(f"{where}:{n}: table row index {toks[0]}, expected {len(rows)}")
        rows.append((_num(toks[1], f"{where}:{n}"), _num(toks[2], f"{where}:{n}")))
    if expect is not None and len(rows) != expect:
        raise BlockMeasError(f"{where}: {len(rows)} table rows, ngspice reported {expect} (truncated?)")
    if len(rows) < 2:
        raise BlockMeasError(f"{where}: {len(rows)} table row(s), at least 2 needed")
    a = np.array(rows)
    return a[:, 0], a[:, 1]


# ---------------------------------------------------------------- edges and edge arithmetic


def edges(t, v, vdd: float, edge: str = "rising") -> np.ndarray:
    """Times where ``v`` crosses ``vdd/2`` on a rising or falling edge (:func:`ustapll.wave.find_edges`,
    hysteresis band ``0.1*vdd``). The samples must be finite, at least two, and the time must increase."""
    t = _arr(t, "edges: t", 2)
    v = _arr(v, "edges: v", 2)
    if t.shape != v.shape:
        raise BlockMeasError("edges: t and v differ in length")
    if np.any(np.diff(t) <= 0):
        raise BlockMeasError("edges: time does not increase")
    vdd = _num(vdd, "edges: vdd")
    if vdd <= 0:
        raise BlockMeasError("edges: vdd must be positive")
    return find_edges(t, v, vdd / 2, 0.1 * vdd, edge)


def periods_in_cycles(rises, tck: float) -> np.ndarray:
    """Periods between successive rising edges, in clock cycles of ``tck`` (float)."""
    r = _sorted_edges(rises, "periods_in_cycles: edges", 2)
    tck = _num(tck, "periods_in_cycles: tck")
    if tck <= 0:
        raise BlockMeasError("periods_in_cycles: tck must be positive")
    return np.diff(r) / tck


def preceding(edges_, times) -> np.ndarray:
    """For each time, the latest edge at or before it. A time with no edge at or before it raises."""
    e = _sorted_edges(edges_, "preceding: edges", 1)
    ts = _arr(np.atleast_1d(times), "preceding: times", 1)
    i = np.searchsorted(e, ts, side="right") - 1
    if np.any(i < 0):
        raise BlockMeasError(f"preceding: no edge at or before t = {ts[i < 0][0]!r} (first edge {e[0]!r})")
    return e[i]


def first_after(edges_, t: float) -> float:
    """The first edge strictly after ``t``."""
    e = _sorted_edges(edges_, "first_after: edges", 1)
    t = _num(t, "first_after: t")
    later = e[e > t]
    if later.size == 0:
        raise BlockMeasError(f"first_after: no edge after t = {t!r} (last edge {e[-1]!r})")
    return float(later[0])


def high_times(rises, falls, open_end_ok: bool = False) -> np.ndarray:
    """For each rising edge, the time to the next falling edge, which must come before the next rising edge.

    A last rising edge with no falling edge after it (the waveform ends while high) is dropped when
    ``open_end_ok``, else it raises; so does any pulse whose falling edge is missing."""
    r = _sorted_edges(rises, "high_times: rises", 1)
    f = _sorted_edges(falls, "high_times: falls", 1) if np.size(falls) else np.empty(0)
    out = []
    for k, rr in enumerate(r):
        later = f[f > rr]
        if later.size == 0:
            if open_end_ok and k == r.size - 1:
                break
            raise BlockMeasError(f"high_times: no falling edge after the rising edge at {rr!r}")
        if k + 1 < r.size and later[0] >= r[k + 1]:
            raise BlockMeasError(f"high_times: no falling edge between the rising edges at {rr!r} and {r[k + 1]!r}")
        out.append(later[0] - rr)
    if not out:
        raise BlockMeasError("high_times: no complete pulse")
    return np.array(out)


def value_at(changes, t: float):
    """The value in effect at time ``t`` from ``changes``, a list of (time, value) with increasing times: the
    value of the last change strictly before ``t``. A ``t`` at or before the first change raises."""
    if len(changes) == 0:
        raise BlockMeasError("value_at: no changes")
    times = _sorted_edges([c[0] for c in changes], "value_at: change times", 1)
    t = _num(t, "value_at: t")
    i = int(np.searchsorted(times, t, side="left")) - 1
    if i < 0:
        raise BlockMeasError(f"value_at: t = {t!r} is not after the first change at {times[0]!r}")
    return changes[i][1]


def charge_per_edge(t, i_src, edge_times, window: float) -> np.ndarray:
    """Charge (C) that a voltage source delivers in ``[edge, edge + window]`` after each edge.

    ``i_src`` is ngspice's branch current of the source (positive when current flows into its + terminal),
    so the charge it delivers is ``-integral(i_src)`` (trapezoidal over the samples inside the window). Every
    window must lie inside the waveform and hold at least three samples."""
    t = _arr(t, "charge_per_edge: t", 2)
    i_src = _arr(i_src, "charge_per_edge: current", 2)
    if t.shape != i_src.shape:
        raise BlockMeasError("charge_per_edge: t and the current differ in length")
    if np.any(np.diff(t) <= 0):
        raise BlockMeasError("charge_per_edge: time does not increase")
    e = _arr(np.atleast_1d(edge_times), "charge_per_edge: edges", 1)
    window = _num(window, "charge_per_edge: window")
    if window <= 0:
        raise BlockMeasError("charge_per_edge: window must be positive")
    q = []
    for x in e:
        if x < t[0] or x + window > t[-1]:
            raise BlockMeasError(f"charge_per_edge: window [{x!r}, {x + window!r}] is not inside the waveform "
                                 f"[{t[0]!r}, {t[-1]!r}] (truncated?)")
        m = (t >= x) & (t <= x + window)
        if m.sum() < 3:
            raise BlockMeasError(f"charge_per_edge: fewer than 3 samples in the window at {x!r}")
        q.append(-_trapezoid(i_src[m], t[m]))
    return np.array(q)


def capacitance(q: float, v: float) -> float:
    """``q / v``: an input capacitance from the charge per edge; a charge or swing that is not positive
    (a probe or an edge the wrong way round) raises."""
    q = _num(q, "capacitance: charge")
    v = _num(v, "capacitance: voltage")
    if q <= 0 or v <= 0:
        raise BlockMeasError(f"capacitance: charge {q!r} and voltage {v!r} must both be positive")
    return q / v


# ---------------------------------------------------------------- divider and phase selector


def ratio_periods(r_div, f_div, changes, tck: float, k: int, guard: float = 1.0e-9, skip: int = 3):
    """Periods of ratio ``k`` in the ratios bench, in ck cycles, and the div high time of each.

    ``changes``: (time, ratio) with the starting ratio first at time 0. A period runs from rising edge j to
    j+1 of div; it is judged when j >= ``skip`` (the first periods are power-up), no change (other than the
    start) lies within ``guard`` of its first edge, and the ratio in effect at that edge is ``k``. Returns
    (periods, high times) as arrays, possibly empty when no period of ``k`` is judged."""
    r = _sorted_edges(r_div, "ratio_periods: div rises", 2)
    f = _sorted_edges(f_div, "ratio_periods: div falls", 1)
    tck = _num(tck, "ratio_periods: tck")
    if tck <= 0:
        raise BlockMeasError("ratio_periods: tck must be positive")
    ch_t = np.array([c[0] for c in changes[1:]], dtype=float)
    got, hd = [], []
    for j in range(skip, r.size - 1):
        st = r[j]
        if ch_t.size and np.any(np.abs(ch_t - st) < guard):
            continue
        if value_at(changes, st) != k:
            continue
        got.append((r[j + 1] - st) / tck)
        hd.append((first_after(f, st) - st) / tck)
    return np.array(got), np.array(hd)


def ratio_ok(periods, k: int, tol: float = 0.1, min_periods: int = 2) -> bool:
    """True when at least ``min_periods`` periods were judged and each lasts ``k`` cycles within ``tol``."""
    p = np.asarray(periods, dtype=float)
    if p.size and not np.all(np.isfinite(p)):
        raise BlockMeasError("ratio_ok: periods hold NaN or infinite values")
    return bool(p.size >= min_periods and np.all(np.abs(p - k) < tol))


def period_errors(rises, tck: float, expected, tol: float = 0.1):
    """Compare the div periods (from successive rising edges, in ck cycles, rounded to 0.001) with
    ``expected``: returns (number of periods off by more than ``tol``, the measured periods). Fewer measured
    periods than expected raises."""
    got = np.round(periods_in_cycles(rises, tck), 3)
    exp = _arr(expected, "period_errors: expected", 1)
    if got.size < exp.size:
        raise BlockMeasError(f"period_errors: {got.size} periods measured, {exp.size} expected")
    got = got[: exp.size]
    return int(np.sum(np.abs(got - exp) > tol)), got


def check_channel(r_ck, r_lead, f_lead, r_ch, f_ch, sel_changes, bit: int, tck: float):
    """Check one phase_sel channel against lead, period by period.

    Each channel rising edge must follow the ck rising edge that is ``1 + sel_bit`` cycles after the ck edge
    before lead's rising edge (``sel_bit`` = bit ``bit`` of the code in effect at lead's edge), and its high
    time must equal lead's within ``tck/4``. Returns (error messages, rise delays, fall delays): the delays
    are ``(period j, sel_bit, ch edge - preceding ck edge)`` and ``ch falling edge - preceding ck edge``. A
    channel with another number of rising edges than lead gives one message and no delays."""
    r_lead = _sorted_edges(r_lead, "check_channel: lead rises", 1)
    r_ch = _sorted_edges(r_ch, "check_channel: channel rises", 0) if np.size(r_ch) else np.empty(0)
    if r_ch.size != r_lead.size:
        return [f"ch{bit} edges: {r_ch.size}, lead edges {r_lead.size}"], [], []
    errs, delays, fall_delays = [], [], []
    for j, rl in enumerate(r_lead):
        seli = (int(value_at(sel_changes, rl)) >> bit) & 1
        e_ch = preceding(r_ck, r_ch[j])[0]
        e_ld = preceding(r_ck, rl)[0]
        ncyc = int(round((e_ch - e_ld) / tck))
        if ncyc != 1 + seli:
            errs.append(f"ch{bit} period {j}: {ncyc} cycles after lead, sel {seli}")
        delays.append((j, seli, r_ch[j] - e_ch))
        hl = first_after(f_lead, rl) - rl
        fc = first_after(f_ch, r_ch[j])
        hc = fc - r_ch[j]
        if abs(hc - hl) > tck / 4:
            errs.append(f"ch{bit} period {j}: high {hc / tck:.2f} cycles, lead {hl / tck:.2f}")
        fall_delays.append(fc - preceding(r_ck, fc)[0])
    return errs, delays, fall_delays


def channel_skew_max(delays_by_period: dict, nch: int = 4) -> float:
    """Largest spread (max - min) of the ck -> channel delays within one period, over the periods that have a
    delay for every one of the ``nch`` channels. No such period raises."""
    spreads = []
    for j, d in delays_by_period.items():
        if len(d) == nch:
            lo, hi = min_max(d, f"channel_skew_max: period {j}")
            spreads.append(hi - lo)
    if not spreads:
        raise BlockMeasError(f"channel_skew_max: no period with all {nch} channels")
    return max(spreads)


# ---------------------------------------------------------------- VCO


def line_fit(x, y) -> tuple[float, float, float]:
    """Least-squares line through (x, y): (slope, intercept, largest |residual|). At least three points with
    distinct x are needed (two would leave nothing to check the line against)."""
    x = _arr(x, "line_fit: x", 3)
    y = _arr(y, "line_fit: y", 3)
    if x.shape != y.shape:
        raise BlockMeasError("line_fit: x and y differ in length")
    if np.unique(x).size != x.size:
        raise BlockMeasError("line_fit: repeated x values")
    slope, icpt = np.polyfit(x, y, 1)
    resid = y - (slope * x + icpt)
    return float(slope), float(icpt), float(np.max(np.abs(resid)))


def v_at_f(f_target: float, v, f) -> float:
    """Control voltage at which the frequency is ``f_target``, linear between the points (v, f). ``v`` must
    increase and ``f`` must rise with it; a target outside [f[0], f[-1]] raises :class:`OutOfRange`."""
    v = _sorted_edges(v, "v_at_f: v", 2)
    f = _arr(f, "v_at_f: f", 2)
    f_target = _num(f_target, "v_at_f: target")
    if f.shape != v.shape:
        raise BlockMeasError("v_at_f: v and f differ in length")
    if np.any(np.diff(f) <= 0):
        raise BlockMeasError(f"v_at_f: the frequency does not rise with the control voltage ({f.tolist()})")
    if not f[0] <= f_target <= f[-1]:
        raise OutOfRange(f"v_at_f: {f_target!r} Hz is outside [{f[0]!r}, {f[-1]!r}]")
    return float(np.interp(f_target, f, v))


def band_overlap(f_top: float, f_bottom_next: float, f_bottom: float) -> float:
    """Overlap of a band with the next one, as a fraction of the band's span: (f_b(top) - f_b+1(bottom)) /
    (f_b(top) - f_b(bottom)). A span that is not positive raises."""
    f_top = _num(f_top, "band_overlap: f_top")
    f_bottom_next = _num(f_bottom_next, "band_overlap: f_bottom_next")
    f_bottom = _num(f_bottom, "band_overlap: f_bottom")
    span = f_top - f_bottom
    if span <= 0:
        raise BlockMeasError(f"band_overlap: the band's span {span!r} Hz is not positive")
    return (f_top - f_bottom_next) / span


def pick_band(table: dict, bands, vcs, f_target: float, v_mid: float) -> tuple[int, float]:
    """The band whose curve reaches ``f_target`` at the control voltage nearest ``v_mid``: (band, voltage).

    ``table[(band, vc)]`` is the frequency at each of ``vcs``. Bands that do not reach the target are passed
    over; a band whose frequency does not rise with the voltage raises; no band reaching it raises
    :class:`OutOfRange`. Equal distances go to the lower band."""
    v_mid = _num(v_mid, "pick_band: v_mid")
    cand = []
    for b in bands:
        try:
            v = v_at_f(f_target, vcs, [table[(b, vc)] for vc in vcs])
        except OutOfRange:
            continue
        except KeyError as exc:
            raise BlockMeasError(f"pick_band: no frequency for band {b} at {exc}") from exc
        cand.append((abs(v - v_mid), b, v))
    if not cand:
        raise OutOfRange(f"pick_band: no band reaches {f_target!r} Hz")
    _, b, v = min(cand)
    return b, v


def coverage_ok(f_low: float, f_high: float, overlap_min: float, need_low: float = 0.800e9,
                need_high: float = 1.067e9, need_overlap: float = 0.10) -> bool:
    """True when the lowest band reaches down to ``need_low``, the highest up to ``need_high``, and every
    pair of neighbours overlaps by at least ``need_overlap`` of a span."""
    f_low = _num(f_low, "coverage_ok: f_low")
    f_high = _num(f_high, "coverage_ok: f_high")
    overlap_min = _num(overlap_min, "coverage_ok: overlap_min")
    return bool(f_low <= need_low and f_high >= need_high and overlap_min >= need_overlap)


def supply_current(i_branch: float) -> float:
    """Current a supply source delivers, from ngspice's branch current (negative for a source that delivers
    current). A source that absorbs current (a sign the wrong way round) raises."""
    i = _num(i_branch, "supply_current")
    if i >= 0:
        raise BlockMeasError(f"supply_current: branch current {i!r} A is not negative (the source delivers nothing)")
    return -i


class NotSettled(BlockMeasError):
    """A segment whose period still moves by more than the tolerance inside its own final window; ``final``
    is the window's mean period (s) and ``dev`` the largest relative deviation found there."""

    def __init__(self, message: str, final: float, dev: float):
        super().__init__(message)
        self.final = final
        self.dev = dev


def settling_time(rises, t_step: float, t_end: float, window: float = 20e-9,
                  tol: float = 0.005) -> tuple[float, float, float]:
    """How long after a step at ``t_step`` the clock period takes to stay within ``tol`` of its final value.

    ``rises`` are the clock's rising edges. The periods counted are those between successive edges in
    (``t_step``, ``t_end``]; the final period is the mean of those that start at or after ``t_end - window``.
    Returns (settling time, final period, largest relative deviation inside the window); the settling time
    is the end of the last period off by more than ``tol`` minus ``t_step``, or the first edge after the
    step minus ``t_step`` when no period is off. A period inside the window off by more than ``tol`` raises
    :class:`NotSettled`. Fewer than four periods in the window, edges that stop more than two final periods
    before ``t_end`` (the clock died), ``t_end`` not after ``t_step``, or a window longer than the segment
    raise :class:`BlockMeasError`."""
    r = _sorted_edges(rises, "settling_time: edges", 2)
    t_step = _num(t_step, "settling_time: t_step")
    t_end = _num(t_end, "settling_time: t_end")
    window = _num(window, "settling_time: window")
    tol = _num(tol, "settling_time: tol")
    if t_end <= t_step:
        raise BlockMeasError(f"settling_time: t_end {t_end!r} is not after t_step {t_step!r}")
    if not 0 < window < t_end - t_step:
        raise BlockMeasError(f"settling_time: window {window!r} s must be positive and shorter than the segment")
    if not 0 < tol < 1:
        raise BlockMeasError(f"settling_time: tol {tol!r} must lie between 0 and 1")
    seg = r[(r > t_step) & (r <= t_end)]
    if seg.size < 2:
        raise BlockMeasError(f"settling_time: {seg.size} edge(s) between {t_step!r} and {t_end!r} s")
    p = np.diff(seg)
    inwin = seg[:-1] >= t_end - window
    if np.count_nonzero(inwin) < 4:
        raise BlockMeasError(f"settling_time: {np.count_nonzero(inwin)} period(s) in the final window, 4 needed")
    final = float(p[inwin].mean())
    if t_end - seg[-1] > 2 * final:
        raise BlockMeasError(f"settling_time: the last edge at {seg[-1]!r} s is more than two periods "
                             f"before the end {t_end!r} s (the clock stopped)")
    dev = np.abs(p - final) / final
    dev_win = float(dev[inwin].max())
    if dev_win > tol:
        raise NotSettled(f"settling_time: the period moves by {100 * dev_win:.3f} % inside the final window",
                         final, dev_win)
    off = np.nonzero(dev > tol)[0]
    t_set = (seg[off[-1] + 1] if off.size else seg[0]) - t_step
    return float(t_set), final, dev_win


def _window(t, v, t_from, t_to, name):
    t = _arr(t, f"{name}: t", 2)
    v = _arr(v, f"{name}: v", 2)
    if t.shape != v.shape:
        raise BlockMeasError(f"{name}: t and v differ in length")
    if np.any(np.diff(t) <= 0):
        raise BlockMeasError(f"{name}: time does not increase")
    t_from = _num(t_from, f"{name}: t_from")
    t_to = _num(t_to, f"{name}: t_to")
    if t_to <= t_from:
        raise BlockMeasError(f"{name}: the window end {t_to!r} is not after its start {t_from!r}")
    if t_from < t[0] or t_to > t[-1]:
        raise BlockMeasError(f"{name}: the window [{t_from!r}, {t_to!r}] runs off the waveform "
                             f"[{t[0]!r}, {t[-1]!r}]")
    sel = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(sel) < 2:
        raise BlockMeasError(f"{name}: fewer than two samples in [{t_from!r}, {t_to!r}]")
    return t[sel], v[sel]


def window_mean(t, v, t_from: float, t_to: float) -> float:
    """Time average of ``v`` over the samples in [t_from, t_to] (trapezoidal); the window must lie inside
    the waveform and hold at least two samples."""
    ts, vs = _window(t, v, t_from, t_to, "window_mean")
    return float(_trapezoid(vs, ts) / (ts[-1] - ts[0]))


def peak_excursion(t, v, t_from: float, t_to: float, v_ref: float) -> float:
    """The largest deviation of ``v`` from ``v_ref`` over the samples in [t_from, t_to], with its sign
    (positive when the farthest sample lies above ``v_ref``)."""
    ts, vs = _window(t, v, t_from, t_to, "peak_excursion")
    d = vs - _num(v_ref, "peak_excursion: v_ref")
    return float(d[np.argmax(np.abs(d))])


# ---------------------------------------------------------------- pump, preset, bias


def mismatch_pct(i_up: float, i_dn: float) -> float:
    """(UP - DN) / mean, in percent, from the magnitudes of the UP and DN currents (both positive)."""
    i_up = _num(i_up, "mismatch_pct: i_up")
    i_dn = _num(i_dn, "mismatch_pct: i_dn")
    if i_up <= 0 or i_dn <= 0:
        raise BlockMeasError(f"mismatch_pct: currents {i_up!r}, {i_dn!r} must be positive magnitudes")
    return 200.0 * (i_up - i_dn) / (i_up + i_dn)


def _rout(v_lo, i_lo, v_hi, i_hi, name):
    v_lo, i_lo, v_hi, i_hi = (_num(x, name) for x in (v_lo, i_lo, v_hi, i_hi))
    if v_hi <= v_lo:
        raise BlockMeasError(f"{name}: the second voltage {v_hi!r} must be above the first {v_lo!r}")
    if i_hi == i_lo:
        raise BlockMeasError(f"{name}: equal currents at both voltages (infinite resistance)")
    return v_lo, i_lo, v_hi, i_hi


def rout_source(v_lo: float, i_lo: float, v_hi: float, i_hi: float) -> float:
    """Output resistance of a current source that delivers ``i`` into a node held at ``v``:
    (v_hi - v_lo) / (i_lo - i_hi); positive when the delivered current falls as the node rises."""
    v_lo, i_lo, v_hi, i_hi = _rout(v_lo, i_lo, v_hi, i_hi, "rout_source")
    return (v_hi - v_lo) / (i_lo - i_hi)


def rout_sink(v_lo: float, i_lo: float, v_hi: float, i_hi: float) -> float:
    """Output resistance of a current sink that draws ``i`` from a node held at ``v``:
    (v_hi - v_lo) / (i_hi - i_lo); positive when the drawn current rises with the node."""
    v_lo, i_lo, v_hi, i_hi = _rout(v_lo, i_lo, v_hi, i_hi, "rout_sink")
    return (v_hi - v_lo) / (i_hi - i_lo)


def spread_3sigma(x) -> tuple[float, float, float]:
    """(mean, sample sigma, worst |mean +- 3 sigma|) of at least two values."""
    a = _arr(x, "spread_3sigma", 2)
    mu, sd = float(a.mean()), float(a.std(ddof=1))
    return mu, sd, max(abs(mu + 3 * sd), abs(mu - 3 * sd))


def sigma_pct(x) -> float:
    """Sample sigma over mean, in percent, of at least two values with a non-zero mean."""
    a = _arr(x, "sigma_pct", 2)
    mu = a.mean()
    if mu == 0:
        raise BlockMeasError("sigma_pct: zero mean")
    return float(100.0 * a.std(ddof=1) / mu)


def pct_error(measured: float, reference: float) -> float:
    """100 * (measured / reference - 1)."""
    m = _num(measured, "pct_error: measured")
    r = _num(reference, "pct_error: reference")
    if r == 0:
        raise BlockMeasError("pct_error: zero reference")
    return 100.0 * (m / r - 1.0)


def pin_offset_ps(t_ref: float, t_fb: float) -> float:
    """Phase offset at the PFD pins in ps, positive when the reference edge comes first: t_fb - t_ref."""
    return (_num(t_fb, "pin_offset_ps: t_fb") - _num(t_ref, "pin_offset_ps: t_ref")) * 1e12


def pulse_width(t_rise: float, t_fall: float) -> float:
    """t_fall - t_rise of one pulse; a fall at or before the rise (edges swapped) raises."""
    w = _num(t_fall, "pulse_width: t_fall") - _num(t_rise, "pulse_width: t_rise")
    if w <= 0:
        raise BlockMeasError(f"pulse_width: the falling edge is not after the rising edge ({w!r} s)")
    return w


def zero_cross(x, y) -> float:
    """The x where y crosses zero, linear between the neighbouring points (sorted by x first).

    y must change sign exactly once; a sample exactly at zero between the two signs is the crossing itself,
    and a curve that touches zero without changing sign does not cross. Repeated x, fewer than two points,
    or no or several sign changes raise."""
    x = _arr(x, "zero_cross: x", 2)
    y = _arr(y, "zero_cross: y", 2)
    if x.shape != y.shape:
        raise BlockMeasError("zero_cross: x and y differ in length")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise BlockMeasError("zero_cross: repeated x values")
    nz = np.nonzero(y)[0]
    if nz.size < 2:
        raise BlockMeasError("zero_cross: fewer than two non-zero values")
    s = np.sign(y[nz])
    ch = np.nonzero(s[:-1] != s[1:])[0]
    if ch.size != 1:
        raise BlockMeasError(f"zero_cross: the values change sign {ch.size} times (expected once)")
    i, j = nz[ch[0]], nz[ch[0] + 1]
    if j - i > 2:
        raise BlockMeasError("zero_cross: several values exactly at zero between the two signs")
    if j - i == 2:
        return float(x[i + 1])
    return float(x[i] - y[i] * (x[j] - x[i]) / (y[j] - y[i]))


def hold_shift(v0: float, v_plus: float, v_minus: float) -> float:
    """Largest move of a held node from ``v0`` when the full pump current flows in (v_plus) or out (v_minus)."""
    v0 = _num(v0, "hold_shift: v0")
    return max(abs(_num(v_plus, "hold_shift: v_plus") - v0), abs(_num(v_minus, "hold_shift: v_minus") - v0))


def hold_rout(v_plus: float, v_minus: float, i: float) -> float:
    """Resistance of a holding source: (v_plus - v_minus) / (2 i), with ``i`` (positive) flowing into the node
    for v_plus and out of it for v_minus."""
    i = _num(i, "hold_rout: i")
    if i <= 0:
        raise BlockMeasError("hold_rout: the test current must be positive")
    return (_num(v_plus, "hold_rout: v_plus") - _num(v_minus, "hold_rout: v_minus")) / (2 * i)


def trim_lin_err_pct(i_code: float, i_ref: float, code: int, ref_code: int = 8, *, base: int) -> float:
    """Error of the trimmed slice current against the ideal (base + code)/(base + ref_code) * i_ref, in percent;
    base is the DAC's always-on units (analog/bias.sp: 4 since the trim's span was widened, 8 before), given
    by the caller: no default, so that no caller reads the current against a law the DAC no longer has."""
    i_code = _num(i_code, "trim_lin_err_pct: i_code")
    i_ref = _num(i_ref, "trim_lin_err_pct: i_ref")
    for c in (code, ref_code):
        if not (isinstance(c, (int, np.integer)) and 0 <= c <= 15):
            raise BlockMeasError(f"trim_lin_err_pct: code {c!r} is not 0..15")
    if i_code <= 0 or i_ref <= 0:
        raise BlockMeasError(f"trim_lin_err_pct: currents {i_code!r}, {i_ref!r} must be positive")
    if isinstance(base, bool) or not isinstance(base, (int, np.integer)) or base <= 0:
        raise BlockMeasError(f"trim_lin_err_pct: base {base!r} is not a whole number > 0")
    return 100.0 * (i_code / i_ref / ((base + code) / (base + ref_code)) - 1.0)


def compliance_pct(i_lo: float, i_hi: float, i_nom: float) -> float:
    """|i_hi - i_lo| / i_nom in percent: how much the current moves across the compliance range."""
    i_nom = _num(i_nom, "compliance_pct: i_nom")
    if i_nom <= 0:
        raise BlockMeasError("compliance_pct: the nominal current must be positive")
    return 100.0 * abs(_num(i_hi, "compliance_pct: i_hi") - _num(i_lo, "compliance_pct: i_lo")) / i_nom
