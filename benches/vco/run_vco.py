#!/usr/bin/env python3
"""vco bench: tuning table, Kvco, band overlap, coverage, edges and supply currents at one corner.

Runs bias + vco + clk_buf (analog/*.sp) in ngspice, one deck per band, three Vctrl points each
(0.6, 0.9, 1.2 V), then a fine sweep (v930 -/+ 50 mV) on the band that puts 930 MHz nearest 0.9 V,
where it also measures the supply currents of bias+vco and of clk_buf and the ck/ckb edges.
Frequency is counted over NCYC ck cycles after NSTART start-up cycles. Prints `name = number`
lines (GHz, MHz/V, percent, uA, mW, ps) and exits non-zero if any measurement is missing.

usage: python3 benches/vco/run_vco.py CORNER [--temp T] [--header FILE] [--bands 0-15] [--jobs 2]
The corner header is FILE, else $SIGNOFF_HEADER, else /tmp/ustapll_headers/CORNER.spice; --temp
writes a copy with .temp changed. Simulations run in build/vco/.
"""
import argparse, os, re, subprocess, sys
from concurrent.futures import ThreadPoolExecutor
import numpy as np

ap = argparse.ArgumentParser()
ap.add_argument('corner')
ap.add_argument('--temp', type=float, default=None)
ap.add_argument('--bands', default='0-15')
ap.add_argument('--jobs', type=int, default=2)
ap.add_argument('--files', default='')
ap.add_argument('--kvco', type=int, default=2)
ap.add_argument('--tag', default='')
ap.add_argument('--header', default=None)
ap.add_argument('--bias', action='store_true', help='run the bias DC bench only')
a = ap.parse_args()
here = os.path.dirname(os.path.abspath(__file__))
root = os.path.abspath(os.path.join(here, '..', '..'))
assert os.path.isdir(os.path.join(root, 'analog')), 'run from the project tree'
run = os.path.join(root, 'build', 'vco')
os.makedirs(run, exist_ok=True)
open(os.path.join(run, '.spiceinit'), 'w').write('set num_threads=1\n')
hpath = a.header or os.environ.get('SIGNOFF_HEADER') or f'/tmp/ustapll_headers/{a.corner}.spice'
src = open(hpath).read()
tag = a.corner + ('' if a.temp is None else f'_t{int(a.temp)}') + a.tag
if a.temp is not None:
    src = re.sub(r'^\.temp .*$', f'.temp {a.temp:g}', src, flags=re.M)
hdr = os.path.join(run, f'hdr_{tag}.spice'); open(hdr, 'w').write(src)
vdd = float(re.search(r'^\.param vdd=([0-9.]+)', src, re.M).group(1))
files = dict(BIAS='analog/bias.sp', V2I='analog/vco_v2i.sp', RING='analog/vco_ring.sp', VCO='analog/vco.sp', BUF='analog/clk_buf.sp')
for kv in filter(None, a.files.split(',')):
    k, v = kv.split('='); files[k] = v
files = {k: (v if os.path.isabs(v) else os.path.join(root, v)) for k, v in files.items()}
cells = os.path.join(run, 'cells_buf2.spice')
kit = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
txt = open(kit).read()
i = txt.index('.subckt sky130_fd_sc_hd__buf_2 '); j = txt.index('.ends', i)
tmpc = cells + f'.{os.getpid()}'
open(tmpc, 'w').write(txt[i:j] + '.ends\n'); os.replace(tmpc, cells)
tpl = open(os.path.join(here, 'vco_bench.tpl')).read()

NSTART, NCYC = 8, 20
def deck(band, vcs, tstop, name, tmax):
    bits = dict(en=1, cptrim0=0, cptrim1=0, cptrim2=0, cptrim3=1, kvco0=a.kvco & 1, kvco1=a.kvco >> 1 & 1)
    for b in range(4): bits[f'band{b}'] = band >> b & 1
    codes = '\n'.join(f'vs_{n} s_{n} 0 {vdd*v:g}\nrs_{n} s_{n} a_{n} 1k\nxbf_{n} a_{n} 0 0 vddl vddl {n} sky130_fd_sc_hd__buf_2'
                      for n, v in bits.items())
    pumps = 'vddp vddp 0 {vdd}\n' + '\n'.join(
        f'xpd{c} cp{c} cp{c} vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58' for c in range(4))
    s = tpl.replace('@HDR@', hdr).replace('@CODES@', codes).replace('@PUMPS@', pumps)
    s = s.replace('@TSTOP@', f'{tstop:.4g}').replace('@TMAX@', f'{tmax:.3g}').replace('@N0@', str(NSTART)).replace('@N1@', str(NSTART + NCYC)).replace('@NC@', str(NCYC)).replace('@VCS@', ' '.join(f'{v:g}' for v in vcs))
    for k, v in files.items(): s = s.replace(f'@{k}@', v)
    s = s.replace('@VH@', f'{vdd/2:g}').replace('@V10@', f'{vdd*0.1:g}').replace('@V90@', f'{vdd*0.9:g}').replace('@CELLS@', cells)
    p = os.path.join(run, name + '.sp'); open(p, 'w').write(s); return p

KEYS = ['f', 'idd', 'iddb', 'vr', 'ckmin', 'ckmax', 'tr', 'tf', 'trb', 'tfb', 'tro']
def sim(band, vcs, fmin_guess, name):
    tstop = 2e-9 + (NSTART + NCYC + 2) / fmin_guess
    p = deck(band, vcs, tstop, name, 1.0 / (50 * 2.6 * fmin_guess))
    out = subprocess.run(['ngspice', '-b', p], cwd=run, capture_output=True, text=True).stdout
    res = []
    for blk in out.split('RESULT vc=')[1:]:
        vc = float(blk.split()[0]); d = {'vc': vc}
        for k in KEYS:
            mm = re.search(rf'^{k} = ([-+0-9.eE]+)', blk, re.M)
            d[k] = float(mm.group(1)) if mm else float('nan')
        res.append(d)
    if len(res) != len(vcs):
        sys.stderr.write(f'simulation {name} failed\n' + out[-2000:])
    bad = [d['vc'] for d in res if not np.isfinite(d['f'])]
    if bad and fmin_guess > 0.1e9:
        # too few cycles in the window (slow band): count again with a 3x longer window
        redo = {d['vc']: d for d in sim(band, bad, fmin_guess / 3, name + '_slow')}
        res = [redo.get(d['vc'], d) if not np.isfinite(d['f']) else d for d in res]
    return res

def bias_bench():
    """bias DC bench: slice current at cptrim 0, 8, 15, compliance 0.6..1.3 V, power-down."""
    btpl = open(os.path.join(here, 'bias_dc.tpl')).read()
    res = {}
    for code in (0, 8, 15):
        s = btpl.replace('@HDR@', hdr).replace('@BIAS@', files['BIAS'])
        for b in range(4):
            s = s.replace(f'@C{b}@', f'{vdd if code >> b & 1 else 0:g}')
        p = os.path.join(run, f'biasdc_{tag}_c{code}.sp'); open(p, 'w').write(s)
        out = subprocess.run(['ngspice', '-b', p], cwd=run, capture_output=True, text=True).stdout
        d = {}
        for k in ('icp', 'iv', 'idd', 'ilo', 'ihi', 'off', 'offv', 'offdd'):
            mm = re.search(rf'^{k} = ([-+0-9.eE]+)', out, re.M)
            d[k] = float(mm.group(1)) if mm else float('nan')
        res[code] = d
    ok = all(np.isfinite(v) for d in res.values() for v in d.values())
    i8 = res[8]['icp']
    for code, d in res.items():
        print(f'ib_cp_c{code}_ua = {d["icp"]*1e6:.3f}')
        print(f'ib_cp_c{code}_lin_err_pct = {100*(d["icp"]/i8/((8+code)/16) - 1):.2f}')
        print(f'ib_cp_c{code}_compliance_pct = {100*abs(d["ihi"]-d["ilo"])/d["icp"]:.3f}')
    print(f'ib_v2i_ua = {res[8]["iv"]*1e6:.3f}')
    print(f'i_bias_supply_ua = {res[8]["idd"]*1e6:.2f}')
    print(f'off_ib_cp_na = {res[8]["off"]*1e9:.4f}')
    print(f'off_ib_v2i_na = {res[8]["offv"]*1e9:.4f}')
    print(f'off_supply_na = {res[8]["offdd"]*1e9:.4f}')
    sys.exit(0 if ok else 1)

if a.bias:
    bias_bench()

bands = []
for part in a.bands.split(','):
    lo, _, hi = part.partition('-'); bands += list(range(int(lo), int(hi or lo) + 1))
VC = [0.6, 0.9, 1.2]
guess = lambda b: 0.45e9 + 0.03e9 * b
with ThreadPoolExecutor(a.jobs) as ex:
    R = dict(zip(bands, ex.map(lambda b: sim(b, VC, guess(b), f'tune_{tag}_b{b}'), bands)))
ok = True
F = {}
for b in bands:
    for d in R[b]:
        F[(b, d['vc'])] = d['f']
        print(f"f_b{b}_v{int(d['vc']*1000)} = {d['f']/1e9:.4f}")
        if not np.isfinite(d['f']): ok = False
for b in bands:
    span = F[(b, 1.2)] - F[(b, 0.6)]
    print(f'span_b{b} = {span/1e9:.4f}')
    if b + 1 in bands:
        ov = (F[(b, 1.2)] - F[(b + 1, 0.6)]) / span
        print(f'overlap_b{b}_b{b+1} = {100*ov:.1f}')
if set(range(16)) <= set(bands):
    ovs = [(F[(b, 1.2)] - F[(b + 1, 0.6)]) / (F[(b, 1.2)] - F[(b, 0.6)]) for b in range(15)]
    print(f'overlap_min_pct = {100*min(ovs):.1f}')
    print(f'f_low_ghz = {F[(0, 0.6)]/1e9:.4f}')
    print(f'f_high_ghz = {F[(15, 1.2)]/1e9:.4f}')
    print(f'coverage_ok = {int(F[(0,0.6)] <= 0.800e9 and F[(15,1.2)] >= 1.067e9 and min(ovs) >= 0.10)}')
# band that puts 930 MHz nearest Vctrl 0.9 V
cand = []
for b in bands:
    v = np.interp(0.93e9, [F[(b, 0.6)], F[(b, 0.9)], F[(b, 1.2)]], VC, left=np.nan, right=np.nan)
    if np.isfinite(v): cand.append((abs(v - 0.9), b, v))
if cand:
    _, bs, v = min(cand)
    fine = [round(v - 0.05, 3), round(v, 3), round(v + 0.05, 3)]
    r = sim(bs, fine, 0.8e9, f'kvco_{tag}_b{bs}')
    fs = np.array([d['f'] for d in r])
    kv = (fs[2] - fs[0]) / 0.1
    v930 = np.interp(0.93e9, fs, fine)
    print(f'band_930 = {bs}')
    print(f'vctrl_930 = {v930:.4f}')
    print(f'kvco_mhz_per_v = {kv/1e6:.1f}')
    d = r[1]
    print(f'f_at_vctrl_930 = {d["f"]/1e9:.4f}')
    print(f'i_bias_vco_ua = {-d["idd"]*1e6:.1f}')
    print(f'i_clkbuf_ua = {-d["iddb"]*1e6:.1f}')
    print(f'p_bias_vco_mw = {-d["idd"]*vdd*1e3:.3f}')
    print(f'p_clkbuf_mw = {-d["iddb"]*vdd*1e3:.3f}')
    print(f'vring = {d["vr"]:.3f}')
    print(f'ck_min = {d["ckmin"]:.3f}')
    print(f'ck_max = {d["ckmax"]:.3f}')
    for k in ('tr', 'tf', 'trb', 'tfb', 'tro'):
        print(f'{k}_ps = {d[k]*1e12:.1f}')
    # Kvco across bands at 0.9 V from the coarse table
    kb = [(F[(b, 1.2)] - F[(b, 0.6)]) / 0.6 / 1e6 for b in bands]
    print(f'kvco_coarse_min = {min(kb):.1f}')
    print(f'kvco_coarse_max = {max(kb):.1f}')
else:
    print('band_930 = nan'); ok = False
sys.exit(0 if ok else 1)
