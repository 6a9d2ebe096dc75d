| Release copy of make ibis at commit 0d7ab3d
[IBIS Ver]      7.0
[File Name]     soartx.ibs
[File Rev]      1.0
[Date]          2026-12-22
[Source]
make ibis (tclsh benches/ibis.tcl, then python -m model.ibis write) at commit
0d7ab3d. Generated file; do not edit, regenerate with make ibis.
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
drains and wires). With the sink on, the pad also sees the on switches' common
source and the sink's tail-gate network, which the V-t tables carry. The V-t
tables were taken with the pad capacitance in place, the other leg in its 50
ohm fixture to 0.7 V and all 32 units switching together. Rising is this leg's
sink turning off.
Each edge is given into two fixtures, 50 ohm to 0.7 V and 50 ohm to ground,
from one transistor bench and on one time axis, so a tool can solve the
pull-up and pull-down switching from the pair. The 0.7 V fixture is the
operating load and comes first. Into ground the low state pulls the pin to
0.181 V at tt, where the sink is out of saturation and the falling edge is
slower.
The V-I tables are DC sweeps of the forced pin with the clock static and every
tap latch checked for full steering, the other leg in its 50 ohm fixture to
0.7 V. Their levels in the fixture agree with the settled V-t levels, which
were taken with the clock running.
The FFE is modelled in the algorithmic model, which scales each tap from the
measured unit steps.
Vmeas is the leg's mid swing, the mean of its high and low levels in the 50
ohm fixture to 0.7 V, and Rref, Vref and Cref name that fixture. For the pair
it is Rref_diff, 100 ohm across the pins, which gives the same differential
swing. [Model Spec] gives each of them at each corner.
Vmeas also sets the pin voltage at which pyibis-ami, and a tool like it, takes
the output impedance from the [Pullup] and [Pulldown] slopes, so it is read
where the sink operates and not at Vdd/2.
The [Diff Pin] row gives vdiff 0 V, as IBIS asks of an output-only pair.
R_pkg, L_pkg and C_pkg are zero by intent, because the model stands at the die
pads. A tool that puts its own default package in their place adds a package
that this die does not have.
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
txp         txn      0      0           NA          NA
|
[Model]         soartx_tx
Model_type      Output
Vmeas = 0.5992
Vref = 0.7
Rref = 50
Cref = 0
Rref_diff = 100
Cref_diff = 0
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
Vref               0.7        0.7        0.7
Rref                50         50         50
Cref                 0          0          0
Rref_diff          100        100        100
Cref_diff            0          0          0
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
C_fixture = 0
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
      124p      699.83m    681.38m    716.44m
      125p      699.83m    681.38m    716.45m
      126p      699.83m    681.38m    716.45m
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
C_fixture = 0
| time             V(typ)       V(min)       V(max)
         0      178.28m    194.21m    168.05m
        1p      178.28m    194.18m    168.04m
        2p      178.29m    194.16m    168.04m
        3p      178.31m    194.12m    168.07m
        4p      178.31m    194.07m    168.11m
        5p      178.29m    193.98m    168.12m
        6p      178.21m    193.84m    168.08m
        7p      178.04m    193.64m    167.95m
        8p      177.77m     193.4m    167.69m
        9p      177.34m    193.12m    167.28m
       10p      176.68m    192.91m    166.66m
       11p      175.74m    192.97m    165.78m
       12p      174.53m    193.69m    164.58m
       13p      173.25m    195.53m    163.01m
       14p      172.34m    198.98m    161.13m
       15p      172.58m    204.45m    159.18m
       16p      174.98m    212.08m    157.63m
       17p      180.49m    221.73m    157.31m
       18p      189.52m    232.98m    159.41m
       19p      201.77m    245.32m    165.19m
       20p      216.34m     258.3m     175.3m
       21p       232.1m    271.44m    189.43m
       22p      248.07m    284.13m    206.48m
       23p       263.7m    295.69m    224.93m
       24p      278.36m    305.72m     243.2m
       25p      291.53m    314.32m    260.19m
       26p      302.17m     321.1m    274.35m
       27p      311.01m    326.67m    286.59m
       28p      318.34m    331.22m    297.12m
       29p      324.32m    334.89m    305.98m
       30p      329.19m    337.84m    313.41m
       31p      333.14m    340.21m    319.65m
       32p      336.35m    342.11m    324.88m
       33p      338.95m    343.63m    329.27m
       34p      341.05m    344.86m    332.94m
       35p      342.79m    345.86m    336.04m
       36p      344.13m    346.63m    338.51m
       37p      345.22m    347.25m    340.56m
       38p      346.11m    347.75m    342.25m
       39p      346.83m    348.16m    343.63m
       40p       347.4m    348.48m    344.75m
       41p      347.86m    348.74m    345.65m
       42p      348.24m    348.95m    346.39m
       43p      348.54m    349.12m    346.99m
       44p      348.79m    349.25m    347.47m
       45p      348.98m    349.36m    347.88m
       46p      349.14m    349.44m    348.21m
       47p      349.28m    349.51m    348.49m
       48p      349.38m    349.57m    348.72m
       49p      349.48m    349.62m    348.91m
       50p      349.55m    349.66m    349.08m
       51p      349.62m     349.7m    349.22m
       52p      349.67m    349.72m    349.33m
       53p      349.71m    349.75m    349.43m
       54p      349.75m    349.77m    349.51m
       55p      349.77m    349.79m    349.58m
       56p      349.79m     349.8m    349.63m
       57p      349.81m    349.82m    349.67m
       58p      349.83m    349.83m    349.71m
       59p      349.84m    349.85m    349.74m
       60p      349.85m    349.86m    349.76m
       61p      349.86m    349.86m    349.78m
       62p      349.86m    349.87m    349.79m
       63p      349.87m    349.87m     349.8m
       65p      349.88m    349.87m    349.82m
       67p      349.88m    349.87m    349.83m
       70p      349.88m    349.87m    349.84m
       71p      349.88m    349.86m    349.84m
       74p      349.88m    349.86m    349.84m
       77p      349.88m    349.85m    349.84m
       78p      349.88m    349.85m    349.84m
       79p      349.87m    349.85m    349.83m
       81p      349.87m    349.85m    349.81m
       82p      349.86m    349.85m     349.8m
       83p      349.86m    349.85m     349.8m
       84p      349.86m    349.84m     349.8m
       85p      349.86m    349.84m     349.8m
       86p      349.86m    349.84m    349.81m
       87p      349.87m    349.84m    349.82m
       88p      349.87m    349.84m    349.83m
       90p      349.88m    349.84m    349.85m
       92p      349.89m    349.85m    349.87m
       94p       349.9m    349.85m    349.88m
       96p       349.9m    349.86m    349.89m
       97p       349.9m    349.87m     349.9m
       99p       349.9m    349.88m     349.9m
      101p       349.9m    349.89m     349.9m
      103p       349.9m    349.89m     349.9m
      105p       349.9m    349.89m     349.9m
      110p       349.9m    349.88m    349.89m
      114p       349.9m    349.87m    349.88m
      117p      349.89m    349.86m    349.87m
      118p      349.89m    349.86m    349.87m
      119p      349.88m    349.86m    349.86m
      121p      349.88m    349.86m    349.84m
      122p      349.87m    349.85m    349.83m
      123p      349.87m    349.85m    349.82m
      124p      349.87m    349.85m    349.82m
      125p      349.87m    349.85m    349.82m
      126p      349.87m    349.84m    349.83m
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.7
V_fixture_max = 0.7
C_fixture = 0
| time             V(typ)       V(min)       V(max)
         0      699.81m    681.35m    716.43m
        7p      699.87m    681.66m    716.34m
       10p      700.43m     682.8m    716.58m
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
       40p      501.34m    496.35m    504.81m
       43p      500.37m    495.66m     503.1m
       48p      499.37m    494.93m    501.26m
       53p      498.74m     494.5m    499.96m
       58p      498.49m    494.74m    499.07m
       62p       498.5m    494.93m    498.69m
       81p      498.49m    494.82m     498.3m
       93p      498.14m    494.25m    497.94m
      102p      498.19m    494.81m     497.6m
      120p      498.42m    494.82m    497.86m
      133p      498.13m    494.25m    497.76m
      141p      498.16m    494.76m    497.51m
      148p      498.35m    494.93m    497.59m
      162p      498.43m    494.78m    497.86m
      173p      498.15m    494.26m    497.77m
      182p      498.21m    494.82m    497.53m
      188p      498.38m    494.93m    497.62m
      202p      498.45m    494.79m    497.89m
      213p      498.17m    494.27m    497.81m
      222p      498.23m    494.83m    497.57m
      228p      498.39m    494.94m    497.65m
      242p      498.47m     494.8m    497.93m
      253p      498.18m    494.27m    497.85m
      262p      498.25m    494.83m    497.61m
      268p      498.41m    494.95m    497.69m
      282p      498.48m     494.8m    497.97m
      293p       498.2m    494.28m    497.89m
      302p      498.26m    494.84m    497.64m
      308p      498.43m    494.95m    497.73m
      322p       498.5m    494.81m       498m
      333p      498.22m    494.29m    497.92m
      342p      498.28m    494.84m    497.68m
      348p      498.44m    494.96m    497.76m
      362p      498.51m    494.81m    498.03m
      373p      498.23m    494.29m    497.95m
      382p      498.29m    494.85m    497.71m
      388p      498.46m    494.96m    497.79m
      402p      498.53m    494.82m    498.06m
      413p      498.24m    494.29m    497.98m
      422p      498.31m    494.85m    497.74m
      428p      498.47m    494.97m    497.82m
      442p      498.54m    494.82m    498.09m
      453p      498.26m     494.3m    498.01m
      462p      498.31m    494.85m    497.76m
      468p      498.48m    494.97m    497.84m
      482p      498.55m    494.82m    498.11m
      493p      498.27m     494.3m    498.03m
      502p      498.33m    494.86m    497.78m
      508p      498.49m    494.97m    497.87m
      522p      498.56m    494.83m    498.13m
      533p      498.28m     494.3m    498.05m
      542p      498.33m    494.86m     497.8m
      548p       498.5m    494.98m    497.88m
      562p      498.57m    494.83m    498.15m
      573p      498.28m    494.31m    498.06m
      582p      498.34m    494.87m    497.82m
      588p      498.51m    494.98m     497.9m
      602p      498.58m    494.83m    498.17m
      613p      498.29m    494.31m    498.08m
      622p      498.35m    494.86m    497.84m
      628p      498.52m    494.98m    497.92m
      642p      498.58m    494.83m    498.18m
      653p       498.3m    494.31m     498.1m
      667p       498.5m    494.98m    497.91m
      682p      498.59m    494.84m     498.2m
      693p      498.31m    494.31m    498.11m
      707p      498.51m    494.98m    497.92m
      722p      498.59m    494.84m    498.21m
      732p      498.34m    494.32m    498.15m
      739p      498.28m     494.7m    497.92m
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
C_fixture = 0
| time             V(typ)       V(min)       V(max)
         0      349.84m    349.82m    349.79m
        6p      349.88m       350m    349.73m
        9p      350.14m    350.75m    349.77m
       12p      351.57m    352.55m    350.67m
       13p      352.41m    352.62m    351.23m
       14p      353.46m    351.08m    351.92m
       15p      354.66m    346.55m    352.74m
       16p      355.47m    338.26m    353.72m
       17p      354.05m     326.6m    354.91m
       18p      347.58m    312.94m    356.21m
       19p      334.74m    299.02m    356.57m
       20p       317.2m    286.29m       353m
       21p       298.5m    275.55m    342.27m
       22p      282.06m    266.84m    324.47m
       23p      269.67m     259.6m    303.61m
       24p      261.03m    253.02m    284.85m
       25p      254.48m    246.54m    270.66m
       26p      247.99m    240.28m    262.65m
       27p      241.11m    234.61m    256.47m
       28p      234.59m    229.64m    249.97m
       29p      228.87m    225.39m    242.82m
       30p      224.02m    221.79m    235.98m
       31p       219.9m    218.73m    230.08m
       32p       216.4m    216.13m    225.11m
       33p       213.4m     213.9m    220.91m
       34p      210.82m    211.99m    217.35m
       35p      208.54m    210.31m    214.25m
       37p      204.87m    207.65m    209.38m
       38p      203.34m    206.55m    207.36m
       40p      200.75m    204.74m    203.99m
       43p      197.82m    202.76m    200.22m
       45p      196.31m    201.78m    198.29m
       48p      194.49m    200.66m    195.93m
       56p      190.96m    198.32m    190.92m
       62p      189.28m    197.66m    188.06m
       68p      188.39m    197.49m    186.23m
       74p      187.84m    197.37m    185.04m
       81p      187.41m    197.26m    184.06m
       89p      187.22m    197.24m    183.53m
       98p      186.57m    196.52m    182.54m
      111p      186.12m    196.74m    181.31m
      128p      186.04m    196.84m    180.93m
      132p      185.97m    196.63m    180.84m
      139p      185.48m    196.14m    180.31m
      152p       185.2m    196.41m    179.49m
      168p      185.19m    196.52m    179.37m
      172p      185.14m    196.31m    179.31m
      178p      184.73m    195.84m    178.93m
      188p      184.43m    196.05m    178.23m
      201p      184.37m    196.16m    177.94m
      208p      184.44m    196.23m    178.06m
      212p       184.4m    196.02m    178.02m
      219p      183.93m    195.55m    177.58m
      233p      183.71m    195.85m    176.87m
      248p      183.76m    195.97m    176.89m
      252p      183.72m    195.76m    176.86m
      258p      183.33m     195.3m    176.52m
      269p      183.08m    195.54m    175.87m
      288p      183.15m    195.73m    175.84m
      292p      183.12m    195.52m    175.83m
      299p      182.67m    195.06m    175.43m
      313p      182.49m    195.37m     174.8m
      328p      182.59m    195.51m     174.9m
      332p      182.56m     195.3m    174.89m
      338p      182.19m    194.85m    174.58m
      350p      181.97m    195.12m    173.97m
      368p      182.08m     195.3m    174.05m
      372p      182.06m     195.1m    174.05m
      378p       181.7m    194.65m    173.76m
      389p      181.48m    194.91m    173.18m
      408p      181.62m    195.12m    173.29m
      412p       181.6m    194.91m    173.29m
      418p      181.25m    194.47m    173.01m
      429p      181.05m    194.74m    172.45m
      448p      181.21m    194.95m    172.59m
      452p      181.19m    194.75m    172.61m
      459p      180.78m     194.3m    172.27m
      473p      180.67m    194.64m    171.75m
      488p      180.83m     194.8m    171.97m
      492p      180.81m    194.59m    171.99m
      498p      180.47m    194.15m    171.72m
      508p      180.28m     194.4m    171.22m
      521p      180.35m    194.56m    171.17m
      529p      180.49m    194.64m    171.43m
      539p      180.08m    194.01m    171.11m
      552p      179.98m    194.35m    170.64m
      568p      180.17m    194.52m    170.89m
      579p      179.77m    193.88m     170.6m
      592p      179.69m    194.23m    170.16m
      608p      179.88m     194.4m    170.42m
      619p      179.49m    193.77m    170.16m
      632p      179.42m    194.11m    169.73m
      648p      179.62m    194.29m    170.01m
      659p      179.24m    193.66m    169.74m
      672p      179.17m    194.01m    169.33m
      688p      179.38m    194.19m    169.62m
      699p      179.01m    193.56m    169.38m
      712p      178.95m    193.91m    168.97m
      728p      179.17m     194.1m    169.28m
      739p       178.8m    193.47m    169.04m
|
[Algorithmic Model]
Executable Linux_gcc_64 soartx_tx.so soartx_tx.ami
[End Algorithmic Model]
|
[End]
