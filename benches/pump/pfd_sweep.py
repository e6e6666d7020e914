"""PFD + cp_slice charge per cycle versus phase offset (imported by run_pump.py)."""
import os
import numpy as np

from ustapll import blockmeas as bm

STD_REL = 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'


def stdcells():
    """The kit's standard-cell SPICE under $PDK_ROOT; stops with a message when the variable is unset."""
    pdk = os.environ.get('PDK_ROOT')
    if not pdk:
        raise SystemExit('pfd_sweep: PDK_ROOT is not set (the folder that holds the kit\'s sky130A)')
    return os.path.join(pdk, STD_REL)


OFFSETS_PS = [-1000, -500, -300, -200, -100, -50, -20, -10, 0, 10, 20, 50, 100, 200, 300, 500, 1000]
NCYC = 5


def one(corner, hdr, run_deck, deck, offs_ps, vout=0.9, fbper_ns=10, tstop_ns=80):
    from run_pump import vdd_of
    v = vdd_of(hdr)
    txt = deck('pfd_slice_tran.sp', HEADER=hdr, STDCELLS=stdcells(), VDDV=v, VOUTV=vout,
               OFFS=f'{offs_ps}p', FBPER=f'{fbper_ns}n', TSTOP=f'{tstop_ns}n', QFROM='30n')
    name = f'pfd_{corner}_{offs_ps:+d}_{int(vout*10)}'.replace('+', 'p').replace('-', 'm')
    if fbper_ns != 10:
        name += f'_per{fbper_ns:g}'.replace('.', 'p')
    vals = run_deck(name, txt)
    from run_pump import need
    need(vals, ('q_tot', 'tr5', 'tf5', 'qin_ref', 'qin_fb', 'up_r', 'dn_r'), name)
    return vals


def zero_cross(pin, q):
    """Pin offset (ps) where the charge per cycle crosses zero (linear between neighbours); see
    ustapll.blockmeas.zero_cross. Anything but exactly one sign change raises."""
    return bm.zero_cross(pin, q)


def run(corner, hdr, run_deck, deck, pr):
    from concurrent.futures import ThreadPoolExecutor
    from run_pump import vdd_of
    v = vdd_of(hdr)
    # the two bench inverters see different loads (ref drives four slices): measure the skew
    # they add at the pins and remove it, so that the offsets below are offsets at the pfd pins
    z0 = one(corner, hdr, run_deck, deck, 0)
    skew = int(round(bm.pin_offset_ps(z0['tr5'], z0['tf5'])))
    print(f'{corner}_bench_pin_skew_ps = {skew}')
    with ThreadPoolExecutor(1) as ex:
        res = list(ex.map(lambda o: one(corner, hdr, run_deck, deck, o - skew), OFFSETS_PS))
    pin = np.array([bm.pin_offset_ps(r['tr5'], r['tf5']) for r in res])   # ref earlier -> positive
    q = np.array([r['q_tot'] / NCYC * 1e15 for r in res])          # fC per cycle into out
    for o, p, qq in zip(OFFSETS_PS, pin, q):
        tag = f'{o:+d}'.replace('+', 'p').replace('-', 'm')
        print(f'{corner}_pfd_offset_{tag}ps_pin_ps = {p:.4g}')
        print(f'{corner}_pfd_offset_{tag}ps_q_fc = {qq:.5g}')
    # static offset: pin offset (ref earlier positive) where the charge per cycle is zero
    print(f'{corner}_pfd_static_offset_ps = {zero_cross(pin, q):.4g}')
    order = np.argsort(pin)
    pin, q = pin[order], q[order]
    # gain and linearity: fit over |offset| <= 300 ps
    sel = np.abs(pin) <= 310
    g, b, nonlin = bm.line_fit(pin[sel], q[sel])
    print(f'{corner}_pfd_gain_fc_per_ps = {g:.5g}')
    print(f'{corner}_pfd_gain_ideal_fc_per_ps = {10e-6 * 1e-12 * 1e15:.5g}')
    print(f'{corner}_pfd_nonlin_max_fc = {nonlin:.4g}')
    # small-offset gain (dead zone check): slope between -20 and +20 ps
    sm = np.abs(pin) <= 25
    gs = bm.line_fit(pin[sm], q[sm])[0]
    print(f'{corner}_pfd_gain_small_fc_per_ps = {gs:.5g}')
    z = res[OFFSETS_PS.index(0)]
    print(f'{corner}_pfd_up_width_at0_ps = {bm.pulse_width(z["up_r"], z["up_f"]) * 1e12:.4g}')
    print(f'{corner}_pfd_dn_width_at0_ps = {bm.pulse_width(z["dn_r"], z["dn_f"]) * 1e12:.4g}')
    print(f'{corner}_pfd_up_upb_skew_ps = {(z["upb_f"] - z["up_r"]) * 1e12:.4g}')
    print(f'{corner}_pfd_dn_dnb_skew_ps = {(z["dnb_f"] - z["dn_r"]) * 1e12:.4g}')
    print(f'{corner}_pfd_cin_ref_ff = {bm.capacitance(z["qin_ref"], v) * 1e15:.4g}')
    print(f'{corner}_pfd_cin_fb_ff = {bm.capacitance(z["qin_fb"], v) * 1e15:.4g}')
    # q_vdd: the supply's branch charge from QFROM (30 ns) to TSTOP (80 ns)
    print(f'{corner}_pfd_slice_ivdd_ua = {bm.supply_current(z["q_vdd"] / 50e-9) * 1e6:.4g}')
    print(f'{corner}_pfd_dmp_avg_minus_out_mv = {(z["dmp_avg"] - 0.9) * 1e3:.4g}')
    # static offset at the ends of the control-voltage window
    for vo in (0.6, 1.2):
        offs = [-40, -20, 0, 20, 40]
        with ThreadPoolExecutor(1) as ex:
            rr = list(ex.map(lambda o: one(corner, hdr, run_deck, deck, o - skew, vo), offs))
        p2 = [bm.pin_offset_ps(r['tr5'], r['tf5']) for r in rr]
        q2 = [r['q_tot'] / NCYC * 1e15 for r in rr]
        tag = f'{vo:.1f}'.replace('.', 'p')
        print(f'{corner}_pfd_static_offset_vout{tag}_ps = {zero_cross(p2, q2):.4g}')


def freq_detect(corner, hdr, run_deck, deck, pr):
    """fb 10 % slow and 10 % fast: the average current must push the right way (tri-state PFD)."""
    from concurrent.futures import ThreadPoolExecutor
    cases = [(11.0, 'slow'), (9.0, 'fast')]
    with ThreadPoolExecutor(1) as ex:
        rr = list(ex.map(lambda c: one(corner, hdr, run_deck, deck, 0, 0.9, c[0], 230), cases))
    for (per, tag), r in zip(cases, rr):
        iavg = r['q_tot'] / 200e-9
        print(f'{corner}_pfd_fb_{tag}_iavg_ua = {iavg * 1e6:.4g}')
