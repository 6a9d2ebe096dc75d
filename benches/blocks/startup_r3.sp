* start-up of the clock path from the bias reference with en low
.include $ROOT/cells/bias_gen.sp
.include $ROOT/cells/cml_clkbuf.sp
.include $ROOT/cells/cml_dcc.sp
.include $ROOT/cells/cml2cmos.sp
.include $ROOT/cells/load_gen.sp
.include $ROOT/cells/cml_latch.sp
.include $ROOT/cells/cml_mux2.sp
.include $ROOT/cells/seldrv.sp
.include $ROOT/cells/drv_unit.sp
.include $ROOT/cells/ser4.sp
.include $ROOT/blocks/clock_tree.sp

.param swing=0.35
.param duty_ps=3
.param code=0

* SUPPLIES, REFERENCE AND BIAS
* The supply ramps up in 0.5 ns, then the reference ramps in from zero over 2 ns with en held low.
* The bench clocks run from the start, as a host's clocks would.
Vtree vtree 0 pwl(0 0 0.5n {vdd})
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Iref 0 iref pwl(0 0 0.5n 0 2.5n 100u)
Rshunt iref 0 50k
Cpin iref 0 200f
Vens ens 0 0
Ren ens en 1k
Xbias iref en vbn vbn_drv bias_ok vdd 0 bias_gen

* BENCH CLOCKS
* Every clock rises at 105 ps. Only CK12 carries the duty error.
V12p s12p 0 pulse({vdd-swing} {vdd} 100p 10p 10p {40p+duty_ps*1p-10p} 80p)
V12n s12n 0 pulse({vdd} {vdd-swing} 100p 10p 10p {40p+duty_ps*1p-10p} 80p)
V6p s6p 0 pulse({vdd-swing} {vdd} 100p 10p 10p 70p 160p)
V6n s6n 0 pulse({vdd} {vdd-swing} 100p 10p 10p 70p 160p)
V1p s1p 0 pulse({vdd-swing} {vdd} 100p 10p 10p 310p 640p)
V1n s1n 0 pulse({vdd} {vdd-swing} 100p 10p 10p 310p 640p)
R12p s12p ck12inp 50
R12n s12n ck12inn 50
R6p s6p ck6inp 50
R6n s6n ck6inn 50
R1p s1p ck1inp 50
R1n s1n ck1inn 50

* DCC CODE
* Logic-level code lines through 1 kohm, two's complement.
.param u={code < 0 ? code+128 : code}
Vc0 cs0 0 {vdd*(u-2*floor(u/2))}
Vc1 cs1 0 {vdd*(floor(u/2)-2*floor(u/4))}
Vc2 cs2 0 {vdd*(floor(u/4)-2*floor(u/8))}
Vc3 cs3 0 {vdd*(floor(u/8)-2*floor(u/16))}
Vc4 cs4 0 {vdd*(floor(u/16)-2*floor(u/32))}
Vc5 cs5 0 {vdd*(floor(u/32)-2*floor(u/64))}
Vc6 cs6 0 {vdd*(floor(u/64)-2*floor(u/128))}
Rc0 cs0 c0 1k
Rc1 cs1 c1 1k
Rc2 cs2 c2 1k
Rc3 cs3 c3 1k
Rc4 cs4 c4 1k
Rc5 cs5 c5 1k
Rc6 cs6 c6 1k

* TREE
Xtree ck12inp ck12inn ck6inp ck6inn ck1inp ck1inn c0 c1 c2 c3 c4 c5 c6
+ ck12p ck12n ck6p ck6n ck6cmos ld wck ck1cmos vbn vtree 0 clock_tree

* CK12 LOAD
* Seven tap latches, H and L, and the three final selectors, each into the switch pairs of its bank.
* The selector tails load vbn_cml as it comes up. With en low the bank tails stay off.
Vdhi dhi 0 {vdd}
Vdlo dlo 0 {vdd-swing}
Xe1 dhi dlo ck12p ck12n e1p e1n vbn vdd 0 cml_latch
Xe2 dhi dlo ck12n ck12p e2p e2n vbn vdd 0 cml_latch
Xe3 dhi dlo ck12p ck12n e3p e3n vbn vdd 0 cml_latch
Xo1 dhi dlo ck12p ck12n o1p o1n vbn vdd 0 cml_latch
Xo2 dhi dlo ck12n ck12p o2p o2n vbn vdd 0 cml_latch
Xo3 dhi dlo ck12p ck12n o3p o3n vbn vdd 0 cml_latch
Xo4 dhi dlo ck12n ck12p o4p o4n vbn vdd 0 cml_latch
Xsmain dhi dlo dlo dhi ck12p ck12n smp smn vbn vdd 0 seldrv units=31
Xspre dhi dlo dlo dhi ck12p ck12n spp spn vbn vdd 0 seldrv units=3
Xspost dhi dlo dlo dhi ck12p ck12n sqp sqn vbn vdd 0 seldrv units=15
Xumain smp smn en vdd vdd vbn_drv vdd 0 drv_unit units=31
Xupre spp spn en vdd vdd vbn_drv vdd 0 drv_unit units=3
Xupost sqp sqn en vdd vdd vbn_drv vdd 0 drv_unit units=15
Cwmp smp 0 {3f*wire_scale}
Cwmn smn 0 {3f*wire_scale}
Cwrp spp 0 {3f*wire_scale}
Cwrn spn 0 {3f*wire_scale}
Cwop sqp 0 {3f*wire_scale}
Cwon sqn 0 {3f*wire_scale}

* CK6 LOAD
* Ten 4:2 latches (each first input master-slave, each second input master-slave-master) and the two selectors.
Xa1 dhi dlo ck6n ck6p a1p a1n vbn vdd 0 cml_latch
Xa2 dhi dlo ck6p ck6n a2p a2n vbn vdd 0 cml_latch
Xa3 dhi dlo ck6n ck6p a3p a3n vbn vdd 0 cml_latch
Xa4 dhi dlo ck6p ck6n a4p a4n vbn vdd 0 cml_latch
Xa5 dhi dlo ck6n ck6p a5p a5n vbn vdd 0 cml_latch
Xb1 dhi dlo ck6n ck6p b1p b1n vbn vdd 0 cml_latch
Xb2 dhi dlo ck6p ck6n b2p b2n vbn vdd 0 cml_latch
Xb3 dhi dlo ck6n ck6p b3p b3n vbn vdd 0 cml_latch
Xb4 dhi dlo ck6p ck6n b4p b4n vbn vdd 0 cml_latch
Xb5 dhi dlo ck6n ck6p b5p b5n vbn vdd 0 cml_latch
Xeven dhi dlo dlo dhi ck6n ck6p yep yen vbn vdd 0 cml_mux2
Xodd dhi dlo dlo dhi ck6n ck6p yop yon vbn vdd 0 cml_mux2

* SER4 LOAD
Xq0 dlo dhi dlo dhi ld ck6cmos q0 q0b vdd 0 ser4
Xq1 dhi dlo dhi dlo ld ck6cmos q1 q1b vdd 0 ser4
Xq2 dlo dhi dlo dhi ld ck6cmos q2 q2b vdd 0 ser4
Xq3 dhi dlo dhi dlo ld ck6cmos q3 q3b vdd 0 ser4
Vlo lo 0 0
Vhi hi 0 {vdd}

* WORD CLOCK LOAD
Nwck_n wckb wck 0 0 nmos_lvt l=20n nfin=2 $ logic clock buffer stand-in
Nwck_p wckb wck vdd vdd pmos_lvt l=20n nfin=2 $ logic clock buffer stand-in
Cwck wck 0 {2f*wire_scale}

.tran 1p 10n
.control
run
let tran_end = time[length(time)-1]
print tran_end

let vsup = vdd[length(vdd)-1]
let half = vsup/2
let in1 = v(ck1inp)-v(ck1inn)

* BIAS
meas tran vbn_final find v(vbn) at=9.9n
let vbn_90 = 0.9*vbn_final
meas tran t_vbn_up when v(vbn)=$&vbn_90 rise=1
meas tran vbn_peak max v(vbn) from=0 to=9.9n
let vbn_overshoot_pct = 100*(vbn_peak/vbn_final-1)
print vbn_final t_vbn_up vbn_peak vbn_overshoot_pct

* RECEIVER SWING
meas tran ck12p_max max v(ck12p) from=9n to=10n
meas tran ck12p_min min v(ck12p) from=9n to=10n
meas tran r1p_max max v(xtree.r1p) from=9n to=10n
meas tran r1p_min min v(xtree.r1p) from=9n to=10n
let ck12_swing_final = ck12p_max-ck12p_min
let ck1_rx_swing_final = r1p_max-r1p_min
print ck12_swing_final ck1_rx_swing_final

* WORD CLOCK START
* The word clock counts as started at the first of four successive wck rising edges spaced one word
* period (1280 ps, within 10 ps) apart. Its delay is given in CK1 periods from the start of the
* reference ramp at 0.5 ns, and must be 8 or less.
meas tran w1 when v(wck)=$&half rise=1
meas tran w2 when v(wck)=$&half rise=2
meas tran w3 when v(wck)=$&half rise=3
meas tran w4 when v(wck)=$&half rise=4
meas tran w5 when v(wck)=$&half rise=5
meas tran w6 when v(wck)=$&half rise=6
let wr = vector(6)
let wr[0] = w1
let wr[1] = w2
let wr[2] = w3
let wr[3] = w4
let wr[4] = w5
let wr[5] = w6
let spacing = wr[1,5]-wr[0,4]
let wck_start = 0
let k = 0
while k < 3
  let ok = (abs(spacing[k]-1.28e-9) lt 10e-12) * (abs(spacing[k+1]-1.28e-9) lt 10e-12) * (abs(spacing[k+2]-1.28e-9) lt 10e-12)
  if ok
    let wck_start = wr[k]
    let k = 3
  end
  let k = k+1
end
let wck_start_ck1_periods = (wck_start-0.5e-9)/640e-12
let wck_started = wck_start gt 0
let wck_start_limit = 8
let wck_start_pass = wck_started * (wck_start_ck1_periods le wck_start_limit)
print wck_started wck_start_ck1_periods wck_start_limit wck_start_pass
print spacing
meas tran ld_last when v(ld)=$&half rise=1 td=8.5n
meas tran ld_width_ps_x when v(ld)=$&half fall=1 td=8.5n
let ld_width_final_ps = (ld_width_ps_x-ld_last)*1e12
print ld_width_final_ps
.endc
.end
