* vctrl_preset: switches that hold cp at one of three ladder voltages for calibration and start-up
* (schematic).
*
* Ports: vdd vss preset0 preset1 preset2 cp
*   preset0..2  one-hot, full-swing CMOS (through kit buffers from the logic): preset0 holds cp at
*               5/12 of vdd (0.75 V at 1.8 V), preset1 at 6/12 (0.90 V), preset2 at 7/12 (1.05 V).
*               All low releases cp: the gates are off and the ladder's power switches are off, so
*               the ladder draws no current and cp sees only the gates' leakage.
*   cp          the pump node (loop filter, four pump slices).
* Topology. en = OR(preset0..2) (NOR3 + inverter) turns on a PMOS switch from vdd to the ladder top
* and an NMOS switch from the ladder bottom to vss. Ladder of res_high_po_5p73 (5:1:1:5 units of
* 55 ohm; 5 units = two 550 ohm devices in parallel, 1 unit = four 220 ohm devices in parallel;
* the top resistor is shortened to 7.69 um to offset the PMOS power switch). Each preset has an
* inverter and a transmission gate (NMOS 40/0.15, PMOS 80/0.15) from its tap to cp.
* Sizing: the pump's full current (4 x 14.4 uA = 57.6 uA) must move cp by < 30 mV, so tap
* Thevenin (about 160 ohm) plus gate on-resistance must stay below 520 ohm at every corner; the
* ladder then draws 2.1-3.3 mA from vdd while a preset is on (start-up and calibration only).
* Device sizes: w/l in um, nf=1, ad=as=w*0.29 um^2, pd=ps=2*(w+0.29) um.
* Device count: 22 MOSFETs + 12 res_high_po_5p73.
* Wire-load estimates: 2 fF on logic nodes (0.5 fF inside the NOR3), 5 fF on ladder nodes, 10 fF on
* cp (C_w_* below).
*
* Figures (schematic; `python3 benches/pump/run_pump.py preset --corner C`; cp also carries
* analog/lpf.sp; hold = largest move of cp for +-57.6 uA):
*     corner  cp held at preset0/1/2 (V)      fraction of vdd        hold shift (mV)   ladder I
*     tt      0.761 / 0.906 / 1.052            0.423 / 0.503 / 0.584  13.5 / 20.9 / 23.3   2.65 mA
*     ss      0.729 / 0.865 / 1.002            0.426 / 0.506 / 0.586  17.9 / 24.0 / 23.1   2.10 mA
*     ff      0.790 / 0.945 / 1.100            0.418 / 0.500 / 0.582   9.7 / 13.1 / 21.6   3.35 mA
*   Released (all low, cp forced to 0.6 / 1.2 V): cp leakage 0.05 / 0.03 nA (tt), 12.3 / 10.3 nA
*   (ss, 125 C), < 0.01 nA (ff); supply current 0.46 nA (tt), 24 nA (ss), 0.09 nA (ff).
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
* ---- ladder power switches (off when all presets are low: the ladder draws no current)
XMPLT lt enb vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMNLB lb en vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* ---- ladder: 5 : 1 : 1 : 5 units of 55 ohm; taps t1 (5/12), t2 (6/12), t3 (7/12) of vdd
* 5 units = two 550 ohm devices in parallel, 1 unit = four 220 ohm devices in parallel
XRTA lt t3 vss sky130_fd_pr__res_high_po_5p73 l=7.69
XRTB lt t3 vss sky130_fd_pr__res_high_po_5p73 l=7.69
XR3A t3 t2 vss sky130_fd_pr__res_high_po_5p73 l=2.6
XR3B t3 t2 vss sky130_fd_pr__res_high_po_5p73 l=2.6
XR3C t3 t2 vss sky130_fd_pr__res_high_po_5p73 l=2.6
XR3D t3 t2 vss sky130_fd_pr__res_high_po_5p73 l=2.6
XR2A t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=2.6
XR2B t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=2.6
XR2C t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=2.6
XR2D t2 t1 vss sky130_fd_pr__res_high_po_5p73 l=2.6
XRBA t1 lb vss sky130_fd_pr__res_high_po_5p73 l=8.4
XRBB t1 lb vss sky130_fd_pr__res_high_po_5p73 l=8.4
* ---- one transmission gate per preset from its tap to cp
XMNI0 pb0 preset0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI0 pb0 preset0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS0 cp preset0 t1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPS0 cp pb0 t1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMNI1 pb1 preset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI1 pb1 preset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS1 cp preset1 t2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPS1 cp pb1 t2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMNI2 pb2 preset2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2 pb2 preset2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNS2 cp preset2 t3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPS2 cp pb2 t3 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* ---- wire-load estimates
C_w_enb enb vss 2f
C_w_en en vss 2f
C_w_e1 e1 vss 0.5f
C_w_e2 e2 vss 0.5f
C_w_lt lt vss 5f
C_w_lb lb vss 5f
C_w_t1 t1 vss 5f
C_w_t2 t2 vss 5f
C_w_t3 t3 vss 5f
C_w_pb0 pb0 vss 2f
C_w_pb1 pb1 vss 2f
C_w_pb2 pb2 vss 2f
C_w_cp cp vss 10f
.ends vctrl_preset
