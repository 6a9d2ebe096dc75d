* soartx return loss: driver pads against a 100 ohm differential reference

.include header.spice
.include cells.spice
.include $ROOT/blocks/drv_bank.sp
.include $ROOT/blocks/tx_driver.sp
.include state.inc

* SUPPLIES
vsupply vdd 0 {vdd}

* PORTS
* Each pad has a 50 ohm reference to the 0.7 V termination supply. The two sources are in antiphase, so
* only a differential wave is incident, and Sdd11 is v(txp) - v(txn) less 1 for a 1 V drive.
vportp portp 0 dc 0.7 ac 1
vportn portn 0 dc 0.7 ac 1 180
rportp portp txp 50
rportn portn txn 50

* BIAS REFERENCE
iref 0 irefsrc 100u
rirefshunt irefsrc 0 50k
rirefwire irefsrc iref 10
ven en 0 {vdd}
cbiasok bias_ok 0 1f $ sequencer input
xbias iref en vbn_cml vbn_drv bias_ok vdd 0 bias_gen

* HELD DATA
* Every selector input carries the same bit and CK12 is held, so each bank stays in one state.
.param cml_swing=0.35
vdatap datasp 0 {vdd-cml_swing*(1-state)}
vdatan datasn 0 {vdd-cml_swing*state}
vckp cksp 0 {vdd}
vckn cksn 0 {vdd-cml_swing}
rdatap datasp datap 50
rdatan datasn datan 50
rckp cksp ck12p 50
rckn cksn ck12n 50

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
xdriver datap datan datap datan datap datan datap datan datap datan datap datan ck12p ck12n
+ pre0 pre1 main0 main1 main2 main3 main4 post0 post1 post2 post3
+ vbn_cml vbn_drv txp txn vdd 0 tx_driver

* DUTY DETECTOR ON THE PADS
vswap swap 0 0
vcal cal 0 0
vtrim trim 0 0
vdetclk detclk 0 0
cdetout det_out 0 1f $ logic input
xdetector txp txn swap cal trim trim trim trim trim trim detclk det_out vdd 0 duty_det

.ac lin 249 0.1G 12.5G
.control
run
let vdiff = v(txp) - v(txn)
let vdiff_re = real(vdiff)
let vdiff_im = imag(vdiff)
wrdata sweep.txt vdiff_re vdiff_im
let points = length(frequency)
print points
.endc
.end
