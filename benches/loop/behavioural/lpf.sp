* Behavioural view of lpf (development only): ideal R and C; values follow the transistor view's first cut.
.subckt lpf vss cp vctrl
r1 cp n1 5.8k
c1 n1 vss 91p
c2 cp vss 9p
r3 cp vctrl 5k
c3 vctrl vss 2p
.ends lpf
