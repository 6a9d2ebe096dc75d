* ser16to4 lane order and timing at 6.25 GHz
.include $ROOT/cells/ser4.sp
.include $ROOT/cells/cml_latch.sp
.include $ROOT/blocks/ser16to4.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vser vser 0 {vdd}

* CK6 FROM A CMOS INVERTER
Vckin ckin 0 PULSE({vdd} 0 100p 15p 15p 65p 160p)
Rckin ckin ckg 100
Nck_n ck ckg 0 0 nmos_rvt l=20n nfin=4
Nck_p ck ckg vdd vdd pmos_rvt l=20n nfin=4
Cck ck 0 {3f*wire_scale}

* LOAD PULSE, ONE CK6 PERIOD IN EVERY FOUR
Vld ldin 0 PULSE(0 {vdd} 460p 20p 20p 140p 640p)
Rld ldin ld 200

* LANES, NINE WORDS, EACH CHANGING HALF A WORD AWAY FROM ITS LOAD EDGE
Vl0 l0in 0 PWL(0 {vdd} 900p {vdd} 925p 0 1540p 0 1565p {vdd} 2180p {vdd} 2205p {vdd} 2820p {vdd} 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p {vdd} 5380p {vdd} 5405p 0)
Rl0 l0in l0 200
Vl1 l1in 0 PWL(0 {vdd} 900p {vdd} 925p 0 1540p 0 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p {vdd} 5380p {vdd} 5405p {vdd})
Rl1 l1in l1 200
Vl2 l2in 0 PWL(0 0 900p 0 925p {vdd} 1540p {vdd} 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p {vdd} 4100p {vdd} 4125p 0 4740p 0 4765p {vdd} 5380p {vdd} 5405p {vdd})
Rl2 l2in l2 200
Vl3 l3in 0 PWL(0 0 900p 0 925p {vdd} 1540p {vdd} 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p {vdd} 5380p {vdd} 5405p {vdd})
Rl3 l3in l3 200
Vl4 l4in 0 PWL(0 0 900p 0 925p {vdd} 1540p {vdd} 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p {vdd} 4100p {vdd} 4125p 0 4740p 0 4765p 0 5380p 0 5405p {vdd})
Rl4 l4in l4 200
Vl5 l5in 0 PWL(0 0 900p 0 925p {vdd} 1540p {vdd} 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p {vdd} 4100p {vdd} 4125p 0 4740p 0 4765p 0 5380p 0 5405p 0)
Rl5 l5in l5 200
Vl6 l6in 0 PWL(0 {vdd} 900p {vdd} 925p 0 1540p 0 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p 0 5380p 0 5405p 0)
Rl6 l6in l6 200
Vl7 l7in 0 PWL(0 {vdd} 900p {vdd} 925p 0 1540p 0 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p 0 5380p 0 5405p 0)
Rl7 l7in l7 200
Vl8 l8in 0 PWL(0 {vdd} 900p {vdd} 925p 0 1540p 0 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p {vdd} 5380p {vdd} 5405p {vdd})
Rl8 l8in l8 200
Vl9 l9in 0 PWL(0 0 900p 0 925p {vdd} 1540p {vdd} 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p {vdd} 4100p {vdd} 4125p 0 4740p 0 4765p {vdd} 5380p {vdd} 5405p {vdd})
Rl9 l9in l9 200
Vl10 l10in 0 PWL(0 {vdd} 900p {vdd} 925p 0 1540p 0 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p {vdd} 5380p {vdd} 5405p 0)
Rl10 l10in l10 200
Vl11 l11in 0 PWL(0 0 900p 0 925p {vdd} 1540p {vdd} 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p {vdd} 5380p {vdd} 5405p {vdd})
Rl11 l11in l11 200
Vl12 l12in 0 PWL(0 0 900p 0 925p {vdd} 1540p {vdd} 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p {vdd} 4100p {vdd} 4125p 0 4740p 0 4765p 0 5380p 0 5405p 0)
Rl12 l12in l12 200
Vl13 l13in 0 PWL(0 {vdd} 900p {vdd} 925p 0 1540p 0 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p 0 5380p 0 5405p {vdd})
Rl13 l13in l13 200
Vl14 l14in 0 PWL(0 0 900p 0 925p {vdd} 1540p {vdd} 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p 0 3460p 0 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p 0 5380p 0 5405p {vdd})
Rl14 l14in l14 200
Vl15 l15in 0 PWL(0 {vdd} 900p {vdd} 925p 0 1540p 0 1565p {vdd} 2180p {vdd} 2205p 0 2820p 0 2845p {vdd} 3460p {vdd} 3485p 0 4100p 0 4125p {vdd} 4740p {vdd} 4765p 0 5380p 0 5405p 0)
Rl15 l15in l15 200

Xdut l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 ld ck
+ q0 q0b q1 q1b q2 q2b q3 q3b vser 0 ser16to4

* 4:2 INPUT LATCHES, TRANSPARENT WHILE CK6 IS LOW
Vc6p c6p_in 0 PULSE({vdd-0.35} {vdd} 100p 10p 10p 70p 160p)
Vc6n c6n_in 0 PULSE({vdd} {vdd-0.35} 100p 10p 10p 70p 160p)
Rc6p c6p_in c6p 50
Rc6n c6n_in c6n 50
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20
Xlatch0 q0 q0b c6n c6p l0p l0n vbn vdd 0 cml_latch
Xlatch1 q1 q1b c6n c6p l1p l1n vbn vdd 0 cml_latch
Xlatch2 q2 q2b c6n c6p l2p l2n vbn vdd 0 cml_latch
Xlatch3 q3 q3b c6n c6p l3p l3n vbn vdd 0 cml_latch

.tran 0.5p 6400p
.control
run
let tran_end = time[length(time)-1]
print tran_end
let half = vdd/2

* LANE ORDER
* Lane i+4j leaves on q_i in period j after the load edge.
let errors = 0
let bits = 0
let word = 1
while word <= 9
  let k = 4*word
  meas tran tload when v(ck)=half rise=$&k
  let tl = tload
  foreach lane 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let slot = floor($lane/4)
    let reg = $lane - 4*slot
    let ts = tl + slot*160p + 130p
    meas tran expect find v(l$lane) at=$&tl
    if reg = 0
      meas tran vq find v(q0) at=$&ts
      meas tran vqb find v(q0b) at=$&ts
    end
    if reg = 1
      meas tran vq find v(q1) at=$&ts
      meas tran vqb find v(q1b) at=$&ts
    end
    if reg = 2
      meas tran vq find v(q2) at=$&ts
      meas tran vqb find v(q2b) at=$&ts
    end
    if reg = 3
      meas tran vq find v(q3) at=$&ts
      meas tran vqb find v(q3b) at=$&ts
    end
    if (vq > half) ne (expect > half)
      let errors = errors + 1
    end
    if (vqb > half) eq (expect > half)
      let errors = errors + 1
    end
    let bits = bits + 1
  end
  let word = word + 1
end
let ser16_bits = bits
let ser16_errors = errors
print ser16_bits ser16_errors

* CLOCK TO Q OF EVERY OUTPUT
let ckq_max = 0
let ckq_min = 1
let skew_max = 0
foreach out 0 1 2 3
  let n = 6
  while n <= 38
    meas tran tck when v(ck)=half rise=$&n
    let tfrom = tck
    let tto = tck + 150p
    * A failed meas keeps its old value, so only windows in which q changes are measured.
    meas tran qfrom find v(q$out) at=$&tfrom
    meas tran qto find v(q$out) at=$&tto
    if (qfrom > half) ne (qto > half)
      meas tran tq when v(q$out)=half cross=1 from=$&tfrom to=$&tto
      meas tran tqb when v(q{$out}b)=half cross=1 from=$&tfrom to=$&tto
      meas tran tx when v(q$out)=v(q{$out}b) cross=1 from=$&tfrom to=$&tto
      let tc = tx - tck
      if tc > ckq_max
        let ckq_max = tc
      end
      if tc < ckq_min
        let ckq_min = tc
      end
      if abs(tq - tqb) > skew_max
        let skew_max = abs(tq - tqb)
      end
    end
    let n = n + 1
  end
end
let ser16_ckq_max_ps = ckq_max*1e12
let ser16_ckq_min_ps = ckq_min*1e12
let ser16_skew_ps = skew_max*1e12
print ser16_ckq_max_ps ser16_ckq_min_ps ser16_skew_ps

* CURRENT OVER FOUR WORDS
meas tran iser avg i(vser) from=3150p to=5710p
let ser16_ua = -iser*1e6
print ser16_ua
.endc
.end
