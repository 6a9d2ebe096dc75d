* tap_align with known even and odd streams, loaded by three selectors
.include $ROOT/cells/cml_latch.sp
.include $ROOT/cells/cml_mux2.sp
.include $ROOT/blocks/tap_align.sp

.param swing=0.35
.param skew=4p

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vblock vblock 0 {vdd}
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ bias stand-in, 250 uA into a 20-fin diode

* CK12
* Rising crossings at 105 ps plus k x 80 ps start cycle k.
Vck12p ck12ps 0 pulse({vdd-swing} {vdd} 100p 10p 10p 30p 80p)
Vck12n ck12ns 0 pulse({vdd} {vdd-swing} 100p 10p 10p 30p 80p)
Rck12p ck12ps ck12p 50
Rck12n ck12ns ck12n 50

* EVEN AND ODD STREAMS
* Bits e(k) and o(k) change skew after the rising edge of cycle k, as the ser4to2 outputs do.
Vevp evps 0 pwl(0 {vdd-swing} {100p+skew} {vdd-swing} {110p+skew} {vdd} {180p+skew} {vdd} {190p+skew} {vdd-swing} {260p+skew} {vdd-swing} {270p+skew} {vdd} {420p+skew} {vdd} {430p+skew} {vdd-swing} {580p+skew} {vdd-swing} {590p+skew} {vdd} {660p+skew} {vdd} {670p+skew} {vdd-swing} {740p+skew} {vdd-swing} {750p+skew} {vdd} {980p+skew} {vdd} {990p+skew} {vdd-swing} {1140p+skew} {vdd-swing} {1150p+skew} {vdd} {1220p+skew} {vdd} {1230p+skew} {vdd-swing})
Vevn evns 0 pwl(0 {vdd} {100p+skew} {vdd} {110p+skew} {vdd-swing} {180p+skew} {vdd-swing} {190p+skew} {vdd} {260p+skew} {vdd} {270p+skew} {vdd-swing} {420p+skew} {vdd-swing} {430p+skew} {vdd} {580p+skew} {vdd} {590p+skew} {vdd-swing} {660p+skew} {vdd-swing} {670p+skew} {vdd} {740p+skew} {vdd} {750p+skew} {vdd-swing} {980p+skew} {vdd-swing} {990p+skew} {vdd} {1140p+skew} {vdd} {1150p+skew} {vdd-swing} {1220p+skew} {vdd-swing} {1230p+skew} {vdd})
Vodp odps 0 pwl(0 {vdd-swing} {180p+skew} {vdd-swing} {190p+skew} {vdd} {340p+skew} {vdd} {350p+skew} {vdd-swing} {420p+skew} {vdd-swing} {430p+skew} {vdd} {500p+skew} {vdd} {510p+skew} {vdd-swing} {740p+skew} {vdd-swing} {750p+skew} {vdd} {900p+skew} {vdd} {910p+skew} {vdd-swing} {980p+skew} {vdd-swing} {990p+skew} {vdd} {1060p+skew} {vdd} {1070p+skew} {vdd-swing} {1140p+skew} {vdd-swing} {1150p+skew} {vdd})
Vodn odns 0 pwl(0 {vdd} {180p+skew} {vdd} {190p+skew} {vdd-swing} {340p+skew} {vdd-swing} {350p+skew} {vdd} {420p+skew} {vdd} {430p+skew} {vdd-swing} {500p+skew} {vdd-swing} {510p+skew} {vdd} {740p+skew} {vdd} {750p+skew} {vdd-swing} {900p+skew} {vdd-swing} {910p+skew} {vdd} {980p+skew} {vdd} {990p+skew} {vdd-swing} {1060p+skew} {vdd-swing} {1070p+skew} {vdd} {1140p+skew} {vdd} {1150p+skew} {vdd-swing})
Revp evps evp 50
Revn evns evn 50
Rodp odps odp 50
Rodn odns odn 50

* LATCHES AND SELECTOR STAND-INS
* cml_mux2 takes the place of seldrv (a selected while CK12 is high) until that cell exists.
Xdut evp evn odp odn ck12p ck12n e1p e1n e2p e2n e3p e3n o1p o1n o2p o2n o3p o3n o4p o4n vbn vblock 0 tap_align
Xmain e2p e2n o3p o3n ck12p ck12n mainp mainn vbn vdd 0 cml_mux2
Xpre o2p o2n e1p e1n ck12p ck12n prep pren vbn vdd 0 cml_mux2
Xpost o4p o4n e3p e3n ck12p ck12n postp postn vbn vdd 0 cml_mux2

.tran 0.5p 1400p
.control
run
let tran_end = time[length(time)-1]
print tran_end

let ck = v(ck12p)-v(ck12n)
let e1 = v(e1p)-v(e1n)
let e2 = v(e2p)-v(e2n)
let e3 = v(e3p)-v(e3n)
let o1 = v(o1p)-v(o1n)
let o2 = v(o2p)-v(o2n)
let o3 = v(o3p)-v(o3n)
let o4 = v(o4p)-v(o4n)
let main = v(mainp)-v(mainn)
let pre = v(prep)-v(pren)
let post = v(postp)-v(postn)

* LATCH TABLE
* In cycle k the high half selects E2 = e(k-1), O2 = o(k-1) and O4 = o(k-2), the low half O3 = o(k-1),
* E1 = e(k) and E3 = e(k-1). Each input is read 2 ps after its half opens, in the middle and 2 ps before
* it closes, and the margin is the least sign-corrected value.
compose e_bits values 1 0 1 1 0 0 1 0 1 1 1 0 0 1 0 0
compose o_bits values 0 1 1 0 1 0 0 0 1 1 0 1 0 1 1 1
let sign_e = 2*e_bits - 1
let sign_o = 2*o_bits - 1
let table_errors = 0
let table_margin = 1
let output_errors = 0
let k = 2
while k < 16
  let t_high = 105e-12 + 80e-12*k
  let j = 0
  while j < 3
    let t = t_high + 2e-12 + 18e-12*j
    meas tran v_e2 find e2 at=$&t
    meas tran v_o2 find o2 at=$&t
    meas tran v_o4 find o4 at=$&t
    let t = t + 40e-12
    meas tran v_o3 find o3 at=$&t
    meas tran v_e1 find e1 at=$&t
    meas tran v_e3 find e3 at=$&t
    let s_e2 = v_e2*sign_e[k-1]
    let s_o2 = v_o2*sign_o[k-1]
    let s_o4 = v_o4*sign_o[k-2]
    let s_o3 = v_o3*sign_o[k-1]
    let s_e1 = v_e1*sign_e[k]
    let s_e3 = v_e3*sign_e[k-1]
    let least = min(min(min(s_e2, s_o2), min(s_o4, s_o3)), min(s_e1, s_e3))
    if least < 0
      let table_errors = table_errors + 1
    end
    let table_margin = min(table_margin, least)
    let j = j + 1
  end

  let t = t_high + 25e-12
  meas tran v_main find main at=$&t
  meas tran v_pre find pre at=$&t
  meas tran v_post find post at=$&t
  let least = min(min(v_main*sign_e[k-1], v_pre*sign_o[k-1]), v_post*sign_o[k-2])
  let t = t + 40e-12
  meas tran v_main find main at=$&t
  meas tran v_pre find pre at=$&t
  meas tran v_post find post at=$&t
  let least = min(least, min(min(v_main*sign_o[k-1], v_pre*sign_e[k]), v_post*sign_e[k-1]))
  if least < 0
    let output_errors = output_errors + 1
  end
  let k = k + 1
end
print table_errors table_margin output_errors

* DELAYS
* e(4) = 0 after e(3) = 1 falls through E1 at 425 ps, E2 at 465 ps and E3 at 505 ps.
meas tran ck_r4 when ck=0 rise=5
meas tran ck_f4 when ck=0 fall=5
meas tran ck_r5 when ck=0 rise=6
meas tran ev_4 when v(evp)=v(evn) cross=1 td=420p
meas tran e1_4 when e1=0 cross=1 td=420p
meas tran e2_4 when e2=0 cross=1 td=460p
meas tran e3_4 when e3=0 cross=1 td=500p
let ev_to_e1 = e1_4 - ev_4
let ck12_fall_to_e2 = e2_4 - ck_f4
let ck12_rise_to_e3 = e3_4 - ck_r5
print ev_to_e1 ck12_fall_to_e2 ck12_rise_to_e3

* CURRENT
meas tran i_block avg i(vblock) from=105p to=1305p
let current_ma = -i_block*1e3
print current_ma
.endc
.end
