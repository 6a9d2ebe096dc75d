* CML to CMOS clock converter
.subckt cml2cmos inp inn out vdd vss

* INPUT AMPLIFIER
* A pair with a mirror load gives a single-ended output whose DC state follows the inputs, so the
* converter and the flops behind it have a defined operating point.
N1 x1 inp src vss nmos_slvt l=20n nfin=4 $ steers the tail on the 0.35 V input swing
N2 x2 inn src vss nmos_slvt l=20n nfin=4 $ same as N1
Nt src vdd vss vss nmos_lvt l=20n nfin=4 $ tail in triode, near 100 uA with no bias line
Np1 x1 x1 vdd vdd pmos_lvt l=20n nfin=4 $ mirror diode
Np2 x2 x1 vdd vdd pmos_lvt l=20n nfin=4 $ mirror output, same as the diode

* OUTPUT DRIVER
Na_n a x2 vss vss nmos_lvt l=20n nfin=2 $ first stage, light load on x2
Na_p a x2 vdd vdd pmos_lvt l=20n nfin=3 $ p fins 1.5 times n, the lvt p device carries about 0.75 of the n current
Nout_n out a vss vss nmos_lvt l=20n nfin=6 $ four ser4 clock inputs and 3 fF of wire in under 10 ps
Nout_p out a vdd vdd pmos_lvt l=20n nfin=8 $ p fins 4/3 of n for equal rise and fall

* WIRING
Cx1 x1 vss {0.15f*wire_scale}
Cx2 x2 vss {0.15f*wire_scale}
Csrc src vss {0.15f*wire_scale}
Ca a vss {0.15f*wire_scale}
Cout out vss {0.15f*wire_scale}
.ends cml2cmos
