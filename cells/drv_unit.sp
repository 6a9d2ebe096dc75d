* Driver unit: 250 uA switch pair on a cascoded tail
.subckt drv_unit dp dn en outp outn vbn vbc vdd vss units=1

* SWITCH PAIR
Nsw1 outn dp src vss nmos_slvt l=20n nfin={14*units} $ 18 uA a fin on, lifts src to 0.2 V at ss for the cascode and tail
Nsw2 outp dn src vss nmos_slvt l=20n nfin={14*units} $ same as Nsw1

* CASCODED TAIL
Ncas src vbc mid vss nmos_lvt l=20n nfin={56*units} $ 4.5 uA a fin for a small saturation voltage, three and a half times the replica
Ntail mid tailg vss vss nmos_slvt l=20n nfin={84*units} $ 3 uA a fin for a small saturation voltage, three and a half times the replica

* ENABLE
* One enable serves a whole segment, so these stay at one fin whatever units is.
* The tail gate is switched, not the cascode, because the cascode gate sees the switch source move.
Npen enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
Nnen enb en vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Nntg tailg en vbn vss nmos_lvt l=20n nfin=1 $ transmission gate, static
Nptg tailg enb vbn vdd pmos_lvt l=20n nfin=1 $ transmission gate, static
Noff tailg enb vss vss nmos_lvt l=20n nfin=1 $ tail off while disabled

* WIRING
Cw1 src vss {0.15f*wire_scale*units}
Cw2 mid vss {0.15f*wire_scale*units}
Cw3 tailg vss {0.15f*wire_scale}
Cw4 enb vss {0.15f*wire_scale}
.ends drv_unit
