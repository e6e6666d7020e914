#!/usr/bin/env python3
"""vco bench: tuning table, Kvco, band overlap, coverage, edges and supply currents at one corner.

Runs bias + vco + clk_buf (analog/*.sp) in ngspice, one deck per band, three Vctrl points each
(0.6, 0.9, 1.2 V), then a fine sweep (v930 -/+ 50 mV) on the band that puts 930 MHz nearest 0.9 V,
where it also measures the supply currents of bias+vco and of clk_buf and the ck/ckb edges.
Frequency is counted over NCYC ck cycles after NSTART start-up cycles. Prints `name = number`
lines (GHz, MHz/V, percent, uA, mW, ps) and exits non-zero if any measurement is missing or no
band reaches 930 MHz.

usage: build/venv/bin/python benches/vco/run_vco.py CORNER [--temp T] [--header FILE] [--bands 0-15] [--jobs 2] [--drops]
The corner header is FILE, else $SIGNOFF_HEADER, else the kit's combined models at CORNER (tt, ss or ff), as
signoff's headers include them, written by python/ustapll/corner_header.py; --temp writes a copy with .temp
changed. Each run gets its own folder, build/vco/tune_TAG/ (build/vco/bias_TAG/ with --bias), TAG =
CORNER[_tT][--tag]; the header the decks include is that folder's hdr_TAG.spice.
"""
import argparse, os, re, subprocess, sys
from concurrent.futures import ThreadPoolExecutor

# The measurement functions are in python/ustapll/blockmeas.py (tested in tests/test_block_benches.py).
from ustapll import blockmeas as bm
from ustapll import corner_header  # the corner's header when no --header or $SIGNOFF_HEADER is given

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
ap.add_argument('--drops', action='store_true',
                help="also the drop across each switched group's series switch in vco_v2i (nodes d<group> to vring)")
a = ap.parse_args()
if not os.environ.get('PDK_ROOT'):
    sys.exit('run_vco: $PDK_ROOT is not set: set it to the folder that holds the kit sky130A')
here = os.path.dirname(os.path.abspath(__file__))
root = os.path.abspath(os.path.join(here, '..', '..'))
assert os.path.isdir(os.path.join(root, 'analog')), 'run from the project tree'
src = corner_header.bench_header(a.header, a.corner, a.temp, 'run_vco')
tag = a.corner + ('' if a.temp is None else f'_t{int(a.temp)}') + a.tag
# each run in its own folder (runs of other corners or temperatures may go on at the same time)
run = os.path.join(root, 'build', 'vco', ('bias_' if a.bias else 'tune_') + tag)
os.makedirs(run, exist_ok=True)
open(os.path.join(run, '.spiceinit'), 'w').write('set num_threads=1\n')
if a.temp is not None:
    src = re.sub(r'^\.temp .*$', f'.temp {a.temp:g}', src, flags=re.M)
hdr = os.path.join(run, f'hdr_{tag}.spice'); open(hdr, 'w').write(src)
vdd = float(re.search(r'^\.param vdd=([0-9.]+)', src, re.M).group(1))
files = dict(BIAS='analog/bias.sp', V2I='analog/vco_v2i.sp', RING='analog/vco_ring.sp', VCO='analog/vco.sp', BUF='analog/clk_buf.sp')
for kv in filter(None, a.files.split(',')):
    k, v = kv.split('='); files[k] = v
files = {k: (v if os.path.isabs(v) else os.path.join(root, v)) for k, v in files.items()}
cells = os.path.join(run, 'cells_buf2.spice')
kit = os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice')
txt = open(kit).read()
i = txt.index('.subckt sky130_fd_sc_hd__buf_2 '); j = txt.index('.ends', i)
tmpc = cells + f'.{os.getpid()}'
open(tmpc, 'w').write(txt[i:j] + '.ends\n'); os.replace(tmpc, cells)
tpl = open(os.path.join(here, 'vco_bench.tpl')).read()

NSTART, NCYC = 8, 20
def deck(band, vcs, tstop, name, tmax):
    bits = dict(en=1, cptrim0=0, cptrim1=0, cptrim2=0, cptrim3=1, kvco0=a.kvco & 1, kvco1=a.kvco >> 1 & 1, fbyp=1)
    for b in range(4): bits[f'band{b}'] = band >> b & 1
    codes = '\n'.join(f'vs_{n} s_{n} 0 {vdd*v:g}\nrs_{n} s_{n} a_{n} 1k\nxbf_{n} a_{n} 0 0 vddl vddl {n} sky130_fd_sc_hd__buf_2'
                      for n, v in bits.items())
    pumps = 'vddp vddp 0 {vdd}\n' + '\n'.join(
        f'xpd{c} cp{c} cp{c} vddp vddp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58' for c in range(4))
    s = tpl.replace('@HDR@', hdr).replace('@CODES@', codes).replace('@PUMPS@', pumps)
    s = s.replace('@TSTOP@', f'{tstop:.4g}').replace('@TMAX@', f'{tmax:.3g}').replace('@N0@', str(NSTART)).replace('@N1@', str(NSTART + NCYC)).replace('@NC@', str(NCYC)).replace('@VCS@', ' '.join(f'{v:g}' for v in vcs))
    for k, v in files.items(): s = s.replace(f'@{k}@', v)
    on = switched_on(band)
    s = s.replace('@DROPS@', '\n'.join(f'let dsw_{g} = v(xvco.xv2i.d{g}) - v(xvco.vring)\nmeas tran sw_{g} avg dsw_{g} from=$&t1 to=$&t2' for g in on))
    s = s.replace('@DROPKEYS@', ''.join(f' sw_{g}' for g in on))
    s = s.replace('@VH@', f'{vdd/2:g}').replace('@V10@', f'{vdd*0.1:g}').replace('@V90@', f'{vdd*0.9:g}').replace('@CELLS@', cells)
    p = os.path.join(run, name + '.sp'); open(p, 'w').write(s); return p

KEYS = ['f', 'idd', 'iddb', 'vr', 'ckmin', 'ckmax', 'tr', 'tf', 'trb', 'tfb', 'tro']
def switched_on(band):
    """--drops: the switched groups of vco_v2i that are on at this band and the kvco code (b0..b3, k0, k1)."""
    if not a.drops:
        return []
    return [f'b{b}' for b in range(4) if band >> b & 1] + [f'k{k}' for k in range(2) if a.kvco >> k & 1]

def sim(band, vcs, fmin_guess, name):
    tstop = 2e-9 + (NSTART + NCYC + 2) / fmin_guess
    p = deck(band, vcs, tstop, name, 1.0 / (50 * 2.6 * fmin_guess))
    out = subprocess.run(['ngspice', '-b', p], cwd=run, capture_output=True, text=True).stdout
    # one block per Vctrl point: the deck echoes 'RESULT vc=V' and prints KEYS (print prints all or none)
    blocks = bm.result_blocks(out, 'RESULT vc=')
    lost = [f'{v:g}' for v in vcs if f'{v:g}' not in blocks]
    if lost:
        sys.stderr.write(out[-2000:])
        raise SystemExit(f'simulation {name} failed: no result for Vctrl {", ".join(lost)}')
    res, redo = [], []
    for v in vcs:
        try:
            d = bm.print_values(blocks[f'{v:g}'], KEYS + [f'sw_{g}' for g in switched_on(band)], f'{name} Vctrl {v:g}')
        except bm.BlockMeasError:
            if fmin_guess <= 0.1e9:
                raise
            redo.append(v); res.append(None)  # too few cycles in the window (slow band)?
            continue
        d['vc'] = v; res.append(d)
    if redo:
        # count again with a 3x longer window
        again = dict(zip(redo, sim(band, redo, fmin_guess / 3, name + '_slow')))
        res = [again[v] if d is None else d for v, d in zip(vcs, res)]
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
        res[code] = bm.print_values(out, ('icp', 'iv', 'idd', 'ilo', 'ihi', 'off', 'offv', 'offdd'), p)
    i8 = res[8]['icp']
    for code, d in res.items():
        print(f'ib_cp_c{code}_ua = {d["icp"]*1e6:.3f}')
        # the DAC's law (analog/bias.sp): 4 always-on units and the code's 1, 2, 4, 8 over a 12-unit reference
        print(f'ib_cp_c{code}_lin_err_pct = {bm.trim_lin_err_pct(d["icp"], i8, code, 8, base=4):.2f}')
        print(f'ib_cp_c{code}_compliance_pct = {bm.compliance_pct(d["ilo"], d["ihi"], d["icp"]):.3f}')
    print(f'ib_v2i_ua = {res[8]["iv"]*1e6:.3f}')
    print(f'i_bias_supply_ua = {res[8]["idd"]*1e6:.2f}')
    print(f'off_ib_cp_na = {res[8]["off"]*1e9:.4f}')
    print(f'off_ib_v2i_na = {res[8]["offv"]*1e9:.4f}')
    print(f'off_supply_na = {res[8]["offdd"]*1e9:.4f}')
    sys.exit(0)  # print_values raised if a value was missing

if a.bias:
    bias_bench()

bands = []
for part in a.bands.split(','):
    lo, _, hi = part.partition('-'); bands += list(range(int(lo), int(hi or lo) + 1))
VC = [0.6, 0.9, 1.2]
guess = lambda b: 0.45e9 + 0.03e9 * b
with ThreadPoolExecutor(a.jobs) as ex:
    R = dict(zip(bands, ex.map(lambda b: sim(b, VC, guess(b), f'tune_{tag}_b{b}'), bands)))
F = {}
for b in bands:
    for d in R[b]:
        F[(b, d['vc'])] = d['f']
        print(f"f_b{b}_v{int(d['vc']*1000)} = {d['f']/1e9:.4f}")
        if a.drops:
            print(f"vring_b{b}_v{int(d['vc']*1000)} = {d['vr']:.3f}")
        for g in switched_on(b):
            print(f"drop_{g}_b{b}_v{int(d['vc']*1000)}_mv = {d[f'sw_{g}']*1e3:.1f}")
for b in bands:
    span = F[(b, 1.2)] - F[(b, 0.6)]
    print(f'span_b{b} = {span/1e9:.4f}')
    if b + 1 in bands:
        ov = bm.band_overlap(F[(b, 1.2)], F[(b + 1, 0.6)], F[(b, 0.6)])
        print(f'overlap_b{b}_b{b+1} = {100*ov:.1f}')
if set(range(16)) <= set(bands):
    ov_min = bm.min_max([bm.band_overlap(F[(b, 1.2)], F[(b + 1, 0.6)], F[(b, 0.6)]) for b in range(15)],
                        'band overlaps')[0]
    print(f'overlap_min_pct = {100*ov_min:.1f}')
    print(f'f_low_ghz = {F[(0, 0.6)]/1e9:.4f}')
    print(f'f_high_ghz = {F[(15, 1.2)]/1e9:.4f}')
    print(f'coverage_ok = {int(bm.coverage_ok(F[(0, 0.6)], F[(15, 1.2)], ov_min))}')
# band that puts 930 MHz nearest Vctrl 0.9 V
try:
    bs, v = bm.pick_band(F, bands, VC, 0.93e9, 0.9)
except bm.OutOfRange:
    sys.stderr.write(f'run_vco: no band of {a.bands} reaches 930 MHz between {VC[0]} and {VC[-1]} V\n')
    sys.exit(1)
fine = [round(v - 0.05, 3), round(v, 3), round(v + 0.05, 3)]
r = sim(bs, fine, 0.8e9, f'kvco_{tag}_b{bs}')
fs = [d['f'] for d in r]
kv = bm.line_fit(fine, fs)[0]      # least-squares slope over the three points
v930 = bm.v_at_f(0.93e9, fine, fs)
print(f'band_930 = {bs}')
print(f'vctrl_930 = {v930:.4f}')
print(f'kvco_mhz_per_v = {kv/1e6:.1f}')
d = r[1]
i_core, i_buf = bm.supply_current(d['idd']), bm.supply_current(d['iddb'])
print(f'f_at_vctrl_930 = {d["f"]/1e9:.4f}')
print(f'i_bias_vco_ua = {i_core*1e6:.1f}')
print(f'i_clkbuf_ua = {i_buf*1e6:.1f}')
print(f'p_bias_vco_mw = {i_core*vdd*1e3:.3f}')
print(f'p_clkbuf_mw = {i_buf*vdd*1e3:.3f}')
print(f'vring = {d["vr"]:.3f}')
print(f'ck_min = {d["ckmin"]:.3f}')
print(f'ck_max = {d["ckmax"]:.3f}')
for k in ('tr', 'tf', 'trb', 'tfb', 'tro'):
    print(f'{k}_ps = {d[k]*1e12:.1f}')
# Kvco of each band from the coarse table (least-squares slope over 0.6, 0.9, 1.2 V)
kb_lo, kb_hi = bm.min_max([bm.line_fit(VC, [F[(b, x)] for x in VC])[0] / 1e6 for b in bands], 'coarse Kvco')
print(f'kvco_coarse_min = {kb_lo:.1f}')
print(f'kvco_coarse_max = {kb_hi:.1f}')
sys.exit(0)
