* gearbox to ser4 setup and hold, with the slice's clock tree and load pulse
.include $ROOT/cells/cml_clkbuf.sp
.include $ROOT/cells/cml_dcc.sp
.include $ROOT/cells/cml2cmos.sp
.include $ROOT/cells/load_gen.sp
.include $ROOT/cells/ser4.sp
.include $ROOT/cells/cml_latch.sp
.include $ROOT/blocks/clock_tree.sp
.include $ROOT/blocks/ser16to4.sp
.include $ROOT/build/gearbox/kit_cells.sp
.include $ROOT/build/gearbox/gearbox.sp

* SUPPLIES
* Power-up from zero, as in the lane, because the word-clock divider has no reset and the operating
* point does not converge.
Vdd vdd 0 pwl(0 0 100p {vdd})
Vbench vddb 0 pwl(0 0 100p {vdd})

* CLOCKS
* The lane's bench clocks: aligned, through 50 ohm, 10 ps edges, no duty error.
.param tedge=10p cml_swing=0.35 clock_start=200p
Vck12p ck12sp 0 pulse({vdd-cml_swing} {vdd} {clock_start} {tedge} {tedge} {40p-tedge} 80p)
Vck12n ck12sn 0 pulse({vdd} {vdd-cml_swing} {clock_start} {tedge} {tedge} {40p-tedge} 80p)
Vck6p ck6sp 0 pulse({vdd-cml_swing} {vdd} {clock_start} {tedge} {tedge} {80p-tedge} 160p)
Vck6n ck6sn 0 pulse({vdd} {vdd-cml_swing} {clock_start} {tedge} {tedge} {80p-tedge} 160p)
Vck1p ck1sp 0 pulse({vdd-cml_swing} {vdd} {clock_start} {tedge} {tedge} {320p-tedge} 640p)
Vck1n ck1sn 0 pulse({vdd} {vdd-cml_swing} {clock_start} {tedge} {tedge} {320p-tedge} 640p)
Rck12p ck12sp ck12inp 50
Rck12n ck12sn ck12inn 50
Rck6p ck6sp ck6inp 50
Rck6n ck6sn ck6inn 50
Rck1p ck1sp ck1inp 50
Rck1n ck1sn ck1inn 50

* CML BIAS
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ the conventions' tail reference, 12.5 uA a fin

* TREE
Xtree ck12inp ck12inn ck6inp ck6inn ck1inp ck1inn 0 0 0 0 0 0 0
+ ck12p ck12n ck6p ck6n ck6cmos ld wck ck1cmos vbn vdd 0 clock_tree

* WORD
* Low half ones and high half zeros, so every lane toggles on every CK1 edge once the word clock runs.
Vreset resetin 0 pwl(0 0 300p 0 320p {vdd})
Xresetbuf resetin vddb 0 rst_n BUFx2_ASAP7_75t_R
Xhigh0 vddb vddb 0 w0 BUFx2_ASAP7_75t_R
Xhigh1 vddb vddb 0 w1 BUFx2_ASAP7_75t_R
Xhigh2 vddb vddb 0 w2 BUFx2_ASAP7_75t_R
Xhigh3 vddb vddb 0 w3 BUFx2_ASAP7_75t_R
Xhigh4 vddb vddb 0 w4 BUFx2_ASAP7_75t_R
Xhigh5 vddb vddb 0 w5 BUFx2_ASAP7_75t_R
Xhigh6 vddb vddb 0 w6 BUFx2_ASAP7_75t_R
Xhigh7 vddb vddb 0 w7 BUFx2_ASAP7_75t_R
Xhigh8 vddb vddb 0 w8 BUFx2_ASAP7_75t_R
Xhigh9 vddb vddb 0 w9 BUFx2_ASAP7_75t_R
Xhigh10 vddb vddb 0 w10 BUFx2_ASAP7_75t_R
Xhigh11 vddb vddb 0 w11 BUFx2_ASAP7_75t_R
Xhigh12 vddb vddb 0 w12 BUFx2_ASAP7_75t_R
Xhigh13 vddb vddb 0 w13 BUFx2_ASAP7_75t_R
Xhigh14 vddb vddb 0 w14 BUFx2_ASAP7_75t_R
Xhigh15 vddb vddb 0 w15 BUFx2_ASAP7_75t_R
Xlow16 0 vddb 0 w16 BUFx2_ASAP7_75t_R
Xlow17 0 vddb 0 w17 BUFx2_ASAP7_75t_R
Xlow18 0 vddb 0 w18 BUFx2_ASAP7_75t_R
Xlow19 0 vddb 0 w19 BUFx2_ASAP7_75t_R
Xlow20 0 vddb 0 w20 BUFx2_ASAP7_75t_R
Xlow21 0 vddb 0 w21 BUFx2_ASAP7_75t_R
Xlow22 0 vddb 0 w22 BUFx2_ASAP7_75t_R
Xlow23 0 vddb 0 w23 BUFx2_ASAP7_75t_R
Xlow24 0 vddb 0 w24 BUFx2_ASAP7_75t_R
Xlow25 0 vddb 0 w25 BUFx2_ASAP7_75t_R
Xlow26 0 vddb 0 w26 BUFx2_ASAP7_75t_R
Xlow27 0 vddb 0 w27 BUFx2_ASAP7_75t_R
Xlow28 0 vddb 0 w28 BUFx2_ASAP7_75t_R
Xlow29 0 vddb 0 w29 BUFx2_ASAP7_75t_R
Xlow30 0 vddb 0 w30 BUFx2_ASAP7_75t_R
Xlow31 0 vddb 0 w31 BUFx2_ASAP7_75t_R

* GEARBOX AND SERIALISER
Xgearbox wck ck1cmos rst_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 vdd 0 gearbox
Xser l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 ld ck6cmos
+ q0 q0b q1 q1b q2 q2b q3 q3b vdd 0 ser16to4

* 4:2 INPUT LATCHES, TRANSPARENT WHILE CK6 IS LOW
Xlatch0 q0 q0b ck6n ck6p m0p m0n vbn vdd 0 cml_latch
Xlatch1 q1 q1b ck6n ck6p m1p m1n vbn vdd 0 cml_latch
Xlatch2 q2 q2b ck6n ck6p m2p m2n vbn vdd 0 cml_latch
Xlatch3 q3 q3b ck6n ck6p m3p m3n vbn vdd 0 cml_latch

* LOGIC LOADS
Xwckload wck vddb 0 wck_logic BUFx2_ASAP7_75t_R

* Gear integration, as in the lane: the trapezoidal rule rings on the stiff nodes at ff.
.options method=gear
.tran 1p 4800p uic

.control
run
let tran_end = time[length(time)-1]
print tran_end
let mid = v(vdd)[length(time)-1] / 2

* CAPTURE EDGE
* The sixth load pulse, well after start-up, and the first ser4 clock rise inside it.
meas tran ld_rise when v(ld)=$&mid rise=6
meas tran capture when v(ck6cmos)=$&mid rise=1 td=$&ld_rise
let window = capture - 600e-12

* LANE EDGES
* Each lane toggles once a CK1 period: the first crossing after the window opens is the one that
* the pulse loads, the second the one launched a CK1 period later.
meas tran launch_l0 when v(l0)=$&mid cross=1 td=$&window
meas tran change_l0 when v(l0)=$&mid cross=2 td=$&window
meas tran launch_l1 when v(l1)=$&mid cross=1 td=$&window
meas tran change_l1 when v(l1)=$&mid cross=2 td=$&window
meas tran launch_l2 when v(l2)=$&mid cross=1 td=$&window
meas tran change_l2 when v(l2)=$&mid cross=2 td=$&window
meas tran launch_l3 when v(l3)=$&mid cross=1 td=$&window
meas tran change_l3 when v(l3)=$&mid cross=2 td=$&window
meas tran launch_l4 when v(l4)=$&mid cross=1 td=$&window
meas tran change_l4 when v(l4)=$&mid cross=2 td=$&window
meas tran launch_l5 when v(l5)=$&mid cross=1 td=$&window
meas tran change_l5 when v(l5)=$&mid cross=2 td=$&window
meas tran launch_l6 when v(l6)=$&mid cross=1 td=$&window
meas tran change_l6 when v(l6)=$&mid cross=2 td=$&window
meas tran launch_l7 when v(l7)=$&mid cross=1 td=$&window
meas tran change_l7 when v(l7)=$&mid cross=2 td=$&window
meas tran launch_l8 when v(l8)=$&mid cross=1 td=$&window
meas tran change_l8 when v(l8)=$&mid cross=2 td=$&window
meas tran launch_l9 when v(l9)=$&mid cross=1 td=$&window
meas tran change_l9 when v(l9)=$&mid cross=2 td=$&window
meas tran launch_l10 when v(l10)=$&mid cross=1 td=$&window
meas tran change_l10 when v(l10)=$&mid cross=2 td=$&window
meas tran launch_l11 when v(l11)=$&mid cross=1 td=$&window
meas tran change_l11 when v(l11)=$&mid cross=2 td=$&window
meas tran launch_l12 when v(l12)=$&mid cross=1 td=$&window
meas tran change_l12 when v(l12)=$&mid cross=2 td=$&window
meas tran launch_l13 when v(l13)=$&mid cross=1 td=$&window
meas tran change_l13 when v(l13)=$&mid cross=2 td=$&window
meas tran launch_l14 when v(l14)=$&mid cross=1 td=$&window
meas tran change_l14 when v(l14)=$&mid cross=2 td=$&window
meas tran launch_l15 when v(l15)=$&mid cross=1 td=$&window
meas tran change_l15 when v(l15)=$&mid cross=2 td=$&window
let last_launch = launch_l0
let first_launch = launch_l0
let first_change = change_l0
foreach lane 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let last_launch = last_launch + (launch_l$lane - last_launch) * (launch_l$lane gt last_launch)
  let first_launch = first_launch + (launch_l$lane - first_launch) * (launch_l$lane lt first_launch)
  let first_change = first_change + (change_l$lane - first_change) * (change_l$lane lt first_change)
end
meas tran ck1_rise when v(ck1cmos)=$&mid rise=1 td=$&window

* FIGURES
let gearbox_setup_ps = (capture - last_launch) * 1e12
let gearbox_hold_ps = (first_change - capture) * 1e12
let lane_skew_ps = (last_launch - first_launch) * 1e12
let ck1cmos_to_capture_ps = (capture - ck1_rise) * 1e12
print gearbox_setup_ps gearbox_hold_ps lane_skew_ps ck1cmos_to_capture_ps
.endc

.end
