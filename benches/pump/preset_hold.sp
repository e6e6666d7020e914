* preset_hold: vctrl_preset holding cp while the full pump current (4 x 14.4 uA) flows in or out,
* and release (all presets low): leakage of cp and ladder supply current.
* Preset levels enter through 1 kohm. cp also carries the loop filter (analog/lpf.sp).
.include HEADER
.include ../../analog/vctrl_preset.sp
.include ../../analog/lpf.sp
.option method=trap
Vdd vdd 0 VDDV
Vss vss 0 0
Vp0 p0s 0 0
Vp1 p1s 0 0
Vp2 p2s 0 0
Rp0 p0s preset0 1k
Rp1 p1s preset1 1k
Rp2 p2s preset2 1k
X1 vdd vss preset0 preset1 preset2 cp vctrl_preset
X2 vss cp vctrl lpf
Icp 0 cp 0
.control
set num_threads=1
* ---- preset0
alter vp0 dc = VDDV
op
let v0_0 = v(cp)
print v0_0
let iddp = -i(vdd)
print iddp
alter icp dc = 57.6e-6
op
let v0_p = v(cp)
print v0_p
alter icp dc = -57.6e-6
op
let v0_m = v(cp)
print v0_m
alter icp dc = 0
alter vp0 dc = 0
* ---- preset1
alter vp1 dc = VDDV
op
let v1_0 = v(cp)
print v1_0
alter icp dc = 57.6e-6
op
let v1_p = v(cp)
print v1_p
alter icp dc = -57.6e-6
op
let v1_m = v(cp)
print v1_m
alter icp dc = 0
alter vp1 dc = 0
* ---- preset2
alter vp2 dc = VDDV
op
let v2_0 = v(cp)
print v2_0
alter icp dc = 57.6e-6
op
let v2_p = v(cp)
print v2_p
alter icp dc = -57.6e-6
op
let v2_m = v(cp)
print v2_m
alter icp dc = 0
alter vp2 dc = 0
.endc
.end
