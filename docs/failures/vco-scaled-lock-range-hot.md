# vco: the scaled oscillator's vctrl drifts out of its window at 125 C

What failed: on the oscillator scaled by three for its noise (failure note "budget: the oscillator's own noise
keeps the jitter over 10 ps"), the temperature range of a calibrated loop (`build/venv/bin/python
benches/vco/lock_range.py --header H --netlist N --dir D --vdd 1.8`, tt, schematic; the band chosen at 27 C, its
curve measured from -40 to 125 C) no longer spans -40..125 C: 0.9333 GHz in band 6 needs vctrl 1.154 / 0.831 /
0.618 V at -40 / 27 / 100 C and below 0.6 V at 125 C (inside the 0.6..1.2 V window up to 110.6 C only); 1.0667
GHz in band 8 up to 120.3 C; 0.800 GHz in band 4 stays inside (1.179 / 0.875 / 0.627 V). On the earlier blocks
all three bins stayed inside over -40..125 C (vctrl +0.24..+0.25 V from 27 to -40 C, -0.13..-0.15 V from 27 to
125 C); now +0.32 V and -0.25 V or more. A second run of the same command (H from python/ustapll/corner_header.py
tt, N the four present leaf netlists; 540 s of one core, 9 min 6 s of wall time on a loaded machine) gave the
same figures to the digit.

The frequency at a fixed code moves more with temperature than before: band 7 at 0.9 V, tt, +13.3 % from -40 to
125 C against +9.4 % (the vco bench's tables), with Kvco nearly as before (227.6 / 190.2 MHz/V in band 7 at -40 /
125 C against 228.6 / 191.7).

## Cause: the kit's width bins of the wider ring devices

The sky130 `nfet_01v8` / `pfet_01v8` models are binned by drawn width, and each bin has its own threshold and
temperature parameters. At L = 0.15 um the earlier ring's devices and the scaled ones fall in different bins:
ring nfet 1.0 um (bin 32) -> 3.0 um (bin 24, whose lower edge is exactly 3.0 um), ring pfet 3.0 um (bin 24) ->
9.0 um (bin 8), antiphase-latch nfet 0.42 um (bin 48) -> 1.26 um (bin 32), latch pfet 1.2 um (bin 32) -> 3.6 um
(bin 24), restorer and dummy nfets 3.0 -> 9.0 um. A 3.0 um device is therefore not three 1.0 um devices to the
simulator: in an op at tt (L = 0.15 um, Vds 0.55 V) one 3.0 um nfet has Vth 0.731 V at 27 C against 0.770 V for
three 1.0 um in parallel, falls by 136 against 120 mV from -40 to 125 C, and carries 40.1 against 27.8 uA at
Vgs 0.8 V. The scaled ring was meant to be three earlier rings side by side; with these models it is a different
ring, faster per unit of current and faster when hot.

How it was isolated (all tt, schematic, kvco code 2, cptrim 8, fbyp 1; curves of band 6 and 7 at vctrl 0.6 / 0.9 /
1.2 V at -40 / 27 / 125 C, run with python/ustapll/curves.py's vco_points, the vco bench's deck and loads, on
scratch copies of the netlists with headers from python/ustapll/corner_header.py; about 75 s of one core a
variant). Frequency change from -40 to 125 C at vctrl 0.9 V, one change at a time on the scaled blocks:

    blocks                                                    band 7     band 6
    earlier blocks (commit 07e5dda)                           +9.43 %    +10.80 %
    scaled blocks (as committed)                              +13.35 %   +15.05 %
    degeneration three 60 um res_high_po_1p41 in parallel     +13.32 %   +15.01 %
    band plan 72 + 27 B (the plain scale) for 91 + 26 B       +14.12 %   +16.01 %
    ring node wire loads 1 fF for 3 fF (a0..b2)               +12.88 %   +14.52 %
    restorer outputs x1 / x2 loaded by two more NAND2 inputs  +13.38 %   +15.05 %
    the 38 core devices as three earlier-width devices each   +8.85 %    +10.10 %
      (m = 3 of 1.0/3.0 um inverters, 0.42/1.2 um latches, 3.0/1.0/0.6 um restorer, 3.0/1.0 um dummies;
       same total width, same 3 fF node loads)

The degeneration, the output latch's load and the band plan do not move it (the band plan only changes which
current a band code stands for); the node loads move it by half a point. Splitting the last row (band 6, 0.9 V,
+15.05 % on the scaled blocks): three earlier-width devices for the six ring-inverter nfets only +12.97 %, the six
ring-inverter pfets only +14.54 %, the six antiphase-latch nfets only +13.05 %, their six pfets only +14.61 %, all
twelve of those nfets +11.03 %, the six restorer devices +14.93 %, the eight dummies +15.00 %; the twelve ring
inverters +12.50 % and the other 26 devices +12.48 %. The nfets of the inverters and of the antiphase latches
carry about four of the five points.

Where it sits, ring against current (same temperatures):
- The current is not it. Bias + V2I into vring held at 1.1 V (DC op, band 7, vctrl 0.9 V): 346.75 -> 381.13 uA
  (+9.92 %) on the scaled V2I, 111.08 -> 122.20 uA (+10.01 %) on the earlier one; the band part alone (vctrl 0)
  +8.5 % on both, the Vctrl part 25.7 -> 32.8 uA against 8.8 -> 11.2 uA.
- The ring is. Each ring alone on an ideal current into vring (the same deck, V2I replaced by a current source;
  346.75 uA for the scaled ring, 115.58 uA for the earlier one, the same current per unit of width): scaled 0.9335 /
  0.9779 / 0.9834 GHz at -40 / 27 / 125 C (+5.35 %), vring 1.191 / 1.127 / 1.051 V; earlier 0.9274 / 0.9502 /
  0.9383 GHz (+1.18 %), vring 1.201 / 1.143 / 1.072 V; the scaled ring with its 38 devices as three earlier-width
  devices 0.9254 / 0.9484 / 0.9365 GHz (+1.20 %), vring as the earlier ring's. At 0.7 and 1.3 times the current:
  +10.89 / +1.88 % scaled, +4.97 / -1.29 % earlier, +5.02 / -1.28 % with the earlier widths.

So the earlier ring's fixed-current frequency barely moves over -40..125 C at these points (+1.2 %; the bias
block's header sets its temperature branch against a slowing of about 7 %, inferred from older band tables), and
the scaled ring's rises by 5.4 %. The same
models explain why the scaled ring ran faster per unit of current (0.9779 against 0.9502 GHz at 27 C at the same
current per width), which is what led to the band plan's re-centring to 91 + 26 B; the 3 fF node loads do not
(with 1 fF the ring runs faster still).

## Fix proposed (built since: section "The fix as built")

1. Build the ring's 38 core devices from the earlier design's devices, three in parallel (m = 3 of 1.0/3.0 um
   ring inverters, 0.42/1.2 um antiphase latches, 3.0/1.0/0.6 um restorer, 3.0/1.0 um dummies), the node loads
   staying 3 fF. Total width, area and current stay those of the scale, so the noise arithmetic of the scale is
   unchanged; the kit's flicker parameters (noia, ef) are the same in these bins, but the budget was not rerun.
   In layout this is three devices or three fingers of the earlier width: a 3.0 um nfet written with nf = 3 gave
   the same op current as three 1.0 um devices (27.78 uA at Vgs 0.8 V, tt, 27 C), so this ngspice bins by the
   finger width; only tt was checked (at ss / ff the kit's threshold shift scales with the total width: about
   2.5 mV apart between nf = 3 and m = 3; the ss / ff runs below used m = 3).
2. Return the band plan to the plain scale, 72 + 27 B units (mooff 72, b0..b3 27 / 54 / 108 / 216 units); the
   91 + 26 B re-centring compensated the faster ring of item 1's cause. Item 1 alone, with 91 + 26 B, keeps
   0.800 and 0.9333 GHz inside over -40..125 C (0.9333 GHz in band 6 at 1.187 / 0.968 / 0.847 V) but puts the
   27 C lock near 0.97..1.01 V, and 1.0667 GHz in band 8 leaves the window below -34.9 C (the lock-range command
   above on that netlist, 426 s of one core).

Predicted effect of items 1 and 2 together (the lock-range command on scratch copies, tt, schematic, 7 min):
- lock range: 0.800 GHz in band 5 at 1.078 / 0.827 / 0.670 V (-40 / 27 / 125 C), 0.9333 GHz in band 7 at 1.057 /
  0.798 / 0.645 V, 1.0667 GHz in band 9 at 1.071 / 0.830 / 0.695 V: all three inside over -40..125 C, as the earlier
  blocks (0.9333 GHz in band 7 at 1.044 / 0.790 / 0.640 V there). The hot end keeps 45 mV for 0.933 GHz.
  The same command with the ss header (1.71 V) and the ff header (1.89 V), calibrated at 27 C, on the same
  copies (600 / 614 s of one core): all three bins inside over -40..125 C at both; 0.9333 GHz in band 9 at 1.183 /
  0.980 / 0.901 V (ss) and in band 4 at 1.189 / 0.981 / 0.858 V (ff), so the cold end keeps only 17 / 11 mV there
  (the 27 C lock lands near 0.98 V at both). The present blocks were not run at ss or ff.
- band 7 at 0.9 V moves +9.38 % from -40 to 125 C (0.8920 -> 0.9757 GHz; +13.35 % now, +9.43 % before the scale).
- band plan at 27 C (GHz at vctrl 0.6 / 0.9 / 1.2 V): band 0 0.3312 / 0.4085 / 0.5075, band 6 0.8287 / 0.8841 /
  0.9575, band 7 0.8983 / 0.9514 / 1.0218, band 15 1.3728 / 1.4133 / 1.4678; 933 MHz in band 7 near 0.80 V (band 6
  near 0.83 V now).
- Kvco (least-squares slope over the three points): band 7 205.9 MHz/V at 27 C, 220.9 / 185.6 at -40 / 125 C
  (now, in the lock band 6 at 27 C, 220.0 MHz/V in these runs; the budget's lock slope 225.0 MHz/V). The gain
  measurement and pump trim follow Kvco, but the loop filter was sized for the earlier Kvco and the model bench
  was not rerun.
- band rows (one-change decks, not the vco bench): band 15 at 1.2 V at ss/-40 C 1.2333 GHz, 15.6 % over 1.067 GHz
  (1.2594 GHz, 18.0 %, now; 1.2357 GHz before the scale), 1.2504 GHz at ss/125 C; band 0 at 0.6 V at ff/125 C
  0.4565 GHz (row: at most 0.800), bands 0 / 1 at ff/125 C overlapping by 37.4 % of band 0's span.

Not done at the proposal: the vco bench, the jitter budget, the model and loop benches on the fixed blocks; a fix by the bias's
temperature branch instead (it would also move the pump slices' current, which comes from the same reference),
or a band re-choice over temperature (the logic recalibrates only on request). This range is not a sign-off row,
but the product claims -40..125 C.

## The fix as built

Both items as proposed (commit 681ee9b): vco_ring's 38 core devices as three devices of the earlier widths in
parallel (m = 3 of 1.0/3.0 um ring inverters, 0.42/1.2 um antiphase latches, 3.0/1.0/0.6 um restorer, 3.0/1.0 um
dummies; each instance carries one device's junction areas, which m multiplies), the ring's node loads staying
3 fF; vco_v2i's band plan 72 + 27 B units (mooff 72, b0..b3 27 / 54 / 108 / 216), everything else of the V2I as
it was (the series switches, the filter, its 270-unit capacitor). In layout each core device is three devices or
three fingers of the earlier width. Measured on the schematic:

- Lock range, the command of the first section with H from `python/ustapll/corner_header.py C` and `--vdd 1.8 /
  1.71 / 1.89` (N the four leaf netlists, calibration at 27 C; 522 / 535 / 659 s of one core, 8 min 46 s /
  9 min 2 s / 11 min 40 s of wall time at tt / ss / ff): every bin inside 0.6..1.2 V over -40..125 C at tt, ss and
  ff. vctrl at -40 / 27 / 125 C:

      corner  0.800 GHz                     0.9333 GHz                    1.0667 GHz
      tt      band 5  1.081 / 0.830 / 0.673  band 7  1.060 / 0.802 / 0.649  band 9  1.075 / 0.834 / 0.699
      ss      band 7  1.090 / 0.855 / 0.719  band 9  1.187 / 0.983 / 0.904  band 12 1.085 / 0.884 / 0.816
      ff      band 3  1.065 / 0.832 / 0.675  band 4  1.190 / 0.983 / 0.860  band 6  1.080 / 0.841 / 0.685

  The narrowest: 0.9333 GHz at tt keeps 49 mV above 0.6 V at 125 C; at ss it keeps 13 mV below 1.2 V at -40 C
  and at ff 10 mV (1.1905 V; the scratch runs had 45 / 17 / 11 mV). The measured vctrl lie 1.5 to 4.1 mV above the
  scratch runs' at every point given there. The bins whose 27 C lock lands near 0.98 V (0.9333 GHz at ss
  and ff) are the ones with little room at the cold end.
- vco bench, `signoff sim -j 1 signoff/ustapll.toml vco --corner C --out DIR` at tt, ss and ff: band_low,
  band_high and band_overlap met at all six corner-temperature points. Band 15 at 1.2 V at ss/-40 C 1.2316 GHz,
  15.4 % over 1.067 GHz (the scratch runs 1.2333 GHz, 15.6 %; 1.2590 GHz, 18.0 %, on the three-times-wide
  devices; 1.2361 GHz before the scale); band 0 at 0.6 V at ff/125 C 0.4561 GHz; worst adjacent overlap 37.1 %
  (ff/125 C, bands 14 / 15; 37.4 % for bands 0 / 1 there). Band 7 at 0.9 V at tt: 0.8911 GHz at -40 C, 0.9751 GHz
  at 125 C, +9.43 % (the scratch runs +9.38 %; +13.35 % on the three-times-wide devices, +9.43 % before the
  scale). Kvco 126.4..350.9 MHz/V over every band and point; clk_out's duty cycle 47.5..49.9 %. 3 min 35 s /
  4 min 21 s / 3 min 47 s of wall time (372 / 457 / 402 s of CPU).
- At 27 C (the bench's script by hand on the corner headers at 27 C): 0.9333 GHz in band 7 at vctrl 0.802 V with
  Kvco 206.0 MHz/V at tt (the scratch runs: band 7, 0.798 V, 205.9 MHz/V), band 9 at 0.983 V with 171.1 MHz/V at
  ss, band 4 at 0.983 V with 265.7 MHz/V at ff; every band table is in analog/vco.sp.
- The V2I's own benches at the lock-like point band 7, vctrl 0.80 V (analog/vco_v2i.sp): start-up with the bypass
  closed 2.294 us at ss/125 C, the slowest point (inside the 2.56 us BIAS phase); filter corner 1.013 kHz at tt;
  the ring current 339.7 uA at tt; the band groups' switch drops those of the earlier design (20.9 mV at 1.2 V,
  tt); the bypass's opening step at tt +769.6 ppm (gb -94.3 uV; +772.0 ppm before); the band step 7 -> 8 -> 7
  with the bypass closed (all four band bits toggle) settles to 0.1 % in 116.4 / 113.1 ns, after two or three
  periods up to 8.5 / 22.8 % fast, with the tail of the three-times-wide design (114.0 / 106.9 ns on its one-bit
  step 6 -> 7 -> 6).

What moved for the rest of the loop: at tt the bins lock one band higher than on the three-times-wide devices
(933 MHz in band 7 at 0.80 V for band 6 at 0.83 V), and Kvco at lock fell (206.0 against the budget's 225.0 MHz/V
at tt); the loop filter, the pump trim's design point and the logic bench's parameter files were sized for the
earlier figures. The jitter budget, the model bench and the loop bench were not run on these blocks here. The
ring's impulse sensitivity (its mean against its rms) was not measured on them.
