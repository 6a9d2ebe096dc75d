* CML clock receiver and buffer
* scale=2 gives the tree drivers twice the current at half the load resistance.
.subckt cml_clkbuf inp inn outp outn vbn vdd vss scale=1

* LOADS
Rp vdd outp {720*res_scale/scale}
Rn vdd outn {720*res_scale/scale}

* INPUT PAIR
N1 outn inp src vss nmos_slvt l=20n nfin={96*scale} $ wide, so the pair steers fully on the reduced, low common-mode swing of the DCC output at ss
N2 outp inn src vss nmos_slvt l=20n nfin={96*scale} $ same as N1

* TAIL
Nt src vbn vss vss nmos_lvt l=20n nfin={52*scale} $ 48 fins of the mirror for 0.6 mA plus 4 for DIBL at 0.2 V drain

* WIRING
Coutp outp vss {0.15f*wire_scale}
Coutn outn vss {0.15f*wire_scale}
Csrc src vss {0.15f*wire_scale}
.ends cml_clkbuf
