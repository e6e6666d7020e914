* preset_leak: vctrl_preset released (all presets low), cp held at VCPV by a source:
* leakage out of cp and supply current.
.include HEADER
.include ../../analog/vctrl_preset.sp
.option method=trap
Vdd vdd 0 VDDV
Vss vss 0 0
Rp0 vss preset0 1k
Rp1 vss preset1 1k
Rp2 vss preset2 1k
X1 vdd vss preset0 preset1 preset2 cp vctrl_preset
Vcp cp 0 0.6
.control
set num_threads=1
op
let ilk_lo = i(vcp)
print ilk_lo
let idd_lo = -i(vdd)
print idd_lo
alter vcp dc = 1.2
op
let ilk_hi = i(vcp)
print ilk_hi
let idd_hi = -i(vdd)
print idd_hi
.endc
.end
