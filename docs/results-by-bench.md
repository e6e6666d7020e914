# Results by bench

The figures of every bench of one run, the clean-clone CI of commit 738f8e4 (`git clone` of the project to a folder with
../shared beside it, then `CI=true HOME=<an empty folder> bash .ci/run`, on an 8-core machine that ran nothing else but
a few short development jobs; CI's last line: 2081 s of wall time and 14797 s (user 14450 s, system 347 s) of CPU time),
the run whose verdicts and results table open the README; "the run" below is that run. Each figure is read from the
bench's own log in that run's build folder (build/signoff/ustapll/spec/<bench>/<corner>/command.log, and
build/signoff/phase_sel/ for the drawn block), and says whether it is from the model, the schematic or an extracted
layout. Figures of other runs name their run beside them. A figure that changes is changed here and in every copy
(`git grep`). The run before it is the clean-clone CI of commit da56492 (whose logs were those of the clean-clone CI of
commit 0c1a372 but for their times and paths); its build folder is not kept, so the run is compared against the figures
this page gave for it, not log against log. The commits between move the preset ladder's taps (analog/vctrl_preset.sp)
up by 1/48 of vdd, to 21/48, 25/48 and 29/48 of vdd, and add the model bench's tie runs (its step 5 and the project's
row bandwidth_tie: sign-off's spec now passes 23 of 23 items). Against the figures this page gave for the clean-clone CI
of commit da56492: the model bench's figures moved at two of its twelve cold starts (ss at 8, cptrim 6 where it was 7;
ff at 10 + 2/3, band 6 and cptrim 3 where they were 7 and 4) and in the lock time of every one, and so did its measured
preset taps and their hold resistances; the loop bench's figures at lock and of its step comparison moved slightly (the
static phase error 32.50 / 22.98 / 11.11 ps where it was 32.16 / 23.00 / 11.33 ps, the overshoot mismatch 0.5286 / 3.673
/ 5.588 % where it was 0.5823 / 3.667 / 4.761 %; its codes, its start but for ff's pre-run frequency in the last digit,
its cycle counts, its power and the model's settled static errors are the same), and so did its cold starts' lock times
and its main runs' ngspice times; the jitter budget's moved at tt, where the trim now reaches codes 4..5 and the row's
figure is at code 4 (6.7936 ps where it was 6.36 ps at code 5), and slightly at ss and ff; the logic bench's lock counts
moved by 1 to 6 cycles, and the filter fault's lowest peaking moved at ss (3.970 dB where it was 4.518 dB) and at ff
(1.466 dB where it was 1.230 dB). Every figure that this page gives of the vco, pump and flow benches and of phase_sel's
sign-off is the same in every digit, and so are the model bench's quantization noise and fractional spur, the budget's
impulse sensitivity and open-loop phase noise, the V2I fault's band overlaps and the logic fault's failed checks.

## How the benches run

Every bench simulates its own decks, at its own corner, from the sources: no bench reads another bench's outputs or an
earlier run's, and none writes a cache. At a corner the model bench, the loop bench and the jitter budget each run
their own pump, PFD, filter and delay decks, and sign-off's faults check reruns the model bench whole on its copy of
the project with the loop filter's R1 changed. To keep that affordable the decks hold only what a figure reads (each
bench's header says what it measures and why each deck is as long as it is, with its measured CPU time): the VCO
decks' static code pins are held at their levels through 1 kOhm without kit buffers, a bench that splits its VCO
points over several decks runs the scout point once, the PFD runs in one deck where its decks run one after another,
the loop bench measures the model's parameters once (the model bench's decks) and reads them for its cold start, its
start, its model run and its linear loop, the PFD and phase_sel's step decks use KLU and save only the nets they
measure (failure note "Benches shared their ngspice runs through a store"), each VCO point halts once it holds the
edges that its measurement reads, the step deck stops 4 cycles after the last lead edge that it reads, and the
real-number model and the logic bench are compiled at -O2 / -O1 (failure note "CI's CPU time above its goal").

## The loop bench

The loop bench in the run (`signoff sim signoff/ustapll.toml loop --corner C` is the same bench alone): the transistor
loop at each corner's hardest speed bin, tt at N + alpha = 9.3 (930 MHz), ss at 10 + 2/3 (1066.67 MHz, the top of the
range on the slowest VCO) and ff at 8 (800 MHz, the bottom on the fastest), from the codes that the real-number model's
cold start at that bin calibrates on the model's parameters measured in the same bench; every block as transistors
from its schematic except phase_sel, whose extracted layout is simulated; tt / ss / ff. The logic's reset ratio is
9 / 10 / 8, the modulator's pattern repeats every 5 / 9 / 1 cycles and the lock criterion's hold is 40 / 54 / 40
cycles (whole periods in each half).

- The codes: the model's cold start calibrated and locked at every corner (cal_done 1, cal_fail 0, lock 27.720 /
  24.810 / 27.550 us after the reset's release, vctrl at its end 0.8035 / 0.8285 / 1.0679 V) and left band 7 / 12 / 3,
  kvco 2 / 2 / 2 and cptrim 5 / 13 / 1, at which one pump slice's UP current is 7.552 / 12.294 / 4.999 uA.
- The start: the control voltage of the target on the band's curve 0.8033 / 0.8275 / 1.0677 V (the curve's slope
  214.3 / 142.8 / 352.8 MHz/V), corrected after the pre-run to 0.8122 / 0.8420 / 1.0777 V; the ring's rail started at
  its running value 1.1371 / 1.2069 / 1.0957 V (the operating point with the ring stopped has 1.6137 / 1.5587 / 1.6186
  V), the V2I's filter in (fbyp held at 0). The pre-run (vctrl held) ran the VCO at 928.102 / 1064.594 / 796.447 MHz,
  with a start transient (f_steady + df0 exp(-t/tau), fitted to its first edges) of -103.37 MHz and 0.827 ns at ss and
  none that the fit could see at tt and ff, and a reference path of 128.0 / 144.3 / 119.1 ps. The logic's reset
  periods and the modulator's delayed start placed the channels at -752.5 / -1562.4 / 0.0 ps, so that the start error
  planned at the first reference edge, 1250.0 / 2059.8 / 497.3 ps, left 497.5 / 497.4 / 497.3 ps.
- The main run: the lock criterion first held after 54 / 79 / 55 reference cycles, where the main runs stopped (864.8
  / 1075.1 / 887.5 s of ngspice time beside the rest of the sign-off); locked 1 / 1 / 1, the VCO at 930.1324 /
  1066.5463 / 800.1299 MHz over the hold, whose halves were -27.00 / 27.72 / -29.24 ps apart (the limit 30).
- Static phase error, the row's figure (the magnitude of the transistors' settled static error): 32.50 / 22.98 / 11.11
  ps; the hold's own mean is 14.42 / -2.98 / -10.69 ps, of which the filter's slow tail, as the model from the same
  start shows it over the same cycles, is -18.08 / -25.96 / -21.8 ps; the model's settled static error 25.63 / 26.97
  / 17.05 ps.
- Reference spur -59.38 / -63.25 / -58.05 dBc (the spur read -61.97 / -65.38 / -59.61 dBc, below the method's floor on
  the same edges at every corner, so the figure is the floor); power 3.889 / 4.483 / 3.587 mW at cptrim 5 / 13 / 1 (the
  row judges tt). The VCO's gain in the running loop 211.8 / 146.2 / 358.6 MHz/V.
- The step response against the model from the same start (the rows' comparison, each side against its settled value):
  the step seen 546 / 753.1 / 455 ps (transistors) and 547.1 / 736.9 / 453.6 ps (model); settling 14 / 28 / 17 and
  14 / 28 / 17 cycles (0 / 0 / 0 %), interpolated 13.86 / 27.58 / 16.33 and 13.87 / 27.48 / 16.8 cycles (0.02608 /
  0.3608 / 2.83 %); overshoot 6.218 / 18.89 / 8.947 % and 6.185 / 19.59 / 9.447 % (0.5286 / 3.673 / 5.588 %); rms
  difference of the two 10-cycle means 0.2567 / 6.725 / 4.614 ps. With each side's own hold mean as its final value
  (printed, no row): settling 15.17 / 23.22 / 17.77 and 15.17 / 23.08 / 18.3 cycles (0.06066 / 0.6226 / 3.004 %),
  overshoot 2.814 / 14.93 / 3.965 % and 2.788 / 15.52 / 4.427 % (0.9136 / 3.927 / 11.64 %).
- The transistors' bandwidth by the step fit (printed, no row; the linear loop of the model's parameters at the start's
  trim code with the running loop's Kvco, its gain scaled to fit the step): 2.6568 / 4.8067 / 2.4748 MHz (gain factor
  1.3313 / 2.5512 / 1.1933, rms residual 9.142 / 32.041 / 1.302 ps), against the same fit to the model's run 2.6488 /
  5.0028 / 2.3581 MHz (1.3273 / 2.7226 / 1.1426, 9.235 / 32.418 / 1.122 ps) and the unscaled linear loop 1.9617 /
  2.3785 / 2.0313 MHz. At ss the 10-cycle means keep a share of the modulator's 9-cycle pattern, and the fit's
  residual is 32 ps on both sides. The fit does not measure the small-signal loop
  (docs/failures/loop-step-fit-bandwidth.md); these figures compare the transistors with the model, and the loop's
  -3 dB bandwidth is the model bench's (below).

Lock transients with the model from the same start: docs/plots/lock-transient-tt.png, lock-transient-ss.png and
lock-transient-ff.png (drawn by benches/loop/plot_lock.py from the same run's waveforms and model record at each
corner, its bin and start codes in the title; schematic, phase_sel extracted).

What the loop bench does (benches/loop/loop.py's header has every step): it measures the model's parameters at the
corner as the model bench does (python/ustapll/measure.py), runs the model's cold start at the corner's bin on them
(ustapll.rnm) and takes the band, gain and trim codes at its end; it builds the co-simulated logic with those codes and
the bin's K, f and MOD as its reset values, in manual mode, its fbyp output on its kit buffer only, and starts the
loop from the state that the product is in once calibration has released it: the filter charged by `.ic` to the
control voltage of the target in the running loop, the ring's rail and the V2I's group drains at their running values,
the V2I's filter in (docs/failures/loop-bypass-at-start.md and loop-rail-start-drift.md), and the reference's first
edge ahead of the first channel edge by the bin's planned start error, which the logic's two reset periods at its
reset ratio and the modulator's delayed start bring to about +0.5 ns at every bin (design arithmetic of
python/ustapll/startpoint.py; docs/failures/loop-bins-start-and-hold.md). One pre-run with vctrl held measures the VCO
in the running loop, the reference path's delay, the first channel edge, the channels' placement and the ring's start
transient. The main run stops at the first reference cycle, from the 52nd on with the 40-cycle hold and the 66th with
the 54-cycle one (the reset periods, the hold and the comparison's 10-cycle mean), at which the lock criterion holds
over its hold, or at the 110th: the hold of the verdict and the figures at lock are those of that first hold. The
model runs from the same start (the VCO as its gain in the running loop, read from the main run, with the ring's start
transient) for 1000 cycles. Settled static errors: the model's is the mean of its last 20 cycles; the transistors' is
their hold's mean less the share of the filter's slow tail that the model still shows over the same cycles, and its
magnitude is static_phase_error_ps. Settling (to within 10 % of the step, the first cycle from which the 10-cycle mean
stays there, and the same interpolated to a fraction of a cycle) and overshoot of the 10-cycle mean are measured
against each side's settled value and divided by the step that each side sees after the reset periods; the same with
each side's own hold mean as its final value is printed beside. The transistors' bandwidth is the linear loop of the
model's parameters at the corner (python/ustapll/linloop.py) with the running loop's Kvco, its gain scaled to fit the
transistors' 10-cycle means from the third cycle on; the same fit to the model's run checks it. Acquisition from reset
is the model's cold-start row. power_mw is the core's supply (every analog block of pll_core, clk_buf into the PHY's
100 fF included) over the hold; the logic, the reference's kit inverter and the logic's kit buffers are not in it. The
run is noiseless: no jitter figure comes from it. `make sweeps` runs the loop at the other bins and with the step's
other sign (benches/loop/README.md).

## The model bench

The model bench (`signoff sim signoff/ustapll.toml model --corner C` alone; the model around the logic, its parameters
measured at each corner from the schematic, phase_sel extracted in the delay deck): from a cold start at each speed
bin and at the jitter's bin (9.3, the registers' reset values), band search, pump trim and lock, then the closed loop
measured by tones after the calibration (the bandwidth and peaking rows), beside the model's own linear loop
(python/ustapll/linloop.py, at the run's trim code, its end's cp and Kvco); every cold start calibrated and locked:

| corner | N + alpha | band | cptrim | bandwidth (MHz) | peaking (dB) | its linear loop (MHz), measured against it | vctrl at lock (V) | lock after reset (us) | Kvco at the end (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 5 | 3 | 2.0542 | 0.659 | 1.9617, +4.72 % | 0.8431 | 27.620 | 233.58 |
| tt | 9 + 1/3 | 7 | 5 | 1.8520 | 0.745 | 1.9081, -2.94 % | 0.8199 | 27.210 | 207.31 |
| tt | 9.3 | 7 | 5 | 1.7959 | 0.761 | 1.8465, -2.74 % | 0.8035 | 27.850 | 200.58 |
| tt | 10 + 2/3 | 9 | 7 | 1.9267 | 0.742 | 1.9577, -1.58 % | 0.8467 | 26.130 | 198.90 |
| ss | 8 | 7 | 6 | 2.0439 | 0.614 | 1.9816, +3.14 % | 0.7385 | 28.690 | 153.44 |
| ss | 9 + 1/3 | 9 | 9 | 2.2905 | 0.640 | 2.3478, -2.44 % | 0.9043 | 27.510 | 164.23 |
| ss | 9.3 | 9 | 9 | 2.2788 | 0.651 | 2.3415, -2.68 % | 0.8839 | 26.930 | 163.19 |
| ss | 10 + 2/3 | 12 | 13 | 2.2632 | 0.628 | 2.2927, -1.28 % | 0.8285 | 24.790 | 140.56 |
| ff | 8 | 3 | 1 | 2.1175 | 0.771 | 2.0060, +5.56 % | 1.0679 | 27.560 | 354.63 |
| ff | 9 + 1/3 | 5 | 2 | 1.7458 | 0.888 | 1.7708, -1.41 % | 0.9265 | 26.220 | 309.18 |
| ff | 9.3 | 5 | 2 | 1.7366 | 0.879 | 1.7587, -1.26 % | 0.9156 | 26.750 | 306.18 |
| ff | 10 + 2/3 | 6 | 3 | 1.8257 | 0.869 | 1.8399, -0.77 % | 1.0823 | 27.240 | 314.18 |

After trim the bandwidth lies within 1.74..2.29 MHz at every corner and speed bin (all 12 points within 1.7..2.3 MHz)
and no code is 0 or 15; at the jitter's bin it is 1.796 / 2.279 / 1.737 MHz
(-10.2 / +13.9 / -13.2 % from 2 MHz), not within 5 % of 2 MHz at every corner (signoff/pending, loop-design-point;
failure note "pump trim: the gain between the taps is not the gain at lock"). The in-band quantization noise at step 1
over step 1/4 14.76 / 14.68 / 15.09 dB and the largest fractional spur -48.85 / -50.23 / -45.76 dBc (at 19.995 /
19.995 / 19.995 MHz; N + alpha = 9.3, step 1/4) at tt / ss / ff.

The ties (the bench's step 5, the project's row bandwidth_tie): at each speed bin the two adjacent bands that tie at
the held middle tap nearest the bin within the frequency plan (their frequencies there half way apart from the
target), each calibrated in mode 2 at that frequency (the band from its register, then the trim, release and lock),
then the same tones; the bins 9 + 1/3 and 9.3 share their tie at every corner. The lower band of each tie locks above
the middle tap and the upper one below it, at the two ends of the range that band search can leave:

| corner | nearest the bins | N + alpha of the tie | band | cptrim | bandwidth (MHz) | peaking (dB) | its linear loop (MHz), measured against it | vctrl at the end (V) | Kvco at the end (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 8.556532 | 5 | 4 | 2.2621 | 0.659 | 2.3454, -3.55 % | 1.0669 | 258.14 |
| tt | 8 | 8.556532 | 6 | 4 | 1.7907 | 0.770 | 1.8476, -3.08 % | 0.7727 | 207.49 |
| tt | 9 + 1/3 and 9.3 | 9.239499 | 6 | 4 | 1.9836 | 0.694 | 2.0657, -3.97 % | 1.0678 | 247.67 |
| tt | 9 + 1/3 and 9.3 | 9.239499 | 7 | 5 | 1.7796 | 0.757 | 1.8390, -3.23 % | 0.7734 | 198.58 |
| tt | 10 + 2/3 | 10.530769 | 8 | 6 | 2.0425 | 0.686 | 2.0991, -2.70 % | 1.0694 | 229.82 |
| tt | 10 + 2/3 | 10.530769 | 9 | 6 | 1.5924 | 0.828 | 1.6383, -2.80 % | 0.7745 | 183.93 |
| ss | 8 | 8.513309 | 7 | 7 | 2.3614 | 0.674 | 2.4714, -4.45 % | 1.0325 | 186.88 |
| ss | 8 | 8.513309 | 8 | 7 | 1.7300 | 0.655 | 1.8090, -4.37 % | 0.7138 | 136.02 |
| ss | 9 + 1/3 and 9.3 | 9.547985 | 9 | 9 | 2.3161 | 0.657 | 2.4125, -3.99 % | 1.0310 | 173.05 |
| ss | 9 + 1/3 and 9.3 | 9.547985 | 10 | 10 | 1.8153 | 0.639 | 1.8915, -4.03 % | 0.7111 | 125.45 |
| ss | 10 + 2/3 | 10.512210 | 11 | 12 | 2.4045 | 0.704 | 2.4900, -3.43 % | 1.0306 | 160.75 |
| ss | 10 + 2/3 | 10.512210 | 12 | 13 | 1.8760 | 0.624 | 1.9265, -2.62 % | 0.7101 | 116.15 |
| ff | 8 | 8.142125 | 3 | 1 | 1.9486 | 0.838 | 1.9868, -1.92 % | 1.1080 | 357.79 |
| ff | 8 | 8.142125 | 4 | 1 | 1.5889 | 0.938 | 1.6179, -1.79 % | 0.8314 | 297.63 |
| ff | 9 + 1/3 and 9.3 | 9.047558 | 4 | 2 | 2.0334 | 0.827 | 2.0641, -1.49 % | 1.1070 | 343.73 |
| ff | 9 + 1/3 and 9.3 | 9.047558 | 5 | 2 | 1.6483 | 0.909 | 1.6770, -1.71 % | 0.8301 | 285.49 |
| ff | 10 + 2/3 | 9.915629 | 5 | 2 | 1.7561 | 0.869 | 1.7690, -0.73 % | 1.1070 | 328.02 |
| ff | 10 + 2/3 | 9.915629 | 6 | 3 | 1.6723 | 0.903 | 1.6891, -0.99 % | 0.8294 | 270.61 |

At the ties the bandwidth lies within 1.589..2.405 MHz (ff's band 4 near 8 the lowest, 5.9 % above the row's 1.5 MHz;
ss's band 11 near 10 + 2/3 the highest, 3.8 % below 2.5 MHz); the lower locks sit at 0.71..0.83 V, above the VCO's knee
(failure note "band search near a tie: the lower lock on the VCO's knee").

## The blocks

The VCO (the vco bench in the run, `signoff sim signoff/ustapll.toml vco --corner C` alone: every band at vctrl 0.6 /
0.9 / 1.2 V, gain code 2, cptrim 8, at -40 and 125 C; schematic): band_low, band_high and band_overlap met at all six
points; the top band's smallest margin over 1.067 GHz is 15.4 % (ss, -40 C, band 15 at 1.2 V 1.2316 GHz); Kvco
126.4..350.9 MHz/V over every band and point; clk_out's duty cycle 47.5..49.9 %. By point:

| corner, temperature | band 0 at 0.6 V (GHz) | band 15 at 1.2 V (GHz) | margin over 1.067 GHz | worst adjacent overlap | Kvco over the bands (MHz/V) | clk_out's duty cycle |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.2656 | 1.4387 | 34.8 % | 47.5 % | 172.8..296.4 | 48.2..49.7 % |
| tt, 125 C | 0.3581 | 1.4605 | 36.9 % | 41.7 % | 138.5..281.8 | 49.5..49.8 % |
| ss, -40 C | 0.2225 | 1.2316 | 15.4 % | 48.2 % | 152.1..253.9 | 48.2..49.5 % |
| ss, 125 C | 0.2969 | 1.2499 | 17.1 % | 44.2 % | 126.4..250.3 | 49.6..49.9 % |
| ff, -40 C | 0.3439 | 1.7278 | 61.9 % | 45.6 % | 192.2..350.9 | 47.5..49.6 % |
| ff, 125 C | 0.4561 | 1.7490 | 63.9 % | 37.1 % | 147.9..312.9 | 48.3..49.6 % |

The oscillator is sized for its noise: the ring's 38 core devices each three in parallel (m = 3) of the widths that
first met the band plan (each ring inverter three 1.0/3.0 um inverters in parallel, 3 fF on each ring node, about 0.34
mA at 933 MHz), the V2I's output units three times as many, the bands at 72 + 27 B units of the bias's reference
(analog/vco_ring.sp and analog/vco_v2i.sp give each size's reason; the earlier ring's figures are in the failure note
"budget: the oscillator's own noise keeps the jitter over 10 ps", and why the devices are three in parallel and not
three times as wide in the failure note "vco: the scaled oscillator's vctrl drifts out of its window at 125 C"). The
bench's loads are the measured ones rounded up: 100 fF on ck (80 fF of the divider's and the drawn phase selector's
clock pins with phase_sel's extracted wiring, plus 20 fF of wire between the blocks) and 60 fF plus clk_buf on ckb (45 +
15 fF), clk_buf into 100 fF (analog/vco_ring.sp). It runs with the V2I filter's bypass closed (fbyp = 1, as band
search), and each point starts the ring stopped (docs/failures/v2i-filter-bypass.md). Its static code pins are held at
their levels through 1 kOhm (python/ustapll/curves.py). Tuning curves at tt: docs/plots/tuning-tt-m40c.png and
tuning-tt-125c.png (the same run, tt at -40 and 125 C).

The band mirror's gates sit behind a low-pass filter against the bias's noise (about 10 MOhm into a 15.6 pF MOS
capacitor, corner near 1.0 kHz at tt: analog/vco_v2i.sp's header), whose bypass `fbyp` the sequencer closes from every
start or recalibration through the bias wait, band search, gain measurement and trim, and opens at FINAL, 2.56 us
before the loop is released (analog/vco_v2i.sp and analog/pll_core.sp give the sequence; in manual mode the bypass is
closed while the preset code is on).

The other blocks (each figure from the run named beside it; those not in CI are development runs of the bench named,
schematic):

- Pump slice (the pump bench in the run, `signoff sim signoff/ustapll.toml pump --corner C`, 30 kit mismatch samples
  at vctrl 0.6 / 0.9 / 1.2 V): UP-DN mismatch, mean +- 3 sigma, -1.764 % (ff, 1.2 V) .. +1.665 % (ff, 0.6 V) over the
  three corners.
- Model parameters at tt (python/ustapll/measure.py in the model bench of the run; phase_sel extracted in the delay
  deck): R1 11.224 kOhm, C1 111.54 pF, C2 1.278 pF on cp (the drawn C2 with the idle pumps' load), R3 12.480 kOhm, C3
  1.336 pF on vctrl; PFD reset delay 188.0 ps; preset taps 0.782 / 0.932 / 1.081 V held through 40.1 / 42.3 / 44
  ohm; ck -> lead 178.8 ps, ck -> channel 111.3 ps.
- Loop filter (analog/lpf.sp's header; design arithmetic of python/ustapll/loop_filter.py on the one linear loop, for the
  trim's design point Kvco0 163.7 MHz/V with 40.24 uA at N0 = 9.3): R1 11.24 kOhm, C1 111.6 pF, C2 1.276 pF on cp
  (0.781 pF drawn besides the 495 fF that cp carries), R3 12.50 kOhm, C3 1.276 pF (58 fF of V2I gate and wire besides
  the drawn one); 65 deg of phase margin at 1.885 MHz. The pump trim's DAC is 10 uA (4 + c)/12 a slice
  (analog/bias.sp), the sequencer's TrimBase 4 and TrimNum 323 (rtl/ustapll_seq.sv).
- Bias, V2I (DC, noise, bypass start-up and opening step, band steps), ck and ckb loads, the preset ladder and the
  divider: the figures and their runs are in the headers of analog/bias.sp, analog/vco_v2i.sp, analog/vco_ring.sp,
  analog/vctrl_preset.sp and in benches/div/RESULTS.md (not in CI). With the bypass closed the ring current is within
  0.1 % of its operating point 2.294 us after en at ss, 125 C, the slowest point (the BIAS phase is 2.56 us).

## The logic bench

`signoff sim signoff/ustapll.toml logic` in the run (benches/logic/run.py; the logic's RTL around the real-number
model, whose parameters are the committed tt file of benches/logic/, copied from a model bench run at tt on these
blocks, the file's first lines name it; model): from a cold start at N + alpha = 8 / 9 + 1/3 / 10 + 2/3, band 5 / 7 /
9 and cptrim 3 / 5 / 7, cal_done 2366 / 2366 / 2366 reference cycles after the restart, lock 1043 / 1050 / 1045 cycles
after cal_done (the lock detector's 1024-cycle window), vctrl over the first hold 0.8431 / 0.8198 / 0.8467 V. The case
that cannot succeed ended in cal_fail as it must, 1950 cycles after the restart (band 15). On the bench's own lead at
9 + 1/3 from cal_done: 4.0 ns before the reference's rising edge it locked 1030 cycles after cal_done and held lock on
1119 reference edges; 1000 ppm fast, 1000 ppm slow, 0.5 ns after the edge and 5.5 ns before it, it never locked (0 / 0
/ 0 / 0 edges with lock), cal_done fell 2048 / 2048 / 2048 / 2048 cycles after it (the sequencer's recalibration from
ACQ), and on the model's lead the loop locked again 1053 / 1053 / 1053 / 1053 cycles after the recalibration's
cal_done. Failures 0 over the nine cases, and 0 outputs unknown after reset in Icarus.

## Temperature (development runs, not in CI)

A loop calibrated at 27 C on the present oscillator keeps vctrl within 0.6..1.2 V from -40 to 125 C at every speed bin
at tt, ss and ff (`build/venv/bin/python benches/vco/lock_range.py --header H --netlist N --dir D --vdd V`, H from
python/ustapll/corner_header.py, schematic, development runs, not in CI); the narrowest margins are 0.933 GHz at -40 C
at ss and ff, 13 and 10 mV below 1.2 V, and 0.933 GHz at 125 C at tt, 49 mV above 0.6 V. The script takes as the
calibrated band the one whose curve puts the frequency nearest 0.9 V, not the band that the search at the ladder's
middle tap takes (0.93 V at tt since the taps moved up by 1/48 of vdd); it was not rerun after that. The recorded sweeps
(`make sweeps`) are of an earlier tree (below).

## Jitter budget (an estimate)

`make budget CORNER=C` (the bench `budget`, benches/budget/budget.py, python/ustapll/noisebudget.py with its
known-answer tests) estimates the integrated jitter from 10 kHz to 50 MHz at N + alpha = 9.3, step 1/4: the loop's
parameters measured at the corner as the model's measurement takes them, the lock's control voltage and Kvco on the
model's own interpolant through the lock band's curve at 0.1 V steps, the ring's impulse sensitivity from charge kicks
spread over one period in one transient, the device noise of the ring, the V2I and the bias from `.noise` at frozen
states of the cycle, of the pump, the filter and the reference's kit inverter from `.noise` of those blocks, the
modulator's quantization noise after the four channels' averaging and the slices' mismatch shaped by the averaging
generator from the model's equations, all through the one linear loop of the project (python/ustapll/linloop.py, which
the model bench, the filter's sizing and the phase-step estimate use too; its phase margin by python-control). It is
an estimate: ngspice has no periodic noise analysis, and no noisy loop is simulated.

Figures (the bench budget in the run, schematic, phase_sel extracted in the PFD deck; tt / ss / ff): the lock on band 7
/ 9 / 5 at vctrl 0.8035 / 0.8838 / 0.9157 V with Kvco 200.6 / 163.4 / 306.8 MHz/V; the PFD gain at the slices' offsets
1.0483 / 1.0715 / 1.0329. The pump trim: the rule's code 5 / 9 / 2, and within 2 edges of the counts the codes 4..5 /
8..10 / 2. The jitter at each code reached: tt 6.7936 / 6.3629 ps at codes 4 / 5 (loop 1.5846 / 1.8051 MHz); ss 6.2278 /
5.9816 / 5.7719 ps at codes 8 / 9 / 10 (loop 2.1263 / 2.2947 / 2.4559 MHz); ff 7.3049 ps at code 2 (loop 1.7478 MHz);
the row's figure is the largest, at code 4 / 8 / 2: integrated jitter 6.7936 / 6.2278 / 7.3049 ps against the 10 ps
maximum. At the rule's code the loop has 0.775 / 0.641 / 0.955 dB of peaking and a phase margin of 65.4 / 58.4 / 67.5
deg. The VCO's open-loop phase noise -67.59 / -67.44 / -65.96 dBc/Hz at 100 kHz, -94.79 / -94.80 / -93.22 dBc/Hz at 1
MHz and -117.18 / -117.29 / -116.12 dBc/Hz at 10 MHz (its 1/f^3 corner near 0.9 / 1.0 / 1.0 MHz: design arithmetic,
A/f^2 + B/f^3 through these three points). By source at the row's code (rms, ps, and its share of the band's variance):
the ring 4.69 / 4.42 / 5.33 (47.6 / 50.3 / 53.2 %); the V2I 4.77 / 4.25 / 4.73 (49.3 / 46.5 / 42.0 %; of it the
resistors 2.00 / 1.92 / 1.54 ps, the filter's body and the Vctrl path's degeneration); the loop filter 0.86 / 0.79 /
1.00 (1.6 / 1.6 / 1.9 %); the quantization noise after averaging 0.73 / 0.66 / 1.19 (1.2 / 1.1 / 2.6 %); the pump 0.34 /
0.35 / 0.35; the bias 0.25 / 0.21 / 0.19; the reference's buffer 0.014 / 0.022 / 0.010 and the slices' mismatch 0.015 /
0.006 / 0.063. The ring's impulse sensitivity has an rms of 1.64 / 1.54 / 1.78 ps/fC and a mean of -1.00 / -0.93 / -1.00
ps/fC (its flicker is up-converted through that mean; not balanced yet). Every resistor of the .noise decks is counted
(res_xhigh_po's body, which ngspice makes a noiseless behavioural source, through a noise-only copy:
python/ustapll/resnoise.py), and the bench stops when one has no noise. The ring's output stage and clk_buf are the VCO
deck's loads, not read (failure note "jitter budget at ff: ngspice's .noise gives a non-finite channel noise for the
resized output stage"). Phase noise by source at tt: docs/plots/phase-noise-tt.png (the same run).

Period and cycle-to-cycle jitter (the same budget, rms, at the row's code): 0.4706 / 0.4617 / 0.5376 ps and 0.6377 /
0.6351 / 0.6959 ps at tt / ss / ff. The DDR3 SDRAM standard (its table of clock timing) bounds a DDR3-2133 clock (1.067
GHz) to tJIT(per) within +-50 ps and tJIT(cc) at most 100 ps, DDR3-1600 (0.800 GHz) to +-70 ps and 140 ps: peak figures,
so an rms figure must be multiplied by its crest factor; at 14 times its rms (+-7 sigma of a Gaussian) the period jitter
is 7.5 ps and the cycle-to-cycle jitter 9.7 ps at ff, the worst corner, inside both bounds. These are estimates of
random device noise, not a simulation of a noisy loop.

The jitter budget's loop and the model bench's loop at the jitter's speed bin, N + alpha = 9.3, are compared in
docs/failures/budget-model-two-bandwidths.md. In the run (schematic), at the code that the model's sequencer picks
there (cptrim 5 / 9 / 2 at tt / ss / ff; the budget's rule 5 / 9 / 2): the budget's loop 1.8051 / 2.2947 / 1.7478 MHz
(its PFD gain at the slices' offsets 1.0483 / 1.0715 / 1.0329), the model bench's measured bw_mhz 1.7959 / 2.2788 /
1.7366 MHz (the budget +0.5 / +0.7 / +0.6 % from it) and its own linear loop 1.8465 / 2.3415 / 1.7587 MHz.

## The logic through the OpenROAD flow

`make flow` (flow/run.sh, flow/config.mk, flow/constraint.sdc) takes ustapll_logic through the stock flow of
`$FLOW_HOME` on sky130hd: synthesis, floorplan, placement, clock tree, routing and the final report, timed at three of
the kit's Liberty views in one session, ss_n40C_1v60 and ss_100C_1v60 (the slow end, cold and hot) and ff_n40C_1v95
(the fast end), with a 5 % derate, a hold margin of 0.10 ns and a setup margin of 0.05 ns. The constraints name both
clocks, clk_ref (10 ns, the whole reference domain on its falling edge) and clk_div (2.25 ns in the flow, below the
fastest lead of any calibration at any corner), the reference on its three pins and the lead on its two (clk_ref_b,
clk_ref_p and clk_div_b without a clock tree: flow/cts_pre.tcl; their pins and sel's outputs side by side on the top
edge, flow/io.tcl, and their five loads, the phase sample and sel's four flops, moved under them before detailed
placement, flow/dp_pre.tcl), and give the ports their budgets (register port, ratio and sel against the divider's and
phase selector's window, the analog codes, the status outputs, the reset's release). flow/corners.tcl then times each
corner on its own (the slow corners also at their own oscillator's fastest lead, 3.20 ns), and flow/power.tcl reports
the routed logic's power at the top speed bin, locked with the activity of a zero-delay simulation of the routed netlist
(flow/activity/tb_power.sv), and locked and calibrating with the tool's default activity. The sequencer's 214 flops
and the register block's 90 take the inverted reference through the kit's clock gate (rtl/ustapll_cg.sv,
sky130_fd_sc_hd__dlclkp_2), closed in the sequencer's idle states and while no register write lands; the clock tree
synthesis builds a tree under each gate, and the default activity counts every gate as open.
python/ustapll/flowreport.py reads the flow's own reports (tests/test_flowreport.py).

Figures (routed and extracted logic; the flow bench of the run, the RTL in rtl/; ss_n40C_1v60 / ss_100C_1v60 /
ff_n40C_1v95): setup slack 0.0532 / 0.2631 / 0.3626 ns, each at its corner's own lead (the worst, 0.0532 ns at
ss_n40C_1v60, the output ratio[3] from its rising-edge flop u_dwa.ratio[3], whose clock comes 3.865 ns after the
reference's edge through clk_ref's tree; the lock detector's phase sample, from clk_ref_p to u_lock.ph_meta_q, has
0.190 ns of its 0.5 ns bound there: flow/corners.tcl's report timing_corners.rpt of the same run), hold slack 0.1436 /
0.1399 / 0.0539 ns (the worst, 0.0539 ns at ff_n40C_1v95, from the sequencer's u_seq.hold_o to u_dwa.f_a_q[3]); the
flow's own figures at 2.25 ns on every corner 0.053213 / 0.0538622 ns; 0 violations after detailed routing; 2743
cells synthesised, 4062 routed, cell area 33106.8 um^2 in a core of 78999.5 um^2. Power: report_power at the
constraints' clocks 6.3 / 6.45 / 9.39 mW; at the top speed bin (flow/power.tcl) locked with the simulated activity
1.71 / 1.78 / 2.55 mW, with the tool's default activity locked 4.97 / 5.09 / 7.42 mW and calibrating 5.1 / 5.23 /
7.62 mW. The logic's power is not in the analog core's power row. The story of the slow corner and the re-architected logic:
docs/failures/flow-logic-slow-corner.md and seq-carry-chains-slow-corner.md; the pins' placement and the gates'
enable: failure notes "flow: the untreed pins left to the pin placer" and "rtl: the sequencer's clock gate latched its
enable half a cycle early".

## Planted faults

Each a patch that signoff applies to a copy of the project; its row must fail there (the faults check of the run:
PASS, 3 of 3 caught; the filter fault's peaking 2.416..2.917 / 3.970..4.670 / 1.466..2.088 dB at tt / ss / ff over the
four bins of its model bench, the V2I fault's band overlap -56.6 / -75.6, -54.5 / -66.8 and -62.5 / -92.1 % at tt, ss
and ff, -40 / 125 C, the logic fault's bench 49 failed checks): the logic's band-search compare with the wrong sign
(tests/faults/logic_band_sign.patch, row logic_bench); the filter's R1 drawn with the 0.69 um poly cell
(circuit_lpf_r1_width, row peaking of the model); the V2I's band-3 group with band 2's unit count
(circuit_v2i_band3_units, row band_overlap of the vco bench, whose overlap is the intersection of two bands' ranges so
that a band below its lower neighbour reads negative); in the layout, channel 1's lag track run on into sel1's
(layout_lag_sel_short, LVS of phase_sel).

## The drawn block: phase_sel

phase_sel (the lead and lag flops, the four multiplexing retiming flops and the ckb dummy load) is drawn by one Magic
script, layout/phase_sel.tcl, from the kit's device generators and hand-written wiring (`make layout-cell`; its
floorplan, matched paths, shielding, wells and taps are in the script's header). Its configuration
signoff/phase_sel.toml (kind analog) holds DRC in the kit's KLayout deck and in Magic's full rules, LVS against
analog/phase_sel.sp, C-only extraction, the bench step (benches/phase_sel/step.sp) and the layout fault. In
signoff/ustapll.toml the cell carries its layout, so that every bench that holds phase_sel (the loop bench, the model
bench's delay deck, the jitter budget's PFD deck) simulates the extracted netlist at every corner.

Figures of `signoff run signoff/phase_sel.toml` in the run (extracted layout): DRC no violation (signoff's DRC check
runs no antenna rules, its note says so, and density rules only on cells marked for them), LVS and the planted layout
fault caught by LVS; area 1458.1 um^2 and 242.9 fF of wiring capacitance (its report's figures; on the nets, each
capacitor of the extracted netlist build/signoff/phase_sel/netlists/phase_sel.spice counted on every net it touches:
ck 28.1 fF, ckb 4.6 fF, lead 26.5 fF, lag 22.4 fF, each channel output 1.68 fF); lag step error at 1.25 GHz, at -40 /
125 C: tt 2.65 / 2.07, ss 3.49 / 2.77, ff 1.93 / 1.57 ps (limit 5 ps; mismatch not simulated); ck -> channel rising tt
104.6 / 102.8, ss 140.4 / 132.0, ff 83.4 / 85.2 ps. The failure notes of its drawing:
docs/failures/phase_sel-lead-late.md, phase_sel-clock-load-pattern.md and layout-ckb-via-enclosure.md. Layout:
docs/plots/layout-phase_sel.png (`make layout-png`, rendered from the GDS that Magic writes, which is not committed;
that image is of commit a47b93e, whose layout/ is that of 738f8e4: docs/plots/README.md).

## Sweeps (not in CI)

`make sweeps` (benches/sweeps/run.py; benches/sweeps/record.py writes docs/sweeps.md, generated, with its command and
dates): the model around the logic at every speed bin over tt / ss / ff, 1.71 / 1.80 / 1.89 V and -40 / 27 / 125 C,
each point's blocks measured as transistors first; the codes calibrated at 27 C held at -40 and 125 C; the transistor
loop (benches/loop/loop.py) at tt, ss and ff at every speed bin, N + alpha = 8, 9 + 1/3, 9.3 and 10 + 2/3,
with the step that the loop sees after the logic's reset periods at +0.497 ns (the bench's own) and at -0.497 ns,
but for the run that sign-off's loop bench makes at each corner (tt 9.3, ss 10 + 2/3, ff 8, at the + step): 21 runs, the other outer
bins first and the other sign last, each with its corner's header from the kit
(checked against the header that signoff writes at that corner) and the start codes that the bench takes from the
model's cold start. `--loop-only` runs the loop part alone, and `--corners`, `--bins` and `--signs` choose runs for a
development run. The record lists every point and run with its result, failures and runs not made included.

**The transistor loop at the other bins and both steps** (two records of an earlier tree, commit 0c1a372, whose code
is that of da56492, before the preset ladder's taps moved up by 1/48 of vdd; each generated by
benches/sweeps/record.py from its driver's results: docs/sweeps-loop.md, `benches/sweeps/run.py
--loop-only --jobs 7 --deadline 2026-12-22T16:40Z`, the nine runs at the + step, 14:50 to 15:36 UTC; and
docs/sweeps-loop-minus.md, `--loop-only --signs=- --jobs 7 --loop-minutes 35 --deadline 2026-12-22T17:30Z`, the twelve
runs at the - step, 15:38 to 16:35 UTC; the first driver's estimate of a - run, 100 minutes from the former -1.25 ns
run, kept it from starting them before its deadline, so the second ran them). Schematic, phase_sel extracted, each
run from the codes of its own model cold start. All 21 runs locked. Their figures (the 21 runs; sign-off's three, above, lie
inside every range): static phase error 8.97 to 48.37 ps
(limit 150), reference spur -79.97 to -48.91 dBc (limit -32), power 3.347 to 4.655 mW (limit 20), the hold's mean
error -58.63 to +83.21 ps (the + step's runs -58.63 to +20.51, the - step's +16.77 to +83.21: the filter's zero
leaves the tail of the step at the first lock). The model comparison: where both sides' 10-cycle means settled
within the run, settling mismatch 0 to 16.36 % and overshoot mismatch 0.05 to 6.94 %, except tt at 8 from the + step,
whose settling reads 38 cycles on the transistors against 19 on the model (50 %) while the two responses differ by
2.0 ps rms and the settling on each side's own hold differs by 0.30 %: the 10 % band meets the zero's slow tail
almost tangentially there. In 8 of the 21 runs (ff 10 + 2/3 at the + step; tt 9.3, 9 + 1/3 and 10 + 2/3, ss 9 + 1/3
and 10 + 2/3, ff 9.3 and 9 + 1/3 at the - step) the run stopped (at its first lock, or at ff 10 + 2/3 + at the
110-cycle cap) before the transistors' 10-cycle mean had settled, so no settling or overshoot figure is given
(signoff/pending, loop-sweeps-comparison).

The model sweeps' record (docs/sweeps.md) is of an earlier tree, not of this commit: `make sweeps` on commit dc6d5d9, run
2026-12-19 23:28 to 2026-12-20 03:35 UTC (held for a sign-off run in between), the model around that commit's logic
(before the sequencer's fbyp output and its present trim constant) and each point's blocks measured from that commit's
schematic (before the V2I's band-gate filter, the loop filter's resizes, the oscillator's scaling, the widened trim
and the VCO's present clock loads) with phase_sel extracted. Of the 27 points, 26 were measured; ss 1.71 V -40 C
failed its measurement (the filter deck read the idle pumps' load on cp as not a capacitance). Of their 78 cold
starts, every one calibrated (cal_done, no cal_fail); 76 locked within 4000 reference cycles, and ff 1.89 V 125 C and
ff 1.71 V 27 C at N + alpha = 9 + 1/3 did not. Model assertions fired in 7 of the 78: the pump's compliance bracket,
cp below 0.6 V in acquisition (docs/failures/model-acquisition-cp-below-compliance.md). The codes calibrated at 27 C
and held at -40 and 125 C: 51 runs, 21 ok (locked, vctrl within 0.6..1.2 V, no assertion); vctrl left the window at
-40 C with 1.89 V at tt and ss (up to 1.241 V), ff 1.71 V held at 125 C lost lock at 9 + 1/3, and most of the others
fired the same compliance bracket in their re-acquisition. The transistor loop at tt from -1.25 ns did not lock within
110 cycles (hold mean +277 ps, still settling; the model from the same start settles in 32 cycles against the
transistors' 33). The transistor loop at the other two speed bins was not run: the logic's K, f and MOD reset values
were not parameters then; the driver runs every bin now, and those runs are not yet recorded. These are findings of that record, not rows of the sign-off; the sweeps were not run on this
commit.
