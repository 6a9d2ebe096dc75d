* Launch swing and de-emphasis: tx_driver and bias_gen into 50 ohm and 150 fF per leg at a 0.7 V termination
.include $ROOT/cells/bias_gen.sp
.include $ROOT/cells/seldrv.sp
.include $ROOT/cells/drv_unit.sp
.include $ROOT/cells/term_pad.sp
.include $ROOT/blocks/drv_bank.sp
.include $ROOT/blocks/tx_driver.sp

* Tap enables: FFE off by default, main 21 post 11 with main=21 post=11.
.param main=31 post=0 pre=0
.param swing=0.35
.csparam rterm={50*res_scale}
.csparam vsupply={vdd}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vtt vtt 0 0.7
Iref 0 iref 100u
Rshunt iref 0 50k
Ven en 0 {vdd}
Xbias iref en vbn_cml vbn_drv bias_ok vdd 0 bias_gen

* TAP ENABLES
Vm0 m0 0 {vdd*(main-2*floor(main/2))}
Vm1 m1 0 {vdd*(floor(main/2)-2*floor(main/4))}
Vm2 m2 0 {vdd*(floor(main/4)-2*floor(main/8))}
Vm3 m3 0 {vdd*(floor(main/8)-2*floor(main/16))}
Vm4 m4 0 {vdd*floor(main/16)}
Vo0 o0 0 {vdd*(post-2*floor(post/2))}
Vo1 o1 0 {vdd*(floor(post/2)-2*floor(post/4))}
Vo2 o2 0 {vdd*(floor(post/4)-2*floor(post/8))}
Vo3 o3 0 {vdd*floor(post/8)}
Vr0 r0 0 {vdd*(pre-2*floor(pre/2))}
Vr1 r1 0 {vdd*floor(pre/2)}

* CLOCK
* CK12 rises through its crossing at 100 ps plus multiples of 80 ps.
Vckp ckps 0 pulse({vdd-swing} {vdd} 95p 10p 10p 30p 80p)
Vckn ckns 0 pulse({vdd} {vdd-swing} 95p 10p 10p 30p 80p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* DATA
* Main sends eight ones and eight zeros from the bit starting at 100 ps. Every input changes in the
* middle of its unselected half, post carries main one bit later and pre one bit earlier.
Vmap maps 0 pulse({vdd-swing} {vdd} 75p 10p 10p 310p 640p)
Vman mans 0 pulse({vdd} {vdd-swing} 75p 10p 10p 310p 640p)
Vmbp mbps 0 pulse({vdd-swing} {vdd} 115p 10p 10p 310p 640p)
Vmbn mbns 0 pulse({vdd} {vdd-swing} 115p 10p 10p 310p 640p)
Voap oaps 0 pulse({vdd-swing} {vdd} 155p 10p 10p 310p 640p)
Voan oans 0 pulse({vdd} {vdd-swing} 155p 10p 10p 310p 640p)
Vrbp rbps 0 pulse({vdd-swing} {vdd} 75p 10p 10p 310p 640p)
Vrbn rbns 0 pulse({vdd} {vdd-swing} 75p 10p 10p 310p 640p)
Rmap maps map 50
Rman mans man 50
Rmbp mbps mbp 50
Rmbn mbns mbn 50
Roap oaps oap 50
Roan oans oan 50
Rrbp rbps rbp 50
Rrbn rbns rbn 50

* DRIVER
* Post b and pre a are the same waveforms as main b and main a.
Xdriver map man mbp mbn map man rbp rbn oap oan mbp mbn ckp ckn
+ r0 r1 m0 m1 m2 m3 m4 o0 o1 o2 o3
+ vbn_cml vbn_drv txp txn vdd 0 tx_driver

* FAR END
Rfp txp vtt 50
Rfn txn vtt 50
Cfp txp 0 150f
Cfn txn 0 150f

.tran 0.5p 1540p
.control
run
let tran_end = time[length(time)-1]
print tran_end
let vd = v(txp)-v(txn)

* pad crossings of the second pattern period
meas tran t_up when vd=0 rise=2
meas tran t_down when vd=0 fall=2
let t_first_high = t_up + 20p
let t_last_high = t_up + 300p
let t_first_low = t_down + 20p
let t_last_low = t_down + 300p
meas tran v_first_high find vd at=t_first_high
meas tran v_last_high find vd at=t_last_high
meas tran v_first_low find vd at=t_first_low
meas tran v_last_low find vd at=t_last_low
let swing_steady = v_last_high - v_last_low
let swing_transition = v_first_high - v_first_low
let deemphasis_db = 20*log10(swing_transition/swing_steady)
meas tran txp_min min v(txp) from=700p to=1540p
meas tran txn_min min v(txn) from=700p to=1540p
let drain_min = min(txp_min, txn_min)

* bias, bank and supply
let i_legs = (2*vsupply - v(txp) - v(txn))/rterm + (1.4 - v(txp) - v(txn))/50
meas tran i_bank avg i_legs from=1000p to=1040p
meas tran v_iref avg v(iref) from=700p to=1340p
let i_pin = 100u - v_iref/50k
meas tran i_supply avg i(vdd) from=700p to=1340p
meas tran i_far avg i(vtt) from=700p to=1340p
let i_vdd = -i_supply
print swing_steady swing_transition deemphasis_db drain_min v_iref i_pin i_bank i_vdd
.endc
.end
