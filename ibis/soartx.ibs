| Release copy of make ibis at commit 3b8ad98
[IBIS Ver]      7.0
[File Name]     soartx.ibs
[File Rev]      1.0
[Date]          2026-12-22
[Source]
make ibis (tclsh benches/ibis.tcl, then python -m model.ibis write) at commit
3b8ad98. Generated file; do not edit, regenerate with make ibis.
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
C_comp, which is listed by value: typ 162.28fF (tt), min 155.34fF (ff), max
169.51fF (ss). [C Comp Corner] gives the same values by corner.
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
Vmeas = 0.6005
| variable       typ        min        max
C_comp         162.28f    155.34f    169.51f
|
[C Comp Corner]
| variable       typ        min        max
C_comp         162.28f    169.51f    155.34f
|
[Model Spec]
| variable       typ        min        max
Vmeas           0.6005     0.5870     0.6100
|
[Voltage Range]     0.700  0.665  0.735
[Temperature Range] 25  85  0
|
[Pulldown]
| voltage      I(typ)     I(min)     I(max)
   -0.70      -69.261m   -64.627m   -76.024m
   -0.60      -65.188m   -60.259m   -71.827m
   -0.50       -59.13m   -54.488m    -65.09m
   -0.40      -51.276m   -47.498m   -56.069m
   -0.30      -42.189m   -39.686m   -45.501m
   -0.20      -32.714m   -31.603m   -34.475m
   -0.10      -23.448m   -23.653m   -23.787m
    0.00      -14.889m   -16.134m    -14.12m
    0.10      -8.0797m   -9.6819m   -6.8646m
    0.20      -3.4134m   -4.7351m   -2.5808m
    0.30      -414.21u   -1.0281m   -66.179u
    0.40       1.8802m    1.8416m     1.994m
    0.50       3.9556m    4.3039m    3.8712m
    0.60       5.9759m    6.6295m     5.701m
    0.70       7.9847m    8.9118m     7.523m
    0.80       9.9902m    11.177m    9.3434m
    0.90       11.995m    13.436m    11.163m
    1.00       14.005m    15.696m    12.986m
    1.10       16.026m    17.959m    14.823m
    1.20       18.056m    20.224m    16.676m
    1.30        20.09m    22.489m    18.537m
    1.40       22.124m    24.754m    20.399m
|
[Pullup]
| Vdd - Vpin   I(typ)     I(min)     I(max)
   -0.70       14.127m    15.688m    12.895m
   -0.60       12.093m    13.441m    11.032m
   -0.50       10.059m    11.194m    9.1672m
   -0.40       8.0296m    8.9496m    7.3088m
   -0.30       6.0098m    6.7109m    5.4648m
   -0.20       4.0024m    4.4798m    3.6384m
   -0.10       2.0014m    2.2543m    1.8194m
    0.00       1.0994u    30.152u    953.74n
    0.10      -1.9992m   -2.1939m   -1.8175m
    0.20      -3.9995m    -4.418m   -3.6359m
    0.30      -5.9998m   -6.6423m   -5.4544m
    0.40      -7.9961m   -8.8683m   -7.2725m
    0.50      -10.002m   -11.134m   -9.0913m
    0.60      -12.064m       -14m   -10.917m
    0.70      -15.345m   -18.971m     -13.1m
    0.80      -21.952m    -25.62m   -18.632m
    0.90      -30.275m    -32.85m   -27.785m
    1.00      -38.931m   -40.094m   -37.934m
    1.10      -47.287m   -47.077m   -47.893m
    1.20      -55.152m   -53.719m   -57.373m
    1.30      -62.495m   -59.877m   -66.458m
    1.40       -68.91m   -65.268m    -74.57m
|
[Ramp]
| variable       typ              min              max
dV/dt_r       0.1191/7.377p   0.1121/8.2561p   0.1277/7.4741p
dV/dt_f      0.1192/7.8249p   0.1121/9.2397p   0.1277/7.6861p
R_load = 50
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.7
V_fixture_max = 0.7
| time             V(typ)       V(min)       V(max)
         0      501.58m    494.49m    504.48m
        1p      501.56m    494.45m    504.37m
        2p      501.52m    494.41m    504.27m
        3p      501.47m    494.36m    504.18m
        4p      501.41m    494.32m    504.07m
        5p      501.34m    494.32m    503.96m
        6p      501.28m    494.41m    503.83m
        7p      501.26m    494.68m    503.69m
        8p      501.34m    495.24m    503.56m
        9p      501.59m    496.28m     503.5m
       10p      502.18m    498.12m    503.57m
       11p      503.34m    501.15m    503.91m
       12p      505.47m    505.83m     504.7m
       13p      509.03m    512.63m     506.3m
       14p      514.49m    521.91m    509.21m
       15p      522.27m     533.8m    513.99m
       16p      532.88m    547.98m    521.05m
       17p      546.79m    563.71m    530.63m
       18p      563.96m    579.98m    542.92m
       19p      583.38m    595.77m    558.23m
       20p      603.21m    610.29m    576.72m
       21p      621.55m    623.08m    597.52m
       22p      637.29m    633.98m     618.6m
       23p       650.2m    643.07m    637.72m
       24p      660.55m    650.52m    653.76m
       25p      668.98m    656.71m    667.01m
       26p      675.34m    661.46m    677.07m
       27p      680.43m    665.32m    685.15m
       28p      684.51m    668.44m    691.64m
       29p      687.73m    670.93m    696.78m
       30p      690.27m    672.91m    700.85m
       31p      692.27m    674.48m    704.07m
       32p      693.85m    675.74m    706.61m
       33p       695.1m    676.73m    708.62m
       34p      696.08m    677.53m    710.21m
       35p      696.88m    678.17m    711.51m
       36p      697.47m    678.66m    712.48m
       37p      697.95m    679.06m    713.26m
       38p      698.33m    679.38m    713.89m
       39p      698.64m    679.63m    714.39m
       40p      698.87m    679.84m    714.78m
       41p      699.06m       680m    715.09m
       42p      699.21m    680.13m    715.33m
       43p      699.33m    680.24m    715.53m
       44p      699.43m    680.33m     715.7m
       45p      699.51m     680.4m    715.83m
       46p      699.57m    680.46m    715.94m
       47p      699.62m    680.51m    716.03m
       48p      699.66m    680.55m    716.11m
       49p       699.7m    680.59m    716.18m
       50p      699.73m    680.63m    716.24m
       51p      699.76m    680.66m    716.29m
       52p      699.78m    680.68m    716.33m
       53p      699.79m     680.7m    716.36m
       54p       699.8m    680.71m    716.39m
       55p      699.81m    680.72m    716.42m
       56p      699.82m    680.73m    716.43m
       57p      699.83m    680.74m    716.45m
       58p      699.83m    680.74m    716.46m
       59p      699.84m    680.74m    716.47m
       61p      699.84m    680.73m    716.48m
       63p      699.84m    680.73m    716.48m
       67p      699.85m    680.72m    716.48m
       70p      699.85m    680.71m    716.49m
       73p      699.84m    680.71m    716.48m
       77p      699.84m    680.71m    716.48m
       78p      699.84m    680.71m    716.48m
       79p      699.84m    680.71m    716.47m
       82p      699.83m    680.72m    716.45m
       83p      699.83m    680.72m    716.45m
       84p      699.83m    680.72m    716.45m
       85p      699.83m    680.73m    716.45m
       86p      699.83m    680.73m    716.46m
       87p      699.84m    680.73m    716.47m
       89p      699.84m    680.75m    716.48m
       90p      699.85m    680.76m    716.49m
       92p      699.85m    680.78m     716.5m
       94p      699.86m    680.79m    716.51m
       96p      699.86m    680.79m    716.51m
       97p      699.86m    680.79m    716.52m
       99p      699.86m    680.78m    716.52m
      102p      699.86m    680.76m    716.52m
      105p      699.86m    680.75m    716.51m
      107p      699.86m    680.74m    716.51m
      109p      699.86m    680.73m    716.51m
      111p      699.86m    680.73m    716.51m
      113p      699.85m    680.73m     716.5m
      117p      699.85m    680.72m     716.5m
      118p      699.85m    680.72m     716.5m
      120p      699.84m    680.73m    716.49m
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.7
V_fixture_max = 0.7
| time             V(typ)       V(min)       V(max)
         0      699.89m    680.65m     716.5m
        3p       699.9m    680.72m     716.5m
        4p       699.9m    680.76m    716.48m
        5p      699.92m    680.84m    716.46m
        6p      699.97m    680.95m    716.47m
        7p       700.1m    681.09m    716.52m
        8p      700.33m    681.17m    716.65m
        9p      700.66m    680.93m    716.86m
       10p      701.12m    679.86m    717.15m
       11p      701.73m    677.15m    717.54m
       12p      702.44m    671.92m    718.02m
       13p      702.81m    663.68m     718.6m
       14p      701.38m    652.49m    719.33m
       15p      695.89m    638.95m    720.19m
       16p      684.91m       624m    720.53m
       17p      668.91m    608.61m    718.12m
       18p      649.71m     593.6m    709.96m
       19p      629.43m    579.59m     694.9m
       20p      609.86m    566.93m    674.61m
       21p      592.08m    555.76m    652.01m
       22p      576.57m    546.07m    629.69m
       23p      563.12m    537.63m    608.91m
       24p      552.26m    530.71m    591.23m
       25p      543.18m    524.83m    576.11m
       26p       535.6m    519.85m    563.29m
       27p      529.38m    515.67m    552.61m
       28p      524.27m    512.19m    543.77m
       29p       520.1m    509.28m    536.49m
       30p      516.69m    506.86m    530.53m
       31p      513.92m    504.83m    525.66m
       32p      511.65m    503.14m     521.7m
       33p      509.76m     501.7m    518.41m
       34p      508.27m    500.52m    515.86m
       35p      507.03m    499.53m    513.76m
       36p         506m    498.67m    512.03m
       37p      505.14m    497.95m     510.6m
       38p      504.43m    497.33m    509.42m
       39p      503.82m    496.78m    508.42m
       40p      503.29m     496.3m    507.56m
       41p      502.83m    495.86m    506.81m
       42p      502.41m    495.45m    506.13m
       43p      502.04m    495.08m    505.53m
       44p      501.71m    494.72m    504.97m
       45p       501.4m    494.38m    504.47m
       46p      501.12m    494.04m    504.01m
       47p      500.87m    493.72m    503.59m
       48p      500.64m    493.42m    503.21m
       49p      500.44m    493.16m    502.87m
       50p      500.27m    492.97m    502.56m
       51p      500.12m    492.86m     502.3m
       52p      500.01m    492.83m    502.08m
       53p      499.94m    492.86m    501.89m
       54p      499.91m    492.95m    501.74m
       55p       499.9m    493.07m    501.62m
       56p      499.93m    493.21m    501.54m
       57p      499.96m    493.34m    501.49m
       58p      500.01m    493.48m    501.47m
       59p      500.07m    493.59m    501.47m
       60p      500.12m    493.69m    501.49m
       61p      500.17m    493.77m    501.52m
       62p      500.22m    493.83m    501.55m
       63p      500.26m    493.88m    501.59m
       64p      500.29m    493.91m    501.63m
       66p      500.34m    493.92m    501.71m
       68p      500.37m     493.9m    501.77m
       70p      500.38m    493.86m    501.82m
       73p      500.38m    493.77m    501.86m
       77p      500.34m    493.61m    501.87m
       79p      500.32m    493.51m    501.86m
       80p       500.3m    493.44m    501.84m
       81p      500.26m    493.35m    501.83m
       82p      500.22m    493.26m     501.8m
       83p      500.17m    493.14m    501.77m
       84p      500.12m    493.01m    501.73m
       85p      500.06m    492.86m    501.68m
       86p      499.99m     492.7m    501.62m
       88p      499.86m    492.35m    501.49m
       89p      499.79m     492.2m    501.43m
       90p      499.73m     492.1m    501.37m
       91p      499.69m    492.07m    501.31m
       92p      499.66m    492.11m    501.27m
       93p      499.65m     492.2m    501.23m
       94p      499.66m    492.34m     501.2m
       95p       499.7m    492.51m    501.18m
       97p      499.82m    492.86m    501.18m
       98p       499.9m    493.03m     501.2m
       99p      499.98m    493.19m    501.24m
      100p      500.06m    493.32m    501.28m
      101p      500.14m    493.43m    501.33m
      102p      500.21m    493.52m    501.39m
      103p      500.27m     493.6m    501.46m
      104p      500.32m    493.65m    501.52m
      105p      500.37m    493.69m    501.58m
      107p      500.45m    493.73m     501.7m
      109p       500.5m    493.73m    501.81m
      112p      500.54m     493.7m    501.92m
      115p      500.55m    493.62m       502m
      118p      500.54m    493.52m    502.04m
      120p      500.51m    493.41m    502.06m
      121p      500.48m    493.33m    502.05m
|
[Algorithmic Model]
Executable Linux_gcc_64 soartx_tx.so soartx_tx.ami
[End Algorithmic Model]
|
[End]
