* Output driver: three selectors with pre-drivers, three banks and the pad terminations
.subckt tx_driver mainap mainan mainbp mainbn preap prean prebp prebn postap postan postbp postbn ck12p ck12n
+ pre_en0 pre_en1 main_en0 main_en1 main_en2 main_en3 main_en4 post_en0 post_en1 post_en2 post_en3
+ vbn_cml vbn_drv txp txn vdd vss

* SELECTORS AND PRE-DRIVERS
Xselmain mainap mainan mainbp mainbn ck12p ck12n mainyp mainyn vbn_cml vdd vss seldrv units=31
Xselpre preap prean prebp prebn ck12p ck12n preyp preyn vbn_cml vdd vss seldrv units=3
Xselpost postap postan postbp postbn ck12p ck12n postyp postyn vbn_cml vdd vss seldrv units=15

* SELECTOR TO BANK WIRES
Cwmp mainyp vss {3f*wire_scale}
Cwmn mainyn vss {3f*wire_scale}
Cwrp preyp vss {3f*wire_scale}
Cwrn preyn vss {3f*wire_scale}
Cwop postyp vss {3f*wire_scale}
Cwon postyn vss {3f*wire_scale}

* BANKS
* Pre and post steer into the opposite pads, so their taps subtract from main.
Xbankmain mainyp mainyn main_en0 main_en1 main_en2 main_en3 main_en4 txp txn vbn_drv vdd vss drv_bank_main
Xbankpre preyp preyn pre_en0 pre_en1 txn txp vbn_drv vdd vss drv_bank_pre
Xbankpost postyp postyn post_en0 post_en1 post_en2 post_en3 txn txp vbn_drv vdd vss drv_bank_post

* PADS
Cwtxp txp vss {4f*wire_scale}
Cwtxn txn vss {4f*wire_scale}
Xtermp txp vdd vss term_pad
Xtermn txn vdd vss term_pad
.ends tx_driver
