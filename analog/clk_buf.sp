* clk_buf: inverter chain from the VCO's ckb to the PHY clock load (100 fF), with its first two stages skewed
* to cancel the fixed duty-cycle offset of vco_ring's output latch.
*
* Ports: vdd vss in out
*   in   driven from vco ckb (full swing); input capacitance about 3 fF (0.6/1.8 um inverter).
*   out  clock to the PHY, designed for 100 fF; out is the inverse of in (three stages), i.e. in
*        phase with the VCO's ck. Its duty cycle (vdd/2 crossings) is the design target: 47 to 53 %.
*
* Topology and sizes: three own inverters, L = 0.15 um.
*   Stage 3 Wn/Wp = 9.0/18 um: rise/fall below about 100 ps into 100 fF at 930 MHz; no larger stage, to
*   keep power low.
*   Stages 1 and 2 are skewed: stage 1 0.6/1.8 um (weak NMOS: n1 falls slowly), stage 2 2.5/3.7 um (weak
*   PMOS: n2 rises slowly); both slow the path from in rising to out falling, by about 50 ps against the
*   balanced 0.84/1.68 and 2.5/5.0 um of the first cut. vco_ring's NAND2 output latch makes ckb high for
*   half a period plus its second edge (about 50 ps at tt, a fixed time, not a share of the period), so
*   clk_out would be high for half a period less 50 ps (41.7..48.1 % over the bands at tt/27 C); the skew
*   takes that back at every band. With the second-stage PMOS at 3.5 um band 15 at vctrl 1.2 V read 52.4 %
*   at ss/125 C and 49.3 % at ff/-40 C, at 3.8 um 51.1 % and 48.1 % (curves.py on edited copies, schematic);
*   3.7 um sits between (see Figures). The skew is a gate delay like the latch's, so it follows it over
*   process and temperature (same device types).
* Junction areas on every device (nf = 1): ad = as = w*0.29 um^2, pd = ps = 2*(w+0.29) um.
* Wire loads (estimates until drawn): n1 1 fF, n2 2 fF, out 5 fF (inside the block).
*
* Figures (schematic): see the vco level (analog/vco.sp) header (duty_min_pct / duty_max_pct of the vco bench).
.subckt clk_buf vdd vss in out
xi1p n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xi1n n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xi2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98
xi2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xi3p out n2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xi3n out n2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
C_w_n1 n1 vss 1e-15
C_w_n2 n2 vss 2e-15
C_w_out out vss 5e-15
.ends clk_buf
