* cml_mux2 at 12.5 GHz, loaded by a latch
.include $ROOT/cells/cml_mux2.sp
.include $ROOT/cells/cml_latch.sp

.param swing=0.35

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcell vcell 0 {vdd}
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ bias stand-in, 250 uA into a 20-fin diode

* CLOCK
* Crossings at 105 ps plus 40 ps steps, a selected first.
Vckp ckps 0 pulse({vdd-swing} {vdd} 100p 10p 10p 30p 80p)
Vckn ckns 0 pulse({vdd} {vdd-swing} 100p 10p 10p 30p 80p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* DATA
* a = 1 and b = 0 toggle y with the clock, then a falls at 205 ps in its own half and b rises at 245 ps in its own.
Vap aps 0 pwl(0 {vdd} 200p {vdd} 210p {vdd-swing})
Van ans 0 pwl(0 {vdd-swing} 200p {vdd-swing} 210p {vdd})
Vbp bps 0 pwl(0 {vdd-swing} 240p {vdd-swing} 250p {vdd})
Vbn bns 0 pwl(0 {vdd} 240p {vdd} 250p {vdd-swing})
Rap aps ap 50
Ran ans an 50
Rbp bps bp 50
Rbn bns bn 50

* SELECTOR AND NEXT STAGE
Xdut ap an bp bn ckp ckn yp yn vbn vcell 0 cml_mux2
Xload yp yn ckn ckp lp ln vbn vdd 0 cml_latch

.tran 0.5p 360p
.control
run
let tran_end = time[length(time)-1]
print tran_end

let ck = v(ckp)-v(ckn)
let a = v(ap)-v(an)
let b = v(bp)-v(bn)
let y = v(yp)-v(yn)

* clock to y
meas tran ck_a when ck=0 rise=1
meas tran y_a when y=0 rise=1
meas tran ck_b when ck=0 fall=1
meas tran y_b when y=0 fall=1
let tcky_rise = y_a - ck_a
let tcky_fall = y_b - ck_b
print tcky_rise tcky_fall

* data to y
meas tran a_c when a=0 fall=1
meas tran y_c when y=0 fall=2
meas tran b_d when b=0 rise=1
meas tran y_d when y=0 rise=3
let tay_fall = y_c - a_c
let tby_rise = y_d - b_d
print tay_fall tby_rise

* levels and edge
meas tran yp_high avg v(yp) from=125p to=140p
meas tran yp_low avg v(yp) from=165p to=180p
meas tran yn_high avg v(yn) from=165p to=180p
meas tran yn_low avg v(yn) from=125p to=140p
let swing_yp = yp_high - yp_low
let swing_yn = yn_high - yn_low
let y_hi = yp_high - yn_low
let y_lo = yp_low - yn_high
let y20 = y_lo + 0.2*(y_hi-y_lo)
let y80 = y_lo + 0.8*(y_hi-y_lo)
meas tran t20 when y=y20 rise=1
meas tran t80 when y=y80 rise=1
let edge_2080 = t80 - t20
print swing_yp swing_yn edge_2080

* supply current over whole clock periods
meas tran i_cell avg i(vcell) from=105p to=345p
let current_ua = -i_cell*1e6
print current_ua
.endc
.end
