* Tap alignment latches on CK12
.subckt tap_align evp evn odp odn ck12p ck12n e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n o4p o4n
+ vbn vdd vss

* EVEN CHAIN, H L H
Xe1 evp evn ck12p ck12n e1p e1n vbn vdd vss cml_latch
Xe2 e1p e1n ck12n ck12p e2p e2n vbn vdd vss cml_latch
Xe3 e2p e2n ck12p ck12n e3p e3n vbn vdd vss cml_latch

* ODD CHAIN, H L H L
Xo1 odp odn ck12p ck12n o1p o1n vbn vdd vss cml_latch
Xo2 o1p o1n ck12n ck12p o2p o2n vbn vdd vss cml_latch
Xo3 o2p o2n ck12p ck12n o3p o3n vbn vdd vss cml_latch
Xo4 o3p o3n ck12n ck12p o4p o4n vbn vdd vss cml_latch
.ends tap_align
