# Results by bench

The figures of every bench of one run, the clean-clone CI of commit c2f9f86 (`git clone` of the project to a folder with
../shared beside it, then `CI=true HOME=<an empty folder> bash .ci/run`, on an 8-core machine; CI's last line: 3177 s of
wall time and 22516 s (user 22185 s, system 331 s) of CPU time), the run whose verdicts and results table open the
README; "the run" below is that run. Each figure is read from the bench's own log in that run's build folder
(build/signoff/ustapll/spec/<bench>/<corner>/command.log and the other files there, and build/signoff/phase_sel/ for the
drawn block), and says whether it is from the model, the schematic or an extracted layout. Figures of other runs name
their run beside them. A figure that changes is changed here and in every copy (`git grep`). The run before it is the
clean-clone CI of commit 738f8e4; its build folder is not kept, so the run is compared against the figures this page
gave for it, not log against log. The commits between give the vector PFD's four slices one shared reset
(analog/pfd_reset.sp; failure note "PFD: one slice paired a reference edge apart from the other three"), add the pairing
bench (the project's row pairing_static_error) and the model bench's release-phase sweep (rows release_locked and
release_lock_offset: sign-off's spec now passes 26 of 26 items), give the jitter budget the shared reset's mismatch and
pump-share terms, and make the loop bench's main run wait until the model comparison can be made (failure note "Loop
bench: the main run stopped before its comparison could be made"). Against the figures this page gave for the
clean-clone CI of commit 738f8e4: the PFD's measured reset delay moved (188.0 ps at tt in that run), and with it the
model bench's bandwidth and peaking at every point, its lock times at ten of its twelve cold starts, its quantization
noise and spur, its tie runs' bandwidths and peakings, and (by at most 0.2 mV and 0.07 MHz/V) some of its control
voltages and gains at the end, while its bands and trim codes are the same at every cold start and tie run; the loop
bench's figures at lock and of its step comparison (the static phase error 32.50 / 22.98 / 11.11 ps in that run), its
main runs' lengths (at ff the run now goes on 14 cycles after the lock criterion first holds) and ngspice times and its
cold starts' lock times at tt and ff, while its codes and start are the same but for the last digits of the pre-run's
VCO, ss's start transient and ff's corrected control voltage; the jitter budget's PFD gain, its jitter at every code
(the row's 6.7936 / 6.2278 / 7.3049 ps in that run) and its sources, while its lock, trim codes, impulse sensitivity and
open-loop phase noise are the same; and the filter fault's peaking. Every figure that this page gives of the vco, pump
and flow benches, of phase_sel's sign-off, of the V2I and logic faults and of the model's other measured parameters is
the same in every digit, and so were the run's logic-bench figures (this page gives the final tree's, whose parameter
file is this run's: The logic bench, below).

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

Times in the run (each bench's folder in the build folder, from its first file's time to its last's; CI runs
phase_sel's sign-off in the background and sign-off's `-j 24` beside make test on the 8 cores, so these are wall times
under that load): loop 35.5 / 41.2 / 42.3 min at tt / ss / ff, model 34.2 / 31.9 / 34.1 min, budget 35.7 / 35.6 /
36.4 min, pairing 23.1 / 23.1 / 23.1 min, pump 4.7 / 4.3 / 3.2 min (the 90 sample folders of each corner), vco 22.6 /
20.1 min at tt, -40 / 125 C, 21.7 / 19.5 min at ss and 22.5 / 19.0 min at ff; logic 10.6 min, flow 8.5 min; sign-off's
spec check 2542 s and faults check 604 s (build/signoff-run.log); phase_sel's sign-off 33.1 min (its folder; its spec
check 1972 s and DRC 107 s, build/signoff-run-phase_sel.log).

## The loop bench

The loop bench in the run (`signoff sim signoff/ustapll.toml loop --corner C` is the same bench alone): the transistor
loop at each corner's hardest speed bin, tt at N + alpha = 9.3 (930 MHz), ss at 10 + 2/3 (1066.67 MHz, the top of the
range on the slowest VCO) and ff at 8 (800 MHz, the bottom on the fastest), from the codes that the real-number model's
cold start at that bin calibrates on the model's parameters measured in the same bench; every block as transistors
from its schematic except phase_sel, whose extracted layout is simulated; tt / ss / ff. The logic's reset ratio is
9 / 10 / 8, the modulator's pattern repeats every 5 / 9 / 1 cycles and the lock criterion's hold is 40 / 54 / 40
cycles (whole periods in each half).

- The codes: the model's cold start calibrated and locked at every corner (cal_done 1, cal_fail 0, lock 27.880 /
  24.810 / 27.600 us after the reset's release, vctrl at its end 0.8035 / 0.8285 / 1.0679 V) and left band 7 / 12 / 3,
  kvco 2 / 2 / 2 and cptrim 5 / 13 / 1, at which one pump slice's UP current is 7.552 / 12.294 / 4.999 uA.
- The start: the control voltage of the target on the band's curve 0.8033 / 0.8275 / 1.0677 V (the curve's slope
  214.3 / 142.8 / 352.8 MHz/V), corrected after the pre-run to 0.8122 / 0.8420 / 1.0778 V; the ring's rail started at
  its running value 1.1371 / 1.2069 / 1.0957 V (the operating point with the ring stopped has 1.6137 / 1.5587 / 1.6186
  V), the V2I's filter in (fbyp held at 0). The pre-run (vctrl held) ran the VCO at 928.092 / 1064.595 / 796.446 MHz,
  with a start transient (f_steady + df0 exp(-t/tau), fitted to its first edges) of -104.36 MHz and 0.827 ns at ss and
  none that the fit could see at tt and ff, and a reference path of 128.0 / 144.3 / 119.1 ps. The logic's reset
  periods and the modulator's delayed start placed the channels at -752.5 / -1562.4 / 0.0 ps, so that the start error
  planned at the first reference edge, 1250.0 / 2059.8 / 497.3 ps, left 497.5 / 497.4 / 497.3 ps.
- The main run: the lock criterion first held after 56 / 80 / 59 reference cycles; at tt and ss the main runs stopped
  there, and at ff the stop rule's comparison could not be made at cycles 59 to 72 (its notes: the transistors'
  10-cycle mean at the run's end still outside 10 % of the step), so the run stopped after 73 cycles (1372.6 / 1784.5
  / 1754.3 s of ngspice time beside the rest of the sign-off); locked 1 / 1 / 1, the VCO at 930.1308 / 1066.5452 /
  799.9858 MHz over the hold, whose halves were -26.67 / 29.02 / 3.58 ps apart (the limit 30).
- Static phase error, the row's figure (the magnitude of the transistors' settled static error): 7.66 / 2.69 / 19.04
  ps; the hold's own mean is -14.21 / -29.55 / -29.44 ps, of which the filter's slow tail, as the model from the same
  start shows it over the same cycles, is -21.87 / -26.85 / -48.48 ps; the model's settled static error 10.68 / 11.02
  / 10.43 ps.
- Reference spur -61.25 / -65.49 / -67.52 dBc (at tt and ss the spur read -63.23 / -69.14 dBc, below the method's
  floor on the same edges, so the figure there is the floor; at ff it read above its floor of -73.05 dBc and is the
  figure); power 3.917 / 4.510 / 3.615 mW at cptrim 5 / 13 / 1 (the row judges tt). The VCO's gain in the running loop
  211.7 / 146.0 / 354.5 MHz/V.
- The step response against the model from the same start (the rows' comparison, each side against its settled value):
  the step seen 571.3 / 779.2 / 448.1 ps (transistors) and 562.2 / 753.6 / 460.2 ps (model); settling 15 / 28 / 66 and
  15 / 28 / 61 cycles (0 / 0 / 7.576 %), interpolated 14.83 / 27.58 / 65.19 and 14.56 / 27.51 / 60.9 cycles (1.807 /
  0.2511 / 6.586 %); overshoot 6.371 / 16.61 / 11.57 % and 6.306 / 18 / 11.42 % (1.034 / 8.359 / 1.318 %); rms
  difference of the two 10-cycle means 3.853 / 9.63 / 3.825 ps. With each side's own hold mean as its final value
  (printed, no row): settling 16.47 / 22.64 / 21.75 and 16.19 / 22.75 / 21.73 cycles (1.654 / 0.4823 / 0.1277 %),
  overshoot 2.45 / 12.72 / 0.6794 % and 2.326 / 13.94 / 0.8007 % (5.087 / 9.534 / 17.84 %).
- The transistors' bandwidth by the step fit (printed, no row; the linear loop of the model's parameters at the start's
  trim code with the running loop's Kvco, its gain scaled to fit the step): 2.4712 / 4.5185 / 2.0955 MHz (gain factor
  1.3043 / 2.4848 / 1.0698, rms residual 9.325 / 28.448 / 1.897 ps), against the same fit to the model's run 2.5105 /
  4.7843 / 2.1045 MHz (1.3243 / 2.7203 / 1.0739, 9.238 / 29.310 / 1.640 ps) and the unscaled linear loop 1.8553 /
  2.2230 / 1.9432 MHz. At ss the 10-cycle means keep a share of the modulator's 9-cycle pattern, and the fit's
  residual is the largest there on both sides. The fit does not measure the small-signal loop
  (docs/failures/loop-step-fit-bandwidth.md); these figures compare the transistors with the model, and the loop's
  -3 dB bandwidth is the model bench's (below).

Lock transients with the model from the same start: docs/plots/lock-transient-tt.png, lock-transient-ss.png and
lock-transient-ff.png (drawn by benches/loop/plot_lock.py from the same run's waveforms and model record at each
corner, its bin and start codes in the title; schematic, phase_sel extracted).

What the loop bench does (benches/loop/loop.py's header has every step): it measures the model's parameters at the
corner as the model bench does (python/ustapll/measure.py), runs the model's cold start at the corner's bin on them
(ustapll.rnm) and takes the band, gain and trim codes at its end; it builds the co-simulated logic with those codes and
the bin's K, f and MOD as its reset values, in manual mode, its fbyp output on its kit buffer only, and starts the loop
from the state that the product is in once calibration has released it: the filter charged by `.ic` to the control
voltage of the target in the running loop, the ring's rail and the V2I's group drains at their running values, the V2I's
filter in (docs/failures/loop-bypass-at-start.md and loop-rail-start-drift.md), and the reference's first edge ahead of
the first channel edge by the bin's planned start error, which the logic's two reset periods at its reset ratio and the
modulator's delayed start bring to about +0.5 ns at every bin (design arithmetic of python/ustapll/startpoint.py;
docs/failures/loop-bins-start-and-hold.md). One pre-run with vctrl held measures the VCO in the running loop, the
reference path's delay, the first channel edge, the channels' placement and the ring's start transient. The main run
stops at the first reference cycle, from the 52nd on with the 40-cycle hold and the 66th with the 54-cycle one (the
reset periods, the hold and the comparison's 10-cycle mean), at which the lock criterion holds over its hold and the
model's comparison of the run so far can be made (the model from the same start on the running loop's VCO line so far,
benches/loop/loop.py comparison_ready; failure note "Loop bench: the main run stopped before its comparison could be
made"), or at the 110th: the hold of the verdict and the figures at lock are those of the check where it stops. The
model runs from the same start (the VCO as its gain in the running loop, read from the main run, with the ring's start
transient) for 1000 cycles. Settled static errors: the model's is the mean of its last 20 cycles; the transistors' is
their hold's mean less the share of the filter's slow tail that the model still shows over the same cycles, and its
magnitude is static_phase_error_ps. Settling (to within 10 % of the step, the first cycle from which the 10-cycle mean
stays there, and the same interpolated to a fraction of a cycle) and overshoot of the 10-cycle mean are measured against
each side's settled value and divided by the step that each side sees after the reset periods; the same with each side's
own hold mean as its final value is printed beside. The transistors' bandwidth is the linear loop of the model's
parameters at the corner (python/ustapll/linloop.py) with the running loop's Kvco, its gain scaled to fit the
transistors' 10-cycle means from the third cycle on; the same fit to the model's run checks it. Acquisition from reset
is the model's cold-start row. power_mw is the core's supply (every analog block of pll_core, clk_buf into the PHY's 100
fF included) over the hold; the logic, the reference's kit inverter and the logic's kit buffers are not in it. The run
is noiseless: no jitter figure comes from it. `make sweeps` runs the loop at the other bins and with the step's other
sign (benches/loop/README.md).

## The model bench

The model bench (`signoff sim signoff/ustapll.toml model --corner C` alone; the model around the logic, its parameters
measured at each corner from the schematic, phase_sel extracted in the delay deck): from a cold start at each speed
bin and at the jitter's bin (9.3, the registers' reset values), band search, pump trim and lock, then the closed loop
measured by tones after the calibration (the bandwidth and peaking rows), beside the model's own linear loop
(python/ustapll/linloop.py, at the run's trim code, its end's cp and Kvco); every cold start calibrated and locked:

| corner | N + alpha | band | cptrim | bandwidth (MHz) | peaking (dB) | its linear loop (MHz), measured against it | vctrl at lock (V) | lock after reset (us) | Kvco at the end (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 5 | 3 | 1.8813 | 0.720 | 1.8572, +1.30 % | 0.8431 | 27.700 | 233.62 |
| tt | 9 + 1/3 | 7 | 5 | 1.7877 | 0.765 | 1.8060, -1.01 % | 0.8198 | 27.300 | 207.33 |
| tt | 9.3 | 7 | 5 | 1.7383 | 0.778 | 1.7473, -0.52 % | 0.8035 | 27.880 | 200.60 |
| tt | 10 + 2/3 | 9 | 7 | 1.8397 | 0.751 | 1.8531, -0.72 % | 0.8467 | 26.190 | 198.91 |
| ss | 8 | 7 | 6 | 1.8661 | 0.626 | 1.8433, +1.23 % | 0.7385 | 28.980 | 153.49 |
| ss | 9 + 1/3 | 9 | 9 | 2.1698 | 0.616 | 2.1954, -1.17 % | 0.9043 | 27.510 | 164.25 |
| ss | 9.3 | 9 | 9 | 2.1706 | 0.617 | 2.1891, -0.85 % | 0.8839 | 26.900 | 163.19 |
| ss | 10 + 2/3 | 12 | 13 | 2.1344 | 0.624 | 2.1420, -0.35 % | 0.8285 | 24.580 | 140.56 |
| ff | 8 | 3 | 1 | 1.9579 | 0.825 | 1.9441, +0.71 % | 1.0679 | 27.610 | 354.64 |
| ff | 9 + 1/3 | 5 | 2 | 1.6995 | 0.894 | 1.7168, -1.00 % | 0.9265 | 26.220 | 309.19 |
| ff | 9.3 | 5 | 2 | 1.6931 | 0.896 | 1.7051, -0.70 % | 0.9156 | 26.770 | 306.19 |
| ff | 10 + 2/3 | 6 | 3 | 1.7592 | 0.878 | 1.7834, -1.36 % | 1.0823 | 27.330 | 314.18 |

After trim the bandwidth lies within 1.693..2.171 MHz at every corner and speed bin (10 of the 12 points within 1.7..2.3
MHz, ff at 9 + 1/3 and 9.3 below it) and no code is 0 or 15; at the jitter's bin it is -13.1 / +8.5 / -15.3 % from
2 MHz, not within 5 % of 2 MHz at any corner (signoff/pending, loop-design-point; failure note "pump trim: the gain
between the taps is not the gain at lock"). The in-band quantization noise at step 1 over step 1/4 15.31 / 14.81 /
12.36 dB and the largest fractional spur -49.19 / -50.77 / -46.02 dBc (at 19.995 / 19.995 / 19.995 MHz; N + alpha =
9.3, step 1/4) at tt / ss / ff.

The ties (the bench's step 5, the project's row bandwidth_tie): at each speed bin the two adjacent bands that tie at
the held middle tap nearest the bin within the frequency plan (their frequencies there half way apart from the
target), each calibrated in mode 2 at that frequency (the band from its register, then the trim, release and lock),
then the same tones; the bins 9 + 1/3 and 9.3 share their tie at every corner. The lower band of each tie locks above
the middle tap and the upper one below it, at the two ends of the range that band search can leave:

| corner | nearest the bins | N + alpha of the tie | band | cptrim | bandwidth (MHz) | peaking (dB) | its linear loop (MHz), measured against it | vctrl at the end (V) | Kvco at the end (MHz/V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 8.556532 | 5 | 4 | 2.1775 | 0.665 | 2.2248, -2.13 % | 1.0669 | 258.14 |
| tt | 8 | 8.556532 | 6 | 4 | 1.7391 | 0.781 | 1.7482, -0.52 % | 0.7727 | 207.49 |
| tt | 9 + 1/3 and 9.3 | 9.239499 | 6 | 4 | 1.9026 | 0.717 | 1.9562, -2.74 % | 1.0678 | 247.67 |
| tt | 9 + 1/3 and 9.3 | 9.239499 | 7 | 5 | 1.7250 | 0.777 | 1.7401, -0.87 % | 0.7734 | 198.58 |
| tt | 10 + 2/3 | 10.530769 | 8 | 6 | 1.9469 | 0.712 | 1.9882, -2.07 % | 1.0694 | 229.82 |
| tt | 10 + 2/3 | 10.530769 | 9 | 6 | 1.5379 | 0.850 | 1.5497, -0.76 % | 0.7745 | 183.92 |
| ss | 8 | 8.513309 | 7 | 7 | 2.2594 | 0.642 | 2.3150, -2.40 % | 1.0325 | 186.88 |
| ss | 8 | 8.513309 | 8 | 7 | 1.6623 | 0.681 | 1.6781, -0.94 % | 0.7138 | 136.01 |
| ss | 9 + 1/3 and 9.3 | 9.547985 | 9 | 9 | 2.2059 | 0.617 | 2.2579, -2.30 % | 1.0310 | 173.06 |
| ss | 9 + 1/3 and 9.3 | 9.547985 | 10 | 10 | 1.7437 | 0.663 | 1.7569, -0.75 % | 0.7111 | 125.46 |
| ss | 10 + 2/3 | 10.512210 | 11 | 12 | 2.2881 | 0.657 | 2.3331, -1.93 % | 1.0308 | 160.76 |
| ss | 10 + 2/3 | 10.512210 | 12 | 13 | 1.7946 | 0.649 | 1.7911, +0.19 % | 0.7103 | 116.22 |
| ff | 8 | 8.142125 | 3 | 1 | 1.8870 | 0.837 | 1.9254, -2.00 % | 1.1080 | 357.79 |
| ff | 8 | 8.142125 | 4 | 1 | 1.5608 | 0.959 | 1.5691, -0.52 % | 0.8313 | 297.61 |
| ff | 9 + 1/3 and 9.3 | 9.047558 | 4 | 2 | 1.9698 | 0.834 | 2.0003, -1.53 % | 1.1071 | 343.75 |
| ff | 9 + 1/3 and 9.3 | 9.047558 | 5 | 2 | 1.6135 | 0.928 | 1.6265, -0.80 % | 0.8302 | 285.54 |
| ff | 10 + 2/3 | 9.915629 | 5 | 2 | 1.6936 | 0.895 | 1.7149, -1.24 % | 1.1069 | 328.01 |
| ff | 10 + 2/3 | 9.915629 | 6 | 3 | 1.6350 | 0.921 | 1.6377, -0.17 % | 0.8293 | 270.59 |

At the ties the bandwidth lies within 1.538..2.288 MHz (tt's band 9 near 10 + 2/3 the lowest, 2.5 % above the row's 1.5
MHz; ss's band 11 near 10 + 2/3 the highest, 8.5 % below 2.5 MHz); the lower locks sit at 0.71..0.83 V, above the VCO's
knee (failure note "band search near a tie: the lower lock on the VCO's knee").

The release phases (model; the bench's step 6, the project's rows release_locked and release_lock_offset): at each of
the four bins the cold start again with the oscillator's start delayed by 0, 1.25, ..., 8.75 ns, eight delays over one
reference period (model/vco_rnm.sv, +vco_delay_s), which moves the channels' phase against the reference when the preset
releases the filter; release_locked is each run's cold_start_locked, release_lock_offset_ps the largest magnitude of the
mean channel offset over any 60-cycle window in which the logic's lock reads 1 throughout (at most 150 ps: the logic
must not flag lock away from the reference). All 32 runs locked at every corner (release_locked 1), each at its bin's
cold-start band and trim code but at ss, where 8 took cptrim 7 at three delays and 10 + 2/3 took 12 at five.
release_lock_offset_ps over the eight delays at 8 / 9 + 1/3 / 9.3 / 10 + 2/3: tt 16.79 / 15.90 / 10.84 / 14.00 ps and ff
10.56 / 13.95 / 9.09 / 9.47 ps, each the same at every delay; ss 19.13..19.22 / 11.47..11.63 / 5.64..5.84 / 11.50..11.90
ps.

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

- Pump slice (the pump bench in the run, `signoff sim signoff/ustapll.toml pump --corner C`, 30 kit mismatch samples at
  vctrl 0.6 / 0.9 / 1.2 V; schematic): UP-DN mismatch, mean +- 3 sigma, -1.764 % (ff, 1.2 V) .. +1.665 % (ff, 0.6 V)
  over the three corners.
- PFD slices' pairing (the pairing bench in the run, `signoff sim signoff/ustapll.toml pairing --corner C`,
  benches/pump/pairing.py; schematic): the four PFD slices with their shared reset, the four pump slices and the bias
  (cptrim 8) as pll_core wires them, with the loop's edges and loads and cp held at 0.9 V, started with one slice a
  reference edge behind the other three (start 3-1) or ahead of them (start 1-3). Each start's grid is 17 requested
  offsets, channel minus reference at the sources (1 ns steps at +-1.5 .. +-4.5 ns, 0.15 ns steps over -0.6 .. +0.6
  ns); each bracket where the net charge per cycle crosses zero with the restoring slope is narrowed (a middle run on
  its chord within 0.25 fC ends it) and the zero interpolated on the pin offsets. Restoring zeros, start 3-1 / 1-3:
  tt +4.3 / +4.5 ps, ss -0.6 / -0.4 ps, ff +2.2 / +2.3 ps, one a start, each in the common pairing (every slice's UP
  minus DN per cycle there +0.01 / +0.00 / +0.02 ns at tt / ss / ff). Start 3-1 left every slice paired with the
  channel edge a period later (UP for T + off on all four: the charge positive, no zero) at its offsets up to -1.5 ns
  (tt, ss) and -0.6 ns (ff) requested, and in the common pairing from the next point on; start 1-3 stayed in the
  common pairing at every point (the table of each corner: pairing_points.txt in its folder). pairing_offset_ps (the
  largest magnitude; the row pairing_static_error, at most 150 ps) 4.473 / 0.6229 / 2.349 ps; at each corner 36
  ngspice runs (34 grid points, 2 in the brackets), at most 3 side by side: 669 / 660 / 692 s of ngspice CPU, 43 to
  219 / 42 to 213 / 24 to 225 s of wall time a run and 1381 / 1384 / 1387 s for the bench.
- Model parameters at tt (python/ustapll/measure.py in the model bench of the run; phase_sel extracted in the delay
  deck, the four PFD slices and their shared reset fed alike in the PFD deck): R1 11.224 kOhm, C1 111.54 pF, C2 1.278
  pF on cp (the drawn C2 with the idle pumps' load), R3 12.480 kOhm, C3 1.336 pF on vctrl; PFD reset delay (the
  shared reset's, after the last of the five edges: model_params.txt's pfd_reset_delay_s) 322.8 ps, and 410.8 / 256.1
  ps at ss / ff; preset taps 0.782 / 0.932 / 1.081 V held through 40.1 / 42.3 / 44 ohm; ck -> lead 178.8 ps, ck ->
  channel 111.3 ps.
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

`signoff sim signoff/ustapll.toml logic` (benches/logic/run.py; the logic's RTL around the real-number model, whose
parameters are the committed tt file of benches/logic/; model). In the run that file was still the one copied from the
model bench at tt of the clean-clone CI of commit 738f8e4, before the PFD's shared reset; the commits after c2f9f86
copy it anew from this run's model bench at tt (its first lines say so), and the figures here are of the logic bench
on that file, a development run of the same command on the final tree (the run's differ only in the lock counts:
1043 / 1050 / 1045, 1030 and 1119): from a cold start at N + alpha = 8 / 9 + 1/3 / 10 + 2/3, band 5 / 7 / 9 and
cptrim 3 / 5 / 7, cal_done 2366 / 2366 / 2366 reference cycles after the restart, lock 1044 / 1050 / 1047 cycles after
cal_done (the lock detector's 1024-cycle window), vctrl over the first hold 0.8431 / 0.8198 / 0.8467 V. The case that
cannot succeed ended in cal_fail as it must, 1950 cycles after the restart (band 15). On the bench's own lead at
9 + 1/3 from cal_done: 4.0 ns before the reference's rising edge it locked 1031 cycles after cal_done and held lock on
1118 reference edges; 1000
ppm fast, 1000 ppm slow, 0.5 ns after the edge and 5.5 ns before it, it never locked (0 / 0 / 0 / 0 edges with lock),
cal_done fell 2048 / 2048 / 2048 / 2048 cycles after it (the sequencer's recalibration from ACQ), and on the model's
lead the loop locked again 1053 / 1053 / 1053 / 1053 cycles after the recalibration's cal_done. Failures 0 over the nine
cases, and 0 outputs unknown after reset in Icarus.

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
states of the cycle, of the pump, the filter and the reference's kit inverter from `.noise` of those blocks (the pump's
scaled by its share of the cycle, each slice's UP and DN running to the four slices' shared reset:
noisebudget.pump_share), the modulator's quantization noise after the four channels' averaging and the slices' mismatch
shaped by the averaging generator from the model's equations (with the shared reset, so that the UP-DN mismatch times
the overlap after the last channel edge counts), all through the one linear loop of the project
(python/ustapll/linloop.py, which the model bench, the filter's sizing and the phase-step estimate use too; its phase
margin by python-control). It is an estimate: ngspice has no periodic noise analysis, and no noisy loop is simulated.

Figures (the bench budget in the run, schematic, phase_sel extracted in the PFD deck; tt / ss / ff): the lock on band 7
/ 9 / 5 at vctrl 0.8035 / 0.8838 / 0.9157 V with Kvco 200.6 / 163.4 / 306.8 MHz/V; the PFD gain at the slices' offsets
1.0058 / 1.0080 / 1.0082; the pump's share of the cycle 0.0731 / 0.0819 / 0.0666. The pump trim: the rule's code 5 / 9 /
2, and within 2 edges of the counts the codes 4..5 / 8..10 / 2. The row's figure is the largest jitter of the codes
reached, at code 4 / 8 / 2: integrated jitter 6.9676 / 6.4423 / 7.4159 ps against the 10 ps maximum (loop 1.5128 /
2.0009 / 1.7017 MHz); at the other codes, tt 6.5191 ps at code 5 (loop 1.7235 MHz) and ss 6.1797 / 5.9553 ps at codes 9
/ 10 (loop 2.1640 / 2.3208 MHz). At the rule's code the loop has 0.797 / 0.621 / 0.971 dB of peaking and a phase margin
of 65.8 / 59.5 / 67.6 deg. The VCO's open-loop phase noise -67.59 / -67.44 / -65.96 dBc/Hz at 100 kHz, -94.79 / -94.80 /
-93.22 dBc/Hz at 1 MHz and -117.18 / -117.29 / -116.12 dBc/Hz at 10 MHz (its 1/f^3 corner near 0.9 / 1.0 / 1.0 MHz:
design arithmetic, A/f^2 + B/f^3 through these three points). By source at the row's code (rms, ps, and its share of the
band's variance): the ring 4.81 / 4.58 / 5.42 (47.7 / 50.6 / 53.4 %); the V2I 4.88 / 4.38 / 4.79 (49.0 / 46.2 / 41.8 %;
of it the resistors 2.08 / 2.03 / 1.57 ps, the filter's body and the Vctrl path's degeneration); the loop filter 0.87 /
0.81 / 1.01 (1.6 / 1.6 / 1.8 %); the quantization noise after averaging 0.70 / 0.62 / 1.16 (1.0 / 0.9 / 2.4 %); the pump
0.49 / 0.51 / 0.50; the bias 0.26 / 0.23 / 0.20; the reference's buffer 0.014 / 0.022 / 0.010 and the slices' mismatch
0.053 / 0.030 / 0.159. The ring's impulse sensitivity has an rms of 1.64 / 1.54 / 1.78 ps/fC and a mean of -1.00 / -0.93
/ -1.00 ps/fC (its flicker is up-converted through that mean; not balanced yet). Every resistor of the .noise decks is
counted (res_xhigh_po's body, which ngspice makes a noiseless behavioural source, through a noise-only copy:
python/ustapll/resnoise.py), and the bench stops when one has no noise. The ring's output stage and clk_buf are the VCO
deck's loads, not read (failure note "jitter budget at ff: ngspice's .noise gives a non-finite channel noise for the
resized output stage"). Phase noise by source at tt: docs/plots/phase-noise-tt.png (the same run).

Period and cycle-to-cycle jitter (the same budget, rms, at the row's code): 0.4695 / 0.4609 / 0.5361 ps and 0.6376 /
0.6350 / 0.6959 ps at tt / ss / ff. The DDR3 SDRAM standard (its table of clock timing) bounds a DDR3-2133 clock (1.067
GHz) to tJIT(per) within +-50 ps and tJIT(cc) at most 100 ps, DDR3-1600 (0.800 GHz) to +-70 ps and 140 ps: peak figures,
so an rms figure must be multiplied by its crest factor; at 14 times its rms (+-7 sigma of a Gaussian) the period jitter
is 7.5 ps and the cycle-to-cycle jitter 9.7 ps at ff, the worst corner, inside both bounds. These are estimates of
random device noise, not a simulation of a noisy loop.

The jitter budget's loop and the model bench's loop at the jitter's speed bin, N + alpha = 9.3, are compared in
docs/failures/budget-model-two-bandwidths.md. In the run (schematic), at the code that the model's sequencer picks
there (cptrim 5 / 9 / 2 at tt / ss / ff; the budget's rule 5 / 9 / 2): the budget's loop at the rule's code (above) is
-0.9 / -0.3 / +0.5 % from the model bench's measured bw_mhz at 9.3 (its table above, beside its own linear loop).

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

Each a patch that signoff applies to a copy of the project; its row must fail there (the faults check of the run: PASS,
3 of 3 caught; the filter fault's peaking 2.309..2.571 / 3.628..4.367 / 1.403..1.827 dB at tt / ss / ff over the four
bins of its model bench (model), the V2I fault's band overlap -56.6 / -75.6, -54.5 / -66.8 and -62.5 / -92.1 % at tt, ss
and ff, -40 / 125 C (schematic), the logic fault's bench 49 failed checks): the logic's band-search compare with the
wrong sign (tests/faults/logic_band_sign.patch, row logic_bench); the filter's R1 drawn with the 0.69 um poly cell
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
that image is of commit a47b93e, whose layout/ is that of c2f9f86: docs/plots/README.md).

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

**The transistor loop at the other bins and both steps** (two records of an earlier tree, commit 0c1a372, whose code is
that of da56492, before the preset ladder's taps moved up by 1/48 of vdd and before the PFD's shared reset; each
generated by benches/sweeps/record.py from its driver's results: docs/sweeps-loop.md, `benches/sweeps/run.py --loop-only
--jobs 7 --deadline 2026-12-22T16:40Z`, the nine runs at the + step, 14:50 to 15:36 UTC; and docs/sweeps-loop-minus.md,
`--loop-only --signs=- --jobs 7 --loop-minutes 35 --deadline 2026-12-22T17:30Z`, the twelve runs at the - step, 15:38 to
16:35 UTC; the first driver's estimate of a - run, 100 minutes from the former -1.25 ns run, kept it from starting them
before its deadline, so the second ran them). Schematic, phase_sel extracted, each run from the codes of its own model
cold start. All 21 runs locked. Their figures (the 21 runs; sign-off's three, above, on the shared reset, lie inside
every range but the static phase error's, below it at tt and ss, and the overshoot mismatch's, above it at ss): static
phase error 8.97 to 48.37 ps (limit 150), reference spur -79.97 to -48.91 dBc (limit -32), power 3.347 to 4.655 mW
(limit 20), the hold's mean error -58.63 to +83.21 ps (the + step's runs -58.63 to +20.51, the - step's +16.77 to
+83.21: the filter's zero leaves the tail of the step at the first lock). The model comparison: where both sides'
10-cycle means settled within the run, settling mismatch 0 to 16.36 % and overshoot mismatch 0.05 to 6.94 %, except tt
at 8 from the + step, whose settling reads 38 cycles on the transistors against 19 on the model (50 %) while the two
responses differ by 2.0 ps rms and the settling on each side's own hold differs by 0.30 %: the 10 % band meets the
zero's slow tail almost tangentially there. In 8 of the 21 runs (ff 10 + 2/3 at the + step; tt 9.3, 9 + 1/3 and 10 +
2/3, ss 9 + 1/3 and 10 + 2/3, ff 9.3 and 9 + 1/3 at the - step) the run stopped (at its first lock, or at ff 10 + 2/3 +
at the 110-cycle cap) before the transistors' 10-cycle mean had settled, so no settling or overshoot figure is given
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
