* duty_det offset trim range and step at the comparator input
.include $ROOT/cells/duty_det.sp

Vdd vdd 0 {vdd}
Vdet vdet 0 {vdd}

* PADS AT THE CML COMMON MODE, 25 OHM EACH
Vpad pad 0 0.55
Rpadp pad padp 25
Rpadn pad padn 25

* CONTROLS
Vswap swap 0 0
Vcal cal 0 {vdd}
Vclk clk 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0

Xdet padp padn swap cal t0 t1 t2 t3 t4 t5 clk out vdet 0 duty_det

.control
let high = @vdd[dc]
let codes = vector(64) - 32
let trim = vector(64)
let n = 0
while n < 64
  let code = codes[n]
  let unsigned = code
  if code < 0
    let unsigned = code + 64
  end
  let bit = 0
  while bit < 6
    let level = high*(floor(unsigned/2^bit) - 2*floor(unsigned/2^(bit+1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let trim[n] = (v(xdet.ga) - v(xdet.gb))*1e3
  let n = n + 1
end
print codes trim > trim_table.txt
let trim_min_mv = trim[0]
let trim_max_mv = trim[63]
let trim_step_mv = (trim[63] - trim[0])/63
let trim_zero_mv = trim[32]
let steps = trim[1,63] - trim[0,62]
let step_worst_mv = minimum(steps)
let step_most_mv = maximum(steps)
print trim_min_mv trim_max_mv trim_step_mv trim_zero_mv step_worst_mv step_most_mv
op
let idet = i(vdet)
print idet
.endc
.end
