.subckt ser4 d0 d1 d2 d3 ld ck q qb vdd vss

* CLOCK AND LOAD BUFFERS
* The clock chain is lvt, because its delay counts in the setup into the first 4:2 latch at ss with doubled
* wires. The two extra inverters stay. Without them ld clears too late at ss and every word is loaded twice,
* and they hold clock-to-q above the hold margin of the CML latch at ff.
Nck1_n ck1 ck vss vss nmos_lvt l=20n nfin=1 $ least load on the CK6 tree
Nck1_p ck1 ck vdd vdd pmos_lvt l=20n nfin=1 $ least load on the CK6 tree
Nck2_n ck2 ck1 vss vss nmos_lvt l=20n nfin=1 $ delay stage
Nck2_p ck2 ck1 vdd vdd pmos_lvt l=20n nfin=1 $ delay stage
Nckn_n ckn ck2 vss vss nmos_lvt l=20n nfin=2 $ drives 8 clock gates and the second stage
Nckn_p ckn ck2 vdd vdd pmos_lvt l=20n nfin=2 $ matches the n device
Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=2 $ drives 8 clock gates
Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=2 $ matches the n device
Nldb_n ldb ld vss vss nmos_lvt l=20n nfin=2 $ opens the shift path soon after ld falls
Nldb_p ldb ld vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device

* REGISTER 0 (drives q and qb)
* The master outputs, slave gates and output drivers are lvt and wider than in the other registers,
* because their delay counts in the setup into the first 4:2 latch. The keepers stay rvt and weak.
Nsel0_ln x0 ld d0 vss nmos_rvt l=20n nfin=1 $ load path, minimum
Nsel0_lp x0 ldb d0 vdd pmos_rvt l=20n nfin=1 $ load path, minimum
Nsel0_sn x0 ldb sh1 vss nmos_rvt l=20n nfin=1 $ shift path, minimum
Nsel0_sp x0 ld sh1 vdd pmos_rvt l=20n nfin=1 $ shift path, minimum
Nm0_in m0 ckn x0 vss nmos_rvt l=20n nfin=1 $ master input gate, minimum
Nm0_ip m0 ckp x0 vdd pmos_rvt l=20n nfin=1 $ master input gate, minimum
Nm0_fn m0 ckp m0p vss nmos_rvt l=20n nfin=1 $ master feedback gate, minimum
Nm0_fp m0 ckn m0p vdd pmos_rvt l=20n nfin=1 $ master feedback gate, minimum
Nm0n_n m0n m0 vss vss nmos_lvt l=20n nfin=3 $ drives the 3-fin slave gate
Nm0n_p m0n m0 vdd vdd pmos_lvt l=20n nfin=3 $ same as the n device
Nm0p_n m0p m0n vss vss nmos_lvt l=20n nfin=3 $ as Nm0n_n
Nm0p_p m0p m0n vdd vdd pmos_lvt l=20n nfin=3 $ as Nm0n_n
Ns0n_n s0n ckp m0n vss nmos_lvt l=20n nfin=3 $ slave gate, drives the 5-fin output inverter
Ns0n_p s0n ckn m0n vdd pmos_lvt l=20n nfin=3 $ same as the n device
Ns0p_n s0p ckp m0p vss nmos_lvt l=20n nfin=3 $ as Ns0n_n
Ns0p_p s0p ckn m0p vdd pmos_lvt l=20n nfin=3 $ as Ns0n_n
Nk0n_n s0n s0p vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nk0n_p s0n s0p vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nk0p_n s0p s0n vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nk0p_p s0p s0n vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak

* OUTPUT DRIVERS
* Both outputs come from the two slave nodes, which switch together, so q and qb cross without an inverter of skew.
Nq_n q s0n vss vss nmos_lvt l=20n nfin=5 $ 2 fF of wire x wire_scale and the latch pair
Nq_p q s0n vdd vdd pmos_lvt l=20n nfin=5 $ matches the n device
Nqb_n qb s0p vss vss nmos_lvt l=20n nfin=5 $ as q
Nqb_p qb s0p vdd vdd pmos_lvt l=20n nfin=5 $ as q

* REGISTER 1
Nsel1_ln x1 ld d1 vss nmos_rvt l=20n nfin=1 $ load path, minimum
Nsel1_lp x1 ldb d1 vdd pmos_rvt l=20n nfin=1 $ load path, minimum
Nsel1_sn x1 ldb sh2 vss nmos_rvt l=20n nfin=1 $ shift path, minimum
Nsel1_sp x1 ld sh2 vdd pmos_rvt l=20n nfin=1 $ shift path, minimum
Nm1_in m1 ckn x1 vss nmos_rvt l=20n nfin=1 $ master input gate, minimum
Nm1_ip m1 ckp x1 vdd pmos_rvt l=20n nfin=1 $ master input gate, minimum
Nm1_fn m1 ckp m1p vss nmos_rvt l=20n nfin=1 $ master feedback gate, minimum
Nm1_fp m1 ckn m1p vdd pmos_rvt l=20n nfin=1 $ master feedback gate, minimum
Nm1n_n m1n m1 vss vss nmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Nm1n_p m1n m1 vdd vdd pmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Nm1p_n m1p m1n vss vss nmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Nm1p_p m1p m1n vdd vdd pmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Ns1n_n s1n ckp m1n vss nmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Ns1n_p s1n ckn m1n vdd pmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Ns1p_n s1p ckp m1p vss nmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Ns1p_p s1p ckn m1p vdd pmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Nk1n_n s1n s1p vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nk1n_p s1n s1p vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nk1p_n s1p s1n vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nk1p_p s1p s1n vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
* A buffer of the slave drives the shift path of the register before. Driven from the 1-fin keeper through
* two pass gates, the master took too long to follow after ld fell once the clock chain was made faster.
Nsh1_n sh1 s1n vss vss nmos_lvt l=20n nfin=2 $ shift buffer into x0
Nsh1_p sh1 s1n vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device

* REGISTER 2
Nsel2_ln x2 ld d2 vss nmos_rvt l=20n nfin=1 $ load path, minimum
Nsel2_lp x2 ldb d2 vdd pmos_rvt l=20n nfin=1 $ load path, minimum
Nsel2_sn x2 ldb sh3 vss nmos_rvt l=20n nfin=1 $ shift path, minimum
Nsel2_sp x2 ld sh3 vdd pmos_rvt l=20n nfin=1 $ shift path, minimum
Nm2_in m2 ckn x2 vss nmos_rvt l=20n nfin=1 $ master input gate, minimum
Nm2_ip m2 ckp x2 vdd pmos_rvt l=20n nfin=1 $ master input gate, minimum
Nm2_fn m2 ckp m2p vss nmos_rvt l=20n nfin=1 $ master feedback gate, minimum
Nm2_fp m2 ckn m2p vdd pmos_rvt l=20n nfin=1 $ master feedback gate, minimum
Nm2n_n m2n m2 vss vss nmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Nm2n_p m2n m2 vdd vdd pmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Nm2p_n m2p m2n vss vss nmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Nm2p_p m2p m2n vdd vdd pmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Ns2n_n s2n ckp m2n vss nmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Ns2n_p s2n ckn m2n vdd pmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Ns2p_n s2p ckp m2p vss nmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Ns2p_p s2p ckn m2p vdd pmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Nk2n_n s2n s2p vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nk2n_p s2n s2p vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nk2p_n s2p s2n vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nk2p_p s2p s2n vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nsh2_n sh2 s2n vss vss nmos_lvt l=20n nfin=2 $ shift buffer into x1
Nsh2_p sh2 s2n vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device

* REGISTER 3
* The last register loads d3 on every edge. Its value is used only after a load, so it needs no selector.
Nm3_in m3 ckn d3 vss nmos_rvt l=20n nfin=1 $ master input gate, minimum
Nm3_ip m3 ckp d3 vdd pmos_rvt l=20n nfin=1 $ master input gate, minimum
Nm3_fn m3 ckp m3p vss nmos_rvt l=20n nfin=1 $ master feedback gate, minimum
Nm3_fp m3 ckn m3p vdd pmos_rvt l=20n nfin=1 $ master feedback gate, minimum
Nm3n_n m3n m3 vss vss nmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Nm3n_p m3n m3 vdd vdd pmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Nm3p_n m3p m3n vss vss nmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Nm3p_p m3p m3n vdd vdd pmos_lvt l=20n nfin=2 $ writes the slave against its keeper
Ns3n_n s3n ckp m3n vss nmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Ns3n_p s3n ckn m3n vdd pmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Ns3p_n s3p ckp m3p vss nmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Ns3p_p s3p ckn m3p vdd pmos_lvt l=20n nfin=2 $ slave gate, twice the keeper
Nk3n_n s3n s3p vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nk3n_p s3n s3p vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nk3p_n s3p s3n vss vss nmos_rvt l=20n nfin=1 $ keeper, weak
Nk3p_p s3p s3n vdd vdd pmos_rvt l=20n nfin=1 $ keeper, weak
Nsh3_n sh3 s3n vss vss nmos_lvt l=20n nfin=2 $ shift buffer into x2
Nsh3_p sh3 s3n vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device

* LOCAL WIRING
Cw_ck1 ck1 vss {0.15f*wire_scale}
Cw_ck2 ck2 vss {0.15f*wire_scale}
Cw_ckn ckn vss {0.15f*wire_scale}
Cw_ckp ckp vss {0.15f*wire_scale}
Cw_ldb ldb vss {0.15f*wire_scale}
Cw_sh1 sh1 vss {0.15f*wire_scale}
Cw_sh2 sh2 vss {0.15f*wire_scale}
Cw_sh3 sh3 vss {0.15f*wire_scale}
Cw_x0 x0 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_m0 m0 vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_m3 m3 vss {0.15f*wire_scale}
Cw_m0n m0n vss {0.15f*wire_scale}
Cw_m1n m1n vss {0.15f*wire_scale}
Cw_m2n m2n vss {0.15f*wire_scale}
Cw_m3n m3n vss {0.15f*wire_scale}
Cw_m0p m0p vss {0.15f*wire_scale}
Cw_m1p m1p vss {0.15f*wire_scale}
Cw_m2p m2p vss {0.15f*wire_scale}
Cw_m3p m3p vss {0.15f*wire_scale}
Cw_s0n s0n vss {0.15f*wire_scale}
Cw_s1n s1n vss {0.15f*wire_scale}
Cw_s2n s2n vss {0.15f*wire_scale}
Cw_s3n s3n vss {0.15f*wire_scale}
Cw_s0p s0p vss {0.15f*wire_scale}
Cw_s1p s1p vss {0.15f*wire_scale}
Cw_s2p s2p vss {0.15f*wire_scale}
Cw_s3p s3p vss {0.15f*wire_scale}

.ends ser4
