"""Runner of ustapll's real-number model (model/*.sv around the logic rtl/*.sv) in Verilator.

    build(build_dir, params=None, opt=OPT_BUILD) -> Path
        Verilator build (--binary --timing) of model/*.sv with rtl/*.sv, top tb_rnm (model/tb_rnm.sv, which
        holds pll_rnm); `params` are -G overrides of the top's parameters, whose logic names (KRst, FracRst, ModRst,
        BandRst, KvcoRst, CptrimRst, PresetCodeRst, PresetCyclesRst, ModeRst) pass through pll_rnm to
        ustapll_logic; `opt` is the
        C++ compiler's optimisation of the model's code (Verilator's OPT_FAST and OPT_GLOBAL, see OPT_BUILD).
        Returns the executable. Raises RnmError on failure.
    run(exe, param_file, scenario, out_csv, plusargs) -> dict
        Runs one scenario (model/tb_rnm.sv: step, cold, resp); returns the figures it printed as
        `name = number` (floats) and, for cold and resp, the lock figures below; writes a per-reference-cycle
        CSV to out_csv. Raises RnmError on a non-zero exit, an error or fatal line, or a missing figure.
        A run writes out_csv and, beside it, its edge record (.events) and log (.log), and nothing else (the
        model's binary opens only +events= for writing; a cold run at tt in an empty folder left those three
        files only), so runs with distinct out_csv can go side by side, in one folder too
        (benches/model/model.py run_side_by_side; tests/test_rnm_runner.py).

Per-cycle CSV. step: columns cycle,t_ref_s,err_s,vctrl_v, one row a reference edge from the first; err_s is
the mean over the four channels of (the channel's rising edge nearest the reference edge) minus that reference
rising edge, the definition of the transistor loop's measurement (ustapll.loopmeas.channel_offsets: exactly one
edge of each channel within half a reference period, else the run fails). The last reference edge of the run
only closes the cycle before it and has no row. cold and resp: the same columns and then vco_phase_cyc (the
oscillator's phase in cycles at the reference edge) and lock (the logic's lock output); err_s is empty in a
cycle where a channel has no edge, or more than one, within half a period (acquisition).

Lock figures (cold, resp), the transistor loop bench's criterion applied to the model over a longer window: a
window of HOLD = 60 reference cycles after the reset release meets it when |mean err| <= 150 ps, the means of its
two halves differ by at most 30 ps, and the oscillator's mean frequency over it (its phase at the window's first
and last edge) is within 0.1 % of (K + f/MOD)/Q * f_ref. The transistor bench's 20 cycles hold whole periods of
the modulator's sequence at its N + alpha = 9.3 (5 cycles); at the speed bins 9 + 1/3 and 10 + 2/3 the MASH
1-1-1's state repeats every 9 cycles (python/ustapll/startpoint.py modulator_period: f/MOD = 1/3 or 2/3), so halves
of 10 cycles differ by up to 31 ps at lock (model, tt), halves of 30 by 0.1 ps. lock_time_us is the end of the first
such window from the reset release; cold_start_locked is 1 when the last window of the run meets it, the logic shows lock, cal_done = 1
and cal_fail = 0; cal_vctrl_v is the mean control voltage over that last window. lock_window_offset (not a figure
of run(); the model bench's release-phase sweep takes it from the record) is the largest magnitude of the mean err
over any HOLD-cycle window in which the logic's lock column reads 1 at every edge: the offset from the reference that
the loop holds while the logic flags lock.
A step scenario's parameter file of the loop's subset (no VCO curves) needs the plusargs vco_f0_hz, vco_v0_v
and vco_kvco_hz_per_v (model/vco_rnm.sv).
"""
from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TOP = "tb_rnm"
EXE = "Vtb_rnm"
HOLD = 60
WINDOW_S = 150e-12
DRIFT_S = 30e-12
FREQ_TOL = 1e-3
STEP_FIGURES = ("assertion_failures", "band", "cptrim", "f_start_hz", "vctrl_end_v", "cycles_run")
COLD_FIGURES = ("assertion_failures", "band", "kvco", "cptrim", "cal_done", "cal_fail", "lock", "lol",
                "vctrl_end_v", "cycles_run")
SCENARIOS = ("step", "cold", "resp")
# The cold scenario's length in reference cycles for the model bench and the loop bench's codes
# (benches/model/model.py's header says why that many: the slowest calibration and lock over its corners and bins,
# and the logic's own lock after it, fit in it).
COLD_CYCLES = 4300
# The C++ compiler's optimisation of the model's code (Verilator's OPT_FAST and OPT_GLOBAL; its default is -Os). The
# same model at -O0, -Os, -O1 and -O2 wrote byte for byte the same edge record and log (scenario resp at N + alpha =
# 9.3 with the tt parameter file of the clean-clone CI of commit e8b5982: no option here changes floating-point
# results on x86-64, whose baseline ISA has no fused multiply-add, and no -ffast-math is set); on this machine the
# build took 88 / 81 / 100 s of CPU and that run 17.2 / 11.9 / 7.4 s at -Os / -O1 / -O2 (-O0: 64 s and 65 s). -O1 by
# default (the loop bench's one short run, the tests); the model bench, whose eleven runs took 95 s of CPU at -Os in
# that CI, asks for -O2.
OPT_BUILD = "-O1"
OPT_LONG_RUNS = "-O2"
_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_BAD = re.compile(r"%Error|%Fatal|\$error|Assertion failed|Aborting", re.I)


class RnmError(RuntimeError):
    """The model could not be built or run, or its output is incomplete."""


def sources() -> list[Path]:
    """The model's files (its package first) and the logic's."""
    pkg = MODEL / "rnm_pkg.sv"
    model = sorted(p for p in MODEL.glob("*.sv") if p != pkg)
    rtl = sorted(RTL.glob("*.sv"))
    if not pkg.exists() or not model or not rtl:
        raise RnmError(f"the model's or the logic's sources are missing under {MODEL} / {RTL}")
    return [pkg] + model + rtl


def build(build_dir: Path, params: dict | None = None, opt: str = OPT_BUILD) -> Path:
    """Build the model with Verilator into build_dir; return the executable (see the module docstring)."""
    if opt not in ("-Os", "-O0", "-O1", "-O2"):
        raise RnmError(f"bad optimisation {opt!r} (one of -Os, -O0, -O1, -O2)")
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    gflags = []
    for name, value in (params or {}).items():
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", str(name)):
            raise RnmError(f"bad parameter name {name!r}")
        if not re.fullmatch(r"[0-9'a-fA-FhbdoxX._+-]+", str(value)):
            raise RnmError(f"bad value {value!r} for parameter {name}")
        gflags.append(f"-G{name}={value}")
    cmd = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-MAKEFLAGS", f"OPT_FAST={opt} OPT_GLOBAL={opt}",
           "--top-module", TOP, "--Mdir", str(build_dir), "-o", EXE] + gflags + [str(p) for p in sources()]
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    log = build_dir / "build.log"
    log.write_text(" ".join(cmd) + "\n" + proc.stdout)
    exe = build_dir / EXE
    if proc.returncode != 0 or not exe.exists():
        errors = [line for line in proc.stdout.splitlines() if "%Error" in line][:5]
        raise RnmError(f"Verilator build failed (exit {proc.returncode}); see {log}:\n" + "\n".join(errors))
    return exe


def parse_figures(text: str) -> dict[str, float]:
    """`name = number` lines of the model's output (words such as the scenario's name are skipped)."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return out


class Record:
    """The model's edge record (model/tb_rnm.sv): reference edges with vctrl, phase and lock; channel edges;
    tone segments; the reset release."""

    def __init__(self, path: Path):
        refs, chans, segs, rel = [], {0: [], 1: [], 2: [], 3: []}, [], None
        try:
            text = Path(path).read_text()
        except OSError as e:
            raise RnmError(f"cannot read the model's record {path}: {e}") from None
        for n, line in enumerate(text.splitlines(), 1):
            f = line.split()
            if not f:
                continue
            try:
                if f[0] == "R" and len(f) == 6:
                    refs.append((int(f[1]), float(f[2]), float(f[3]), float(f[4]), int(f[5])))
                elif f[0] == "C" and len(f) == 3 and f[1] in "0123":
                    chans[int(f[1])].append(float(f[2]))
                elif f[0] == "S" and len(f) == 5:
                    segs.append((int(f[1]), int(f[2]), float(f[3]), float(f[4])))
                elif f[0] == "X" and len(f) == 2:
                    rel = float(f[1])
                else:
                    raise ValueError
            except ValueError:
                raise RnmError(f"{path}:{n}: unparsed record line {line!r}") from None
        if len(refs) < 2:
            raise RnmError(f"{path}: fewer than two reference edges")
        if rel is None:
            raise RnmError(f"{path}: no reset release in the record")
        r = np.array(refs, dtype=float)
        self.k = r[:, 0].astype(int)
        self.t_ref = r[:, 1]
        self.vctrl = r[:, 2]
        self.phase = r[:, 3]
        self.lock = r[:, 4].astype(int)
        self.ch = [np.array(chans[i]) for i in range(4)]
        self.segments = segs
        self.release = rel
        if np.any(np.diff(self.t_ref) <= 0):
            raise RnmError(f"{path}: reference edges not rising in time")

    def errors(self, f_ref: float, strict: bool) -> np.ndarray:
        """err (s) of every reference edge but the last (see the module docstring); NaN where undefined
        unless strict, which raises instead."""
        half = 0.5 / f_ref
        starts = self.t_ref[:-1]
        out = np.zeros(starts.size)
        for c, tc in enumerate(self.ch):
            lo = np.searchsorted(tc, starts - half, side="right")
            hi = np.searchsorted(tc, starts + half, side="right")
            count = hi - lo
            bad = count != 1
            if strict and bad.any():
                k = int(np.argmax(bad))
                raise RnmError(f"channel {c}: {int(count[k])} rising edges within half a reference period of "
                               f"reference edge {k} (t = {starts[k] * 1e9:.4f} ns)")
            if tc.size == 0:
                out += np.nan
                continue
            out += np.where(bad, np.nan, tc[np.minimum(lo, tc.size - 1)] - starts)
        return out / 4.0


def write_csv(path: Path, rec: Record, err: np.ndarray, extra: bool) -> None:
    lines = ["cycle,t_ref_s,err_s,vctrl_v" + (",vco_phase_cyc,lock" if extra else "")]
    for i in range(err.size):
        e = "" if math.isnan(err[i]) else f"{err[i]:.6e}"
        row = f"{rec.k[i]},{rec.t_ref[i]:.15e},{e},{rec.vctrl[i]:.9e}"
        if extra:
            row += f",{rec.phase[i]:.12e},{rec.lock[i]}"
        lines.append(row)
    Path(path).write_text("\n".join(lines) + "\n")


def lock_window_ok(err: np.ndarray, phase: np.ndarray, t: np.ndarray, f_target: float) -> bool:
    """The loop bench's lock criterion over one window (err, and phase/t at its edges, one more than err)."""
    if err.size < 2 or np.isnan(err).any():
        return False
    half = err.size // 2
    f = (phase[-1] - phase[0]) / (t[-1] - t[0])
    return bool(abs(err.mean()) <= WINDOW_S and abs(err[:half].mean() - err[-half:].mean()) <= DRIFT_S
                and abs(f / f_target - 1) <= FREQ_TOL)


def lock_figures(rec: Record, err: np.ndarray, f_target: float, figures: dict) -> dict:
    """lock_time_us, cold_start_locked, cal_vctrl_v (see the module docstring)."""
    n = err.size
    first = int(np.searchsorted(rec.t_ref, rec.release))
    out = {}
    t_lock = None
    for k in range(first, n - HOLD + 1):
        if lock_window_ok(err[k:k + HOLD], rec.phase[k:k + HOLD + 1], rec.t_ref[k:k + HOLD + 1], f_target):
            t_lock = rec.t_ref[k + HOLD]
            break
    last = n - HOLD
    if last < first:
        raise RnmError(f"the run has fewer than {HOLD} reference cycles after the reset release")
    end_ok = lock_window_ok(err[last:], rec.phase[last:n + 1], rec.t_ref[last:n + 1], f_target)
    locked = int(end_ok and figures.get("lock") == 1 and figures.get("cal_done") == 1
                 and figures.get("cal_fail") == 0)
    out["cold_start_locked"] = float(locked)
    out["cal_vctrl_v"] = float(np.mean(rec.vctrl[last:n]))
    out["end_phase_error_ps"] = float(np.nanmean(err[last:]) * 1e12) if not np.isnan(err[last:]).all() else math.nan
    out["end_freq_error_ppm"] = float(((rec.phase[n] - rec.phase[last]) / (rec.t_ref[n] - rec.t_ref[last])
                                       / f_target - 1) * 1e6)
    if t_lock is not None:
        out["lock_time_us"] = float((t_lock - rec.release) * 1e6)
    return out


def lock_window_offset(rec: "Record", err: np.ndarray) -> tuple[float | None, int | None, int]:
    """The largest magnitude (s) of the mean channel offset err over any window of HOLD reference cycles in which
    the logic's lock reads 1 at every reference edge (the record's lock column; cycle k of err starts at edge k), the
    edge that starts that window, and the number of such windows: (None, None, 0) when the lock never reads 1 for
    HOLD edges in a row. The logic must not flag lock away from the reference: this is the offset the loop holds
    while it does. RnmError when err is not one value a cycle of the record (one fewer than its reference edges),
    the lock column holds a value other than 0 and 1, or a cycle of such a window has no defined err (a channel
    with no edge, or more than one, within half a period of its reference edge while the logic shows lock)."""
    err = np.asarray(err, dtype=float)
    lock = np.asarray(rec.lock)
    n = err.size
    if err.ndim != 1 or lock.ndim != 1 or lock.size != n + 1:
        raise RnmError(f"lock_window_offset: {err.size} errors for a record of {lock.size} reference edges "
                       "(one fewer expected)")
    if not np.isin(lock, (0, 1)).all():
        raise RnmError("lock_window_offset: the record's lock column holds a value other than 0 and 1")
    if n < HOLD:
        return None, None, 0
    on = np.concatenate(([0], np.cumsum(lock[:n] == 1)))
    bad = np.concatenate(([0], np.cumsum(np.isnan(err))))
    tot = np.concatenate(([0.0], np.cumsum(np.nan_to_num(err))))
    starts = np.arange(n - HOLD + 1)
    held = starts[on[starts + HOLD] - on[starts] == HOLD]
    if held.size == 0:
        return None, None, 0
    undefined = held[bad[held + HOLD] - bad[held] > 0]
    if undefined.size:
        k = int(undefined[0])
        raise RnmError(f"lock_window_offset: the logic shows lock from reference edge {int(rec.k[k])} for {HOLD} "
                       "edges, but a cycle in that window has no defined mean channel offset")
    means = np.abs(tot[held + HOLD] - tot[held]) / HOLD
    i = int(np.argmax(means))
    return float(means[i]), int(rec.k[held[i]]), int(held.size)


def lock_held(rec: "Record", before: int, what: str) -> int:
    """The reference edge at which the logic's lock first reads 1 in the record (its lock column, one value a reference
    edge), which must come before edge `before` (the tones' or the record's start) and be followed by lock = 1 at every
    later edge of the run: the lock detector (rtl/ustapll_lock.sv) locked before the run's measurement and nothing in
    it (a reference tone, the modulator's excursions) tripped its count or phase criterion, so the sequencer never
    recalibrated during it. RnmError otherwise (`what` names the run)."""
    lock = np.asarray(rec.lock)
    k = np.asarray(rec.k)
    if lock.size == 0 or lock.size != k.size:
        raise RnmError(f"{what}: the record holds no lock column")
    on = np.flatnonzero(lock == 1)
    if on.size == 0:
        raise RnmError(f"{what}: the logic never showed lock")
    first = int(on[0])
    if not int(k[first]) < before:
        raise RnmError(f"{what}: the logic's lock rose at reference edge {int(k[first])}, not before edge {before}")
    off = np.flatnonzero(lock[first:] != 1)
    if off.size:
        raise RnmError(f"{what}: the logic's lock fell at reference edge {int(k[first + off[0]])} after rising at "
                       f"{int(k[first])}")
    return int(k[first])


def read_f_ref(param_file: Path) -> float:
    for line in Path(param_file).read_text().splitlines():
        m = re.match(r"^\s*f_ref_hz\s*=\s*(\S+)", line.split("#", 1)[0])
        if m:
            return float(m.group(1))
    raise RnmError(f"{param_file} has no f_ref_hz")


def run(exe: Path, param_file: Path, scenario: str, out_csv: Path, plusargs: dict) -> dict:
    """Run one scenario of the model (see the module docstring)."""
    if scenario not in SCENARIOS:
        raise RnmError(f"unknown scenario {scenario!r} (known: {SCENARIOS})")
    exe, param_file, out_csv = Path(exe).resolve(), Path(param_file).resolve(), Path(out_csv).resolve()
    if not exe.exists():
        raise RnmError(f"the model {exe} is not built")
    if not param_file.exists():
        raise RnmError(f"the parameter file {param_file} is missing")
    events = out_csv.with_suffix(".events")
    args = [str(exe), f"+params={param_file}", f"+scenario={scenario}", f"+events={events}"]
    for name, value in plusargs.items():
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", str(name)):
            raise RnmError(f"bad plusarg name {name!r}")
        args.append(f"+{name}={value}")
    proc = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          cwd=out_csv.parent, stdin=subprocess.DEVNULL)
    log = out_csv.with_suffix(".log")
    log.write_text(" ".join(args) + "\n" + proc.stdout)
    bad = [line for line in proc.stdout.splitlines() if _BAD.search(line)]
    if proc.returncode != 0 or bad:
        raise RnmError(f"the model's {scenario} run failed (exit {proc.returncode}); see {log}:\n"
                       + "\n".join(bad[:5] or proc.stdout.splitlines()[-5:]))
    figures = parse_figures(proc.stdout)
    need = STEP_FIGURES if scenario == "step" else COLD_FIGURES
    missing = [n for n in need if n not in figures]
    if missing:
        raise RnmError(f"the model's {scenario} run printed no {', '.join(missing)}; see {log}")
    rec = Record(events)
    f_ref = read_f_ref(param_file)
    if scenario == "step":
        err = rec.errors(f_ref, strict=True)
        write_csv(out_csv, rec, err, extra=False)
        return figures
    err = rec.errors(f_ref, strict=False)
    write_csv(out_csv, rec, err, extra=True)
    q = 4 if int(plusargs.get("quarter", 1)) == 1 else 1
    ratio = (int(plusargs["k"]) + int(plusargs["frac"]) / int(plusargs["mod"])) / q
    figures.update(lock_figures(rec, err, ratio * f_ref, figures))
    return figures


def record(out_csv: Path) -> Record:
    """The edge record that run() left beside out_csv."""
    return Record(Path(out_csv).resolve().with_suffix(".events"))
