"""Waveform files written by ngspice, and edge times found in them.

The project's one reader of ngspice's ``wrdata`` files. :func:`read_wrdata` reads the ASCII file that ``wrdata``
writes after ``set wr_singlescale`` and ``set wr_vecnames``: a first line of vector names, ``time`` first (for
example ``time v(ref) v(ch0) ... i(vmeas)``), then one row of numbers per time point, one column per name.
:func:`read_wrdata_pairs` reads what ``wrdata`` writes without either setting: ``t v1 t v2 ... t vN`` on each row
(the divider's benches); it fails as :func:`read_wrdata` does, and also on time columns that disagree or fewer than
two rows.

The reader fails loudly (a :class:`WaveError` subclass) on a missing file, an empty file, a file with no
header line, a repeated column name (the file was written without ``wr_singlescale``), a short or long row,
a token that is not a number, a time that does not increase, or a value that is NaN or infinite. Asking for
a column that is not in the file raises :class:`WaveColumnMissing`.

Edge times (:func:`find_edges`) are the times where a signal crosses a threshold, found by linear
interpolation between samples, with hysteresis: a rising edge counts only once the signal has been at or
below ``threshold - hysteresis/2`` and then reaches ``threshold + hysteresis/2``; its time is the last
crossing of ``threshold`` itself on that way up. Noise that wanders around the threshold inside the
hysteresis band therefore gives one edge, not several. Falling edges are the mirror image.
"""

from __future__ import annotations

import io
import os

import numpy as np

__all__ = [
    "WaveError",
    "WaveFileMissing",
    "WaveFileEmpty",
    "WaveFormatError",
    "WaveColumnMissing",
    "WaveTimeError",
    "WaveValueError",
    "Wave",
    "read_wrdata",
    "read_wrdata_pairs",
    "find_edges",
]


class WaveError(Exception):
    """Any fault in a waveform file or in a request made of it."""


class WaveFileMissing(WaveError):
    """The waveform file does not exist or cannot be read."""


class WaveFileEmpty(WaveError):
    """The waveform file holds no header, or a header and no rows of numbers."""


class WaveFormatError(WaveError):
    """A header or row that is not what wrdata writes: a short row, a non-numeric token, a bad header."""


class WaveColumnMissing(WaveError, KeyError):
    """A named column is not in the file."""

    def __str__(self) -> str:  # KeyError would quote the message
        return str(self.args[0]) if self.args else ""


class WaveTimeError(WaveError):
    """The time column does not strictly increase."""


class WaveValueError(WaveError):
    """A value is NaN or infinite."""


class Wave:
    """Named columns of one waveform file: ``wave.time`` and ``wave["v(ref)"]``.

    Names are matched without regard to case; a plain node name ``ref`` also finds the column ``v(ref)``.
    """

    def __init__(self, names: list[str], data: np.ndarray, path: str = "<memory>"):
        self.path = path
        self.names = [n.lower() for n in names]
        self._data = data
        self._index = {n: i for i, n in enumerate(self.names)}

    @property
    def time(self) -> np.ndarray:
        return self._data[:, 0]

    def __contains__(self, name: str) -> bool:
        return self._lookup(name) is not None

    def _lookup(self, name: str):
        key = name.strip().lower()
        if key in self._index:
            return self._index[key]
        if "(" not in key and f"v({key})" in self._index:
            return self._index[f"v({key})"]
        return None

    def __getitem__(self, name: str) -> np.ndarray:
        i = self._lookup(name)
        if i is None:
            raise WaveColumnMissing(
                f"{self.path}: no column '{name}'; the file has: {' '.join(self.names)}"
            )
        return self._data[:, i]

    def __len__(self) -> int:
        return self._data.shape[0]


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows_fast(body: str, ncol: int):
    """All rows at C speed, or None if anything is off (the checked parser then says what)."""
    try:
        data = np.loadtxt(io.StringIO(body), dtype=float, comments=None, ndmin=2)
    except (ValueError, IndexError):
        return None
    if data.ndim != 2 or data.shape[1] != ncol or data.shape[0] == 0:
        return None
    return data


def _parse_rows_checked(path: str, rows, ncol: int) -> np.ndarray:
    """Row by row, raising WaveFormatError at the first short, long or non-numeric row."""
    split = []
    for lineno, ln in rows:
        toks = ln.split()
        if len(toks) != ncol:
            kind = "short" if len(toks) < ncol else "long"
            raise WaveFormatError(
                f"{path}:{lineno}: {kind} row: {len(toks)} values where the header names {ncol}"
                + (" (truncated file?)" if lineno == rows[-1][0] and kind == "short" else "")
            )
        for tok in toks:
            if not _is_number(tok):
                raise WaveFormatError(f"{path}:{lineno}: '{tok}' is not a number")
        split.append(toks)
    return np.array(split, dtype=float)


def _read_ascii(path: str) -> str:
    """The text of a waveform file: WaveFileMissing when it cannot be read, WaveFormatError when not ASCII."""
    try:
        with open(path, "r", encoding="ascii", errors="strict") as f:
            return f.read()
    except FileNotFoundError as exc:
        raise WaveFileMissing(f"{path}: no such waveform file") from exc
    except UnicodeDecodeError as exc:
        raise WaveFormatError(f"{path}: not an ASCII wrdata file ({exc})") from exc
    except OSError as exc:
        raise WaveFileMissing(f"{path}: cannot read the waveform file ({exc})") from exc


def read_wrdata(path: str | os.PathLike, columns: list[str] | None = None) -> Wave:
    """Read an ngspice ``wrdata`` file (``wr_singlescale``, ``wr_vecnames``) into a :class:`Wave`.

    ``columns``: names that must be present (checked here, so that a missing one fails before any
    measurement starts). Raises a :class:`WaveError` subclass on every fault listed in the module text.
    """
    path = os.fspath(path)
    text = _read_ascii(path)

    # The header is the first non-blank line; the rows are split into lines only where needed.
    hline, header, pos = 0, "", 0
    while pos < len(text):
        end = text.find("\n", pos)
        end = len(text) if end < 0 else end
        hline += 1
        if text[pos:end].strip():
            header = text[pos:end]
            break
        pos = end + 1
    if not header:
        raise WaveFileEmpty(f"{path}: the waveform file is empty")
    body = text[end + 1 :]

    def rows():
        return [(hline + n + 1, ln) for n, ln in enumerate(body.splitlines()) if ln.strip()]

    names = header.split()
    if any(_is_number(tok) for tok in names):
        raise WaveFormatError(
            f"{path}:{hline}: the first line is not a line of vector names (write it with 'set wr_vecnames')"
        )
    if names[0].lower() != "time":
        raise WaveFormatError(f"{path}:{hline}: the first column is '{names[0]}', not 'time'")
    lowered = [n.lower() for n in names]
    dups = sorted({n for n in lowered if lowered.count(n) > 1})
    if dups:
        raise WaveFormatError(
            f"{path}:{hline}: repeated column name(s) {' '.join(dups)} (write the file with 'set wr_singlescale')"
        )
    if len(names) < 2:
        raise WaveFormatError(f"{path}:{hline}: the header names no vector besides time")

    if not body.strip():
        raise WaveFileEmpty(f"{path}: the waveform file has a header and no rows of numbers")

    ncol = len(names)
    data = _parse_rows_fast(body, ncol)
    if data is None:
        data = _parse_rows_checked(path, rows(), ncol)

    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise WaveValueError(
            f"{path}:{rows()[r][0]}: column '{names[c]}' holds {data[r, c]!r} (NaN or infinite)"
        )

    t = data[:, 0]
    if t.size > 1:
        dt = np.diff(t)
        if (dt <= 0).any():
            r = int(np.argmax(dt <= 0)) + 1
            raise WaveTimeError(
                f"{path}:{rows()[r][0]}: time {t[r]!r} does not increase from {t[r - 1]!r}"
            )

    wave = Wave(names, data, path)
    for name in columns or []:
        wave[name]  # raises WaveColumnMissing
    return wave


def read_wrdata_pairs(path, nvec: int) -> tuple[np.ndarray, np.ndarray]:
    """Read a ``wrdata`` file written without ``wr_singlescale``: each row holds ``t v1 t v2 ... t vN``.

    Returns ``(t, values)`` with ``values[:, k]`` the k-th vector. Raises a :class:`WaveError`
    subclass on a missing or empty file, a row with other than ``2*nvec`` fields (a truncated file), a token
    that is not a number, NaN or infinity, time columns that disagree, fewer than two rows, or a time that
    does not increase."""
    path = os.fspath(path)
    if nvec < 1:
        raise ValueError("read_wrdata_pairs: nvec must be at least 1")
    text = _read_ascii(path)
    rows = [(n, ln) for n, ln in enumerate(text.splitlines(), start=1) if ln.strip()]
    if not rows:
        raise WaveFileEmpty(f"{path}: the waveform file is empty")
    ncol = 2 * nvec
    data = None
    try:  # all rows at C speed; on any fault the row-by-row pass below says where
        data = np.loadtxt(io.StringIO(text), dtype=float, comments=None, ndmin=2)
    except (ValueError, IndexError):
        data = None
    if data is None or data.shape != (len(rows), ncol):
        data = _pair_rows_checked(path, rows, ncol)
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise WaveValueError(f"{path}:{rows[r][0]}: column {c + 1} holds {data[r, c]!r} (NaN or infinite)")
    t = data[:, 0]
    diff = np.abs(data[:, 0::2] - t[:, None]) > 1e-6 * np.maximum(np.abs(t[:, None]), 1e-15)
    if diff.any():
        r, c = np.argwhere(diff)[0]
        raise WaveFormatError(f"{path}:{rows[r][0]}: time column {2 * c + 1} differs from column 1")
    if t.size < 2:
        raise WaveFileEmpty(f"{path}: one row only; a waveform needs at least two")
    dt = np.diff(t)
    if np.any(dt <= 0):
        r = int(np.argmax(dt <= 0)) + 1
        raise WaveTimeError(f"{path}:{rows[r][0]}: time {t[r]!r} does not increase from {t[r - 1]!r}")
    return t, data[:, 1::2]


def _pair_rows_checked(path: str, rows, ncol: int) -> np.ndarray:
    """Row by row, raising WaveFormatError at the first short, long or non-numeric row."""
    data = np.empty((len(rows), ncol))
    for r, (n, ln) in enumerate(rows):
        toks = ln.split()
        if len(toks) != ncol:
            kind = "short" if len(toks) < ncol else "long"
            raise WaveFormatError(f"{path}:{n}: {kind} row: {len(toks)} values, {ncol} expected"
                                  + (" (truncated file?)" if r == len(rows) - 1 and kind == "short" else ""))
        try:
            data[r] = [float(x) for x in toks]
        except ValueError as exc:
            bad = next(x for x in toks if not _is_number(x))
            raise WaveFormatError(f"{path}:{n}: '{bad}' is not a number") from exc
    return data


def find_edges(
    t: np.ndarray,
    v: np.ndarray,
    threshold: float,
    hysteresis: float,
    edge: str = "rising",
) -> np.ndarray:
    """Times where ``v`` crosses ``threshold`` on a ``edge`` ('rising' or 'falling') transition.

    Linear interpolation between samples; hysteresis band ``threshold +- hysteresis/2`` (``hysteresis`` > 0,
    in the signal's unit). A transition counts only when the signal has been on the far side of the band
    before it (a signal that starts high has no rising edge until it has been low). Returns a sorted array,
    possibly empty.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("find_edges: t and v must be one-dimensional arrays of the same length")
    if not (np.isfinite(threshold) and np.isfinite(hysteresis)) or hysteresis <= 0:
        raise ValueError("find_edges: threshold must be finite and hysteresis positive")
    if edge == "rising":
        x, thr = v, float(threshold)
    elif edge == "falling":
        x, thr = -v, -float(threshold)
    else:
        raise ValueError(f"find_edges: edge must be 'rising' or 'falling', not {edge!r}")
    if t.size < 2:
        return np.empty(0)
    lo, hi = thr - hysteresis / 2.0, thr + hysteresis / 2.0

    # Schmitt-trigger state: 1 at or above hi, 0 at or below lo, else the last known state.
    known = (x >= hi) | (x <= lo)
    idx = np.where(known, np.arange(x.size), -1)
    idx = np.maximum.accumulate(idx)
    valid = idx >= 0
    state = np.full(x.size, -1, dtype=int)
    state[valid] = (x[idx[valid]] >= hi).astype(int)

    # Transitions 0 -> 1 at sample j (the first sample at or above hi after a low state).
    j = np.nonzero((state[1:] == 1) & (state[:-1] == 0))[0] + 1
    if j.size == 0:
        return np.empty(0)

    # Threshold crossings: x[i] < thr <= x[i+1]; take the last one before each j.
    cross = np.nonzero((x[:-1] < thr) & (x[1:] >= thr))[0]
    pos = np.searchsorted(cross, j, side="left") - 1
    # A low state (x <= lo < thr) precedes j, so a crossing exists between it and j.
    if (pos < 0).any():  # cannot happen; kept so that a broken invariant fails loudly
        raise RuntimeError("find_edges: a transition without a threshold crossing")
    i = cross[pos]
    x0, x1 = x[i], x[i + 1]
    return t[i] + (thr - x0) * (t[i + 1] - t[i]) / (x1 - x0)
