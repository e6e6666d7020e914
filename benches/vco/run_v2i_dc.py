#!/usr/bin/env python3
"""vco_v2i DC bench: current into vring and the drop across each series switch, vring held by a source.

Runs bias + vco_v2i (analog/bias.sp, analog/vco_v2i.sp; v2i_dc.tpl) in ngspice at one corner: bias en = 1,
cptrim 8, the code pins at DC levels, Vctrl from a source, vring from a source stepped over --vrings.
Prints per vring point the current delivered into vring and, for every switched group that is on, the
drop from its drain node to vring (d<group> - vring: db0..db3, dk0, dk1) and the group's current
through its switch; for the groups that are off, the current through their (off) switches, i.e. the
off-state leakage into vring; and the DC offset of the band gates' filtered node gb from the input diode
ib_v2i (gb - ib_v2i, uV: leakage on gb times the filter's resistor with --fbyp 0). Prints `name = number`
lines (uA, mV, nA, uV) and exits non-zero if a value is missing.

usage: build/venv/bin/python benches/vco/run_v2i_dc.py CORNER [--temp T] [--header FILE] [--band 15] [--kvco 3]
       [--vc 1.2] [--vrings 0.8,1.0,1.2,1.3] [--fbyp 1] [--tag T]
The corner header is FILE, else $SIGNOFF_HEADER, else the kit's combined models at CORNER
(python/ustapll/corner_header.py); --temp writes a
copy with .temp changed. Each run gets its own folder build/vco/v2idc_TAG/.
"""
import argparse, os, re, subprocess, sys

# The measurement functions are in python/ustapll/blockmeas.py (tested in tests/test_block_benches.py).
from ustapll import blockmeas as bm
from ustapll import corner_header  # the corner's header when no --header or $SIGNOFF_HEADER is given

ap = argparse.ArgumentParser()
ap.add_argument('corner')
ap.add_argument('--temp', type=float, default=None)
ap.add_argument('--header', default=None)
ap.add_argument('--band', type=int, default=15)
ap.add_argument('--kvco', type=int, default=3)
ap.add_argument('--vc', type=float, default=1.2)
ap.add_argument('--fbyp', type=int, default=1, choices=(0, 1), help='the filter bypass (1 closed, 0 filter in)')
ap.add_argument('--vrings', default='0.8,1.0,1.2,1.3')
ap.add_argument('--tag', default='')
a = ap.parse_args()
if not os.environ.get('PDK_ROOT'):
    sys.exit('run_v2i_dc: $PDK_ROOT is not set: set it to the folder that holds the kit sky130A')
if not (0 <= a.band <= 15 and 0 <= a.kvco <= 3):
    raise SystemExit('run_v2i_dc: --band 0..15, --kvco 0..3')
here = os.path.dirname(os.path.abspath(__file__))
root = os.path.abspath(os.path.join(here, '..', '..'))
assert os.path.isdir(os.path.join(root, 'analog')), 'run from the project tree'
tag = a.corner + ('' if a.temp is None else f'_t{int(a.temp)}') + f'_b{a.band}_k{a.kvco}_f{a.fbyp}' + a.tag
run = os.path.join(root, 'build', 'vco', f'v2idc_{tag}')
os.makedirs(run, exist_ok=True)
open(os.path.join(run, '.spiceinit'), 'w').write('set num_threads=1\n')
src = corner_header.bench_header(a.header, a.corner, a.temp, 'run_v2i_dc')
if a.temp is not None:
    src = re.sub(r'^\.temp .*$', f'.temp {a.temp:g}', src, flags=re.M)
hdr = os.path.join(run, 'hdr.spice'); open(hdr, 'w').write(src)
vdd = float(re.search(r'^\.param vdd=([0-9.]+)', src, re.M).group(1))
vrs = [float(v) for v in a.vrings.split(',')]

bits = {f'band{b}': a.band >> b & 1 for b in range(4)}
bits.update(kvco0=a.kvco & 1, kvco1=a.kvco >> 1 & 1, fbyp=a.fbyp)
groups = {'b0': 'band0', 'b1': 'band1', 'b2': 'band2', 'b3': 'band3', 'k0': 'kvco0', 'k1': 'kvco1'}
on = [g for g, bit in groups.items() if bits[bit]]
codes = '\n'.join(f'vs_{n} {n} 0 {vdd * v:g}' for n, v in bits.items())
dev = lambda g: f'@m.xv.xms{g}.msky130_fd_pr__pfet_01v8[id]'
lets = [f'let sw_{g} = v(xv.d{g}) - v(vring)' for g in on] + [f'let id_{g} = {dev(g)}' for g in groups]
lets += ['let gboff = v(xv.gb) - v(ib_v2i)']  # the band gates' filtered node against the input diode
keys = [f'sw_{g}' for g in on] + [f'id_{g}' for g in groups] + ['gboff']
s = open(os.path.join(here, 'v2i_dc.tpl')).read()
s = s.replace('@HDR@', hdr).replace('@BIAS@', os.path.join(root, 'analog', 'bias.sp'))
s = s.replace('@V2I@', os.path.join(root, 'analog', 'vco_v2i.sp')).replace('@CODES@', codes)
s = s.replace('@VC@', f'{a.vc:g}').replace('@VRS@', ' '.join(f'{v:g}' for v in vrs))
s = s.replace('@LETS@', '\n'.join(lets)).replace('@KEYS@', ' '.join(keys))
deck = os.path.join(run, 'v2i_dc.sp'); open(deck, 'w').write(s)
res = subprocess.run(['ngspice', '-b', deck], cwd=run, capture_output=True, text=True)
open(os.path.join(run, 'v2i_dc.out'), 'w').write(res.stdout + res.stderr)
blocks = bm.result_blocks(res.stdout, 'RESULT vr=')
for v in vrs:
    if f'{v:g}' not in blocks:
        sys.stderr.write((res.stdout + res.stderr)[-2000:])
        raise SystemExit(f'run_v2i_dc: no result for vring {v:g}')
    d = bm.print_values(blocks[f'{v:g}'], ['ir'] + keys, f'{deck} vring {v:g}')
    n = f'vr{int(round(v * 1000))}'
    # i(vr): current into the source's + terminal, i.e. the current vco_v2i delivers into vring
    print(f'i_vring_{n}_ua = {d["ir"] * 1e6:.4f}')
    print(f'gb_offset_{n}_uv = {d["gboff"] * 1e6:.3f}')
    for g in groups:
        # the switch's drain current as the model reports it: positive for a pfet conducting from its
        # source (d<group>) to its drain (vring)
        i = d[f'id_{g}']
        if g in on:
            print(f'drop_{g}_{n}_mv = {d[f"sw_{g}"] * 1e3:.2f}')
            print(f'i_{g}_{n}_ua = {i * 1e6:.3f}')
        else:
            print(f'leak_{g}_{n}_na = {i * 1e9:.3f}')
sys.exit(0)
