* bias_gen start-up: reference ramps in with en low, then en is asserted and released
.include $ROOT/cells/bias_gen.sp
.include $ROOT/cells/drv_unit.sp
.include $ROOT/blocks/drv_bank.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref 0 iref pwl(0 0 2n 100u)
Rshunt iref 0 50k
Cpin iref 0 200f
Vens ens 0 pwl(0 0 6n 0 6.1n {vdd} 36n {vdd} 36.1n 0)
Ren ens en 1k

* LOADS
* Seventeen CML tails on vbn_cml and a 31-unit main bank on the driver bias.
Ncmlt dcml vbn_cml 0 0 nmos_lvt l=20n nfin=374 $ seventeen 22-fin tails
Vdcml dcml 0 0.35
Vdp dp 0 {vdd}
Vdn dn 0 {vdd-0.35}
Vout out 0 0.5
Xbank dp dn vdd vdd vdd vdd vdd out out vbn_drv vdd 0 drv_bank_main

Xbias iref en vbn_cml vbn_drv bias_ok vdd 0 bias_gen

.tran 1p 48n
.control
run
let tran_end = time[length(time)-1]
print tran_end
let i_bank = -i(vout)
let i_cml = -i(vdcml)
meas tran v_iref find v(iref) at=5.5n
meas tran i_cml_on find i_cml at=5.5n
meas tran i_bank_disabled find i_bank at=5.5n
meas tran i_bank_on find i_bank at=35.5n
meas tran i_bank_off find i_bank at=47.5n
* The CML bias needs only vdd, so it is already up before the reference starts.
meas tran i_cml_no_ref find i_cml at=0.1n
meas tran t_en when v(en)=0.35 rise=1
meas tran t_bank_up when i_bank=7.0m rise=1
meas tran t_ok when v(bias_ok)=0.35 rise=1
meas tran t_off when v(en)=0.35 fall=1
meas tran t_bank_down when i_bank=0.1m fall=1
let t_bank_settle = t_bank_up - t_en
let t_bias_ok = t_ok - t_en
let t_bank_release = t_bank_down - t_off
print t_bank_settle t_bias_ok t_bank_release
wrdata startup.txt v(vbn_drv) v(vbn_cml) i_bank v(bias_ok) v(iref) v(xbias.vbp) v(xbias.vgin) v(xbias.copy) v(xbias.vcas) v(xbias.na2) v(xbias.na1)
.endc
.end
