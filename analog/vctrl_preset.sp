* vctrl_preset: holds cp at one of three ladder voltages for calibration and start-up, through an
* amplifier that senses cp; released, only two small switches touch cp (schematic).
*
* Ports: vdd vss preset0 preset1 preset2 cp
*   preset0..2  one-hot, full-swing CMOS (through kit buffers from the logic): preset0 holds cp at
*               21/48 of vdd, preset1 at 25/48, preset2 at 29/48. All low releases cp: the ladder, the
*               bias and the amplifier are switched off, the switches on cp are open.
*   cp          the pump node (loop filter, four pump slices).
*
* Topology. en = OR(preset0..2) (NOR3 + inverter). en switches on the ladder (PMOS switch at the top,
* NMOS at the bottom): 12 res_high_po_0p69 units in series (about 10 kohm each, 120 kohm), the bottom one
* 1.25 units long and the top one 0.75, so that the taps sit at t1 = 21/48, t2 = 25/48, t3 = 29/48 of vdd
* (1/12 of vdd apart). A small transmission gate per preset picks its tap onto vref (ladder
* side only). A two-stage Miller amplifier makes cp follow vref: LVT NMOS input pair (vref on XM2,
* the sensed cp on XM1) with an LVT PMOS mirror; LVT PMOS common-source second stage XP6 (behind a
* header switch XMPH) with the NMOS sink XN7 onto node ho; Miller capacitor XCC (about 3 pF) from ho
* to the first stage's output n1. ho reaches cp through the drive gate XMNO/XMPO; the amplifier
* senses cp through its own gate XMNS/XMPS (Kelvin sense: no current flows in it), so the drive gate's
* on-resistance sits inside the loop and the gate can be small. Bias: the switched ladder top feeds
* XRB (42 kohm) into the NMOS diode vbn (about 25 uA), mirrored 1:1 into the tail and 4:1 into XN7.
* Released (en = 0): the ladder, bias and header switches are off, n1 and a1 are clamped to vdd (XP6
* off), vbn to vss (tail and XN7 off), the drive and sense gates are open. cp then sees only the two
* gates' drains: ho floats between the off XP6 + XMPH stack and the off XN7, so the drive gate passes
* only the difference of their leakages.
*
* Sizes and why (w/l in um, nf=1, ad=as=w*0.29 um^2, pd=ps=2*(w+0.29) um):
*   Hold: the pump's full current (4 x 14.4 uA = 57.6 uA) must move cp by < 30 mV. The loop's DC gain
*     (two stages, about 10^4 by estimate) holds cp within a few mV; the output stage carries 57.6 uA either way:
*     XN7 sinks about 100 uA (4 x 16/1 diode, vbn), XP6 sources up to several hundred uA (64/1 LVT).
*   Input pair LVT NMOS 10/0.5 at about 12 uA each: LVT so the pair's tail stays saturated at the
*     lowest tap (0.74 V at ss); 10/0.5 keeps XM1's gate small behind the sense gate.
*   First-stage mirror LVT PMOS 20/1: the regular pfet_01v8 needs |Vgs| about 1.1 V at this current
*     (1.3 V at 4/1), which left the input pair in triode at the top tap (a first cut); the LVT mirror
*     sits at about vdd - 0.6 V. XP6 is LVT too, so that its gate matches the mirror's.
*   XMPH (regular PMOS 16/0.5, on while en = 1): without it the LVT XP6 leaked about 3 uA at ff,
*     125 C, pulling ho to vdd, and the drive gate's PMOS then leaked 142 nA into cp (a first cut).
*   XCC cap_mim_m3_1 38 x 38 um (about 2.9 pF): dominant pole at n1; gm1 about 0.2 mS (estimate) gives a
*     unity-gain frequency near 10 MHz, below the output pole (XP6's gm over the filter's C2 of 2.9 pF).
*     Transient of a +-57.6 uA step into cp held at a tap (scratch runs, tt / ss / ff, schematic):
*     with 22 x 22 um (1 pF) cp rang at about 28 MHz with overshoots up to 81 mV after a first move of
*     up to 248 mV; 31 x 31 um up to 49 mV; 38 x 38 um up to 34 mV after a first move of up to
*     285 mV, settled within 5 mV in 73 to 177 ns; 44 x 44 um up to 26 mV but settling up to 222 ns.
*   Drive gate NMOS 3/0.15 + PMOS 8/0.15 (ho -> cp): a few kohm on; ho sat 0.1 to 0.2 V from cp at
*     57.6 uA in the step transients, inside the output stage's range; small for little capacitance on cp.
*   Sense gate NMOS 0.42/0.15 + PMOS 0.42/0.15 (cp -> cps): carries no current; minimum size.
*   Ladder switches PMOS 24/0.15, NMOS 8/0.15 (about 0.3 and 0.1 kohm by estimate, against 120 kohm: the
*     taps move by a few mV); tap gates NMOS 1/0.15 + PMOS 1/0.15 (drive a gate only).
*   Resistors: ladder units res_high_po_0p69 l = 20.09 um (about 10 kohm, 0.69 um wide for matching);
*     the bottom unit XRL00 l = 25.39 um (1.25 units) and the top unit XRL11 l = 14.79 um (0.75 units):
*     the cell reads 525.7 ohm + 470.98 ohm/um x l at tt (9.988 kohm at 20.09 um, 2.881 kohm at 5 um: a
*     scratch ngspice .op of the kit cell alone at the tt corner of libs.tech/combined), so 1.25 and 0.75
*     units are 12.48 and 7.49 kohm there. Why the taps sit 1/48 of vdd above 5/12, 6/12 and 7/12: band
*     search counts at the middle tap and leaves the lock anywhere within about half a band's step of it
*     (0.15 to 0.17 V either way); a band that locks that far below the former middle tap (0.89 V at tt)
*     sat on the knee of the VCO's curve near 0.7 V, where its local gain falls well below the gain that
*     the trim measures between the outer taps (failure note "band search near a tie: the lower lock on
*     the VCO's knee"). At 1/24 of vdd higher, band search at ss's bin 8 takes the band that locks above
*     the middle tap, where the bandwidth comes out about 2.6 MHz, above the row's 2.5 MHz (design
*     arithmetic: the linear loop on the model bench's parameter files, tt, ss, ff, schematic).
*     XRB res_high_po_0p35 l = 44.1 um (about 42 kohm).
* Device count: 38 MOSFETs, 13 res_high_po, 1 MIM capacitor.
* Wire-load estimates: 10 fF on cp (the wire), 3 fF on vref, ho, lt, lb, 2 fF on the other inner
* nodes, 1 fF on the ladder's inner nodes (C_w_* below).
*
* Figures (schematic; cp also carries analog/lpf.sp where held):
*   `build/venv/bin/python benches/pump/run_pump.py preset --corner C` (preset_hold deck, DC; hold = largest move of
*   cp for +-57.6 uA; supply current with a preset on):
*     corner  cp held at preset0/1/2 (V)      fraction of vdd        hold shift (mV)    block I
*     tt      0.782 / 0.932 / 1.081            0.435 / 0.518 / 0.600  2.8 / 2.9 / 3.0    164 uA
*     ss      0.743 / 0.885 / 1.026            0.434 / 0.517 / 0.600  4.1 / 4.2 / 4.3    135 uA
*     ff      0.822 / 0.978 / 1.135            0.435 / 0.518 / 0.601  2.1 / 2.1 / 2.2    201 uA
*     (the taps sit about 0.003 x vdd below 21/48, 25/48, 29/48: the amplifier's systematic offset and
*     the ladder switches' drops.) Step response: see XCC above (a scratch run with the taps 1/48 of vdd
*     lower; not rerun).
*   `build/venv/bin/python benches/pump/preset_release.py C --temp T` (released; cp held at 0.6 / 0.9 / 1.2 V; leakage
*   out of cp, capacitance from AC at 1 MHz, 10 fF of it the wire estimate):
*     ff, 125 C: leakage <= 0.29 nA, 16.1 fF    ff, -40 C: <= 0.0014 nA, 15.9 fF
*     ss, 125 C: <= 0.015 nA, 17.3 fF           ss, -40 C: <= 0.0014 nA, 17.0 fF
*     tt, 27 C: <= 0.0012 nA, 16.6 fF           tt, 125 C: <= 0.091 nA, 16.7 fF
*     supply current released: 3.0 uA (ff, 125 C), 47 nA (ss, 125 C), 2.9 nA (tt), < 1 nA at -40 C.
*   The earlier cell (transmission gates of 40/80 um on cp, 55 ohm ladder units) gave 313..387 nA and
*   228 fF (ff, 125 C) on the same bench.
.subckt vctrl_preset vdd vss preset0 preset1 preset2 cp
* ---- enable: en = OR(preset0..2) (NOR3 then inverter)
XMPE0 e1 preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPE1 e2 preset1 e1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPE2 enb preset2 e2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNE0 enb preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE1 enb preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE2 enb preset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNEI en enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPEI en enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ---- ladder power switches (off when all presets are low)
XMPLT lt enb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNLB lb en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- ladder: 12 units of res_high_po_0p69 (about 10 kohm each; the bottom one 1.25 units, the top one 0.75),
* taps t1 = 21/48, t2 = 25/48, t3 = 29/48
XRL00 b1 lb vss sky130_fd_pr__res_high_po_0p69 l=25.39
XRL01 b2 b1 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL02 b3 b2 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL03 b4 b3 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL04 t1 b4 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL05 t2 t1 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL06 t3 t2 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL07 u1 t3 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL08 u2 u1 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL09 u3 u2 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL10 u4 u3 vss sky130_fd_pr__res_high_po_0p69 l=20.09
XRL11 lt u4 vss sky130_fd_pr__res_high_po_0p69 l=14.79
* ---- tap selection: one small transmission gate per preset from its tap to vref (ladder side only)
XMNI0 pb0 preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI0 pb0 preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT0 vref preset0 t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT0 vref pb0 t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI1 pb1 preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 pb1 preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT1 vref preset1 t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT1 vref pb1 t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI2 pb2 preset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2 pb2 preset2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNT2 vref preset2 t3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPT2 vref pb2 t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- bias of the amplifier: resistor from the switched ladder top into the NMOS diode vbn
XRB lt vbn vss sky130_fd_pr__res_high_po_0p35 l=44.1
XMNB vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNBD vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- two-stage Miller amplifier: LVT NMOS pair (cps inverting, vref non-inverting) with a PMOS mirror,
* PMOS common-source second stage onto ho, Miller capacitor ho -> n1
XMT tl vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1 a1 cps tl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2 n1 vref tl vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2 n1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPH ph enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP6 ho n1 ph vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XN7 ho vbn vss vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XCC ho n1 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* power-down clamps: the first stage's outputs to vdd when en = 0 (second stage off)
XMPD1 a1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- the only devices on cp: drive gate ho -> cp and sense gate cp -> cps (both on while en = 1)
XMNO cp en ho vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPO cp enb ho vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNS cps en cp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS cps enb cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- wire-load estimates
C_w_enb enb vss 2f
C_w_en en vss 2f
C_w_e1 e1 vss 0.5f
C_w_e2 e2 vss 0.5f
C_w_lt lt vss 3f
C_w_lb lb vss 3f
C_w_t1 t1 vss 2f
C_w_t2 t2 vss 2f
C_w_t3 t3 vss 2f
C_w_b1 b1 vss 1f
C_w_b2 b2 vss 1f
C_w_b3 b3 vss 1f
C_w_b4 b4 vss 1f
C_w_u1 u1 vss 1f
C_w_u2 u2 vss 1f
C_w_u3 u3 vss 1f
C_w_u4 u4 vss 1f
C_w_pb0 pb0 vss 2f
C_w_pb1 pb1 vss 2f
C_w_pb2 pb2 vss 2f
C_w_vref vref vss 3f
C_w_vbn vbn vss 2f
C_w_tl tl vss 2f
C_w_a1 a1 vss 2f
C_w_n1 n1 vss 2f
C_w_ph ph vss 1f
C_w_ho ho vss 3f
C_w_cps cps vss 1f
C_w_cp cp vss 10f
.ends vctrl_preset
