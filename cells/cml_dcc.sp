* CML duty-cycle corrector
.subckt cml_dcc inp inn outp outn c0 c1 c2 c3 c4 c5 c6 vbn vdd vss

* CORE STAGE
* The offset DAC works on this light node, so its edges settle within a half period and the range comes
* from DAC current, not from slow edges.
Rcp vdd corep {1k*res_scale} $ 0.28 V at tt, low enough that the heavy leg keeps the pair steering at the end codes
Rcn vdd coren {1k*res_scale} $ same as Rcp
N1 coren inp src vss nmos_slvt l=20n nfin=24 $ about 11 uA a fin, steers fully on the receiver swing
N2 corep inn src vss nmos_slvt l=20n nfin=24 $ same as N1
Nt src vbn vss vss nmos_lvt l=20n nfin=21 $ 0.28 mA at tt, enough to settle the core against the buffer's 128-fin input

* OUTPUT BUFFER
* Drives the 192-fin input of the tree buffer, which would otherwise load the core.
Rbp vdd outp {520*res_scale} $ settles the tree input and its own drains to 93 % or more in a half period at ff
Rbn vdd outn {520*res_scale} $ same as Rbp
N3 outn corep srcb vss nmos_slvt l=20n nfin=128 $ wide for a low overdrive, so it steers on the smaller half of the core swing at the end codes
N4 outp coren srcb vss nmos_slvt l=20n nfin=128 $ same as N3
Ntb srcb vbn vss vss nmos_lvt l=20n nfin=46 $ 0.63 mA at tt for the 520 ohm loads

* UNIT CURRENT BIAS
* Nb1 is degenerated, so the unit current follows vbn minus a threshold. vbn is highest at ss, where the
* core tail is largest, so the offset keeps its share of the tail and the ps per code stays nearly flat.
Nb1 pb vbn sb vss nmos_rvt l=20n nfin=8 $ rvt for a larger threshold to subtract
Rb sb vss {8.6k*res_scale} $ sets how strongly the unit current tracks vbn, against the corner spread of the range
Npb1 pb pb vdd vdd pmos_lvt l=20n nfin=1 $ diode for the unit current copy
Npb2 ub pb vdd vdd pmos_lvt l=20n nfin=1 $ copies it into the unit diode
Nb2 ub ub vss vss nmos_lvt l=20n nfin=15 $ one DAC fin then carries 0.8 uA at tt (0.1 mA in all), for about +-21 ps of UI difference

* CODE BUFFERS
* Both switch gates of a bit come from like local inverters, sized with the weight, so gate bounce
* from the swinging outputs is the same for both polarities and every bit.
Nx0n x0 c0 vss vss nmos_lvt l=20n nfin=1 $ input stage, minimum
Nx0p x0 c0 vdd vdd pmos_lvt l=20n nfin=1 $ input stage, minimum
Ng0n g0 x0 vss vss nmos_lvt l=20n nfin=1 $ drives the switch gates of this weight
Ng0p g0 x0 vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nh0n h0 g0 vss vss nmos_lvt l=20n nfin=1 $ same as Ng0n
Nh0p h0 g0 vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nx1n x1 c1 vss vss nmos_lvt l=20n nfin=1 $ input stage, minimum
Nx1p x1 c1 vdd vdd pmos_lvt l=20n nfin=1 $ input stage, minimum
Ng1n g1 x1 vss vss nmos_lvt l=20n nfin=1 $ drives the switch gates of this weight
Ng1p g1 x1 vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nh1n h1 g1 vss vss nmos_lvt l=20n nfin=1 $ same as Ng1n
Nh1p h1 g1 vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nx2n x2 c2 vss vss nmos_lvt l=20n nfin=1 $ input stage, minimum
Nx2p x2 c2 vdd vdd pmos_lvt l=20n nfin=1 $ input stage, minimum
Ng2n g2 x2 vss vss nmos_lvt l=20n nfin=1 $ drives the switch gates of this weight
Ng2p g2 x2 vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nh2n h2 g2 vss vss nmos_lvt l=20n nfin=1 $ same as Ng2n
Nh2p h2 g2 vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nx3n x3 c3 vss vss nmos_lvt l=20n nfin=1 $ input stage, minimum
Nx3p x3 c3 vdd vdd pmos_lvt l=20n nfin=1 $ input stage, minimum
Ng3n g3 x3 vss vss nmos_lvt l=20n nfin=1 $ drives the switch gates of this weight
Ng3p g3 x3 vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nh3n h3 g3 vss vss nmos_lvt l=20n nfin=1 $ same as Ng3n
Nh3p h3 g3 vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nx4n x4 c4 vss vss nmos_lvt l=20n nfin=1 $ input stage, minimum
Nx4p x4 c4 vdd vdd pmos_lvt l=20n nfin=1 $ input stage, minimum
Ng4n g4 x4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins for the 16-fin switch gate
Ng4p g4 x4 vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device
Nh4n h4 g4 vss vss nmos_lvt l=20n nfin=2 $ same as Ng4n
Nh4p h4 g4 vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device
Nx5n x5 c5 vss vss nmos_lvt l=20n nfin=1 $ input stage, minimum
Nx5p x5 c5 vdd vdd pmos_lvt l=20n nfin=1 $ input stage, minimum
Ng5n g5 x5 vss vss nmos_lvt l=20n nfin=4 $ 4 fins for the 32-fin switch gate
Ng5p g5 x5 vdd vdd pmos_lvt l=20n nfin=4 $ same as the n device
Nh5n h5 g5 vss vss nmos_lvt l=20n nfin=4 $ same as Ng5n
Nh5p h5 g5 vdd vdd pmos_lvt l=20n nfin=4 $ same as the n device
Nx6n x6 c6 vss vss nmos_lvt l=20n nfin=1 $ input stage, minimum
Nx6p x6 c6 vdd vdd pmos_lvt l=20n nfin=1 $ input stage, minimum
Ng6n g6 x6 vss vss nmos_lvt l=20n nfin=8 $ 8 fins for the 64-fin switch gate
Ng6p g6 x6 vdd vdd pmos_lvt l=20n nfin=8 $ same as the n device
Nh6n h6 g6 vss vss nmos_lvt l=20n nfin=8 $ same as Ng6n
Nh6p h6 g6 vdd vdd pmos_lvt l=20n nfin=8 $ same as the n device

* OFFSET DAC
* Every cell is always on and steered to one side, so the core common mode does not move with the code.
* A set bit pulls its current from coren, except the sign bit, which pulls from corep. Code v then gives
* (2v+1) units of offset, symmetric about half a step. The switches are rvt, so the d nodes sit below the
* low level of the heavy leg and stay off it. With slvt switches the d-node wiring followed the heavy leg
* and slowed it.
Nu0 d0 ub vss vss nmos_lvt l=20n nfin=1 $ weight 1
Na0 coren g0 d0 vss nmos_rvt l=20n nfin=1 $ same fins as the source, so every d node sits at the same voltage
Nz0 corep h0 d0 vss nmos_rvt l=20n nfin=1 $ as Na0
Nu1 d1 ub vss vss nmos_lvt l=20n nfin=2 $ weight 2
Na1 coren g1 d1 vss nmos_rvt l=20n nfin=2 $ as Na0
Nz1 corep h1 d1 vss nmos_rvt l=20n nfin=2 $ as Na0
Nu2 d2 ub vss vss nmos_lvt l=20n nfin=4 $ weight 4
Na2 coren g2 d2 vss nmos_rvt l=20n nfin=4 $ as Na0
Nz2 corep h2 d2 vss nmos_rvt l=20n nfin=4 $ as Na0
Nu3 d3 ub vss vss nmos_lvt l=20n nfin=8 $ weight 8
Na3 coren g3 d3 vss nmos_rvt l=20n nfin=8 $ as Na0
Nz3 corep h3 d3 vss nmos_rvt l=20n nfin=8 $ as Na0
Nu4 d4 ub vss vss nmos_lvt l=20n nfin=16 $ weight 16
Na4 coren g4 d4 vss nmos_rvt l=20n nfin=16 $ as Na0
Nz4 corep h4 d4 vss nmos_rvt l=20n nfin=16 $ as Na0
Nu5 d5 ub vss vss nmos_lvt l=20n nfin=32 $ weight 32
Na5 coren g5 d5 vss nmos_rvt l=20n nfin=32 $ as Na0
Nz5 corep h5 d5 vss nmos_rvt l=20n nfin=32 $ as Na0
Nu6 d6 ub vss vss nmos_lvt l=20n nfin=64 $ sign, weight 64
Na6 corep g6 d6 vss nmos_rvt l=20n nfin=64 $ as Na0
Nz6 coren h6 d6 vss nmos_rvt l=20n nfin=64 $ as Na0

* WIRING
Ccorep corep vss {0.15f*wire_scale}
Ccoren coren vss {0.15f*wire_scale}
Coutp outp vss {0.15f*wire_scale}
Coutn outn vss {0.15f*wire_scale}
Csrc src vss {0.15f*wire_scale}
Csrcb srcb vss {0.15f*wire_scale}
Cpb pb vss {0.15f*wire_scale}
Csb sb vss {0.15f*wire_scale}
Cub ub vss {0.15f*wire_scale}
Cx0 x0 vss {0.15f*wire_scale}
Cg0 g0 vss {0.15f*wire_scale}
Ch0 h0 vss {0.15f*wire_scale}
Cx1 x1 vss {0.15f*wire_scale}
Cg1 g1 vss {0.15f*wire_scale}
Ch1 h1 vss {0.15f*wire_scale}
Cx2 x2 vss {0.15f*wire_scale}
Cg2 g2 vss {0.15f*wire_scale}
Ch2 h2 vss {0.15f*wire_scale}
Cx3 x3 vss {0.15f*wire_scale}
Cg3 g3 vss {0.15f*wire_scale}
Ch3 h3 vss {0.15f*wire_scale}
Cx4 x4 vss {0.15f*wire_scale}
Cg4 g4 vss {0.15f*wire_scale}
Ch4 h4 vss {0.15f*wire_scale}
Cx5 x5 vss {0.15f*wire_scale}
Cg5 g5 vss {0.15f*wire_scale}
Ch5 h5 vss {0.15f*wire_scale}
Cx6 x6 vss {0.15f*wire_scale}
Cg6 g6 vss {0.15f*wire_scale}
Ch6 h6 vss {0.15f*wire_scale}
* Bit i is 2^i unit cells, each with its own d node, so its wiring grows with the weight and every
* d node settles at the same rate.
Cd0 d0 vss {1*0.15f*wire_scale}
Cd1 d1 vss {2*0.15f*wire_scale}
Cd2 d2 vss {4*0.15f*wire_scale}
Cd3 d3 vss {8*0.15f*wire_scale}
Cd4 d4 vss {16*0.15f*wire_scale}
Cd5 d5 vss {32*0.15f*wire_scale}
Cd6 d6 vss {64*0.15f*wire_scale}
.ends cml_dcc
