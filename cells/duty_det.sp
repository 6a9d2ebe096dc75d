.subckt duty_det padp padn swap cal t0 t1 t2 t3 t4 t5 clk out vdd vss dvt_a=0 dvt_b=0

* INPUT SELECT
* Swap and cal act at the pads, ahead of the filters, so the trim sees the same source resistance in every
* state. Filter a takes padn when swap is high and cal low, filter b when both are low, and padp otherwise.
Nswapb_n swapb swap vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nswapb_p swapb swap vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nsela_n1 sela swapb vss vss nmos_rvt l=20n nfin=1 $ nor2, minimum
Nsela_n2 sela cal vss vss nmos_rvt l=20n nfin=1 $ nor2, minimum
Nsela_p1 sela_s swapb vdd vdd pmos_rvt l=20n nfin=1 $ nor2, minimum
Nsela_p2 sela cal sela_s vdd pmos_rvt l=20n nfin=1 $ nor2, minimum
Nselb_n1 selb swap vss vss nmos_rvt l=20n nfin=1 $ nor2, minimum
Nselb_n2 selb cal vss vss nmos_rvt l=20n nfin=1 $ nor2, minimum
Nselb_p1 selb_s swap vdd vdd pmos_rvt l=20n nfin=1 $ nor2, minimum
Nselb_p2 selb cal selb_s vdd pmos_rvt l=20n nfin=1 $ nor2, minimum
Nselab_n selab sela vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nselab_p selab sela vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum
Nselbb_n selbb selb vss vss nmos_rvt l=20n nfin=1 $ static control, minimum
Nselbb_p selbb selb vdd vdd pmos_rvt l=20n nfin=1 $ static control, minimum

* The p devices carry the 0.55 V pad level, the n devices help only near the low pad level.
Nina_pn ina selab padp vss nmos_lvt l=20n nfin=2 $ few kohm against the 10 kohm filter resistor
Nina_pp ina sela padp vdd pmos_lvt l=20n nfin=2 $ few kohm against the 10 kohm filter resistor
Nina_nn ina sela padn vss nmos_lvt l=20n nfin=2 $ as the padp gate
Nina_np ina selab padn vdd pmos_lvt l=20n nfin=2 $ as the padp gate
Ninb_pn inb selbb padp vss nmos_lvt l=20n nfin=2 $ as filter a
Ninb_pp inb selb padp vdd pmos_lvt l=20n nfin=2 $ as filter a
Ninb_nn inb selb padn vss nmos_lvt l=20n nfin=2 $ as filter a
Ninb_np inb selbb padn vdd pmos_lvt l=20n nfin=2 $ as filter a

* AVERAGING FILTERS
* Two 1 ns stages leave about 35 uV of 12.5 GHz ripple and settle to 0.1 mV within 25 ns of a full pad step.
Ra1 ina fa {10k*res_scale}
Ca1 fa vss {100f*cap_scale}
Ra2 fa ga {10k*res_scale}
Ca2 ga vss {100f*cap_scale}
Rb1 inb fb {10k*res_scale}
Cb1 fb vss {100f*cap_scale}
Rb2 fb gb {10k*res_scale}
Cb2 gb vss {100f*cap_scale}

* OFFSET TRIM
* Two R-2R ladders, a on the code and b on its complement, with the sign bit inverted for two's complement.
* Their difference is vdd*(2*code+1)/64, and the 130 kohm feeds give about 1.5 mV a step at the comparator.
* Each terminator returns through an n device like a driver's, so the drivers' resistance does not skew the weights.
Nt0b_n t0b t0 vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt0b_p t0b t0 vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt1b_n t1b t1 vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt1b_p t1b t1 vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt2b_n t2b t2 vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt2b_p t2b t2 vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt3b_n t3b t3 vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt3b_p t3b t3 vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt4b_n t4b t4 vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt4b_p t4b t4 vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt5b_n t5b t5 vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt5b_p t5b t5 vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt0d_n t0d t0b vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt0d_p t0d t0b vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt1d_n t1d t1b vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt1d_p t1d t1b vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt2d_n t2d t2b vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt2d_p t2d t2b vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt3d_n t3d t3b vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt3d_p t3d t3b vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt4d_n t4d t4b vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt4d_p t4d t4b vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt5d_n t5d t5b vss vss nmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step
Nt5d_p t5d t5b vdd vdd pmos_rvt l=20n nfin=3 $ 1.5 kohm on, keeps the ladder weights within 0.15 step

Nla_end la_end vdd vss vss nmos_rvt l=20n nfin=3 $ as a driver pulling low
Rla_end la0 la_end {400k*res_scale}
Rla0 t0d la0 {400k*res_scale}
Rla01 la0 la1 {200k*res_scale}
Rla1 t1d la1 {400k*res_scale}
Rla12 la1 la2 {200k*res_scale}
Rla2 t2d la2 {400k*res_scale}
Rla23 la2 la3 {200k*res_scale}
Rla3 t3d la3 {400k*res_scale}
Rla34 la3 la4 {200k*res_scale}
Rla4 t4d la4 {400k*res_scale}
Rla45 la4 la5 {200k*res_scale}
Rla5 t5b la5 {400k*res_scale}
Rla_feed la5 ga {130k*res_scale}

Nlb_end lb_end vdd vss vss nmos_rvt l=20n nfin=3 $ as a driver pulling low
Rlb_end lb0 lb_end {400k*res_scale}
Rlb0 t0b lb0 {400k*res_scale}
Rlb01 lb0 lb1 {200k*res_scale}
Rlb1 t1b lb1 {400k*res_scale}
Rlb12 lb1 lb2 {200k*res_scale}
Rlb2 t2b lb2 {400k*res_scale}
Rlb23 lb2 lb3 {200k*res_scale}
Rlb3 t3b lb3 {400k*res_scale}
Rlb34 lb3 lb4 {200k*res_scale}
Rlb4 t4b lb4 {400k*res_scale}
Rlb45 lb4 lb5 {200k*res_scale}
Rlb5 t5d lb5 {400k*res_scale}
Rlb_feed lb5 gb {130k*res_scale}

* COMPARATOR
* Strong-arm latch, evaluating while clk is high. xa and oa fall first when ga is above gb.
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 $ pair current, fast decision
Npair_a xa ga tail vss nmos_lvt l=20n nfin=4 delvtrand={dvt_a} $ pair, carries the trimmed offset
Npair_b xb gb tail vss nmos_lvt l=20n nfin=4 delvtrand={dvt_b} $ pair, carries the trimmed offset
Nlatch_na oa ob xa vss nmos_lvt l=20n nfin=2 $ regeneration
Nlatch_nb ob oa xb vss nmos_lvt l=20n nfin=2 $ regeneration
Nlatch_pa oa ob vdd vdd pmos_lvt l=20n nfin=2 $ regeneration
Nlatch_pb ob oa vdd vdd pmos_lvt l=20n nfin=2 $ regeneration
Nreset_oa oa clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in half a word clock
Nreset_ob ob clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in half a word clock
Nreset_xa xa clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in half a word clock
Nreset_xb xb clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge in half a word clock

* DECISION LATCH
* oa and ob see only the two inverters, which sit in the same state at every precharge. A set-reset latch
* on them would load the two sides by its own state and give the comparator several mV of hysteresis.
* out is high when input a, plus the trim, is above input b. With swap high input a is padn, so the logic
* reads the sign as out xor swap.
Noan_n oan oa vss vss nmos_rvt l=20n nfin=1 $ equal light load on both outputs
Noan_p oan oa vdd vdd pmos_rvt l=20n nfin=1 $ equal light load on both outputs
Nobn_n obn ob vss vss nmos_rvt l=20n nfin=1 $ equal light load on both outputs
Nobn_p obn ob vdd vdd pmos_rvt l=20n nfin=1 $ equal light load on both outputs
Nsr_a1 sa_s obn vdd vdd pmos_rvt l=20n nfin=1 $ nor2, minimum
Nsr_a2 sa sb sa_s vdd pmos_rvt l=20n nfin=1 $ nor2, minimum
Nsr_a3 sa obn vss vss nmos_rvt l=20n nfin=1 $ nor2, minimum
Nsr_a4 sa sb vss vss nmos_rvt l=20n nfin=1 $ nor2, minimum
Nsr_b1 sb_s oan vdd vdd pmos_rvt l=20n nfin=1 $ nor2, minimum
Nsr_b2 sb sa sb_s vdd pmos_rvt l=20n nfin=1 $ nor2, minimum
Nsr_b3 sb oan vss vss nmos_rvt l=20n nfin=1 $ nor2, minimum
Nsr_b4 sb sa vss vss nmos_rvt l=20n nfin=1 $ nor2, minimum
Nout_n out sb vss vss nmos_rvt l=20n nfin=2 $ drives a logic input and its wire
Nout_p out sb vdd vdd pmos_rvt l=20n nfin=2 $ drives a logic input and its wire

* LOCAL WIRING
Cw_swapb swapb vss {0.15f*wire_scale}
Cw_sela sela vss {0.15f*wire_scale}
Cw_selb selb vss {0.15f*wire_scale}
Cw_sela_s sela_s vss {0.15f*wire_scale}
Cw_selb_s selb_s vss {0.15f*wire_scale}
Cw_selab selab vss {0.15f*wire_scale}
Cw_selbb selbb vss {0.15f*wire_scale}
Cw_ina ina vss {0.15f*wire_scale}
Cw_inb inb vss {0.15f*wire_scale}
Cw_fa fa vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_ga ga vss {0.15f*wire_scale}
Cw_gb gb vss {0.15f*wire_scale}
Cw_t0b t0b vss {0.15f*wire_scale}
Cw_t1b t1b vss {0.15f*wire_scale}
Cw_t2b t2b vss {0.15f*wire_scale}
Cw_t3b t3b vss {0.15f*wire_scale}
Cw_t4b t4b vss {0.15f*wire_scale}
Cw_t5b t5b vss {0.15f*wire_scale}
Cw_t0d t0d vss {0.15f*wire_scale}
Cw_t1d t1d vss {0.15f*wire_scale}
Cw_t2d t2d vss {0.15f*wire_scale}
Cw_t3d t3d vss {0.15f*wire_scale}
Cw_t4d t4d vss {0.15f*wire_scale}
Cw_t5d t5d vss {0.15f*wire_scale}
Cw_la_end la_end vss {0.15f*wire_scale}
Cw_lb_end lb_end vss {0.15f*wire_scale}
Cw_la0 la0 vss {0.15f*wire_scale}
Cw_la1 la1 vss {0.15f*wire_scale}
Cw_la2 la2 vss {0.15f*wire_scale}
Cw_la3 la3 vss {0.15f*wire_scale}
Cw_la4 la4 vss {0.15f*wire_scale}
Cw_la5 la5 vss {0.15f*wire_scale}
Cw_lb0 lb0 vss {0.15f*wire_scale}
Cw_lb1 lb1 vss {0.15f*wire_scale}
Cw_lb2 lb2 vss {0.15f*wire_scale}
Cw_lb3 lb3 vss {0.15f*wire_scale}
Cw_lb4 lb4 vss {0.15f*wire_scale}
Cw_lb5 lb5 vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_xa xa vss {0.15f*wire_scale}
Cw_xb xb vss {0.15f*wire_scale}
Cw_oa oa vss {0.15f*wire_scale}
Cw_ob ob vss {0.15f*wire_scale}
Cw_oan oan vss {0.15f*wire_scale}
Cw_obn obn vss {0.15f*wire_scale}
Cw_sa sa vss {0.15f*wire_scale}
Cw_sb sb vss {0.15f*wire_scale}
Cw_sa_s sa_s vss {0.15f*wire_scale}
Cw_sb_s sb_s vss {0.15f*wire_scale}

.ends duty_det
