* vco_ring: three-stage pseudo-differential (cross-coupled) ring on the starved rail vring,
* with a level-restoring output stage that makes complementary full-swing ck / ckb (0..vdd).
*
* Ports: vdd vss vring ck ckb
*   vring  starved supply of the ring inverters; vco_v2i sources the current into it (the ring is
*          its only load, so the current sets the rail voltage and the frequency).
*   ck     full-swing clock; rises at the falling edge of ring node a2. Designed for 40 fF load
*          (divider input + phase selector, estimate incl. wire).
*   ckb    complement of ck; designed for clk_buf's input plus 25 fF (phase selector, estimate).
*
* Topology
*   Ring A: a0 -> a1 -> a2 -> a0 and ring B: b0 -> b1 -> b2 -> b0, each three inverters between vring
*   and vss (PMOS bulk on vring, its own n-well). At every position a pair of weaker back-to-back
*   inverters (xab/xba) ties a_i and b_i into opposite states, so the two rings run in antiphase.
*   Level restorer on a2/b2: NMOS pull-down (lsn*) plus a PMOS from vdd gated by the same ring node
*   (lsi*), with a weak cross-coupled PMOS pair (lsp*) that finishes the pull-up and shuts the PMOS
*   off when the ring node sits at vring < vdd. Dummy gate loads (dm*, dp*) of the same size sit on
*   a0, a1, b0, b1 so that all six ring nodes see the same load and the stages have equal delay.
*   Each restorer output drives two inverters from vdd (o1*, o2*) into ck / ckb.
*
* Sizes and why
*   Ring inverters Wn/Wp = 1.0/3.0 um at L = 0.15 um. Twice minimum length (0.3 um) was simulated
*   and rejected: at L = 0.3 um the ring needs vring = 1.70 V for 1.18 GHz (tt, 300 uA), which leaves
*   no headroom for the current source at vdd = 1.71 V (ss); at L = 0.15 um it runs 1.07 GHz at
*   vring = 1.11 V (tt, 100 uA, ring alone). Speed and headroom, not flicker, set L here; flicker is
*   kept down by starving lightly (bands set the range, Vctrl moves only about a third of the current).
*   Wp/Wn = 3 because the pfet_01v8 threshold (about 0.9 V) is far above the nfet's: it balances rise
*   and fall at vring of about 1.1 V.
*   Latch inverters 0.42/1.2 um: about 0.4 of the ring inverter, enough to hold antiphase, weak enough
*   not to stall the ring.
*   Restorer: NMOS 1.5 um, gated PMOS 1.0 um, cross PMOS 0.6 um (L = 0.15). A latch-only restorer
*   (NMOS plus cross-coupled PMOS) was simulated first and its output stopped at 0.58 V at ss
*   (band 0, Vctrl 0.6 V): see docs/failures/vco-level-restorer.md.
*   Output inverters 1.4/2.8 then 6.0/14.0 um (L = 0.15): a 4.0/10.0 um last stage gave 89 ps rise
*   into 40 fF at ss (run_vco.py ss); this size is for edges below 80 ps at every corner.
*
* Junction areas on every device (nf = 1): ad = as = w*0.29 um^2, pd = ps = 2*(w+0.29) um.
* Wire loads (estimates until drawn): 1 fF on each ring node and internal output node (C_w_*),
*   2 fF on ck and ckb inside the block.
*
* Figures (schematic): see the vco level (analog/vco.sp) header; they come from
*   python3 benches/vco/run_vco.py CORNER.
.subckt vco_ring vdd vss vring ck ckb
xra0p a1 a0 vring vring sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xra0n a1 a0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra1p a2 a1 vring vring sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xra1n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xra2p a0 a2 vring vring sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xra2n a0 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb0p b1 b0 vring vring sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrb0n b1 b0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb1p b2 b1 vring vring sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrb1n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb2p b0 b2 vring vring sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrb2n b0 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xxab0p b0 a0 vring vring sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xxab0n b0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxba0p a0 b0 vring vring sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xxba0n a0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxab1p b1 a1 vring vring sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xxab1n b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxba1p a1 b1 vring vring sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xxba1n a1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxab2p b2 a2 vring vring sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xxab2n b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xxba2p a2 b2 vring vring sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xxba2n a2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlsna x1 a2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlsnb x2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlspa x1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlspb x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xlsia x1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsib x2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdma0 vss a0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpa0 vdd a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdma1 vss a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpa1 vdd a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmb0 vss b0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpb0 vdd b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdmb1 vss b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdpb1 vdd b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo1ap y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xo1an y1 x1 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xo2ap ckb y1 vdd vdd sky130_fd_pr__pfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xo2an ckb y1 vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xo1bp y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xo1bn y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xo2bp ck y2 vdd vdd sky130_fd_pr__pfet_01v8 w=14.0 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xo2bn ck y2 vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
C_w_a0 a0 vss 1e-15
C_w_a1 a1 vss 1e-15
C_w_a2 a2 vss 1e-15
C_w_b0 b0 vss 1e-15
C_w_b1 b1 vss 1e-15
C_w_b2 b2 vss 1e-15
C_w_x1 x1 vss 1e-15
C_w_x2 x2 vss 1e-15
C_w_y1 y1 vss 1e-15
C_w_y2 y2 vss 1e-15
C_w_ck ck vss 2e-15
C_w_ckb ckb vss 2e-15
.ends vco_ring
