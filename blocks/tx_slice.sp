* soartx slice: clocks, serialiser, tap alignment, driver, bias and duty detector

.subckt tx_slice l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ ck12inp ck12inn ck6inp ck6inn ck1inp ck1inn iref en
+ c0 c1 c2 c3 c4 c5 c6
+ pre_en0 pre_en1 main_en0 main_en1 main_en2 main_en3 main_en4 post_en0 post_en1 post_en2 post_en3
+ swap cal t0 t1 t2 t3 t4 t5
+ txp txn det_out wck ck1cmos bias_ok vdd vss

* BIAS
xbias iref en vbn_cml vbn_drv bias_ok vdd vss bias_gen

* CLOCKS
xclocks ck12inp ck12inn ck6inp ck6inn ck1inp ck1inn c0 c1 c2 c3 c4 c5 c6
+ ck12p ck12n ck6p ck6n ck6cmos ld wck ck1cmos vbn_cml vdd vss clock_tree

* SERIALISER
xser16 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 ld ck6cmos
+ q0 q0b q1 q1b q2 q2b q3 q3b vdd vss ser16to4
xser4to2 q0 q0b q1 q1b q2 q2b q3 q3b ck6p ck6n evp evn odp odn vbn_cml vdd vss ser4to2

* TAP ALIGNMENT
xtaps evp evn odp odn ck12p ck12n e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n o4p o4n
+ vbn_cml vdd vss tap_align

* DRIVER
* main (E2, O3), pre (O2, E1), post (O4, E3): each selector input changes only in its unselected half
xdriver e2p e2n o3p o3n o2p o2n e1p e1n o4p o4n e3p e3n ck12p ck12n
+ pre_en0 pre_en1 main_en0 main_en1 main_en2 main_en3 main_en4 post_en0 post_en1 post_en2 post_en3
+ vbn_cml vbn_drv txp txn vdd vss tx_driver

* DUTY DETECTOR
xdetector txp txn swap cal t0 t1 t2 t3 t4 t5 wck det_out vdd vss duty_det

.ends tx_slice
