* cml_dcc code-to-duty curve on the CK12 path, loaded as in the lane
.include $ROOT/cells/bias_gen.sp
.include $ROOT/cells/cml_clkbuf.sp
.include $ROOT/cells/cml_dcc.sp
.include $ROOT/cells/cml_latch.sp
.include $ROOT/cells/seldrv.sp
.include $ROOT/cells/drv_unit.sp

.param swing=0.35
.param period=80p
.param duty_ps=0
.param code=0
.param codeset=13
.csparam codeset={codeset}

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Rshunt iref 0 50k
Vens ens 0 {vdd}
Ren ens en 1k
Xbias iref en vbn vbn_drv bias_ok vdd 0 bias_gen

* CLOCK SOURCE
* Crossings at 105 ps plus 80 ps steps, high half first, high time period/2 + duty_ps. hold=1 or -1 holds
* ckp high or low, for the settled levels.
.param hold=0
.param ckp1={hold > 0 ? vdd : vdd-swing}
.param ckp2={hold < 0 ? vdd-swing : vdd}
Vckp ckps 0 pulse({ckp1} {ckp2} 100p 10p 10p {period/2+duty_ps*1p-10p} {period})
Vckn ckns 0 pulse({2*vdd-swing-ckp1} {2*vdd-swing-ckp2} 100p 10p 10p {period/2+duty_ps*1p-10p} {period})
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
* Seven tap latches and the three final selectors, each selector into the switch pairs of its bank.
* Every selector passes a steady 1 on a and 0 on b, so its output toggles with the clock.
Vdhi dhi 0 {vdd}
Vdlo dlo 0 {vdd-swing}
Rdhi dhi dh 1.5k
Rdlo dlo dl 1.5k
Xl1 dh dl ck12p ck12n l1p l1n vbn vdd 0 cml_latch
Xl2 dh dl ck12n ck12p l2p l2n vbn vdd 0 cml_latch
Xl3 dh dl ck12p ck12n l3p l3n vbn vdd 0 cml_latch
Xl4 dh dl ck12p ck12n l4p l4n vbn vdd 0 cml_latch
Xl5 dh dl ck12n ck12p l5p l5n vbn vdd 0 cml_latch
Xl6 dh dl ck12p ck12n l6p l6n vbn vdd 0 cml_latch
Xl7 dh dl ck12n ck12p l7p l7n vbn vdd 0 cml_latch
Xsmain dh dl dl dh ck12p ck12n smp smn vbn vdd 0 seldrv units=31
Xspre dh dl dl dh ck12p ck12n spp spn vbn vdd 0 seldrv units=3
Xspost dh dl dl dh ck12p ck12n sqp sqn vbn vdd 0 seldrv units=15
Xumain smp smn vdd vdd vdd vbn_drv vdd 0 drv_unit units=31
Xupre spp spn vdd vdd vdd vbn_drv vdd 0 drv_unit units=3
Xupost sqp sqn vdd vdd vdd vbn_drv vdd 0 drv_unit units=15
Cwmp smp 0 {3f*wire_scale}
Cwmn smn 0 {3f*wire_scale}
Cwrp spp 0 {3f*wire_scale}
Cwrn spn 0 {3f*wire_scale}
Cwop sqp 0 {3f*wire_scale}
Cwon sqn 0 {3f*wire_scale}

.tran 0.5p 560p
.control
* codeset 128 runs every code, 13 the usual spread and 3 the ends and zero
if codeset = 128
  let codes = vector(128)-64
else
  if codeset = 3
    compose offsets values 0 64 127
  else
    compose offsets values 0 16 32 48 56 63 64 65 72 80 96 112 127
  end
  let codes = offsets-64
end
let ncodes = length(codes)
let ui = vector(ncodes)
let swing_tree = vector(ncodes)
let swing_mid = vector(ncodes)
let ends = vector(ncodes+2)*0
let k = 0
* Loop state lives in vectors made before the first run, because a vector made after one stays in that
* run's plot and is lost at the next.
let j = 0
let high = vector(4)
let settle_codes = vector(3)
let settle_codes[1] = 0
let settle_codes[0] = -64
let settle_codes[2] = 63
let gain_errors = vector(2)
let gain_errors[0] = 3
let gain_errors[1] = -3
while k < ncodes
  let c = codes[k]
  alterparam code = $&c
  reset
  run
  let ends[k] = time[length(time)-1]
  let out = v(ck12p)-v(ck12n)
  meas tran out_r4 when out=0 rise=4
  meas tran out_f4 when out=0 fall=4
  meas tran out_r5 when out=0 rise=5
  meas tran outp_max max v(ck12p) from=300p to=500p
  meas tran outp_min min v(ck12p) from=300p to=500p
  meas tran midp_max max v(dp) from=300p to=500p
  meas tran midp_min min v(dp) from=300p to=500p
  meas tran midn_max max v(dn) from=300p to=500p
  meas tran midn_min min v(dn) from=300p to=500p
  meas tran corep_max max v(xdcc.corep) from=300p to=500p
  meas tran corep_min min v(xdcc.corep) from=300p to=500p
  meas tran coren_max max v(xdcc.coren) from=300p to=500p
  meas tran coren_min min v(xdcc.coren) from=300p to=500p
  let ui[k] = (2*out_f4-out_r4-out_r5)*1e12
  let swing_tree[k] = outp_max-outp_min
  let swing_mid[k] = midp_max-midp_min
  let uik = ui[k]
  let swk = swing_tree[k]
  let outp = midp_max-midp_min
  let outn = midn_max-midn_min
  let corep = corep_max-corep_min
  let coren = coren_max-coren_min
  if c < 0
    let a = -c
    set tag = m$&a
  else
    set tag = p$&c
  end
  echo "ui_$tag = $&uik"
  echo "swing_$tag = $&swk"
  echo "outp_swing_$tag = $&outp"
  echo "outn_swing_$tag = $&outn"
  echo "corep_swing_$tag = $&corep"
  echo "coren_swing_$tag = $&coren"
  let k = k+1
end

* monotonic rise over the codes run, mean step and range
* The range is taken from the end codes, so codeset 3 gives the same mean step as the others.
let last = ncodes-1
let before = last-1
let steps = ui[1,$&last]-ui[0,$&before]
let min_step_ps = vecmin(steps)
let max_step_ps = vecmax(steps)
let dcc_monotonic = min_step_ps gt 0
let step_ps = (ui[$&last]-ui[0])/127
let range_low_ps = ui[0]
let range_high_ps = ui[$&last]
print min_step_ps max_step_ps dcc_monotonic step_ps range_low_ps range_high_ps
let swing_min_v = vecmin(swing_tree)
let swing_dcc_min_v = vecmin(swing_mid)
print swing_min_v swing_dcc_min_v

* delays, levels and current at the last code run (63)
let ckin = v(ckp)-v(ckn)
let mid = v(dp)-v(dn)
meas tran in_r4 when ckin=0 rise=4
meas tran in_f4 when ckin=0 fall=4
let delay_rise_ps = (out_r4-in_r4)*1e12
let delay_fall_ps = (out_f4-in_f4)*1e12
print delay_rise_ps delay_fall_ps
let swing_out = outp_max-outp_min
let swing_dcc = midp_max-midp_min
print swing_dcc swing_out
meas tran idcc avg i(Vdcc) from=260p to=500p
let dcc_ma = -idcc*1e3
print dcc_ma

* settled levels at the end codes and code 0, with the clock input held high and then low
let j = 0
while j < 3
  let c = settle_codes[j]
  alterparam code = $&c
  alterparam hold = 1
  reset
  op
  let high[0] = v(dp)
  let high[1] = v(dn)
  let high[2] = v(xdcc.corep)
  let high[3] = v(xdcc.coren)
  alterparam hold = -1
  reset
  op
  let outp = abs(high[0]-v(dp))
  let outn = abs(high[1]-v(dn))
  let corep = abs(high[2]-v(xdcc.corep))
  let coren = abs(high[3]-v(xdcc.coren))
  if c < 0
    let a = -c
    set tag = m$&a
  else
    set tag = p$&c
  end
  echo "outp_settled_$tag = $&outp"
  echo "outn_settled_$tag = $&outn"
  echo "corep_settled_$tag = $&corep"
  echo "coren_settled_$tag = $&coren"
  let j = j+1
end

* duty gain at code 0, from the pins to the DCC output and to the tree
alterparam hold = 0
alterparam code = 0
let j = 0
while j < 2
  let e = gain_errors[j]
  if e < 0
    set tag = m3
  else
    set tag = p3
  end
  alterparam duty_ps = $&e
  reset
  run
  let ends[ncodes+j] = time[length(time)-1]
  let pin = v(ckp)-v(ckn)
  let mid = v(dp)-v(dn)
  let out = v(ck12p)-v(ck12n)
  meas tran pin_r4 when pin=0 rise=4
  meas tran pin_f4 when pin=0 fall=4
  meas tran pin_r5 when pin=0 rise=5
  meas tran mid_r4 when mid=0 rise=4
  meas tran mid_f4 when mid=0 fall=4
  meas tran mid_r5 when mid=0 rise=5
  meas tran out_r4 when out=0 rise=4
  meas tran out_f4 when out=0 fall=4
  meas tran out_r5 when out=0 rise=5
  let pin_ps = (2*pin_f4-pin_r4-pin_r5)*1e12
  let mid_ps = (2*mid_f4-mid_r4-mid_r5)*1e12
  let out_ps = (2*out_f4-out_r4-out_r5)*1e12
  echo "pin_hl_$tag = $&pin_ps"
  echo "dcc_hl_$tag = $&mid_ps"
  echo "tree_hl_$tag = $&out_ps"
  let j = j+1
end
let tran_end = vecmin(ends)
print tran_end
.endc
.end
