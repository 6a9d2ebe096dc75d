* CML D latch
.subckt cml_latch dp dn ckp ckn qp qn vbn vdd vss

* LOADS
Rp vdd qp {1.55k*res_scale}
Rn vdd qn {1.55k*res_scale}

* TRACK AND HOLD PAIRS
* Both pairs are slvt and wide so that their common sources sit near 0.25 V. They run in triode when fully
* switched, which is harmless, and this leaves the clock switch and the tail their drain voltage at ss.
Nd1 qn dp sd vss nmos_slvt l=20n nfin=28 $ low gate drive at 9 uA a fin keeps sd high
Nd2 qp dn sd vss nmos_slvt l=20n nfin=28 $ same as Nd1
Nx1 qn qp sx vss nmos_slvt l=20n nfin=28 $ as the data pair, so hold and track levels match
Nx2 qp qn sx vss nmos_slvt l=20n nfin=28 $ same as Nx1

* CLOCK SWITCH AND TAIL
Nc1 sd ckp tail vss nmos_slvt l=20n nfin=40 $ about 50 mV drop at 250 uA, leaves the tail 0.2 V at ss
Nc2 sx ckn tail vss nmos_slvt l=20n nfin=40 $ same as Nc1
Nt tail vbn vss vss nmos_lvt l=20n nfin=22 $ 20 mirror fins plus 2 for the DIBL loss at 0.2 V drain

* WIRING
Cqp qp vss {0.15f*wire_scale}
Cqn qn vss {0.15f*wire_scale}
Csd sd vss {0.15f*wire_scale}
Csx sx vss {0.15f*wire_scale}
Ctail tail vss {0.15f*wire_scale}
.ends cml_latch
