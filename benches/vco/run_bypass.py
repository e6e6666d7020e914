#!/usr/bin/env python3
"""vco bypass bench: what opening the V2I filter's bypass (fbyp 1 -> 0) does to the ring, and the filter's
start-up and DC behaviour, at one corner.

Two decks (ngspice, one after the other):
  bypass_step.tpl  bias + vco + clk_buf (the vco bench's loads and code buffers), a lock-like point (--band,
                   --kvco, cptrim 8, vctrl --vc through 5 kOhm / 2 pF), fbyp 1 from the start and 0 from --topen
                   (through 1 kOhm into kit buf_2, 50 ps source edge). Prints the mean ck period over --window
                   before the opening and over --window after --guard past it, the frequency step in ppm, and
                   gb - ib_v2i (the band gates' filtered node against the input diode) in the same two windows.
  bypass_v2i.tpl   bias + vco_v2i with vring held at --vring: the ring current and gb - ib_v2i at fbyp 0 and 1
                   (operating points); the filter's corner from an ac current into ib_v2i (v(gb)/v(ib_v2i) at
                   fbyp 0) and its time constant 1/(2 pi f); the start-up: en rising at 10 ns through kit buf_2
                   with fbyp 1, the time until the ring current stays within --tol of the fbyp-1 operating point,
                   and its error 2.56 us after en (the sequencer's BIAS phase).
The decay of the opening's step is the filter's time constant (gb returns to ib_v2i through the resistor): the
bench prints it from the ac corner rather than simulating tens of us. Prints `name = number` (ps, ppm, uV, uA,
us, kHz, percent) and exits non-zero when a simulation or a measure fails (python/ustapll/bypassmeas.py,
tests/test_bypassmeas.py).

usage: build/venv/bin/python benches/vco/run_bypass.py CORNER [--temp T] [--header FILE] [--band 7] [--kvco 2] [--vc 0.79]
       [--topen 1.2e-6] [--window 150e-9] [--guard 20e-9] [--vring 1.0] [--tol 1e-3] [--tmax 5e-12] [--skip-step]
       [--tag T]
The corner header is FILE, else $SIGNOFF_HEADER, else the kit's combined models at CORNER
(python/ustapll/corner_header.py); --temp writes a copy with .temp changed. Run folder build/vco/bypass_TAG/.
"""
import argparse, os, re, subprocess, sys

from ustapll import blockmeas as bm
from ustapll import bypassmeas as pm
from ustapll import corner_header
from ustapll import wave

ap = argparse.ArgumentParser()
ap.add_argument('corner')
ap.add_argument('--temp', type=float, default=None)
ap.add_argument('--header', default=None)
ap.add_argument('--band', type=int, default=7)
ap.add_argument('--kvco', type=int, default=2)
ap.add_argument('--vc', type=float, default=0.79)
ap.add_argument('--topen', type=float, default=1.2e-6)
ap.add_argument('--window', type=float, default=150e-9)
ap.add_argument('--guard', type=float, default=20e-9)
ap.add_argument('--vring', type=float, default=1.0)
ap.add_argument('--tol', type=float, default=1e-3)
ap.add_argument('--tmax', type=float, default=5e-12)
ap.add_argument('--skip-step', action='store_true', help='only the V2I deck')
ap.add_argument('--tag', default='')
a = ap.parse_args()
if not os.environ.get('PDK_ROOT'):
    sys.exit('run_bypass: $PDK_ROOT is not set: set it to the folder that holds the kit sky130A')
if not (0 <= a.band <= 15 and 0 <= a.kvco <= 3 and a.topen > a.window > 0):
    raise SystemExit('run_bypass: --band 0..15, --kvco 0..3, --topen > --window > 0')
here = os.path.dirname(os.path.abspath(__file__))
root = os.path.abspath(os.path.join(here, '..', '..'))
tag = a.corner + ('' if a.temp is None else f'_t{int(a.temp)}') + a.tag
run = os.path.join(root, 'build', 'vco', f'bypass_{tag}')
os.makedirs(run, exist_ok=True)
open(os.path.join(run, '.spiceinit'), 'w').write('set num_threads=1\n')
src = corner_header.bench_header(a.header, a.corner, a.temp, 'run_bypass')
if a.temp is not None:
    src = re.sub(r'^\.temp .*$', f'.temp {a.temp:g}', src, flags=re.M)
hdr = os.path.join(run, 'hdr.spice'); open(hdr, 'w').write(src)
vdd = float(re.search(r'^\.param vdd=([0-9.]+)', src, re.M).group(1))
files = {k: os.path.join(root, 'analog', v) for k, v in
         dict(BIAS='bias.sp', V2I='vco_v2i.sp', RING='vco_ring.sp', VCO='vco.sp', BUF='clk_buf.sp').items()}
cells = os.path.join(run, 'cells_buf2.spice')
kit = os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
txt = open(kit).read()
i = txt.index('.subckt sky130_fd_sc_hd__buf_2 '); j = txt.index('.ends', i)
open(cells, 'w').write(txt[i:j] + '.ends\n')
static = dict(en=1, cptrim0=0, cptrim1=0, cptrim2=0, cptrim3=1, kvco0=a.kvco & 1, kvco1=a.kvco >> 1 & 1)
static.update({f'band{b}': a.band >> b & 1 for b in range(4)})
T_EDGE = 50e-12
T_EN = 10e-9
T_BIAS = 2.56e-6  # the sequencer's BIAS phase (rtl/ustapll_seq.sv)


def fill(s, extra):
    s = s.replace('@HDR@', hdr).replace('@CELLS@', cells)
    for k, v in list(files.items()) + list(extra.items()):
        s = s.replace(f'@{k}@', v)
    return s


def ngspice(deck, name):
    res = subprocess.run(['ngspice', '-b', deck], cwd=run, capture_output=True, text=True)
    out = res.stdout + res.stderr
    open(os.path.join(run, name + '.out'), 'w').write(out)
    if 'RESULT done' not in res.stdout or 'Timestep too small' in out:
        sys.stderr.write(out[-2000:])
        raise SystemExit(f'run_bypass: simulation {deck} failed')
    return res.stdout


def read(path, cols):
    try:
        return wave.read_wrdata(path, cols)
    except wave.WaveError as exc:
        raise SystemExit(f'run_bypass: {exc}')


try:
    # ---- V2I deck: operating points, corner, start-up
    codes = '\n'.join(f'vs_{n} {n} 0 {vdd * v:g}' for n, v in static.items() if n != 'en') + f'\nvs_fbyp fbyp 0 {vdd:g}'
    wv, wa = os.path.join(run, 'startup.txt'), os.path.join(run, 'ac.txt')
    for p in (wv, wa):
        if os.path.exists(p):
            os.remove(p)
    s = fill(open(os.path.join(here, 'bypass_v2i.tpl')).read(),
             dict(CODES=codes, VC=f'{a.vc:g}', VRING=f'{a.vring:g}', VDD=f'{vdd:g}', TEN=f'{T_EN:g}', TENR=f'{T_EN + T_EDGE:g}',
                  TMAX='2n', TSTOP=f'{T_EN + T_BIAS + 1.5e-6:g}', WAVE=wv, ACWAVE=wa))
    deck = os.path.join(run, 'bypass_v2i.sp'); open(deck, 'w').write(s)
    out = ngspice(deck, 'bypass_v2i')
    blocks = bm.result_blocks(out, 'RESULT ')
    if not {'op0', 'op1'} <= set(blocks):
        raise SystemExit('run_bypass: an operating point is missing')
    op = {k: bm.print_values(blocks[k], ['ir', 'gboff'], f'{deck} {k}') for k in ('op0', 'op1')}
    i0, i1 = op['op0']['ir'], op['op1']['ir']
    print(f'i_ring_fbyp1_ua = {i1 * 1e6:.4f}')
    print(f'i_ring_fbyp0_ua = {i0 * 1e6:.4f}')
    print(f'i_ring_diff_ppm = {(i0 / i1 - 1) * 1e6:.1f}')
    print(f'gb_offset_fbyp1_uv = {op["op1"]["gboff"] * 1e6:.3f}')
    print(f'gb_offset_fbyp0_uv = {op["op0"]["gboff"] * 1e6:.3f}')
    f_ac, h_ac = pm.read_table(wa, 'frequency', 'h')
    fp = pm.pole_hz(f_ac, h_ac)
    tau = 1 / (2 * 3.141592653589793 * fp)
    print(f'filter_corner_khz = {fp * 1e-3:.3f}')
    print(f'filter_tau_us = {tau * 1e6:.2f}')
    w = read(wv, ['i(vr)', 'v(xv.gb)', 'v(ib_v2i)'])
    ir = w['i(vr)']
    t_set = pm.settle_time(w.time, ir, T_EN, i1, a.tol)
    print(f'startup_settle_us = {t_set * 1e6:.3f}')
    k = int(abs(w.time - (T_EN + T_BIAS)).argmin())
    print(f'startup_err_at_bias_end_pct = {(ir[k] / i1 - 1) * 100:.4f}')
    print(f'startup_final_vs_op_ppm = {(ir[-1] / i1 - 1) * 1e6:.1f}')
except (bm.BlockMeasError, pm.BypassMeasError) as exc:
    raise SystemExit(f'run_bypass: {exc}')

if a.skip_step:
    sys.exit(0)
try:
    # ---- step deck: the ring at the lock-like point, fbyp 1 -> 0 at --topen
    tstop = a.topen + a.guard + a.window + 5e-9
    lines = [f'vs_{n} s_{n} 0 {vdd * v:g}' for n, v in static.items()]
    lines.append(f'vs_fbyp s_fbyp 0 pwl(0 {vdd:g} {a.topen * 1e12:.6g}p {vdd:g} {(a.topen + T_EDGE) * 1e12:.6g}p 0)')
    lines += [f'rs_{n} s_{n} a_{n} 1k\nxbf_{n} a_{n} 0 0 vddl vddl {n} sky130_fd_sc_hd__buf_2'
              for n in list(static) + ['fbyp']]
    pumps = 'vddp vddp 0 {vdd}\n' + '\n'.join(
        f'xpd{c} cp{c} cp{c} vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58' for c in range(4))
    ws = os.path.join(run, 'step.txt')
    if os.path.exists(ws):
        os.remove(ws)
    s = fill(open(os.path.join(here, 'bypass_step.tpl')).read(),
             dict(CODES='\n'.join(lines), PUMPS=pumps, VC=f'{a.vc:g}', TMAX=f'{a.tmax:.3g}', TSTOP=f'{tstop:.6g}',
                  WAVE=ws))
    deck = os.path.join(run, 'bypass_step.sp'); open(deck, 'w').write(s)
    ngspice(deck, 'bypass_step')
    w = read(ws, ['v(ck)', 'v(ib_v2i)', 'v(xvco.xv2i.gb)', 'v(xvco.vring)'])
    if w.time[-1] < tstop * (1 - 1e-6):
        raise SystemExit(f'run_bypass: the step waveform ends at {w.time[-1]!r} s, before {tstop!r} s')
    rises = bm.edges(w.time, w['v(ck)'], vdd)
    t_a = a.topen + a.guard
    p0 = pm.mean_period(rises, a.topen - a.window, a.topen)
    p1 = pm.mean_period(rises, t_a, t_a + a.window)
    off = w['v(xvco.xv2i.gb)'] - w['v(ib_v2i)']
    g0 = bm.window_mean(w.time, off, a.topen - a.window, a.topen)
    g1 = bm.window_mean(w.time, off, t_a, t_a + a.window)
    print(f'step_period_before_ps = {p0 * 1e12:.4f}')
    print(f'step_period_after_ps = {p1 * 1e12:.4f}')
    print(f'step_f_before_ghz = {1e-9 / p0:.6f}')
    print(f'step_ppm = {pm.step_ppm(p0, p1):.1f}')
    print(f'step_gb_offset_before_uv = {g0 * 1e6:.2f}')
    print(f'step_gb_offset_after_uv = {g1 * 1e6:.2f}')
    print(f'step_gb_move_uv = {(g1 - g0) * 1e6:.2f}')
    print(f'step_vring_before = {bm.window_mean(w.time, w["v(xvco.vring)"], a.topen - a.window, a.topen):.5f}')
    print(f'step_decay_tau_us = {tau * 1e6:.2f}')
except (bm.BlockMeasError, pm.BypassMeasError) as exc:
    raise SystemExit(f'run_bypass: {exc}')
sys.exit(0)
