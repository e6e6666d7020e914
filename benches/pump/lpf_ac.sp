* lpf_ac: transimpedance vctrl/i(cp) of analog/lpf.sp with the V2I gate load (20 fF) on vctrl,
* compared by the run script with the transfer function that python/ustapll/loop_filter.py sizes.
.include HEADER
.include ../../analog/lpf.sp
Iin 0 cp DC 0 AC 1
Cv2i vctrl 0 20f
X1 0 cp vctrl lpf
.control
set num_threads=1
ac dec 10 10k 100meg
let zm = abs(v(vctrl))
let zp = cph(v(vctrl))*180/pi
meas ac z_100k find zm at=100k
meas ac z_1m find zm at=1meg
meas ac z_3m find zm at=3meg
meas ac z_10m find zm at=10meg
meas ac p_1m find zp at=1meg
meas ac p_3m find zp at=3meg
.endc
.end
