* 4:2 CML serialiser on CK6
.subckt ser4to2 q0 q0b q1 q1b q2 q2b q3 q3b ck6p ck6n evp evn odp odn vbn vdd vss

* EVEN, q0 MASTER-SLAVE TO b
Xe0m q0 q0b ck6n ck6p e0mp e0mn vbn vdd vss cml_latch
Xe0s e0mp e0mn ck6p ck6n e0sp e0sn vbn vdd vss cml_latch

* EVEN, q2 MASTER-SLAVE-MASTER TO a
Xe2m q2 q2b ck6n ck6p e2mp e2mn vbn vdd vss cml_latch
Xe2s e2mp e2mn ck6p ck6n e2sp e2sn vbn vdd vss cml_latch
Xe2h e2sp e2sn ck6n ck6p e2hp e2hn vbn vdd vss cml_latch

Xeven e2hp e2hn e0sp e0sn ck6p ck6n evp evn vbn vdd vss cml_mux2

* ODD, q1 MASTER-SLAVE TO b
Xo1m q1 q1b ck6n ck6p o1mp o1mn vbn vdd vss cml_latch
Xo1s o1mp o1mn ck6p ck6n o1sp o1sn vbn vdd vss cml_latch

* ODD, q3 MASTER-SLAVE-MASTER TO a
Xo3m q3 q3b ck6n ck6p o3mp o3mn vbn vdd vss cml_latch
Xo3s o3mp o3mn ck6p ck6n o3sp o3sn vbn vdd vss cml_latch
Xo3h o3sp o3sn ck6n ck6p o3hp o3hn vbn vdd vss cml_latch

Xodd o3hp o3hn o1sp o1sn ck6p ck6n odp odn vbn vdd vss cml_mux2
.ends ser4to2
