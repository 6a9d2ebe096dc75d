* soartx model bench: tap latches, selectors, banks and pads with the CK12 path and bias

.include header.spice
.include cells.spice
.include $ROOT/blocks/drv_bank.sp
.include $ROOT/blocks/tx_driver.sp

.param swing=0.35
.param pre=3 main=21 post=8

* SUPPLIES
Vdd vdd 0 {vdd}
Vterm vterm 0 0.7

* BIAS REFERENCE
* 100 uA with 50 kohm in parallel, as in the lane
Iref 0 irefsrc 100u
Rirefshunt irefsrc 0 50k
Rirefwire irefsrc iref 10
Ven en 0 {vdd}
Xbias iref en vbn_cml vbn_drv bias_ok vdd 0 bias_gen

* CK12 FROM THE BENCH
* The stimulus gives the sources, with their duty error and 10 ps edges.
Rck12p ck12sp ck12inp 50
Rck12n ck12sn ck12inn 50

* CK12 PATH
* The receiver, DCC and tree buffer of clock_tree, with its wires. The stimulus steps the DCC code.
Xrx12 ck12inp ck12inn r12p r12n vbn_cml vdd 0 cml_clkbuf
Xdcc12 r12p r12n d12p d12n c0 c1 c2 c3 c4 c5 c6 vbn_cml vdd 0 cml_dcc
Xbuf12 d12p d12n ck12p ck12n vbn_cml vdd 0 cml_clkbuf scale=2
Cw12p ck12p 0 {4f*wire_scale}
Cw12n ck12n 0 {4f*wire_scale}
Cr12p r12p 0 {0.15f*wire_scale}
Cr12n r12n 0 {0.15f*wire_scale}
Cd12p d12p 0 {0.15f*wire_scale}
Cd12n d12n 0 {0.15f*wire_scale}

* TAP LATCHES
* Each selector input has its own last latch, so every tap can carry its own data: an L latch (clock
* pins swapped) on input A and an H latch on input B, as in tap_align. The seventh latch keeps the
* tree's load at the seven of tap_align.
Xmaina dmainap dmainan ck12n ck12p mainap mainan vbn_cml vdd 0 cml_latch
Xmainb dmainbp dmainbn ck12p ck12n mainbp mainbn vbn_cml vdd 0 cml_latch
Xprea dpreap dprean ck12n ck12p preap prean vbn_cml vdd 0 cml_latch
Xpreb dprebp dprebn ck12p ck12n prebp prebn vbn_cml vdd 0 cml_latch
Xposta dpostap dpostan ck12n ck12p postap postan vbn_cml vdd 0 cml_latch
Xpostb dpostbp dpostbn ck12p ck12n postbp postbn vbn_cml vdd 0 cml_latch
Vspare spare 0 {vdd}
Vsparen sparen 0 {vdd-swing}
Xspare spare sparen ck12p ck12n sparep sparenq vbn_cml vdd 0 cml_latch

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

* DRIVER
Xdriver mainap mainan mainbp mainbn preap prean prebp prebn postap postan postbp postbn ck12p ck12n
+ r0 r1 m0 m1 m2 m3 m4 o0 o1 o2 o3 vbn_cml vbn_drv txp txn vdd 0 tx_driver

* DUTY DETECTOR ON THE PADS
* Idle, as a load on the pads
Vidle idle 0 0
Xdetector txp txn idle idle idle idle idle idle idle idle idle detout vdd 0 duty_det

* BENCH LOAD
* 50 ohm per leg to the termination supply, not scaled, so the model can take it off again
Rloadp txp vterm 50
Rloadn txn vterm 50
Iprobe txn txp dc 0 ac 1

.include stimulus.inc
.end
