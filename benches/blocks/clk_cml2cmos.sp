* cml2cmos at CK6 and CK1, driven by tree buffers and loaded by four ser4 clock inputs
.include $ROOT/cells/cml_clkbuf.sp
.include $ROOT/cells/cml2cmos.sp
.include $ROOT/cells/ser4.sp

.param swing=0.35

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcv6 vcv6 0 {vdd}
Vcv1 vcv1 0 {vdd}
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ bias stand-in, 250 uA into a 20-fin diode

* BENCH CLOCKS
V6p s6p 0 pulse({vdd-swing} {vdd} 100p 10p 10p 70p 160p)
V6n s6n 0 pulse({vdd} {vdd-swing} 100p 10p 10p 70p 160p)
V1p s1p 0 pulse({vdd-swing} {vdd} 100p 10p 10p 310p 640p)
V1n s1n 0 pulse({vdd} {vdd-swing} 100p 10p 10p 310p 640p)
R6p s6p i6p 50
R6n s6n i6n 50
R1p s1p i1p 50
R1n s1n i1n 50

* CK6, AS IN THE TREE
Xb6 i6p i6n c6p c6n vbn vdd 0 cml_clkbuf scale=2
Cw6p c6p 0 {3f*wire_scale}
Cw6n c6n 0 {3f*wire_scale}
Xc6 c6p c6n ck6cmos vcv6 0 cml2cmos
Cw6c ck6cmos 0 {3f*wire_scale}
Vlo lo 0 0
Vhi hi 0 {vdd}
Xq0 lo hi lo hi lo ck6cmos q0 q0b vdd 0 ser4
Xq1 hi lo hi lo lo ck6cmos q1 q1b vdd 0 ser4
Xq2 lo hi lo hi lo ck6cmos q2 q2b vdd 0 ser4
Xq3 hi lo hi lo lo ck6cmos q3 q3b vdd 0 ser4

* CK1, AS IN THE TREE
Xb1 i1p i1n c1p c1n vbn vdd 0 cml_clkbuf
Xc1 c1p c1n ck1cmos vcv1 0 cml2cmos
Nl1_n l1 ck1cmos 0 0 nmos_lvt l=20n nfin=1 $ load_gen clock inverter stand-in
Nl1_p l1 ck1cmos vdd vdd pmos_lvt l=20n nfin=1 $ load_gen clock inverter stand-in

.tran 0.5p 2200p
.control
run
let tran_end = time[length(time)-1]
print tran_end
let vsup = vdd[0]
let half = vsup/2
let in6 = v(i6p)-v(i6n)
let in1 = v(i1p)-v(i1n)

* CK6
meas tran a6 when in6=0 rise=1 td=1.2n
let t6 = a6
meas tran b6 when in6=0 fall=1 td=$&t6
meas tran r6 when v(ck6cmos)=$&half rise=1 td=$&t6
meas tran f6 when v(ck6cmos)=$&half fall=1 td=$&t6
meas tran r6b when v(ck6cmos)=$&half rise=2 td=$&t6
let ck6_delay_rise_ps = (r6-a6)*1e12
let ck6_delay_fall_ps = (f6-b6)*1e12
let ck6_duty_pct = 100*(f6-r6)/(r6b-r6)
print ck6_delay_rise_ps ck6_delay_fall_ps ck6_duty_pct
let lo6 = 0.2*vsup
let hi6 = 0.8*vsup
meas tran e6a when v(ck6cmos)=$&lo6 rise=1 td=$&t6
meas tran e6b when v(ck6cmos)=$&hi6 rise=1 td=$&t6
meas tran e6c when v(ck6cmos)=$&hi6 fall=1 td=$&t6
meas tran e6d when v(ck6cmos)=$&lo6 fall=1 td=$&t6
let ck6_rise_ps = (e6b-e6a)*1e12
let ck6_fall_ps = (e6d-e6c)*1e12
print ck6_rise_ps ck6_fall_ps

* CK1
meas tran a1 when in1=0 rise=1 td=0.9n
let t1 = a1
meas tran b1 when in1=0 fall=1 td=$&t1
meas tran r1 when v(ck1cmos)=$&half rise=1 td=$&t1
meas tran f1 when v(ck1cmos)=$&half fall=1 td=$&t1
meas tran r1b when v(ck1cmos)=$&half rise=2 td=$&t1
let ck1_delay_rise_ps = (r1-a1)*1e12
let ck1_delay_fall_ps = (f1-b1)*1e12
let ck1_duty_pct = 100*(f1-r1)/(r1b-r1)
print ck1_delay_rise_ps ck1_delay_fall_ps ck1_duty_pct

* CURRENTS
meas tran i6 avg i(Vcv6) from=1.2n to=2.16n
meas tran i1 avg i(Vcv1) from=0.74n to=2.02n
let ck6_converter_ma = -i6*1e3
let ck1_converter_ma = -i1*1e3
print ck6_converter_ma ck1_converter_ma
.endc
.end
