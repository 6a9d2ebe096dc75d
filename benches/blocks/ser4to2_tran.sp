* ser4to2 with a known four-lane pattern, loaded by the first tap latches
.include $ROOT/cells/cml_latch.sp
.include $ROOT/cells/cml_mux2.sp
.include $ROOT/blocks/ser4to2.sp

.param swing=0.35
.param launch=60p

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vblock vblock 0 {vdd}
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ bias stand-in, 250 uA into a 20-fin diode

* CLOCKS
* CK6 and CK12 rise together, crossing at 105 ps.
Vck6p ck6ps 0 pulse({vdd-swing} {vdd} 100p 10p 10p 70p 160p)
Vck6n ck6ns 0 pulse({vdd} {vdd-swing} 100p 10p 10p 70p 160p)
Rck6p ck6ps ck6p 50
Rck6n ck6ns ck6n 50
Vck12p ck12ps 0 pulse({vdd-swing} {vdd} 100p 10p 10p 30p 80p)
Vck12n ck12ns 0 pulse({vdd} {vdd-swing} 100p 10p 10p 30p 80p)
Rck12p ck12ps ck12p 50
Rck12n ck12ns ck12n 50

* CMOS LANES
* Bit k of each lane starts its 30 ps edge at launch after CK6 rising edge k (105 ps + k x 160 ps).
Vq0 q0s 0 pwl(0 0 {105p+launch} 0 {135p+launch} {vdd} {265p+launch} {vdd} {295p+launch} 0 {425p+launch} 0 {455p+launch} {vdd} {745p+launch} {vdd} {775p+launch} 0 {1065p+launch} 0 {1095p+launch} {vdd} {1225p+launch} {vdd} {1255p+launch} 0)
Vq0b q0bs 0 pwl(0 {vdd} {105p+launch} {vdd} {135p+launch} 0 {265p+launch} 0 {295p+launch} {vdd} {425p+launch} {vdd} {455p+launch} 0 {745p+launch} 0 {775p+launch} {vdd} {1065p+launch} {vdd} {1095p+launch} 0 {1225p+launch} 0 {1255p+launch} {vdd})
Vq1 q1s 0 pwl(0 0 {265p+launch} 0 {295p+launch} {vdd} {585p+launch} {vdd} {615p+launch} 0 {745p+launch} 0 {775p+launch} {vdd} {905p+launch} {vdd} {935p+launch} 0 {1225p+launch} 0 {1255p+launch} {vdd})
Vq1b q1bs 0 pwl(0 {vdd} {265p+launch} {vdd} {295p+launch} 0 {585p+launch} 0 {615p+launch} {vdd} {745p+launch} {vdd} {775p+launch} 0 {905p+launch} 0 {935p+launch} {vdd} {1225p+launch} {vdd} {1255p+launch} 0)
Vq2 q2s 0 pwl(0 0 {105p+launch} 0 {135p+launch} {vdd} {425p+launch} {vdd} {455p+launch} 0 {745p+launch} 0 {775p+launch} {vdd} {905p+launch} {vdd} {935p+launch} 0 {1065p+launch} 0 {1095p+launch} {vdd} {1225p+launch} {vdd} {1255p+launch} 0)
Vq2b q2bs 0 pwl(0 {vdd} {105p+launch} {vdd} {135p+launch} 0 {425p+launch} 0 {455p+launch} {vdd} {745p+launch} {vdd} {775p+launch} 0 {905p+launch} 0 {935p+launch} {vdd} {1065p+launch} {vdd} {1095p+launch} 0 {1225p+launch} 0 {1255p+launch} {vdd})
Vq3 q3s 0 pwl(0 0 {425p+launch} 0 {455p+launch} {vdd} {905p+launch} {vdd} {935p+launch} 0 {1065p+launch} 0 {1095p+launch} {vdd})
Vq3b q3bs 0 pwl(0 {vdd} {425p+launch} {vdd} {455p+launch} 0 {905p+launch} 0 {935p+launch} {vdd} {1065p+launch} {vdd} {1095p+launch} 0)
Rq0 q0s q0 100
Rq0b q0bs q0b 100
Rq1 q1s q1 100
Rq1b q1bs q1b 100
Rq2 q2s q2 100
Rq2b q2bs q2b 100
Rq3 q3s q3 100
Rq3b q3bs q3b 100
Cq0 q0 0 {2f*wire_scale}
Cq0b q0b 0 {2f*wire_scale}
Cq1 q1 0 {2f*wire_scale}
Cq1b q1b 0 {2f*wire_scale}
Cq2 q2 0 {2f*wire_scale}
Cq2b q2b 0 {2f*wire_scale}
Cq3 q3 0 {2f*wire_scale}
Cq3b q3b 0 {2f*wire_scale}

* SERIALISER AND THE E1 AND O1 LATCHES AS ITS LOAD
Xdut q0 q0b q1 q1b q2 q2b q3 q3b ck6p ck6n evp evn odp odn vbn vblock 0 ser4to2
Xe1 evp evn ck12p ck12n e1p e1n vbn vdd 0 cml_latch
Xo1 odp odn ck12p ck12n o1p o1n vbn vdd 0 cml_latch

.tran 0.5p 1700p
.control
run
let tran_end = time[length(time)-1]
print tran_end

let ck6 = v(ck6p)-v(ck6n)
let ev = v(evp)-v(evn)
let od = v(odp)-v(odn)

* BIT CHECK
* Even bit 2k is q0[k], sampled 290 ps after CK6 rising edge k, and bit 2k+1 is q2[k], 80 ps later.
* The odd stream carries q1 and q3 on the same times.
compose even_expected values 1 1 0 1 1 0 1 0 0 1 0 0 1 1 0 0
compose odd_expected values 0 0 1 0 1 1 0 1 1 1 0 0 0 1 1 1
let even_errors = 0
let odd_errors = 0
let even_margin = 1
let odd_margin = 1
let i = 0
while i < 16
  let t_sample = 395e-12 + 80e-12*i
  meas tran even_value find ev at=$&t_sample
  meas tran odd_value find od at=$&t_sample
  if (even_value > 0) ne (even_expected[i] > 0.5)
    let even_errors = even_errors + 1
  end
  if (odd_value > 0) ne (odd_expected[i] > 0.5)
    let odd_errors = odd_errors + 1
  end
  let even_margin = min(even_margin, abs(even_value))
  let odd_margin = min(odd_margin, abs(odd_value))
  let i = i + 1
end
print even_errors odd_errors even_margin odd_margin

* OUTPUT TIMING
* Both streams change at 505 ps (CK6 falling edge, q2 to q0) and at 585 ps (rising edge, q0 to q2).
meas tran ck6_fall when ck6=0 fall=3
meas tran ck6_rise when ck6=0 rise=4
meas tran ev_fall when ev=0 cross=1 td=495p
meas tran od_fall when od=0 cross=1 td=495p
meas tran ev_rise when ev=0 cross=1 td=575p
meas tran od_rise when od=0 cross=1 td=575p
let ck6_fall_to_even = ev_fall - ck6_fall
let ck6_fall_to_odd = od_fall - ck6_fall
let ck6_rise_to_even = ev_rise - ck6_rise
let ck6_rise_to_odd = od_rise - ck6_rise
print ck6_fall_to_even ck6_fall_to_odd ck6_rise_to_even ck6_rise_to_odd

* CURRENT
meas tran i_block avg i(vblock) from=105p to=1545p
let current_ma = -i_block*1e3
print current_ma
.endc
.end
