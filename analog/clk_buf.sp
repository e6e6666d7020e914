* clk_buf: inverter chain from the VCO's ckb to the PHY clock load (100 fF).
*
* Ports: vdd vss in out
*   in   driven from vco ckb (full swing); input capacitance about 3 fF (0.84/1.68 um inverter).
*   out  clock to the PHY, designed for 100 fF; out is the inverse of in (three stages), i.e. in
*        phase with the VCO's ck.
*
* Topology and sizes: three own inverters, L = 0.15 um, Wp = 2 Wn, taper about 3:
*   Wn = 0.84, 2.5, 9.0 um. The small first stage keeps the load on ckb low; the last stage gives
*   rise/fall below about 100 ps into 100 fF at 930 MHz; no larger stage, to keep power low.
* Junction areas on every device (nf = 1): ad = as = w*0.29 um^2, pd = ps = 2*(w+0.29) um.
* Wire loads (estimates until drawn): n1 1 fF, n2 2 fF, out 5 fF (inside the block).
*
* Figures (schematic): see the vco level (analog/vco.sp) header.
.subckt clk_buf vdd vss in out
xi1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xi1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xi3p out n2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xi3n out n2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
C_w_n1 n1 vss 1e-15
C_w_n2 n2 vss 2e-15
C_w_out out vss 5e-15
.ends clk_buf
