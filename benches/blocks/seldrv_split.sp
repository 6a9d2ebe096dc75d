* seldrv holding its bank in one state, for the current split
.include $ROOT/cells/seldrv.sp
.include $ROOT/cells/drv_unit.sp
.include $ROOT/cells/term_pad.sp
.include $ROOT/blocks/drv_bank.sp

.param units=31
.param swing=0.35

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsel vsel 0 {vdd}
Ibias vdd vbn 250u
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=20 $ bias stand-in, 250 uA into a 20-fin diode
Vbd vbn_drv 0 0.25

* CLOCK
Vckp ckps 0 pulse({vdd-swing} {vdd} 100p 10p 10p 30p 80p)
Vckn ckns 0 pulse({vdd} {vdd-swing} 100p 10p 10p 30p 80p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* DATA
* a and b both hold 1, each behind the output impedance of a tap latch.
Vap aps 0 {vdd}
Van ans 0 {vdd-swing}
Vbp bps 0 {vdd}
Vbn bns 0 {vdd-swing}
Rap aps ap 1.5k
Ran ans an 1.5k
Rbp bps bp 1.5k
Rbn bns bn 1.5k
Cap ap 0 3f
Can an 0 3f
Cbp bp 0 3f
Cbn bn 0 3f

* SELECTOR AND BANK
Xdut ap an bp bn ckp ckn yp yn vbn vsel 0 seldrv units={units}
* Wire to the bank, 3 fF a leg split over its two ends.
Rwp yp gp 1
Rwn yn gn 1
Cwp2 gp 0 {1.5f*wire_scale}
Cwn2 gn 0 {1.5f*wire_scale}
Cyp yp 0 {1.5f*wire_scale}
Cyn yn 0 {1.5f*wire_scale}
Xbank gp gn vdd vdd vdd vdd vdd outp outn vbn_drv vdd 0 drv_bank_main
Vmp padp outp 0
Vmn padn outn 0
Xpadp padp vdd 0 term_pad
Xpadn padn vdd 0 term_pad

.control
op
let i_on = i(vmn)
let i_off = i(vmp)
let split = i_on/(i_on+i_off)
let i_bank = i_on+i_off
let yp_high = v(yp)
let yn_low = v(yn)
print split i_bank i_on i_off yp_high yn_low
.endc
.end
