"""Tests of the loop bench's start rules (python/ustapll/startpoint.py, which the jitter budget uses too): the band, the control voltage, the initial
state, the first channel and reference edges and the reference's pwl. Pure Python: no simulation is run."""
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from ustapll import startpoint as sp  # noqa: E402
NS = 1e-9
PS = 1e-12
VDD = 1.8
CASES = ROOT / "tests" / "cases" / "loop"


# ---------------------------------------------------------------- pick_band


def test_pick_band_nearest_in_both_orders():
    f = {4: 880e6, 5: 927e6, 6: 934e6, 7: 990e6}
    assert sp.pick_band(f, 930e6) == 5
    assert sp.pick_band(dict(reversed(list(f.items()))), 930e6) == 5
    # the nearer band above the target wins over one below it
    assert sp.pick_band({5: 925e6, 6: 932e6}, 930e6) == 6
    assert sp.pick_band({6: 932e6, 5: 925e6}, 930e6) == 6


def test_pick_band_tie_takes_the_lower_band_in_both_orders():
    assert sp.pick_band({6: 928e6, 7: 932e6}, 930e6) == 6
    assert sp.pick_band({7: 928e6, 6: 932e6}, 930e6) == 6


@pytest.mark.parametrize("bad", [{}, {5: 0.0, 6: 931e6}, {5: float("nan")}, {5: -930e6}, {5: float("inf")}])
def test_pick_band_fails_on_no_band_or_a_bad_frequency(bad):
    with pytest.raises(sp.StartError):
        sp.pick_band(bad, 930e6)


# ---------------------------------------------------------------- vctrl_at

V = (0.6, 0.75, 0.9, 1.05, 1.2)
F = (850e6, 880e6, 915e6, 955e6, 1000e6)      # segments of 30, 35, 40 and 45 MHz


def test_vctrl_at_interpolates_between_the_points_around_the_target():
    vc, k = sp.vctrl_at(V, F, 930e6)
    assert k == pytest.approx(40e6 / 0.15, rel=1e-12)           # the 915..955 MHz segment
    assert vc == pytest.approx(0.95625, abs=1e-12)              # 0.9 V + 15 MHz / (40 MHz / 0.15 V)
    vc, k = sp.vctrl_at(V, F, 870e6)
    assert k == pytest.approx(30e6 / 0.15, rel=1e-12)
    assert vc == pytest.approx(0.6 + 20e6 / (30e6 / 0.15), abs=1e-12)   # 0.7 V
    # a target on a point takes the segment above it
    vc, k = sp.vctrl_at(V, F, 915e6)
    assert vc == pytest.approx(0.9, abs=1e-12) and k == pytest.approx(40e6 / 0.15, rel=1e-12)
    vc, k = sp.vctrl_at(V, F, 1000e6)                            # the last point: the last segment
    assert vc == pytest.approx(1.2, abs=1e-12) and k == pytest.approx(45e6 / 0.15, rel=1e-12)


@pytest.mark.parametrize("v, f, target", [
    (V, F, 840e6),                                               # below the curve
    (V, F, 1010e6),                                              # above it
    (V, (850e6, 880e6, 870e6, 960e6, 1000e6), 930e6),            # the curve falls between two points
    ((0.6, 0.9, 0.9, 1.05, 1.2), F, 930e6),                      # vctrl does not rise
    (V[:4], F, 930e6),                                           # lengths differ
    (V[:1], F[:1], 850e6),                                       # one point
    ((0.6, 0.75, 0.9, 1.05, float("nan")), F, 930e6),
    ((0.9, 1.05, 1.2, 1.35, 1.5), F, 990e6),                     # 930 MHz... at 1.425 V: outside 0.6..1.2 V
    ((0.3, 0.45, 0.6, 0.75, 0.9), F, 860e6),                     # at 0.35 V: outside the window
])
def test_vctrl_at_fails(v, f, target):
    with pytest.raises(sp.StartError):
        sp.vctrl_at(v, f, target)


# ---------------------------------------------------------------- state_ic


def test_state_ic_known_state():
    ic = sp.state_ic(VDD, 0.93)
    for node in ("xcore.cp", "xcore.xlpf.n1", "vctrl"):
        assert ic[node] == 0.93
    assert ic["xcore.xvco.xring.a0"] == 0.0
    # the divider's ratio register at 9 = 0b1001: p0 high, p1 and p2 low, r3 high (and its complement low)
    assert (ic["xcore.xmmd.p0"], ic["xcore.xmmd.p1"], ic["xcore.xmmd.p2"]) == (VDD, 0.0, 0.0)
    assert (ic["xcore.xmmd.r3q"], ic["xcore.xmmd.r3n"]) == (VDD, 0.0)
    assert ic["xcore.div"] == 0.0
    for cell in ("xc1", "xc2", "xc3"):
        assert ic[f"xcore.xmmd.{cell}.qb"] == VDD and ic[f"xcore.xmmd.{cell}.mb"] == VDD
    for node in ("f1", "f2", "f3", "mo1", "mo3"):
        assert ic[f"xcore.xmmd.{node}"] == 0.0
    assert (ic["lead"], ic["xcore.xsel.leadb"], ic["xcore.xsel.lag"]) == (0.0, VDD, 0.0)


@pytest.mark.parametrize("i", range(4))
def test_state_ic_every_slice_idle_and_every_channel_low(i):
    ic = sp.state_ic(VDD, 0.93)
    assert (ic[f"xcore.up{i}"], ic[f"xcore.upb{i}"]) == (0.0, VDD)
    assert (ic[f"xcore.dn{i}"], ic[f"xcore.dnb{i}"]) == (0.0, VDD)
    # the PFD's state: the reference half disarmed (xu low, yu high: the reference starts high), the feedback half
    # armed (xd high, yd high); q = inv(y) low, t follows y, the slice's ready line (its NAND of the two q) high
    pfd = {n: ic[f"xcore.xpfd{i}.{n}"] for n in ("xu", "yu", "qu", "tu", "xd", "yd", "qd", "td")}
    assert pfd == {"xu": 0.0, "yu": VDD, "qu": 0.0, "tu": VDD, "xd": VDD, "yd": VDD, "qd": 0.0, "td": VDD}
    assert ic[f"xcore.rdyn{i}"] == VDD
    assert (ic[f"xcore.ch{i}"], ic[f"xcore.xsel.chb{i}"]) == (0.0, VDD)


def test_state_ic_shared_pfd_reset_released():
    # the slices' shared reset (analog/pfd_reset.sp): both NOR outputs low, so rn high and rst low
    ic = sp.state_ic(VDD, 0.93)
    assert (ic["xcore.xpfdr.a"], ic["xcore.xpfdr.b"], ic["xcore.rn"], ic["xcore.rst"]) == (0.0, 0.0, VDD, 0.0)


def test_state_ic_reads_vdd_and_vctrl():
    ic = sp.state_ic(1.62, 0.81)
    assert ic["vctrl"] == 0.81 and ic["xcore.upb0"] == 1.62 and ic["xcore.xmmd.p0"] == 1.62
    assert all(v in (0.0, 1.62, 0.81) for v in ic.values())


def _netlist():
    """Subcircuits of analog/*.sp and the loop deck's top level: name -> (ports, nodes, instances)."""
    def cards(text):
        out = []
        for line in text.splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and out:
                out[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                out.append(line)
        return out

    subckts = {}

    def element(body, card):
        tok = card.split()
        kind = tok[0][0].lower()
        if kind == "x":
            k = next((j for j, t in enumerate(tok) if "=" in t), len(tok))
            body[2][tok[0].lower()] = tok[k - 1].lower()
            body[1].update(t.lower() for t in tok[1:k - 1])
        elif kind in "mcrvilqdb":
            body[1].update(t.lower() for t in tok[1:3 if kind in "crvil" else 5])

    for path in sorted((ROOT / "analog").glob("*.sp")):
        current = None
        for card in cards(path.read_text()):
            tok = card.split()
            if tok[0].lower() == ".subckt":
                current = (set(t.lower() for t in tok[2:]), set(), {})
                subckts[tok[1].lower()] = current
            elif tok[0].lower() == ".ends":
                current = None
            elif current is not None and not tok[0].startswith("."):
                element(current, card)
    top = (set(), set(), {})
    for card in cards((ROOT / "benches" / "loop" / "loop.sp").read_text()):
        if not card.startswith("."):
            element(top, card)
    return subckts, top


def _resolve(name, subckts, top):
    """True if `name` (an .ic node: instance path, then a node) is a node that ngspice names so: a top-level
    node, or an internal (non-port) node of the subcircuit the path leads to."""
    *path, node = name.lower().split(".")
    ports, nodes, inst = top
    for p in path:
        if p not in inst or inst[p] not in subckts:
            return False
        ports, nodes, inst = subckts[inst[p]]
    return node in nodes and (not path or node not in ports)


def test_state_ic_names_nodes_of_the_loop_deck():
    subckts, top = _netlist()
    assert _resolve("xcore.xpfd0.yu", subckts, top) and not _resolve("xcore.xpfd0.up", subckts, top)
    assert not _resolve("xcore.xpfd4.yu", subckts, top)
    missing = [n for n in sp.state_ic(VDD, 0.93) if not _resolve(n, subckts, top)]
    assert missing == []


@pytest.mark.parametrize("vdd, vctrl", [(0.0, 0.9), (1.8, 0.0), (1.8, 1.8), (1.8, -0.1), (float("nan"), 0.9)])
def test_state_ic_fails_on_bad_levels(vdd, vctrl):
    with pytest.raises(sp.StartError):
        sp.state_ic(vdd, vctrl)


# ---------------------------------------------------------------- first channel edge and reference edge


def test_first_channel_edge_is_the_mean_of_the_four_first_edges():
    chans = [np.array([10.00, 20.7]) * NS, np.array([10.01, 20.8]) * NS, np.array([10.02, 21.9]) * NS,
             np.array([10.03, 20.0 + 0.9]) * NS]
    assert sp.first_channel_edge(chans) == pytest.approx(10.015 * NS, abs=1e-15)
    assert sp.first_channel_edge(chans[::-1]) == pytest.approx(10.015 * NS, abs=1e-15)


def test_first_channel_edge_fails():
    good = [np.array([10.0 * NS])] * 3
    with pytest.raises(sp.StartError):
        sp.first_channel_edge(good + [np.array([])])              # a channel with no edge
    with pytest.raises(sp.StartError):
        sp.first_channel_edge(good + [np.array([10.06 * NS])])     # 60 ps apart
    with pytest.raises(sp.StartError):
        sp.first_channel_edge([np.array([10.06 * NS])] + good)     # the same, the other order
    with pytest.raises(sp.StartError):
        sp.first_channel_edge([])


def test_first_reference_edge_channels_late_puts_the_reference_earlier():
    # start error = channel edge - reference edge: +1.25 ns (channels late) puts the reference 1.25 ns before
    assert sp.first_reference_edge(10.0 * NS, 1.25 * NS) == pytest.approx(8.75 * NS, abs=1e-15)
    assert sp.first_reference_edge(10.0 * NS, -1.25 * NS) == pytest.approx(11.25 * NS, abs=1e-15)
    assert sp.EARLIEST_REF == pytest.approx(2.1 * NS, abs=1e-15)
    assert sp.first_reference_edge(3.6 * NS, 1.5 * NS) == pytest.approx(2.1 * NS, abs=1e-15)   # the earliest
    # the slow corner's planned start (2.06 ns) before its first channel edge (4.52 ns, 0.144 ns path): in time
    assert sp.first_reference_edge(4.5245 * NS, 2.0598 * NS, 144.3e-12) == pytest.approx(2.3204 * NS, abs=1e-13)


@pytest.mark.parametrize("t_ch, err", [(10.0 * NS, 5.0 * NS), (12.0 * NS, -5.2 * NS), (3.0 * NS, 1.25 * NS),
                                       (3.5 * NS, 1.5 * NS),
                                       (10.0 * NS, float("nan"))])
def test_first_reference_edge_fails(t_ch, err):
    with pytest.raises(sp.StartError):
        sp.first_reference_edge(t_ch, err)


# ---------------------------------------------------------------- reference_pwl


def pwl_points(text):
    assert text.startswith("pwl(") and text.endswith(")")
    vals = [float(x) for x in text[4:-1].split()]
    assert len(vals) % 2 == 0
    return list(zip(vals[0::2], vals[1::2]))


def crossings(pts, level, falling):
    out = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 > level >= v1) if falling else (v0 < level <= v1):
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


def test_reference_pwl_source_falls_at_each_rising_edge_of_ref():
    # the kit inverter turns the source over: ref rises where the source falls, at t_ref0 + k T
    t_ref0, cycles = 8.75 * NS, 12
    pts = pwl_points(sp.reference_pwl(VDD, t_ref0, cycles))
    assert pts[0] == (0.0, 0.0)                                   # the source starts low: ref starts high
    times = [t for t, _ in pts]
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert {v for _, v in pts} == {0.0, VDD}
    falls = crossings(pts, VDD / 2, True)
    rises = crossings(pts, VDD / 2, False)
    assert len(falls) == cycles + 1 and len(rises) == cycles + 1
    np.testing.assert_allclose(falls, t_ref0 + sp.T_REF * np.arange(cycles + 1), atol=1e-16)
    # ref falls first at 1.5 ns (after the reset release), then half a period before each rising edge
    assert rises[0] == pytest.approx(1.5 * NS, abs=1e-16)
    np.testing.assert_allclose(rises[1:], t_ref0 - 5 * NS + sp.T_REF * np.arange(1, cycles + 1), atol=1e-16)
    # 100 ps edges
    assert falls[0] - [t for t, v in pts if t < falls[0]][-1] == pytest.approx(50 * PS, abs=1e-16)


def test_reference_pwl_first_low_time_after_the_reset_release():
    # a first rising edge of ref at 3 ns: ref falls at 1.5 ns (not at -2 ns) and stays low 1.5 ns; later cycles
    # are half a period low
    pts = pwl_points(sp.reference_pwl(VDD, 3.0 * NS, 3))
    np.testing.assert_allclose(crossings(pts, VDD / 2, False), [1.5 * NS, 8.0 * NS, 18.0 * NS, 28.0 * NS],
                               atol=1e-16)
    np.testing.assert_allclose(crossings(pts, VDD / 2, True), [3.0 * NS, 13.0 * NS, 23.0 * NS, 33.0 * NS],
                               atol=1e-16)



@pytest.mark.parametrize("t_ref0, cycles", [(8.75 * NS, 0), (2.0 * NS, 10), (float("nan"), 10)])
def test_reference_pwl_fails(t_ref0, cycles):
    with pytest.raises(sp.StartError):
        sp.reference_pwl(VDD, t_ref0, cycles)


# ---------------------------------------------------------------- the start runs' measurements


def test_code_ic_known_codes_on_both_sides_of_the_buffers():
    ic = sp.code_ic(VDD, 7)
    # band 7 = 0111, ratio 9 = 1001, kvco 2 = 10, cptrim 8 = 1000, sel and preset 0, en 1, fbyp 1
    assert [ic[f"band{i}"] for i in range(4)] == [VDD, VDD, VDD, 0.0]
    assert [ic[f"l_band{i}"] for i in range(4)] == [VDD, VDD, VDD, 0.0]
    assert [ic[f"ratio{i}"] for i in range(4)] == [VDD, 0.0, 0.0, VDD]
    assert [ic[f"kvco{i}"] for i in range(2)] == [0.0, VDD]
    assert [ic[f"cptrim{i}"] for i in range(4)] == [0.0, 0.0, 0.0, VDD]
    assert all(ic[f"sel{i}"] == 0.0 for i in range(4)) and all(ic[f"preset{i}"] == 0.0 for i in range(3))
    assert ic["en"] == VDD and ic["l_en"] == VDD
    assert ic["fbyp_logic"] == VDD and ic["l_fbyp"] == VDD      # the logic's reset value, up to its buffer only
    assert "fbyp" not in ic                                     # the core's pin: held at 0 V by the deck's source
    assert len(ic) == 2 * (4 + 4 + 4 + 2 + 4 + 3 + 1 + 1)
    # another band gives other levels (the band is not ignored)
    assert [sp.code_ic(VDD, 8)[f"band{i}"] for i in range(4)] == [0.0, 0.0, 0.0, VDD]


@pytest.mark.parametrize("vdd, band", [(0.0, 5), (VDD, -1), (VDD, 16)])
def test_code_ic_fails(vdd, band):
    with pytest.raises(sp.StartError):
        sp.code_ic(vdd, band)


def test_window_frequency_counts_whole_periods_inside_the_window():
    rises = np.arange(40) * 1.0 * NS + 0.3 * NS        # 1 GHz
    assert sp.window_frequency(rises, 5 * NS, 20 * NS) == pytest.approx(1e9, rel=1e-12)
    # a period of 2 ns over the second half: the window there reads 500 MHz, not the whole run's mean
    r2 = np.concatenate([np.arange(20) * NS, 19 * NS + np.arange(1, 20) * 2 * NS])
    assert sp.window_frequency(r2, 25 * NS, 55 * NS) == pytest.approx(0.5e9, rel=1e-12)
    with pytest.raises(sp.StartError):
        sp.window_frequency(rises, 5 * NS, 8.5 * NS)        # four edges only


def test_window_mean_is_a_time_average():
    t = np.array([0.0, 1.0, 1.1, 4.0]) * NS
    v = np.array([1.0, 1.0, 2.0, 2.0])
    # over 0..4 ns: 1 V for 1 ns, the ramp to 2 V over 0.1 ns (1.5 V), 2 V for 2.9 ns
    assert sp.window_mean(t, v, 0.0, 4 * NS) == pytest.approx((1.0 + 0.15 + 5.8) / 4.0, rel=1e-12)
    with pytest.raises(sp.StartError):
        sp.window_mean(t, v, 0.0, 5 * NS)


def test_corrected_vctrl_moves_along_the_slope_both_ways():
    k = 250e6
    assert sp.corrected_vctrl(0.9, 927.5e6, k) == pytest.approx(0.9 + 2.5e6 / k, rel=1e-12)   # slow: up
    assert sp.corrected_vctrl(0.9, 932.5e6, k) == pytest.approx(0.9 - 2.5e6 / k, rel=1e-12)   # fast: down
    with pytest.raises(sp.StartError):
        sp.corrected_vctrl(0.9, 900e6, k)              # 120 mV: a fault, not a correction
    with pytest.raises(sp.StartError):
        sp.corrected_vctrl(0.9, float("nan"), k)


def test_first_reference_edge_takes_the_reference_path_delay_off():
    t = sp.first_reference_edge(4.8 * NS, 1.25 * NS, 0.13 * NS)
    assert t == pytest.approx(4.8 * NS - 1.25 * NS - 0.13 * NS, rel=1e-12)
    for bad in (-1e-12, 1.2 * NS):
        with pytest.raises(sp.StartError):
            sp.first_reference_edge(4.8 * NS, 1.25 * NS, bad)



def test_vctrl_at_ignores_the_flat_curve_below_the_window():
    # ff at -40 C: below 0.6 V the V2I's control path is off and the curve is flat, even falling by 0.1 MHz
    v = [round(0.3 + 0.1 * i, 1) for i in range(13)]
    f = [852.70e6, 852.58e6, 852.94e6, 856.85e6, 871.95e6, 897.10e6, 927.24e6, 959.85e6, 993.69e6, 1028.1e6,
         1062.5e6, 1096.6e6, 1127.5e6]
    vc, k = sp.vctrl_at(v, f, 930e6)
    assert k == pytest.approx((959.85e6 - 927.24e6) / 0.1, rel=1e-9)
    assert vc == pytest.approx(0.9 + (930e6 - 927.24e6) / k, rel=1e-9)
    # a fall inside the window still fails
    g = list(f)
    g[7] = 920e6
    with pytest.raises(sp.StartError):
        sp.vctrl_at(v, g, 930e6)


def test_loop_kvco_from_a_known_line_and_its_slope_sign():
    # a VCO at 930 MHz + 200 MHz/V (v - 0.8) with vctrl swinging 20 mV: the line is read back
    t = np.linspace(0, 400e-9, 400001)
    for k_true in (200e6, 300e6):
        v = 0.8 + 0.02 * np.sin(2 * np.pi * t / 200e-9)
        ph = np.cumsum(930e6 + k_true * (v - 0.8)) * (t[1] - t[0])
        t_out = np.interp(np.arange(1, int(ph[-1])), ph, t)
        t_ref = 5e-9 + np.arange(39) * sp.T_REF
        k, f0, vm = sp.loop_kvco(t_out, t_ref, t, v)
        assert k == pytest.approx(k_true, rel=0.01)
        assert f0 == pytest.approx(930e6 + k_true * (vm - 0.8), rel=2e-5)
    with pytest.raises(sp.StartError):                   # vctrl flat: no gain to read
        sp.loop_kvco(t_out, t_ref, t, np.full_like(t, 0.8))
    with pytest.raises(sp.StartError):                   # too few cycles
        sp.loop_kvco(t_out, t_ref[:12], t, v)
    ph = np.cumsum(930e6 - 200e6 * (v - 0.8)) * (t[1] - t[0])     # a falling gain fails
    with pytest.raises(sp.StartError):
        sp.loop_kvco(np.interp(np.arange(1, int(ph[-1])), ph, t), t_ref, t, v)


def test_start_transient_reads_back_a_known_exponential():
    t = np.linspace(0, 40e-9, 400001)
    for df, tau in ((50e6, 4e-9), (20e6, 2e-9)):
        ph = 930e6 * t + df * tau * (1 - np.exp(-t / tau))
        t_out = np.interp(np.arange(1, int(ph[-1])), ph, t)
        got_df, got_tau = sp.start_transient(t_out, 930e6)
        assert got_df == pytest.approx(df, rel=0.05) and got_tau == pytest.approx(tau, rel=0.05)
    t_out = np.arange(1, 37) / 930e6                              # no transient: none modelled
    assert sp.start_transient(t_out, 930e6) == (0.0, 0.0)
    with pytest.raises(sp.StartError):
        sp.start_transient(t_out[:5], 930e6)


def test_edge_and_channel_positions_in_vco_cycles():
    t_out = np.arange(100) * 1e-9
    assert sp.edge_positions([2.5e-9, 10e-9], t_out) == pytest.approx([2.5, 10.0])
    with pytest.raises(sp.StartError):
        sp.edge_positions([200e-9], t_out)
    # four channels, two on the lead edge and two one VCO cycle later: the mean is half a cycle after the lead
    lead = np.array([10.2, 19.2, 28.2]) * 1e-9
    ch = [lead, lead, lead + 1e-9, lead + 1e-9]
    assert sp.channel_positions(ch, t_out, 3) == pytest.approx([10.7, 19.7, 28.7])
    with pytest.raises(sp.StartError):
        sp.channel_positions(ch, t_out, 4)                        # fewer edges than asked


def test_placement_of_the_reset_periods_and_the_pattern():
    # two periods at 9, then 9.25 / 9.25 / 9.5 / 9.25 / 9.25 (mean 9.3): the steady mean against the grid
    p = np.cumsum([10.0, 9, 9, 9.25, 9.25, 9.5, 9.25, 9.25])
    k = np.arange(p.size)
    want = ((p - p[0]) / 930e6 - k * sp.T_REF)[2:].mean()
    assert sp.placement(p) == pytest.approx(want, rel=1e-12)
    assert sp.placement(p) < -2 * 0.3 / 930e6 + 100e-12         # about two reset periods early
    with pytest.raises(sp.StartError):
        sp.placement(p[:3])                                       # fewer than two steady edges
    with pytest.raises(sp.StartError):
        sp.placement(np.cumsum([10.0, 9, 9, 19, 9]))              # a 19-cycle period: a missed edge


def test_vctrl_estimate_on_a_parabola_in_both_orders_of_curvature():
    v = (0.75, 0.9, 1.05)
    for a in (-1e8, 1e8):
        f = [930e6 + 200e6 * (x - 0.85) + a * (x - 0.85) ** 2 for x in v]
        vc, k = sp.vctrl_estimate(v, f)
        assert vc == pytest.approx(0.85, abs=1e-9) and k == pytest.approx(200e6, rel=1e-6)
    with pytest.raises(sp.StartError):
        sp.vctrl_estimate(v, [850e6, 860e6, 870e6])               # 930 MHz only beyond the control window
    with pytest.raises(sp.StartError):
        sp.vctrl_estimate(v, [930e6, 920e6, 940e6])               # does not rise


def test_trim_code_steps_up_with_a_smaller_gain():
    # x = 2 TrimNum N f_ref / (1024 df), TrimNum given as 729, TrimBase as 8: with df = 30 MHz over the taps,
    # x = 44.1: clamped to 15
    assert sp.trim_code(900e6, 930e6, 9.3, 100e6, trim_num=729, trim_base=8) == 15
    df = 1458.0 * 9.3 * 100e6 / (1024.0 * 20.0)                   # x = 20: 8.5 + c < 20 while c <= 11
    assert sp.trim_code(900e6, 900e6 + df, 9.3, 100e6, trim_num=729, trim_base=8) == 12
    assert sp.trim_code(900e6, 900e6 + 2 * df, 9.3, 100e6, trim_num=729, trim_base=8) == 2   # twice the gain: x = 10
    assert sp.trim_code(900e6, 900e6 + df, 9.3, 100e6, trim_num=1458, trim_base=8) == 15     # twice TrimNum: x = 40
    # TrimBase 4: 4.5 + c < 20 while c <= 15: clamped; x = 10 gives c = 6
    assert sp.trim_code(900e6, 900e6 + df, 9.3, 100e6, trim_num=729, trim_base=4) == 15
    assert sp.trim_code(900e6, 900e6 + 2 * df, 9.3, 100e6, trim_num=729, trim_base=4) == 6
    for bad in (0, -4, 4.0, True):
        with pytest.raises(sp.StartError):
            sp.trim_code(900e6, 900e6 + df, 9.3, 100e6, trim_num=729, trim_base=bad)
    with pytest.raises(sp.StartError):
        sp.trim_code(930e6, 900e6, 9.3, 100e6, trim_num=729)
    for bad in (0, -630, 630.0, True):
        with pytest.raises(sp.StartError):
            sp.trim_code(900e6, 900e6 + df, 9.3, 100e6, trim_num=bad)


def test_trim_code_takes_the_sequencers_trim_num():
    # without trim_num and trim_base the rule uses the RTL's TrimNum and TrimBase: x = 2 TrimNum N f_ref / (1024 df)
    # = TrimBase + 12 puts c at 12
    tn, tb = sp.read_trim_num(), sp.read_trim_base()
    assert 1 <= tb <= 8
    df = 2.0 * tn * 9.3 * 100e6 / (1024.0 * (tb + 12))
    assert sp.trim_code(900e6, 900e6 + df, 9.3, 100e6) == 12
    assert sp.trim_code(900e6, 900e6 + df, 9.3, 100e6) == sp.trim_code(900e6, 900e6 + df, 9.3, 100e6, trim_num=tn,
                                                                       trim_base=tb)


def test_read_trim_num_reads_the_parameter_not_a_comment():
    assert sp.read_trim_num(CASES / "seq_trimnum_good.sv") == 512
    # the project's sequencer: the value on its TrimNum line, whatever it is, and a plausible size
    line = [ln for ln in sp.SEQ_RTL.read_text().splitlines() if "parameter int" in ln and "TrimNum" in ln]
    assert len(line) == 1
    assert sp.read_trim_num() == int(line[0].split("=")[1].split("//")[0].strip().rstrip(","))
    assert 256 <= sp.read_trim_num() <= 2048


@pytest.mark.parametrize("name", ["seq_trimnum_missing.sv", "seq_trimnum_garbled.sv", "seq_trimnum_twice.sv",
                                  "no_such_file.sv"])
def test_read_trim_num_refuses_a_missing_or_garbled_parameter(name):
    with pytest.raises(sp.StartError):
        sp.read_trim_num(CASES / name)


def test_band_scan_brackets_the_target_in_either_direction():
    for slope in (60e6, 80e6):
        freq = {b: 400e6 + slope * b for b in range(16)}
        asked = []

        def meas(bands, tag):
            asked.append(tuple(bands))
            return {b: freq[b] for b in bands}

        got = sp.band_scan(meas, 930e6)
        band = sp.pick_band(got, 930e6)
        assert band == min(range(16), key=lambda b: abs(freq[b] - 930e6))
        assert asked[0] == sp.COARSE_BANDS and len(got) < 16
    with pytest.raises(sp.StartError):
        sp.band_scan(lambda bands, tag: {}, 930e6)                # no frequency returned


def test_reference_edges_with_a_step():
    t = sp.reference_edges(5e-9, 10, step_cycle=4, step=1.25e-9)
    assert t.size == 11 and t[3] == pytest.approx(5e-9 + 3 * sp.T_REF)
    assert t[4] == pytest.approx(5e-9 + 4 * sp.T_REF - 1.25e-9) and t[10] == pytest.approx(5e-9 + 10 * sp.T_REF - 1.25e-9)
    for bad in ((0, 1e-9), (11, 1e-9), (4, 3e-9)):
        with pytest.raises(sp.StartError):
            sp.reference_edges(5e-9, 10, *bad)


# ---- the running ring's rail state at the start's control voltage (startpoint.rail_at)

def test_rail_at_known_answer_inside_and_beyond():
    pts = [(0.9, {"v(a)": 1.20, "v(b)": 1.80}), (0.75, {"v(a)": 1.10, "v(b)": 1.80}),
           (1.05, {"v(a)": 1.40, "v(b)": 1.80})]
    r = sp.rail_at(0.8, pts)
    assert r["v(a)"] == pytest.approx(1.10 + 0.10 * (0.05 / 0.15), abs=1e-12) and r["v(b)"] == pytest.approx(1.80)
    assert sp.rail_at(1.0, pts)["v(a)"] == pytest.approx(1.20 + 0.20 * (0.10 / 0.15), abs=1e-12)
    # beyond the points: the end segment's line (a swapped sign or slope would read otherwise)
    assert sp.rail_at(0.6, pts)["v(a)"] == pytest.approx(1.10 - 0.10, abs=1e-12)
    assert sp.rail_at(1.2, pts)["v(a)"] == pytest.approx(1.40 + 0.20, abs=1e-12)


def test_rail_at_fails_on_bad_points():
    with pytest.raises(sp.StartError):
        sp.rail_at(0.8, [(0.9, {"v(a)": 1.2})])
    with pytest.raises(sp.StartError):
        sp.rail_at(0.8, [(0.9, {"v(a)": 1.2}), (0.9, {"v(a)": 1.3})])
    with pytest.raises(sp.StartError):
        sp.rail_at(0.8, [(0.75, {"v(a)": 1.2}), (0.9, {"v(b)": 1.3})])


def test_trim_code_range_known_answer():
    # x = 20 (code 12) with D = 40 edges: +-2 edges give x 19.048 .. 21.053, codes 11 .. 13
    df = 2.0 * 630 * 9.3 * 100e6 / (1024.0 * 20.0)
    gc, cr = 256, 4
    d_exp = df * gc / (100e6 * cr)
    lo, hi, d = sp.trim_code_range(900e6, 900e6 + df, 9.3, 100e6, trim_num=630, gain_cycles=gc, count_ratio=cr,
                                   trim_base=8)
    assert d == pytest.approx(d_exp, rel=1e-12) and 20 < d < 60
    x_lo, x_hi = 20 * d / (d + 2), 20 * d / (d - 2)
    assert (lo, hi) == (sp._trim_of_x(x_lo, 8), sp._trim_of_x(x_hi, 8))
    assert lo <= sp.trim_code(900e6, 900e6 + df, 9.3, 100e6, trim_num=630, trim_base=8) == 12 <= hi
    assert hi > lo                                                    # the rule sits within the counts of a step
    # a window twice as long halves the spread: fewer codes reached, never more
    lo2, hi2, d2 = sp.trim_code_range(900e6, 900e6 + df, 9.3, 100e6, trim_num=630, gain_cycles=8 * gc, count_ratio=cr,
                                      trim_base=8)
    assert d2 == pytest.approx(8 * d) and lo <= lo2 <= 12 <= hi2 <= hi and (lo2, hi2) == (12, 12)


def test_trim_code_range_takes_the_sequencers_windows_and_refuses_bad_input():
    df = 100e6
    a = sp.trim_code_range(900e6, 900e6 + df, 9.3, 100e6)
    b = sp.trim_code_range(900e6, 900e6 + df, 9.3, 100e6, trim_num=sp.read_trim_num(),
                           gain_cycles=sp.read_seq_int("GainCycles"), count_ratio=sp.read_seq_int("CountRatio"))
    assert a == b and sp.read_seq_int("CountRatio") == 4
    with pytest.raises(sp.StartError, match="within 2 edges"):
        sp.trim_code_range(900e6, 900.1e6, 9.3, 100e6)                # no gain to count
    with pytest.raises(sp.StartError, match="does not rise"):
        sp.trim_code_range(930e6, 900e6, 9.3, 100e6)
    for bad in (0, -256, 256.0, True):
        with pytest.raises(sp.StartError, match="GainCycles"):
            sp.trim_code_range(900e6, 900e6 + df, 9.3, 100e6, gain_cycles=bad)
    with pytest.raises(sp.StartError):
        sp.read_seq_int("NoSuchParameter")


def test_held_tap_is_the_tap_less_the_drop():
    assert sp.held_tap(1.0436, 43.5, 40e-6) == pytest.approx(1.0436 - 1.74e-3, abs=1e-12)
    assert sp.held_tap(0.745, 0.0, 40e-6) == 0.745
    assert sp.held_tap(0.745, 40.0, 80e-6) < sp.held_tap(0.745, 40.0, 40e-6)     # more current, lower node
    for r, i in ((-1.0, 40e-6), (40.0, -1e-6), (float("nan"), 40e-6), (40.0, "40u")):
        with pytest.raises(sp.StartError):
            sp.held_tap(0.745, r, i)
