* pfd: one tri-state phase-frequency detector slice of ustapll's vector PFD (schematic).
*
* Ports: vdd vss ref fb up upb dn dnb
*   ref  the reference after a kit inverter, shared by the four slices; fb one channel of phase_sel.
*        Both trigger on their rising edge. Input capacitance about 2.2 fF each (charge drawn over a
*        rising edge / vdd, pfd_slice_tran bench): 2.16 / 2.15 / 2.17 fF (tt/ss/ff).
*   up/upb, dn/dnb  complementary full-swing outputs for the pump's steering pairs: up high while ref
*        leads, dn high while fb leads; both high for the reset overlap.
*
* Topology. Each half is a dynamic edge-triggered state element with D = 1 (a TSPC-style pair):
*   arm stage x: MP1 (gate clk) + MP2 (gate rst) pull x high while clk is low and no reset;
*     MN1 (gate rst) clears x.
*   state node y (= upb/dnb before buffering): on clk's rising edge MN2 (gate x) + MN3 (gate clk)
*     pull y low; only the reset pulls it high again (MP4, gate rn = the active-low reset), so the
*     output lasts from the edge to the reset whatever the clock does meanwhile (full +-2 pi range,
*     frequency detection). MPK (gate q, weak 0.42/0.3) keeps y high while the output is low.
*   outputs: q = inv(y) is the internal state (to the reset NAND); out-of-phase pairs with matched
*     delay: upb = inv(q) (two inverters from y), up = inv(TG(y)) (an always-on transmission gate
*     standing in for the second inverter's delay), skew 6-13 ps.
*   reset: rn = NAND(qu, qd), rst = inv(rn). No separate delay line: the loop clock -> y -> q -> rn ->
*     rst -> x cleared -> y precharged -> output low is the overlap pulse, 152-271 ps over the
*     corners, long enough that the pump's switches settle before the difference is integrated (no
*     dead zone: charge versus offset keeps its slope through zero at every corner).
*   Dynamic nodes: x floats low after a reset while clk stays high (< 5 ns); y floats low only
*     while the output is high and clk is low (a phase error longer than half a period), held by
*     its capacitance for the few ns that lasts.
* Sizes (w/l in um; nf=1; ad=as=w*0.29 um^2, pd=ps=2*(w+0.29) um): all L = 0.15 except MPK (0.5);
*   NMOS 0.84 and PMOS 0.84 in the state elements (about 2.2 fF on each clock pin), MP4 1.68 for a
*   fast reset, output inverters 0.84/1.68 to drive the pump's switch gates (2 um PMOS, 1 um NMOS)
*   plus wire.
* Device count: 36 MOSFETs.
* Wire-load estimates: 0.5 fF on each internal node (0.2 fF on stack-internal nodes), 1 fF on rst,
* 3 fF on each output (to the pump).
*
* Figures (schematic; `build/venv/bin/python benches/pump/run_pump.py pfd --corner C`, with one cp_slice at
* 10 uA and out held at 0.9 V; offsets at the pfd pins, ref earlier positive):
*     corner  overlap (UP / DN width at 0 ps)  static offset at out 0.6 / 0.9 / 1.2 V   gain fC/ps
*     tt      193 / 211 ps                     +21.6 / +9.2 / +6.6 ps                  0.01066
*     ss      247 / 271 ps                     +19.9 / +4.3 / +8.5 ps                  0.01084
*     ff      153 / 166 ps                     +17.5 / +14.7 / +8.0 ps                 0.01030
*     (static offset = pin offset at which the net charge per cycle is zero; gain = slope over
*     +-300 ps, ideal 0.0100 fC/ps for 10 uA; slope within +-20 ps 0.0110 / 0.0118 / 0.0111, so no
*     dead zone; deviation from a straight line within 0.10 / 0.11 / 0.10 fC over +-300 ps and
*     monotonic over +-1000 ps.) up/upb skew 10.7 / 6.2 / 11.2 ps, dn/dnb 12.8 / 10.0 / 12.5 ps.
*   `build/venv/bin/python benches/pump/run_pump.py freq --corner C` (fb 10 % slow / 10 % fast): average pump
*     current +5.28 / -4.93 uA (tt), +5.27 / -4.88 uA (ss), +5.26 / -4.96 uA (ff).
.subckt pfd vdd vss ref fb up upb dn dnb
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
* ---- reset: rn = NAND of the two internal states (active-low reset of y), rst = inv(rn) clears x
XMPNU rn qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPND rn qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNNU rn qu rnm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNND rnm qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNR3 rst rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPR3 rst rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- wire-load estimates
C_w_xu xu vss 0.5f
C_w_yu yu vss 0.5f
C_w_tu tu vss 0.5f
C_w_qu qu vss 0.5f
C_w_xd xd vss 0.5f
C_w_yd yd vss 0.5f
C_w_td td vss 0.5f
C_w_qd qd vss 0.5f
C_w_rn rn vss 0.5f
C_w_rst rst vss 1f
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
