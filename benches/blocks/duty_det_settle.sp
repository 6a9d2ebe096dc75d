* duty_det settling from a full pad step, ripple and current
.include $ROOT/cells/duty_det.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdet vdet 0 {vdd}

* PADS
* Same stand-in as the trim run, at +6 ps of UI difference, but started from a static data state, so the
* filters start about 125 mV of difference away from their end value.
Rtermp vdd padp 25
Ctermp padp 0 150f
Ipadp padp 0 PULSE(8.5m 3.5m 100p 12p 12p 31p 80p)
Rtermn vdd padn 25
Ctermn padn 0 150f
Ipadn padn 0 PULSE(3.5m 8.5m 100p 12p 12p 31p 80p)

* WORD CLOCK FROM A CMOS INVERTER
Vclkin clkin 0 PULSE({vdd} 0 200p 20p 20p 620p 1280p)
Rclkin clkin clkg 100
Nclk_n clk clkg 0 0 nmos_rvt l=20n nfin=2
Nclk_p clk clkg vdd vdd pmos_rvt l=20n nfin=2
Cclk clk 0 1f

* CONTROLS, STATIC IN EACH RUN
Vswap swapin 0 0
Vcal calin 0 0
Rswap swapin swap 1k
Rcal calin cal 1k
Vt0 t0in 0 0
Vt1 t1in 0 0
Vt2 t2in 0 0
Vt3 t3in 0 0
Vt4 t4in 0 0
Vt5 t5in 0 0
Rt0 t0in t0 1k
Rt1 t1in t1 1k
Rt2 t2in t2 1k
Rt3 t3in t3 1k
Rt4 t4in t4 1k
Rt5 t5in t5 1k

Xdet padp padn swap cal t0 t1 t2 t3 t4 t5 clk out vdet 0 duty_det 
Cout out 0 1f

.tran 1p 40n
.control
run
let tran_end = time[length(time)-1]
print tran_end
let input = v(xdet.ga) - v(xdet.gb)
meas tran input_end avg input from=38.4n to=39.68n
let error = abs(input - $&input_end)
meas tran settle when error=0.1m cross=last
let duty_settle_ns = 1e9*settle
let duty_input_mv = 1e3*input_end

* 12.5 GHz ripple, read away from the comparator's kickback
meas tran ripple_max max input from=38.8n to=39.2n
meas tran ripple_min min input from=38.8n to=39.2n
let duty_ripple_uv = 1e6*(ripple_max - ripple_min)
meas tran idet avg i(vdet) from=38.4n to=39.68n
let duty_ua = -1e6*idet
print duty_settle_ns duty_input_mv duty_ripple_uv duty_ua
.endc
.end
