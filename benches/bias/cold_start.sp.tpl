* bias cold start into its real loads (written from benches/bias/cold_start.sp.tpl by run_bias.py)
* en rises at 7 ns; loads: the four pump slices' ib pins (pump idle, out held at 0.9 V) and a 4/1 um
* PMOS diode on ib_v2i (as vco_v2i presents). cptrim = 8.
.include {HEADER}
.include {ROOT}/analog/bias.sp
.include {ROOT}/analog/cp_slice.sp
vdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 7n 0 7.1n {{vdd}})
vt0 cptrim0 0 0
vt1 cptrim1 0 0
vt2 cptrim2 0 0
vt3 cptrim3 0 {{vdd}}
vlo lo 0 0
vhi hi 0 {{vdd}}
vout cp 0 0.9
xb vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib0 ib1 ib2 ib3 bias
xp x x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm ib_v2i x 0
xc0 vdd 0 ib0 lo hi lo hi cp cp_slice
xc1 vdd 0 ib1 lo hi lo hi cp cp_slice
xc2 vdd 0 ib2 lo hi lo hi cp cp_slice
xc3 vdd 0 ib3 lo hi lo hi cp cp_slice
.option method=trap
.tran 0.2n 1500n
.control
set num_threads=1
run
meas tran i_v2i_final find i(vm) at=1490n
let ivth = 0.98*i_v2i_final
meas tran t_v2i_2pct when i(vm)=ivth cross=last
meas tran v_ib_cp0_final find v(ib0) at=1490n
let vth = v_ib_cp0_final+0.01
meas tran t_ib_cp0_10mv when v(ib0)=vth cross=last
.endc
.end
