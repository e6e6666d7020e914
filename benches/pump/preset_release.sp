* preset_release: vctrl_preset released (all presets low), cp held by a source: the leakage current out of cp
* at 0.6 / 0.9 / 1.2 V and the small-signal capacitance it puts on cp (AC at 1 MHz, at each of those voltages).
* benches/pump/preset_release.py fills in HEADER, CELL and VDDV and reads the `name = value` lines.
* ---------------------------------------------------------------- Include
.include HEADER
.include CELL
* ---------------------------------------------------------------- Options
.option method=trap
* ---------------------------------------------------------------- Parameters
.param fac=1e6
* ---------------------------------------------------------------- Sources
Vdd vdd 0 VDDV
Vss vss 0 0
* the logic's preset outputs, all low, each through 1 kohm (kit buffer output resistance)
Rp0 vss preset0 1k
Rp1 vss preset1 1k
Rp2 vss preset2 1k
* cp held by the instrument: DC level plus a 1 V AC test signal
Vcp cp 0 dc 0.6 ac 1
* ---------------------------------------------------------------- DUT
X1 vdd vss preset0 preset1 preset2 cp vctrl_preset
* ---------------------------------------------------------------- Measures
* (in .control: op for the leakage, ac at fac for the capacitance, printed as name = value)
* ---------------------------------------------------------------- Control
.control
set num_threads=1
* leakage out of cp = current the source delivers into cp = -i(vcp)
op
let ilk_0p6 = -i(vcp)
let idd_0p6 = -i(vdd)
print ilk_0p6 idd_0p6
ac lin 1 1e6 1e6
let cap_0p6 = imag(-i(vcp)) / (2 * pi * 1e6)
print cap_0p6
alter vcp dc = 0.9
op
let ilk_0p9 = -i(vcp)
let idd_0p9 = -i(vdd)
print ilk_0p9 idd_0p9
ac lin 1 1e6 1e6
let cap_0p9 = imag(-i(vcp)) / (2 * pi * 1e6)
print cap_0p9
alter vcp dc = 1.2
op
let ilk_1p2 = -i(vcp)
let idd_1p2 = -i(vdd)
print ilk_1p2 idd_1p2
ac lin 1 1e6 1e6
let cap_1p2 = imag(-i(vcp)) / (2 * pi * 1e6)
print cap_1p2
.endc
.end
