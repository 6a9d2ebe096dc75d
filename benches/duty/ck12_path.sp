* CK12 receiver, DCC and tree driver, with the instance names of clock_tree
.subckt ck12_path ck12inp ck12inn c0 c1 c2 c3 c4 c5 c6 ck12p ck12n vbn vdd vss
Xrx12 ck12inp ck12inn r12p r12n vbn vdd vss cml_clkbuf
Xdcc12 r12p r12n d12p d12n c0 c1 c2 c3 c4 c5 c6 vbn vdd vss cml_dcc
Xbuf12 d12p d12n ck12p ck12n vbn vdd vss cml_clkbuf scale=2

* TREE WIRES
Cw12p ck12p vss {4f*wire_scale}
Cw12n ck12n vss {4f*wire_scale}

* LOCAL WIRING
Cr12p r12p vss {0.15f*wire_scale}
Cr12n r12n vss {0.15f*wire_scale}
Cd12p d12p vss {0.15f*wire_scale}
Cd12n d12n vss {0.15f*wire_scale}
.ends ck12_path
