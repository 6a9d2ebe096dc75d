* cml_latch at 12.5 GHz, loaded by a second latch
.include $ROOT/cells/cml_latch.sp

.param swing=0.35

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcell vcell 0 {vdd}
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ bias stand-in, 250 uA into a 20-fin diode

* CLOCK
* Crossings at 105 ps plus 80 ps steps, high half first.
Vckp ckps 0 pulse({vdd-swing} {vdd} 100p 10p 10p 30p 80p)
Vckn ckns 0 pulse({vdd} {vdd-swing} 100p 10p 10p 30p 80p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* DATA
* Odd edges fall in the hold half (clock to q), even edges in the track half (data to q).
Vdp dps 0 pwl(0 {vdd-swing} 160p {vdd-swing} 170p {vdd} 280p {vdd} 290p {vdd-swing} 320p {vdd-swing} 330p {vdd} 440p {vdd} 450p {vdd-swing})
Vdn dns 0 pwl(0 {vdd} 160p {vdd} 170p {vdd-swing} 280p {vdd-swing} 290p {vdd} 320p {vdd} 330p {vdd-swing} 440p {vdd-swing} 450p {vdd})
Rdp dps dp 50
Rdn dns dn 50

* LATCH AND NEXT STAGE
Xdut dp dn ckp ckn qp qn vbn vcell 0 cml_latch
Xload qp qn ckn ckp lp ln vbn vdd 0 cml_latch

.tran 0.5p 520p
.control
run
let tran_end = time[length(time)-1]
print tran_end

let ck = v(ckp)-v(ckn)
let d = v(dp)-v(dn)
let q = v(qp)-v(qn)

* clock to q
meas tran ck_a when ck=0 rise=2
meas tran q_a when q=0 rise=1
meas tran ck_b when ck=0 rise=4
meas tran q_b when q=0 rise=2
let tckq_rise = q_a - ck_a
let tckq_rise2 = q_b - ck_b
print tckq_rise tckq_rise2

* data to q
meas tran d_c when d=0 fall=1
meas tran q_c when q=0 fall=1
meas tran d_d when d=0 fall=2
meas tran q_d when q=0 fall=2
let tdq_fall = q_c - d_c
let tdq_fall2 = q_d - d_d
print tdq_fall tdq_fall2

* output edge, 20 to 80 percent of the settled swing
meas tran qp_high avg v(qp) from=250p to=265p
meas tran qp_low avg v(qp) from=310p to=325p
meas tran qn_high avg v(qn) from=310p to=325p
meas tran qn_low avg v(qn) from=250p to=265p
let swing_qp = qp_high - qp_low
let swing_qn = qn_high - qn_low
let q_hi = qp_high - qn_low
let q_lo = qp_low - qn_high
let q20 = q_lo + 0.2*(q_hi-q_lo)
let q80 = q_lo + 0.8*(q_hi-q_lo)
meas tran t20 when q=q20 rise=2
meas tran t80 when q=q80 rise=2
let edge_2080 = t80 - t20
print swing_qp swing_qn edge_2080

* supply current over whole clock periods
meas tran i_cell avg i(vcell) from=105p to=505p
let current_ua = -i_cell*1e6
print current_ua
.endc
.end
