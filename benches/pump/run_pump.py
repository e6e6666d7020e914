#!/usr/bin/env python3
"""Pump-path benches for ustapll: cp_slice DC currents and mismatch, PFD + slice charge
transfer versus phase offset, the PFD's frequency detection, the vctrl_preset hold test and an AC
check of the loop filter (all schematic).

Usage: build/venv/bin/python benches/pump/run_pump.py {dc|mm|pfd|freq|preset|lpf|all} [--corner tt|ss|ff] [--seeds N]
  dc      slice_dc.sp: 10 uA (and 5, 14.4 uA) bench sink on ib, out held at 0.6/0.9/1.2 V, UP alone
          and DN alone: I_up, I_dn, (UP-DN)/mean, output resistance, dump-node tracking.
  mm      slice_dc.sp with the kit's mismatch models (MC_MM_SWITCH=1), seeds 1..N (default 8):
          mean, sigma and worst |mean +- 3 sigma| of (UP-DN)/mean.
  pfd     pfd_slice_tran.sp: ref and fb at 100 MHz through kit inverters (ref's also drives three
          more pfd slices) into pfd + cp_slice, out held at 0.9 V; offsets -1000..+1000 ps at the
          pfd pins: charge per cycle, static offset (also at out 0.6 and 1.2 V), gain, overlap
          width, output skews, input capacitance of ref and fb.
  freq    pfd_slice_tran.sp with fb 10 % slow and 10 % fast: average pump current (sign check).
  preset  preset_hold.sp / preset_leak.sp: cp held by each preset against +-57.6 uA, release leakage.
  lpf     lpf_ac.sp: transimpedance of analog/lpf.sp against python/ustapll/loop_filter.py's model.

The corner header (models, .temp, .param vdd) is read from $SIGNOFF_HEADER when set, else from
build/pump/<corner>.spice when present, else made by python/ustapll/corner_header.py (the kit's combined
models at the corner, as signoff's headers include them).
Every deck runs in build/pump/ with ngspice -b, one thread (.spiceinit and `set num_threads=1`),
fixed seeds, trap integration, a 10 ps maximum step; one ngspice process at a time.
Results print as `name = number` lines. Exits non-zero when a simulation or a measurement fails.
"""
import os, re, sys, subprocess, argparse, shutil
from concurrent.futures import ThreadPoolExecutor
import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
# The measurement functions are in python/ustapll/blockmeas.py (tested in tests/test_block_benches.py).
from ustapll import blockmeas as bm
BENCH = os.path.join(ROOT, 'benches', 'pump')
RUN = os.path.join(ROOT, 'build', 'pump')
VDD = {'tt': 1.8, 'ss': 1.71, 'ff': 1.89}
MAXJOBS = 1


def header(corner, mm=False, seed=1):
    src = os.environ.get('SIGNOFF_HEADER') or os.path.join(RUN, f'{corner}.spice')
    if os.path.exists(src):
        txt = open(src).read()
    else:  # the kit's combined models at the corner, as signoff's headers include them
        from ustapll import corner_header
        txt = corner_header.header_text(corner)
    if mm:
        txt = re.sub(r'MC_MM_SWITCH\s*=\s*0', 'MC_MM_SWITCH=1', txt)
    txt = re.sub(r'\.option\s+seed\s*=\s*\d+', f'.option seed={seed}', txt)
    if '.option seed' not in txt:
        txt += f'\n.option seed={seed}\n'
    name = os.path.join(RUN, f'hdr_{corner}{"_mm" if mm else ""}_{seed}.spice')
    open(name, 'w').write(txt)
    return name


def vdd_of(hdr):
    m = re.search(r'\.param\s+vdd\s*=\s*([0-9.]+)', open(hdr).read())
    if not m:
        raise SystemExit(f'no .param vdd in {hdr}')
    return float(m.group(1))


def run_deck(name, text):
    path = os.path.join(RUN, name + '.sp')
    open(path, 'w').write(text)
    p = subprocess.run(['ngspice', '-b', path], cwd=RUN, capture_output=True, text=True)
    open(os.path.join(RUN, name + '.log'), 'w').write(p.stdout + p.stderr)
    # name = value lines; a name missing, printed twice or not a number raises when it is looked up
    vals = bm.parse_meas(p.stdout, path)
    if p.returncode != 0 or 'rror' in p.stderr and 'fatal' in p.stderr.lower():
        raise SystemExit(f'ngspice failed on {path} (rc={p.returncode})')
    return vals


def deck(template, **subs):
    txt = open(os.path.join(BENCH, template)).read()
    txt = txt.replace('../../analog/', os.path.join(ROOT, 'analog') + '/')
    for k, v in subs.items():
        txt = txt.replace(k, str(v))
    return txt


def need(vals, keys, where):
    try:
        vals.need(keys)
    except bm.MeasMissing as e:
        raise SystemExit(f'{where}: measurement(s) not usable: {e}')


def slice_dc(corner, mm=False, seed=1, ib=10e-6):
    hdr = header(corner, mm, seed)
    v = vdd_of(hdr)
    txt = deck('slice_dc.sp', HEADER=hdr, VDDV=v, IBV=ib)
    vals = run_deck(f'dc_{corner}{"_mm" if mm else ""}_{seed}_{int(ib*1e7)}', txt)
    need(vals, ['iup_0p6', 'idn_1p2', 'iup_a', 'idn_b', 'vib'], 'slice_dc')
    r = {}
    for vo in ('0p6', '0p9', '1p2'):
        iu, idn = vals[f'iup_{vo}'], vals[f'idn_{vo}']
        r[f'i_up_{vo}_ua'] = iu * 1e6
        r[f'i_dn_{vo}_ua'] = idn * 1e6
        r[f'mismatch_{vo}_pct'] = bm.mismatch_pct(iu, idn)
    # out at 0.8 V (a) and 1.0 V (b): UP delivers iup into out, DN draws idn from it
    r['rout_up_mohm'] = bm.rout_source(0.8, vals['iup_a'], 1.0, vals['iup_b']) / 1e6
    r['rout_dn_mohm'] = bm.rout_sink(0.8, vals['idn_a'], 1.0, vals['idn_b']) / 1e6
    r['v_ib'] = vals['vib']
    r['v_nd'] = vals['vnd']
    r['v_dmp_up_on'] = vals['vdmp_up']
    r['i_vdd_up_ua'] = vals['idd_up'] * 1e6
    need(vals, ['dtrk_0p6', 'dtrk_0p9', 'dtrk_1p2'], 'slice_dc')
    for vo in ('0p6', '0p9', '1p2'):
        r[f'dump_track_{vo}_mv'] = vals[f'dtrk_{vo}'] * 1e3
    return r


def lpf_check(corner):
    """AC of analog/lpf.sp against python/ustapll/loop_filter.py's transfer function at the values that
    analog/lpf.sp's header states (nominal); at ss/ff the difference is the corners' R and C."""
    from ustapll import loop_filter as lf
    hdr = header(corner)
    vals = run_deck(f'lpf_ac_{corner}', deck('lpf_ac.sp', HEADER=hdr))
    need(vals, ['z_100k', 'z_1m', 'z_3m', 'z_10m', 'p_1m', 'p_3m'], 'lpf_ac')
    txt = open(os.path.join(ROOT, 'analog', 'lpf.sp')).read()
    # The header gives C2 as cp sees it and, where the idle pumps' load is taken off, the drawn C2 in brackets
    # ("C2 = 1.855 pF on cp (1.360 pF drawn)"): this deck holds the filter alone, so the drawn value is its C2.
    m = re.search(r'R1 = ([0-9.]+) kohm, C1 = ([0-9.]+) pF, C2 = ([0-9.]+) pF(?: on cp \(([0-9.]+) pF drawn\))?, '
                  r'R3 = ([0-9.]+) kohm, C3 = ([0-9.]+) pF', txt)
    if not m:
        raise SystemExit('lpf.sp header does not state R1, C1, C2, R3, C3')
    r1, c1, c2_cp, c2_drawn, r3, c3 = m.groups()
    c2 = c2_drawn if c2_drawn is not None else c2_cp
    r1, c1, c2, r3, c3 = [float(x) for x in (r1, c1, c2, r3, c3)]
    p = (r1 * 1e3, c1 * 1e-12, c2 * 1e-12, r3 * 1e3, c3 * 1e-12, 30e-15)
    ds = []
    for key, f in (('z_100k', 1e5), ('z_1m', 1e6), ('z_3m', 3e6), ('z_10m', 1e7)):
        z = abs(lf.zt(np.array([2j * np.pi * f]), *p)[0])
        d = bm.pct_error(vals[key], z)
        ds.append(d)
        print(f'{corner}_lpf_{key}_kohm = {vals[key] / 1e3:.5g}')
        print(f'{corner}_lpf_{key}_vs_design_pct = {d:.3g}')
    print(f'{corner}_lpf_worst_vs_design_pct = {bm.worst_abs(ds):.3g}')


def pr(prefix, d):
    for k, v in d.items():
        print(f'{prefix}{k} = {v:.6g}')


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('what', choices=['dc', 'mm', 'pfd', 'freq', 'preset', 'lpf', 'all'])
    ap.add_argument('--corner', default='tt', choices=['tt', 'ss', 'ff'])
    ap.add_argument('--seeds', type=int, default=8)
    a = ap.parse_args()
    os.makedirs(RUN, exist_ok=True)
    c = a.corner
    if a.what in ('dc', 'all'):
        for ib in (10e-6, 5e-6, 14.4e-6):
            r = slice_dc(c, ib=ib)
            tag = '' if ib == 10e-6 else f'ib{ib*1e6:g}ua_'.replace('.', 'p')
            pr(f'{c}_{tag}', r)
    if a.what in ('mm', 'all'):
        seeds = list(range(1, a.seeds + 1))
        with ThreadPoolExecutor(MAXJOBS) as ex:
            res = list(ex.map(lambda s: slice_dc(c, True, s), seeds))
        for vo in ('0p6', '0p9', '1p2'):
            mu, sd, worst = bm.spread_3sigma([r[f'mismatch_{vo}_pct'] for r in res])
            print(f'{c}_mm_mean_{vo}_pct = {mu:.4g}')
            print(f'{c}_mm_sigma_{vo}_pct = {sd:.4g}')
            print(f'{c}_mm_worst3sigma_{vo}_pct = {worst:.4g}')
        print(f'{c}_mm_seeds = {len(seeds)}')
        print(f'{c}_mm_iup_sigma_pct = {bm.sigma_pct([r["i_up_0p9_ua"] for r in res]):.4g}')
    if a.what in ('pfd', 'all'):
        import pfd_sweep
        pfd_sweep.run(c, header(c), run_deck, deck, pr)
    if a.what in ('freq', 'all'):
        import pfd_sweep
        pfd_sweep.freq_detect(c, header(c), run_deck, deck, pr)
    if a.what in ('lpf', 'all'):
        lpf_check(c)
    if a.what in ('preset', 'all'):
        import preset_hold
        preset_hold.run(c, header(c), run_deck, deck, pr)


if __name__ == '__main__':
    main()
