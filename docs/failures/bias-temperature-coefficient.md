# bias: output current rises by 57 % over -40..125 C

What failed: the beta-multiplier bias gave ib_cp (cptrim 8) 8.1 uA at -40 C and 12.7 uA at 125 C (tt, bias DC
deck with .temp changed, schematic). The VCO's band current follows it: band 5 at vctrl 0.9 V ran at 0.742 /
0.926 / 1.084 GHz at -40 / 27 / 125 C, so a loop calibrated at 27 C left the 0.6..1.2 V window near -5 C and
70 C; at ss/-40 C the pump trim reached only 9.54 uA at cptrim 15 (10 uA needed).

Cause: I = 2 (1 - 1/sqrt(4))^2 / (K'n (W/L) R^2) rises as the mobility falls (about T^1.5), and the kit's
res_high_po has a small positive temperature coefficient (+0.05 %/K), which does not take it back.

Fix: a second, falling current is added into the DAC's reference branch: I_c = Vgs(mca) / R_c, with mca (nfet
40/0.5 um) in weak inversion at 1.25 uA, R_c res_high_po_1p41 of l = 300 um, and a PMOS mirror (mpc/mpd); the
core's copy into the reference branch (m5) is cut from 24 to 11.8 um. About 4.3 uA rising and 5.8 uA falling
give 10.06 uA at tt/27 C and +5.6 % from -40 to 125 C (chosen so, as the ring at a fixed current slows by
about 7 % over that range).

Attempts (bias alone, op at -40, -5, 27, 70, 125 C, pump pins at 1.0 V, ib_v2i pin at 0.7 V, schematic):
- mca 4/1 um at 2.5 uA (moderate inversion): its Vgs did not fall with temperature (overdrive and mobility),
  the added current stayed at 8.1..8.9 uA and the total went 12.1 -> 13.9 -> 14.5 uA (tt).
- mca 40/0.5 um at 1.25 uA with pfet_01v8 for the mirror diode mpc and mcb 2/0.5 um: flat at tt, but at
  ss/-40 C the diode needs 1.24 V of source-gate voltage, so mcb's drain sat 10 mV above its source (triode)
  and the current fell to 7.62 uA (8.35 uA at -5 C). Now mpc and mpd are pfet_01v8_lvt and mcb 8/0.5 um:
  ss reads 8.60 / 8.75 / 8.90 uA at -40 / 27 / 125 C.
A threshold-referenced core in place of the beta multiplier had been tried before and settled in its
degenerate state (failure note "vco: band range too narrow for the temperature extremes"); here the added branch takes its drain current
from the running core (mpa on vbp) and has no zero-current state while the core runs.
