[IBIS Ver]      7.0
[File Name]     ibis_ideal_two_fixtures.ibs
[File Rev]      1.0
[Date]          n/a
[Source]        Test case: the ideal leg of ibis_ideal.ibs with each edge also into 50 ohm to ground, where
                the leg's Thevenin level is 0.35 V lower.
[Notes]         Each leg is a switched current sink under an always-on 50 ohm termination, not a push-pull
                stage. Both V-I tables carry the termination's current, so the sink's switched current is the
                difference of the two tables. No clamp tables are given.
[Disclaimer]    Test data only.
|
[Component]     soartx
[Manufacturer]  soartx
[Package]
| variable      typ       min       max
R_pkg           0         NA        NA
L_pkg           0         NA        NA
C_pkg           0         NA        NA
|
[Pin]   signal_name   model_name
txp     txp           soartx_tx
txn     txn           soartx_tx
vdd     VDD           POWER
vss     VSS           GND
|
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
txp         txn      0      0           NA          NA
|
[Model]         soartx_tx
Model_type      Output
Vmeas = 0.6
Vref = 0.7
Rref = 50
Cref = 0
Rref_diff = 100
Cref_diff = 0
| variable      typ       min       max
C_comp          0f        0f        0f
|
[Voltage Range] 0.70      0.70      0.70
[Temperature Range] 25    85        0
|
[Pulldown]
| voltage       I(typ)    I(min)    I(max)
-0.70           -0.0200   -0.0200   -0.0200
-0.60           -0.0180   -0.0180   -0.0180
-0.50           -0.0160   -0.0160   -0.0160
-0.40           -0.0140   -0.0140   -0.0140
-0.30           -0.0120   -0.0120   -0.0120
-0.20           -0.0100   -0.0100   -0.0100
-0.10           -0.0080   -0.0080   -0.0080
 0.00           -0.0060   -0.0060   -0.0060
 0.10           -0.0040   -0.0040   -0.0040
 0.20           -0.0020   -0.0020   -0.0020
 0.30            0.0000    0.0000    0.0000
 0.40            0.0020    0.0020    0.0020
 0.50            0.0040    0.0040    0.0040
 0.60            0.0060    0.0060    0.0060
 0.70            0.0080    0.0080    0.0080
 0.80            0.0100    0.0100    0.0100
 0.90            0.0120    0.0120    0.0120
 1.00            0.0140    0.0140    0.0140
 1.10            0.0160    0.0160    0.0160
 1.20            0.0180    0.0180    0.0180
 1.30            0.0200    0.0200    0.0200
 1.40            0.0220    0.0220    0.0220
|
[Pullup]
| voltage       I(typ)    I(min)    I(max)
-0.70            0.0140    0.0140    0.0140
-0.60            0.0120    0.0120    0.0120
-0.50            0.0100    0.0100    0.0100
-0.40            0.0080    0.0080    0.0080
-0.30            0.0060    0.0060    0.0060
-0.20            0.0040    0.0040    0.0040
-0.10            0.0020    0.0020    0.0020
 0.00           -0.0000   -0.0000   -0.0000
 0.10           -0.0020   -0.0020   -0.0020
 0.20           -0.0040   -0.0040   -0.0040
 0.30           -0.0060   -0.0060   -0.0060
 0.40           -0.0080   -0.0080   -0.0080
 0.50           -0.0100   -0.0100   -0.0100
 0.60           -0.0120   -0.0120   -0.0120
 0.70           -0.0140   -0.0140   -0.0140
 0.80           -0.0160   -0.0160   -0.0160
 0.90           -0.0180   -0.0180   -0.0180
 1.00           -0.0200   -0.0200   -0.0200
 1.10           -0.0220   -0.0220   -0.0220
 1.20           -0.0240   -0.0240   -0.0240
 1.30           -0.0260   -0.0260   -0.0260
 1.40           -0.0280   -0.0280   -0.0280
|
[Ramp]
| variable      typ             min             max
dV/dt_r         0.12/12p        0.12/12p        0.12/12p
dV/dt_f         0.12/12p        0.12/12p        0.12/12p
R_load = 50
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.7
V_fixture_max = 0.7
| time          V(typ)    V(min)    V(max)
-10p            0.50      0.50      0.50
0p              0.50      0.50      0.50
5p              0.55      0.50      0.60
10p             0.60      0.55      0.70
15p             0.65      0.60      0.70
20p             0.70      0.65      0.70
25p             0.70      0.70      0.70
50p             0.70      0.70      0.70
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time          V(typ)    V(min)    V(max)
-10p            0.15      0.15      0.15
0p              0.15      0.15      0.15
5p              0.20      0.15      0.25
10p             0.25      0.20      0.35
15p             0.30      0.25      0.35
20p             0.35      0.30      0.35
25p             0.35      0.35      0.35
50p             0.35      0.35      0.35
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0.7
V_fixture_min = 0.7
V_fixture_max = 0.7
| time          V(typ)    V(min)    V(max)
-10p            0.70      0.70      0.70
0p              0.70      0.70      0.70
5p              0.65      0.70      0.60
10p             0.60      0.65      0.50
15p             0.55      0.60      0.50
20p             0.50      0.55      0.50
25p             0.50      0.50      0.50
50p             0.50      0.50      0.50
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time          V(typ)    V(min)    V(max)
-10p            0.35      0.35      0.35
0p              0.35      0.35      0.35
5p              0.30      0.35      0.25
10p             0.25      0.30      0.15
15p             0.20      0.25      0.15
20p             0.15      0.20      0.15
25p             0.15      0.15      0.15
50p             0.15      0.15      0.15
|
[Algorithmic Model]
Executable Linux_gcc_64 soartx_tx.so soartx_tx.ami
[End Algorithmic Model]
|
[End]
