* cp_slice: one current-steering charge-pump slice of ustapll (a quarter of the total pump current).
*
* Ports: vdd vss ib up upb dn dnb out
*   ib   bias input. The bias SINKS the slice current (nominal 10 uA, 5..14.4 uA over the trim) out of
*        ib, where the slice presents a self-cascoded diode-connected PMOS to vdd. Compliance: ib sits
*        at vdd - 1.2..1.4 V (0.47 V tt, 0.48 V ss, 0.50 V ff at 10 uA; 0.40 V at 14.4 uA), so the
*        bias's sink must stay saturated down to about 0.35 V.
*   up/upb, dn/dnb  full-swing complementary steering drives from the pfd. up high (upb low) steers
*        the UP source to out, up low to the dump node; dn high steers the DN sink to out.
*   out  the shared pump node cp (four slices, loop filter, preset switches); 0.6..1.2 V.
* The sources never turn off: each is steered between out and an internal dump node dmp.
*
* Topology. Every current device is a self-cascode pair with a common gate: a long rail device
* (sets the current; long L and large area for matching and output resistance) under a short, 12x
* wider upper device that holds the rail device's drain at ~70 mV and acts as its cascode; no
* separate cascode bias is needed. PMOS reference MP0A/MP0B (diode at ib) -> UP source MPUA/MPUB and
* PMOS copy MPMA/MPMB -> NMOS reference diode MN0A/MN0B (node nd) -> DN sink MNDA/MNDB. Steering
* pairs MPSO/MPSD (UP) and MNSO/MNSD (DN). UP - DN depends on MPUA vs MPMA and MNDA vs MN0A only
* (MP0A's error is common to both).
* Dump node: both sources dump into one node dmp, held at out's voltage by a unity-gain follower
* and decoupled by XCD (230 fF MIM). While both sources are dumped the follower carries only their
* difference; while one of them is on out it carries the other's full current. Keeping dmp at out's
* voltage means the switch nodes pus/nds see the same voltage in both steering states, so steering
* shares little charge with out. The follower is two five-transistor OTAs in parallel on dmp, both in
* unity gain (dmp on the inverting input of each, out on the other): an NMOS-input one (MNI1/MNI2,
* PMOS mirror MPL1/MPL2, tail MNT) that works for out above about 0.8 V, and a PMOS-input one
* (MPI1/MPI2, NMOS mirror MNL1/MNL2, tail MPT) that works below about 1.0 V; together they cover
* 0.6..1.2 V at every corner. Their tails come from two wide diodes: a PMOS copy of the reference
* (MPBA/MPBB) into the NMOS diode MNB (vbn), and an NMOS copy of nd (MNBA/MNBB) into the PMOS diode
* MPB (vbp). (The first follower, one NMOS-input OTA with a 1.5x tail, left dmp 0.56 V below out at
* out = 0.6 V with UP on out: its tail was in triode there.)
*
* Sizes (w/l in um; nf=1 everywhere; junctions ad=as=w*0.29 um^2, pd=ps=2*(w+0.29) um):
*   PMOS rail 30/8 (240 um^2): per-device sigma(Vt) = 5.856 mV*um/sqrt(240) = 0.38 mV (kit matching
*     constant); |Vgs| about 1.2 V at 10 uA; saturation to Vsd = 0.41 V (UP headroom at ss with
*     out = 1.2 V is 0.51 V). PMOS upper 45/1.
*   NMOS rail 8/8 (64 um^2): sigma(Vt) = 3.356 mV*um/8 = 0.42 mV; NMOS upper 12/1.
*   Switches PMOS 2/0.15, NMOS 1/0.15: minimum L for speed, small W for little injected charge.
*   Follower: tail bias copies as the slice's own (30/8 + 45/1 PMOS, 8/8 + 12/1 NMOS, one slice
*     current each); diodes MNB 20/2 and MPB 20/1 are wide so that the tails need little headroom
*     (the NMOS tail must stay saturated with its source node about 0.2 V at out = 0.8 V). Tails MNT
*     90/2 and MPT 90/1 (4.5 x their diodes, 45 uA at 10 uA): with one source on out the follower
*     supplies or sinks a whole slice current, and a tail of 4.5x keeps the pair's split near
*     27 : 18 uA, so the input difference stays at tens of mV (a 3x tail gave up to 50 mV). Input
*     pairs 40/0.5 (wide for gm; 20/0.5 gave 7 mV more), mirrors PMOS 12/0.5 and NMOS 6/0.5 (longer
*     mirrors, 24/1 and 12/1, changed nothing: the error is the pair's split). XCD 10 x 10 um (holds
*     dmp within ~20 mV during a 500 ps one-sided pulse).
* Device count: 30 MOSFETs + 1 MIM capacitor. Supply current 107 / 115 / 104 uA at 10 uA (tt / ss /
* ff; slice_dc deck, UP on, out 0.9 V): reference 10, NMOS reference 10, UP and DN 10 each, two
* tail-bias copies 20, follower tails 2 x 45 (the first follower's slice drew 54 uA).
* Wire-load estimates: C_w_* below (ib 5 fF, pus/nds 2 fF, dmp 3 fF, nd 3 fF, vbn/vbp 2 fF,
* o1/o2/tl/tp 1 fF, out 3 fF, 0.5 fF on the self-cascode midpoints).
*
* Figures (schematic):
*   `signoff sim signoff/ustapll.toml pump --corner tt,ss,ff -j 1` (benches/pump/pump_bench.py: the
*   slice fed by the bias at cptrim 8, three more slices on the bias, out held at 0.6 / 0.9 / 1.2 V,
*   DC in the four steering states, 30 kit mismatch samples a point; analog/bias.sp with its
*   temperature-compensating branch):
*     corner  (UP-DN)/mean, worst mean +- 3 sigma     dump node - out, worst over samples (mV)
*             (%, over 0.6 / 0.9 / 1.2 V)              UP on out / DN on out / both on / both dumped
*     tt      1.55 (1.2 V)                             -34.8 / +27.0 / -11.6 / -11.6 (UP 1.2 V; DN 0.6 V)
*     ss      1.45 (0.6 V)                             -39.3 / +26.7 / -11.8 / -11.9
*     ff      1.76 (1.2 V)                             -31.7 / +28.7 / -11.0 / -11.1
*     (signoff judges the row pump_mismatch: met, worst 1.76 %, ff, 1.2 V); sigma of (UP-DN)/mean
*     0.43 / 0.39 / 0.47 % (tt / ss / ff, 0.9 V); the slice current with the bias 9.6..10.5 uA (tt),
*     8.4..9.1 uA (ss), 11.3..12.4 uA (ff) over the samples. With the bias before its temperature
*     change (same command): worst 2.11 / 1.83 / 2.43 %, dump node within 39.4 mV.
*   `build/venv/bin/python benches/pump/run_pump.py dc --corner C` (slice_dc deck: 10 uA bench sink on ib, out
*   held by a source, UP alone then DN alone):
*     corner  I_up (uA) at out 0.6/0.9/1.2 V   I_dn (uA) at 0.6/0.9/1.2 V   (UP-DN)/mean (%)
*     tt      9.987 / 9.985 / 9.977            9.952 / 9.987 / 9.993        +0.35 / -0.02 / -0.16
*     ss      9.988 / 9.985 / 9.970            9.948 / 9.976 / 9.980        +0.40 / +0.09 / -0.10
*     ff      9.986 / 9.985 / 9.979            9.951 / 9.997 / 10.010       +0.35 / -0.12 / -0.31
*     output resistance (0.8..1.0 V): UP 86 / 40 / 140 Mohm, DN 17 / 31 / 9 Mohm (tt/ss/ff);
*     at the trim ends (5 and 14.4 uA) the systematic UP-DN stays within -0.61..+0.50 %.
*     dump-node tracking (both dumped, dmp - out): +2.0 mV at 0.6 V, -3.2 mV at 0.9 V, -8.4 mV at 1.2 V
*     (tt; ss and ff within 0.5 mV of these). The currents above are unchanged from the first follower
*     (same run before and after the follower change).
*   `build/venv/bin/python benches/pump/run_pump.py mm --corner C --seeds 30` (slice_dc deck with the kit mismatch
*   models, MC_MM_SWITCH=1, seeds 1..30, 10 uA bench sink; rerun with this follower, 26 to 27 s a corner,
*   the same figures as with the first follower to the digits given): sigma of (UP-DN)/mean 0.54 / 0.45 /
*     0.64 % (tt/ss/ff, 0.9 V); worst |mean +- 3 sigma| over 0.6/0.9/1.2 V: 1.99 % (tt), 1.76 % (ss),
*     2.32 % (ff), against the specification's 5 %. These sigmas are not the signoff bench's (0.43 / 0.39 /
*     0.47 % above): the two benches draw different mismatch samples (fixed seeds in both, seed 1 for the
*     signoff bench's sample 1 too, but the signoff deck reads the bias and three more slices as well, so
*     the measured slice's devices do not draw the same values) and feed the slice differently (a 10 uA
*     sink here, the bias block there); with 30 samples each sigma is known to about +-13 % (1/sqrt(2 x
*     30)), so their ratios, 1.15 to 1.36, lie 0.8 to 1.7 standard errors from 1 (arithmetic). The row
*     pump_mismatch judges the signoff bench's. Pelgrom cross-check: sigma = sqrt(2) * (gm/Id) *
*     sqrt(0.38^2 + 0.42^2) mV matches 0.54 % for gm/Id of about 7 /V (strong inversion of the long rail
*     devices).
*   `build/venv/bin/python benches/pump/run_pump.py pfd --corner C` (with analog/pfd.sp): charge per cycle
*     versus phase offset, see the pfd header; with this follower (tt): static offset +23.6 / +9.6 /
*     +8.1 ps at out 0.6 / 0.9 / 1.2 V (the first follower: +21.6 / +9.2 / +6.6 ps), gain
*     0.0107 fC/ps, dump node at lock 3.1 mV below out on average (the first: 2.4 mV). ss and ff with this
*     follower (same command, 605 and about 640 s a corner on one core of a busy machine): static offset
*     +23.3 / +5.9 / +10.6 ps (ss) and +19.4 / +15.0 / +8.3 ps (ff) at out 0.6 / 0.9 / 1.2 V (the pfd
*     header's ss and ff rows, +19.9 / +4.3 / +8.5 and +17.5 / +14.7 / +8.0 ps, are from the first
*     follower, as its tt row is), gain
*     0.01087 / 0.01036 fC/ps, overlap 247 / 271 ps (ss) and 153 / 166 ps (ff) UP / DN at 0 ps, dump node
*     at lock 2.9 mV below out at both.
.subckt cp_slice vdd vss ib up upb dn dnb out
* ---- PMOS reference: self-cascoded diode at ib (the bias sinks the slice current out of ib)
XMP0A p0m ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMP0B ib ib p0m vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
* ---- UP source (copy of the reference); upb low steers it to out, up low to the dump node
XMPUA pum ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPUB pus ib pum vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
XMPSO out upb pus vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSD dmp up pus vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- PMOS copy feeding the NMOS reference diode nd
XMPMA pmm ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPMB nd ib pmm vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
XMN0A n0m nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN0B nd nd n0m vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ---- DN sink (copy of nd); dn high steers it to out, dnb high to the dump node
XMNDA ndm nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNDB nds nd ndm vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNSO out dn nds vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNSD dmp dnb nds vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- dump-node follower: two 5T OTAs in parallel, both in unity gain on dmp (complementary input)
* local tail bias: a PMOS copy of ib into the wide NMOS diode vbn, an NMOS copy of nd into the wide PMOS diode vbp
XMPBA pbm ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMPBB vbn ib pbm vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=1 ad=13.05 as=13.05 pd=90.58 ps=90.58
XMNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNBA nbm nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNBB vbp nd nbm vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* NMOS-input OTA (works for out above about 0.8 V)
XMNT tl vbn vss vss sky130_fd_pr__nfet_01v8 w=90 l=2 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMNI1 o1 out tl vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNI2 dmp dmp tl vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPL1 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPL2 dmp o1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS-input OTA (works for out below about 1.0 V)
XMPT tp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=1 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58
XMPI1 o2 out tp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPI2 dmp dmp tp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNL1 o2 o2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNL2 dmp o2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCD dmp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* ---- wire-load estimates
C_w_ib ib vss 5f
C_w_pus pus vss 2f
C_w_nds nds vss 2f
C_w_dmp dmp vss 3f
C_w_nd nd vss 3f
C_w_o1 o1 vss 1f
C_w_tl tl vss 1f
C_w_p0m p0m vss 0.5f
C_w_pum pum vss 0.5f
C_w_pmm pmm vss 0.5f
C_w_n0m n0m vss 0.5f
C_w_ndm ndm vss 0.5f
C_w_pbm pbm vss 0.5f
C_w_nbm nbm vss 0.5f
C_w_vbn vbn vss 2f
C_w_vbp vbp vss 2f
C_w_tp tp vss 1f
C_w_o2 o2 vss 1f
C_w_out out vss 3f
.ends cp_slice
