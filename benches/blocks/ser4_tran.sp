* ser4 load, shift, clock-to-q and current at 6.25 GHz
.include $ROOT/cells/ser4.sp
.include $ROOT/cells/cml_latch.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vser vser 0 {vdd}

* CK6 FROM A CMOS INVERTER
Vckin ckin 0 PULSE({vdd} 0 100p 15p 15p 65p 160p)
Rckin ckin ckg 100
Nck_n ck ckg 0 0 nmos_rvt l=20n nfin=4
Nck_p ck ckg vdd vdd pmos_rvt l=20n nfin=4
Cck ck 0 1f

* LOAD PULSE, ONE CK6 PERIOD IN EVERY FOUR
Vld ldin 0 PULSE(0 {vdd} 460p 20p 20p 140p 640p)
Rld ldin ld 200

* DATA, CHANGING HALF A WORD AWAY FROM THE LOAD EDGE
Vd0 d0in 0 PULSE(0 {vdd} 900p 25p 25p 615p 1280p)
Vd1 d1in 0 PULSE(0 {vdd} 900p 25p 25p 1255p 2560p)
Vd2 d2in 0 PULSE({vdd} 0 900p 25p 25p 2535p 5120p)
Vd3 d3in 0 PULSE({vdd} 0 900p 25p 25p 615p 1280p)
Rd0 d0in d0 200
Rd1 d1in d1 200
Rd2 d2in d2 200
Rd3 d3in d3 200

Xdut d0 d1 d2 d3 ld ck q qb vser 0 ser4

* OUTPUT LOAD, 2 FF OF WIRE AND THE 4:2 INPUT LATCH
* The latch is transparent while CK6 is low, as the first latch of the 4:2. CK6 is CML from 50 ohm.
Cq q 0 {2f*wire_scale}
Cqb qb 0 {2f*wire_scale}
Vc6p c6p_in 0 PULSE({vdd-0.35} {vdd} 100p 10p 10p 70p 160p)
Vc6n c6n_in 0 PULSE({vdd} {vdd-0.35} 100p 10p 10p 70p 160p)
Rc6p c6p_in c6p 50
Rc6n c6n_in c6n 50
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20
Xlatch q qb c6n c6p lp ln vbn vdd 0 cml_latch

.tran 0.5p 5900p
.control
run
let tran_end = time[length(time)-1]
print tran_end
let half = vdd/2

* CLOCK TO Q, SKEW AND EDGES OVER EVERY CHANGE OF Q
let first_edge = 8
let last_edge = 35
let n = first_edge
let ckq_max = 0
let ckq_min = 1
let skew_max = 0
let rise_max = 0
let changes = 0
while n <= last_edge
  meas tran tck when v(ck)=half rise=$&n
  let tfrom = tck
  let tto = tck + 150p
  * A failed meas keeps its old value, so only windows in which q changes are measured.
  meas tran qfrom find v(q) at=$&tfrom
  meas tran qto find v(q) at=$&tto
  if (qfrom > half) ne (qto > half)
    meas tran tq when v(q)=half cross=1 from=$&tfrom to=$&tto
    meas tran tqb when v(qb)=half cross=1 from=$&tfrom to=$&tto
    meas tran tx when v(q)=v(qb) cross=1 from=$&tfrom to=$&tto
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
    let changes = changes + 1
  end
  let n = n + 1
end
print changes
let ser4_ckq_max_ps = ckq_max*1e12
let ser4_ckq_min_ps = ckq_min*1e12
let ser4_skew_ps = skew_max*1e12
print ser4_ckq_max_ps ser4_ckq_min_ps ser4_skew_ps

* BIT CHECK, Q SAMPLED LATE IN EACH PERIOD AGAINST THE LOADED WORD
let errors = 0
let bits = 0
let word = 1
while word <= 8
  let k = 4*word
  meas tran tload when v(ck)=half rise=$&k
  let tl = tload
  meas tran b0 find v(d0) at=$&tl
  meas tran b1 find v(d1) at=$&tl
  meas tran b2 find v(d2) at=$&tl
  meas tran b3 find v(d3) at=$&tl
  let expect = vector(4)
  let expect[0] = b0
  let expect[1] = b1
  let expect[2] = b2
  let expect[3] = b3
  let j = 0
  while j < 4
    let ts = tl + j*160p + 130p
    if ts < tran_end
      meas tran vq find v(q) at=$&ts
      meas tran vqb find v(qb) at=$&ts
      if (vq > half) ne (expect[j] > half)
        let errors = errors + 1
      end
      if (vqb > half) eq (expect[j] > half)
        let errors = errors + 1
      end
      let bits = bits + 1
    end
    let j = j + 1
  end
  let word = word + 1
end
let ser4_bits = bits
let ser4_errors = errors
print ser4_bits ser4_errors

* Q EDGES, 20 TO 80 PERCENT
meas tran tr1 when v(q)=0.2*vdd rise=1 td=1n
let tfrom = tr1
meas tran tr2 when v(q)=0.8*vdd rise=1 from=$&tfrom
meas tran tf1 when v(q)=0.8*vdd fall=1 td=1n
let tfrom = tf1
meas tran tf2 when v(q)=0.2*vdd fall=1 from=$&tfrom
let ser4_rise_ps = (tr2 - tr1)*1e12
let ser4_fall_ps = (tf2 - tf1)*1e12
print ser4_rise_ps ser4_fall_ps

* CURRENT OVER FOUR WORDS
meas tran iser avg i(vser) from=3150p to=5710p
let ser4_ua = -iser*1e6
print ser4_ua
.endc
.end
