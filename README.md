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
| `make lane CORNER=tt` | the transistor lane at one corner (tt, ss or ff): PRBS7 from the 16 CMOS lanes through the pads and the 14 dB channel into the far-end bench model, bits compared |
| `make ibis`, `make budget`, `make wireload` | not built yet; each stands on `signoff/pending` |

Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. `SIGNOFF OPEN` means that everything that
failed stands on `signoff/pending`, which CI prints.

## Results

RESULTS_TABLE

## Status

STATUS_TEXT
