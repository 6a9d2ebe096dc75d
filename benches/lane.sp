* soartx transistor lane: 16 CMOS lanes to the far-end pads

.include header.spice
.include cells.spice
.include $ROOT/blocks/ser16to4.sp
.include $ROOT/blocks/ser4to2.sp
.include $ROOT/blocks/tap_align.sp
.include $ROOT/blocks/drv_bank.sp
.include $ROOT/blocks/tx_driver.sp
.include $ROOT/blocks/clock_tree.sp
.include $ROOT/blocks/tx_slice.sp
.include $ROOT/channel/channel14.sp
.include stimulus.inc

* KLU is about a sixth faster here, and the lane needs no operating point.
.options klu

* SUPPLIES
* The lane starts from power-up with the supplies ramping, because the DC operating point of the whole
* lane with its channel does not converge. The slice's ground runs through vsense, so i(vsense) is the
* current leaving the slice.
.param ramp=100p
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vsense vss 0 0
vbench vddb 0 pwl(0 0 {ramp} {vdd})
vfar vterm 0 0.7

* CLOCKS
* Aligned differential clocks from 50 ohm sources with 10 ps edges. duty_ps lengthens the CK12 high phase.
.param tedge=10p duty_ps=0 cml_swing=0.35 clock_start=200p
vck12p ck12sp 0 pulse({vdd-cml_swing} {vdd} {clock_start} {tedge} {tedge} {40p-tedge+duty_ps*1p} 80p)
vck12n ck12sn 0 pulse({vdd} {vdd-cml_swing} {clock_start} {tedge} {tedge} {40p-tedge+duty_ps*1p} 80p)
vck6p ck6sp 0 pulse({vdd-cml_swing} {vdd} {clock_start} {tedge} {tedge} {80p-tedge} 160p)
vck6n ck6sn 0 pulse({vdd} {vdd-cml_swing} {clock_start} {tedge} {tedge} {80p-tedge} 160p)
vck1p ck1sp 0 pulse({vdd-cml_swing} {vdd} {clock_start} {tedge} {tedge} {320p-tedge} 640p)
vck1n ck1sn 0 pulse({vdd} {vdd-cml_swing} {clock_start} {tedge} {tedge} {320p-tedge} 640p)
rck12p ck12sp ck12p 50
rck12n ck12sn ck12n 50
rck6p ck6sp ck6p 50
rck6n ck6sn ck6n 50
rck1p ck1sp ck1p 50
rck1n ck1sn ck1n 50

* BIAS REFERENCE
* 100 uA with 50 kohm in parallel, as a real reference source
iref 0 irefsrc 100u
rirefshunt irefsrc 0 50k
rirefwire irefsrc iref 10

* SLICE
xslice l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ ck12p ck12n ck6p ck6n ck1p ck1n iref den
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6
+ pre0 pre1 main0 main1 main2 main3 main4 post0 post1 post2 post3
+ dswap dcal dt0 dt1 dt2 dt3 dt4 dt5
+ txp txn det_out wck bias_ok vdd vss tx_slice

* CHANNEL AND FAR END
* The far end is 150 fF and 50 ohm to a 0.7 V termination on each leg. These bench parts do not scale.
xchannel txp txn farp farn 0 channel14
cfarp farp 0 150f
cfarn farn 0 150f
rfarp farp vterm 50
rfarn farn vterm 50

.end
