.subckt ser16to4 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 ld ck
+ q0 q0b q1 q1b q2 q2b q3 q3b vdd vss

* REGISTERS
* Register i sends lanes i, i+4, i+8 and i+12 in that order.
Xser0 l0 l4 l8 l12 ld ck q0 q0b vdd vss ser4
Xser1 l1 l5 l9 l13 ld ck q1 q1b vdd vss ser4
Xser2 l2 l6 l10 l14 ld ck q2 q2b vdd vss ser4
Xser3 l3 l7 l11 l15 ld ck q3 q3b vdd vss ser4

* OUTPUT WIRES TO THE 4:2
Cw_q0 q0 vss {2f*wire_scale}
Cw_q0b q0b vss {2f*wire_scale}
Cw_q1 q1 vss {2f*wire_scale}
Cw_q1b q1b vss {2f*wire_scale}
Cw_q2 q2 vss {2f*wire_scale}
Cw_q2b q2b vss {2f*wire_scale}
Cw_q3 q3 vss {2f*wire_scale}
Cw_q3b q3b vss {2f*wire_scale}

.ends ser16to4
