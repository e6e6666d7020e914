* pfd: one tri-state phase-frequency detector slice of ustapll's vector PFD (schematic). The four slices share one
* reset (analog/pfd_reset.sp), so that they always pair the same reference edge with their channels' edges.
*
* Ports: vdd vss ref fb up upb dn dnb rdyn rn rst
*   ref  the reference after a kit inverter, shared by the four slices; fb one channel of phase_sel.
*        Both trigger on their rising edge. Input capacitance about 2.1 fF each (charge drawn over a
*        rising edge / vdd, pfd_slice_tran bench): 2.12 / 2.10 / 2.17 fF (tt/ss/ff).
*   up/upb, dn/dnb  complementary full-swing outputs for the pump's steering pairs: up high from the
*        reference's edge, dn high from the channel's edge, both until the shared reset.
*   rdyn (output) this slice's ready line to the shared reset: low once both halves have fired.
*   rn, rst (inputs) the shared reset: rn active low (precharges the state nodes), rst its complement
*        (clears the arm nodes); both from pfd_reset, which asserts them once all four slices are ready.
*
* Topology. Each half is a dynamic edge-triggered state element with D = 1 (a TSPC-style pair):
*   arm stage x: MP1 (gate clk) + MP2 (gate rst) pull x high while clk is low and no reset;
*     MN1 (gate rst) clears x.
*   state node y (= upb/dnb before buffering): on clk's rising edge MN2 (gate x) + MN3 (gate clk)
*     pull y low; only the reset pulls it high again (MP4, gate rn = the active-low reset), so the
*     output lasts from the edge to the reset whatever the clock does meanwhile (full +-2 pi range,
*     frequency detection). MPK (gate q, weak 0.42/0.3) keeps y high while the output is low.
*   outputs: q = inv(y) is the internal state (to the ready NAND); out-of-phase pairs with matched
*     delay: upb = inv(q) (two inverters from y), up = inv(TG(y)) (an always-on transmission gate
*     standing in for the second inverter's delay), skew 13-18 ps.
*   ready and reset: rdyn = NAND(qu, qd); pfd_reset makes rn and rst from the four slices' rdyn. No
*     separate delay line: the last clock edge -> y -> q -> rdyn -> pfd_reset -> rn, rst -> y
*     precharged, x cleared -> outputs low is the overlap pulse, 263-442 ps over the corners with
*     the four slices alike, long enough that the pump's switches settle before the difference is
*     integrated (no dead zone: charge versus offset keeps its slope through zero at every corner).
*     A slice whose two edges come before another slice's waits with both outputs high until the
*     last edge; an edge that comes while its half is already high, or during the reset, is lost.
*   Dynamic nodes: x floats low after a reset while clk stays high (< 5 ns); y floats low only
*     while the output is high and clk is low (a phase error longer than half a period), held by
*     its capacitance for the few ns that lasts.
* Sizes (w/l in um; nf=1; ad=as=w*0.29 um^2, pd=ps=2*(w+0.29) um): all L = 0.15 except MPK (0.5);
*   NMOS 0.84 and PMOS 0.84 in the state elements (about 2.1 fF on each clock pin), MP4 1.68 for a
*   fast reset, output inverters 0.84/1.68 to drive the pump's switch gates (2 um PMOS, 1 um NMOS)
*   plus wire; the ready NAND's series NMOS 1.68 for a fast fall into pfd_reset's NOR gate.
* Device count: 34 MOSFETs.
* Wire-load estimates: 0.5 fF on each internal node and on rdyn inside the slice (0.2 fF on
* stack-internal nodes), 3 fF on each output (to the pump); the lines of rdyn, rn and rst between the
* slices and pfd_reset are in pll_core.sp.
*
* Figures (schematic; `build/venv/bin/python benches/pump/run_pump.py pfd --corner C`: four slices with their
* shared reset and pll_core's wire loads on its lines, all four fed alike; one cp_slice at 10 uA on the
* measured slice, out held at 0.9 V; offsets at the pfd pins, ref earlier positive):
*     corner  overlap (UP / DN width at 0 ps)  static offset at out 0.6 / 0.9 / 1.2 V   gain fC/ps
*     tt      329 / 346 ps                     +2.9 / -4.1 / +3.7 ps                   0.01031
*     ss      418 / 442 ps                     -8.3 / -13.5 / +5.5 ps                  0.01020
*     ff      263 / 276 ps                     +6.1 / +5.3 / +3.1 ps                   0.01005
*     (static offset = pin offset at which the net charge per cycle is zero; gain = slope over
*     +-300 ps, ideal 0.0100 fC/ps for 10 uA; slope within +-20 ps 0.0106 / 0.0101 / 0.0109, so no
*     dead zone; deviation from a straight line within 0.053 / 0.050 / 0.088 fC over +-300 ps;
*     monotonic over +-1000 ps at tt and ss, and at ff but for -10 and 0 ps, where the charge reads
*     -0.046 and -0.056 fC.) up/upb skew 16.0 / 12.9 / 15.4 ps, dn/dnb 18.3 / 17.0 / 16.9 ps.
*   `build/venv/bin/python benches/pump/run_pump.py freq --corner C` (fb 10 % slow / 10 % fast): average pump
*     current +5.31 / -4.93 uA (tt), +5.31 / -4.86 uA (ss), +5.29 / -4.95 uA (ff).
.subckt pfd vdd vss ref fb up upb dn dnb rdyn rn rst
* ---- up state element on ref: arm stage xu, state node yu (= upb before buffering)
XMP1U au ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2U xu rst au vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1U xu rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2U yu xu bu vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3U bu ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4U yu rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPKU yu qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- up: one inverter after a transmission gate; upb: two inverters (matched delay)
XMNTU tu vdd yu vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTU tu vss yu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOU up tu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPOU up tu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNQU qu yu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPQU qu yu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNBU upb qu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPBU upb qu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- dn state element on fb: arm stage xd, state node yd (= dnb before buffering)
XMP1D ad fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2D xd rst ad vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN1D xd rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2D yd xd bd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN3D bd fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4D yd rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPKD yd qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- dn: one inverter after a transmission gate; dnb: two inverters (matched delay)
XMNTD td vdd yd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTD td vss yd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNOD dn td vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPOD dn td vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNQD qd yd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPQD qd yd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNBD dnb qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPBD dnb qd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- ready: rdyn = NAND of the two internal states (low once both halves have fired), to the shared reset
XMPNU rdyn qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPND rdyn qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNNU rdyn qu rnm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNND rnm qd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- wire-load estimates
C_w_xu xu vss 0.5f
C_w_yu yu vss 0.5f
C_w_tu tu vss 0.5f
C_w_qu qu vss 0.5f
C_w_xd xd vss 0.5f
C_w_yd yd vss 0.5f
C_w_td td vss 0.5f
C_w_qd qd vss 0.5f
C_w_rdyn rdyn vss 0.5f
C_w_au au vss 0.2f
C_w_bu bu vss 0.2f
C_w_ad ad vss 0.2f
C_w_bd bd vss 0.2f
C_w_rnm rnm vss 0.2f
C_w_up up vss 3f
C_w_upb upb vss 3f
C_w_dn dn vss 3f
C_w_dnb dnb vss 3f
.ends pfd
