"""Known-answer tests of ustapll's linear loop (python/ustapll/linloop.py)."""
import math

import numpy as np
import pytest

from ustapll import linloop as ll

F_REF = 100e6


def second_order(fn_hz: float, zeta: float, n_div: float = 9.3, kvco: float = 245.7e6) -> ll.LoopParams:
    """The filter's second-order limit (C2, R3, C3 negligible: their poles above 10 GHz): L = wn^2 (1 + s tau) / s^2
    with wn^2 = i_pump Kvco / (N C1), tau = R1 C1 = 2 zeta / wn."""
    wn = 2 * math.pi * fn_hz
    c1 = 100e-12
    i_pump = wn ** 2 * n_div * c1 / kvco
    r1 = 2 * zeta / wn / c1
    return ll.LoopParams(f_ref_hz=F_REF, n_div=n_div, kvco_hz_per_v=kvco, i_pump_a=i_pump, pfd_gain=1.0,
                         r1_ohm=r1, c1_f=c1, c2_f=c1 * 1e-5, r3_ohm=100.0, c3_f=1e-15)


def closed_form(fn_hz: float, zeta: float) -> tuple[float, float]:
    """(bw, peaking dB) of H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2): with x = (w / wn)^2, a = 4
    zeta^2, |H|^2 = (1 + a x) / ((1 - x)^2 + a x); -3 dB at x = 1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1); the
    peak at a x^2 + 2 x - 2 = 0."""
    b = 1 + 2 * zeta ** 2
    bw = fn_hz * math.sqrt(b + math.sqrt(b * b + 1))
    a = 4 * zeta ** 2
    x = (-1 + math.sqrt(1 + 2 * a)) / a
    peak = 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))
    return bw, peak


def design_point() -> ll.LoopParams:
    """The filter of an earlier design of analog/lpf.sp (sized for 40.33 uA, 245.7 MHz/V, N 9.3, C3 with vctrl's
    36 fF of load), kept as a known loop for these tests; not the filter of analog/lpf.sp now."""
    return ll.LoopParams(f_ref_hz=F_REF, n_div=9.3, kvco_hz_per_v=245.7e6, i_pump_a=40.33e-6, pfd_gain=1.0,
                         r1_ohm=7.877e3, c1_f=142.2e-12, c2_f=1.855e-12, r3_ohm=8.400e3, c3_f=1.891e-12)


def third_order(fc_hz: float, pm_deg: float, n_div: float = 9.3, kvco: float = 245.7e6,
                c1: float = 142e-12) -> ll.LoopParams:
    """R1, C1 and C2 alone (R3 10 ohm and C3 0.1 fF: a pole at 160 THz): L = K (1 + s t1) / (s^2 (1 + s t2)) with
    t1 = R1 C1, t2 = R1 C1 C2 / (C1 + C2), K = i_pump Kvco / (N (C1 + C2)). The phase, -180 + atan(w t1) - atan(w t2),
    is largest at w = 1 / sqrt(t1 t2), where tan(margin) = (r - 1 / r) / 2 with r = sqrt(t1 / t2): so r = tan(pm) +
    sec(pm), t2 = 1 / (r wc), t1 = r / wc, C2 = C1 / (r^2 - 1), and K = wc^2 sqrt((1 + (wc t2)^2) / (1 + (wc t1)^2))
    puts |L| = 1 at wc: the crossover is fc_hz and the margin pm_deg, both in closed form."""
    wc = 2 * math.pi * fc_hz
    phi = math.radians(pm_deg)
    r = math.tan(phi) + 1 / math.cos(phi)
    t1, t2 = r / wc, 1 / (r * wc)
    c2 = c1 / (r * r - 1)
    k = wc ** 2 * math.sqrt((1 + (wc * t2) ** 2) / (1 + (wc * t1) ** 2))
    return ll.LoopParams(f_ref_hz=F_REF, n_div=n_div, kvco_hz_per_v=kvco, i_pump_a=k * n_div * (c1 + c2) / kvco,
                         pfd_gain=1.0, r1_ohm=t1 / c1, c1_f=c1, c2_f=c2, r3_ohm=10.0, c3_f=1e-16)


# ---- the exact figures of any loop, by this file's own arithmetic: polynomials in z = s / W0 and their roots

W0 = 2 * math.pi * 1e6


def loop_polynomials(p: ll.LoopParams) -> tuple[np.ndarray, np.ndarray]:
    """L = num(z) / den(z) (coefficients highest power first) from the filter's two-node equations by Cramer's rule:
    Zt = g3 / ((Y1 + s C2 + g3)(g3 + s C3) - g3^2), Y1 = s C1 / (1 + s R1 C1), g3 = 1 / R3, with (1 + s R1 C1)
    multiplied in above and below; L = G Zt / s, G = i_pump pfd_gain Kvco / N."""
    g3 = 1 / p.r3_ohm
    zero = np.array([p.r1_ohm * p.c1_f * W0, 1.0])                                  # 1 + s R1 C1
    y11 = np.polyadd([p.c1_f * W0, 0.0], np.polymul([p.c2_f * W0, g3], zero))    # (Y1 + s C2 + g3)(1 + s R1 C1)
    det = np.polysub(np.polymul(y11, [p.c3_f * W0, g3]), g3 * g3 * zero)
    g = p.i_pump_a * p.pfd_gain * p.kvco_hz_per_v / p.n_div
    return g * g3 * zero / W0, np.polymul([1.0, 0.0], det)


def squared_magnitude(c: np.ndarray) -> np.ndarray:
    """|P(j w)|^2 of a real polynomial P(z) as a polynomial in u = (w / W0)^2: P(z) P(-z) is even in z, and z^2 = -u."""
    n = len(c) - 1
    q = np.polymul(c, [a * (-1) ** (n - i) for i, a in enumerate(c)])
    m = len(q) - 1
    return np.array([q[i] * (-1) ** ((m - i) // 2) for i in range(0, m + 1, 2)])


def positive_roots(c: np.ndarray) -> list[float]:
    return sorted(r.real for r in np.roots(c) if abs(r.imag) <= 1e-9 * abs(r) and r.real > 0)


def exact_bandwidth_peaking(p: ll.LoopParams) -> tuple[float, float]:
    """(bw Hz, peaking dB) of |H|, H = num / (den + num), as bandwidth_peaking defines them (the -3.000 dB point
    above the peak): the peak at the roots of d(|N|^2 / |D|^2) / du, the bandwidth at those of |N|^2 - 10^-0.3 |D|^2."""
    num, den = loop_polynomials(p)
    n2, d2 = squared_magnitude(num), squared_magnitude(np.polyadd(den, num))
    ratio = lambda u: np.polyval(n2, u) / np.polyval(d2, u)                            # noqa: E731
    top = [0.0] + positive_roots(np.polysub(np.polymul(np.polyder(n2), d2), np.polymul(n2, np.polyder(d2))))
    u_peak = max(top, key=ratio)
    falls = [u for u in positive_roots(np.polysub(n2, 10 ** -0.3 * d2)) if u > u_peak]
    return W0 * math.sqrt(falls[0]) / (2 * math.pi), 10 * math.log10(ratio(u_peak))


def exact_phase_margin(p: ll.LoopParams) -> tuple[float, float]:
    """(phase margin deg, crossover Hz): |L| = 1 at the one positive root of |den|^2 - |num|^2; the margin is
    180 deg plus the phase of L there."""
    num, den = loop_polynomials(p)
    u = positive_roots(np.polysub(squared_magnitude(den), squared_magnitude(num)))
    assert len(u) == 1, u
    z = 1j * math.sqrt(u[0])
    return 180 + math.degrees(np.angle(np.polyval(num, z) / np.polyval(den, z))), W0 * math.sqrt(u[0]) / (2 * math.pi)


def test_the_exact_arithmetic_reproduces_the_closed_forms():
    # the second-order limit: bandwidth and peaking (closed_form uses the half-power point, 10 log10(1/2) dB,
    # against the exact roots' -3.000 dB: 0.1 % apart at these dampings, inside rel 0.01 as in the test below)
    for fn, zeta in ((0.5e6, 0.707), (1.0e6, 0.5)):
        bw, pk = exact_bandwidth_peaking(second_order(fn, zeta))
        want_bw, want_pk = closed_form(fn, zeta)
        assert bw == pytest.approx(want_bw, rel=0.005) and pk == pytest.approx(want_pk, rel=0.005)
    # the third-order loop: crossover and margin
    pm, fc = exact_phase_margin(third_order(1.25e6, 64.0))
    assert pm == pytest.approx(64.0, abs=0.01) and fc == pytest.approx(1.25e6, rel=1e-4)
    # the polynomials are the nodal solution (test_open_loop_is_the_nodal_solution's equations)
    p = design_point()
    f = np.logspace(4, 8, 9)
    num, den = loop_polynomials(p)
    z = 2j * np.pi * f / W0
    assert np.allclose(np.polyval(num, z) / np.polyval(den, z), ll.open_loop(p, f), rtol=1e-9, atol=0)


# ---- the transfer functions

@pytest.mark.parametrize("fn,zeta", [(0.5e6, 0.707), (1.0e6, 0.5), (0.3e6, 1.2)])
def test_second_order_bandwidth_and_peaking_match_the_closed_form(fn, zeta):
    bw, pk = ll.bandwidth_peaking(second_order(fn, zeta))
    want_bw, want_pk = closed_form(fn, zeta)
    assert bw == pytest.approx(want_bw, rel=0.01)
    assert pk == pytest.approx(want_pk, rel=0.01)


def test_a_factor_two_in_pump_current_or_kvco_is_caught():
    p = second_order(0.5e6, 0.707)
    want_bw, _ = closed_form(0.5e6, 0.707)
    for q in (ll.replace(p, i_pump_a=2 * p.i_pump_a), ll.replace(p, kvco_hz_per_v=2 * p.kvco_hz_per_v),
              ll.replace(p, i_pump_a=0.5 * p.i_pump_a)):
        bw, _ = ll.bandwidth_peaking(q)
        assert abs(bw / want_bw - 1) > 0.2
    # doubled gain: wn and zeta = tau wn / 2 (tau fixed) both grow by sqrt(2), which the closed form follows
    bw2, pk2 = ll.bandwidth_peaking(ll.with_gain(p, 2.0))
    want2 = closed_form(0.5e6 * math.sqrt(2), 0.707 * math.sqrt(2))
    assert bw2 == pytest.approx(want2[0], rel=0.01)
    assert pk2 == pytest.approx(want2[1], rel=0.01)


def test_open_loop_is_the_nodal_solution_and_its_sign_is_a_negative_feedback():
    p = design_point()
    f = np.logspace(4, 8, 41)
    s = 2j * np.pi * f
    # the two-node nodal equations solved directly: [[Ycp + g3, -g3], [-g3, g3 + s C3]] [vcp, vc] = [1, 0]
    zt = []
    for sk in s:
        y1 = sk * p.c1_f / (1 + sk * p.r1_ohm * p.c1_f)
        g3 = 1 / p.r3_ohm
        m = np.array([[y1 + sk * p.c2_f + g3, -g3], [-g3, g3 + sk * p.c3_f]])
        zt.append(np.linalg.solve(m, [1.0, 0.0])[1])
    want = p.i_pump_a * p.kvco_hz_per_v * np.array(zt) / (p.n_div * s)
    assert np.allclose(ll.open_loop(p, f), want, rtol=1e-9, atol=0)
    # at low frequency L ~ -K / w^2 (two integrators): a real part far below -1; H tends to 1 and E to 0
    assert ll.open_loop(p, [1e3])[0].real < -1e3
    assert abs(ll.closed_loop(p, [1e3])[0] - 1) < 1e-3
    assert np.allclose(ll.closed_loop(p, f) + ll.error_loop(p, f), 1.0)


def test_design_point_figures():
    # the design point's bandwidth and peaking against the exact roots of this file's polynomials (1.9971 MHz,
    # 0.8105 dB; a factor of 2 in the loop's gain gives 3.91 MHz / 1.13 dB, a half 0.94 MHz / 1.30 dB); the
    # tolerances are the 6001-point grid's (the bandwidth interpolated in log f and dB, the peak a grid point's)
    p = design_point()
    want_bw, want_pk = exact_bandwidth_peaking(p)
    bw, pk = ll.bandwidth_peaking(p)
    assert bw == pytest.approx(want_bw, rel=1e-4)
    assert pk == pytest.approx(want_pk, abs=1e-3)
    for k in (2.0, 0.5):
        q = ll.with_gain(p, k)
        got, want = ll.bandwidth_peaking(q), exact_bandwidth_peaking(q)
        assert got[0] == pytest.approx(want[0], rel=1e-4) and got[1] == pytest.approx(want[1], abs=1e-3)
    # analog/lpf.sp quotes 2.00 MHz and 0.81 dB for its design point: the exact answer rounds to them
    assert want_bw == pytest.approx(2.00e6, rel=0.005)
    assert want_pk == pytest.approx(0.81, abs=0.01)


def test_sampled_loop_differs_by_about_0p2_percent_at_the_design_point():
    # the docstring's figure: the impulse-sampled loop L* = sum_k L(s + j k w_ref), 801 alias terms, against the
    # continuous loop's exact bandwidth (this file's polynomial roots)
    p = design_point()
    f = np.logspace(5, math.log10(4.9e7), 3000)
    # build L* with negative frequencies through conjugate symmetry: L(-f) = conj(L(f))
    lstar = np.zeros_like(f, dtype=complex)
    for k in range(-400, 401):
        g = f + k * F_REF
        val = ll.open_loop(p, np.abs(g))
        lstar += np.where(g > 0, val, np.conj(val))
    m = 20 * np.log10(np.abs(lstar / (1 + lstar)))
    i = int(np.argmax(m))
    j = i + int(np.argmax(m[i:] < -3))
    bw, _ = exact_bandwidth_peaking(p)
    assert f[j] / bw - 1 == pytest.approx(0.002, abs=0.0015)


# ---- the step response

def test_step_response_follows_the_second_order_closed_form():
    fn, zeta = 0.1e6, 0.707
    p = second_order(fn, zeta)
    n = 4000
    e = ll.step_response(p, n)
    t = np.arange(n) / F_REF
    wn = 2 * math.pi * fn
    wd = wn * math.sqrt(1 - zeta ** 2)
    want = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta * wn / wd * np.sin(wd * t))
    assert e[0] == 1.0
    assert np.max(np.abs(e - want)) < 0.01
    # the undershoot: -exp(-zeta pi / sqrt(1 - zeta^2)) scaled, at the right cycle; a swapped sign or a factor 2
    # in gain moves it
    k = int(np.argmin(e))
    assert e[k] == pytest.approx(want.min(), abs=0.005)
    assert abs(k - int(np.argmin(want))) <= 5
    e2 = ll.step_response(ll.with_gain(p, 2.0), n)
    assert abs(int(np.argmin(e2)) - k) > 50


def test_step_response_at_the_design_point_settles():
    e = ll.step_response(design_point(), 3000)
    assert e[0] == 1.0 and abs(e[-1]) < 1e-3
    assert e.min() < 0                                   # a type-II loop overshoots


# ---- bad input

@pytest.mark.parametrize("name", [f.name for f in ll.fields(ll.LoopParams)])
@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf"), None, "1e-6", True])
def test_bad_parameters_raise(name, bad):
    kw = {f.name: getattr(design_point(), f.name) for f in ll.fields(ll.LoopParams)}
    kw[name] = bad
    with pytest.raises(ll.LoopError):
        ll.LoopParams(**kw)


def test_bad_calls_raise():
    p = design_point()
    for f in ([], [0.0], [-1e6], [float("nan")], "abc"):
        with pytest.raises(ll.LoopError):
            ll.open_loop(p, f)
    for n in (0, -3, 2.5, True, None):
        with pytest.raises(ll.LoopError):
            ll.step_response(p, n)
    for k in (0, -2, float("nan")):
        with pytest.raises(ll.LoopError):
            ll.with_gain(p, k)


def test_no_crossing_raises():
    # a loop of so little gain that |H| starts below -3 dB: no pass band
    p = ll.with_gain(design_point(), 1e-9)
    with pytest.raises(ll.LoopError):
        ll.bandwidth_peaking(p)


# ---- the VCO's local slope (the model's interpolant)

def test_pchip_slope_of_a_line_and_of_a_parabola():
    v = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    assert ll.pchip_slope_at(v, 400e6 + 250e6 * v, 0.81) == pytest.approx(250e6, rel=1e-12)
    # f = v^2 at 0.3 V steps: at the node 0.9 V the harmonic mean of the secants 1.5 and 2.1, 1.75 (not 1.8)
    f = v ** 2
    assert ll.pchip_slope_at(v, f, 0.9) == pytest.approx(1.75, rel=1e-12)
    val, _ = ll.pchip_at(v, f, 0.9)
    assert val == pytest.approx(0.81, rel=1e-12)


def test_pchip_matches_scipy_and_the_model_central_difference():
    from scipy.interpolate import PchipInterpolator
    v = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    f = np.array([820e6, 842e6, 905e6, 968e6, 1010e6])     # flat below the V2I's turn-on, then rising
    ref = PchipInterpolator(v, f)
    for x in (0.35, 0.62, 0.78, 0.9, 1.13, 1.47):
        val, der = ll.pchip_at(v, f, x)
        assert val == pytest.approx(float(ref(x)), rel=1e-12)
        assert der == pytest.approx(float(ref(x, 1)), rel=1e-9)
        cd = (ll.pchip_at(v, f, x + 1e-3)[0] - ll.pchip_at(v, f, x - 1e-3)[0]) / 2e-3
        # within 0.2 %: at a node the curvature jumps, which the 1 mV central difference sees
        assert der == pytest.approx(cd, rel=2e-3)


def test_lock_on_curve_finds_the_voltage_and_the_local_slope():
    v = np.array([0.3, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.5])
    f = 900e6 + 200e6 * (v - 0.6) + 50e6 * (v - 0.6) ** 2     # a rising parabola, 200 MHz/V at 0.6 V
    f[0] = 895e6
    vl, kv = ll.lock_on_curve(v, f, 930e6)
    # 930 MHz: 200 x + 50 x^2 = 30 MHz/V.. with x = v - 0.6: x = (-200 + sqrt(200^2 + 4 * 50 * 30)) / 100
    x = (-200 + math.sqrt(200 ** 2 + 4 * 50 * 30)) / 100
    assert vl == pytest.approx(0.6 + x, abs=2e-4)
    assert kv == pytest.approx(200e6 + 100e6 * x, rel=0.01)
    assert ll.pchip_at(v, f, vl)[0] == pytest.approx(930e6, rel=1e-8)
    with pytest.raises(ll.LoopError):
        ll.lock_on_curve(v, f, 2e9)
    with pytest.raises(ll.LoopError):
        ll.lock_on_curve(v, f[::-1], 930e6)


def test_pchip_bad_input_raises():
    v = [0.3, 0.6, 0.9]
    with pytest.raises(ll.LoopError):
        ll.pchip_slope_at(v, [1, 2, 3], 1.0)               # outside
    with pytest.raises(ll.LoopError):
        ll.pchip_slope_at([0.3, 0.3, 0.9], [1, 2, 3], 0.5)  # not rising
    with pytest.raises(ll.LoopError):
        ll.pchip_slope_at(v, [1, float("nan"), 3], 0.5)
    with pytest.raises(ll.LoopError):
        ll.pchip_slope_at(v, [1, 2], 0.5)


# ---- the builder from measured values

def values() -> dict:
    """A measured set in measure.py's names: the pump at cptrim 8 and 9, a PFD table of slope 1.07 times the
    slice current at cptrim 8 and 0.9 V with an offset of 0.36 fC."""
    v = {"f_ref_hz": F_REF, "lpf_r1_ohm": 7.864e3, "lpf_c1_f": 142.0e-12, "lpf_c2_f": 1.852e-12,
         "lpf_r3_ohm": 8.39e3, "lpf_c3_f": 1.89e-12, "pump_nv": 3,
         "pump_vout_v_0": 0.6, "pump_vout_v_1": 0.9, "pump_vout_v_2": 1.2}
    for code, base in ((8, 10.0e-6), (9, 10.6e-6)):
        for j, dv in enumerate((-0.3, 0.0, 0.3)):
            v[f"pump_i_up_a_c{code}_{j}"] = base * (1 - 0.02 * dv / 0.3)
            v[f"pump_i_dn_a_c{code}_{j}"] = base * (1 + 0.01 + 0.03 * dv / 0.3)
    offs = [-1.5e-9, -0.5e-9, -0.1e-9, -0.03e-9, 0.0, 0.03e-9, 0.1e-9, 0.5e-9, 1.5e-9]
    i8 = 0.5 * (v["pump_i_up_a_c8_1"] + v["pump_i_dn_a_c8_1"])
    v["pfd_noff"] = len(offs)
    for i, o in enumerate(offs):
        # the points at +-1.5 ns lie off the line (saturation): the slope's span must leave them out
        q = 1.07 * i8 * o - 0.36e-15 + (0.0 if abs(o) < 1e-9 else -2e-15 * np.sign(o))
        v[f"pfd_offset_s_{i}"] = o + (3e-12 if abs(o) == 0.5e-9 else 0.0)
        v[f"pfd_charge_c_{i}"] = q
    return v


def test_from_values_builds_the_pump_and_pfd_gain():
    vals = values()
    p = ll.from_values(vals, n_div=9 + 1 / 3, kvco_hz_per_v=209e6, cptrim=9, v_cp=0.8)
    # one slice at cptrim 9 and 0.8 V: UP 10.6 (1 + 0.02/3), DN 10.6 (1.01 - 0.01); all four slices
    up, dn = 10.6e-6 * (1 + 0.02 / 3), 10.6e-6 * (1.01 - 0.01)
    assert p.i_pump_a == pytest.approx(4 * 0.5 * (up + dn), rel=1e-12)
    assert p.pfd_gain == pytest.approx(1.07, rel=2e-3)
    assert p.n_div == pytest.approx(9 + 1 / 3) and p.kvco_hz_per_v == 209e6
    assert (p.r1_ohm, p.c1_f, p.c2_f, p.r3_ohm, p.c3_f) == (7.864e3, 142.0e-12, 1.852e-12, 8.39e3, 1.89e-12)
    # the lower code gives the lower current; the pump_slice_at end values hold outside the measured voltages
    q = ll.from_values(vals, n_div=9.3, kvco_hz_per_v=209e6, cptrim=8, v_cp=0.8)
    assert q.i_pump_a < p.i_pump_a
    assert ll.pump_slice_at(vals, 8, 1.5) == (vals["pump_i_up_a_c8_2"], vals["pump_i_dn_a_c8_2"])


@pytest.mark.parametrize("key", ["f_ref_hz", "lpf_r1_ohm", "lpf_c2_f", "lpf_c3_f", "pump_nv", "pump_vout_v_1",
                                 "pump_i_up_a_c9_1", "pump_i_dn_a_c9_0", "pfd_noff", "pfd_charge_c_4",
                                 "pump_i_up_a_c8_1"])
def test_from_values_missing_or_garbled_key_raises(key):
    for bad in (None, "nan", float("nan"), "x"):
        vals = values()
        if bad is None:
            del vals[key]
        else:
            vals[key] = bad
        with pytest.raises(ll.LoopError):
            ll.from_values(vals, n_div=9.3, kvco_hz_per_v=209e6, cptrim=9, v_cp=0.8)


def test_from_values_bad_arguments_raise():
    vals = values()
    for kw in ({"cptrim": 16}, {"cptrim": 2.0}, {"cptrim": 7}, {"v_cp": 0.0}, {"v_cp": float("nan")},
               {"kvco_hz_per_v": -1.0}, {"n_div": 0.0}):
        args = dict(n_div=9.3, kvco_hz_per_v=209e6, cptrim=9, v_cp=0.8)
        args.update(kw)
        with pytest.raises(ll.LoopError):
            ll.from_values(vals, **args)
    with pytest.raises(ll.LoopError):
        ll.from_values([1, 2], n_div=9.3, kvco_hz_per_v=209e6, cptrim=9, v_cp=0.8)


def test_pfd_slope_takes_both_ends_and_needs_a_rising_curve():
    vals = values()
    i8 = 0.5 * (vals["pump_i_up_a_c8_1"] + vals["pump_i_dn_a_c8_1"])
    assert ll.pfd_slope(vals) == pytest.approx(1.07 * i8, rel=2e-3)
    # the +-0.5 ns points landed 3 ps beyond their request: with them left out the slope would come from
    # -0.1..0.1 ns only; move them off the line and the slope must move
    moved = dict(vals)
    moved["pfd_charge_c_7"] += 1e-15
    assert ll.pfd_slope(moved) > ll.pfd_slope(vals) * 1.05
    neg = dict(vals)
    for i in range(neg["pfd_noff"]):
        neg[f"pfd_charge_c_{i}"] = -neg[f"pfd_charge_c_{i}"]
    with pytest.raises(ll.LoopError):
        ll.pfd_slope(neg)


def test_control_transfer_function_equals_the_nodal_open_loop():
    p = design_point()
    f = np.logspace(3, 9, 61)
    import control
    got = np.asarray(control.frequency_response(ll.open_loop_tf(p), 2 * np.pi * f).complex).ravel()
    assert np.allclose(got, ll.open_loop(p, f), rtol=1e-9, atol=0)


def test_phase_margin_of_the_second_order_limit_and_of_the_design_point():
    # L = wn^2 (1 + s tau) / s^2: |L| = 1 at x^2 = (a + sqrt(a^2 + 4)) / 2 with x = w / wn, a = 4 zeta^2 (so that
    # x^4 = 1 + a x^2); the phase is -180 + atan(2 zeta x)
    fn, zeta = 1.0e6, 0.8
    a = 4 * zeta ** 2
    x = math.sqrt((a + math.sqrt(a * a + 4)) / 2)
    pm, fc = ll.phase_margin(second_order(fn, zeta))
    assert fc == pytest.approx(fn * x, rel=1e-3)
    assert pm == pytest.approx(math.degrees(math.atan(2 * zeta * x)), abs=0.05)
    # the third-order loop (R1, C1, C2) in closed form: 64.0 deg, the largest margin, at a 1.25 MHz crossover
    pm, fc = ll.phase_margin(third_order(1.25e6, 64.0))
    assert pm == pytest.approx(64.0, abs=0.01)
    assert fc == pytest.approx(1.25e6, rel=1e-4)
    # the design point against the exact polynomial answer (64.007 deg at 1.2521 MHz; twice the gain gives
    # 52.8 deg at 2.28 MHz, half 67.4 deg at 0.66 MHz)
    for k in (1.0, 2.0, 0.5):
        q = ll.with_gain(design_point(), k)
        want_pm, want_fc = exact_phase_margin(q)
        pm, fc = ll.phase_margin(q)
        assert pm == pytest.approx(want_pm, abs=0.01)
        assert fc == pytest.approx(want_fc, rel=1e-4)
    # analog/lpf.sp quotes 64.0 deg at a 1.252 MHz crossover: the exact answer rounds to them
    want_pm, want_fc = exact_phase_margin(design_point())
    assert want_pm == pytest.approx(64.0, abs=0.1)
    assert want_fc == pytest.approx(1.252e6, rel=0.003)
    # a factor of 2 in the pump current moves the crossover by far more than the tolerance above
    pm, fc = ll.phase_margin(design_point())
    pm2, fc2 = ll.phase_margin(ll.with_gain(design_point(), 2.0))
    assert fc2 > 1.3 * fc


# ---- the PFD gain at the slices' operating offsets -----------------------------------------------------------

def kinked(slope_mid: float, slope_out: float, q0: float = 0.0, edge: float = 0.1e-9) -> dict:
    """values() with a piecewise-linear table: slope_mid (A) within +-edge, slope_out beyond, charge q0 at 0."""
    v = values()
    offs = [v[f"pfd_offset_s_{i}"] for i in range(v["pfd_noff"])]
    for i, o in enumerate(offs):
        inner = max(-edge, min(edge, o))
        v[f"pfd_charge_c_{i}"] = q0 + slope_mid * inner + slope_out * (o - inner)
    return v


def test_pfd_gain_at_offsets_known_answers():
    i8 = 0.5 * (values()["pump_i_up_a_c8_1"] + values()["pump_i_dn_a_c8_1"])
    # every slice at one offset inside the steep middle: the middle's slope; spread far outside it: the outer one
    v = kinked(14e-6, 10e-6)
    g, s0 = ll.pfd_gain_at_offsets(v, np.zeros(16), 0.9)
    assert g == pytest.approx(14e-6 / i8, rel=1e-6) and s0 == pytest.approx(0.0, abs=1e-15)
    g_out, _ = ll.pfd_gain_at_offsets(v, np.array([-0.6e-9, -0.4e-9, 0.4e-9, 0.6e-9]), 0.9)
    assert g_out == pytest.approx(10e-6 / i8, rel=1e-6)
    # half the offsets in the middle, half outside: the mean of the two slopes (a factor 2 in either is caught)
    g_half, _ = ll.pfd_gain_at_offsets(v, np.array([-0.05e-9, 0.05e-9, -0.6e-9, 0.6e-9]), 0.9)
    assert g_half == pytest.approx(12e-6 / i8, rel=1e-6)
    # a charge offset moves the static point the way the loop does: +0.7 fC at zero needs a channel 0.05 ns early
    g2, s2 = ll.pfd_gain_at_offsets(kinked(14e-6, 10e-6, q0=0.7e-15), np.zeros(4), 0.9)
    assert s2 == pytest.approx(-0.05e-9, rel=1e-6) and g2 == pytest.approx(g, rel=1e-6)
    # from_values takes it in place of the +-0.5 ns slope
    p = ll.from_values(v, n_div=9.3, kvco_hz_per_v=209e6, cptrim=8, v_cp=0.9, pfd_offsets_s=np.zeros(4))
    assert p.pfd_gain == pytest.approx(14e-6 / i8, rel=1e-6)
    assert ll.from_values(v, n_div=9.3, kvco_hz_per_v=209e6, cptrim=8, v_cp=0.9).pfd_gain == pytest.approx(
        ll.pfd_gain(v), rel=1e-12)


def test_pfd_charge_at_interpolates_between_the_tables_in_cp():
    v = kinked(10e-6, 10e-6)
    w = kinked(14e-6, 14e-6)
    v.update({"pfd_ncp": 3, "pfd_cp_v_0": 0.6, "pfd_cp_v_1": 0.9, "pfd_cp_v_2": 1.2})
    for j, src in ((0, v), (2, w)):
        for i in range(v["pfd_noff"]):
            v[f"pfd_offset_s_v{j}_{i}"] = src[f"pfd_offset_s_{i}"]
            v[f"pfd_charge_c_v{j}_{i}"] = src[f"pfd_charge_c_{i}"]
    o = np.array([0.2e-9])
    assert ll.pfd_charge_at(v, o, 0.9)[0] == pytest.approx(2e-15, rel=1e-9)        # the middle table
    assert ll.pfd_charge_at(v, o, 1.05)[0] == pytest.approx(2.4e-15, rel=1e-9)     # halfway to the upper one
    assert ll.pfd_charge_at(v, o, 1.5)[0] == pytest.approx(2.8e-15, rel=1e-9)      # held at the end table
    assert ll.pfd_charge_at(v, o, 0.75)[0] == pytest.approx(2e-15, rel=1e-9)       # the lower table is the same


def test_pfd_gain_at_offsets_refuses_bad_input():
    v = kinked(14e-6, 10e-6)
    with pytest.raises(ll.LoopError, match="finite"):
        ll.pfd_gain_at_offsets(v, np.array([0.0, np.nan]), 0.9)
    with pytest.raises(ll.LoopError, match="no PFD offsets"):
        ll.pfd_gain_at_offsets(v, np.array([]), 0.9)
    with pytest.raises(ll.LoopError, match="cross zero"):
        ll.pfd_gain_at_offsets(kinked(14e-6, 10e-6, q0=50e-15), np.zeros(4), 0.9)   # no static point within 1 ns
    bad = dict(v)
    del bad["pfd_charge_c_3"]
    with pytest.raises(ll.LoopError):
        ll.pfd_gain_at_offsets(bad, np.zeros(4), 0.9)
    garbled = dict(v, pfd_offset_s_2=5e-9)                                             # not rising
    with pytest.raises(ll.LoopError, match="rise"):
        ll.pfd_gain_at_offsets(garbled, np.zeros(4), 0.9)


def test_pfd_charge_at_goes_on_beyond_the_tables_along_their_end_segments():
    v = kinked(14e-6, 10e-6)
    end = v["pfd_offset_s_8"]
    q_end = v["pfd_charge_c_8"]
    slope = (v["pfd_charge_c_8"] - v["pfd_charge_c_7"]) / (v["pfd_offset_s_8"] - v["pfd_offset_s_7"])
    got = ll.pfd_charge_at(v, np.array([end + 0.5e-9, -end - 0.5e-9]), 0.9)
    assert got[0] == pytest.approx(q_end + slope * 0.5e-9, rel=1e-9)            # not held at the end value
    assert got[1] == pytest.approx(-q_end - slope * 0.5e-9, rel=1e-9)
    assert ll.pfd_charge_at(v, np.array(0.05e-9), 0.9) == pytest.approx(14e-6 * 0.05e-9, rel=1e-9)   # a scalar
