* Bias generator: reference input, CML bias and gated driver bias
.subckt bias_gen iref en vbn_cml vbn_drv bias_ok vdd vss

* AUXILIARY PMOS BIAS
Npaux vbpa vbpa vdd vdd pmos_lvt l=20n nfin=2 $ about 20 uA into the resistor
Raux vbpa vss {20k*res_scale}

* REFERENCE INPUT
* The follower loop holds iref between 0.04 and 0.06 V, so a 50 kohm shunt on the pin takes under 2 %.
Nin iref vgin vss vss nmos_lvt l=20n nfin=16 $ 100 uA in triode at 0.04 to 0.06 V drain
Npfol vss iref vgin vdd pmos_lvt l=20n nfin=1 $ single fin for a level shift near 0.45 V
Npfolb vgin vbpa vdd vdd pmos_lvt l=20n nfin=2 $ follower bias, mirrors Npaux

* COPY WITH MATCHED DRAIN
Ncopy copy vgin vss vss nmos_lvt l=20n nfin=16 $ same as Nin
Ncas vbp vcas copy vss nmos_slvt l=20n nfin=32 $ low gate-source voltage leaves the amplifier headroom
Npamp1 na1 copy atail vdd pmos_rvt l=20n nfin=2 $ error amplifier pair at 10 uA a side, rvt for headroom at the 0.05 V inputs
Npamp2 na2 iref atail vdd pmos_rvt l=20n nfin=2 $ same as Npamp1
Npampt atail vbpa vdd vdd pmos_lvt l=20n nfin=2 $ amplifier tail, mirrors Npaux
Nld1 na1 na1 vss vss nmos_lvt l=20n nfin=2 $ mirror load
Nld2 na2 na1 vss vss nmos_lvt l=20n nfin=2 $ same as Nld1
Nsec vcas na2 vss vss nmos_lvt l=20n nfin=8 $ second stage at the load density, so na2 balances at na1
Npsec vcas vbpa vdd vdd pmos_lvt l=20n nfin=4 $ second stage load, twice the amplifier tail
Ccomp vcas na2 {30f*cap_scale}
Ccas vcas vss {20f*cap_scale}

* PMOS MIRROR
* Both the diode and the driver copy are two-high stacks at a low density, so the copy, whose drain sits
* near 0.4 V, follows the diode within 3 % from ss to ff.
Npref vbp vbp prefm vdd pmos_slvt l=20n nfin=64 $ 100 uA at 1.6 uA a fin
Npref2 prefm vbp vdd vdd pmos_slvt l=20n nfin=64 $ lower half of the stack
Cvbp vdd vbp {100f*cap_scale}

* CML BIAS, ALWAYS ON
* The loop sets the current into Ncml so that a half-scale latch replica drops a fixed fraction of vdd
* across its load. Every CML load is the same resistor type, so the swing holds against res_scale. It
* needs only vdd, so the clock path runs before the reference arrives.
Rrt vdd rtap {1.55k*res_scale} $ half of a latch load, so the amplifier reads the mid-point
Rrb rtap rdrn {1.55k*res_scale} $ other half of the latch load
Nrd rdrn vdd rsw vss nmos_slvt l=20n nfin=14 $ half the latch data pair, fully on
Nrc rsw vdd rtl vss nmos_slvt l=20n nfin=20 $ half the latch clock switch, fully on
Nrt rtl vbn_cml vss vss nmos_lvt l=20n nfin=11 $ half the latch tail, so DIBL at its low drain is in the loop
Rst vdd sref {50k*res_scale} $ 0.714 vdd at sref, so the whole replica load drops 0.571 vdd (0.40 V at tt)
Rsb sref vss {125k*res_scale} $ with Rst, 4 uA of divider current
Npoa oa oa vdd vdd pmos_lvt l=20n nfin=2 $ amplifier mirror load
Npob pg oa vdd vdd pmos_lvt l=20n nfin=2 $ same as Npoa
Nma oa sref otl vss nmos_lvt l=20n nfin=4 $ inputs near vdd - 0.2 V leave the tail its drain
Nmb pg rtap otl vss nmos_lvt l=20n nfin=4 $ same as Nma
Notl otl vbno vss vss nmos_lvt l=20n nfin=4 $ 40 uA, slews pg in about 1 ns at power-up
Npbo vbno vbpa vdd vdd pmos_lvt l=20n nfin=2 $ about 20 uA from the auxiliary bias
Nbo vbno vbno vss vss nmos_lvt l=20n nfin=2 $ diode for the amplifier tail
Cpg vdd pg {150f*cap_scale} $ dominant pole of the loop, tied to vdd so the source starts off at power-up
Npcml vbn_cml pg vdd vdd pmos_slvt l=20n nfin=24 $ feeds the diode, wide for the little drain voltage left at ss
Ncml vbn_cml vbn_cml vss vss nmos_lvt l=20n nfin=8 $ diode at the fin density of the CML tails, which mirror it
Ccml vbn_cml vss {500f*cap_scale}

* ENABLE
Npen enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic inverter
Nen enb en vss vss nmos_lvt l=20n nfin=1 $ logic inverter

* DRIVER UNIT REPLICA
* One unit with its on switch, gate at vdd like the pre-driver high level, so the replica's common source
* follows the banks' across the corners. The tail gate is the switch drain shifted down by a follower,
* which leaves the switch enough drain voltage, and a second follower of the same size drives the banks,
* so their tail-gate decoupling stays outside the loop.
Npdrv drvs vbp drvm vdd pmos_slvt l=20n nfin=155 $ 250 uA from the 103 uA that the input loop leaves in Npref
Npdrv2 drvm vbp vdd vdd pmos_slvt l=20n nfin=155 $ lower half of the stack
Npdrvsw drvd enb drvs vdd pmos_lvt l=20n nfin=128 $ enable switch, wide for a small drop
Nrsw drvd vdd rsrc vss nmos_slvt l=20n nfin=24 $ one unit switch
Nrtail rsrc vbr vss vss nmos_slvt l=20n nfin=84 $ one unit tail
Nfr vdd drvd vbr vss nmos_slvt l=20n nfin=256 $ level shift of about 0.15 V at 0.5 uA a fin
Nsr vbr vbn_cml vss vss nmos_lvt l=20n nfin=8 $ about 120 uA, so the follower settles the loop in a few hundred ps
Nfb vdd drvd vbn_drv vss nmos_slvt l=20n nfin=256 $ same as Nfr, drives the banks
Nsb vbn_drv vbn_cml vss vss nmos_lvt l=20n nfin=8 $ same as Nsr
Cdrvd drvd vss {250f*cap_scale} $ dominant pole of the loop
Ndrvdoff drvd enb vss vss nmos_lvt l=20n nfin=2 $ turns the followers off while disabled
Ndrvoff vbn_drv enb vss vss nmos_lvt l=20n nfin=8 $ holds the tails off while disabled, wide enough to empty the bank decoupling in a few ns
Cdrv vbn_drv vss {200f*cap_scale}

* READY FLAG
* A copy of the replica sinks more than twice the auxiliary pull-up once the replica carries its
* current. The pull-up does not depend on the reference, so a missing reference never reads as ready.
Npok1 okb vbpa vdd vdd pmos_lvt l=20n nfin=1 $ about 10 uA, half of Npaux
Nok1 okb vbn_drv vss vss nmos_slvt l=20n nfin=8 $ 24 uA at the replica density
Npok2 okm okb vdd vdd pmos_lvt l=20n nfin=2 $ nor of okb and enb
Npok3 bias_ok enb okm vdd pmos_lvt l=20n nfin=2 $ nor of okb and enb
Nok2 bias_ok okb vss vss nmos_lvt l=20n nfin=1 $ nor of okb and enb
Nok3 bias_ok enb vss vss nmos_lvt l=20n nfin=1 $ nor of okb and enb

* WIRING
Cw1 vbpa vss {0.15f*wire_scale}
Cw2 vgin vss {0.15f*wire_scale}
Cw3 copy vss {0.15f*wire_scale}
Cw4 vcas vss {0.15f*wire_scale}
Cw5 na1 vss {0.15f*wire_scale}
Cw6 na2 vss {0.15f*wire_scale}
Cw7 atail vss {0.15f*wire_scale}
Cw8 vbp vss {0.15f*wire_scale}
Cw9 enb vss {0.15f*wire_scale}
Cw10 drvs vss {0.15f*wire_scale}
Cw11 drvm vss {0.15f*wire_scale}
Cw12 prefm vss {0.15f*wire_scale}
Cw13 drvd vss {0.15f*wire_scale}
Cw14 rsrc vss {0.15f*wire_scale}
Cw15 vbr vss {0.15f*wire_scale}
Cw16 okb vss {0.15f*wire_scale}
Cw17 okm vss {0.15f*wire_scale}
Cw18 iref vss {0.15f*wire_scale}
Cw19 rtap vss {0.15f*wire_scale}
Cw20 rdrn vss {0.15f*wire_scale}
Cw21 rsw vss {0.15f*wire_scale}
Cw22 rtl vss {0.15f*wire_scale}
Cw23 sref vss {0.15f*wire_scale}
Cw24 oa vss {0.15f*wire_scale}
Cw25 pg vss {0.15f*wire_scale}
Cw26 otl vss {0.15f*wire_scale}
Cw27 vbno vss {0.15f*wire_scale}
.ends bias_gen
