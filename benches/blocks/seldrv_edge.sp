* seldrv into the gates of its bank, a fixed over b pattern so the output toggles every bit
.include $ROOT/cells/seldrv.sp
.include $ROOT/cells/drv_unit.sp
.include $ROOT/cells/term_pad.sp
.include $ROOT/blocks/drv_bank.sp

.param units=31
.param swing=0.35

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsel vsel 0 {vdd}
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ bias stand-in, 250 uA into a 20-fin diode
Vbd vbn_drv 0 0.25

* CLOCK
Vckp ckps 0 pulse({vdd-swing} {vdd} 100p 10p 10p 30p 80p)
Vckn ckns 0 pulse({vdd} {vdd-swing} 100p 10p 10p 30p 80p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* DATA
* a holds 1 and b holds 0, each behind the output impedance of a tap latch.
Vap aps 0 {vdd}
Van ans 0 {vdd-swing}
Vbp bps 0 {vdd-swing}
Vbn bns 0 {vdd}
Rap aps ap 1.5k
Ran ans an 1.5k
Rbp bps bp 1.5k
Rbn bns bn 1.5k
Cap ap 0 3f
Can an 0 3f
Cbp bp 0 3f
Cbn bn 0 3f

* SELECTOR AND BANK
Xdut ap an bp bn ckp ckn yp yn vbn vsel 0 seldrv units={units}
* Wire to the bank, 3 fF a leg split over its two ends.
Rwp yp gp 1
Rwn yn gn 1
Cwp2 gp 0 {1.5f*wire_scale}
Cwn2 gn 0 {1.5f*wire_scale}
Cyp yp 0 {1.5f*wire_scale}
Cyn yn 0 {1.5f*wire_scale}
Xbank gp gn vdd vdd vdd vdd vdd outp outn vbn_drv vdd 0 drv_bank_main
Xpadp outp vdd 0 term_pad
Xpadn outn vdd 0 term_pad

.tran 0.5p 500p
.control
run
let tran_end = time[length(time)-1]
print tran_end
let y = v(yp)-v(yn)
let ck = v(ckp)-v(ckn)
meas tran y_high avg y from=370p to=380p
meas tran y_low avg y from=410p to=420p
meas tran yp_high max v(yp) from=360p to=380p
meas tran yp_low min v(yp) from=400p to=420p
let lo = y_low + 0.1*(y_high-y_low)
let hi = y_low + 0.9*(y_high-y_low)
meas tran tr1 when y=lo rise=3
meas tran tr2 when y=hi rise=3
meas tran tf1 when y=hi fall=3
meas tran tf2 when y=lo fall=3
let tau_rise = (tr2-tr1)/2.2
let tau_fall = (tf2-tf1)/2.2
meas tran ck_x when ck=0 fall=3
meas tran y_x when y=0 fall=3
let t_ck_to_y = y_x - ck_x
meas tran i_sel avg i(vsel) from=340p to=500p
let i_seldrv = -i_sel
let swing_pre = yp_high - yp_low
print tau_rise tau_fall t_ck_to_y i_seldrv swing_pre y_high y_low
.endc
.end
