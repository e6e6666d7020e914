* div23 -- TSPC divide-by-2/3 cell of the modulus-in/modulus-out chain
*
* Ports: vdd vss fin p modin fout modout
*   fin    clock in (full-swing CMOS; the VCO clock for the first cell, fout of
*          the previous cell otherwise); every flop triggers on its rising edge
*   p      swallow bit (static CMOS level; 1 = divide by 3 in a modulus cycle)
*   modin  modulus in, from modout of the next (slower) cell; tie high in the
*          last active cell
*   fout   divided clock to the next cell (high for one fin period)
*   modout modulus out to the previous cell (high for one fin period, once per
*          modulus cycle)
*
* Function (the cell of "A family of low-power truly modular programmable
* dividers in standard 0.35-um CMOS technology", JSSC 2000, recast as two
* edge-triggered flops; "A Fractional-N PLL With Space-Time Averaging for
* Quantization Noise Reduction", IEEE JSSC 2020, Section V (Circuit
* implementation), builds its only divider from five such divide-2/3
* modules; q = fout, m = modout, values after each fin rise):
*   q' = NOR(q, m AND p)        m' = modin AND q
* m rises one fin cycle after q rises when modin is high, and stays high for
* exactly one fin cycle; in that cycle p = 1 holds q low for one extra fin
* cycle (divide by 3), otherwise the cell divides by 2. modin from the next
* cell changes two clock-to-output delays after a fin rising edge and is
* sampled at the following one.
*
* Topology: each flop is a true-single-phase-clock (TSPC) positive-edge flop:
*   stage 1 (logic + clocked pMOS, transparent while fin is low),
*   stage 2 (precharged n-dynamic, evaluates while fin is high),
*   stage 3 (clocked output stage, holds while fin is low), which gives the
*   complement of the flop's D; a static inverter restores fout and modout.
*   q flop stage 1:  qa = NOT( qb AND (mb OR pb) )   (pb = NOT p, local inverter)
*   m flop stage 1:  ma = NAND(modin, fout)
*   Keepers: a weak inverter from fout back to qb (Xqk_p/Xqk_n) and one from
*   modout back to mb (Xmk_p/Xmk_n) make each stage-3 output a static latch with
*   its output inverter. Without them qb and mb float while fin is low, which is
*   how mmd freezes cell 3 (ratios 4..7, and the calibration's ratio 4 for its
*   whole length): at ff, 125 C mb leaked 895 mV in a 180 ns freeze and cell 3
*   resumed one period wrong (`build/venv/bin/python benches/div/run_div.py hold --corner ff
*   --temp 125 --freeze-ns 200`, the cell without keepers, schematic).
*   Devices: 34 (2 p inverter, 13 q flop, 2 fout inverter, 2 q keeper,
*   11 m flop, 2 modout inverter, 2 m keeper). fin loads 8 gates (4 per flop).
*
* Sizes (L = 0.15 um minimum everywhere but the keepers: the cell is speed-limited, not
* matching-limited; its timing errors are removed by the retiming flops):
*   clocked pMOS in stage 1: 1.26 um (in series with two data pMOS, sized so
*     that stage 1 recharges within the 400 ps low half-cycle at 1.25 GHz, ss)
*   stage-1 data devices: n 0.64, p 0.84..1.26 (the p stack of three in the q
*     flop gets 1.26)
*   stage 2: n 1.26 stack (fast discharge of the precharged node limits the
*     stage-3 output dip at the clock edge), p 0.84 precharge
*   stage 3: n 0.64 stack with the data nMOS at the output (the clocked nMOS
*     at vss keeps the stack's middle node low, so the dip stays short),
*     p 1.26 (drives the inverter and the feedback gates)
*   stage 1: the clocked pMOS sits next to the stage output, so no charged
*     internal pull-up node can share charge with it while fin is high
*   fout inverter n 0.64 / p 1.26: drives the next cell's 8 clock gates plus
*     wire; modout inverter n 0.84 / p 1.68: drives the previous cell's modin
*     pair, and in cell 2 of mmd the div net (kit flop clocks, the phase_sel
*     lead flop, wire)
*   p inverter n 0.42 / p 0.42 (static, not timing critical)
*   keepers n 0.42/1, p 0.42/1: long and narrow, so that stage 3 (n stack
*     0.64/0.15 x 2, p 1.26/0.15) overrides them at once when it evaluates
*     (by square-law estimate the keeper's on current is about a twentieth of
*     stage 3's), while they
*     still supply many times the nA of leakage at ff, 125 C
* Junction rule (every device, nf = 1): ad = as = w*0.29 um^2,
*   pd = ps = 2*(w+0.29) um.
* Wire-load estimates (schematic, until drawn): 0.3 fF on each flop-internal
*   node (qa qx ma mx pb), 0.5 fF on the stage-3 outputs (qb mb; the keepers'
*   drains sit next to them), 1 fF local
*   stub on fout and modout; inter-cell wires are estimated in the level (mmd).
* Figures: measured through mmd (see the header of analog/mmd.sp; schematic).

.subckt div23 vdd vss fin p modin fout modout
* p inverter
Xpi_p pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpi_n pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* q flop, stage 1: qa = NOT(qb AND (mb OR pb)); the clocked pMOS sits next to qa,
* so that no charged internal node can share charge with qa while fin is high
Xq1_pc qa fin q1u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xq1_pq q1u qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xq1_pm q1v mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xq1_pp q1u pb q1v vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xq1_nq qa qb q1d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xq1_nm q1d mb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xq1_np q1d pb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* q flop, stage 2: precharge qx while fin low, qx = NOT qa while fin high
Xq2_p qx fin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xq2_na qx qa q2d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xq2_nc q2d fin vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* q flop, stage 3: qb = NOT qx while fin high, holds while fin low
Xq3_p qb qx vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xq3_nx qb qx q3d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xq3_nc q3d fin vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* fout inverter
Xfo_p fout qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xfo_n fout qb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* q keeper: weak inverter fout -> qb (with the fout inverter a static latch while fin is low)
Xqk_p qb fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqk_n qb fout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* m flop, stage 1: ma = NAND(modin, fout), pull-up through the clocked pMOS
Xm1_pc ma fin m1u vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xm1_pi m1u modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm1_pf m1u fout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm1_ni ma modin m1d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xm1_nf m1d fout vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* m flop, stage 2
Xm2_p mx fin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xm2_na mx ma m2d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xm2_nc m2d fin vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* m flop, stage 3: mb = NOT m
Xm3_p mb mx vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xm3_nx mb mx m3d vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xm3_nc m3d fin vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* modout inverter
Xmo_p modout mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xmo_n modout mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* m keeper: weak inverter modout -> mb
Xmk_p mb modout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmk_n mb modout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire-load estimates
C_w_pb pb vss 0.3f
C_w_qa qa vss 0.3f
C_w_qx qx vss 0.3f
C_w_qb qb vss 0.5f
C_w_ma ma vss 0.3f
C_w_mx mx vss 0.3f
C_w_mb mb vss 0.5f
C_w_fout fout vss 1f
C_w_modout modout vss 1f
.ends div23
