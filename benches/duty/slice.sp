* soartx duty bench: CK12 path, tap latches, driver and detector with mismatch

.include header.spice
.include cells.spice
.include $ROOT/blocks/tap_align.sp
.include $ROOT/blocks/drv_bank.sp
.include $ROOT/blocks/tx_driver.sp
.include $ROOT/benches/duty/ck12_path.sp
.include stimulus.inc

* SUPPLIES
* The slice's ground runs through vsense. The run starts from the operating point, which converges
* here because there is no channel.
vsupply vdd 0 {vdd}
vsense vss 0 0
vterm vterm 0 0.7

* CLOCK
* 12.5 GHz from 50 ohm sources with 10 ps edges. The stimulus gives the sources (ck12sp, ck12sn) with
* their duty error.
.param tedge=10p cml_swing=0.35 clock_start=100p
rck12p ck12sp ck12p 50
rck12n ck12sn ck12n 50

* BIAS REFERENCE
iref 0 irefsrc 100u
rirefshunt irefsrc 0 50k
rirefwire irefsrc iref 10
xbias iref den vbn_cml vbn_drv bias_ok vdd vss bias_gen

* CLOCK PATH
xclocks ck12p ck12n dc0 dc1 dc2 dc3 dc4 dc5 dc6 k12p k12n vbn_cml vdd vss ck12_path

* TAP LATCHES
* The even and odd streams come from the bench through 50 ohm, in place of the 4:2 selectors.
xtaps evp evn odp odn k12p k12n e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n o4p o4n
+ vbn_cml vdd vss tap_align

* DRIVER
xdriver e2p e2n o3p o3n o2p o2n e1p e1n o4p o4n e3p e3n k12p k12n
+ pre0 pre1 main0 main1 main2 main3 main4 post0 post1 post2 post3
+ vbn_cml vbn_drv txp txn vdd vss tx_driver

* DETECTOR
xdetector txp txn dswap dcal dt0 dt1 dt2 dt3 dt4 dt5 wck det_out vdd vss duty_det
cdetout det_out 0 1f

* PAD LOADS
* Each pad sees the channel's 50 ohm to the far-end termination supply.
rloadp txp vterm 50
rloadn txn vterm 50

.end
