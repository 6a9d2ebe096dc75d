| Release copy of make ibis at commit f53aff7
[IBIS Ver]      7.0
[File Name]     soartx.ibs
[File Rev]      1.0
[Date]          2026-12-22
[Source]
make ibis (tclsh benches/ibis.tcl, then python -m model.ibis write) at commit
f53aff7. Generated file; do not edit, regenerate with make ibis.
[Notes]
Each leg is a switched current sink under its always-on 50 ohm on-die
termination to vdd, not a push-pull stage. Because the output impedance is
taken from the [Pullup] and [Pulldown] slopes, both tables carry the
termination's current, so it is counted once in either state, and the sink's
switched current is the difference of the two tables. [Pulldown] is the low
state, with all 32 units (pre 3, main 21, post 8) sinking on this
leg. [Pullup] is the high state, with the sink of this leg off, which leaves
the termination, leakage and the pad's junctions.
No clamp tables are given, because the termination and junction currents are
in the pull tables.
The pad capacitance is counted once, in C_comp, the mean of Im(Y)/w of the pad
node over 1 to 12.5 GHz with the sink of this leg off (pad, junctions, device
drains and wires). With the sink on, the pad also sees the on switches' source
nodes and the sink's cascode bias, which the V-t tables carry. The V-t tables
were taken with the pad capacitance in place, both legs in 50 ohm fixtures to
0.7 V and all 32 units switching together. Rising is this leg's sink turning
off.
The V-I tables are DC sweeps of the forced pin with the clock static and every
tap latch checked for full steering, the other leg in its 50 ohm fixture to
0.7 V. Their levels in the fixture agree with the settled V-t levels, which
were taken with the clock running.
The FFE is modelled in the algorithmic model, which scales each tap from the
measured unit steps.
Vmeas is the leg's mid swing, the mean of its high and low levels in the 50
ohm fixture to 0.7 V, so a tool that takes the output impedance at Vmeas reads
it where the sink operates. [Model Spec] gives it at each corner.
typ is the tt corner, min the ss corner and max the ff corner, except for
C_comp, which is listed by value: typ 167.79fF (tt), min 161.19fF (ff), max
174.4fF (ss). [C Comp Corner] gives the same values by corner.
|
[Component]     soartx
[Manufacturer]  soartx
[Package]
| variable       typ         min         max
R_pkg            0           NA          NA
L_pkg            0           NA          NA
C_pkg            0           NA          NA
| die-level model, no package
[Pin]  signal_name  model_name
txp    txp          soartx_tx
txn    txn          soartx_tx
vdd    VDD          POWER
vss    VSS          GND
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
txp         txn      0.1    0           NA          NA
|
[Model]         soartx_tx
Model_type      Output
Vmeas = 0.5992
| variable       typ        min        max
C_comp         167.79f    161.19f     174.4f
|
[C Comp Corner]
| variable       typ        min        max
C_comp         167.79f     174.4f    161.19f
|
[Model Spec]
| variable       typ        min        max
Vmeas           0.5992     0.5881     0.6073
|
[Voltage Range]     0.700  0.665  0.735
[Temperature Range] 25  85  0
|
[Pulldown]
| voltage      I(typ)     I(min)     I(max)
   -0.70      -98.493m   -88.903m   -111.35m
   -0.60      -92.889m   -82.943m   -105.38m
   -0.50      -83.875m   -74.577m   -95.052m
   -0.40      -71.801m   -64.143m   -80.831m
   -0.30      -57.686m   -52.375m    -64.03m
   -0.20      -42.979m   -40.208m   -46.541m
   -0.10      -28.557m   -28.235m   -29.573m
    0.00      -15.572m   -17.176m   -14.713m
    0.10      -6.7753m   -8.6091m   -5.7449m
    0.20      -2.8459m   -3.5806m   -2.4066m
    0.30      -339.36u   -563.63u   -101.94u
    0.40       1.9368m    1.9215m     2.052m
    0.50       4.0675m     4.232m    4.0797m
    0.60       6.1065m    6.4847m    5.9674m
    0.70       8.1233m    8.7234m    7.8072m
    0.80       10.134m    10.958m    9.6382m
    0.90       12.144m    13.192m    11.467m
    1.00       14.159m    15.432m    13.297m
    1.10       16.184m    17.678m    15.141m
    1.20       18.219m    19.927m    17.001m
    1.30       20.257m    22.179m    18.868m
    1.40       22.295m     24.43m    20.736m
|
[Pullup]
| Vdd - Vpin   I(typ)     I(min)     I(max)
   -0.70       14.126m    15.652m    12.895m
   -0.60       12.093m    13.406m    11.032m
   -0.50       10.059m     11.16m    9.1674m
   -0.40       8.0295m    8.9173m    7.3089m
   -0.30       6.0097m    6.6801m    5.4648m
   -0.20       4.0023m    4.4504m    3.6384m
   -0.10       2.0013m    2.2263m    1.8194m
    0.00       1.0056u    3.5263u     954.6n
    0.10      -1.9993m   -2.2192m   -1.8175m
    0.20      -3.9996m   -4.4419m   -3.6359m
    0.30      -5.9998m   -6.6647m   -5.4544m
    0.40       -7.993m   -8.8905m   -7.2722m
    0.50      -10.003m   -11.188m   -9.0914m
    0.60      -12.113m   -14.561m   -10.922m
    0.70      -16.346m   -21.566m   -13.379m
    0.80      -26.077m   -30.899m   -21.491m
    0.90      -37.938m   -40.956m   -34.831m
    1.00      -50.431m   -51.253m   -49.588m
    1.10      -62.869m   -61.488m   -64.564m
    1.20       -75.19m   -71.502m   -79.796m
    1.30      -86.768m   -80.744m   -94.598m
    1.40      -96.704m   -88.651m   -107.67m
|
[Ramp]
| variable       typ              min              max
dV/dt_r      0.1208/7.5704p   0.1118/8.1266p    0.1309/7.721p
dV/dt_f      0.1208/6.7623p   0.1119/7.6047p   0.1309/6.8791p
R_load = 50
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.7
V_fixture_max = 0.7
| time             V(typ)       V(min)       V(max)
         0      498.75m    495.09m     499.2m
        1p      498.74m    495.09m    499.13m
        2p      498.72m    495.08m    499.07m
        3p       498.7m    495.06m    499.01m
        4p      498.67m    495.05m    498.96m
        5p      498.63m    495.06m    498.89m
        6p      498.58m     495.1m     498.8m
        7p      498.54m    495.24m    498.66m
        8p      498.53m    495.53m     498.5m
        9p       498.6m    496.08m    498.31m
       10p      498.84m    497.08m    498.14m
       11p      499.41m    498.74m    498.05m
       12p      500.59m    501.33m    498.16m
       13p      502.74m    505.18m    498.68m
       14p      506.17m    510.84m    500.03m
       15p      511.05m    518.97m    502.73m
       16p      517.52m    529.99m    507.19m
       17p      526.15m    543.74m    513.45m
       18p      538.06m    559.46m    521.31m
       19p      553.86m    576.03m    530.81m
       20p      572.79m    592.33m     542.9m
       21p      592.89m    607.46m    558.91m
       22p      612.02m    620.85m    578.82m
       23p      628.74m    632.29m    600.63m
       24p      642.63m    641.81m    621.57m
       25p      654.15m    649.77m    640.16m
       26p      662.99m    655.94m    654.78m
       27p      670.16m    660.96m    666.66m
       28p         676m    665.04m    676.31m
       29p      680.68m     668.3m    684.05m
       30p      684.43m    670.91m    690.27m
       31p      687.45m       673m    695.27m
       32p      689.86m    674.67m     699.3m
       33p       691.8m       676m    702.54m
       34p      693.36m    677.07m    705.15m
       35p      694.64m    677.94m     707.3m
       36p      695.62m     678.6m    708.96m
       37p      696.41m    679.14m    710.33m
       38p      697.06m    679.58m    711.44m
       39p      697.58m    679.92m    712.34m
       40p         698m     680.2m    713.06m
       41p      698.34m    680.43m    713.64m
       42p      698.61m    680.61m    714.12m
       43p      698.83m    680.75m    714.51m
       44p      699.01m    680.87m    714.83m
       45p      699.16m    680.96m    715.09m
       46p      699.28m    681.03m    715.32m
       47p      699.38m    681.09m     715.5m
       48p      699.46m    681.14m    715.66m
       49p      699.53m    681.19m     715.8m
       50p      699.59m    681.22m    715.92m
       51p      699.64m    681.25m    716.02m
       52p      699.68m    681.27m     716.1m
       53p      699.71m    681.29m    716.17m
       54p      699.74m    681.31m    716.23m
       55p      699.76m    681.33m    716.28m
       56p      699.78m    681.35m    716.32m
       57p      699.79m    681.36m    716.35m
       58p       699.8m    681.37m    716.38m
       59p      699.81m    681.38m     716.4m
       60p      699.82m    681.39m    716.42m
       61p      699.83m     681.4m    716.43m
       62p      699.83m     681.4m    716.44m
       63p      699.83m    681.41m    716.45m
       65p      699.84m    681.41m    716.46m
       70p      699.85m     681.4m    716.47m
       71p      699.84m     681.4m    716.47m
       74p      699.84m    681.39m    716.46m
       76p      699.84m    681.39m    716.47m
       77p      699.84m    681.39m    716.46m
       78p      699.84m    681.39m    716.46m
       79p      699.83m    681.38m    716.45m
       81p      699.83m    681.38m    716.43m
       82p      699.82m    681.38m    716.43m
       83p      699.82m    681.38m    716.42m
       84p      699.82m    681.38m    716.42m
       85p      699.82m    681.37m    716.42m
       86p      699.83m    681.37m    716.43m
       87p      699.83m    681.37m    716.44m
       88p      699.83m    681.37m    716.45m
       90p      699.84m    681.38m    716.47m
       92p      699.85m    681.38m    716.49m
       94p      699.86m    681.39m     716.5m
       96p      699.86m     681.4m    716.51m
       97p      699.86m     681.4m    716.52m
       99p      699.86m    681.42m    716.52m
      101p      699.86m    681.42m    716.52m
      103p      699.87m    681.43m    716.52m
      105p      699.87m    681.42m    716.52m
      110p      699.86m    681.41m    716.51m
      111p      699.86m    681.41m    716.51m
      114p      699.86m     681.4m     716.5m
      117p      699.85m     681.4m     716.5m
      118p      699.85m    681.39m    716.49m
      119p      699.85m    681.39m    716.48m
      121p      699.84m    681.39m    716.46m
      122p      699.84m    681.39m    716.45m
      123p      699.83m    681.39m    716.45m
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.7
V_fixture_max = 0.7
| time             V(typ)       V(min)       V(max)
         0      699.81m    681.35m    716.43m
        2p      699.83m    681.38m    716.41m
        3p      699.84m     681.4m    716.41m
        4p      699.85m    681.43m    716.41m
        5p      699.85m    681.46m     716.4m
        6p      699.85m    681.53m    716.37m
        7p      699.87m    681.66m    716.34m
        8p      699.94m     681.9m    716.35m
        9p      700.12m    682.27m    716.42m
       10p      700.43m     682.8m    716.58m
       11p       700.9m    683.42m    716.88m
       12p      701.54m    683.97m    717.31m
       13p      702.38m    683.87m    717.87m
       14p      703.43m    681.91m    718.57m
       15p      704.61m    676.65m    719.38m
       16p      705.29m    667.22m    720.36m
       17p      703.39m    653.87m    721.55m
       18p      695.89m    637.66m    722.81m
       19p      681.41m    619.93m     722.9m
       20p      661.32m    601.97m     718.5m
       21p      638.37m     584.8m    706.18m
       22p      615.23m    569.17m    685.92m
       23p      593.86m    555.46m    660.89m
       24p      575.32m    543.79m    634.85m
       25p      559.51m    533.88m    610.13m
       26p      547.21m    526.12m    589.31m
       27p      537.24m     519.8m    571.89m
       28p      529.19m    514.67m    557.47m
       29p      522.82m    510.59m    545.79m
       30p      517.79m    507.36m    536.38m
       31p      513.85m    504.81m    528.84m
       32p      510.76m     502.8m    522.86m
       33p      508.37m    501.21m    518.16m
       34p       506.5m    499.96m     514.5m
       35p      505.02m    498.95m    511.61m
       36p      503.92m    498.18m    509.51m
       37p      503.05m    497.57m    507.89m
       38p      502.35m    497.07m    506.61m
       39p      501.79m    496.67m    505.61m
       40p      501.34m    496.35m    504.81m
       41p      500.96m    496.08m    504.15m
       42p      500.65m    495.86m    503.59m
       43p      500.37m    495.66m     503.1m
       44p      500.13m    495.49m    502.66m
       45p      499.91m    495.34m    502.26m
       46p      499.71m    495.19m     501.9m
       47p      499.54m    495.06m    501.57m
       48p      499.37m    494.93m    501.26m
       49p      499.22m    494.81m    500.96m
       50p      499.09m    494.69m    500.69m
       51p      498.96m     494.6m    500.43m
       52p      498.85m    494.53m    500.19m
       53p      498.74m     494.5m    499.96m
       54p      498.66m    494.51m    499.75m
       55p      498.59m    494.55m    499.56m
       56p      498.54m     494.6m    499.38m
       57p      498.51m    494.67m    499.21m
       58p      498.49m    494.74m    499.07m
       59p      498.48m     494.8m    498.95m
       60p      498.48m    494.85m    498.85m
       61p      498.49m     494.9m    498.76m
       62p       498.5m    494.93m    498.69m
       63p      498.51m    494.96m    498.64m
       64p      498.52m    494.98m     498.6m
       66p      498.54m    494.99m    498.53m
       68p      498.55m    494.99m     498.5m
       71p      498.55m    494.96m    498.45m
       75p      498.54m    494.92m     498.4m
       80p       498.5m    494.84m    498.32m
       82p      498.47m    494.79m    498.28m
       83p      498.46m    494.76m    498.27m
       84p      498.43m    494.72m    498.25m
       86p      498.38m    494.62m    498.22m
       88p      498.32m    494.49m    498.17m
       90p      498.24m    494.35m    498.09m
       91p      498.21m    494.29m    498.04m
       92p      498.17m    494.26m    497.99m
       93p      498.14m    494.25m    497.94m
       94p      498.11m    494.28m    497.89m
       95p      498.09m    494.34m    497.84m
       96p      498.08m    494.41m    497.79m
       97p      498.08m    494.48m    497.74m
       99p      498.11m    494.64m    497.66m
      100p      498.13m    494.71m    497.63m
      101p      498.16m    494.76m    497.61m
      102p      498.19m    494.81m     497.6m
      104p      498.25m    494.88m    497.59m
      106p      498.31m    494.91m    497.62m
      108p      498.35m    494.92m    497.66m
      111p       498.4m    494.92m    497.73m
      114p      498.42m     494.9m    497.79m
      117p      498.43m    494.86m    497.84m
      120p      498.42m    494.82m    497.86m
      122p      498.41m    494.78m    497.88m
      123p       498.4m    494.75m    497.88m
      125p      498.37m    494.67m     497.9m
      127p      498.32m    494.56m     497.9m
      128p      498.29m    494.49m     497.9m
      130p      498.23m    494.35m    497.86m
      131p      498.19m    494.29m    497.83m
|
[Algorithmic Model]
Executable Linux_gcc_64 soartx_tx.so soartx_tx.ami
[End Algorithmic Model]
|
[End]
