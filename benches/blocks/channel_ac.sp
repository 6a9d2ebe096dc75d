channel insertion loss, 50 ohm per leg, differential drive
.include $ROOT/channel/channel14.sp
.include $ROOT/channel/channel17.sp

* SOURCES
VP14 sp14 0 dc 0 ac 1
VN14 sn14 0 dc 0 ac 1 180
RSP14 sp14 inp14 50
RSN14 sn14 inn14 50
X14 inp14 inn14 outp14 outn14 0 channel14
RLP14 outp14 0 50
RLN14 outn14 0 50

VP17 sp17 0 dc 0 ac 1
VN17 sn17 0 dc 0 ac 1 180
RSP17 sp17 inp17 50
RSN17 sn17 inn17 50
X17 inp17 inn17 outp17 outn17 0 channel17
RLP17 outp17 0 50
RLN17 outn17 0 50

.control
ac lin 300 0.1G 30G
let sdd21_14 = db(v(outp14) - v(outn14))
let sdd21_17 = db(v(outp17) - v(outn17))
meas ac loss14_db find sdd21_14 at=12.5e9
meas ac loss17_db find sdd21_17 at=12.5e9
meas ac loss14_25g_db find sdd21_14 at=25e9
let loss14_db = -loss14_db
let loss17_db = -loss17_db
let loss14_25g_db = -loss14_25g_db
print loss14_db loss17_db loss14_25g_db
wrdata sdd21.txt sdd21_14 sdd21_17
.endc
.end
