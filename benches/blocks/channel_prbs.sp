channel transient cost, 12 ns of PRBS7 at 25 Gb/s, 1 ps step
.include $ROOT/channel/channel14.sp

* SOURCES
* PRBS7 (x^7 + x^6 + 1, seed all ones), 10 ps edges, 400 mVppd into a matched load
VP sp 0 pwl(
+ 0p -0.2 340p -0.2 350p 0.2 380p 0.2 390p -0.2 580p -0.2 590p 0.2 660p 0.2 670p -0.2 820p -0.2
+ 830p 0.2 860p 0.2 870p -0.2 900p -0.2 910p 0.2 940p 0.2 950p -0.2 1060p -0.2 1070p 0.2 1220p 0.2
+ 1230p -0.2 1300p -0.2 1310p 0.2 1340p 0.2 1350p -0.2 1460p -0.2 1470p 0.2 1500p 0.2 1510p -0.2
+ 1540p -0.2 1550p 0.2 1620p 0.2 1630p -0.2 1700p -0.2 1710p 0.2 1820p 0.2 1830p -0.2 1860p -0.2
+ 1870p 0.2 1900p 0.2 1910p -0.2 1940p -0.2 1950p 0.2 1980p 0.2 1990p -0.2 2060p -0.2 2070p 0.2
+ 2260p 0.2 2270p -0.2 2300p -0.2 2310p 0.2 2340p 0.2 2350p -0.2 2500p -0.2 2510p 0.2 2620p 0.2
+ 2630p -0.2 2740p -0.2 2750p 0.2 2780p 0.2 2790p -0.2 2860p -0.2 2870p 0.2 2900p 0.2 2910p -0.2
+ 2980p -0.2 2990p 0.2 3060p 0.2 3070p -0.2 3100p -0.2 3110p 0.2 3180p 0.2 3190p -0.2 3220p -0.2
+ 3230p 0.2 3260p 0.2 3270p -0.2 3300p -0.2 3310p 0.2 3380p 0.2 3390p -0.2 3420p -0.2 3430p 0.2
+ 3580p 0.2 3590p -0.2 3620p -0.2 3630p 0.2 3700p 0.2 3710p -0.2 3820p -0.2 3830p 0.2 3900p 0.2
+ 3910p -0.2 3940p -0.2 3950p 0.2 3980p 0.2 3990p -0.2 4060p -0.2 4070p 0.2 4100p 0.2 4110p -0.2
+ 4140p -0.2 4150p 0.2 4260p 0.2 4270p -0.2 4300p -0.2 4310p 0.2 4420p 0.2 4430p -0.2 4500p -0.2
+ 4510p 0.2 4580p 0.2 4590p -0.2 4660p -0.2 4670p 0.2 4700p 0.2 4710p -0.2 4740p -0.2 4750p 0.2
+ 4780p 0.2 4790p -0.2 4820p -0.2 4830p 0.2 4860p 0.2 4870p -0.2 4900p -0.2 4910p 0.2 5180p 0.2
+ 5190p -0.2 5420p -0.2 5430p 0.2 5460p 0.2 5470p -0.2 5660p -0.2 5670p 0.2 5740p 0.2 5750p -0.2
+ 5900p -0.2 5910p 0.2 5940p 0.2 5950p -0.2 5980p -0.2 5990p 0.2 6020p 0.2 6030p -0.2 6140p -0.2
+ 6150p 0.2 6300p 0.2 6310p -0.2 6380p -0.2 6390p 0.2 6420p 0.2 6430p -0.2 6540p -0.2 6550p 0.2
+ 6580p 0.2 6590p -0.2 6620p -0.2 6630p 0.2 6700p 0.2 6710p -0.2 6780p -0.2 6790p 0.2 6900p 0.2
+ 6910p -0.2 6940p -0.2 6950p 0.2 6980p 0.2 6990p -0.2 7020p -0.2 7030p 0.2 7060p 0.2 7070p -0.2
+ 7140p -0.2 7150p 0.2 7340p 0.2 7350p -0.2 7380p -0.2 7390p 0.2 7420p 0.2 7430p -0.2 7580p -0.2
+ 7590p 0.2 7700p 0.2 7710p -0.2 7820p -0.2 7830p 0.2 7860p 0.2 7870p -0.2 7940p -0.2 7950p 0.2
+ 7980p 0.2 7990p -0.2 8060p -0.2 8070p 0.2 8140p 0.2 8150p -0.2 8180p -0.2 8190p 0.2 8260p 0.2
+ 8270p -0.2 8300p -0.2 8310p 0.2 8340p 0.2 8350p -0.2 8380p -0.2 8390p 0.2 8460p 0.2 8470p -0.2
+ 8500p -0.2 8510p 0.2 8660p 0.2 8670p -0.2 8700p -0.2 8710p 0.2 8780p 0.2 8790p -0.2 8900p -0.2
+ 8910p 0.2 8980p 0.2 8990p -0.2 9020p -0.2 9030p 0.2 9060p 0.2 9070p -0.2 9140p -0.2 9150p 0.2
+ 9180p 0.2 9190p -0.2 9220p -0.2 9230p 0.2 9340p 0.2 9350p -0.2 9380p -0.2 9390p 0.2 9500p 0.2
+ 9510p -0.2 9580p -0.2 9590p 0.2 9660p 0.2 9670p -0.2 9740p -0.2 9750p 0.2 9780p 0.2 9790p -0.2
+ 9820p -0.2 9830p 0.2 9860p 0.2 9870p -0.2 9900p -0.2 9910p 0.2 9940p 0.2 9950p -0.2 9980p -0.2
+ 9990p 0.2 10260p 0.2 10270p -0.2 10500p -0.2 10510p 0.2 10540p 0.2 10550p -0.2 10740p -0.2
+ 10750p 0.2 10820p 0.2 10830p -0.2 10980p -0.2 10990p 0.2 11020p 0.2 11030p -0.2 11060p -0.2
+ 11070p 0.2 11100p 0.2 11110p -0.2 11220p -0.2 11230p 0.2 11380p 0.2 11390p -0.2 11460p -0.2
+ 11470p 0.2 11500p 0.2 11510p -0.2 11620p -0.2 11630p 0.2 11660p 0.2 11670p -0.2 11700p -0.2
+ 11710p 0.2 11780p 0.2 11790p -0.2 11860p -0.2 11870p 0.2 11980p 0.2 11990p -0.2 12020p -0.2
+ 12030p 0.2 12060p 0.2 12070p -0.2)
VN sn 0 pwl(
+ 0p 0.2 340p 0.2 350p -0.2 380p -0.2 390p 0.2 580p 0.2 590p -0.2 660p -0.2 670p 0.2 820p 0.2
+ 830p -0.2 860p -0.2 870p 0.2 900p 0.2 910p -0.2 940p -0.2 950p 0.2 1060p 0.2 1070p -0.2 1220p -0.2
+ 1230p 0.2 1300p 0.2 1310p -0.2 1340p -0.2 1350p 0.2 1460p 0.2 1470p -0.2 1500p -0.2 1510p 0.2
+ 1540p 0.2 1550p -0.2 1620p -0.2 1630p 0.2 1700p 0.2 1710p -0.2 1820p -0.2 1830p 0.2 1860p 0.2
+ 1870p -0.2 1900p -0.2 1910p 0.2 1940p 0.2 1950p -0.2 1980p -0.2 1990p 0.2 2060p 0.2 2070p -0.2
+ 2260p -0.2 2270p 0.2 2300p 0.2 2310p -0.2 2340p -0.2 2350p 0.2 2500p 0.2 2510p -0.2 2620p -0.2
+ 2630p 0.2 2740p 0.2 2750p -0.2 2780p -0.2 2790p 0.2 2860p 0.2 2870p -0.2 2900p -0.2 2910p 0.2
+ 2980p 0.2 2990p -0.2 3060p -0.2 3070p 0.2 3100p 0.2 3110p -0.2 3180p -0.2 3190p 0.2 3220p 0.2
+ 3230p -0.2 3260p -0.2 3270p 0.2 3300p 0.2 3310p -0.2 3380p -0.2 3390p 0.2 3420p 0.2 3430p -0.2
+ 3580p -0.2 3590p 0.2 3620p 0.2 3630p -0.2 3700p -0.2 3710p 0.2 3820p 0.2 3830p -0.2 3900p -0.2
+ 3910p 0.2 3940p 0.2 3950p -0.2 3980p -0.2 3990p 0.2 4060p 0.2 4070p -0.2 4100p -0.2 4110p 0.2
+ 4140p 0.2 4150p -0.2 4260p -0.2 4270p 0.2 4300p 0.2 4310p -0.2 4420p -0.2 4430p 0.2 4500p 0.2
+ 4510p -0.2 4580p -0.2 4590p 0.2 4660p 0.2 4670p -0.2 4700p -0.2 4710p 0.2 4740p 0.2 4750p -0.2
+ 4780p -0.2 4790p 0.2 4820p 0.2 4830p -0.2 4860p -0.2 4870p 0.2 4900p 0.2 4910p -0.2 5180p -0.2
+ 5190p 0.2 5420p 0.2 5430p -0.2 5460p -0.2 5470p 0.2 5660p 0.2 5670p -0.2 5740p -0.2 5750p 0.2
+ 5900p 0.2 5910p -0.2 5940p -0.2 5950p 0.2 5980p 0.2 5990p -0.2 6020p -0.2 6030p 0.2 6140p 0.2
+ 6150p -0.2 6300p -0.2 6310p 0.2 6380p 0.2 6390p -0.2 6420p -0.2 6430p 0.2 6540p 0.2 6550p -0.2
+ 6580p -0.2 6590p 0.2 6620p 0.2 6630p -0.2 6700p -0.2 6710p 0.2 6780p 0.2 6790p -0.2 6900p -0.2
+ 6910p 0.2 6940p 0.2 6950p -0.2 6980p -0.2 6990p 0.2 7020p 0.2 7030p -0.2 7060p -0.2 7070p 0.2
+ 7140p 0.2 7150p -0.2 7340p -0.2 7350p 0.2 7380p 0.2 7390p -0.2 7420p -0.2 7430p 0.2 7580p 0.2
+ 7590p -0.2 7700p -0.2 7710p 0.2 7820p 0.2 7830p -0.2 7860p -0.2 7870p 0.2 7940p 0.2 7950p -0.2
+ 7980p -0.2 7990p 0.2 8060p 0.2 8070p -0.2 8140p -0.2 8150p 0.2 8180p 0.2 8190p -0.2 8260p -0.2
+ 8270p 0.2 8300p 0.2 8310p -0.2 8340p -0.2 8350p 0.2 8380p 0.2 8390p -0.2 8460p -0.2 8470p 0.2
+ 8500p 0.2 8510p -0.2 8660p -0.2 8670p 0.2 8700p 0.2 8710p -0.2 8780p -0.2 8790p 0.2 8900p 0.2
+ 8910p -0.2 8980p -0.2 8990p 0.2 9020p 0.2 9030p -0.2 9060p -0.2 9070p 0.2 9140p 0.2 9150p -0.2
+ 9180p -0.2 9190p 0.2 9220p 0.2 9230p -0.2 9340p -0.2 9350p 0.2 9380p 0.2 9390p -0.2 9500p -0.2
+ 9510p 0.2 9580p 0.2 9590p -0.2 9660p -0.2 9670p 0.2 9740p 0.2 9750p -0.2 9780p -0.2 9790p 0.2
+ 9820p 0.2 9830p -0.2 9860p -0.2 9870p 0.2 9900p 0.2 9910p -0.2 9940p -0.2 9950p 0.2 9980p 0.2
+ 9990p -0.2 10260p -0.2 10270p 0.2 10500p 0.2 10510p -0.2 10540p -0.2 10550p 0.2 10740p 0.2
+ 10750p -0.2 10820p -0.2 10830p 0.2 10980p 0.2 10990p -0.2 11020p -0.2 11030p 0.2 11060p 0.2
+ 11070p -0.2 11100p -0.2 11110p 0.2 11220p 0.2 11230p -0.2 11380p -0.2 11390p 0.2 11460p 0.2
+ 11470p -0.2 11500p -0.2 11510p 0.2 11620p 0.2 11630p -0.2 11660p -0.2 11670p 0.2 11700p 0.2
+ 11710p -0.2 11780p -0.2 11790p 0.2 11860p 0.2 11870p -0.2 11980p -0.2 11990p 0.2 12020p 0.2
+ 12030p -0.2 12060p -0.2 12070p 0.2)
RSP sp inp 50
RSN sn inn 50
X1 inp inn outp outn 0 channel14
RLP outp 0 50
RLN outn 0 50

.control
tran 1p 12n 0 1p
let tran_end = time[length(time)-1]
print tran_end
let points = length(time)
print points
rusage time
.endc
.end
