* clock_tree, ser16to4 and ser4to2 together, with the lane's clock phases and loads
.include $ROOT/cells/cml_clkbuf.sp
.include $ROOT/cells/cml_dcc.sp
.include $ROOT/cells/cml2cmos.sp
.include $ROOT/cells/load_gen.sp
.include $ROOT/cells/cml_latch.sp
.include $ROOT/cells/cml_mux2.sp
.include $ROOT/cells/ser4.sp
.include $ROOT/blocks/clock_tree.sp
.include $ROOT/blocks/ser16to4.sp
.include $ROOT/blocks/ser4to2.sp
.include $ROOT/blocks/tap_align.sp
.include $ROOT/cells/seldrv.sp

.param swing=0.35

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ bias stand-in, 250 uA into a 20-fin diode

* BENCH CLOCKS
V12p s12p 0 pulse({vdd-swing} {vdd} 100p 10p 10p 30p 80p)
V12n s12n 0 pulse({vdd} {vdd-swing} 100p 10p 10p 30p 80p)
V6p s6p 0 pulse({vdd-swing} {vdd} 100p 10p 10p 70p 160p)
V6n s6n 0 pulse({vdd} {vdd-swing} 100p 10p 10p 70p 160p)
V1p s1p 0 pulse({vdd-swing} {vdd} 100p 10p 10p 310p 640p)
V1n s1n 0 pulse({vdd} {vdd-swing} 100p 10p 10p 310p 640p)
R12p s12p ck12inp 50
R12n s12n ck12inn 50
R6p s6p ck6inp 50
R6n s6n ck6inn 50
R1p s1p ck1inp 50
R1n s1n ck1inn 50

* TREE, DCC AT CODE 0
Xtree ck12inp ck12inn ck6inp ck6inn ck1inp ck1inn 0 0 0 0 0 0 0
+ ck12p ck12n ck6p ck6n ck6cmos ld wck ck1cmos vbn vdd 0 clock_tree

* LANES
* Each word changes 20 ps after the CK1 input edge, as the lane's buffered sources do.
Vl0 l0in 0 PWL(0 {vdd} 1400p {vdd} 1420p {0} 3320p {0} 3340p {vdd} 3960p {vdd} 3980p {0})
Rl0 l0in l0 200
Vl1 l1in 0 PWL(0 {0} 2680p {0} 2700p {vdd} 3320p {vdd} 3340p {0} 3960p {0} 3980p {vdd})
Rl1 l1in l1 200
Vl2 l2in 0 PWL(0 {vdd} 760p {vdd} 780p {0} 1400p {0} 1420p {vdd})
Rl2 l2in l2 200
Vl3 l3in 0 PWL(0 {0} 2040p {0} 2060p {vdd})
Rl3 l3in l3 200
Vl4 l4in 0 PWL(0 {0} 2040p {0} 2060p {vdd} 3320p {vdd} 3340p {0})
Rl4 l4in l4 200
Vl5 l5in 0 PWL(0 {0} 760p {0} 780p {vdd} 1400p {vdd} 1420p {0} 2040p {0} 2060p {vdd} 3320p {vdd} 3340p {0} 3960p {0} 3980p {vdd})
Rl5 l5in l5 200
Vl6 l6in 0 PWL(0 {vdd} 760p {vdd} 780p {0} 2040p {0} 2060p {vdd} 2680p {vdd} 2700p {0} 3320p {0} 3340p {vdd})
Rl6 l6in l6 200
Vl7 l7in 0 PWL(0 {0} 1400p {0} 1420p {vdd} 2040p {vdd} 2060p {0} 3960p {0} 3980p {vdd})
Rl7 l7in l7 200
Vl8 l8in 0 PWL(0 {0} 1400p {0} 1420p {vdd} 2040p {vdd} 2060p {0} 2680p {0} 2700p {vdd} 3320p {vdd} 3340p {0} 3960p {0} 3980p {vdd})
Rl8 l8in l8 200
Vl9 l9in 0 PWL(0 {0} 1400p {0} 1420p {vdd})
Rl9 l9in l9 200
Vl10 l10in 0 PWL(0 {0} 760p {0} 780p {vdd} 2040p {vdd} 2060p {0})
Rl10 l10in l10 200
Vl11 l11in 0 PWL(0 {vdd} 2680p {vdd} 2700p {0})
Rl11 l11in l11 200
Vl12 l12in 0 PWL(0 {vdd} 760p {vdd} 780p {0} 1400p {0} 1420p {vdd} 2040p {vdd} 2060p {0} 2680p {0} 2700p {vdd} 3960p {vdd} 3980p {0})
Rl12 l12in l12 200
Vl13 l13in 0 PWL(0 {0} 1400p {0} 1420p {vdd} 3960p {vdd} 3980p {0})
Rl13 l13in l13 200
Vl14 l14in 0 PWL(0 {0} 760p {0} 780p {vdd} 1400p {vdd} 1420p {0} 2040p {0} 2060p {vdd} 3960p {vdd} 3980p {0})
Rl14 l14in l14 200
Vl15 l15in 0 PWL(0 {0} 2680p {0} 2700p {vdd} 3320p {vdd} 3340p {0})
Rl15 l15in l15 200

* SERIALISER
Xser16 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 ld ck6cmos
+ q0 q0b q1 q1b q2 q2b q3 q3b vdd 0 ser16to4
Xser42 q0 q0b q1 q1b q2 q2b q3 q3b ck6p ck6n evp evn odp odn vbn vdd 0 ser4to2

* TAP LATCHES AND SELECTORS
* The pre-driver outputs carry only their wire to the banks.
Xtap evp evn odp odn ck12p ck12n e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n o4p o4n vbn vdd 0 tap_align
Xselmain e2p e2n o3p o3n ck12p ck12n mainyp mainyn vbn vdd 0 seldrv units=31
Xselpre o2p o2n e1p e1n ck12p ck12n preyp preyn vbn vdd 0 seldrv units=3
Xselpost o4p o4n e3p e3n ck12p ck12n postyp postyn vbn vdd 0 seldrv units=15
Cwmp mainyp 0 {3f*wire_scale}
Cwmn mainyn 0 {3f*wire_scale}
Cwrp preyp 0 {3f*wire_scale}
Cwrn preyn 0 {3f*wire_scale}
Cwop postyp 0 {3f*wire_scale}
Cwon postyn 0 {3f*wire_scale}

* WORD CLOCK LOAD
Nwck_n wckb wck 0 0 nmos_lvt l=20n nfin=2 $ logic clock buffer stand-in
Nwck_p wckb wck vdd vdd pmos_lvt l=20n nfin=2 $ logic clock buffer stand-in
Cwck wck 0 {2f*wire_scale}

.tran 0.5p 4600p
.control
run
let tran_end = time[length(time)-1]
print tran_end
let ck6 = v(ck6p)-v(ck6n)
let ck12 = v(ck12p)-v(ck12n)
let ck1 = v(ck1inp)-v(ck1inn)
let ckn = v(xser16.xser0.ckn)
let ev = v(evp)-v(evn)
let od = v(odp)-v(odn)
let stream0 = v(q0)-v(q0b)
let stream1 = v(q1)-v(q1b)
let stream2 = v(q2)-v(q2b)
let stream3 = v(q3)-v(q3b)
let latch0 = v(xser42.e0mp)-v(xser42.e0mn)
let latch1 = v(xser42.o1mp)-v(xser42.o1mn)
let latch2 = v(xser42.e2mp)-v(xser42.e2mn)
let latch3 = v(xser42.o3mp)-v(xser42.o3mn)
let e1 = v(e1p)-v(e1n)
let e2 = v(e2p)-v(e2n)
let e3 = v(e3p)-v(e3n)
let o1 = v(o1p)-v(o1n)
let o2 = v(o2p)-v(o2n)
let o3 = v(o3p)-v(o3n)
let o4 = v(o4p)-v(o4n)
set wr_singlescale
set wr_vecnames
wrdata wave.txt ck6 ck12 ck1 ck6cmos ld ckn ev od stream0 stream1 stream2 stream3 latch0 latch1 latch2 latch3 e1 e2 e3 o1 o2 o3 o4 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
.endc
.end
