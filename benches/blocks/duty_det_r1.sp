* duty_det trim search and sign at +-6 ps of UI difference with a 3 sigma pair offset
.include $ROOT/cells/duty_det.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdet vdet 0 {vdd}

* PADS
* Stand-in for the current-mode driver on a 1010 pattern: a current pulse into 25 ohm and 150 fF per leg,
* 3.5 to 8.5 mA, so 250 mVppd about 0.55 V. The leg current is 6 mA plus an even and an odd pulse of
* opposite sign, so the operating point starts at the common mode and the filters start near their end
* value. The control section sets the even and odd widths for each run.
Rtermp vdd padp 25
Ctermp padp 0 150f
Ipadp padp 0 6m
Ipadp_even padp 0 PULSE(0 -2.5m 100p 12p 12p 28p 80p)
Ipadp_odd padp 0 PULSE(0 2.5m 140p 12p 12p 28p 80p)
Rtermn vdd padn 25
Ctermn padn 0 150f
Ipadn padn 0 6m
Ipadn_even padn 0 PULSE(0 2.5m 100p 12p 12p 28p 80p)
Ipadn_odd padn 0 PULSE(0 -2.5m 140p 12p 12p 28p 80p)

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

* The pair carries 42 mV of threshold difference, 3 sigma of the 14 mV comparator offset.
Xdet padp padn swap cal t0 t1 t2 t3 t4 t5 clk out vdet 0 duty_det dvt_a=21m dvt_b=-21m
Cout out 0 1f

.control
let high = @vdd[dc]
let ui_step = 6p
let run_end = 14.4n
let reached = run_end

* RUN LIST
* Runs 0 to 5 are the trim search with cal high. Runs 6 to 9 check the flip with cal high in both swap
* states, and runs 10 to 13 read +6 and -6 ps with cal low in both swap states at the flip code.
let swaps = vector(14)*0
let cals = vector(14)*0
let offsets = vector(14)*0
let directions = vector(14)*0
let cals[0] = 1
let cals[1] = 1
let cals[2] = 1
let cals[3] = 1
let cals[4] = 1
let cals[5] = 1
let cals[6] = 1
let cals[7] = 1
let cals[8] = 1
let cals[9] = 1
let offsets[6] = -1
let offsets[8] = -1
let swaps[8] = 1
let swaps[9] = 1
let directions[10] = 1
let directions[11] = -1
let swaps[12] = 1
let swaps[13] = 1
let directions[12] = 1
let directions[13] = -1
let codes = vector(14)*0
let reads = vector(14)*0
let stable = vector(14)*0
let inputs_mv = vector(14)*0
let pads_mv = vector(14)*0
let found = 0
let flip = 0

let run = 0
while run < 14
  if run < 6
    let code = found + 2^(5 - run) - 32
  else
    let code = flip + offsets[run]
  end
  let codes[run] = code
  let unsigned = code
  if code < 0
    let unsigned = code + 64
  end
  let b = 0
  while b < 6
    let level = high*(floor(unsigned/2^b) - 2*floor(unsigned/2^(b+1)))
    alter vt$&b dc = $&level
    let b = b + 1
  end
  let level = high*swaps[run]
  alter vswap dc = $&level
  let level = high*cals[run]
  alter vcal dc = $&level
  let even = 40p + directions[run]*ui_step/2
  let odd_start = 100p + even
  let even_width = even - 12p
  let odd_width = 80p - even - 12p
  alter @ipadp_even[pulse] = [ 0 -2.5m 100p 12p 12p $&even_width 80p ]
  alter @ipadp_odd[pulse] = [ 0 2.5m $&odd_start 12p 12p $&odd_width 80p ]
  alter @ipadn_even[pulse] = [ 0 2.5m 100p 12p 12p $&even_width 80p ]
  alter @ipadn_odd[pulse] = [ 0 -2.5m $&odd_start 12p 12p $&odd_width 80p ]

  save out clk xdet.ga xdet.gb padp padn vdet#branch
  tran 1p 14.4n
  let end_time = time[length(time)-1]
  if end_time < reached
    let const.reached = end_time
  end

  * last four decisions, each read 700 ps after its clock edge
  let ones = 0
  let edge = 8
  while edge <= 11
    meas tran clk_edge when v(clk)=$&high/2 rise=$&edge
    let at_time = clk_edge + 700p
    meas tran decision find v(out) at=$&at_time
    if decision > high/2
      let ones = ones + 1
    end
    let edge = edge + 1
  end
  let window = end_time - 1280p
  let input = v(xdet.ga) - v(xdet.gb)
  let pad = v(padp) - v(padn)
  meas tran input_avg avg input from=$&window to=$&end_time
  meas tran pad_avg avg pad from=$&window to=$&end_time
  let const.inputs_mv[run] = 1e3*input_avg
  let const.pads_mv[run] = 1e3*pad_avg
  if ones > 2
    let const.reads[run] = 1
  end
  if ones = 0
    let const.stable[run] = 1
  end
  if ones = 4
    let const.stable[run] = 1
  end
  if run < 6
    if ones < 3
      let const.found = found + 2^(5 - run)
    end
  end
  if run = 5
    let const.flip = found - 32 + 1
  end
  destroy all
  let run = run + 1
end

* RESULTS
* out is high when input a (padp with swap low) reads above input b, so the sign is out xor swap.
let signs = reads*(1 - swaps) + (1 - reads)*swaps
print codes swaps cals directions reads signs stable inputs_mv pads_mv
let duty_flip_code = flip
let duty_below_flip = reads[6] + reads[8]
let duty_at_flip = reads[7] + reads[9]
let duty_plus_right = signs[10] + signs[12]
let duty_minus_right = (1 - signs[11]) + (1 - signs[13])
let duty_unstable = 14 - 14*mean(stable)
let duty_gain_mv_per_ps = (inputs_mv[10] - inputs_mv[11])/(2*ui_step*1e12)
let duty_pad_gain_mv_per_ps = (pads_mv[10] - pads_mv[11])/(2*ui_step*1e12)
let tran_end = reached
print tran_end
print duty_flip_code duty_below_flip duty_at_flip duty_plus_right duty_minus_right duty_unstable
print duty_gain_mv_per_ps duty_pad_gain_mv_per_ps
.endc
.end
