* Final 2:1 selector with pre-driver for one driver bank
.subckt seldrv ap an bp bn ckp ckn yp yn vbn vdd vss units=31

* SIZING
* The pre-driver current follows the bank gate load, so every tap sees about the same edge. Its loads
* are sized for 0.52 V, which the pair clips near 0.4 V at tt, so the bank switches still steer 99 % at ss.
* The selector runs at a bit over a quarter of the pre-driver current to keep the pre-driver input edge short.
.param ipre={80u*units+200u}
.param isel={max(250u, ipre/3.5)}
.param rpre={0.52/ipre}
.param rsel={0.4/isel}
.param fpair={floor(ipre/20u+0.5)}
.param fptail={floor(1.2*ipre/12.5u+0.5)}
.param fdata={floor(isel/9u+0.5)}
.param fclock={floor(isel/6.25u+0.5)}
.param fstail={floor(1.2*isel/12.5u+0.5)}

* SELECTOR LOADS
Rsp vdd sp {rsel*res_scale}
Rsn vdd sn {rsel*res_scale}

* SELECTOR INPUT PAIRS
Na1 sn ap sa vss nmos_slvt l=20n nfin={fdata} $ 9 uA a fin, slvt keeps sa high enough for the clock switch and tail
Na2 sp an sa vss nmos_slvt l=20n nfin={fdata} $ same as Na1
Nb1 sn bp sb vss nmos_slvt l=20n nfin={fdata} $ same as Na1
Nb2 sp bn sb vss nmos_slvt l=20n nfin={fdata} $ same as Na1

* SELECTOR CLOCK SWITCH AND TAIL
Nc1 sa ckp stail vss nmos_slvt l=20n nfin={fclock} $ 6 uA a fin, switch drop near 40 mV
Nc2 sb ckn stail vss nmos_slvt l=20n nfin={fclock} $ same as Nc1
Nst stail vbn vss vss nmos_lvt l=20n nfin={fstail} $ a fifth over the mirror ratio for the low drain at ss

* PRE-DRIVER
Rpp vdd yp {rpre*res_scale}
Rpn vdd yn {rpre*res_scale}
Np1 yn sp ptail vss nmos_slvt l=20n nfin={fpair} $ 20 uA a fin, so 0.4 V from the selector steers it fully
Np2 yp sn ptail vss nmos_slvt l=20n nfin={fpair} $ same as Np1
Npt ptail vbn vss vss nmos_lvt l=20n nfin={fptail} $ a fifth over the mirror ratio for the low drain at ss

* WIRING
Cw1 sp vss {0.15f*wire_scale}
Cw2 sn vss {0.15f*wire_scale}
Cw3 sa vss {0.15f*wire_scale}
Cw4 sb vss {0.15f*wire_scale}
Cw5 stail vss {0.15f*wire_scale}
Cw6 ptail vss {0.15f*wire_scale}
Cw7 yp vss {0.15f*wire_scale}
Cw8 yn vss {0.15f*wire_scale}
.ends seldrv
