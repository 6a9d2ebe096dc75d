* Driver unit: 250 uA switch pair on a tail mirrored from the bias replica
.subckt drv_unit dp dn en outp outn vbn vdd vss units=1

* SWITCH PAIR
Nsw1 outn dp src vss nmos_slvt l=20n nfin={24*units} $ 10.4 uA a fin, leaves src near 0.27 V at ss, so the tail stays saturated through an edge
Nsw2 outp dn src vss nmos_slvt l=20n nfin={24*units} $ same as Nsw1

* TAIL
* There is no cascode. At ss the switch leaves too little below its source for two saturated devices,
* and a tail in triode loses current at every edge.
Ntail src tailg vss vss nmos_slvt l=20n nfin={84*units} $ 3 uA a fin for a small saturation voltage, the replica's density
Cdec tailg vss {30f*units*cap_scale} $ six times the tail's gate capacitance, so the source dip at an edge barely moves the gate

* ENABLE
* The tail gate is switched, so a disabled segment draws nothing from vbn.
Npen enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
Nnen enb en vss vss nmos_lvt l=20n nfin=1 $ logic inverter
Nntg tailg en vbn vss nmos_lvt l=20n nfin={4*units} $ transmission gate, four fins a unit, so every segment's gate recovers from an edge within about 0.3 ns and follows the bias at power-up
Nptg tailg enb vbn vdd pmos_lvt l=20n nfin={4*units} $ same as Nntg
Noff tailg enb vss vss nmos_lvt l=20n nfin={units} $ tail off while disabled, scaled with the decoupling it discharges

* WIRING
Cw1 src vss {0.15f*wire_scale*units}
Cw2 tailg vss {0.15f*wire_scale*units}
Cw3 enb vss {0.15f*wire_scale}
.ends drv_unit
