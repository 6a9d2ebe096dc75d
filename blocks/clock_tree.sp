* Clock receivers, DCC and distribution
.subckt clock_tree ck12inp ck12inn ck6inp ck6inn ck1inp ck1inn c0 c1 c2 c3 c4 c5 c6
+ ck12p ck12n ck6p ck6n ck6cmos ld wck ck1cmos vbn vdd vss

* CK12 PATH
Xrx12 ck12inp ck12inn r12p r12n vbn vdd vss cml_clkbuf
Xdcc12 r12p r12n d12p d12n c0 c1 c2 c3 c4 c5 c6 vbn vdd vss cml_dcc
Xbuf12 d12p d12n ck12p ck12n vbn vdd vss cml_clkbuf scale=2

* CK6 PATH
* The CK6 path repeats the CK12 stages with its DCC held at code 0, so the two trees track over corners
* and the tap latches keep sampling the 4:2 output in the middle of its bit.
Xrx6 ck6inp ck6inn r6p r6n vbn vdd vss cml_clkbuf
Xdcc6 r6p r6n d6p d6n vss vss vss vss vss vss vss vbn vdd vss cml_dcc
Xbuf6 d6p d6n ck6p ck6n vbn vdd vss cml_clkbuf scale=2
Xcmos6 ck6p ck6n ck6cmos vdd vss cml2cmos

* CK1 PATH
Xrx1 ck1inp ck1inn r1p r1n vbn vdd vss cml_clkbuf
Xcmos1 r1p r1n ck1cmos vdd vss cml2cmos
Xload ck1cmos ck6cmos ld wck vdd vss load_gen

* TREE WIRES
Cw12p ck12p vss {4f*wire_scale}
Cw12n ck12n vss {4f*wire_scale}
Cw6p ck6p vss {3f*wire_scale}
Cw6n ck6n vss {3f*wire_scale}
Cw6c ck6cmos vss {3f*wire_scale}
Cw1c ck1cmos vss {3f*wire_scale} $ to the gearbox beside the serialiser, about 15 um
Cwld ld vss {3f*wire_scale} $ to the four ser4 load inputs, along the CK6 CMOS wire
Cwwck wck vss {4f*wire_scale} $ word clock out to the logic, about 20 um

* LOCAL WIRING
Cr12p r12p vss {0.15f*wire_scale}
Cr12n r12n vss {0.15f*wire_scale}
Cd12p d12p vss {0.15f*wire_scale}
Cd12n d12n vss {0.15f*wire_scale}
Cr6p r6p vss {0.15f*wire_scale}
Cr6n r6n vss {0.15f*wire_scale}
Cd6p d6p vss {0.15f*wire_scale}
Cd6n d6n vss {0.15f*wire_scale}
Cr1p r1p vss {0.15f*wire_scale}
Cr1n r1n vss {0.15f*wire_scale}
.ends clock_tree
