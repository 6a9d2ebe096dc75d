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
in `benches/`, the logic in `rtl/` (SystemVerilog), the channel model, lane model, budget, duty model and
measurements in `model/` (Python with numpy and scikit-rf), and the generated channel ladder in `channel/`. `doc/conventions.rst` gives the netlist conventions and ports,
`doc/design_review.rst` the review of the plan, and `doc/design_notes.rst` each design failure with its fix.

## Set-up and use

The project needs the machine's ngspice (with OSDI), Icarus Verilog, Yosys (with read_slang built in), Tcl,
the ASAP7 kit under `$PDK_ROOT`, and the sign-off tool `signoff`. The Python packages (numpy, scipy,
scikit-rf, matplotlib, pytest, pyibis-ami and cocotb) come from PyPI into `build/venv`, which the Makefile
builds. Package versions are pinned in `requirements.txt`.

| command | what it does |
|---|---|
| `make check` | builds the Python environment and the gearbox netlist, regenerates the channel and compares it with the committed one, runs the unit tests, then `signoff run signoff/soartx.toml` (the test command that CI runs) |
| `make lane CORNER=tt` | the transistor lane at one corner (tt, ss or ff): the model bench chooses the taps and writes the worst-case sequences, the logic trains the DCC on the model at +3 ps, then the 32-bit word goes through the synthesised gearbox, the slice, the pads and the 14 dB channel into the far-end bench model, and the bits are compared. It also runs the corner with every wire load doubled, because the wire-load row asks for it. It exits 1, and says why after the table, while the lane's IBIS-AMI rows are not built (see Status) |
| `make budget TAPS=-2,24,-6 CORNER=ss` | runs the corner's block benches, then peak-distortion analysis, the voltage and timing budget, the worst-case eye and the two worst-case bit sequences for those taps. Without TAPS it chooses the best of the 64 legal settings. A negative pre is written as in the example |
| `make logic` | the logic bench (cocotb on the RTL in Icarus around the duty model) and the Icarus reset test |
| `make gearbox` | synthesises `rtl/gearbox.sv` onto the kit's cells with Yosys and writes `build/gearbox/gearbox.sp` |
| `make dcc-sweep` | all 128 DCC codes at tt, ss and ff (about 20 CPU minutes a corner), recorded in `runs/dcc.txt` |
| `make ibis`, `make wireload` | not built yet; each stands on `signoff/pending` |

Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. `SIGNOFF OPEN` means that everything that
failed stands on `signoff/pending`, which CI prints.

## Results

Every figure is from transistors on the schematic netlists with estimated wire loads, unless it says model.
The lane, model, launch, return-loss, logic and duty figures come from the whole `signoff run
signoff/soartx.toml` that `.ci/run` made in a fresh clone of commit d490f4b (the CI run), except where a
row names another run. The lane sends a 128-bit lead-in, the 127 bits of PRBS7 and the budget's two
worst-case sequences through the gearbox, and compares the 127 PRBS7 bits at the far-end pads. No rate is
claimed from these runs: 127 bits in a noiseless transient prove no low error rate.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| taps pre/main/post, chosen by the budget | 1/21/10 | 0/21/11 | 0/21/11 | | model |
| DCC code / detector trim, found by the logic on the model at +3 ps | -26 / 0 | -23 / 0 | -29 / 0 | | model |
| CK12 high minus low at the slice pins | 6.000 ps | 6.000 ps | 6.000 ps | 6 ps set | ngspice |
| bit errors on 127 PRBS7 bits | 0 | 0 | 0 | 0 | transistors |
| eye height at the far-end pads | 84.40 mVppd | 72.20 mVppd | 86.78 mVppd | 40 mVppd at ss | transistors |
| eye width at 0 V differential | 0.833 UI | 0.811 UI | 0.803 UI | 0.35 UI at ss | transistors |
| energy, slice and gearbox ground current times VDD | 0.728 pJ/bit | 0.699 pJ/bit | 0.753 pJ/bit | 2.2 pJ/bit at tt | transistors |
| latency, word to far-end pads | 66 UI | 50 UI | 66 UI | | transistors |
| first far-end bit matching the sent stream / bits matching before the window | 62 / 66 | 94 / 34 | 62 / 66 | 16 at least | transistors |
| transistor eye on the budget's worst-case sequences, 0 errors | 68.30 mVppd | 55.07 mVppd | 66.53 mVppd | | transistors |
| budget worst-case eye / error against the transistor eye | 67.38 mVppd / 1.35 % | 59.52 mVppd / 8.08 % | 73.29 mVppd / 10.16 % | 20 % | model |
| lane model eye on the same PRBS7 bits / error | 83.38 mVppd / 1.20 % | 73.36 mVppd / 1.61 % | 87.21 mVppd / 0.49 % | 10 % | model |
| model bench eye height / width | 83.49 mVppd / 0.878 UI | 73.37 mVppd / 0.854 UI | 87.24 mVppd / 0.866 UI | 40 mVppd, 0.35 UI at ss | model |
| launch swing, FFE off | 388.6 mVppd | 364.3 (res_scale 0.9) / 402.7 (1.1) mVppd | 419.8 mVppd | 320 mVppd at ss | transistors |
| de-emphasis, main 21 post 11 | 9.70 dB | 9.61 / 9.50 dB | 9.55 dB | 9 dB | transistors |
| return loss, least from 0.1 to 12.5 GHz | 10.08 dB | 10.04 dB | 9.97 dB | 7 dB | transistors |
| even/odd UI difference after trim, six seeds, +-3 ps, worst | 0.555 ps | 0.866 ps | 0.435 ps (2) | 1 ps | transistors, loop on the model |
| logic bench cases / failures / unknown outputs after reset | 17 / 0 / 0 | | | 8 cases, 0, 0 | RTL in Icarus, model |
| eye height with every wire load doubled (stretch) | | -4.47 mVppd, 1 error | | 40 mVppd at ss | transistors |
| 17 dB eye at 1e-12, estimate with 0.4 ps rms jitter (stretch) | | 48.28 mVppd | | 20 mVppd | model |

(2) At ff, seed 2 at -3 ps ends in dcc_fail at code 63, the end of the DCC range, and leaves -0.435 ps on
PRBS7, which is the worst of the twelve runs there (see Status).

The 28 Gb/s stretch rows print nothing yet. The reference pin sits at 45.4 mV (tt), 59.7 mV (ss) and
37.3 mV (ff) with 98.8 to 99.3 uA into it (`runs/launch_signoff.txt`). Records of the runs made while the
parts were built stand in `runs/lane_*.txt`, `runs/model_*.txt`, `runs/budget_*.txt`,
`runs/launch_signoff.txt`, `runs/rl_signoff.txt` and `runs/duty_tt.txt`, and the run-time studies in
`runs/lane_runtime.txt`, `runs/duty_runtime.txt`, `runs/lane_gearbox_noreset.txt` and
`runs/budget_sequence_length.txt`.

Block figures come from the block benches in `benches/blocks` and stand in `runs/`:

| figure | value | limit or plan | run |
|---|---|---|---|
| channel loss at 12.5 GHz (ngspice .ac of the ladder) | 13.98 dB | 14 +-0.3 dB | `runs/channel.txt` |
| DCC range / step over all 128 codes | +-21.6 ps or more / 0.323 to 0.372 ps, monotonic | +-20 ps / 0.31 ps | `runs/dcc.txt` |
| CK12 tree swing, least over all codes | 0.335 V ss, 0.361 V tt, 0.348 V ff | 0.30 V | `runs/dcc.txt` |
| word clock start after the reference ramp | 4.49 CK1 periods tt, 5.53 ss | 8 | `runs/startup_r3.txt` |
| main pre-driver edge tau | 6.00 ps tt, 6.15 ps ff | 7 ps tt, 9 ps ff | `runs/seldrv_r7.txt` |
| gearbox to ser4 setup / hold | 295.9 / 346.7 ps ss, 316.0 / 324.4 ps ff | 100 ps setup | `runs/lane_gearbox_ser4.txt` |
| crossed corners (slow and cold, fast and hot at 0.665 V, passives against transistors) | see the files | | `runs/crossed_*.txt` |

Run time in the CI run, on 8 cores: the whole `.ci/run` took 40.5 minutes of wall time and 289 CPU minutes,
of which the spec check took 36.7 minutes and the three faults 1.8. The lane transients took 1,761 s (tt),
1,814 s (ss), 2,073 s (ff) and 1,560 s (ss, wire_scale 2) of CPU, 3.0 to 4.0 CPU seconds a sent bit, with
the model bench about 2 minutes more a corner. The duty bench took 45 to 47 CPU minutes a corner, three
seeds at a time at a lower priority than the lanes, and 35 minutes of wall time. The model bench takes
about 2.2 minutes a corner, launch about 1.2 minutes a point, rl under 10 seconds and logic about 3 minutes
(no corner; the last three from earlier runs). Signoff runs the benches and corners side by side, so the
total CPU and the ff lane set the length of a whole run.

![Channel loss](doc/plots/channel_loss.png)

![Far-end eye at tt](doc/plots/eye_tt.png)

The eye is the far-end differential over the 127 compared PRBS7 bits of the tt lane of the first lane
commit, with taps 3/21/8 and DCC code 0.

![Budget at ss](doc/plots/budget_ss.png)

## Status

`signoff run signoff/soartx.toml` ends `SIGNOFF OPEN`: every item that fails stands on `signoff/pending`,
which CI prints first. Every binding row that the built parts can judge is met at the corners it names,
in the runs above. IBIS-AMI, the OpenROAD flow with its fault, and the wire-load study are not built.

- `make lane` exits 1, and says why, while the lane's rows ami_vs_lane and ibis_parse are not measured,
  because `signoff sim` judges every row of the bench. It can exit 0 once the IBIS-AMI model exists.
- The lane takes 3.0 to 4.0 CPU seconds a bit with the gearbox, against the plan's one, and a whole CI run
  takes 40.5 minutes, against the plan's 30. Its 289 CPU minutes alone need 36 minutes on 8 cores. A 3 ps
  step and a gearbox without reset both stopped the ff lane on the word input, and shorter worst-case
  sequences would bend the budget comparison (Run time in `doc/design_notes.rst`).
- At ff, seed 2 of the duty bench at -3 ps runs out of DCC range (code 63), because the CK12 path
  multiplies the clock error by 4.1 there. The duty row is met (0.435 ps), but the plan asks for no
  dcc_fail over the six seeds.
- With every wire load doubled the ss lane sent 19 wrong bits once the gearbox clock, ld and word clock
  carried their wires, because ld crossed the CK6 CMOS edges. The ld gate in load_gen is now twice its
  size (ld setup 24.3 ps at ss with doubled wires in the clock-tree bench, 0 of 84 wrong words in the
  wire-load chain, `runs/wireload_ss.txt`), but the CI lane at ss with doubled wires still sends 1 wrong
  bit and its eye is closed (-4.47 mVppd). The wire-load study, not built yet, must find the boundary.
- The crossed corners (`runs/crossed_*.txt`) found no block that stops working. On the cells before the
  DCC change the CK12 tree swung 0.295 V at code 63 at ff models with 0.665 V and 85 C, and the final cells
  give 0.334 V there (`runs/dcc.txt`). At that crossing the detector trim range shrinks to +-43.6 mV and the
  seldrv bench steers 98.4 % of its bank current against the plan's 99 %, with the bench's fixed tt bias.
