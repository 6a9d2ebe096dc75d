* soartx model bench: duty detector on a 1010 pad pattern

.include header.spice
.include cells.spice

.param tedge=10p dv=0 pattern=1 cal=0 swap=0 trim=0
.param pw=30p mean_p=0.6 base_p=-0.1 swing_p=0.2 mean_n=0.6 base_n=0.1 swing_n=-0.2

* SUPPLY
Vdd vdd 0 {vdd}

* PADS
* Each pad is its operating-point mean plus a step to the low level and the 1010 pattern, both from
* 200 ps, so the filters start settled. dv adds a static difference. The source is the pad's 50 ohm
* termination in parallel with the line.
Vmeanp sp1 0 {mean_p+dv/2}
Vstepp sp2 sp1 pulse(0 {pattern*base_p} 200p {tedge} {tedge} 1 2)
Vpatp sp3 sp2 pulse(0 {pattern*swing_p} 200p {tedge} {tedge} {pw} 80p)
Rpadp sp3 padp 25
Vmeann sn1 0 {mean_n-dv/2}
Vstepn sn2 sn1 pulse(0 {pattern*base_n} 200p {tedge} {tedge} 1 2)
Vpatn sn3 sn2 pulse(0 {pattern*swing_n} 200p {tedge} {tedge} {pw} 80p)
Rpadn sn3 padn 25

* CONTROLS
.param u={trim < 0 ? trim+64 : trim}
Vt0 t0 0 {vdd*(u-2*floor(u/2))}
Vt1 t1 0 {vdd*(floor(u/2)-2*floor(u/4))}
Vt2 t2 0 {vdd*(floor(u/4)-2*floor(u/8))}
Vt3 t3 0 {vdd*(floor(u/8)-2*floor(u/16))}
Vt4 t4 0 {vdd*(floor(u/16)-2*floor(u/32))}
Vt5 t5 0 {vdd*(floor(u/32)-2*floor(u/64))}
Vswap swap 0 {vdd*swap}
Vcal cal 0 {vdd*cal}

* COMPARATOR CLOCK
* One rising edge at 350 ps through a kit buffer, as the word clock arrives from a CMOS gate
Vclk clks 0 pulse(0 {vdd} 340p 10p 10p 200p 1n)
Xclkbuf clks vdd 0 clk BUFx2_ASAP7_75t_R

Xdet padp padn swap cal t0 t1 t2 t3 t4 t5 clk out vdd 0 duty_det
Cout out 0 1f

.include stimulus.inc
.end
