#!/usr/bin/env python3
"""The model bench: ustapll's blocks measured as transistors at one corner, then the real-number model around
the logic in Verilator, at the three speed bins and the jitter's bin, and from eight release phases at each.

Run by signoff as a command bench (`signoff sim signoff/ustapll.toml model --corner tt`, or `make model
CORNER=tt`). It reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER and $SIGNOFF_VDD, and exits
non-zero when a simulation, a build, a run or a figure fails. In order:

1. The model's parameters: python/ustapll/measure.py (measure()) runs the block decks at the corner (transistors,
   schematic; phase_sel extracted), MEASURE_JOBS = 4 side by side, and writes model_params.txt in
   $SIGNOFF_DIR. The VCO is measured at
   the logic's reset gain code only (vco_gains=False): every run below keeps that code (no scenario writes the
   gain register), the file holds no gain-code curves, and model/vco_rnm.sv stops the run on another code.
2. The model: python/ustapll/rnm.py builds model/*.sv with rtl/*.sv (product reset values: the logic calibrates),
   its C++ at -O2 (rnm.OPT_LONG_RUNS: the same records as at Verilator's default -Os in less than half the CPU
   time; python/ustapll/rnm.py says what was measured).
3. At each speed bin (N + alpha = 8, 9 + 1/3, 10 + 2/3 at step 1/4: K/f/MOD = 32/0/1, 37/1/3, 42/2/3) and at the
   jitter's bin (9.3: 37/200/1000, the registers' reset values; the bin of the jitter budget and the loop bench):
   a. scenario cold, COLD_CYCLES reference cycles from reset: band search, pump trim, release, lock. Figures
      cal_vctrl_v, cold_start_locked and lock_time_us (python/ustapll/rnm.py, the loop bench's lock criterion).
   b. scenario resp: the same start, then from cycle TONE_START the reference is phase-modulated by one tone
      after another (TONES_MHZ, amplitude TONE_AMP_S, each SETTLE cycles then MEASURE cycles, a whole number of
      the tone's periods); H(f) by lock-in over the MEASURE cycles (python/ustapll/modelfig.py). Figures
      bw_mhz (-3 dB) and peaking_db, after the calibration set band and cptrim.
   c. the linear loop of the same parameters (python/ustapll/linloop.py, the one the jitter budget uses), built by
      linloop.from_values (linear_params): L(s) = i_pump pfd_gain Kvco Zt(s) / (N s), i_pump the four slices at
      the run's trim code and its end's cp voltage, pfd_gain the PFD + pump slice's charge slope over +-0.5 ns in
      the table at cp 0.9 V over the slice current at cptrim 8 there, Kvco the model's own local gain at the end
      of the run, Zt the filter's transimpedance; its bw and peaking, and the differences, printed (bw_linear_mhz,
      bw_diff_pct, peaking_linear_db, peaking_diff_db). The bench fails when |bw_diff_pct| > BW_TOL_PCT or
      |peaking_diff_db| > PEAK_TOL_DB: the two are the same loop, and differ by the PFD's curve, which the 200 ps
      tones sweep (the model's charge table is steeper within +-0.1 ns than its +-0.5 ns slope), by the tones'
      grid, and by the sampling of the PFD (docs/failures/budget-model-two-bandwidths.md).
4. Once: assertion_failures (summed over every run), qn_inband_gain_db (scenario cold at alpha = 0.3 with step 1
   and with step 1/4, prime modulus, see QN_RUNS; the oscillator's phase at the reference edges over the last
   QN_CYCLES cycles; power of its spectrum in (QN_F_LO, QN_F_HI] at step 1 over that at step 1/4, dB),
   frac_spur_dbc (the largest spur above SPUR_F_MIN of the same record at N + alpha = 9.3 exactly, step 1/4,
   python/ustapll/modelfig.py).
5. The ties (tie_points, bench_runs): band search takes, of the two bands whose frequencies at the middle tap lie on
   either side of the target, the nearer one, and where the two are nearly equally near, either one can come out
   (the counts' whole edges, the oscillator's settling after a band change, a little temperature or supply). At each
   speed bin the bench takes the two adjacent bands that tie at the held middle tap nearest the bin's target
   within the frequency plan (their frequency half way between the two bands' there), and runs scenario resp at
   that frequency once with each band, in mode 2 (the band from its register, then the pump trim, release and
   lock: the calibration that the product's mode 3 makes after a band search that took that band). Both lock at
   the ends of the range that band search can leave, the lower band above the middle tap and the upper one below
   it, where the VCO's local gain is furthest from the one that the trim measures. Figure bw_tie_mhz (-3 dB, by the
   tones, after the trim) of each run, checked against the linear loop as in 3c; the bench fails when a tie run
   does not calibrate at its band or its logic's lock does not hold. The bins 9 + 1/3 and 9.3 share their tie at
   every corner so far; a tie shared by two bins runs once.
6. The release-phase sweep (release_figures): at each of the four bins, scenario cold as in 3a with the oscillator's
   start delayed by each of RELEASE_PHASES = 8 delays D = 0, 1.25, ..., 8.75 ns, spread over one reference period
   (model/vco_rnm.sv, +vco_delay_s), so that the phase of the channels against the reference when the preset
   releases the filter moves with D. Figures of each run, a note naming its bin and delay: release_locked (its
   cold_start_locked, python/ustapll/rnm.py: the last 60-cycle window within 150 ps and frequency, the logic's lock,
   cal_done, no cal_fail) and release_lock_offset_ps (rnm.lock_window_offset: the largest magnitude of the mean
   channel offset over any rnm.HOLD = 60-cycle window in which the logic's lock reads 1 throughout: the loop must
   not flag lock away from the reference; not printed, and a note says so, for a run whose logic never holds lock
   that long). D = 0 is the cold run's start (the same inputs as 3a, the same record byte for byte in the
   development run below), run again under its own key.
The 43 model runs (3a and 3b at each of the four bins, the three of step 4, the 32 of step 6) and the tie runs go
side by side, RUN_JOBS = 4 at a time (run_side_by_side), each with its own csv, edge record and log; their inputs
are the same as one at a time, and their figures are taken in the order above. (At tt, the baseline parameter file
of a bench run: the nine runs 4 at a time gave csv and record files byte for byte those of the bench's runs one
after another, with the model/*.sv before and after the gain-code change, and with that file's gain-code curves
taken out.)
Every figure is from the model (parameters from the schematic at this corner). The model is noiseless: the phase
spectra hold quantization noise only.

What each part reads, and why each run is as long as it is. The measurement (python/ustapll/measure.py, its decks'
headers): every key of the parameter file is read by the model (measure.py's "What reads what"); the VCO's 144
points (16 bands at 9 control voltages) are most of its ngspice time, each as long as the vco bench's points
(benches/vco/vco_bench.py says why; each point after a deck's first halts once it holds what is read,
python/ustapll/curves.py), after one scout point shared by the four band decks; the PFD's three decks side
by side (pfd_tran.sp says why each is as long as it is), the delays (delays_tran.sp), the pump and taps (DC), the
filter (AC). The model's runs: cold COLD_CYCLES = 4300 reference cycles, where calibration and lock from reset took
22.3 to 25.59 us (2230 to 2559 cycles) over the bins and corners of the clean-clone CI of commit a0cc70e with the
former sequencer, whose calibration was 2114 + code cycles; the sequencer of rtl/ustapll_seq.sv takes 2362, about
250 more (its header), and this bench at ss gave 26.86 to 28.22 us with it (`signoff sim signoff/ustapll.toml model
--corner ss`, development run): so the lock criterion's hold fits after the slowest; and so that the logic's own
lock, which cold_start_locked also needs, comes before the end: the lock detector (rtl/ustapll_lock.sv) shows lock
1024 reference cycles (and its synchronisers' few) after the loop's phase came into its criterion, which is ns wide
against the lock criterion's 150 ps: its window starts no later than the lock criterion's first 60-cycle window, so
the logic's lock comes at most about 1030 - 60 = 970 cycles after lock_time, by about 3530 + 250 = 3780 cycles from
reset after the slowest (design arithmetic); that run's logic locked at reference edges 3405 to 3546 at ss. resp
starts its tones at TONE_START = 3900 (3500 with the former detector's 128-cycle lock and the former sequencer),
after the same cold start and after the logic's lock by the bound above (lock_held: the bench fails when the
logic's lock has not risen before the first tone or falls at any later edge, as a recalibration in the run would
spoil its response), and gives each of the 17 tones SETTLE + MEASURE = 1000 cycles (MEASURE = 800 cycles
holds a whole number of periods of every tone, all multiples of 125 kHz); the quantization-noise and spur runs
take QN_CYCLES = 8192 cycles from QN_START = 3900 (3500 before, as TONE_START; 12.2 kHz bins, 160 of them in the band (50 kHz, 2 MHz]), the
logic locked before it and held to the end in the same way (at step 1 the detector judges the count only: the
lead's excursions of the unshaped step cross the reference's edge, rtl/ustapll_lock.sv). The release-phase runs
take COLD_CYCLES as 3a: the same calibration from reset, the ring later by less than a reference period, so the
same bound on the logic's lock holds, and their windows held locked run from the logic's lock to the end (at tt each
took 1.2 to 1.9 s of CPU at -O2, 3a's 1.3 to 1.7 s, resp's 6.1 to 8.3 s: a development run of this bench's figures()
on the tt parameter file of `signoff sim signoff/ustapll.toml model --corner tt`, model, three runs at a time). No
run or deck of the bench is read by another bench.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
import numpy as np

from ustapll import benchenv, linloop, measure, modelfig, paramfile, rnm, startpoint
from ustapll.benchenv import BenchError

# The three speed bins (N + alpha = 8, 9 + 1/3, 10 + 2/3) and the jitter's bin, N + alpha = 9.3 (the registers'
# reset values K/f/MOD = 37/200/1000 at step 1/4: the bin of the jitter budget and the transistor loop), whose
# calibration and bandwidth are the ones those benches' loops are compared with.
BINS = (("8", 32, 0, 1), ("9+1/3", 37, 1, 3), ("9.3", 37, 200, 1000), ("10+2/3", 42, 2, 3))
COLD_CYCLES = rnm.COLD_CYCLES   # 4300 (python/ustapll/rnm.py), why that many: above
TONE_START = 3900
TONE_AMP_S = 200e-12
SETTLE = 200
MEASURE = 800                   # tones at multiples of f_ref / MEASURE = 125 kHz: whole periods in the window
TONES_MHZ = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0, 3.5, 4.0, 5.0, 6.0, 8.0)
BW_TOL_PCT = 10.0
PEAK_TOL_DB = 0.5
QN_CYCLES = 8192
QN_START = 3900
QN_F_LO = 50e3
QN_F_HI = 2e6
SPUR_F_MIN = 200e3
# Quantization-noise runs at alpha = 0.3 with a prime modulus (MOD = 4093, alpha within 3e-5 of 0.3): with
# f/MOD = 3/10 or 1/5 exactly the modulator's sequence repeats every 10 or 5 cycles, its error is a few tones at
# multiples of 10 or 20 MHz and nothing in band; a prime modulus spreads it into noise. The spur run uses
# alpha = 0.3 exactly (the reset registers, f = 200, MOD = 1000, step 1/4).
QN_RUNS = (("step1", 9, 1228, 4093, 0), ("step1/4", 37, 819, 4093, 1))
SPUR_RUN = ("spur", 37, 200, 1000, 1)
# The tie runs (step 5 of the module text): at each speed bin the two adjacent bands whose frequencies at the held
# middle tap lie on either side of the frequency half way between them, nearest the bin's target within the frequency
# plan (N + alpha 8.0 to 10 + 2/3), each calibrated in mode 2 (pump trim only, the band from its register) at that
# frequency: register words at step 1/4 with TIE_MOD (f/MOD within 1/(2 TIE_MOD) of the tie's quarter-step remainder).
TIE_MOD = 4095
N_RANGE = (8.0, 32.0 / 3.0)
TRIM_ONLY_MODE = 2
BAND_SEARCH_CPTRIM = 8          # the trim code while band search counts (the register's reset value, CptrimRst)
# The release-phase sweep (step 6 of the module text): at each bin, scenario cold with the oscillator's start
# delayed by each of RELEASE_PHASES delays spread evenly over one reference period (model/vco_rnm.sv, +vco_delay_s),
# which moves the channels' phase against the reference at the preset's release.
RELEASE_PHASES = 8
RELEASE_STEP_S = 1.25e-9        # RELEASE_PHASES steps make one reference period (checked against f_ref_hz)
RELEASE_DELAYS_S = tuple(i * RELEASE_STEP_S for i in range(RELEASE_PHASES))


def env(name: str) -> str:
    return benchenv.env(name, "make model CORNER=tt")


def tones_file(folder: Path, f_ref: float) -> tuple[Path, list[float]]:
    freqs = []
    lines = []
    for f_mhz in TONES_MHZ:
        f = f_mhz * 1e6
        periods = f * MEASURE / f_ref
        if abs(periods - round(periods)) > 1e-9:
            raise BenchError(f"tone {f_mhz} MHz has no whole number of periods in {MEASURE} cycles")
        freqs.append(f)
        lines.append(f"{f:.6e} {TONE_AMP_S:.6e} {SETTLE + MEASURE}")
    path = folder / "tones.txt"
    path.write_text("\n".join(lines) + "\n")
    return path, freqs


def response(rec: rnm.Record, err: np.ndarray, f_ref: float) -> tuple[np.ndarray, np.ndarray]:
    """|H| (dB) at each tone of the record, by lock-in over the last MEASURE cycles of its segment."""
    fs, mags = [], []
    for seg, k0, f, amp in rec.segments:
        if not f > 0:
            continue
        k = np.arange(k0 + SETTLE, k0 + SETTLE + MEASURE)
        if k[-1] >= err.size:
            raise BenchError(f"the resp run ends inside the tone at {f / 1e6:.3f} MHz")
        t_ideal = rec.t_ref[0] + k / f_ref
        phi = amp * np.sin(2 * np.pi * f * (k - k0) / f_ref)
        e = err[k]
        if np.isnan(e).any():
            raise BenchError(f"a cycle without a defined phase error in the tone at {f / 1e6:.3f} MHz")
        h = modelfig.tone_response(t_ideal, e, phi, f)
        fs.append(f)
        mags.append(20 * math.log10(abs(h)))
    if len(fs) < 5:
        raise BenchError(f"only {len(fs)} tones in the resp record")
    return np.array(fs), np.array(mags)


def linear_params(p: dict, resp: dict, n_div: float) -> linloop.LoopParams:
    """The linear loop of the model's parameters at the end of a resp run (python/ustapll/linloop.py's builder, as
    the jitter budget builds it): the model's own local VCO gain at the end's vctrl and codes (kvco_end_hz_per_v),
    the pump at the run's trim code and its end's cp voltage (cptrim, vcp_end_v), the PFD gain and the filter from
    the parameter file. The builder's slice current must be the model's own at the end (i_up_end_a, i_dn_end_a)
    within 0.1 %, else BenchError."""
    need = ("kvco_end_hz_per_v", "cptrim", "vcp_end_v", "i_up_end_a", "i_dn_end_a")
    missing = [k for k in need if k not in resp]
    if missing:
        raise BenchError(f"the resp run printed no {', '.join(missing)}")
    try:
        lp = linloop.from_values(p, n_div=n_div, kvco_hz_per_v=resp["kvco_end_hz_per_v"], cptrim=int(resp["cptrim"]),
                                 v_cp=resp["vcp_end_v"])
    except (linloop.LoopError, TypeError, ValueError) as e:
        raise BenchError(f"the linear loop: {e}") from None
    i_model = 0.5 * (resp["i_up_end_a"] + resp["i_dn_end_a"])
    if not abs(lp.i_pump_a / linloop.N_SLICES / i_model - 1) <= 1e-3:
        raise BenchError(f"the linear loop's slice current {lp.i_pump_a / linloop.N_SLICES:.6g} A is not the model's "
                         f"{i_model:.6g} A at cptrim {int(resp['cptrim'])}, cp {resp['vcp_end_v']:g} V")
    return lp


def lock_held(rec: rnm.Record, before: int, what: str) -> int:
    """rnm.lock_held (the edge at which the logic's lock rose before `before` and held to the run's end), its
    failure a BenchError of this bench."""
    try:
        return rnm.lock_held(rec, before, what)
    except rnm.RnmError as error:
        raise BenchError(str(error)) from None


def vco_phase_rad(rec: rnm.Record, k0: int, n: int, ratio: float) -> np.ndarray:
    """The oscillator's phase deviation (rad) at reference edges k0 .. k0+n-1 (line removed by modelfig)."""
    if k0 + n > rec.phase.size:
        raise BenchError(f"the record holds {rec.phase.size} reference edges, {k0 + n} needed")
    ph = rec.phase[k0:k0 + n]
    return 2 * np.pi * (ph - ratio * np.arange(n))


def held_middle(p: dict) -> float:
    """The control voltage that band search counts at: the middle tap (preset code 010) less its hold resistance
    times the four slices' DN current at the band search's trim code there (the channels run faster than the
    reference while the divider counts), as the model holds cp (model/vctrl_preset_rnm.sv)."""
    try:
        v_tap = float(p["preset_v_c2"])
        _, i_dn = linloop.pump_slice_at(p, BAND_SEARCH_CPTRIM, v_tap)
        return startpoint.held_tap(v_tap, float(p["preset_r_hold_ohm_c2"]), linloop.N_SLICES * i_dn)
    except (KeyError, TypeError, ValueError, linloop.LoopError, startpoint.StartError) as e:
        raise BenchError(f"the held middle tap needs preset_v_c2, its hold and the pump's DN current: {e}") from None


def tie_words(n_alpha: float, mod: int = TIE_MOD) -> tuple[int, int, int]:
    """(K, f, MOD) at step 1/4 nearest N + alpha = (K + f/MOD)/4, MOD = `mod`. BenchError outside the frequency plan."""
    if not (isinstance(n_alpha, float) and N_RANGE[0] <= n_alpha <= N_RANGE[1]):
        raise BenchError(f"N + alpha {n_alpha!r} is outside the frequency plan {N_RANGE[0]:g}..{N_RANGE[1]:.4f}")
    q = 4.0 * n_alpha
    k = int(math.floor(q))
    fr = int(round((q - k) * mod))
    if fr >= mod:
        k, fr = k + 1, 0
    return k, fr, mod


def tie_points(p: dict, bins=BINS) -> list[tuple[str, int, float]]:
    """For each (name, K, f, MOD) of `bins`: (name, b, N + alpha of the tie) where bands b and b + 1 tie at the held
    middle tap (held_middle): the frequency half way between the two bands' frequencies there, the one nearest the
    bin's N + alpha f_ref among the adjacent pairs whose tie lies within the frequency plan (N_RANGE). On the
    model's curves (linloop.pchip_at, the model's interpolant). BenchError when the curves are missing or do not rise
    from band to band at the tap, or no tie lies within the plan."""
    try:
        nv = int(p["vco_nv"])
        vv = [float(p[f"vco_vctrl_v_{i}"]) for i in range(nv)]
        curves = [[float(p[f"vco_f_hz_b{b}_{i}"]) for i in range(nv)] for b in range(16)]
        f_ref = float(p["f_ref_hz"])
        v_mid = held_middle(p)
        f_mid = [linloop.pchip_at(vv, curves[b], v_mid)[0] for b in range(16)]
    except (KeyError, TypeError, ValueError, linloop.LoopError) as e:
        raise BenchError(f"the tie points need the VCO's band curves and the middle tap: {e}") from None
    if not all(b > a for a, b in zip(f_mid, f_mid[1:])):
        raise BenchError("the bands' frequencies at the middle tap do not rise from band to band")
    ties = [(b, 0.5 * (f_mid[b] + f_mid[b + 1]) / f_ref) for b in range(15)]
    ties = [(b, n) for b, n in ties if N_RANGE[0] <= n <= N_RANGE[1]]
    if not ties:
        raise BenchError("no two adjacent bands tie at the middle tap within the frequency plan")
    out = []
    for name, k, fr, md in bins:
        target = (k + fr / md) / 4
        b, n = min(ties, key=lambda t: (abs(t[1] - target), t[0]))
        out.append((name, b, float(n)))
    return out


# Processes at a time: the measurement's decks (one ngspice thread each, each deck in its own folder) and then the
# model's runs (one Verilator process each, each with its own csv, record and log). The bench runs at every corner
# in the sign-off and again for the filter fault, where it is most of the faults check's time.
MEASURE_JOBS = 4
RUN_JOBS = MEASURE_JOBS


def main() -> int:
    header = Path(env("SIGNOFF_HEADER"))
    netlist = Path(env("SIGNOFF_NETLIST"))
    folder = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    # the VCO's other gain codes are not measured: every run keeps the logic's reset gain code (no register write
    # changes it), and model/vco_rnm.sv fails on another code with a file that holds no gain-code curves
    params = Path(measure.measure(header, netlist, folder, vdd, corner, jobs=MEASURE_JOBS, vco_gains=False))
    return figures(params, folder)


def bench_runs(folder: Path, tones: Path, ties=()) -> list[tuple[tuple[str, str], str, Path, dict]]:
    """Every model run of the bench as (key, scenario, out_csv, plusargs), the longest first (resp, then the tie
    runs, then the quantization-noise and spur runs, then cold, then the release-phase sweep's cold runs): the keys
    are ("cold", bin), ("resp", bin), ("qn", name), ("tie", "b/K/f/MOD") for each band b of each distinct tie of
    `ties` (tie_points: (bin, b, N + alpha)), run in mode 2 with the band register set to b and to b + 1 at the tie's
    register words (tie_words), and ("release", "bin/D") for each delay D (ps) of RELEASE_DELAYS_S at each bin."""
    out = []
    cycles = TONE_START + len(TONES_MHZ) * (SETTLE + MEASURE) + 10
    for name, k, fr, md in BINS:
        tag = name.replace("+", "p").replace("/", "_").replace(".", "p")
        args = {"k": k, "frac": fr, "mod": md, "quarter": 1}
        out.append((("resp", name), "resp", folder / f"resp_{tag}.csv",
                    dict(args, cycles=cycles, tones=tones, tone_start=TONE_START)))
    seen = set()
    for _, b, n in ties:
        k, fr, md = tie_words(n)
        for band in (b, b + 1):
            key = ("tie", f"{band}/{k}/{fr}/{md}")
            if key in seen:
                continue
            seen.add(key)
            out.append((key, "resp", folder / f"tie_b{band}_k{k}_f{fr}.csv",
                        {"k": k, "frac": fr, "mod": md, "quarter": 1, "mode": TRIM_ONLY_MODE, "band": band,
                         "cycles": cycles, "tones": tones, "tone_start": TONE_START}))
    for name, k, fr, md, q4 in QN_RUNS + (SPUR_RUN,):
        out.append((("qn", name), "cold", folder / f"qn_{name.replace('/', '_')}.csv",
                    {"k": k, "frac": fr, "mod": md, "quarter": q4, "cycles": QN_START + QN_CYCLES + 2}))
    for name, k, fr, md in BINS:
        tag = name.replace("+", "p").replace("/", "_").replace(".", "p")
        out.append((("cold", name), "cold", folder / f"cold_{tag}.csv",
                    {"k": k, "frac": fr, "mod": md, "quarter": 1, "cycles": COLD_CYCLES}))
    for name, k, fr, md in BINS:
        tag = name.replace("+", "p").replace("/", "_").replace(".", "p")
        for d in RELEASE_DELAYS_S:
            ps = int(round(d * 1e12))
            out.append((("release", f"{name}/{ps}"), "cold", folder / f"release_{tag}_d{ps}ps.csv",
                        {"k": k, "frac": fr, "mod": md, "quarter": 1, "cycles": COLD_CYCLES,
                         "vco_delay_s": f"{d:.6e}"}))
    return out


def run_side_by_side(exe: Path, params: Path, runs, jobs: int = RUN_JOBS, run=None) -> dict:
    """rnm.run of every (key, scenario, out_csv, plusargs) of `runs`, up to `jobs` at a time, started in the listed
    order; returns {key: figures}. A run writes only its out_csv and the .events and .log beside it
    (python/ustapll/rnm.py), so the runs must have distinct out_csv (else BenchError); each run's inputs (the
    executable, the parameter file, the plusargs) are its own or only read, so a run's figures and files do not
    depend on what runs beside it. The first failure in the listed order is raised once the runs then going have
    ended; the runs not started by then are cancelled. `run` replaces rnm.run (tests)."""
    run = run or rnm.run
    if not (isinstance(jobs, int) and jobs >= 1):
        raise BenchError(f"jobs must be a whole number >= 1, not {jobs!r}")
    keys = [r[0] for r in runs]
    if len(set(keys)) != len(keys):
        raise BenchError("two model runs with one key")
    outs = [Path(r[2]).resolve() for r in runs]
    stems = [o.with_suffix("") for o in outs]
    if len(set(stems)) != len(stems):
        raise BenchError("two model runs would write the same csv, record or log")
    from concurrent.futures import ThreadPoolExecutor
    results = {}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = [(key, pool.submit(run, exe, params, scenario, out, plusargs))
                   for key, scenario, out, plusargs in runs]
        for key, f in futures:
            results[key] = f.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def release_figures(got: dict, outs: dict, f_ref: float) -> int:
    """Step 6 of the module docstring: for each bin and ring delay, release_locked (the run's cold_start_locked)
    and release_lock_offset_ps (rnm.lock_window_offset: the largest magnitude of the mean channel offset over any
    HOLD-cycle window in which the logic's lock reads 1 throughout; not printed for a run in which the logic never
    holds lock that long, whose note says so), printed in the order of BINS and RELEASE_DELAYS_S with a note naming
    each; BenchError when a window held locked has a cycle without a defined offset. Returns the runs' assertion
    failures."""
    failures = 0
    for name, *_ in BINS:
        for d in RELEASE_DELAYS_S:
            key = ("release", f"{name}/{int(round(d * 1e12))}")
            run = got[key]
            failures += int(run["assertion_failures"])
            rec = rnm.record(outs[key])
            try:
                off, k0, windows = rnm.lock_window_offset(rec, rec.errors(f_ref, strict=False))
            except rnm.RnmError as error:
                raise BenchError(f"the release run at N + alpha = {name}, ring delayed {d * 1e9:.2f} ns: "
                                 f"{error}") from None
            on = np.flatnonzero(np.asarray(rec.lock) == 1)
            what = f"release phase at N + alpha = {name}, ring delayed {d * 1e9:.2f} ns"
            print(f"note: {what}: band {int(run['band'])}, cptrim {int(run['cptrim'])}, cal_done "
                  f"{int(run['cal_done'])}, cal_fail {int(run['cal_fail'])}, the logic's lock first at reference edge "
                  f"{int(rec.k[on[0]]) if on.size else -1} (-1: never), mean offset at the end "
                  f"{run['end_phase_error_ps']:.2f} ps, " + (f"{windows} windows of {rnm.HOLD} cycles held locked, "
                  f"the largest mean offset {off * 1e12:.2f} ps from edge {k0}" if off is not None else
                  f"no window of {rnm.HOLD} cycles held locked: no release_lock_offset_ps"))
            print(f"release_locked = {int(run['cold_start_locked'])}")
            if off is not None:
                print(f"release_lock_offset_ps = {off * 1e12:.2f}")
    return failures


def figures(params: Path, folder: Path, jobs: int = RUN_JOBS) -> int:
    """Steps 2 to 4 of the module docstring with the parameter file `params`, in `folder`; the model runs up to
    `jobs` at a time (run_side_by_side), the figures taken from them in the bench's order."""
    p = paramfile.read(params)
    f_ref = p["f_ref_hz"]
    print(f"note: model parameters {params} (corner {p['corner']}, source {p['source']})")
    if not abs(RELEASE_PHASES * RELEASE_STEP_S * f_ref - 1) <= 1e-9:
        raise BenchError(f"the release phases ({RELEASE_PHASES} x {RELEASE_STEP_S * 1e9:g} ns) do not make one "
                         f"reference period ({1e9 / f_ref:g} ns)")
    exe = rnm.build(folder / "rnm", opt=rnm.OPT_LONG_RUNS)     # runs of 4300 to 20610 cycles
    tones, _ = tones_file(folder, f_ref)
    ties = tie_points(p)
    runs = bench_runs(folder, tones, ties)
    outs = {r[0]: r[2] for r in runs}
    got = run_side_by_side(exe, params, runs, jobs)
    failures = 0
    bad_cross = []
    for name, k, fr, md in BINS:
        ratio = (k + fr / md) / 4
        cold = got[("cold", name)]
        failures += int(cold["assertion_failures"])
        resp = got[("resp", name)]
        failures += int(resp["assertion_failures"])
        rec = rnm.record(outs[("resp", name)])
        k_lock = lock_held(rec, TONE_START, f"the resp run at N + alpha = {name}")
        cold_rec = rnm.record(outs[("cold", name)])
        on = np.flatnonzero(np.asarray(cold_rec.lock) == 1)
        print(f"note: the logic's lock rose at reference edge {int(cold_rec.k[on[0]]) if on.size else -1} of the cold run "
              f"(-1: never) and {k_lock} of the resp run, held from there to its end (N + alpha = {name})")
        err = rec.errors(f_ref, strict=False)
        f, mag = response(rec, err, f_ref)
        bw, pk = modelfig.bandwidth_peaking(f, mag)
        bw_lin, pk_lin = linloop.bandwidth_peaking(linear_params(p, resp, ratio))
        diff = 100 * (bw - bw_lin) / bw_lin
        print(f"note: speed bin N + alpha = {name} ({ratio * f_ref / 1e6:.1f} MHz): band {int(cold['band'])}, "
              f"cptrim {int(cold['cptrim'])}, cal_done {int(cold['cal_done'])}, cal_fail {int(cold['cal_fail'])}")
        print(f"note: response " + ", ".join(f"{x / 1e6:g} MHz {m:+.2f} dB" for x, m in zip(f, mag)))
        print(f"cal_vctrl_v = {cold['cal_vctrl_v']:.4f}")
        print(f"cold_start_locked = {int(cold['cold_start_locked'])}")
        if "lock_time_us" in cold:
            print(f"lock_time_us = {cold['lock_time_us']:.3f}")
        else:
            print(f"note: no lock within {COLD_CYCLES} cycles at N + alpha = {name}: no lock_time_us")
        print(f"bw_mhz = {bw / 1e6:.4f}")
        print(f"peaking_db = {pk:.3f}")
        print(f"bw_linear_mhz = {bw_lin / 1e6:.4f}")
        print(f"bw_diff_pct = {diff:.2f}")
        print(f"peaking_linear_db = {pk_lin:.3f}")
        print(f"peaking_diff_db = {pk - pk_lin:.3f}")
        print(f"kvco_mhz_per_v = {resp['kvco_end_hz_per_v'] / 1e6:.2f}")
        if abs(diff) > BW_TOL_PCT or abs(pk - pk_lin) > PEAK_TOL_DB:
            bad_cross.append(name)
    for name, b, n in ties:
        k, fr, md = tie_words(n)
        ratio = (k + fr / md) / 4
        print(f"note: the tie nearest N + alpha = {name}: bands {b} and {b + 1} at N + alpha = {ratio:.6f} "
              f"(K/f/MOD {k}/{fr}/{md}, {ratio * f_ref / 1e6:.3f} MHz), each calibrated in mode {TRIM_ONLY_MODE}")
    for key in [r[0] for r in runs if r[0][0] == "tie"]:
        band, k, fr, md = (int(x) for x in key[1].split("/"))
        ratio = (k + fr / md) / 4
        resp = got[key]
        failures += int(resp["assertion_failures"])
        what = f"the tie run at band {band}, N + alpha = {ratio:.6f}"
        if int(resp["cal_fail"]) != 0 or int(resp["cal_done"]) != 1 or int(resp["band"]) != band:
            raise BenchError(f"{what}: calibration did not end at its band (band {int(resp['band'])}, cal_done "
                             f"{int(resp['cal_done'])}, cal_fail {int(resp['cal_fail'])})")
        rec = rnm.record(outs[key])
        lock_held(rec, TONE_START, what)
        f, mag = response(rec, rec.errors(f_ref, strict=False), f_ref)
        bw, pk = modelfig.bandwidth_peaking(f, mag)
        bw_lin, pk_lin = linloop.bandwidth_peaking(linear_params(p, resp, ratio))
        diff = 100 * (bw - bw_lin) / bw_lin
        print(f"note: {what}: cptrim {int(resp['cptrim'])}, vctrl at the end {resp['vctrl_end_v']:.4f} V, Kvco there "
              f"{resp['kvco_end_hz_per_v'] / 1e6:.2f} MHz/V, bandwidth {bw / 1e6:.4f} MHz (linear loop "
              f"{bw_lin / 1e6:.4f}, {diff:+.2f} %), peaking {pk:.3f} dB")
        print(f"bw_tie_mhz = {bw / 1e6:.4f}")
        if abs(diff) > BW_TOL_PCT or abs(pk - pk_lin) > PEAK_TOL_DB:
            bad_cross.append(f"{ratio:.6f} (band {band})")
    failures += release_figures(got, outs, f_ref)
    qn = {}
    for name, k, fr, md, q4 in QN_RUNS + (SPUR_RUN,):
        ratio = (k + fr / md) / (4 if q4 else 1)
        run = got[("qn", name)]
        failures += int(run["assertion_failures"])
        if run["cal_done"] != 1 or run["lock"] != 1:
            raise BenchError(f"the quantization-noise run at {name} did not calibrate and lock")
        rec = rnm.record(outs[("qn", name)])
        k_lock = lock_held(rec, QN_START, f"the quantization-noise run at {name}")
        print(f"note: the logic's lock rose at reference edge {k_lock} of the quantization-noise run at {name} and held")
        qn[name] = vco_phase_rad(rec, QN_START, QN_CYCLES, ratio)
    f1, s1 = modelfig.psd(qn["step1"], f_ref)
    f4, s4 = modelfig.psd(qn["step1/4"], f_ref)
    gain = modelfig.inband_ratio_db(f1, s1, s4, QN_F_LO, QN_F_HI)
    spur, f_spur = modelfig.largest_spur_dbc(qn["spur"], f_ref, SPUR_F_MIN)
    print(f"assertion_failures = {failures}")
    print(f"qn_inband_gain_db = {gain:.2f}")
    print(f"frac_spur_dbc = {spur:.2f}")
    print(f"note: largest spur at {f_spur / 1e6:.3f} MHz (N + alpha = 9.3, step 1/4)")
    if bad_cross:
        raise BenchError(f"the model's closed-loop response differs from the linear loop's beyond {BW_TOL_PCT} % "
                         f"(bandwidth) or {PEAK_TOL_DB} dB (peaking) at N + alpha = {', '.join(bad_cross)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, rnm.RnmError, modelfig.FigureError, paramfile.ParamFileError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
