* Behavioural view of lpf (development only): ideal R and C with the values of analog/lpf.sp.
.subckt lpf vss cp vctrl
r1 cp n1 6.397k
c1 n1 vss 157.9p
c2 cp vss 2.878p
r3 cp vctrl 30.35k
c3 vctrl vss 0.9594p
.ends lpf
