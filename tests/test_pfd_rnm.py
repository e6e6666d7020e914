"""Known answers for the vector PFD's model (model/pfd_rnm.sv, four slices, and model/pfd_reset_rnm.sv, their shared
reset): the shared reset at the last of the five edges plus the reset delay, the fall back to one pairing after a
three-against-one start, the stretch that the charge tables give (each slice's from its own offset, interpolated in
the pump node's voltage between the tables' voltages), the one-table form of older parameter files, and the
fatal inputs. One Verilator build of the four slices and the reset alone (tests/cases/pfd_rnm/tb_pfd_rnm.sv);
parameter files written here (test inputs)."""
import shutil
import subprocess
from pathlib import Path

import pytest

from ustapll import paramfile as pf, rnm

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "pfd_rnm" / "tb_pfd_rnm.sv"
CASES = ROOT / "tests" / "cases" / "measure"
I_SLICE = 10e-6
TD = 200e-12
T_REF = 10e-9                            # f_ref_hz of the test files
T0 = 10e-9                               # the bench's first reference edge
OFFS = (-1.5e-9, -0.5e-9, 0.0, 0.5e-9, 1.5e-9)
CP_V = (0.6, 0.9, 1.2)
STRETCH = (10e-12, 20e-12, -40e-12)      # UP 10 / 20 ps longer at 0.6 / 0.9 V, DN 40 ps longer at 1.2 V
PS = 1e-12


def ideal_charge(off: float) -> float:
    return I_SLICE * (TD + max(off, 0.0)) - I_SLICE * (TD + max(-off, 0.0))


def params(tmp_path: Path, cp_tables: bool, stretch=None, name=None) -> Path:
    """good_loop_cp.txt with 10 uA slices at every pump voltage, a 200 ps reset delay, and charge tables that are
    the ideal slice's plus I x stretch(j, off) at every offset of table j; stretch by default STRETCH[j] (one table:
    STRETCH at 0.9 V, without cp_tables)."""
    v = pf.read(CASES / ("good_loop_cp.txt" if cp_tables else "good_loop.txt"), subset="loop")
    v["pfd_reset_delay_s"] = TD
    for c in pf.pump_codes(v, "loop"):
        for j in range(v["pump_nv"]):
            v[f"pump_i_up_a_c{c}_{j}"] = v[f"pump_i_dn_a_c{c}_{j}"] = I_SLICE
    stems = pf.pfd_stems(v)
    v["pfd_noff"] = len(OFFS)
    for k in [k for k in v if k.startswith(("pfd_offset_s_", "pfd_charge_c_"))]:
        del v[k]
    for j, (off_stem, q_stem) in enumerate(stems):
        for i, o in enumerate(OFFS):
            if stretch is not None:
                s = stretch(j, o)
            else:
                s = STRETCH[j] if cp_tables else STRETCH[1]
            v[f"{off_stem}{i}"] = o
            v[f"{q_stem}{i}"] = ideal_charge(o) + I_SLICE * s
    return pf.write(tmp_path / (name or ("cp.txt" if cp_tables else "one.txt")), v, subset="loop")


def no_stretch(tmp_path):
    return params(tmp_path, True, stretch=lambda j, o: 0.0, name="ideal.txt")


@pytest.fixture(scope="module")
def exe(tmp_path_factory):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed: the model's PFD test cannot run")
    build = tmp_path_factory.mktemp("pfd_rnm")
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "tb_pfd_rnm",
           "--Mdir", str(build), "-o", "tb", str(ROOT / "model" / "rnm_pkg.sv"), str(ROOT / "model" / "pfd_rnm.sv"),
           str(ROOT / "model" / "pfd_reset_rnm.sv"), str(TB)]
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    assert proc.returncode == 0, proc.stdout[-2000:]
    return build / "tb"


def run(exe, param_file, **plus):
    proc = subprocess.run([str(exe), f"+params={param_file}"] + [f"+{k}={v}" for k, v in plus.items()],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert proc.returncode == 0, proc.stdout
    fig = rnm.parse_figures(proc.stdout)
    assert fig["assertion_failures"] == 0, proc.stdout
    return fig, proc.stdout


def series(fig, name):
    out = []
    while f"{name}_{len(out)}" in fig:
        out.append(fig[f"{name}_{len(out)}"])
    return out


def pulses(fig, half, i):
    """(rise, fall) of every ended pulse of half 'up' or 'dn' of slice i (the last may still be high at the end)."""
    r, f = series(fig, f"{half}_rise_s_{i}"), series(fig, f"{half}_fall_s_{i}")
    assert len(f) <= len(r) <= len(f) + 1
    return list(zip(r, f))


def widths(exe, param_file, cp_v, off):
    fig, out = run(exe, param_file, cp_v=cp_v, off_s=off)
    return fig["up_width_s"], fig["dn_width_s"], out


# ---- the shared reset: the last of the five edges plus the reset delay

@pytest.mark.parametrize("offs", [
    (0.1e-9, 0.4e-9, -0.2e-9, 0.3e-9),       # channel 1 the last
    (0.3e-9, -0.2e-9, 0.4e-9, 0.1e-9),       # the same offsets the other way round: channel 2 the last
    (-0.1e-9, -0.4e-9, -0.2e-9, -0.3e-9),    # every channel before the reference: the reference the last
    (-1.2e-9, 1.1e-9, 0.0, -0.6e-9),
])
def test_shared_reset_comes_at_the_last_edge_plus_the_delay(tmp_path, exe, offs):
    f = no_stretch(tmp_path)
    fig, _ = run(exe, f, **{f"off{i}_s": o for i, o in enumerate(offs)})
    last = max(0.0, max(offs))
    t_rst = T0 + last + TD
    assert series(fig, "reset_s") == [pytest.approx(t_rst, abs=0.01 * PS)]
    for i, o in enumerate(offs):
        (ur, uf), = pulses(fig, "up", i)
        (dr, df), = pulses(fig, "dn", i)
        # every one of the eight outputs falls at the shared reset; each slice's UP from the reference, DN from its
        # own channel: UP - DN = its own offset, the overlap the last edge's
        assert ur == pytest.approx(T0, abs=0.01 * PS) and dr == pytest.approx(T0 + o, abs=0.01 * PS)
        assert uf == pytest.approx(t_rst, abs=0.01 * PS) and df == pytest.approx(t_rst, abs=0.01 * PS)
        assert (uf - ur) - (df - dr) == pytest.approx(o, abs=0.01 * PS)


def test_equal_offsets_give_the_single_slice_widths(tmp_path, exe):
    f = no_stretch(tmp_path)
    for off in (-0.7e-9, 0.0, 0.7e-9):
        up, dn, _ = widths(exe, f, 0.9, off)
        assert up == pytest.approx(TD + max(off, 0.0), abs=0.01 * PS)
        assert dn == pytest.approx(TD + max(-off, 0.0), abs=0.01 * PS)


# ---- a three-against-one start: one channel's first edge a reference period late

@pytest.mark.parametrize("offs, late", [
    ((-0.3e-9, 0.2e-9, -0.1e-9, 0.4e-9), 3),
    ((0.4e-9, -0.1e-9, 0.2e-9, -0.3e-9), 0),     # the same the other way round
])
def test_three_against_one_start_falls_back_to_one_pairing(tmp_path, exe, offs, late):
    f = no_stretch(tmp_path)
    cycles = 6
    fig, _ = run(exe, f, late=late, cycles=cycles, **{f"off{i}_s": o for i, o in enumerate(offs)})
    last = max(0.0, max(offs))
    # the first shared reset waits for the late channel's first edge, a period on (the reference's and the other
    # channels' edges of that cycle come while their halves are high, and are lost); then every cycle pairs
    want = [T0 + T_REF + offs[late] + TD] + [T0 + k * T_REF + last + TD for k in range(2, cycles)]
    assert series(fig, "reset_s") == [pytest.approx(t, abs=0.01 * PS) for t in want]
    for i, o in enumerate(offs):
        up, dn = pulses(fig, "up", i), pulses(fig, "dn", i)
        assert len(up) == len(dn) == cycles - 1
        assert up[0] == (pytest.approx(T0, abs=0.01 * PS), pytest.approx(want[0], abs=0.01 * PS))
        for n in range(1, cycles - 1):
            (ur, uf), (dr, df) = up[n], dn[n]
            assert ur == pytest.approx(T0 + (n + 1) * T_REF, abs=0.01 * PS)
            assert uf == pytest.approx(want[n], abs=0.01 * PS) and df == pytest.approx(want[n], abs=0.01 * PS)
            assert (uf - ur) - (df - dr) == pytest.approx(o, abs=0.01 * PS)


def test_a_late_channel_before_the_reference_keeps_every_slice_on_one_reference_edge(tmp_path, exe):
    # the late channel the earliest, more than the reset delay before the reference (-0.5 ns): the first shared
    # reset at its first edge, a period on, comes before that cycle's reference edge, and from then on every slice's
    # UP runs from one reference edge to the next reset, T - 0.5 ns + TD, the other channels' DN from their edges of
    # that cycle and the late channel's DN from its edge of the next: open loop the split stays, all four on one
    # reference edge, a net UP of about a period a cycle (a state the loop leaves, not one it holds)
    offs = (0.3e-9, -0.2e-9, 0.1e-9, -0.5e-9)
    cycles = 6
    fig, _ = run(exe, no_stretch(tmp_path), late=3, cycles=cycles, **{f"off{i}_s": o for i, o in enumerate(offs)})
    resets = series(fig, "reset_s")
    assert resets == [pytest.approx(T0 + k * T_REF - 0.5e-9 + TD, abs=0.01 * PS) for k in range(1, cycles)]
    for i, o in enumerate(offs):
        up, dn = pulses(fig, "up", i), pulses(fig, "dn", i)
        assert len(up) == len(dn) == cycles - 1
        for n, ((ur, uf), (dr, df)) in enumerate(zip(up, dn)):
            assert ur == pytest.approx(T0 + n * T_REF, abs=0.01 * PS) and uf == pytest.approx(resets[n], abs=0.01 * PS)
            t_ch = T0 + (n + 1) * T_REF + o if i == 3 else T0 + n * T_REF + o
            assert dr == pytest.approx(t_ch, abs=0.01 * PS) and df == pytest.approx(resets[n], abs=0.01 * PS)


# ---- the stretch

@pytest.mark.parametrize("cp_v, stretch", [
    (0.6, 10e-12), (0.75, 15e-12), (0.9, 20e-12), (1.05, -10e-12), (1.2, -40e-12),
    (0.5, 10e-12), (1.4, -40e-12),        # outside the tables: the end tables' stretch
])
def test_stretch_follows_cp(tmp_path, exe, cp_v, stretch):
    f = params(tmp_path, cp_tables=True)
    for off in (0.0, 0.5e-9, -0.5e-9):
        up, dn, _ = widths(exe, f, cp_v, off)
        # the winner's pulse is the offset plus the reset delay; the stretch lengthens UP (> 0) or DN (< 0)
        up_want = TD + max(off, 0.0) + max(stretch, 0.0)
        dn_want = TD + max(-off, 0.0) + max(-stretch, 0.0)
        assert up == pytest.approx(up_want, abs=0.01e-12) and dn == pytest.approx(dn_want, abs=0.01e-12)


def test_each_slice_stretches_from_its_own_offset(tmp_path, exe):
    # stretch +10 ps at offsets >= +0.5 ns, -30 ps at <= -0.5 ns, linear between (every table)
    def s(j, o):
        return 10e-12 if o >= 0.5e-9 else -30e-12 if o <= -0.5e-9 else -10e-12 + 20e-12 * o / 0.5e-9
    f = params(tmp_path, True, stretch=s, name="own.txt")
    for offs in ((0.5e-9, -0.5e-9, 0.25e-9, 0.0), (0.0, 0.25e-9, -0.5e-9, 0.5e-9)):
        fig, _ = run(exe, f, **{f"off{i}_s": o for i, o in enumerate(offs)})
        t_rst = T0 + 0.5e-9 + TD
        for i, o in enumerate(offs):
            c = s(0, o)
            (_, uf), = pulses(fig, "up", i)
            (_, df), = pulses(fig, "dn", i)
            assert uf == pytest.approx(t_rst + max(c, 0.0), abs=0.01 * PS)
            assert df == pytest.approx(t_rst + max(-c, 0.0), abs=0.01 * PS)


def test_one_table_file_keeps_the_former_behaviour(tmp_path, exe):
    f = params(tmp_path, cp_tables=False)
    for cp_v in (0.6, 1.2):
        up, dn, out = widths(exe, f, cp_v, 0.0)
        assert up == pytest.approx(TD + 20e-12, abs=0.01e-12) and dn == pytest.approx(TD, abs=0.01e-12)
        assert "the stretch does not follow cp" in out


# ---- fatal inputs

def fails(exe, param_file, **plus):
    proc = subprocess.run([str(exe), f"+params={param_file}"] + [f"+{k}={v}" for k, v in plus.items()],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return proc.returncode != 0, proc.stdout


def test_a_missing_table_is_fatal(tmp_path, exe):
    f = params(tmp_path, cp_tables=True)
    text = "\n".join(ln for ln in f.read_text().splitlines() if not ln.startswith("pfd_charge_c_v2_3 "))
    bad = tmp_path / "bad.txt"
    bad.write_text(text + "\n")
    failed, out = fails(exe, bad, cp_v=0.9, off_s=0)
    assert failed and "pfd_charge_c_v2_3" in out


@pytest.mark.parametrize("td", ["0", "-2e-10", "5e-9", "6e-9", "garbled"])
def test_a_reset_delay_out_of_range_or_garbled_is_fatal(tmp_path, exe, td):
    f = no_stretch(tmp_path)
    lines = [f"pfd_reset_delay_s = {td}" if ln.startswith("pfd_reset_delay_s") else ln
             for ln in f.read_text().splitlines()]
    bad = tmp_path / "bad_td.txt"
    bad.write_text("\n".join(lines) + "\n")
    failed, out = fails(exe, bad)
    assert failed and ("reset delay" in out or "pfd_reset_delay_s" in out), out
