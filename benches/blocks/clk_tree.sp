* clock_tree with aligned bench clocks, loaded by the lane's clock inputs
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
.param duty_ps=0
.param code=0

* SUPPLIES AND BIAS
* The tree has its own supply so that its current can be read apart from the loads.
Vtree vtree 0 {vdd}
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Rshunt iref 0 50k
Vens ens 0 {vdd}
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
* Every selector passes a steady 1 on a and 0 on b, so its output toggles with the clock.
Vdhi dhi 0 {vdd}
Vdlo dlo 0 {vdd-swing}
Rdhi dhi dh 1.5k
Rdlo dlo dl 1.5k
Xe1 dh dl ck12p ck12n e1p e1n vbn vdd 0 cml_latch
Xe2 dh dl ck12n ck12p e2p e2n vbn vdd 0 cml_latch
Xe3 dh dl ck12p ck12n e3p e3n vbn vdd 0 cml_latch
Xo1 dh dl ck12p ck12n o1p o1n vbn vdd 0 cml_latch
Xo2 dh dl ck12n ck12p o2p o2n vbn vdd 0 cml_latch
Xo3 dh dl ck12p ck12n o3p o3n vbn vdd 0 cml_latch
Xo4 dh dl ck12n ck12p o4p o4n vbn vdd 0 cml_latch
Xsmain dh dl dl dh ck12p ck12n smp smn vbn vdd 0 seldrv units=31
Xspre dh dl dl dh ck12p ck12n spp spn vbn vdd 0 seldrv units=3
Xspost dh dl dl dh ck12p ck12n sqp sqn vbn vdd 0 seldrv units=15
Xumain smp smn vdd vdd vdd vbn_drv vdd 0 drv_unit units=31
Xupre spp spn vdd vdd vdd vbn_drv vdd 0 drv_unit units=3
Xupost sqp sqn vdd vdd vdd vbn_drv vdd 0 drv_unit units=15
Cwmp smp 0 {3f*wire_scale}
Cwmn smn 0 {3f*wire_scale}
Cwrp spp 0 {3f*wire_scale}
Cwrn spn 0 {3f*wire_scale}
Cwop sqp 0 {3f*wire_scale}
Cwon sqn 0 {3f*wire_scale}

* CK6 LOAD
* Ten 4:2 latches (each first input master-slave, each second input master-slave-master) and the two selectors.
Xa1 dh dl ck6n ck6p a1p a1n vbn vdd 0 cml_latch
Xa2 dh dl ck6p ck6n a2p a2n vbn vdd 0 cml_latch
Xa3 dh dl ck6n ck6p a3p a3n vbn vdd 0 cml_latch
Xa4 dh dl ck6p ck6n a4p a4n vbn vdd 0 cml_latch
Xa5 dh dl ck6n ck6p a5p a5n vbn vdd 0 cml_latch
Xb1 dh dl ck6n ck6p b1p b1n vbn vdd 0 cml_latch
Xb2 dh dl ck6p ck6n b2p b2n vbn vdd 0 cml_latch
Xb3 dh dl ck6n ck6p b3p b3n vbn vdd 0 cml_latch
Xb4 dh dl ck6p ck6n b4p b4n vbn vdd 0 cml_latch
Xb5 dh dl ck6n ck6p b5p b5n vbn vdd 0 cml_latch
Xeven dh dl dl dh ck6n ck6p yep yen vbn vdd 0 cml_mux2
Xodd dh dl dl dh ck6n ck6p yop yon vbn vdd 0 cml_mux2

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

.tran 0.5p 3000p
.control
run
let tran_end = time[length(time)-1]
print tran_end

let in12 = v(ck12inp)-v(ck12inn)
let in6 = v(ck6inp)-v(ck6inn)
let in1 = v(ck1inp)-v(ck1inn)
let out12 = v(ck12p)-v(ck12n)
let out6 = v(ck6p)-v(ck6n)
let vsup = vdd[0]
let half = vsup/2

* DELAYS, INPUT PIN TO TREE OUTPUT
* Each output edge is taken after the bench edge that caused it, from 1.8 ns on, once a CK1 rising
* edge (1.385 ns) has set the load flops.
meas tran in12_r when in12=0 rise=1 td=1.8n
let t0 = in12_r
meas tran in12_f when in12=0 fall=1 td=$&t0
meas tran out12_r when out12=0 rise=1 td=$&t0
meas tran out12_f when out12=0 fall=1 td=$&t0
meas tran out12_r2 when out12=0 rise=2 td=$&t0
meas tran in6_r when in6=0 rise=1 td=$&t0
let t6 = in6_r
meas tran in6_f when in6=0 fall=1 td=$&t6
meas tran out6_r when out6=0 rise=1 td=$&t6
meas tran out6_f when out6=0 fall=1 td=$&t6
meas tran cmos6_r when v(ck6cmos)=$&half rise=1 td=$&t6
meas tran cmos6_f when v(ck6cmos)=$&half fall=1 td=$&t6
meas tran cmos6_r2 when v(ck6cmos)=$&half rise=2 td=$&t6
let ck12_delay_rise_ps = (out12_r-in12_r)*1e12
let ck12_delay_fall_ps = (out12_f-in12_f)*1e12
let ck6_delay_rise_ps = (out6_r-in6_r)*1e12
let ck6_delay_fall_ps = (out6_f-in6_f)*1e12
let ck6cmos_delay_rise_ps = (cmos6_r-in6_r)*1e12
let ck6cmos_delay_fall_ps = (cmos6_f-in6_f)*1e12
print ck12_delay_rise_ps ck12_delay_fall_ps ck6_delay_rise_ps ck6_delay_fall_ps
print ck6cmos_delay_rise_ps ck6cmos_delay_fall_ps

* SKEW AND DUTY
* The bench edges of CK6 and CK12 coincide, so the skew is the difference of the two tree delays.
let ck6_to_ck12_skew_ps = ck6_delay_rise_ps-ck12_delay_rise_ps
let ck6_to_ck12_skew_fall_ps = ck6_delay_fall_ps-ck12_delay_rise_ps
let ck12_ui_diff_ps = (2*out12_f-out12_r-out12_r2)*1e12
let ck6cmos_duty_pct = 100*(cmos6_f-cmos6_r)/(cmos6_r2-cmos6_r)
print ck6_to_ck12_skew_ps ck6_to_ck12_skew_fall_ps ck12_ui_diff_ps ck6cmos_duty_pct

* LEVELS
meas tran ck12p_max max v(ck12p) from=1.8n to=3n
meas tran ck12p_min min v(ck12p) from=1.8n to=3n
meas tran ck6p_max max v(ck6p) from=1.8n to=3n
meas tran ck6p_min min v(ck6p) from=1.8n to=3n
meas tran cmos6_max max v(ck6cmos) from=1.8n to=3n
meas tran cmos6_min min v(ck6cmos) from=1.8n to=3n
let ck12_swing = ck12p_max-ck12p_min
let ck6_swing = ck6p_max-ck6p_min
print ck12_swing ck6_swing cmos6_max cmos6_min

* EDGES, 20 TO 80 PERCENT
let lo12 = ck12p_min+0.2*ck12_swing
let hi12 = ck12p_min+0.8*ck12_swing
let lo6 = 0.2*vsup
let hi6 = 0.8*vsup
meas tran e12a when v(ck12p)=$&lo12 rise=1 td=$&t0
meas tran e12b when v(ck12p)=$&hi12 rise=1 td=$&t0
meas tran e6a when v(ck6cmos)=$&lo6 rise=1 td=$&t6
meas tran e6b when v(ck6cmos)=$&hi6 rise=1 td=$&t6
let ck12_rise_ps = (e12b-e12a)*1e12
let ck6cmos_rise_ps = (e6b-e6a)*1e12
print ck12_rise_ps ck6cmos_rise_ps

* LOAD PULSE AND WORD CLOCK
* ld against the ck6cmos edge that loads the ser4, and against the CK1 input edge before it.
meas tran in1_r when in1=0 rise=1 td=1.2n
let t1 = in1_r
meas tran ld_r when v(ld)=$&half rise=1 td=$&t1
let tl = ld_r
meas tran ld_f when v(ld)=$&half fall=1 td=$&tl
meas tran ld_r2 when v(ld)=$&half rise=2 td=$&t1
meas tran load_edge when v(ck6cmos)=$&half rise=1 td=$&tl
meas tran next_edge when v(ck6cmos)=$&half rise=2 td=$&tl
meas tran last_edge when v(ck6cmos)=$&half rise=1 td=$&t1
let ld_width_ps = (ld_f-ld_r)*1e12
let ld_period_ps = (ld_r2-ld_r)*1e12
let ld_setup_ps = (load_edge-ld_r)*1e12
let ld_hold_ps = (ld_f-load_edge)*1e12
let ld_clear_ps = (next_edge-ld_f)*1e12
let ld_after_ck1_ps = (ld_r-in1_r)*1e12
let load_after_ck1_ps = (load_edge-in1_r)*1e12
print ld_width_ps ld_period_ps ld_setup_ps ld_hold_ps ld_clear_ps ld_after_ck1_ps load_after_ck1_ps
meas tran wck_r when v(wck)=$&half rise=1 td=0.3n
let tw = wck_r
meas tran wck_f when v(wck)=$&half fall=1 td=$&tw
meas tran wck_r2 when v(wck)=$&half rise=2 td=0.3n
let wck_period_ps = (wck_r2-wck_r)*1e12
let wck_high_ps = (wck_f-wck_r)*1e12
let since_edge = wck_r-in1_r+640e-12*floor((in1_r-wck_r)/640e-12+1)
let wck_after_ck1_ps = since_edge*1e12
print wck_period_ps wck_high_ps wck_after_ck1_ps

* WORD CLOCK LAG AT THE LOGIC
* Each wck edge against the ck1cmos rising edge that toggled the divider, both at the logic's clock
* pins. The search for that edge starts 300 ps before the wck edge, so a lag longer than that reads
* negative.
meas tran lag_wck_r when v(wck)=$&half rise=1 td=1.8n
meas tran lag_wck_f when v(wck)=$&half fall=1 td=1.8n
let from_r = lag_wck_r-300e-12
let from_f = lag_wck_f-300e-12
meas tran lag_ck1_r when v(ck1cmos)=$&half rise=1 td=$&from_r
meas tran lag_ck1_f when v(ck1cmos)=$&half rise=1 td=$&from_f
let wck_rise_lag_ps = (lag_wck_r-lag_ck1_r)*1e12
let wck_fall_lag_ps = (lag_wck_f-lag_ck1_f)*1e12
print wck_rise_lag_ps wck_fall_lag_ps

* CURRENTS
meas tran itree avg i(Vtree) from=1.385n to=2.665n
let tree_ma = -itree*1e3
print tree_ma
.endc
.end
