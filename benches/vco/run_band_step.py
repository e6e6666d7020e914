#!/usr/bin/env python3
"""vco band-step bench: how long the ck period takes to settle after a band-code change.

Runs bias + vco + clk_buf (analog/*.sp, as in run_vco.py) in ngspice with Vctrl held (0.9 V through
5 kOhm with a 2 pF bypass) and the band code stepped 0 -> 8 at 2 ns and 8 -> 5 at 40 ns through kit
sky130_fd_sc_hd__buf_2 cells, 100 ns in all (band_step.tpl). For each step it prints the time after
the step until every ck period stays within 0.5 % of the segment's final period (the mean period
over the last 20 ns before the next step or the end), the largest excursion of ib_v2i after the
step, and the levels of ib_v2i and of the ring rail vring before the step and in the final window.
Prints `name = number` lines (ns, ps, GHz, percent, mV, V) and exits non-zero if the simulation or
a measurement fails; a segment whose period still moves by more than 0.5 % within its final 20 ns
prints `stepN_settled = 0` with the deviation found there, and no settling time.

usage: build/venv/bin/python benches/vco/run_band_step.py CORNER [--temp T] [--header FILE] [--files V2I=path]
       [--vc 0.9] [--kvco 2] [--codes 0,8,5] [--steps 2e-9,40e-9] [--tstop 100e-9] [--tmax 5e-12]
       [--window 20e-9] [--tol 0.005] [--tag T]
The corner header is FILE, else $SIGNOFF_HEADER, else the kit's combined models at CORNER
(python/ustapll/corner_header.py); --temp
writes a copy with .temp changed. Each run gets its own folder build/vco/step_TAG/.
"""
import argparse, os, re, subprocess, sys

# The measurement functions are in python/ustapll/blockmeas.py (tested in tests/test_block_benches.py).
from ustapll import blockmeas as bm
from ustapll import corner_header  # the corner's header when no --header or $SIGNOFF_HEADER is given
from ustapll import wave

ap = argparse.ArgumentParser()
ap.add_argument('corner')
ap.add_argument('--temp', type=float, default=None)
ap.add_argument('--header', default=None)
ap.add_argument('--files', default='', help='override block files, e.g. V2I=build/old/vco_v2i.sp')
ap.add_argument('--vc', type=float, default=0.9)
ap.add_argument('--kvco', type=int, default=2)
ap.add_argument('--codes', default='0,8,5', help='band code before the first step, after it, after the second')
ap.add_argument('--steps', default='2e-9,40e-9', help='times of the code steps')
ap.add_argument('--tstop', type=float, default=100e-9)
ap.add_argument('--tmax', type=float, default=5e-12)
ap.add_argument('--window', type=float, default=20e-9)
ap.add_argument('--tol', type=float, default=0.005)
ap.add_argument('--tag', default='')
a = ap.parse_args()
if not os.environ.get('PDK_ROOT'):
    sys.exit('run_band_step: $PDK_ROOT is not set: set it to the folder that holds the kit sky130A')
here = os.path.dirname(os.path.abspath(__file__))
root = os.path.abspath(os.path.join(here, '..', '..'))
assert os.path.isdir(os.path.join(root, 'analog')), 'run from the project tree'
codes = [int(c) for c in a.codes.split(',')]
steps = [float(t) for t in a.steps.split(',')]
if len(codes) != len(steps) + 1 or any(not 0 <= c <= 15 for c in codes):
    raise SystemExit('run_band_step: --codes needs one code 0..15 more than --steps has times')
if any(t1 >= t2 for t1, t2 in zip(steps, steps[1:] + [a.tstop])):
    raise SystemExit('run_band_step: the step times must increase and lie before --tstop')
tag = a.corner + ('' if a.temp is None else f'_t{int(a.temp)}') + a.tag
run = os.path.join(root, 'build', 'vco', f'step_{tag}')
os.makedirs(run, exist_ok=True)
open(os.path.join(run, '.spiceinit'), 'w').write('set num_threads=1\n')
src = corner_header.bench_header(a.header, a.corner, a.temp, 'run_band_step')
if a.temp is not None:
    src = re.sub(r'^\.temp .*$', f'.temp {a.temp:g}', src, flags=re.M)
hdr = os.path.join(run, 'hdr.spice'); open(hdr, 'w').write(src)
vdd = float(re.search(r'^\.param vdd=([0-9.]+)', src, re.M).group(1))
files = dict(BIAS='analog/bias.sp', V2I='analog/vco_v2i.sp', RING='analog/vco_ring.sp', VCO='analog/vco.sp', BUF='analog/clk_buf.sp')
for kv in filter(None, a.files.split(',')):
    k, v = kv.split('='); files[k] = v
files = {k: (v if os.path.isabs(v) else os.path.join(root, v)) for k, v in files.items()}
cells = os.path.join(run, 'cells_buf2.spice')
kit = os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
txt = open(kit).read()
i = txt.index('.subckt sky130_fd_sc_hd__buf_2 '); j = txt.index('.ends', i)
open(cells, 'w').write(txt[i:j] + '.ends\n')

T_EDGE = 50e-12  # source edge into the buf_2 input (the cell sharpens it)


def bit_pwl(bit):
    """PWL of one band bit: code[0] from t = 0, code[k] from steps[k-1] on."""
    cur = codes[0] >> bit & 1
    pts = [(0.0, cur)]
    for t, c in zip(steps, codes[1:]):
        b = c >> bit & 1
        if b != cur:
            pts += [(t, cur), (t + T_EDGE, b)]
            cur = b
    return 'pwl(' + ' '.join(f'{t * 1e12:.6g}p {vdd * v:g}' for t, v in pts) + ')'


static = dict(en=1, cptrim0=0, cptrim1=0, cptrim2=0, cptrim3=1, kvco0=a.kvco & 1, kvco1=a.kvco >> 1 & 1, fbyp=1)
lines = [f'vs_{n} s_{n} 0 {vdd * v:g}' for n, v in static.items()]
lines += [f'vs_band{b} s_band{b} 0 {bit_pwl(b)}' for b in range(4)]
names = list(static) + [f'band{b}' for b in range(4)]
lines += [f'rs_{n} s_{n} a_{n} 1k\nxbf_{n} a_{n} 0 0 vddl vddl {n} sky130_fd_sc_hd__buf_2' for n in names]
pumps = 'vddp vddp 0 {vdd}\n' + '\n'.join(
    f'xpd{c} cp{c} cp{c} vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58' for c in range(4))
wpath = os.path.join(run, 'band_step.txt')
s = open(os.path.join(here, 'band_step.tpl')).read()
s = s.replace('@HDR@', hdr).replace('@CELLS@', cells).replace('@CODES@', '\n'.join(lines)).replace('@PUMPS@', pumps)
s = s.replace('@VC@', f'{a.vc:g}').replace('@TMAX@', f'{a.tmax:.3g}').replace('@TSTOP@', f'{a.tstop:.4g}').replace('@WAVE@', wpath)
for k, v in files.items():
    s = s.replace(f'@{k}@', v)
deck = os.path.join(run, 'band_step.sp'); open(deck, 'w').write(s)
if os.path.exists(wpath):
    os.remove(wpath)  # never measure a stale file
res = subprocess.run(['ngspice', '-b', deck], cwd=run, capture_output=True, text=True)
out = res.stdout
open(os.path.join(run, 'band_step.out'), 'w').write(out + res.stderr)
# ngspice still runs the rest of the control block after an aborted transient: check both
if 'RESULT done' not in out or 'Timestep too small' in out + res.stderr:
    sys.stderr.write((out + res.stderr)[-2000:])
    raise SystemExit(f'run_band_step: simulation {deck} failed')
cols = ['v(ck)', 'v(ib_v2i)', 'v(xvco.vring)']
try:
    w = wave.read_wrdata(wpath, cols)
except wave.WaveError as exc:
    raise SystemExit(f'run_band_step: {exc}')
t = w.time
if t[-1] < a.tstop * (1 - 1e-6):
    raise SystemExit(f'run_band_step: the waveform ends at {t[-1]!r} s, before tstop {a.tstop!r} s')
rises = bm.edges(t, w['v(ck)'], vdd)
t_ends = steps[1:] + [a.tstop]
for k, (ts, te) in enumerate(zip(steps, t_ends), start=1):
    print(f'step{k}_code_from = {codes[k - 1]}')
    print(f'step{k}_code_to = {codes[k]}')
    print(f'step{k}_t_ns = {ts * 1e9:.3f}')
    # ib_v2i just before the step (mean over the 1 ns before it), its largest move after it and its level
    # in the final window; vring (which moves to a new level with the band) before and in the final window
    ib0 = bm.window_mean(t, w['v(ib_v2i)'], ts - 1e-9, ts)
    print(f'step{k}_ib_v2i_before = {ib0:.4f}')
    print(f'step{k}_ib_v2i_excursion_mv = {bm.peak_excursion(t, w["v(ib_v2i)"], ts, te, ib0) * 1e3:.1f}')
    print(f'step{k}_ib_v2i_final = {bm.window_mean(t, w["v(ib_v2i)"], te - a.window, te):.4f}')
    print(f'step{k}_vring_before = {bm.window_mean(t, w["v(xvco.vring)"], ts - 1e-9, ts):.4f}')
    print(f'step{k}_vring_final = {bm.window_mean(t, w["v(xvco.vring)"], te - a.window, te):.4f}')
    # shortest and longest ck period after the step (periods between rising edges inside the segment)
    seg = rises[(rises > ts) & (rises <= te)]
    p_lo, p_hi = bm.min_max(bm.periods_in_cycles(seg, 1.0), f'step {k} periods')  # tck = 1 s: periods in s
    print(f'step{k}_period_min_ps = {p_lo * 1e12:.2f}')
    print(f'step{k}_period_max_ps = {p_hi * 1e12:.2f}')
    try:
        t_set, p_fin, dev = bm.settling_time(rises, ts, te, a.window, a.tol)
    except bm.NotSettled as exc:
        print(f'step{k}_settled = 0')
        print(f'step{k}_period_final_ps = {exc.final * 1e12:.2f}')
        print(f'step{k}_window_dev_pct = {exc.dev * 100:.3f}')
        continue
    print(f'step{k}_settled = 1')
    print(f'step{k}_settle_ns = {t_set * 1e9:.2f}')
    print(f'step{k}_period_final_ps = {p_fin * 1e12:.2f}')
    print(f'step{k}_f_final_ghz = {1e-9 / p_fin:.4f}')
    print(f'step{k}_window_dev_pct = {dev * 100:.3f}')
sys.exit(0)
