* Load pulse and word clock
.subckt load_gen ck1 ck6 ld wck vdd vss

* CLOCK BUFFERS
* The load flops take ck6 itself as their inverted clock and one inverter of it as their clock, so
* they capture on the CK6 falling edge with one gate of insertion delay.
Nk6b_n k6b ck6 vss vss nmos_lvt l=20n nfin=2 $ six gates of the load flops
Nk6b_p k6b ck6 vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device
Nk1b_n k1b ck1 vss vss nmos_lvt l=20n nfin=1 $ drives one flop
Nk1b_p k1b ck1 vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nk1_n k1 k1b vss vss nmos_lvt l=20n nfin=1 $ drives one flop
Nk1_p k1 k1b vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device

* LOAD PULSE
* a, b and c are CK1 sampled on three successive CK6 falling edges. ld = b and not c is high for
* one CK6 cycle around the CK6 rising edge in the middle of the CK1 high half.
Nfat1_n fam ck6 ck1 vss nmos_lvt l=20n nfin=1 $ master input gate, minimum
Nfat1_p fam k6b ck1 vdd pmos_lvt l=20n nfin=1 $ master input gate, minimum
Nfai1_n famb fam vss vss nmos_lvt l=20n nfin=1 $ master, minimum
Nfai1_p famb fam vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfai2_n famf famb vss vss nmos_lvt l=20n nfin=1 $ master keeper, minimum
Nfai2_p famf famb vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfat2_n fam k6b famf vss nmos_lvt l=20n nfin=1 $ master feedback gate, minimum
Nfat2_p fam ck6 famf vdd pmos_lvt l=20n nfin=1 $ master feedback gate, minimum
Nfat3_n fas k6b famb vss nmos_lvt l=20n nfin=1 $ slave input gate, minimum
Nfat3_p fas ck6 famb vdd pmos_lvt l=20n nfin=1 $ slave input gate, minimum
Nfai3_n a fas vss vss nmos_lvt l=20n nfin=1 $ slave, minimum
Nfai3_p a fas vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfai4_n fasf a vss vss nmos_lvt l=20n nfin=1 $ slave keeper, minimum
Nfai4_p fasf a vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfat4_n fas ck6 fasf vss nmos_lvt l=20n nfin=1 $ slave feedback gate, minimum
Nfat4_p fas k6b fasf vdd pmos_lvt l=20n nfin=1 $ slave feedback gate, minimum
Nfbt1_n fbm ck6 a vss nmos_lvt l=20n nfin=1 $ master input gate, minimum
Nfbt1_p fbm k6b a vdd pmos_lvt l=20n nfin=1 $ master input gate, minimum
Nfbi1_n fbmb fbm vss vss nmos_lvt l=20n nfin=2 $ drives the wider slave gate toward the ld nor
Nfbi1_p fbmb fbm vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device
Nfbi2_n fbmf fbmb vss vss nmos_lvt l=20n nfin=1 $ master keeper, minimum
Nfbi2_p fbmf fbmb vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfbt2_n fbm k6b fbmf vss nmos_lvt l=20n nfin=1 $ master feedback gate, minimum
Nfbt2_p fbm ck6 fbmf vdd pmos_lvt l=20n nfin=1 $ master feedback gate, minimum
Nfbt3_n fbs k6b fbmb vss nmos_lvt l=20n nfin=2 $ fbs drives the 12-fin nor
Nfbt3_p fbs ck6 fbmb vdd pmos_lvt l=20n nfin=2 $ fbs drives the 12-fin nor
Nfbi3_n b fbs vss vss nmos_lvt l=20n nfin=1 $ slave, minimum
Nfbi3_p b fbs vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfbi4_n fbsf b vss vss nmos_lvt l=20n nfin=1 $ slave keeper, minimum
Nfbi4_p fbsf b vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfbt4_n fbs ck6 fbsf vss nmos_lvt l=20n nfin=1 $ slave feedback gate, minimum
Nfbt4_p fbs k6b fbsf vdd pmos_lvt l=20n nfin=1 $ slave feedback gate, minimum
Nfct1_n fcm ck6 b vss nmos_lvt l=20n nfin=1 $ master input gate, minimum
Nfct1_p fcm k6b b vdd pmos_lvt l=20n nfin=1 $ master input gate, minimum
Nfci1_n fcmb fcm vss vss nmos_lvt l=20n nfin=2 $ as Nfbi1, ld fall path
Nfci1_p fcmb fcm vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device
Nfci2_n fcmf fcmb vss vss nmos_lvt l=20n nfin=1 $ master keeper, minimum
Nfci2_p fcmf fcmb vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfct2_n fcm k6b fcmf vss nmos_lvt l=20n nfin=1 $ master feedback gate, minimum
Nfct2_p fcm ck6 fcmf vdd pmos_lvt l=20n nfin=1 $ master feedback gate, minimum
Nfct3_n fcs k6b fcmb vss nmos_lvt l=20n nfin=2 $ as Nfbt3, ld fall path
Nfct3_p fcs ck6 fcmb vdd pmos_lvt l=20n nfin=2 $ as Nfbt3, ld fall path
Nfci3_n c fcs vss vss nmos_lvt l=20n nfin=2 $ c drives the 12-fin nor
Nfci3_p c fcs vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device
Nfci4_n fcsf c vss vss nmos_lvt l=20n nfin=1 $ slave keeper, minimum
Nfci4_p fcsf c vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfct4_n fcs ck6 fcsf vss nmos_lvt l=20n nfin=1 $ slave feedback gate, minimum
Nfct4_p fcs k6b fcsf vdd pmos_lvt l=20n nfin=1 $ slave feedback gate, minimum
* The nor takes not b from the slave node of fb and drives ld directly, to keep ld close to the CK6 falling edge.
* The nor and the fb and fc stages before it are doubled because ld carries 3 fF of wire to the ser4s. At
* minimum size, ss with wire_scale 2 put ld across the ck6cmos edges and the ser4s sent wrong words.
Nld_na ld fbs vss vss nmos_lvt l=20n nfin=4 $ four ser4 load inputs and 3 fF of wire x wire_scale
Nld_nb ld c vss vss nmos_lvt l=20n nfin=4 $ same as Nld_na
Nld_pa ldm fbs vdd vdd pmos_lvt l=20n nfin=8 $ two in series, twice the n fins
Nld_pb ld c ldm vdd pmos_lvt l=20n nfin=8 $ same as Nld_pa

* WORD CLOCK
* Divide by two with no reset. It starts in whichever state the supply ramp leaves it, and both
* states are legal, so the word clock runs from the first CK1 edge.
Nftt1_n ftm k1b tn vss nmos_lvt l=20n nfin=1 $ master input gate, minimum
Nftt1_p ftm k1 tn vdd pmos_lvt l=20n nfin=1 $ master input gate, minimum
Nfti1_n ftmb ftm vss vss nmos_lvt l=20n nfin=1 $ master, minimum
Nfti1_p ftmb ftm vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfti2_n ftmf ftmb vss vss nmos_lvt l=20n nfin=1 $ master keeper, minimum
Nfti2_p ftmf ftmb vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nftt2_n ftm k1 ftmf vss nmos_lvt l=20n nfin=1 $ master feedback gate, minimum
Nftt2_p ftm k1b ftmf vdd pmos_lvt l=20n nfin=1 $ master feedback gate, minimum
Nftt3_n fts k1 ftmb vss nmos_lvt l=20n nfin=1 $ slave input gate, minimum
Nftt3_p fts k1b ftmb vdd pmos_lvt l=20n nfin=1 $ slave input gate, minimum
Nfti3_n t fts vss vss nmos_lvt l=20n nfin=1 $ slave, minimum
Nfti3_p t fts vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nfti4_n ftsf t vss vss nmos_lvt l=20n nfin=1 $ slave keeper, minimum
Nfti4_p ftsf t vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nftt4_n fts k1b ftsf vss nmos_lvt l=20n nfin=1 $ slave feedback gate, minimum
Nftt4_p fts k1 ftsf vdd pmos_lvt l=20n nfin=1 $ slave feedback gate, minimum
Ntn_n tn t vss vss nmos_lvt l=20n nfin=1 $ feedback, minimum
Ntn_p tn t vdd vdd pmos_lvt l=20n nfin=1 $ same as the n device
Nw1_n wb t vss vss nmos_lvt l=20n nfin=2 $ taper toward the word-clock wire
Nw1_p wb t vdd vdd pmos_lvt l=20n nfin=2 $ same as the n device
Nw2_n wck wb vss vss nmos_lvt l=20n nfin=4 $ word-clock wire and the logic's clock buffer
Nw2_p wck wb vdd vdd pmos_lvt l=20n nfin=4 $ same as the n device

* WIRING
Ck6b k6b vss {0.15f*wire_scale}
Ck1b k1b vss {0.15f*wire_scale}
Ck1 k1 vss {0.15f*wire_scale}
Cfam fam vss {0.15f*wire_scale}
Cfamb famb vss {0.15f*wire_scale}
Cfamf famf vss {0.15f*wire_scale}
Cfas fas vss {0.15f*wire_scale}
Cfasf fasf vss {0.15f*wire_scale}
Cfbm fbm vss {0.15f*wire_scale}
Cfbmb fbmb vss {0.15f*wire_scale}
Cfbmf fbmf vss {0.15f*wire_scale}
Cfbs fbs vss {0.15f*wire_scale}
Cfbsf fbsf vss {0.15f*wire_scale}
Cfcm fcm vss {0.15f*wire_scale}
Cfcmb fcmb vss {0.15f*wire_scale}
Cfcmf fcmf vss {0.15f*wire_scale}
Cfcs fcs vss {0.15f*wire_scale}
Cfcsf fcsf vss {0.15f*wire_scale}
Cftm ftm vss {0.15f*wire_scale}
Cftmb ftmb vss {0.15f*wire_scale}
Cftmf ftmf vss {0.15f*wire_scale}
Cfts fts vss {0.15f*wire_scale}
Cftsf ftsf vss {0.15f*wire_scale}
Ca a vss {0.15f*wire_scale}
Cb b vss {0.15f*wire_scale}
Cc c vss {0.15f*wire_scale}
Cldm ldm vss {0.15f*wire_scale}
Cld ld vss {0.15f*wire_scale}
Ct t vss {0.15f*wire_scale}
Ctn tn vss {0.15f*wire_scale}
Cwb wb vss {0.15f*wire_scale}
Cwck wck vss {0.15f*wire_scale}
.ends load_gen
