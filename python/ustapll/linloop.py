"""ustapll's linear loop: one parameter set and one transfer function for every bench that needs the loop (the
model bench's linear check, the jitter budget, the loop filter's sizing and the phase-step estimate).

Phase in time units: e is the reference edge minus the divided edge at the PFD inputs (s); e > 0 (channel late)
drives the pump up, which raises vctrl and speeds the VCO.

  Pump        the four PFD + pump slices put Q = i_pump pfd_gain e on cp in each reference cycle, on average
              i_pump pfd_gain f_ref e. i_pump: all four slices, the mean of UP and DN, at the trim code and the
              lock's cp voltage; pfd_gain: the PFD and pump's measured charge slope dQ/de over the ideal slice
              current (1.0 ideal): the +-0.5 ns slope of the table (pfd_gain), or the small-signal gain of the
              slices at their operating offsets (pfd_gain_at_offsets).
  Filter      Y_cp(s) = s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R3 C3)
              Zt(s)   = 1 / (Y_cp(s) (1 + s R3 C3))           (vctrl over the current into cp)
              C2 and C3 as the nodes see them, loads included (the idle slices and the switches on cp, the V2I's
              gate and wire on vctrl).
  VCO/divider the divided edge advances by Kvco v / (N f_ref) seconds per second (Kvco in Hz/V at the lock
              voltage, N = N + alpha), so theta(s) = Kvco v(s) / (N f_ref s).
  Open loop   L(s) = i_pump pfd_gain Kvco Zt(s) / (N s)
  Closed loop H(s) = L / (1 + L): reference phase to output phase over N (DC gain 1); E = 1 / (1 + L) = 1 - H
              takes the oscillator's own phase to the output.

The closed loop is the continuous-time loop of the cycle-averaged pump. The PFD samples e once a reference cycle;
the impulse-sampled loop seen at the reference edges, H* = L* / (1 + L*) with L*(s) = sum_k L(s + j k 2 pi f_ref),
differs from it by 0.2 % in bandwidth at the filter's design point (2 MHz against f_ref = 100 MHz; design
arithmetic, this module's equations with 801 alias terms): the benches use H. step_response is the
discrete-time loop itself (exact between the reference edges).

Functions (known-answer tests: tests/test_linloop.py):
  LoopParams                       the parameter set (SI units), checked on construction
  open_loop(p, f), closed_loop(p, f), error_loop(p, f)     complex responses at f (Hz)
  bandwidth_peaking(p)             (-3 dB bandwidth Hz, peaking dB) of |H|
  open_loop_tf(p), phase_margin(p) L(s) as a python-control transfer function; its (phase margin deg, crossover Hz)
  step_response(p, n_cycles)       e at each reference edge after a unit reference phase step (discrete time)
  with_gain(p, k)                  the same loop with its gain scaled by k (pfd_gain k times)
  pchip_slope_at(v, f, at)         the local slope of the VCO's curve through measured points, by the model's
                                   interpolant (model/rnm_pkg.sv pchip: monotone piecewise-cubic Hermite)
  lock_on_curve(v, f, f_lock)      the lock voltage on that interpolant and its local slope there
  pump_slice_at(values, code, v)   one slice's (UP, DN) current at a code and cp voltage, linear in v between the
                                   measured voltages (model/cp_slice_rnm.sv)
  pfd_slope(values)                the PFD + pump slice's measured dQ/de over +-PFD_SLOPE_SPAN_S at cp 0.9 V
  pfd_charge_at(values, o, v)      one slice's charge per cycle at offsets o from the charge tables at cp v
  pfd_gain_at_offsets(values, o, v)  the slices' small-signal gain at their operating offsets o and its static point
  from_values(values, ...)         LoopParams from the names python/ustapll/measure.py writes (model_params.txt)
A missing, garbled, non-finite or non-positive input raises LoopError.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, fields, replace

import numpy as np

from ustapll import paramfile

N_SLICES = 4
CPTRIM_TABLE = 8            # the pump code of the PFD table (benches/model/pfd_tran.sp)
# The PFD slope's span: the offsets requested within +-0.5 ns, each measured within 5 ps of its request
# (python/ustapll/measure.py, PFD_PIN_TOL), so the span takes a slack at its ends: both -0.5 and +0.5 ns count. (With a
# slack of 1 fs the span took the -0.5 ns point or the +0.5 ns one as each happened to land: the slope read 11.04 fC/ns
# (tt, a former PFD deck, +0.5 ns in) and 10.57 fC/ns (tt, the present deck, -0.5 ns in), against 10.74 and 10.75
# fC/ns with both.)
PFD_SLOPE_SPAN_S = 0.5e-9
PFD_SLOPE_SLACK_S = 20e-12
# bandwidth_peaking's grid
F_LO_HZ, F_HI_HZ, GRID_POINTS = 1e3, 1e9, 6001


class LoopError(ValueError):
    """An input of the linear loop is missing, garbled or not physical."""


def _positive(name: str, v) -> float:
    if v is None or isinstance(v, (str, bytes, bool)):
        raise LoopError(f"{name} = {v!r} is not a positive number")
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise LoopError(f"{name} = {v!r} is not a positive number") from None
    if not (math.isfinite(x) and x > 0):
        raise LoopError(f"{name} = {v!r} is not a positive number")
    return x


@dataclass(frozen=True)
class LoopParams:
    """The loop of one parameter set (SI units). kvco_hz_per_v: the VCO's local slope at the lock voltage;
    i_pump_a: all four slices, mean of UP and DN, at the trim code and the lock's cp voltage; pfd_gain: the PFD and
    pump's measured slope over the ideal (1.0 ideal); c2_f and c3_f as the nodes see them, loads included."""
    f_ref_hz: float
    n_div: float
    kvco_hz_per_v: float
    i_pump_a: float
    pfd_gain: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float

    def __post_init__(self):
        for fl in fields(self):
            object.__setattr__(self, fl.name, _positive(fl.name, getattr(self, fl.name)))


def _freq(f) -> np.ndarray:
    try:
        f = np.atleast_1d(np.asarray(f, dtype=float))
    except (TypeError, ValueError):
        raise LoopError("frequencies must be numbers") from None
    if f.ndim != 1 or f.size < 1 or not np.isfinite(f).all() or np.any(f <= 0):
        raise LoopError("frequencies must be a 1-d array of positive, finite numbers")
    return f


def transimpedance(p: LoopParams, s) -> np.ndarray:
    """Zt(s) = vctrl / current into cp (ohm), s complex (rad/s)."""
    y_cp = s * p.c2_f + s * p.c1_f / (1 + s * p.r1_ohm * p.c1_f) + s * p.c3_f / (1 + s * p.r3_ohm * p.c3_f)
    return 1 / (y_cp * (1 + s * p.r3_ohm * p.c3_f))


def open_loop(p: LoopParams, f_hz) -> np.ndarray:
    """L(j 2 pi f) = i_pump pfd_gain Kvco Zt / (N s)."""
    s = 2j * np.pi * _freq(f_hz)
    return p.i_pump_a * p.pfd_gain * p.kvco_hz_per_v * transimpedance(p, s) / (p.n_div * s)


def closed_loop(p: LoopParams, f_hz) -> np.ndarray:
    """H = L / (1 + L): reference phase to output phase over N (DC gain 1)."""
    lg = open_loop(p, f_hz)
    return lg / (1 + lg)


def error_loop(p: LoopParams, f_hz) -> np.ndarray:
    """E = 1 / (1 + L) = 1 - H: the oscillator's own phase to the output."""
    return 1 / (1 + open_loop(p, f_hz))


def open_loop_tf(p: LoopParams):
    """L(s) as a python-control transfer function (rational in s): with a = R1 C1 and b = R3 C3,
    Y_cp (1 + s b) = s [C2 (1 + s a)(1 + s b) + C1 (1 + s b) + C3 (1 + s a)] / (1 + s a), so
    L(s) = G (1 + s a) / (s^2 [C2 (1 + s a)(1 + s b) + C1 (1 + s b) + C3 (1 + s a)]),
    G = i_pump pfd_gain Kvco / N. Equal to open_loop(p, f) at every f (tests/test_linloop.py)."""
    import control
    a, b = p.r1_ohm * p.c1_f, p.r3_ohm * p.c3_f
    g = p.i_pump_a * p.pfd_gain * p.kvco_hz_per_v / p.n_div
    one_a, one_b = np.array([a, 1.0]), np.array([b, 1.0])
    shunt = np.polyadd(p.c2_f * np.polymul(one_a, one_b), p.c1_f * one_b + p.c3_f * one_a)
    den = np.polymul([1.0, 0.0, 0.0], shunt)
    return control.tf(g * one_a, den)


def phase_margin(p: LoopParams) -> tuple[float, float]:
    """(phase margin deg, crossover Hz) of L by python-control's stability margins."""
    import control
    _, pm, _, wc = control.margin(open_loop_tf(p))
    if not (math.isfinite(pm) and math.isfinite(wc) and wc > 0):
        raise LoopError(f"the open loop has no gain crossover (phase margin {pm}, crossover {wc} rad/s)")
    return float(pm), float(wc) / (2 * math.pi)


def bandwidth_peaking(p: LoopParams) -> tuple[float, float]:
    """(bw Hz, peaking dB): the peaking is the largest |H| in dB; the bandwidth the lowest f above the peak where
    |H| falls through -3 dB, interpolated in (log f, dB), on GRID_POINTS log-spaced points over 1 kHz..1 GHz."""
    f = np.logspace(math.log10(F_LO_HZ), math.log10(F_HI_HZ), GRID_POINTS)
    m = 20 * np.log10(np.abs(closed_loop(p, f)))
    if m[0] < -3.0:
        raise LoopError(f"|H| starts at {m[0]:.2f} dB at {F_LO_HZ:g} Hz, below -3 dB: no pass band")
    i0 = int(np.argmax(m))
    for i in range(i0, f.size - 1):
        if m[i] >= -3.0 > m[i + 1]:
            x = math.log(f[i]) + (math.log(f[i + 1]) - math.log(f[i])) * (m[i] + 3) / (m[i] - m[i + 1])
            return math.exp(x), float(m[i0])
    raise LoopError("|H| does not fall through -3 dB below 1 GHz")


def step_response(p: LoopParams, n_cycles: int) -> np.ndarray:
    """e (s per s of step) at reference edges 0 .. n_cycles-1 after a unit reference phase step at edge 0, in
    discrete time at f_ref: at edge k the pump puts Q_k = i_pump pfd_gain e_k on cp at once (the pulse, a
    nanosecond or two, taken as an impulse), e_k = 1 - theta(k / f_ref); between edges the filter and the
    divided phase follow their state equations exactly (matrix exponential):
        C1 dv1/dt = (vcp - v1) / R1,   C2 dvcp/dt = -(vcp - v1) / R1 - (vcp - vc) / R3,
        C3 dvc/dt = (vcp - vc) / R3,   dtheta/dt = Kvco vc / (N f_ref)."""
    if isinstance(n_cycles, bool) or not isinstance(n_cycles, (int, np.integer)) or n_cycles < 1:
        raise LoopError(f"n_cycles must be a whole number >= 1, not {n_cycles!r}")
    from scipy.linalg import expm
    g1, g3 = 1 / p.r1_ohm, 1 / p.r3_ohm
    a = np.array([
        [-g1 / p.c1_f, g1 / p.c1_f, 0.0, 0.0],
        [g1 / p.c2_f, -(g1 + g3) / p.c2_f, g3 / p.c2_f, 0.0],
        [0.0, g3 / p.c3_f, -g3 / p.c3_f, 0.0],
        [0.0, 0.0, p.kvco_hz_per_v / (p.n_div * p.f_ref_hz), 0.0],
    ])
    phi = expm(a / p.f_ref_hz)
    q_gain = p.i_pump_a * p.pfd_gain / p.c2_f      # vcp's jump per second of e
    x = np.zeros(4)
    e = np.empty(int(n_cycles))
    for k in range(e.size):
        e[k] = 1.0 - x[3]
        x[1] += q_gain * e[k]
        x = phi @ x
    return e


def with_gain(p: LoopParams, k: float) -> LoopParams:
    """The same loop with its gain i_pump pfd_gain Kvco scaled by k (k > 0; the PFD gain is scaled)."""
    return replace(p, pfd_gain=p.pfd_gain * _positive("gain factor", k))


# ---------------------------------------------------------------------------------------------------------------
# The parameters from measured values
# ---------------------------------------------------------------------------------------------------------------

def _curve(v, f) -> tuple[np.ndarray, np.ndarray]:
    try:
        v = np.asarray(v, dtype=float)
        f = np.asarray(f, dtype=float)
    except (TypeError, ValueError):
        raise LoopError("the curve must be numbers") from None
    if v.ndim != 1 or v.shape != f.shape or v.size < 2 or not (np.isfinite(v).all() and np.isfinite(f).all()):
        raise LoopError("the curve needs two or more finite (v, f) points of one length")
    if np.any(np.diff(v) <= 0):
        raise LoopError("the curve's voltages must rise")
    return v, f


def _pchip_node_slopes(v: np.ndarray, f: np.ndarray) -> np.ndarray:
    """The slope at each point, as model/rnm_pkg.sv's pchip_slope (the weighted harmonic mean inside, the
    three-point end formula limited as there)."""
    n = v.size
    h = np.diff(v)
    d = np.diff(f) / h
    if n == 2:
        return np.array([d[0], d[0]])
    m = np.empty(n)
    for i in range(1, n - 1):
        d0, d1 = d[i - 1], d[i]
        if d0 == 0 or d1 == 0 or (d0 > 0) != (d1 > 0):
            m[i] = 0.0
        else:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            m[i] = (w1 + w2) / (w1 / d0 + w2 / d1)
    for i, (h0, h1, d0, d1) in ((0, (h[0], h[1], d[0], d[1])), (n - 1, (h[-1], h[-2], d[-1], d[-2]))):
        e = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if (e > 0) != (d0 > 0) or d0 == 0:
            e = 0.0
        elif (d0 > 0) != (d1 > 0) and abs(e) > abs(3 * d0):
            e = 3 * d0
        m[i] = e
    return m


def pchip_at(v, f, at: float) -> tuple[float, float]:
    """(f, df/dv) at `at` of the model's interpolant through the points (v rising): model/rnm_pkg.sv's pchip
    (value) and its derivative (the model's kvco_at is a central difference of 1 mV of it: within 0.2 % of this at
    a point, where the curvature jumps, closer between points). `at` must lie within the points."""
    v, f = _curve(v, f)
    x = float(at)
    if not (math.isfinite(x) and v[0] <= x <= v[-1]):
        raise LoopError(f"{at!r} V lies outside the curve's {v[0]:g}..{v[-1]:g} V")
    m = _pchip_node_slopes(v, f)
    i = min(int(np.searchsorted(v, x, side="right")) - 1, v.size - 2)
    i = max(i, 0)
    h = v[i + 1] - v[i]
    t = (x - v[i]) / h
    m0, m1 = m[i] * h, m[i + 1] * h
    val = (2 * t ** 3 - 3 * t ** 2 + 1) * f[i] + (t ** 3 - 2 * t ** 2 + t) * m0 + (-2 * t ** 3 + 3 * t ** 2) * f[i + 1] \
        + (t ** 3 - t ** 2) * m1
    der = ((6 * t ** 2 - 6 * t) * f[i] + (3 * t ** 2 - 4 * t + 1) * m0 + (-6 * t ** 2 + 6 * t) * f[i + 1]
           + (3 * t ** 2 - 2 * t) * m1) / h
    return float(val), float(der)


def pchip_slope_at(v, f, at: float) -> float:
    """df/dv (Hz/V) at `at` of the model's interpolant through the points (pchip_at)."""
    return pchip_at(v, f, at)[1]


def lock_on_curve(v, f, f_lock: float) -> tuple[float, float]:
    """(v_lock, Kvco): the voltage at which the model's interpolant through the points (pchip_at) reaches f_lock,
    by bisection to 1 uV between the two points around it, and the interpolant's slope there (the VCO's local
    gain at lock). The curve must rise at the two points around f_lock, and f_lock lie within the curve."""
    v, f = _curve(v, f)
    target = _positive("f_lock", f_lock)
    if not f[0] <= target <= f[-1] or np.any(np.diff(f) < 0):
        raise LoopError(f"{target / 1e6:.3f} MHz is not on a rising curve ({f[0] / 1e6:.1f}..{f[-1] / 1e6:.1f} MHz)")
    k = min(max(int(np.searchsorted(f, target, side="right")) - 1, 0), v.size - 2)
    if not f[k + 1] > f[k]:
        raise LoopError(f"the curve is flat around {target / 1e6:.3f} MHz")
    lo, hi = float(v[k]), float(v[k + 1])
    while hi - lo > 1e-6:
        mid = 0.5 * (lo + hi)
        if pchip_at(v, f, mid)[0] < target:
            lo = mid
        else:
            hi = mid
    vl = 0.5 * (lo + hi)
    slope = pchip_slope_at(v, f, vl)
    if not slope > 0:
        raise LoopError(f"the curve's slope at {vl:.4f} V is {slope:g} Hz/V, not positive")
    return vl, slope


def _get(values: dict, key: str) -> float:
    if not isinstance(values, dict):
        raise LoopError("the measured values must be a dict")
    if key not in values:
        raise LoopError(f"the measured values have no {key}")
    v = values[key]
    if v is None or isinstance(v, (str, bytes, bool)):
        raise LoopError(f"{key} = {v!r} is not a number")
    try:
        x = float(v)
    except (TypeError, ValueError):
        raise LoopError(f"{key} = {v!r} is not a number") from None
    if not math.isfinite(x):
        raise LoopError(f"{key} = {v!r} is not a finite number")
    return x


def _count(values: dict, key: str, least: int) -> int:
    x = _get(values, key)
    if x != int(x) or x < least:
        raise LoopError(f"{key} = {values[key]!r} is not a whole number >= {least}")
    return int(x)


def pump_slice_at(values: dict, code: int, v_cp: float) -> tuple[float, float]:
    """One slice's (UP, DN) current (A) at cptrim `code` and cp voltage v_cp: linear in v between the measured
    pump_vout_v_<j>, held at the end values outside them (model/cp_slice_rnm.sv's interp)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 15:
        raise LoopError(f"cptrim code {code!r} is not a whole number 0..15")
    v = _positive("v_cp", v_cp)
    nv = _count(values, "pump_nv", 2)
    vs = np.array([_get(values, f"pump_vout_v_{j}") for j in range(nv)])
    if np.any(np.diff(vs) <= 0):
        raise LoopError("the pump's output voltages must rise")
    up = np.array([_get(values, f"pump_i_up_a_c{code}_{j}") for j in range(nv)])
    dn = np.array([_get(values, f"pump_i_dn_a_c{code}_{j}") for j in range(nv)])
    if np.any(up <= 0) or np.any(dn <= 0):
        raise LoopError(f"the pump currents at cptrim {code} must be positive (UP sourced, DN sunk)")
    return float(np.interp(v, vs, up)), float(np.interp(v, vs, dn))


def pfd_slope(values: dict) -> float:
    """dQ/de (C/s, i.e. A) of one PFD + pump slice: the least-squares slope of the measured charge at the offsets
    within +-PFD_SLOPE_SPAN_S (with PFD_SLOPE_SLACK_S at its ends), in the table at the pump's middle voltage
    (pfd_offset_s_<i>, pfd_charge_c_<i>: cp 0.9 V, cptrim 8)."""
    n = _count(values, "pfd_noff", 2)
    off = np.array([_get(values, f"pfd_offset_s_{i}") for i in range(n)])
    q = np.array([_get(values, f"pfd_charge_c_{i}") for i in range(n)])
    sel = np.abs(off) <= PFD_SLOPE_SPAN_S + PFD_SLOPE_SLACK_S
    if sel.sum() < 2:
        raise LoopError("fewer than two PFD offsets within +-0.5 ns")
    slope = float(np.polyfit(off[sel], q[sel], 1)[0])
    if not slope > 0:
        raise LoopError(f"the PFD's charge slope {slope:g} A is not positive (a late channel must pump up)")
    return slope


def pfd_gain(values: dict) -> float:
    """The PFD + pump slice's measured slope (pfd_slope) over the ideal one, the slice's mean of UP and DN at
    cptrim 8 at the table's cp voltage (pump_vout_v at the middle index, 0.9 V)."""
    nv = _count(values, "pump_nv", 2)
    v_tab = _get(values, f"pump_vout_v_{nv // 2}")
    up, dn = pump_slice_at(values, CPTRIM_TABLE, v_tab)
    return pfd_slope(values) / (0.5 * (up + dn))


def _pfd_tables(values: dict) -> tuple[np.ndarray, list[tuple[np.ndarray, np.ndarray]]]:
    """(pump voltages, [(offsets, charges)] a table) of the PFD charge tables: pfd_cp_v_<j> with the middle
    voltage's pfd_offset_s_<i> / pfd_charge_c_<i> and every other pfd_offset_s_v<j>_<i> / pfd_charge_c_v<j>_<i>; a
    set without pfd_ncp has the one table at the pump's middle voltage (python/ustapll/paramfile.py)."""
    n = _count(values, "pfd_noff", 2)
    if "pfd_ncp" in values:
        ncp = _count(values, "pfd_ncp", 2)
        cps = np.array([_get(values, f"pfd_cp_v_{j}") for j in range(ncp)])
        stems = paramfile.pfd_stems({"pfd_ncp": ncp})
    else:
        nv = _count(values, "pump_nv", 2)
        cps = np.array([_get(values, f"pump_vout_v_{nv // 2}")])
        stems = [("pfd_offset_s_", "pfd_charge_c_")]
    if np.any(np.diff(cps) <= 0):
        raise LoopError("the PFD tables' pump voltages must rise")
    tabs = []
    for a, b in stems:
        off = np.array([_get(values, f"{a}{i}") for i in range(n)])
        q = np.array([_get(values, f"{b}{i}") for i in range(n)])
        if np.any(np.diff(off) <= 0):
            raise LoopError(f"the PFD table {a}* must rise in offset")
        tabs.append((off, q))
    return cps, tabs


def _interp_extended(x: np.ndarray, xp: np.ndarray, fp: np.ndarray) -> np.ndarray:
    """Linear interpolation through (xp, fp), continued beyond both ends along the end segments."""
    y = np.interp(x, xp, fp)
    y = np.where(x < xp[0], fp[0] + (x - xp[0]) * (fp[1] - fp[0]) / (xp[1] - xp[0]), y)
    return np.where(x > xp[-1], fp[-1] + (x - xp[-1]) * (fp[-1] - fp[-2]) / (xp[-1] - xp[-2]), y)


def pfd_charge_at(values: dict, offsets_s, v_cp: float) -> np.ndarray:
    """One PFD + pump slice's charge per cycle (C) at each offset (s), from the charge tables: linear in offset
    within a table, and beyond its end offsets along its end segments (model/pfd_rnm.sv holds the stretch at its
    end value there, so the charge goes on with the ideal slice's slope, which the end segments carry), and linear
    in cp between the tables' voltages (held at the end tables outside)."""
    o = np.asarray(offsets_s, dtype=float)
    if not np.isfinite(o).all():
        raise LoopError("the PFD offsets must be finite")
    v = _positive("v_cp", v_cp)
    cps, tabs = _pfd_tables(values)
    qs = [_interp_extended(o, off, q) for off, q in tabs]
    if len(qs) == 1:
        return qs[0]
    w = float(np.clip(np.interp(v, cps, np.arange(cps.size)), 0, cps.size - 1))
    j = min(int(math.floor(w)), cps.size - 2)
    t = w - j
    return (1 - t) * qs[j] + t * qs[j + 1]


def pfd_gain_at_offsets(values: dict, offsets_s, v_cp: float, step_s: float = 5e-12) -> tuple[float, float]:
    """(pfd_gain, static shift s0): the small-signal gain of the four slices at their operating offsets (each
    slice's channel edge minus the reference edge at lock, e.g. the averaging's pattern, any shape): the derivative
    of the mean charge over the offsets with respect to a common shift, at the shift s0 (s) where that mean is zero
    (the loop's static point), by a central difference of +-step_s, over the slice's mean current at cptrim 8 at the
    tables' middle voltage (as pfd_gain). Noise moves every channel edge together by far less than the offsets'
    spread, so it sees this gain, not the +-0.5 ns slope. Each slice's table holds the four slices fed alike; in the
    loop their shared reset (analog/pfd_reset.sp) follows the last channel edge, which adds the slices' summed UP
    less DN current times that edge's shift to the charge: the pump's UP/DN difference over their mean (within
    +-5 %, the pump mismatch row) times at most 1, left out here (design arithmetic). LoopError when no static point
    lies within +-1 ns or the gain is not positive."""
    o = np.asarray(offsets_s, dtype=float).ravel()
    if o.size == 0:
        raise LoopError("no PFD offsets given")
    h = _positive("step_s", step_s)

    def mean_q(shift: float) -> float:
        return float(np.mean(pfd_charge_at(values, o + shift, v_cp)))

    lo, hi = -1e-9, 1e-9
    q_lo, q_hi = mean_q(lo), mean_q(hi)
    if not (q_lo < 0 < q_hi):
        raise LoopError(f"the slices' mean charge does not cross zero within +-1 ns of their offsets "
                        f"({q_lo:g} .. {q_hi:g} C)")
    for _ in range(80):                       # bisection: the mean charge rises with the shift
        mid = 0.5 * (lo + hi)
        if mean_q(mid) < 0:
            lo = mid
        else:
            hi = mid
    s0 = 0.5 * (lo + hi)
    slope = (mean_q(s0 + h) - mean_q(s0 - h)) / (2 * h)
    nv = _count(values, "pump_nv", 2)
    up, dn = pump_slice_at(values, CPTRIM_TABLE, _get(values, f"pump_vout_v_{nv // 2}"))
    gain = slope / (0.5 * (up + dn))
    if not gain > 0:
        raise LoopError(f"the PFD gain at the slices' offsets {gain:g} is not positive")
    return gain, s0


def from_values(values: dict, *, n_div: float, kvco_hz_per_v: float, cptrim: int, v_cp: float,
                pfd_offsets_s=None) -> LoopParams:
    """LoopParams from the measured values (the names python/ustapll/measure.py writes: f_ref_hz, lpf_r1_ohm,
    lpf_c1_f, lpf_c2_f, lpf_r3_ohm, lpf_c3_f with their loads, pump_nv, pump_vout_v_<j>,
    pump_i_up_a_c<code>_<j>, pump_i_dn_a_c<code>_<j>, pfd_noff, pfd_offset_s_<i>, pfd_charge_c_<i>), the ratio
    n_div = N + alpha, the VCO's local slope at the lock voltage, the trim code and the lock's cp voltage:
    i_pump = 4 (UP + DN) / 2 at (cptrim, v_cp); pfd_gain = pfd_gain(values), or with pfd_offsets_s (the slices'
    operating offsets) pfd_gain_at_offsets at v_cp."""
    up, dn = pump_slice_at(values, cptrim, v_cp)
    gain = pfd_gain(values) if pfd_offsets_s is None else pfd_gain_at_offsets(values, pfd_offsets_s, v_cp)[0]
    return LoopParams(f_ref_hz=_get(values, "f_ref_hz"), n_div=n_div, kvco_hz_per_v=kvco_hz_per_v,
                      i_pump_a=N_SLICES * 0.5 * (up + dn), pfd_gain=gain,
                      r1_ohm=_get(values, "lpf_r1_ohm"), c1_f=_get(values, "lpf_c1_f"), c2_f=_get(values, "lpf_c2_f"),
                      r3_ohm=_get(values, "lpf_r3_ohm"), c3_f=_get(values, "lpf_c3_f"))
