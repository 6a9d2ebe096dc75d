* soartx launch: driver, clock tree and bias into 50 ohm per leg

.include header.spice
.include cells.spice
.include $ROOT/blocks/tap_align.sp
.include $ROOT/blocks/drv_bank.sp
.include $ROOT/blocks/tx_driver.sp
.include $ROOT/blocks/clock_tree.sp
.include taps.inc

* SUPPLIES
* The instrument loads each pad with 50 ohm to the termination supply and nothing else. The far-end pad
* capacitance belongs behind the channel, in the lane. The duty detector reaches the pads through 10 kohm
* and is left out to save time; the rl bench carries it.
vsupply vdd 0 {vdd}
vterm vtt 0 0.7
rloadp txp vtt 50
rloadn txn vtt 50

* BIAS REFERENCE
* 100 uA with 50 kohm in parallel. vpin is the ammeter for the current reaching the pin.
iref 0 irefsrc 100u
rirefshunt irefsrc 0 50k
vpin irefsrc iref 0
ven en 0 {vdd}
cbiasok bias_ok 0 1f $ sequencer input
xbias iref en vbn_cml vbn_drv bias_ok vdd 0 bias_gen

* CLOCKS
* Aligned differential clocks from 50 ohm sources with 10 ps edges, rising through their crossings at
* clock_start plus whole periods. DCC at code 0.
.param tedge=10p cml_swing=0.35 clock_start=100p
vck12p ck12sp 0 pulse({vdd-cml_swing} {vdd} {clock_start-tedge/2} {tedge} {tedge} {40p-tedge} 80p)
vck12n ck12sn 0 pulse({vdd} {vdd-cml_swing} {clock_start-tedge/2} {tedge} {tedge} {40p-tedge} 80p)
vck6p ck6sp 0 pulse({vdd-cml_swing} {vdd} {clock_start-tedge/2} {tedge} {tedge} {80p-tedge} 160p)
vck6n ck6sn 0 pulse({vdd} {vdd-cml_swing} {clock_start-tedge/2} {tedge} {tedge} {80p-tedge} 160p)
vck1p ck1sp 0 pulse({vdd-cml_swing} {vdd} {clock_start-tedge/2} {tedge} {tedge} {320p-tedge} 640p)
vck1n ck1sn 0 pulse({vdd} {vdd-cml_swing} {clock_start-tedge/2} {tedge} {tedge} {320p-tedge} 640p)
rck12p ck12sp ck12inp 50
rck12n ck12sn ck12inn 50
rck6p ck6sp ck6inp 50
rck6n ck6sn ck6inn 50
rck1p ck1sp ck1inp 50
rck1n ck1sn ck1inn 50

* CK6 and CK1 run so that the shared CML bias sees its usual load. Their outputs feed nothing here.
xclocks ck12inp ck12inn ck6inp ck6inn ck1inp ck1inn 0 0 0 0 0 0 0
+ ck12p ck12n ck6p ck6n ck6cmos ld wck ck1cmos vbn_cml vdd 0 clock_tree

* EVEN AND ODD STREAMS
* Both streams carry four ones and four zeros, so the pads send runs of eight bits. They change
* data_delay after a rising CK12 input edge, which puts them near the CK12 rising edge inside the slice
* as the ser4to2 outputs are, and the tap latches take them at the falling edge.
.param data_delay=20p data_start={clock_start+data_delay-tedge/2}
vevp evsp 0 pulse({vdd-cml_swing} {vdd} {data_start} {tedge} {tedge} {320p-tedge} 640p)
vevn evsn 0 pulse({vdd} {vdd-cml_swing} {data_start} {tedge} {tedge} {320p-tedge} 640p)
vodp odsp 0 pulse({vdd-cml_swing} {vdd} {data_start} {tedge} {tedge} {320p-tedge} 640p)
vodn odsn 0 pulse({vdd} {vdd-cml_swing} {data_start} {tedge} {tedge} {320p-tedge} 640p)
revp evsp evp 50
revn evsn evn 50
rodp odsp odp 50
rodn odsn odn 50

* TAP LATCHES
xtaps evp evn odp odn ck12p ck12n e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n o4p o4n
+ vbn_cml vdd 0 tap_align

* TAP ENABLES
vpre0 pre0 0 {vdd*(pre-2*floor(pre/2))}
vpre1 pre1 0 {vdd*floor(pre/2)}
vmain0 main0 0 {vdd*(main-2*floor(main/2))}
vmain1 main1 0 {vdd*(floor(main/2)-2*floor(main/4))}
vmain2 main2 0 {vdd*(floor(main/4)-2*floor(main/8))}
vmain3 main3 0 {vdd*(floor(main/8)-2*floor(main/16))}
vmain4 main4 0 {vdd*floor(main/16)}
vpost0 post0 0 {vdd*(post-2*floor(post/2))}
vpost1 post1 0 {vdd*(floor(post/2)-2*floor(post/4))}
vpost2 post2 0 {vdd*(floor(post/4)-2*floor(post/8))}
vpost3 post3 0 {vdd*floor(post/8)}

* DRIVER
* main (E2, O3), pre (O2, E1), post (O4, E3), as in the slice
xdriver e2p e2n o3p o3n o2p o2n e1p e1n o4p o4n e3p e3n ck12p ck12n
+ pre0 pre1 main0 main1 main2 main3 main4 post0 post1 post2 post3
+ vbn_cml vbn_drv txp txn vdd 0 tx_driver

.csparam rterm={50*res_scale}
.csparam supply={vdd}

.tran 1p 1550p
.control
run
let tran_end = time[length(time)-1]
print tran_end
wrdata wave.txt v(txp) v(txn)

* BIAS AND CURRENTS
meas tran v_iref avg v(iref) from=300p to=1540p
meas tran i_pin avg i(vpin) from=300p to=1540p
meas tran i_supply avg i(vsupply) from=300p to=1540p
meas tran txp_min min v(txp) from=300p to=1540p
meas tran txn_min min v(txn) from=300p to=1540p
let v_iref_mv = v_iref*1e3
let i_pin_ua = i_pin*1e6
let i_vdd_ma = -i_supply*1e3
let pad_min_v = min(txp_min, txn_min)
print v_iref_mv i_pin_ua i_vdd_ma pad_min_v

* BANK CURRENT
* Sum of the currents into both pads from the on-die terminations and the instrument loads.
let i_legs = (2*supply - v(txp) - v(txn))/rterm + (1.4 - v(txp) - v(txn))/50
meas tran i_bank avg i_legs from=300p to=1540p
let i_bank_ma = i_bank*1e3
print i_bank_ma
.endc
.end
