* CML 2:1 selector
.subckt cml_mux2 ap an bp bn ckp ckn yp yn vbn vdd vss

* LOADS
Rp vdd yp {1.55k*res_scale}
Rn vdd yn {1.55k*res_scale}

* INPUT PAIRS
Na1 yn ap sa vss nmos_slvt l=20n nfin=28 $ as the latch data pair, keeps sa high for the switch and tail
Na2 yp an sa vss nmos_slvt l=20n nfin=28 $ same as Na1
Nb1 yn bp sb vss nmos_slvt l=20n nfin=28 $ same as Na1
Nb2 yp bn sb vss nmos_slvt l=20n nfin=28 $ same as Na1

* CLOCK SWITCH AND TAIL
Nc1 sa ckp tail vss nmos_slvt l=20n nfin=40 $ about 50 mV drop at 250 uA, leaves the tail 0.2 V at ss
Nc2 sb ckn tail vss nmos_slvt l=20n nfin=40 $ same as Nc1
Nt tail vbn vss vss nmos_lvt l=20n nfin=22 $ 20 mirror fins plus 2 for the DIBL loss at 0.2 V drain

* WIRING
Cyp yp vss {0.15f*wire_scale}
Cyn yn vss {0.15f*wire_scale}
Csa sa vss {0.15f*wire_scale}
Csb sb vss {0.15f*wire_scale}
Ctail tail vss {0.15f*wire_scale}
.ends cml_mux2
