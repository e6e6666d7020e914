"""vctrl_preset hold and release figures (imported by run_pump.py)."""
from ustapll import blockmeas as bm


def run(corner, hdr, run_deck, deck, pr):
    from run_pump import vdd_of, need
    v = vdd_of(hdr)
    h = run_deck(f'preset_{corner}', deck('preset_hold.sp', HEADER=hdr, VDDV=v))
    keys = [f'v{k}_{s}' for k in range(3) for s in ('0', 'p', 'm')] + ['iddp']
    need(h, keys, 'preset_hold')
    for k in range(3):
        print(f'{corner}_preset{k}_v = {h[f"v{k}_0"]:.5g}')
        print(f'{corner}_preset{k}_frac_vdd = {h[f"v{k}_0"] / v:.5g}')
        # v_p: 57.6 uA (4 slices x 14.4 uA) into cp, v_m: out of it
        d = bm.hold_shift(h[f'v{k}_0'], h[f'v{k}_p'], h[f'v{k}_m'])
        print(f'{corner}_preset{k}_shift_full_pump_mv = {d * 1e3:.4g}')
        print(f'{corner}_preset{k}_rout_ohm = {bm.hold_rout(h[f"v{k}_p"], h[f"v{k}_m"], 57.6e-6):.4g}')
    print(f'{corner}_preset_ladder_ivdd_ua = {h["iddp"] * 1e6:.5g}')
    lk = run_deck(f'preset_leak_{corner}', deck('preset_leak.sp', HEADER=hdr, VDDV=v))
    need(lk, ['ilk_lo', 'ilk_hi', 'idd_lo', 'idd_hi'], 'preset_leak')
    print(f'{corner}_release_cp_leak_0p6_na = {lk["ilk_lo"] * 1e9:.4g}')
    print(f'{corner}_release_cp_leak_1p2_na = {lk["ilk_hi"] * 1e9:.4g}')
    print(f'{corner}_release_ivdd_na = {bm.min_max([lk["idd_lo"], lk["idd_hi"]], "release ivdd")[1] * 1e9:.4g}')
