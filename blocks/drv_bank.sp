* Binary-weighted current-steering banks of drv_unit
* Each segment of N units is one drv_unit with units=N, which multiplies its fins and local wires.
* PRE TAP
.subckt drv_bank_pre dp dn en0 en1 outp outn vbn vdd vss
Xs0 dp dn en0 outp outn vbn vdd vss drv_unit units=1
Xs1 dp dn en1 outp outn vbn vdd vss drv_unit units=2
.ends drv_bank_pre

* MAIN TAP
.subckt drv_bank_main dp dn en0 en1 en2 en3 en4 outp outn vbn vdd vss
Xs0 dp dn en0 outp outn vbn vdd vss drv_unit units=1
Xs1 dp dn en1 outp outn vbn vdd vss drv_unit units=2
Xs2 dp dn en2 outp outn vbn vdd vss drv_unit units=4
Xs3 dp dn en3 outp outn vbn vdd vss drv_unit units=8
Xs4 dp dn en4 outp outn vbn vdd vss drv_unit units=16
.ends drv_bank_main

* POST TAP
.subckt drv_bank_post dp dn en0 en1 en2 en3 outp outn vbn vdd vss
Xs0 dp dn en0 outp outn vbn vdd vss drv_unit units=1
Xs1 dp dn en1 outp outn vbn vdd vss drv_unit units=2
Xs2 dp dn en2 outp outn vbn vdd vss drv_unit units=4
Xs3 dp dn en3 outp outn vbn vdd vss drv_unit units=8
.ends drv_bank_post
