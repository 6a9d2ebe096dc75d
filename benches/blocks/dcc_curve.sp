* cml_dcc code-to-duty curve on the CK12 path, loaded as in the lane
.include $ROOT/cells/cml_clkbuf.sp
.include $ROOT/cells/cml_dcc.sp
.include $ROOT/cells/cml_latch.sp
.include $ROOT/cells/cml_mux2.sp

.param swing=0.35
.param period=80p
.param duty_ps=0
.param code=0

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ bias stand-in, 250 uA into a 20-fin diode

* CLOCK SOURCE
* Crossings at 105 ps plus 80 ps steps, high half first, high time period/2 + duty_ps.
Vckp ckps 0 pulse({vdd-swing} {vdd} 100p 10p 10p {period/2+duty_ps*1p-10p} {period})
Vckn ckns 0 pulse({vdd} {vdd-swing} 100p 10p 10p {period/2+duty_ps*1p-10p} {period})
Rckp ckps ckp 50
Rckn ckns ckn 50

* CODE
.param u={code < 0 ? code+128 : code}
Vc0 c0 0 {vdd*(u-2*floor(u/2))}
Vc1 c1 0 {vdd*(floor(u/2)-2*floor(u/4))}
Vc2 c2 0 {vdd*(floor(u/4)-2*floor(u/8))}
Vc3 c3 0 {vdd*(floor(u/8)-2*floor(u/16))}
Vc4 c4 0 {vdd*(floor(u/16)-2*floor(u/32))}
Vc5 c5 0 {vdd*(floor(u/32)-2*floor(u/64))}
Vc6 c6 0 {vdd*(floor(u/64)-2*floor(u/128))}

* CK12 PATH
Xrx ckp ckn rxp rxn vbn vdd 0 cml_clkbuf
Vdcc vdcc 0 {vdd}
Xdcc rxp rxn dp dn c0 c1 c2 c3 c4 c5 c6 vbn vdcc 0 cml_dcc
Xbuf dp dn ck12p ck12n vbn vdd 0 cml_clkbuf scale=2
Cwp ck12p 0 {4f*wire_scale}
Cwn ck12n 0 {4f*wire_scale}
Crxp rxp 0 {0.15f*wire_scale}
Crxn rxn 0 {0.15f*wire_scale}
Cdp dp 0 {0.15f*wire_scale}
Cdn dn 0 {0.15f*wire_scale}

* TREE LOAD
* Seven tap latches, and the three seldrv clock inputs stood in by one cml_mux2 each (0.27 mA selector stage).
Vdhi dhi 0 {vdd}
Vdlo dlo 0 {vdd-swing}
Xl1 dhi dlo ck12p ck12n l1p l1n vbn vdd 0 cml_latch
Xl2 dhi dlo ck12n ck12p l2p l2n vbn vdd 0 cml_latch
Xl3 dhi dlo ck12p ck12n l3p l3n vbn vdd 0 cml_latch
Xl4 dhi dlo ck12p ck12n l4p l4n vbn vdd 0 cml_latch
Xl5 dhi dlo ck12n ck12p l5p l5n vbn vdd 0 cml_latch
Xl6 dhi dlo ck12p ck12n l6p l6n vbn vdd 0 cml_latch
Xl7 dhi dlo ck12n ck12p l7p l7n vbn vdd 0 cml_latch
Xs1 dhi dlo dlo dhi ck12p ck12n s1p s1n vbn vdd 0 cml_mux2
Xs2 dhi dlo dlo dhi ck12p ck12n s2p s2n vbn vdd 0 cml_mux2
Xs3 dhi dlo dlo dhi ck12p ck12n s3p s3n vbn vdd 0 cml_mux2

.tran 0.5p 560p
.control
set codes = ( -64 -48 -32 -16 -8 -1 0 1 8 16 32 48 63 )
let ncodes = 13
let ui = vector(ncodes)
let ends = vector(ncodes)
let k = 0
foreach c $codes
  alterparam code = $c
  reset
  run
  let ends[k] = time[length(time)-1]
  let out = v(ck12p)-v(ck12n)
  meas tran out_r4 when out=0 rise=4
  meas tran out_f4 when out=0 fall=4
  meas tran out_r5 when out=0 rise=5
  let ui[k] = (2*out_f4-out_r4-out_r5)*1e12
  let k = k+1
end
let tran_end = vecmin(ends)
print tran_end

* curve, UI difference in ps at each code
let ui_m64 = ui[0]
let ui_m48 = ui[1]
let ui_m32 = ui[2]
let ui_m16 = ui[3]
let ui_m8 = ui[4]
let ui_m1 = ui[5]
let ui_0 = ui[6]
let ui_p1 = ui[7]
let ui_p8 = ui[8]
let ui_p16 = ui[9]
let ui_p32 = ui[10]
let ui_p48 = ui[11]
let ui_p63 = ui[12]
print ui_m64 ui_m48 ui_m32 ui_m16 ui_m8 ui_m1 ui_0 ui_p1 ui_p8 ui_p16 ui_p32 ui_p48 ui_p63

* monotonic rise over the codes run, mean step and range
let steps = ui[1,12]-ui[0,11]
let min_step_ps = vecmin(steps)
let dcc_monotonic = min_step_ps gt 0
let step_ps = (ui[12]-ui[0])/127
let range_low_ps = ui[0]
let range_high_ps = ui[12]
print min_step_ps dcc_monotonic step_ps range_low_ps range_high_ps

* delays, levels and current at the last code run (63)
let ckin = v(ckp)-v(ckn)
let mid = v(dp)-v(dn)
meas tran in_r4 when ckin=0 rise=4
meas tran in_f4 when ckin=0 fall=4
meas tran mid_r4 when mid=0 rise=4
let delay_rise_ps = (out_r4-in_r4)*1e12
let delay_fall_ps = (out_f4-in_f4)*1e12
print delay_rise_ps delay_fall_ps
meas tran outp_max max v(ck12p) from=300p to=500p
meas tran outp_min min v(ck12p) from=300p to=500p
meas tran midp_max max v(dp) from=300p to=500p
meas tran midp_min min v(dp) from=300p to=500p
let swing_out = outp_max-outp_min
let swing_dcc = midp_max-midp_min
print swing_dcc swing_out
meas tran idd avg i(Vdd) from=260p to=500p
meas tran idcc avg i(Vdcc) from=260p to=500p
let supply_ma = -idd*1e3
let dcc_ma = -idcc*1e3
print supply_ma dcc_ma
.endc
.end
