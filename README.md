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
in `benches/`, the channel model and the measurements in `model/` (Python with numpy and scikit-rf), and the
generated channel ladder in `channel/`. `doc/conventions.rst` gives the netlist conventions and ports,
`doc/design_review.rst` the review of the plan, and `doc/design_notes.rst` each design failure with its fix.

## Set-up and use

The project needs the machine's ngspice (with OSDI), Tcl, the ASAP7 kit under `$PDK_ROOT`, and the
sign-off tool `signoff`. The Python packages come from PyPI into `build/venv`, which the Makefile builds.

| command | what it does |
|---|---|
| `make check` | builds the Python environment, regenerates the channel and compares it with the committed one, runs the unit tests, then `signoff run signoff/soartx.toml` (the test command that CI runs) |
| `make lane CORNER=tt` | the transistor lane at one corner (tt, ss or ff): PRBS7 from the 16 CMOS lanes through the pads and the 14 dB channel into the far-end bench model, bits compared. It also runs the corner with every wire load doubled, because the wire-load row asks for it |
| `make ibis`, `make budget`, `make wireload` | not built yet; each stands on `signoff/pending` |

Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. `SIGNOFF OPEN` means that everything that
failed stands on `signoff/pending`, which CI prints.

## Results

The lane figures come from the whole `signoff run signoff/soartx.toml` that `.ci/run` made in a fresh clone
of commit 84148c5 (bench `lane`, the same bench that `make lane` runs). They are transistor figures on the
schematic netlists with estimated wire loads. Every block from the 16 CMOS lanes to the far-end pads is
transistors on the kit's BSIM-CMG models, with the DCC (code 0), the duty detector on the pads, the bias
generator and the clock tree. The taps are pre 3, main 21, post 8, and the bench clocks have no duty error.
Each run sends a 64-bit lead-in, the 127 bits of PRBS7 and a tail through the 14 dB channel model, and 127
bits are compared at the far-end pads. No rate is claimed from these runs: 127 bits in a noiseless
transient prove no low error rate.

| figure | tt | ss | ff | limit | source |
|---|---|---|---|---|---|
| bit errors on 127 PRBS7 bits | 0 | 0 | 0 | 0 | transistors |
| bits compared | 127 | 127 | 127 | 127 at least | transistors |
| eye height at the far-end pads | 75.1 mVppd | 52.2 mVppd | 80.6 mVppd | 40 mVppd at ss | transistors |
| eye width at 0 V differential | 0.81 UI | 0.82 UI | 0.80 UI | 0.35 UI at ss | transistors |
| energy, slice ground current times VDD | 0.687 pJ/bit | 0.609 pJ/bit | 0.760 pJ/bit | 2.2 pJ/bit at tt | transistors |
| latency, 16 lanes to far-end pads | 58 UI | 58 UI | 58 UI | | transistors |
| eye height with every wire load doubled | 76.1 mVppd (1) | 46.2 mVppd, 0 errors | not run | 40 mVppd at ss (stretch) | transistors |

(1) From `make lane CORNER=tt` on the commit after 84148c5, which changed no circuit; its tt figures repeat the table above.

The lane runs of one corner take 7 minutes (tt, ss) to 25 minutes (ff) on one core each, and the whole
signoff run took 25 minutes on 8 cores, and the whole of `.ci/run` 27 minutes.

Block figures come from the block benches in `benches/blocks` and stand in `runs/`:

| figure | value | limit or plan | run |
|---|---|---|---|
| channel loss at 12.5 GHz (ngspice .ac of the ladder) | 13.98 dB | 14 +-0.3 dB | `runs/channel.txt` |
| channel delay | 41.0 UI | | `runs/channel.txt` (model) |
| launch swing, FFE off, ss | 354.5 mVppd (397.5 at res_scale 1.1) | 320 mVppd | `runs/launch_first.txt` (transistors, driver alone) |
| de-emphasis, main 21 post 11 | 9.30 dB tt, 8.96 dB ss, 8.85 dB ss at res_scale 1.1 | 9 dB | `runs/launch_first.txt` (transistors, driver alone) |
| main pre-driver edge tau | 6.00 ps tt, 6.15 ps ff | 7 ps tt, 9 ps ff | `runs/seldrv_r7.txt` |
| reference pin voltage at ss | 59.7 mV (98.8 uA reaches the pin) | 0.1 V | `runs/bias_r6.txt` |
| word clock start after the reference ramp, tt | 5.47 CK1 periods | 8 | `runs/startup_r3.txt` |
| DCC range at ss / step | +-23 ps / 0.36 to 0.62 ps over corners | +-20 ps / 0.31 ps | `runs/dcc.txt` |
| detector at a 3 sigma offset, +-6 ps UI difference | right sign in both swap states at tt, ss, ff | | `runs/duty_det_r1.txt` |

The launch, de-emphasis and return-loss rows of the specification are judged only once their signoff
benches exist. The block figures above are the drivers' own first checks.

![Channel loss](doc/plots/channel_loss.png)

![Far-end eye at tt](doc/plots/eye_tt.png)

The eye is the far-end differential over the 127 compared PRBS7 bits of the tt lane, from the same run.

## Status

`signoff run signoff/soartx.toml` ends `SIGNOFF OPEN`: every item that fails stands on `signoff/pending`,
which CI prints first. The lane rows that the transistor lane can judge today (prbs_typical, prbs_errors,
prbs_bits, eye_height, eye_width and energy) are met at every corner that they name, and so is the
wire-load stretch row at ss. The rows of the model, the budget, IBIS-AMI, the launch, return-loss and duty
benches, the logic and the flow stand open, because those parts are not built yet.

The first lane ran without the gearbox: it starts at the 16 CMOS lanes, which the bench drives through the
kit's buffer cells. The DCC is at code 0 and the bench clocks carry no duty error.

Package versions are pinned in `requirements.txt`. Every package named by the specification is served by
PyPI here.
