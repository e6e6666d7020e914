* steer_rc.sp: an RC low-pass driven by a 100 MHz pulse, 1 us of transient: the input of tests/test_loop_steer.py
* (SteeredRun's stop, resume and wrdata against the same deck in batch mode). Written by hand.
v1 in 0 pulse(0 1 0 1n 1n 4n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p 1u
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
.endc
.end
