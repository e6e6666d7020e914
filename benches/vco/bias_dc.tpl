* bias DC bench: one cptrim code; pump pins held at 1.0 V (slice diode), compliance 0.6..1.3 V
.include @HDR@
.include @BIAS@
vdd vdd 0 {vdd}
* en and codes: DC through 1 kOhm (gate inputs only, no DC current)
ven se 0 {vdd}
ren se en 1k
vc0 s0 0 @C0@
rc0 s0 cptrim0 1k
vc1 s1 0 @C1@
rc1 s1 cptrim1 1k
vc2 s2 0 @C2@
rc2 s2 cptrim2 1k
vc3 s3 0 @C3@
rc3 s3 cptrim3 1k
vp0 ib_cp0 0 1.0
vp1 ib_cp1 0 1.0
vp2 ib_cp2 0 1.0
vp3 ib_cp3 0 1.0
vpv ib_v2i 0 0.7
xb vdd 0 en cptrim0 cptrim1 cptrim2 cptrim3 ib_v2i ib_cp0 ib_cp1 ib_cp2 ib_cp3 bias
.control
op
let icp=-i(vp0)
let iv=-i(vpv)
let idd=-i(vdd)
print icp iv idd
dc vp0 0.6 1.3 0.7
let ilo=-i(vp0)[0]
let ihi=-i(vp0)[1]
print ilo ihi
alter ven dc=0
op
let off=-i(vp0)
let offv=-i(vpv)
let offdd=-i(vdd)
print off offv offdd
.endc
.end
