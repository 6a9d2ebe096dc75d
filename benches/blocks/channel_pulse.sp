channel pulse response, one 40 ps bit of 400 mV differential, 50 ohm per leg
.include $ROOT/channel/channel14.sp

* SOURCES
* Each leg swings 0.4 V behind 50 ohm, so a matched load would see 400 mV differential.
VP sp 0 pwl(0 0 100p 0 110p 0.4 140p 0.4 150p 0)
VN sn 0 pwl(0 0 100p 0 110p -0.4 140p -0.4 150p 0)
RSP sp inp 50
RSN sn inn 50
X1 inp inn outp outn 0 channel14
RLP outp 0 50
RLN outn 0 50

.control
tran 1p 2.6n 0 1p
let tran_end = time[length(time)-1]
print tran_end
let vd = v(outp) - v(outn)
meas tran peak max vd from=1n to=2.6n
meas tran peak_time max_at vd from=1n to=2.6n
let peak_mv = peak * 1000
let delay_ui = (peak_time - 125p) / 40p
let pre_time = peak_time - 40p
let post_time = peak_time + 40p
meas tran pre find vd at=$&pre_time
meas tran post find vd at=$&post_time
let pre_mv = pre * 1000
let post_mv = post * 1000
print peak_mv delay_ui pre_mv post_mv
.endc
.end
