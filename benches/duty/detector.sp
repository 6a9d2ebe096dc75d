* soartx duty bench: detector offset with the comparator's own draws

.include header.spice
.include cells.spice
.include stimulus.inc

* SUPPLIES
vsupply vdd 0 {vdd}
vsense vss 0 0

* PADS
* cal gives both filters padp, so only the common mode matters. Each pad is the driver's 25 ohm at its mean level.
.param pad_level=0.6
vpad padsrc 0 {pad_level}
rpadp padsrc txp 25
rpadn padsrc txn 25

* WORD CLOCK
* 781.25 MHz CMOS with 20 ps edges through 100 ohm, high first: decisions end at 0.74, 2.02 and 3.30 ns.
vwck wcksrc 0 pulse(0 {vdd} 100p 20p 20p 600p 1.28n)
rwck wcksrc wck 100

* DETECTOR
xdetector txp txn dswap dcal dt0 dt1 dt2 dt3 dt4 dt5 wck det_out vdd vss duty_det
cdetout det_out 0 1f

.end
