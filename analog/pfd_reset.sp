* pfd_reset: the one reset of ustapll's vector PFD, shared by its four slices (schematic).
*
* Ports: vdd vss rdyn0 rdyn1 rdyn2 rdyn3 rn rst
*   rdyn0..3  each slice's ready line (analog/pfd.sp): low once both halves of that slice have fired.
*   rn        the active-low reset of every slice's state nodes (gate of each slice's MP4U/MP4D).
*   rst       its complement, which clears every slice's arm nodes (MN1U/MN1D, MP2U/MP2D).
*
* Function. rn falls, and rst rises, only when all four slices are ready: every slice's UP and DN stay high until
*   the last of the five edges (the reference and the four channels) has come, and then all eight outputs fall
*   together. So the four slices take every reference edge together, and a slice left a reference edge apart from
*   the others by a cycle slip does not stay so: its pulse ends at its channel's next edge, the reset follows that
*   edge by the reset delay, and the other slices, ready and waiting for it, lose their own channel edges that come
*   before it, so that they take the next reference edge with the same channel edges as the odd slice (with a reset
*   of its own, one slice could pair reference edge k with its channel's edge k + 1 while the other three paired it
*   with edge k: three slices pumping DN for a quarter period and one UP for three quarters is a restoring balance
*   a quarter period off, which a loop holds as lock). A channel edge that comes more than the reset delay after the
*   odd slice's keeps its slice's pairing for that cycle; in the loop the averaging generator moves the lag edge,
*   one VCO period after the lead, from channel to channel every cycle, and with every channel on the lead edge
*   the four come within the multiplexers' skew, so the odd slice's edge is not the first of its group by more
*   than the reset delay cycle after cycle and the four end paired alike. Each slice still makes its
*   own tri-state pulse: its charge per cycle is I_up (t_rst - t_ref) - I_dn (t_rst - t_ch), the difference of its
*   two edges times the slice current plus the UP/DN mismatch times the time from its own later edge to the reset.
*   The reset is self-timed: rn releases two gate delays after the first slice's ready line rises again (its state
*   has fallen); every slice's state node has then been pulled past its inverter's threshold, and its keeper (MPK)
*   holds it high.
*
* Topology: a = NOR2(rdyn0, rdyn1), b = NOR2(rdyn2, rdyn3), rn = NAND2(a, b), rst = INV(rn). Two levels of
*   two-input gates rather than a four-input NOR (four PMOS in series) or an eight-input AND of the states.
* Sizes (w/l in um, all L = 0.15, nf = 1; ad = as = w * 0.29 um^2, pd = ps = 2 (w + 0.29) um), design arithmetic:
*   The critical edges are the reset's assertion: rdyn falling -> a, b rising (the NOR2's two PMOS in series,
*   2.52 each, pulling up about 6 fF: the NAND2's gate and the wire) -> rn falling (the NAND2's two NMOS in series,
*   2.52 each, pulling down the four slices' MP4U and MP4D gates, eight PMOS of 1.68 x 0.15, about 16 fF, the rst
*   inverter's input and the rn wire) -> rst rising (PMOS 3.36, NMOS 1.68: eight arm stages' MN1 and MP2 gates of
*   0.84 x 0.15, about 13 fF, and the rst wire). The NOR2's NMOS (0.84) and the NAND2's PMOS (1.68) only release
*   the reset. Each stage's output swings rail to rail into a few to about 20 fF with an effective drive of a
*   0.84 to 1.68 um device, a few tens of ps a stage.
* Device count: 14 MOSFETs.
* Figures (schematic; `build/venv/bin/python benches/pump/run_pump.py pfd --corner C`, four slices fed alike with this
*   reset and pll_core's wire loads on its lines): UP / DN overlap at zero offset 329 / 346 ps (tt), 418 / 442 ps (ss),
*   263 / 276 ps (ff), from the last edge to the outputs' fall. The slices' own figures are in analog/pfd.sp.
* Wire-load estimates: 0.5 fF on a and b, 0.2 fF on each series node. The lines to the slices (rdyn0..3, rn, rst)
*   are wires between blocks, in pll_core.sp.
.subckt pfd_reset vdd vss rdyn0 rdyn1 rdyn2 rdyn3 rn rst
* ---- a = NOR2(rdyn0, rdyn1)
XMPA1 pa rdyn0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPA2 a rdyn1 pa vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNA1 a rdyn0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA2 a rdyn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- b = NOR2(rdyn2, rdyn3)
XMPB1 pb rdyn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPB2 b rdyn3 pb vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNB1 b rdyn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB2 b rdyn3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- rn = NAND2(a, b): low while every slice is ready
XMPR1 rn a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPR2 rn b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNR1 rn a nr vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNR2 nr b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* ---- rst = INV(rn)
XMPS rst rn vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.30 ps=7.30
XMNS rst rn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- wire-load estimates
C_w_a a vss 0.5f
C_w_b b vss 0.5f
C_w_pa pa vss 0.2f
C_w_pb pb vss 0.2f
C_w_nr nr vss 0.2f
.ends pfd_reset
