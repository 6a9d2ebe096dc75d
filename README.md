# soartx

soartx is a 25 Gb/s NRZ current-mode transmitter slice on the ASAP7 predictive 7 nm kit, the host-facing
output of an optical module's retimer. It takes a 32-bit word at 781.25 MHz, serialises it 16:4 in CMOS and
4:2 in CML, retimes it into three FFE taps and drives a 100 ohm pair from three binary-weighted
current-steering banks of 250 uA units (pre 3, main 31, post 15, 32 units enabled). It runs from
0.7 V +-5 % over 0 to 85 C junction. The design is pre-layout, on the kit's predictive models.

```
word[31:0] -> gearbox -16-> ser16to4 -4-> ser4to2 -e,o-> tap_align -> 3 x seldrv -> banks -> txp/txn -> channel -> far end
781.25 MHz    (RTL)  1.5625G  (CMOS)  6.25G (CML,CK6)  12.5G (CK12)  (CK12 via DCC)  3/31/15   150 fF     14 dB      150 fF
                                                                                      x 250 uA  50 ohm     stripline  50 ohm
                                                                  duty detector on the pads -> det_out -> DCC loop (RTL)
```

Leaf blocks are hand-written SPICE subcircuits in `cells/`, the levels above them in `blocks/`, the benches
in `benches/`, the logic in `rtl/` (SystemVerilog), the channel model, lane model, budget and duty model
in `model/` (Python with numpy and scikit-rf), the waveform and report readers in `measure/`, the generated
channel ladders and their Touchstone copies in `channel/`, the AMI library's source in `ami/` and the
release copy of the IBIS-AMI model in `ibis/`. `doc/datasheet.rst` is the datasheet, `doc/conventions.rst`
gives the netlist conventions and ports, `doc/design_review.rst` the review of the plan, and
`doc/design_notes.rst` each design failure with its fix.

## Set-up and use

The project needs the machine's ngspice (with OSDI), Icarus Verilog, Yosys (with read_slang built in), Tcl,
OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the ASAP7 kit under `$PDK_ROOT`, and the
sign-off tool `signoff`. The Python packages (numpy, scipy,
scikit-rf, matplotlib, pytest, pyibis-ami and cocotb) come from PyPI into `build/venv`, which the Makefile
builds. Package versions are pinned in `requirements.txt`. `make pybert` alone also needs PyBERT, which pins an
older scikit-rf, so it gets `build/pybert/venv` from `requirements-pybert.txt`.

| command | what it does |
|---|---|
| `make check` | builds the Python environment, the gearbox netlist and the AMI library, regenerates the channel and compares it with the committed one, runs the unit tests, `make ami-check` and `make ibis`, then `signoff run signoff/soartx.toml` (the test command that CI runs) |
| `make lane CORNER=tt` | the transistor lane at one corner (tt, ss or ff): the model bench chooses the taps and writes the worst-case sequences, the logic trains the DCC on the model at +3 ps, then the 32-bit word goes through the synthesised gearbox, the slice, the pads and the 14 dB channel into the far-end bench model, and the bits are compared. It runs at normal wire load only (`--at wire_scale=1.0`), because `--corner` would otherwise move the doubled-wire point of the wire-load row from ss to the corner asked for; `make wireload` runs that study. It exits with signoff's own status: 0 when every run ended and every row of the bench is met, otherwise non-zero with one line that points at signoff's row lines, its table (`build/signoff/soartx.sim.lane/spec/table.md`) and the run logs. Beside the transistor lane it runs this corner's IBIS benches, writes a one-corner `soartx.ibs` and `soartx_tx.ami` in its run folder, and compares the eye of a transmitter built from the parsed `.ibs` and the AMI library at the lane's taps, on the lane's channel ladder with GetWave at the lane's own even/odd UI difference, with the transistor eye |
| `make budget TAPS=-2,24,-6 CORNER=ss` | runs the corner's block benches, then peak-distortion analysis, the voltage and timing budget, the worst-case eye and the two worst-case bit sequences for those taps. Without TAPS it chooses the taps as the model bench does: the best worst-case eye of the 64 legal settings, where a near-tie goes to the lane model's eye on the model bench's PRBS7 bits (`doc/design_notes.rst`, Tap choice near a tie), and it prints the candidates with both eyes ahead of the table. A negative pre is written as in the example. It ends with the budget as a table: each term in mV and UI, the eye left and its margin to the specification's 40 mVppd and 0.35 UI |
| `make energy CORNER=tt` | the lane deck at one corner with a 0 V sense in series with the supply of every slice block, the gearbox and the bias reference, at the lane's taps, codes and bits. The transient stops once the 127 PRBS7 bits have reached the far end. It prints each block's mean supply current, power and energy per bit over the lane's window of compared bits, their sum and the lane's own ground-current figure, and writes the table to `energy.md` in its folder (`build/energy/CORNER`, or ENERGY_FOLDER). About 11.5 CPU minutes at tt (`runs/energy_tt.txt`) |
| `make logic` | the logic bench (cocotb on the RTL in Icarus around the duty model) and the Icarus reset test |
| `make gearbox` | synthesises `rtl/gearbox.sv` onto the kit's cells with Yosys and writes `build/gearbox/gearbox.sp` |
| `make flow` | the stock OpenROAD flow on the logic (`flow/flow.tcl`, top `soartx_logic` with the gearbox), routed and timed at the kit's slow and fast libraries with a 5 % derate; it prints the slacks, the worst setup and hold path at each corner, route violations, derate and its CPU time (about 10 CPU minutes on 2 cores, `runs/flow.txt`) |
| `make dcc-sweep` | all 128 DCC codes at ss, tt and ff (about 25 minutes a corner on one thread), checked by `benches/blocks/dcc_sweep.awk` for range, step, monotonicity, swing, settling and duty gain and recorded in `runs/dcc.txt`. `DCC_CORNERS=ff` runs one corner, so corners can run side by side |
| `make lane17 CORNER=ss` | the same lane over the 17 dB channel, with the budget's taps for that line and without the doubled-wire point. It prints the taps, the bits sent and compared, the bit errors, the eye and the lane model's eye on the same bits, and exits 0 when the lane ran, sent no wrong bit and the model was compared |
| `make wireload` | the wire-load study: the lane, duty, model, launch and return-loss benches at tt, ss and ff with every wire load doubled and at normal load, and the boundary timing bench (`benches/timing.tcl`) at ss and ff, then a report of each row's figure at both loads, its move and its margin to the limit, with the boundary margins, in `runs/wireload.txt`. CORNERS, WIRE_SCALE (2) and JOBS (the core count, a duty job takes three) may be set. About 7 CPU hours and 100 minutes on 8 cores. It exits 0 only when every job ended with signoff's exit status 0 and every boundary is within its budget. Otherwise it lists each failure under FAILURES and on stderr, naming the bench, corner, load and row (or the run that timed out or crashed), and exits 1 |
| `make ibis` | the IBIS-AMI model: the driver and IBIS benches at tt, ss and ff side by side (V-I, C_comp and each edge into 50 ohm to 0.7 V and into 50 ohm to ground, with all 32 units steered together, about 2.3 CPU minutes a corner), then `soartx.ibs` (typ tt, min ss, max ff) and `soartx_tx.ami` in `build/ibis/` beside the library, parsed back with pyibis-ami, each edge's two V-t tables held to the pull tables on their fixtures' load lines, and a release copy of both in `ibis/` that names the commit. About 2.5 minutes and 7 CPU minutes. `IBIS_JOBS` sets how many corners run at once |
| `make ami` | builds the AMI Tx library `build/ami/soartx_tx.so` from `ami/soartx_tx.cpp` with g++ |
| `make ami-check` | builds the AMI library again with the address and undefined-behaviour sanitisers into `build/ami-check/` (not the release build), runs a C++ driver of good and bad calls on it with leak detection, then the AMI unit tests (`tests/test_ami_library.py`, `tests/test_ami_tx.py`) on the same build with the ASan runtime preloaded into Python. Leak detection is off in the Python part, because CPython's own allocations at exit would be reported as leaks that are not the library's, so the driver is the leak check. The bad calls include non-finite results, tap strings off the list, a null memory-handle pointer and the three settings whose main is smaller than pre plus post, which Init runs with a message. It fails on any sanitiser report. About 30 seconds and 30 CPU seconds |
| `make pybert CORNER=tt` | the release IBIS-AMI model (`ibis/` with the library of `make ami`, or the folder that `PYBERT_RELEASE` names, such as `build/ibis` after `make ibis`) in PyBERT 11.2, headless, over `channel/channel14.s4p` at one corner: `tx_taps` and the transistor eye come from `runs/lane_ci.txt` (the lane eyes of the CI run that the record names), vod is the sink current times R_leg from the corner's pull tables, the Rx is 100 ohm with 150 fF a leg and no CTLE or DFE, PRBS7. PyBERT loads a copy of the model whose typ C_comp is twice the pad's, because PyBERT halves C_comp twice, and the bench stops unless PyBERT's source capacitance equals the pad's. At ss and ff the copy holds that corner alone (C_comp from [C Comp Corner], Vmeas from [Model Spec], the corner's Format Corner inputs), because PyBERT reads the typ column alone. It checks the AMI inputs that PyBERT sent and prints PyBERT's far-end eye by the lane's own measurement beside the transistor eye and the error. It exits 0 when PyBERT ran, the eye was measured and it lies within 10 % of the transistor eye, and 1 with a message otherwise, a miss of the 10 % aim included. The first run installs PyBERT into `build/pybert/venv`, and each run after it takes about 5 s and 8 to 10 CPU s. Qt runs offscreen and needs the Debian packages libegl1, libgl1, libglx0, libglvnd0, libx11-6, libxcb1, libfontconfig1, libfreetype6, libglib2.0-0t64, libxkbcommon0 and libdbus-1-3, and the target names any that are missing. CI does not run it |

Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. `SIGNOFF OPEN` means that everything that
failed stands on `signoff/pending`, which CI prints.

## Results

Every figure is from transistors on the schematic netlists with estimated wire loads, unless it says model.
The lane, model, launch, return-loss, logic, duty and flow figures and the IBIS bench come from the whole
`signoff run signoff/soartx.toml` that `.ci/run` made in a fresh clone of commit 0d7ab3d with an empty HOME
(the CI run), except where a row names another run. The PyBERT row is `make pybert` on the release copy that
`make ibis` wrote in the same CI run. The lane sends a 128-bit lead-in, the 127 bits of PRBS7 and the
budget's two worst-case sequences through the gearbox, and compares the 127 PRBS7 bits at the far-end pads.
No rate is claimed from these runs: 127 bits in a noiseless transient prove no low error rate.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| taps pre/main/post, chosen by the budget | 1/21/10 | 1/21/10 | 1/21/10 | | model |
| DCC code / detector trim, found by the logic on the model at +3 ps | -23 / 0 | -22 / 0 | -26 / 0 | | model |
| CK12 high minus low at the slice pins | 6.000 ps | 6.000 ps | 6.000 ps | 6 ps set | ngspice |
| bit errors on 127 PRBS7 bits | 0 | 0 | 0 | 0 | transistors |
| eye height at the far-end pads | 84.57 mVppd | 77.82 mVppd | 90.55 mVppd | 40 mVppd at ss | transistors |
| eye width at 0 V differential | 0.853 UI | 0.845 UI | 0.845 UI | 0.35 UI at ss | transistors |
| energy, slice and gearbox ground current times VDD | 0.763 pJ/bit | 0.736 pJ/bit | 0.790 pJ/bit | 2.2 pJ/bit at tt | transistors |
| latency, word to far-end pads | 66 UI | 50 UI | 66 UI | | transistors |
| first far-end bit matching the sent stream / bits matching before the window | 62 / 66 | 94 / 34 | 62 / 66 | 16 at least | transistors |
| transistor eye on the budget's worst-case sequences, 0 errors | 70.63 mVppd | 65.40 mVppd | 74.31 mVppd | | transistors |
| budget worst-case eye / error against the transistor eye | 68.24 mVppd / 3.39 % | 63.47 mVppd / 2.96 % | 72.14 mVppd / 2.92 % | 20 % | model |
| lane model eye on the same PRBS7 bits / error | 85.68 mVppd / 1.32 % | 79.06 mVppd / 1.60 % | 90.77 mVppd / 0.25 % | 10 % | model |
| IBIS-AMI eye (pyibis-ami, the lane's one-corner `.ibs` and the AMI library on the lane's ladder, GetWave at the lane's own even/odd UI difference) / error against the transistor eye | 85.15 mVppd / 0.69 % | 78.73 mVppd / 1.17 % | 91.62 mVppd / 1.18 % | 20 % (5 % aim) | model |
| the same with Init only (no duty error) | 85.19 mVppd | 78.86 mVppd | 91.63 mVppd | | model |
| PyBERT 11.2 eye on the release copy of the CI run, with the datasheet's C_comp entry (`make pybert` on d84e58e, `runs/pybert_*.txt`) / error against the transistor eye | 88.38 mVppd / +4.51 % | 82.16 mVppd / +5.57 % | 93.47 mVppd / +3.23 % | 10 % aim | model |
| errors and warnings of pyibis-ami's IBIS parser on the lane's `.ibs` | 0 | 0 | 0 | 0 | model |
| IBIS bench: C_comp / sink at Vpin = Vdd / R_leg / 20-80 % rise and fall into 50 ohm to 0.7 V | 167.8 fF / 8.123 mA / 49.99 ohm / 7.57, 6.76 ps | 174.4 fF / 7.940 mA / 44.99 ohm / 8.13, 7.60 ps | 161.2 fF / 8.448 mA / 54.99 ohm / 7.72, 6.88 ps | | transistors |
| IBIS bench, second fixture (50 ohm to ground): high / low level at the end of each edge / 20-80 % rise and fall | 0.350 / 0.178 V / 7.89, 13.26 ps | 0.350 / 0.194 V / 8.35, 11.52 ps | 0.350 / 0.168 V / 8.15, 17.38 ps | | transistors |
| model bench eye height / width | 85.70 mVppd / 0.870 UI | 79.08 mVppd / 0.877 UI | 91.20 mVppd / 0.863 UI | 40 mVppd, 0.35 UI at ss | model |
| launch swing, FFE off | 391.4 mVppd | 362.0 (res_scale 0.9) / 397.4 (1.1) mVppd | 425.4 mVppd | 320 mVppd at ss | transistors |
| de-emphasis, main 21 post 11 | 9.80 dB | 9.86 / 9.76 dB | 9.62 dB | 9 dB | transistors |
| return loss, least from 0.1 to 12.5 GHz | 9.64 dB | 9.76 dB | 9.35 dB | 7 dB | transistors |
| even/odd UI difference after trim, six seeds, +-3 ps, read on PRBS7 data over two periods at the run taps with 50 ohm per leg on the pads, worst / runs ending in dcc_fail | 0.320 ps / 0 | 0.490 ps / 0 | 0.488 ps / 0 | 1 ps | transistors, loop on the model |
| logic bench cases / failures / unknown outputs after reset | 17 / 0 / 0 | | | 8 cases, 0, 0 | RTL in Icarus, model |
| routed logic: setup / hold slack at the kit's slow corner, 5 % derate | 18.98 / 32.52 ps | | | 0 ps | OpenROAD flow |
| routed logic: setup / hold slack at the kit's fast corner, 5 % derate | 130.68 / 10.08 ps | | | 0 ps | OpenROAD flow |
| routed logic: detailed-route violations / derate read back | 0 / 5.00 % | | | 0 / 5 % | OpenROAD flow |
| eye height / width with every wire load doubled, 0 errors (stretch; ff from `signoff sim` on a5cdc3b with the driver cells before the cascode was taken out, `runs/wireload_ff.txt`) | | 76.91 mVppd / 0.828 UI | 87.90 mVppd / 0.812 UI | 40 mVppd at ss | transistors |
| 17 dB eye at 1e-12, estimate with 0.4 ps rms jitter and the duty residual, taps 2/19/11 (stretch) | 52.46 mVppd / 0.655 UI | 47.65 mVppd / 0.658 UI | 55.03 mVppd / 0.652 UI | 20 mVppd | model |
| 28 Gb/s eye height / width over 14 dB, taps 2/20/10 (stretch) | 72.13 mVppd / 0.837 UI | 66.43 mVppd / 0.844 UI | 76.71 mVppd / 0.835 UI | 40 mVppd, 0.35 UI | model |
| lane over 17 dB: bit errors on 127 PRBS7 bits / eye / model error (`runs/lane_17db.txt`, commit 1e28495, driver cells of that commit) | | 0 / 50.39 mVppd, 0.773 UI / 6.1 % | | | transistors |

The budget now chooses 1/21/10 at every corner. On the new banks it has the best worst-case eye at every
corner, with 0/21/11 inside the 1.3 mV band (0.85, 1.17 and 1.09 mV below it at tt, ss and ff), and it
also has the larger lane model eye on the PRBS7 bits (by 2.97, 3.98 and 2.84 mV), which decides within the
band (`doc/design_notes.rst`, Tap choice near a tie). In the CI run of cf57656 tt had taken 0/21/11 and
read 81.08 mVppd on transistors.

At ss the driver tail now stays in saturation at rest and through every edge, with no cascode and a
24-fin switch (`runs/driver_headroom.txt`, `doc/design_notes.rst`, Driver headroom at ss). The ss eye is
77.82 mVppd against 81.76 for an ideal Norton driver at the same taps, with the line at rest and the same
eye measure, so 95.2 % of the ideal, against 94.9 % (73.71 against 77.64 at 0/21/11) before. The aim was
98 %. The rows that the new banks could move, before (CI run of 27a1be0, cascoded tail) and after (this
CI run):

| row | corner | before | after | limit |
|---|---|---|---|---|
| launch swing, FFE off | ss, res_scale 0.9 / 1.1 | 363.8 / 402.2 mVppd | 362.0 / 397.4 mVppd | 320 mVppd |
| de-emphasis, main 21 post 11 | tt / ss (0.9, 1.1) / ff | 9.71 / 9.64, 9.51 / 9.55 dB | 9.80 / 9.86, 9.76 / 9.62 dB | 9 dB |
| return loss, least | tt / ss / ff | 10.08 / 10.04 / 9.97 dB | 9.64 / 9.76 / 9.35 dB | 7 dB |
| even/odd UI difference after trim, worst | tt / ss / ff | 0.431 / 0.486 / 0.472 ps | 0.320 / 0.490 / 0.488 ps | 1 ps |
| energy | tt | 0.751 pJ/bit | 0.763 pJ/bit | 2.2 pJ/bit |
| eye height at the far-end pads | ss | 73.71 mVppd (0/21/11) | 77.82 mVppd (1/21/10) | 40 mVppd |

The routed logic (2,576 cells, 312.7 um2 on a 34 um square die, 105 hold buffers,
`doc/plots/flow_routed.png`) is the stock OpenROAD flow on `soartx_logic` with the gearbox, timed again in
openroad on the final database against `flow/constraint.sdc` with the platform's slow (0.63 V, 100 C) and
fast (0.77 V, 25 C) libraries. Its rows in the CI run equal, to the last printed digit, those of `signoff
sim signoff/soartx.toml flow` on commit 221100e (`runs/flow.txt`, with the worst setup and hold path at each
corner). The word clock has its late lag as source latency and the early lag as hold uncertainty on the
crossing, so the word-clock port budgets no longer lose the 30 ps early-to-late spread, which had bought
most of the 302 hold buffers of the run before (`runs/wck_lag.txt`, `doc/design_notes.rst`, Word-clock
spread at the ports). The flow's fault is now detailed routing cut short, which leaves 23 route
violations; the earlier fault, the fast corner given the slow libraries, missed fast hold by only 0.76 ps
at two word inputs once the spread was gone. The lane over 17 dB ran on commit
1e28495, before the ser4, DCC and driver changes, and was not run again.

In the launch bench of the CI run the reference pin sits at 45.4 mV (tt), 59.7 mV (ss) and 37.3 mV (ff)
with 98.8 to 99.3 uA into it. Records of the runs made while the
parts were built stand in `runs/lane_*.txt`, `runs/model_*.txt`, `runs/budget_*.txt`,
`runs/launch_signoff.txt`, `runs/rl_signoff.txt` and `runs/duty_tt.txt`, and the run-time studies in
`runs/lane_runtime.txt`, `runs/duty_runtime.txt`, `runs/lane_gearbox_noreset.txt` and
`runs/budget_sequence_length.txt`.

Block figures come from the block benches in `benches/blocks` and stand in `runs/`:

| figure | value | limit or plan | run |
|---|---|---|---|
| channel loss at 12.5 GHz (ngspice .ac of the ladder) | 13.98 dB | 14 +-0.3 dB | `runs/channel.txt` |
| DCC range / mean step over all 128 codes | +-20.87 ps ss, +-21.65 tt, +-20.20 ff / 0.329, 0.341, 0.318 ps, monotonic (steps 0.287 to 0.432 ps) | +-20 ps / 0.35 ps or finer | `runs/dcc.txt` |
| DCC output settled at code 0, share of its settled swing within a half period | 97.5 % ss, 97.4 % tt, 93.4 % ff | 90 % | `runs/dcc.txt` |
| duty gain, pins' high minus low to the CK12 tree output | 1.07 ss, 1.13 tt, 1.22 ff (1.43, 1.68, 1.97 with the previous cell in the same deck) | | `runs/dcc.txt` |
| CK12 tree swing, least over all codes | 0.354 V ss, 0.367 V tt, 0.360 V ff | 0.30 V | `runs/dcc.txt` |
| cml_dcc current at tt | 1.03 mA (core 0.28, buffer 0.63, DAC 0.10) | 0.8 mA planned | `runs/dcc.txt` |
| word clock start after the reference ramp | 4.49 CK1 periods tt, 5.53 ss | 8 | `runs/startup_r3.txt` |
| main pre-driver edge tau, into the 24-fin switches | 6.65 ps tt, 6.68 ps ff, 7.09 ps ss | 7 ps tt, 9 ps ff | `runs/driver_headroom.txt` |
| gearbox to ser4 setup / hold | 295.9 / 346.7 ps ss, 316.0 / 324.4 ps ff | 100 ps setup | `runs/lane_gearbox_ser4.txt` |
| crossed corners (slow and cold, fast and hot at 0.665 V, passives against transistors) | see the files | | `runs/crossed_*.txt` |

Run time in the CI run, on 8 cores with nothing else on the machine: the whole `.ci/run` took 48.2 minutes
of wall time and 305.4 CPU minutes (18,138 s user, 185 s system, from `/usr/bin/time` around it), of which
the spec check took 36.2 minutes and the four faults 7.5. The lane transients took 1,507 s (tt), 1,446 s
(ss), 1,519 s (ff) and 1,613 s (ss, wire_scale 2) of CPU in ngspice for 544, 544, 512 and 544 sent bits,
2.7 to 3.0 CPU seconds a sent bit, and the IBIS bench beside each lane, now with its second fixture, 60 to
78 CPU seconds. The duty bench took 45.8 to 48.6 CPU minutes a corner and the flow 12.4 CPU minutes on 7.8
minutes of wall time. The lane and duty decks are those of the CI run of f53aff7 and gave the same figures,
where the same transients took 1,025 to 1,100 s and the duty bench 28.8 to 30.5 CPU minutes. `make lane
CORNER=ss` alone on the machine after this CI run took 1,154 s for the same ss transient (1,294 CPU s for
the target), so the machine itself ran about 10 % slower than in that run, and a full load cost another 25 %.
Signoff runs the benches and corners
side by side, so the total CPU and the lanes set the length of a whole run. Since commit a5cdc3b the lane
deck loads its bench supply, and the ff lane with normal wires then took 56,181 Newton iterations and 1
rejected point, against 77,688 and 179 for the same deck without the load (`runs/wireload_ff.txt`).

In the CI run of commit f4790b2 the fault check failed on one item: with the post bank's polarity patched in, the launch deck
at tt found no operating point, so the row gave no value there instead of a miss. The launch bench now
runs a deck that finds no operating point once more with 1 Tohm from every node to ground, as the duty
bench does. With the patch the tt deck then converges and reads -10.00 dB, and without it the bench
needs no shunt and gives the figures above (runs of `signoff sim ... launch --corner tt` on the fixed
bench).

![Channel loss](doc/plots/channel_loss.png)

![Far-end eye at tt](doc/plots/eye_tt.png)

The eye is the far-end differential over the 127 compared PRBS7 bits of the tt lane of the first lane
commit, with taps 3/21/8 and DCC code 0.

![Budget at ss](doc/plots/budget_ss.png)

![Routed logic](doc/plots/flow_routed.png)

The routed logic is the flow's own final routing picture from the flow bench of the CI run, reduced by
`flow/flow.tcl`.

## Margins

### Wire load

On this kit nothing analog is drawn, so the layout step of the slice is the wire-load study: `make wireload`
runs every bench that judges a binding row, and the boundary timing bench, with every estimated wire load
doubled (wire_scale 2) and at normal load, and reports each row's move and its margin to the limit. The
figures below are from its run on commit 65e799e (`runs/wireload.txt`, 100 minutes on 8 cores). Two of
its 34 jobs gave no figures, both at ff with doubled wires: the lane did not finish within signoff's 75
minutes, and the duty bench stopped on a verifying transient that found no operating point, also when run
again with the bench's 1 Tohm fallback of commit 8a7a686 (`runs/wireload_reruns.txt`). Both were measured
later, the duty bench on the settling DCC stage and the lane with a load on its bench supply (below).

| row | corner | wire_scale 1 | wire_scale 2 | move | margin at 2 | limit |
|---|---|---|---|---|---|---|
| bit errors on 127 PRBS7 bits | tt, ss, ff | 0, 0, 0 | 0, 0, 0 (ff on a5cdc3b) | | | 0 |
| eye height at the far-end pads | ss | 72.20 mVppd | 68.21 mVppd | -3.99 | 28.21 | 40 mVppd |
| eye width | ss | 0.811 UI | 0.793 UI | -0.017 | 0.443 | 0.35 UI |
| launch swing, FFE off, res_scale 0.9 | ss | 364.3 mVppd | 364.5 mVppd | +0.2 | 44.5 | 320 mVppd |
| return loss, least | ff | 9.97 dB | 9.78 dB | -0.20 | 2.78 | 7 dB |
| de-emphasis | ff | 9.55 dB | 9.54 dB | -0.02 | 0.54 | 9 dB |
| even/odd UI difference after trim, worst of six seeds | ss | 0.866 ps | 1.086 ps | +0.220 | -0.086 | 1 ps |
| same | tt, ff | 0.555, 0.435 ps | 0.657 ps, not measured | | | 1 ps |
| energy | tt | 0.730 pJ/bit | 0.732 pJ/bit | +0.002 | 1.468 | 2.2 pJ/bit |
| lane model against the transistor eye | ss | 1.61 % | 6.30 % | +4.69 | 3.70 | 10 % |
| budget against the transistor eye | tt | 1.35 % | 10.05 % | +8.70 | 9.95 | 20 % |
| model eye height (model) | ss | 73.37 mVppd | 72.51 mVppd | -0.86 | 32.51 | 40 mVppd |

The boundaries of the plan's timing table, from the boundary bench (`benches/timing.tcl`, the clock tree,
ser16to4, ser4to2, tap_align and the three seldrv cells on seven random words, and the synthesised gearbox
into ser16to4), all within budget at both loads:

| boundary | budget | ss, 1 | ss, 2 | ff, 1 | ff, 2 |
|---|---|---|---|---|---|
| gearbox to ser4 setup | 100 ps | 300.1 ps | 297.2 ps | 318.3 ps | 318.6 ps |
| ser4 to 4:2 setup | 40 ps | 82.2 ps | 52.5 ps | 112.0 ps | 99.3 ps |
| ser4 to 4:2 hold | 20 ps | 76.9 ps | 102.3 ps | 47.3 ps | 60.0 ps |
| 4:2 to tap latches, sample from the bit centre | +-20 ps | -6.7 ps | -8.2 ps | -10.1 ps | -11.9 ps |
| tap latches to selectors, least quiet time in the selected half | 0 ps | 4.9 ps | 4.8 ps | 6.9 ps | 7.0 ps |
| loaded words wrong / 4:2 captures missed | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |

With doubled wires the lane at ss first sent a wrong bit whenever a first 4:2 latch missed its setup
(18.1 ps). A faster CK6 converter, an lvt ser4 clock chain and a wider output path bring the setup to
52.5 ps (`runs/timing_boundaries.txt`, `doc/design_notes.rst`).

The study above ran on the previous DCC stage. The duty row there was missed at ss with doubled wires
(1.086 ps, seed 6 at +3 ps), and the CK12 path multiplied the clock duty error by 1.4 to 2 on its way to
the tree. With the settling DCC stage and the duty model taken at the run's clock error, the duty bench was
run again with doubled wires (`runs/duty_wireload.txt`, tree of commit 506795d, outside CI): 0.523 ps at
ss with no dcc_fail, and 0.506 ps with no dcc_fail at ff. The boundary chain with the new DCC delays gives 51.4 ps of
ser4 to 4:2 setup at ss with doubled wires and 46.8 ps of hold at ff (`runs/dcc.txt`). The lane at ss with
doubled wires is in the CI run (71.73 mVppd), and its IBIS-AMI eye, from IBIS tables taken with the doubled wires, is 4.15 % off
the transistor eye). The other rows of the table were not run again with doubled
wires.

The lane at ff with doubled wires never ended in four attempts. Its transient stalled at 18.563 ns, where
every step above a few fs failed Newton's convergence test on one unknown, the current of the bench
supply vbench. Between word changes that source fed only the bench buffers' leakage (0.25 nA), which
Newton had to settle to 1.25 pA, and the largest step that converged kept shrinking. No node of the
slice rings there. The lane deck now loads the bench supply with 1 kohm, which moves no node and no
energy figure, and the transient runs with no Newton failure (`runs/wireload_ff.txt`).
`signoff sim signoff/soartx.toml lane --corner ff --at wire_scale=2` on commit a5cdc3b met every row of
the bench:

| figure | ff, wire_scale 1 (CI run) | ff, wire_scale 2 | limit |
|---|---|---|---|
| taps / DCC code | 1/21/10, -24 | 0/21/11, -23 | |
| bit errors on 127 PRBS7 bits / on the worst-case sequences | 0 / 0 | 0 / 0 | 0 |
| eye height / width at the far-end pads | 91.46 mVppd / 0.836 UI | 87.90 mVppd / 0.812 UI | 40 mVppd, 0.35 UI |
| latency | 66 UI | 66 UI | |
| energy | 0.776 pJ/bit | 0.778 pJ/bit | 2.2 pJ/bit |
| lane model / budget / IBIS-AMI against the transistor eye | 2.01 / 2.57 / 0.22 % | 1.83 / 3.56 / 2.12 % | 10 / 20 / 20 % |
| transient | 2,190 s | 2,177 s, 56,245 iterations, 1 rejected point | |

The taps differ because the model bench chooses them at each load. `make wireload` was not run again.

### Stretch cases

The stretch rows are model figures and gate nothing. Over the 17 dB channel the model bench takes the
budget's best taps for that line (2/19/11 at every corner) and estimates the eye at 1e-12 from the lane
model on the PRBS7 bits, with 0.4 ps rms Gaussian random jitter (7.03 sigma at 1e-12) and the even/odd UI
residual that the duty bench measured (+0.431, +0.486 and -0.472 ps at tt, ss and ff, in the CI run of
commit ab4af0d, read from `model/duty_residual.txt`), with the worse of its two signs. It assumes no voltage noise, because the model adds none and
ngspice's devices are silent in transient. The transistor lane over 17 dB at ss (`make lane17 CORNER=ss`,
`runs/lane_17db.txt`, on 1e28495 with the channel choice and before the ser4 change) sent 576 bits and
compared 127 PRBS7 bits with no error, with an eye of 50.39 mVppd and 0.773 UI, where the lane model gives
53.48 mVppd on the same bits (6.1 % high). The estimate at 1e-12 carries the same model, so it may read
high by a similar share.

![Bathtub over 17 dB at ss](doc/plots/bathtub_17db.png)

The bathtub is the lane model's bit error ratio against sampling phase over 17 dB at ss, taps 2/19/11,
with the jitter and residual above, made by `python -m model.bathtub` from the blocks of the model bench
at ss on commit 1e28495 with the 17 dB changes (`runs/stretch_17db.txt`). Its eye width at 1e-12 is
0.659 UI.

At 28 Gb/s (UI 35.7 ps) the model bench runs the driver bench again with CK12 at 14 GHz, takes the
budget's best taps for that rate (1/20/11) and gives the lane model's eye on the same PRBS7 bits over the
14 dB channel. The tap latches, selectors and tap_align work at 14 GHz at every corner with their delays
unchanged and swings 1 to 3.6 % lower (0.304 V latch swing at ss). The rest of the slice was checked by
arithmetic and block runs only (`runs/rate_28g.txt`): the CK12 path multiplies a clock duty error by 4.5 at
ff while the DCC reaches +19.8 ps, so the DCC range would likely fall short there, and the ser4 to 4:2
boundary loses the 17.1 ps of the shorter CK6 period. No transistor lane was run at 28 Gb/s.

## Status

The CI run of commit 0d7ab3d (`bash .ci/run` in a fresh clone with an empty HOME and nothing else on the
machine) ended `SIGNOFF OPEN` with exit status 0: 1,134 unit tests passed with 1 listed miss, `make
ami-check` passed (its driver with no sanitiser report, 261 tests with 1 listed miss), `make ibis` passed (0
parser messages, both V-t fixtures of every edge within 5 mV of the pull tables on their load lines), the
lock passed, the spec check passed 28 of 44 items and the faults 4 of 4. Every binding row of the
specification is met at the corners it names, the IBIS-AMI rows included. Every figure in the table above
from the lane, model, launch, return-loss and duty benches equals that of the CI run of f53aff7 to the last
printed digit, except the IBIS-AMI comparison, which moved by up to 0.47 mV with the longer V-t tables.
The 16 items that failed are the rows of the 2:1 tap mode, which has no benches yet and stands on
`signoff/pending`. The commits after 0d7ab3d change documents and run records, and commit the release copy
of the IBIS-AMI model that `make ibis` wrote in that run and the `make pybert` records on it. No `--release`
run was made, because rows of the mode are open.

`signoff/pending` holds, besides the mode's rows, the project's own items: the lane's run time
(`review_lane_run_time`, out of reach after the recorded attempts), the IBIS golden parser and the ss eye
against an ideal driver (`review_ss_eye_ideal`). The findings of the review of the IBIS-AMI trust landing
are closed, each with its fix and its test or run in `doc/design_review.rst`. The open points:

- The lane takes 2.1 CPU seconds a sent bit with the gearbox when it runs alone and 2.7 to 3.0 in a whole
  CI run, against the plan's one, and a whole CI run took 48.2 minutes (34.8 on the same decks in the run
  of f53aff7) against the plan's 30. Gear at 2.5 and 3 ps stops at ff at word-clock edges
  inside the gearbox flops, and shorter worst-case sequences would bend the budget comparison (Run time
  and Lane cost in `doc/design_notes.rst`).
- The ss eye is 95.2 % of an ideal Norton driver at the same taps, against the aim of 98 %. The units carry
  246.5, 250.5 and 258.4 uA at ss, tt and ff, and each edge still takes about 11 % of a unit's current for
  its length (`runs/driver_headroom.txt`).
- The settling DCC stage draws 1.03 mA at tt against the plan's 0.8 mA, in both the CK12 and the CK6
  path, and its steps grow to 0.41 to 0.43 ps at the end codes (0.18 ps of quantisation within codes -40
  to 40).
- `make wireload` was not run again on the settling DCC stage or the new driver banks, and the ff lane
  with doubled wires last ran on commit a5cdc3b with the cascoded tail (`runs/wireload_ff.txt`). The ss
  lane with doubled wires is in the CI run.
- The 28 Gb/s notes on the DCC range (Stretch cases) describe the previous DCC stage.
- The records of the ser4 and converter block benches (`runs/ser4.txt`, `runs/clock_tree.txt`,
  `runs/wireload_ss.txt`) describe the cells before the ser4 change. The boundary bench and the lane were
  run on the new cells.
- The crossed corners (`runs/crossed_*.txt`) ran on the cascoded driver and were not run again. They found
  no block that stops working. The DCC at ff models with 0.665 V and 85 C has a mean step of 0.418 ps with
  the settling stage, and the cause was not studied (`runs/dcc.txt`). At that crossing the detector trim
  range shrinks to +-43.6 mV and the seldrv bench steered 98.4 % of its bank current against the plan's
  99 %, with the bench's fixed tt bias.
