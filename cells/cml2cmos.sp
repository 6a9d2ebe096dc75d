* CML to CMOS clock converter
.subckt cml2cmos inp inn out vdd vss

* INPUT AMPLIFIER
* A pair with a mirror load gives a single-ended output whose DC state follows the inputs, so the
* converter and the flops behind it have a defined operating point.
N1 x1 inp src vss nmos_slvt l=20n nfin=6 $ steers the tail on the 0.35 V input swing
N2 x2 inn src vss nmos_slvt l=20n nfin=6 $ same as N1
Nt src vdd vss vss nmos_lvt l=20n nfin=8 $ tail in triode with no bias line, the converter draws 0.11 mA at tt
Np1 x1 x1 vdd vdd pmos_lvt l=20n nfin=6 $ mirror diode
Np2 x2 x1 vdd vdd pmos_lvt l=20n nfin=6 $ mirror output, same as the diode

* OUTPUT DRIVER
* The amplifier current and the driver are sized for the CK6 CMOS wire doubled at ss, because the
* converter's delay counts in the setup from the ser4s into the first 4:2 latch.
Na_n a x2 vss vss nmos_lvt l=20n nfin=3 $ first stage, a third of the output stage
Na_p a x2 vdd vdd pmos_lvt l=20n nfin=4 $ p fins 4/3 of n, as in the output stage
Nout_n out a vss vss nmos_lvt l=20n nfin=10 $ four ser4 clock inputs and 3 fF of wire x wire_scale
Nout_p out a vdd vdd pmos_lvt l=20n nfin=13 $ p fins 4/3 of n for equal rise and fall

* WIRING
Cx1 x1 vss {0.15f*wire_scale}
Cx2 x2 vss {0.15f*wire_scale}
Csrc src vss {0.15f*wire_scale}
Ca a vss {0.15f*wire_scale}
Cout out vss {0.15f*wire_scale}
.ends cml2cmos
