* bias_gen operating point with the reference shunt, a CML tail and one driver unit
.include $ROOT/cells/bias_gen.sp
.include $ROOT/cells/drv_unit.sp

.param vout=0.455 gatedrop=0.013

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref 0 iref 100u
Rshunt iref 0 50k
Ven en 0 {vdd}

* RESISTOR SCALE, FOR THE REPLICA CURRENT
Vrs rscale 0 {res_scale}

* LOADS
Ncmlt dcml vbn_cml 0 0 nmos_lvt l=20n nfin=22 $ cml_latch tail
Vdcml dcml 0 0.35
Istand 0 vstand 250u
Nstand vstand vstand 0 0 nmos_lvt l=20n nfin=20 $ the CML benches' stand-in bias
Vdp dp 0 {vdd-gatedrop}
Vdn dn 0 {vdd-0.35}
Voutp outp 0 {vout}
Voutn outn 0 {vout}
Xunit dp dn en outp outn vbn_drv vdd 0 drv_unit

Xbias iref en vbn_cml vbn_drv bias_ok vdd 0 bias_gen

.control
op
let v_iref = v(iref)
let i_pin = 100u - v(iref)/50k
let i_bias = -i(vdd) + i(vdp) + i(vdn)
let i_cml_tail = -i(vdcml)
let i_unit = -i(voutp) - i(voutn)
let i_unit_off = -i(voutp)
let v_vbn_cml = v(vbn_cml)
let v_vbn_drv = v(vbn_drv)
let v_bias_ok = v(bias_ok)
let dv_cml = v(vbn_cml) - v(vstand)
let v_na1 = v(xbias.na1)
let v_vcas = v(xbias.vcas)
let v_atail = v(xbias.atail)
let v_copy = v(xbias.copy)
let v_vbp = v(xbias.vbp)
let v_src = v(xunit.src)
let tail_vdsat = @n.xunit.ntail[vdssat]
let i_replica_tail = @n.xbias.nrtail[ids]
let v_rsrc = v(xbias.rsrc)
print v_iref i_pin i_bias i_cml_tail i_unit i_unit_off v_vbn_cml v_vbn_drv v_bias_ok v_copy v_vbp v_src v_rsrc tail_vdsat i_replica_tail
let v_rtap = v(xbias.rtap)
let v_sref = v(xbias.sref)
let v_replica_tail = v(xbias.rtl)
let v_pg = v(xbias.pg)
let i_replica = (v(vdd)-v(xbias.rtap))/(1.55k*v(rscale))
let replica_drop = 2*(v(vdd)-v(xbias.rtap))
print v_rtap v_sref v_replica_tail v_pg i_replica replica_drop
print dv_cml v_na1 v_vcas v_atail v(xbias.na2) v(xbias.vbpa) v(xbias.vgin)
.endc
.end
