soartx datasheet
================

soartx is a 25 Gb/s NRZ current-mode transmitter slice on the ASAP7 predictive 7 nm PDK, the host-facing
output of an optical module's retimer. The logic takes a 32-bit word at 781.25 MHz and a gearbox hands it
to the slice as 16 CMOS lanes at 1.5625 GHz. The slice serialises them 16:4 in CMOS and 4:2 in CML,
retimes the half-rate streams into three FFE taps and drives a 100 ohm pair from three binary-weighted
current-steering banks of 250 uA units (pre 3, main 31, post 15, 32 units enabled). A duty detector on the
pads lets the logic trim the half-rate clock with a duty-cycle corrector (DCC). Bits leave least
significant first.

The design is pre-layout, on the PDK's predictive models. "Transistors" below means the PDK's BSIM-CMG
devices on the schematic netlists with estimated wire loads. Nothing analog is drawn or extracted.

::

   word[31:0] -> gearbox -16-> ser16to4 -4-> ser4to2 -e,o-> tap_align -> 3 x seldrv -> banks -> txp/txn
   781.25 MHz    (RTL)  1.5625G  (CMOS)  6.25G (CML,CK6)  12.5G (CK12)  (CK12 via DCC)  3/31/15  150 fF
                                                                                        x 250 uA  50 ohm
                         duty detector on the pads -> det_out -> DCC loop (RTL) -> c[6:0] -> cml_dcc

Each leg has an on-die 50 ohm termination to vdd and 150 fF of pad and ESD capacitance. The far end must
be DC-coupled, with 50 ohm per leg to a 0.7 V termination supply. An AC-coupled partner would drop 400 mV
on the on-die termination and is not supported.

Ports
-----

The analog slice (``tx_slice`` in ``blocks/tx_slice.sp``):

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - pin
     - dir
     - function
   * - ``l0`` .. ``l15``
     - in
     - CMOS lanes from the gearbox, 1.5625 Gb/s. Serialiser register i loads lanes i, i+4, i+8, i+12.
   * - ``ck12inp``, ``ck12inn``
     - in
     - CK12, 12.5 GHz CML clock (receiver, DCC, tap latches, final selectors)
   * - ``ck6inp``, ``ck6inn``
     - in
     - CK6, 6.25 GHz CML clock (4:2 stage, CMOS shift clock)
   * - ``ck1inp``, ``ck1inn``
     - in
     - CK1, 1.5625 GHz CML clock (16:4 load, gearbox output, word clock)
   * - ``iref``
     - in
     - 100 uA bias reference. The CML clock path is biased whenever it is present.
   * - ``en``
     - in
     - driver bias enable (CMOS)
   * - ``c0`` .. ``c6``
     - in
     - DCC code, two's complement. A positive code lengthens the CK12 high time.
   * - ``pre_en0..1``, ``main_en0..4``, ``post_en0..3``
     - in
     - bank segment enables, binary weights (pre 1, 2; main 1 to 16; post 1 to 8)
   * - ``swap``, ``cal``
     - in
     - detector controls: swap the comparator inputs, give both inputs the same average
   * - ``t0`` .. ``t5``
     - in
     - detector offset trim, two's complement, (code + 0.5) x 1.5 mV
   * - ``txp``, ``txn``
     - out
     - pads, open-drain current steering under the on-die termination
   * - ``det_out``
     - out
     - detector decision, clocked by ``wck``; high when the first input plus the trim is above the second
   * - ``wck``
     - out
     - word clock, CK1 divided by 2 (781.25 MHz), CMOS
   * - ``ck1cmos``
     - out
     - CK1 as CMOS, for the gearbox output
   * - ``bias_ok``
     - out
     - driver bias settled
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V

The logic (``soartx_logic`` in ``rtl/soartx_logic.sv``):

.. list-table::
   :header-rows: 1
   :widths: 28 8 64

   * - port
     - dir
     - function
   * - ``wck``
     - in
     - word clock from the slice
   * - ``ck1``
     - in
     - ``ck1cmos`` from the slice
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``reg_write``, ``reg_address[2:0]``, ``reg_write_data[31:0]``
     - in
     - register write, taken on the rising edge of ``wck``
   * - ``reg_read_data[31:0]``
     - out
     - the register at ``reg_address``, combinational
   * - ``data[31:0]``
     - in
     - user word, bit 0 first, sent in data mode
   * - ``lane[15:0]``
     - out
     - to ``l0`` .. ``l15``, bits 15..0 of the word first
   * - ``bias_ok``, ``det_out``
     - in
     - from the slice, each through two synchronising flops
   * - ``en``, ``c[6:0]``, ``pre_en[1:0]``, ``main_en[4:0]``, ``post_en[3:0]``, ``swap``, ``cal``, ``t[5:0]``
     - out
     - to the slice pins of the same names

Registers
---------

All fields are in the word-clock domain. Codes are two's complement.

.. list-table::
   :header-rows: 1
   :widths: 8 10 12 18 12 40

   * - address
     - register
     - bits
     - field
     - reset
     - function
   * - 0
     - CTRL
     - 0
     - ``start``
     - 0
     - leave idle and bring the slice up
   * -
     -
     - 2:1
     - ``mode``
     - 0
     - 0 user data, 1 PRBS7 (x^7 + x^6 + 1), 2 the 1010 pattern, 3 fixed word
   * -
     -
     - 3
     - ``ffe_off``
     - 0
     - main 31 alone. A change calibrates the DCC again.
   * -
     -
     - 4
     - ``dcc_manual``
     - 0
     - skip the loop and apply the codes written to DCC
   * - 1
     - TAPS
     - 1:0
     - ``pre``
     - 3
     - pre-cursor units, 0 to 3
   * -
     -
     - 6:2
     - ``main``
     - 21
     - main units, 14 to 31
   * -
     -
     - 10:7
     - ``post``
     - 8
     - post-cursor units, 0 to 15
   * - 2
     - DCC
     - 6:0
     - ``code``
     - 0
     - DCC code in use (read), manual code (write, when ``dcc_manual``)
   * -
     -
     - 13:8
     - ``trim``
     - 0
     - detector trim in use (read), manual trim (write, when ``dcc_manual``)
   * -
     -
     - 22:16
     - ``code_run``
     - 0
     - read only, result of the search at the run taps
   * -
     -
     - 30:24
     - ``code_ffe_off``
     - 0
     - read only, result of the search with the FFE off
   * - 3
     - STATUS
     - 0
     - ``ready``
     - 0
     - read only, in the run state
   * -
     -
     - 1
     - ``dcc_done``
     - 0
     - the last calibration finished in range
   * -
     -
     - 2
     - ``dcc_fail``
     - 0
     - a search met the end of the code range, sticky until reset
   * -
     -
     - 3
     - ``timeout``
     - 0
     - a wait ran out, sticky until reset
   * -
     -
     - 4
     - ``tap_error``
     - 0
     - an illegal TAPS write was refused, sticky until reset
   * -
     -
     - 10:8
     - ``state``
     - 0
     - 0 idle, 1 bias, 2 tap load, 3 calibration, 4 run, 5 error
   * - 4
     - WAITS
     - 9:0
     - ``bias_wait``
     - 800
     - word clocks allowed for ``bias_ok``
   * -
     -
     - 15:10
     - ``settle``
     - 32
     - word clocks from a new loop setting to its detector read
   * -
     -
     - 31:16
     - ``cal_wait``
     - 8192
     - word clocks allowed for a calibration
   * - 5
     - FIXED
     - 31:0
     - ``fixed``
     - 0x00ff00ff
     - word sent in fixed mode

A TAPS write is legal when pre + main + post = 32, or for main 31 alone (FFE off), which gives 64 legal
settings. Pre and post are wired inverted, so their taps are negative.

Three legal settings enable fewer main units than pre and post together: 2/15/15, 3/15/14 and 3/14/15
(pre/main/post). Their low-frequency swing, main less pre less post, is -2, -2 and -4 units, so a long run
of equal bits arrives inverted, and 1/16/15, 2/16/14 and 3/16/13 give no low-frequency swing at all. The
logic accepts all six. The budget (``make budget`` without TAPS) ranks every legal setting by its
worst-case eye height, then width, and leaves none out, so it would pick one of them only if its eye came
within the tie band of the tallest (design notes, Tap choice near a tie). On the 14 dB channel at tt their worst-case eyes are closed: -14.40, -14.98 and -36.84 mV for
3/15/14, 2/15/15 and 3/14/15, against 67.90 mV for 1/21/10, which ranks them 50th, 51st and 60th of the 64
(``python -m model.budget --blocks build/ibis/tt/blocks.json --taps=...`` and the budget's ranking of the
same pulses, from ``make ibis`` at commit 00c6ef3). A legal write, or a change of
``ffe_off``, clears ``dcc_done`` and calibrates the DCC again before data resumes. The DCC code moves the
CK12 high time less the low time at the clock tree by a mean step of 0.329 ps (ss), 0.341 ps (tt) and
0.318 ps (ff), monotonic over all 128 codes, from -20.88 to +20.87 ps at ss, -21.66 to +21.65 ps at tt
and -20.21 to +20.20 ps at ff (``runs/dcc.txt``, transistors). The detector trim steps 1.512 mV at the
comparator over -47.6 to +47.6 mV at tt (``runs/duty_det_r1.txt``).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - value
   * - supply ``vdd``
     - 0.7 V +-5 % (0.665 to 0.735 V)
   * - junction temperature
     - 0 to 85 C
   * - data rate, unit interval
     - 25 Gb/s, 40 ps
   * - CK12, CK6, CK1
     - 12.5, 6.25 and 1.5625 GHz, aligned differential CML (vdd to vdd - 0.35 V) through 50 ohm, 10 ps edges
   * - word clock ``wck``
     - 781.25 MHz, made in the slice from CK1
   * - CK12 duty error
     - +-3 ps in the duty runs, +3 ps in the lane
   * - bias reference ``iref``
     - 100 uA. The testbench puts 50 kohm in parallel. The pin sits at 45.4 mV (tt), 59.7 mV (ss) and
       37.3 mV (ff) with 98.8 to 99.3 uA into it (``runs/launch_signoff.txt``)
   * - load
     - 50 ohm per leg to a 0.7 V termination supply, DC-coupled
   * - channel in the results
     - the project's own 100 ohm stripline model with a connector, 13.98 dB at 12.5 GHz in the SPICE ladder
       (``runs/channel.txt``), 150 fF per leg at each end

The corners that were simulated:

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - vdd
     - temperature
     - resistors
     - capacitors
     - wire loads
   * - tt
     - tt
     - 0.70 V
     - 25 C
     - nominal
     - nominal
     - estimate
   * - ss
     - ss
     - 0.665 V
     - 85 C
     - -10 %
     - +5 %
     - estimate
   * - ff
     - ff
     - 0.735 V
     - 0 C
     - +10 %
     - -5 %
     - estimate

Resistors and capacitors are ideal (the PDK has none) and scaled by ``res_scale`` and ``cap_scale``. Every
local net carries 0.15 fF and the long nets their estimates, all scaled by ``wire_scale``. The launch row
also runs ss with resistors at +10 %, and the wire-load study doubles every wire load. The block benches
were also run at crossed corners (ss devices at 0 C, ff devices at 0.665 V and 85 C, and the passive
spreads against the device corner, ``runs/crossed_*.txt``), and no block stopped working there.
Mismatch is a 10 mV threshold sigma on every CML pair and the detector pair, applied from six fixed seeds
in the duty runs only, because the PDK has no mismatch models.

Start-up and training
---------------------

The CML clock bias runs from vdd alone, so the word clock starts once the supply and the reference are up,
before the logic enables anything. It started 4.49 CK1 periods after the reference began to ramp at tt and
5.53 at ss (``runs/startup_r3.txt``, transistors, ff not run). The logic then brings the slice up:

1. Release ``rst_n``, write TAPS and set CTRL ``start``.
2. Bias. The sequencer raises ``en`` and waits up to ``bias_wait`` for ``bias_ok``, which came 1.38 ns
   after ``en`` at tt, 1.53 ns at ss and 1.32 ns at ff (``runs/bias_r6.txt``).
3. Tap load. The TAPS setting goes to the bank enables.
4. Calibration. The word source sends 1010 while the DCC loop runs. It first nulls the detector offset
   with ``cal`` set, searching the trim for the flip of the plain and of the swapped decision and keeping
   their midpoint. It then searches the DCC code at the run taps and again with the FFE off. Each step
   reads the detector with the comparator inputs plain and swapped and the pattern in both phases (1010
   and 0101), so the comparator offset left after the trim and the pulse-width distortion cancel. The
   final code is rounded once from all eight flips of the two searches. The code therefore nulls the
   even/odd difference of data at the run taps, not that of the 1010 pattern. Read on 1010 at the run
   taps the difference is larger, because about half of the gap between the two searches stays on it,
   and where mismatch sets the searches several codes apart it can exceed 1 ps.
5. Run. ``ready`` is set and the word source follows CTRL ``mode``.

A search that reaches the end of the code range without a flip leaves the end-stop code, sets ``dcc_fail``
and goes on to run. A wait that runs out sets ``timeout`` and stops in the error state, with the driver on
and the last good codes.

.. image:: plots/training_tt.png

The trace is the logic's training on the model at tt with the lane's +3 ps clock error and taps 1/21/10.
It runs the RTL in Icarus around the duty model, as the lane does. The loop made 78 detector reads, 35 or
36 word clocks apart, and ended at DCC code -22 and trim 0 without ``dcc_fail`` (``runs/training_tt.txt``,
model). The transistor lane runs no loop. It applies the codes of this training as fixed levels.

Latency
-------

From the word at the logic to the far-end pads, the transistor lane measured 66 UI at tt and ff and 50 UI
at ss. The word-clock divider has no reset, so after each power-up the word clock takes one CK1 phase or
the other, and the latency is 50 or 66 UI. The figure includes the 14 dB channel, whose delay in the model is
1640.5 ps (41.0 UI, ``runs/channel.txt``). In the lane, which starts from power-up, the far-end pads first
matched the sent stream at bit 62 at tt and ff and at bit 94 at ss.

Results
-------

The figures are from the CI run of commit 0d7ab3d, the whole ``signoff run signoff/soartx.toml`` in a fresh
clone with an empty HOME, which ended SIGNOFF OPEN with every binding row met and only the rows of the 2:1
tap mode open (README, Results and Status), unless a row names another run. In the CI run the budget chose
taps 1/21/10 at every corner, and the logic, trained on the model at +3 ps, set DCC codes -23, -22 and -26
with trim 0. The bench clocks carried
6.000 ps of CK12 high minus low at the slice pins. The lane sends a 128-bit lead-in, the 127 bits of PRBS7
and the budget's two worst-case sequences, and compares the PRBS7 bits at the far-end pads.

Binding rows of the specification:

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 16 12 16

   * - row
     - limit
     - tt
     - ss
     - ff
     - from
   * - bit errors on 127 PRBS7 bits
     - 0
     - 0
     - 0
     - 0
     - transistors
   * - eye height at the far-end pads
     - 40 mVppd at ss
     - 84.57 mVppd
     - 77.82 mVppd
     - 90.55 mVppd
     - transistors
   * - eye width at 0 V differential
     - 0.35 UI at ss
     - 0.853 UI
     - 0.845 UI
     - 0.845 UI
     - transistors
   * - launch swing, FFE off, 50 ohm per leg
     - 320 mVppd at ss
     - 391.4 mVppd
     - 362.0 (res_scale 0.9) / 397.4 (1.1) mVppd
     - 425.4 mVppd
     - transistors
   * - return loss, least from 0.1 to 12.5 GHz
     - 7 dB
     - 9.64 dB
     - 9.76 dB
     - 9.35 dB
     - transistors
   * - even/odd UI difference after trim, +-3 ps, six seeds, read on PRBS7 data over two periods at the
       run taps with 50 ohm per leg on the pads, worst / runs ending in dcc_fail
     - 1 ps
     - 0.320 ps / 0
     - 0.490 ps / 0
     - 0.488 ps / 0
     - transistors, loop on the model
   * - de-emphasis, main 21 post 11
     - 9 dB
     - 9.80 dB
     - 9.86 (res_scale 0.9) / 9.76 (1.1) dB
     - 9.62 dB
     - transistors
   * - energy, slice and gearbox ground current times vdd
     - 2.2 pJ/bit at tt
     - 0.763 pJ/bit
     - 0.736 pJ/bit
     - 0.790 pJ/bit
     - transistors
   * - budget worst-case eye / its error against the transistor eye on the same sequences
     - 20 %
     - 68.24 mVppd / 3.39 %
     - 63.47 mVppd / 2.96 %
     - 72.14 mVppd / 2.92 %
     - model
   * - IBIS-AMI eye / its error against the transistor eye on the same PRBS7 bits
     - 20 %
     - 84.98 mVppd / 0.49 %
     - 78.74 mVppd / 1.19 %
     - 91.15 mVppd / 0.66 %
     - model

Rows that the project adds:

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 16 12 16

   * - row
     - limit
     - tt
     - ss
     - ff
     - from
   * - IBIS parser messages on the lane's one-corner .ibs
     - 0
     - 0
     - 0
     - 0
     - model
   * - lane model eye on the same PRBS7 bits / error against the transistor eye
     - 10 %
     - 85.68 mVppd / 1.32 %
     - 79.06 mVppd / 1.60 %
     - 90.77 mVppd / 0.25 %
     - model
   * - model bench eye height / width
     - 40 mVppd, 0.35 UI at ss
     - 85.70 mVppd / 0.870 UI
     - 79.08 mVppd / 0.877 UI
     - 91.20 mVppd / 0.863 UI
     - model
   * - logic bench cases / failures / unknown outputs after reset
     - 8 cases, 0, 0
     - 17 / 0 / 0
     -
     -
     - RTL in Icarus, model
   * - routed logic, setup / hold slack, 5 % derate
     - 0 ps
     - slow 18.98 / 32.52 ps, fast 130.68 / 10.08 ps
     -
     -
     - OpenROAD flow
   * - routed logic, route violations / derate read back
     - 0 / 5 %
     - 0 / 5.00 %
     -
     -
     - OpenROAD flow

The logic rows run once, not at a corner. The flow times the routed logic at the PDK's own slow (0.63 V,
100 C) and fast (0.77 V, 25 C) libraries. The routed logic figures of the CI run equal
those of ``signoff sim signoff/soartx.toml flow`` on commit 221100e (``runs/flow.txt``), which names the
worst paths. The word clock's port budgets see one source latency at both ends, and the early lag of wck
behind ck1 is held as hold uncertainty on the crossing.

Stretch rows, which gate nothing:

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 16 12 16

   * - row
     - limit
     - tt
     - ss
     - ff
     - from
   * - 17 dB eye at 1e-12, estimate with 0.4 ps rms jitter and the duty residual, taps 2/19/11
     - 20 mVppd
     - 52.46 mVppd / 0.655 UI
     - 47.65 mVppd / 0.658 UI
     - 55.03 mVppd / 0.652 UI
     - model
   * - 28 Gb/s eye height / width over 14 dB, taps 2/20/10
     - 40 mVppd, 0.35 UI
     - 72.13 mVppd / 0.837 UI
     - 66.43 mVppd / 0.844 UI
     - 76.71 mVppd / 0.835 UI
     - model
   * - eye height / width with every wire load doubled, 0 errors
     - 40 mVppd at ss
     -
     - 76.91 mVppd / 0.828 UI
     - 87.90 mVppd / 0.812 UI
     - transistors

The ff eye with every wire load doubled is from ``signoff sim signoff/soartx.toml lane --corner ff --at
wire_scale=2`` on commit a5cdc3b (taps 0/21/11, ``runs/wireload_ff.txt``), with the cascoded driver tail
of that commit, and met every lane row there. It was not run again on the present banks.
The 17 dB estimate assumes no voltage noise and takes the size of the duty residuals of the duty bench
(+0.431, +0.486 and -0.472 ps at tt, ss and ff, CI run of commit ab4af0d, as ``model/duty_residual.txt``
holds them), with the worse of the two signs. The duty bench of the CI runs of f53aff7 and 0d7ab3d gave 0.320,
0.490 and 0.488 ps, and the file was not updated from it. The
transistor lane over 17 dB at ss (``runs/lane_17db.txt``, commit 1e28495, before the ser4, DCC and driver changes)
sent no wrong bit of 127, with an eye of 50.39 mVppd and 0.773 UI, where the lane model read 6.1 % high, so
the estimate may read high by a similar share. At 28 Gb/s no transistor lane was run, and the DCC range at
ff and the ser4 to 4:2 setup were checked by arithmetic and block runs only (``runs/rate_28g.txt``).

Driver banks
~~~~~~~~~~~~

Each driver unit is a switch pair of 24 fins a side on a tail of 84 fins, with no cascode, so at ss the tail
keeps 158.9 mV of drain at the worst point of an edge against a vdssat of 112.4 mV, and 271 mV at rest. The
bias replica is a whole unit with its switch gate at vdd. Its tail gate is set by a follower from the switch
drain, and a matched follower drives the banks, so the units carry 246.5, 250.5 and 258.4 uA at ss, tt and
ff. The rows that the banks move, before (CI run of 27a1be0, cascoded tail and 14-fin switch) and after (CI
runs of f53aff7 and 0d7ab3d, which agree to the last printed digit), all transistors:

.. list-table::
   :header-rows: 1
   :widths: 34 18 24 24

   * - row
     - corner
     - before
     - after
   * - launch swing, FFE off
     - ss, res_scale 0.9 / 1.1
     - 363.8 / 402.2 mVppd
     - 362.0 / 397.4 mVppd
   * - launch swing, FFE off
     - tt / ff
     - 388.4 / 419.4 mVppd
     - 391.4 / 425.4 mVppd
   * - de-emphasis, main 21 post 11
     - tt / ss (0.9, 1.1) / ff
     - 9.71 / 9.64, 9.51 / 9.55 dB
     - 9.80 / 9.86, 9.76 / 9.62 dB
   * - return loss, least from 0.1 to 12.5 GHz
     - tt / ss / ff
     - 10.08 / 10.04 / 9.97 dB
     - 9.64 / 9.76 / 9.35 dB
   * - even/odd UI difference after trim, worst of six seeds
     - tt / ss / ff
     - 0.431 / 0.486 / 0.472 ps
     - 0.320 / 0.490 / 0.488 ps
   * - energy
     - tt / ss / ff
     - 0.751 / 0.726 / 0.776 pJ/bit
     - 0.763 / 0.736 / 0.790 pJ/bit
   * - eye height at the far-end pads
     - ss
     - 73.71 mVppd at 0/21/11
     - 77.82 mVppd at 1/21/10
   * - tail margin over vdssat at the worst point of an edge
     - ss
     - -47.2 mV (triode)
     - +46.5 mV
   * - tail current dip for the length of an edge
     - ss
     - 19.3 to 20.0 %
     - 10.9 to 11.0 %

Against an ideal Norton driver at the same taps, with the line at rest and the lane's eye measure, the ss
eye is 95.2 % (81.76 mVppd ideal), where it was 94.9 % before. The return loss falls by 0.3 to 0.6 dB
because the wider switches add drain capacitance at the pads. The tail and probe figures are from the
driver bench at ss (``runs/driver_headroom.txt``).

.. image:: plots/channel_loss.png

The differential loss of the channel model, written by ``python -m model.channel --plot`` (model).

.. image:: plots/eye_tt.png

The far-end eye over the 127 compared PRBS7 bits of the tt lane of the CI run of commit f53aff7, with taps
1/21/10 and DCC code -23 (transistors), drawn by ``measure.lane_measure --plot``, which writes ``eye.png`` in
every lane run folder.

.. image:: plots/bathtub_17db.png

The 17 dB bathtub at ss, taps 2/19/11, from ``python -m model.bathtub`` on the model bench of commit 1e28495
(``runs/stretch_17db.txt``, model). Its width at 1e-12 is 0.659 UI.

Energy
------

The energy row counts the ground current of the slice and the gearbox times vdd over 25 Gb/s, clock
buffers included. It is 0.763 pJ/bit at tt in the CI run. ``make energy`` splits it by block: it runs the
lane's deck at the lane's taps, codes and bits with a 0 V sense in series with the supply of every block,
and averages each current over the lane's window of 127 compared bits. Each block is counted on its own
supply, so it carries the charge of the nets that it drives. The banks sink their current from the pads,
so the bank current appears as the two termination lines. The far-end termination is counted at vdd, as
the lane counts it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 17 13

   * - block at tt
     - current
     - power
     - energy
     - share
   * - bias_gen
     - 0.936 mA
     - 0.655 mW
     - 0.0262 pJ/bit
     - 3.4 %
   * - bias reference (returns through the slice ground)
     - 0.099 mA
     - 0.069 mW
     - 0.0028 pJ/bit
     - 0.4 %
   * - CK12 path (receiver, DCC, buffer)
     - 3.090 mA
     - 2.163 mW
     - 0.0865 pJ/bit
     - 11.3 %
   * - CK6 path (receiver, DCC, buffer, converter)
     - 3.169 mA
     - 2.219 mW
     - 0.0887 pJ/bit
     - 11.6 %
   * - CK1 path (receiver, converter, load pulse)
     - 0.775 mA
     - 0.542 mW
     - 0.0217 pJ/bit
     - 2.8 %
   * - ser16to4
     - 0.106 mA
     - 0.074 mW
     - 0.0030 pJ/bit
     - 0.4 %
   * - ser4to2
     - 3.226 mA
     - 2.258 mW
     - 0.0903 pJ/bit
     - 11.8 %
   * - tap_align
     - 1.882 mA
     - 1.317 mW
     - 0.0527 pJ/bit
     - 6.9 %
   * - seldrv pre-drivers (three)
     - 5.896 mA
     - 4.128 mW
     - 0.1651 pJ/bit
     - 21.6 %
   * - banks, own supply (enables)
     - 1.9 nA
     - 1.3 nW
     - 0.0000 pJ/bit
     - 0.0 %
   * - on-die termination (vdd)
     - 4.174 mA
     - 2.922 mW
     - 0.1169 pJ/bit
     - 15.3 %
   * - far-end termination (vterm, through the channel)
     - 3.829 mA
     - 2.681 mW
     - 0.1072 pJ/bit
     - 14.1 %
   * - duty_det
     - 3.7 uA
     - 2.6 uW
     - 0.0001 pJ/bit
     - 0.0 %
   * - gearbox
     - 0.060 mA
     - 0.042 mW
     - 0.0017 pJ/bit
     - 0.2 %
   * - sum
     - 27.245 mA
     - 19.072 mW
     - 0.7629 pJ/bit
     - 100 %

The figures are from ``make energy CORNER=tt`` in the clone of the CI run of commit f53aff7
(``runs/energy_tt.txt``, transistors). Their sum is 0.05 % below the lane's own ground-current figure of
0.7633 pJ/bit in the same run. The driver with both terminations takes 51.0 % of the energy and the clocks
25.7 %. Against the cascoded unit (commit d33f449, 0.7507 pJ/bit) bias_gen draws 0.36 mA more for its
whole-unit replica and followers, and the termination 0.05 mA more.

The block benches recorded each block's own supply current in its own testbench and at its own stage of
the design. They are kept below beside the plan column, which is the block table of the soartx
architecture (Blocks) and summed to 24 mA and about 1.5 mW of gearbox cells, 0.74 pJ/bit.

.. list-table::
   :header-rows: 1
   :widths: 20 22 36 22

   * - block
     - plan at tt
     - recorded at tt (transistors)
     - run
   * - ser16to4 (four ser4)
     - 2.0 mA
     - 118.8 uA (lvt data path, before the clock-chain change)
     - ``runs/ser4.txt``
   * - ser4to2 (ten latches, two selectors)
     - 0.25 mA a cell
     - 2.995 mA
     - ``runs/ser4to2.txt``
   * - tap_align (seven latches)
     - 0.25 mA a latch
     - 1.754 mA
     - ``runs/tap_align.txt``
   * - clock_tree (receivers, buffers, both DCCs, converters, load pulse)
     - 0.6 mA a buffer, 0.8 mA DCC, 0.5 mA a converter
     - 6.16 mA, before the settling DCC stage and the converter change
     - ``runs/clock_tree.txt``
   * - cml_dcc, settling stage
     - 0.8 mA
     - 1.034 mA at code 63
     - ``runs/dcc.txt``
   * - cml2cmos, CK6 / CK1
     - 0.5 mA each
     - 0.110 / 0.083 mA
     - ``runs/timing_boundaries.txt``
   * - seldrv main / pre / post
     - 4.7 mA for three
     - 3.36 / 0.72 / 1.77 mA
     - ``runs/seldrv_r7.txt``
   * - banks, main 21 post 11 / FFE off
     - 8.0 mA
     - 7.937 / 7.674 mA
     - ``runs/launch_signoff.txt``
   * - bias_gen
     - 0.5 mA
     - 936 uA
     - ``runs/driver_headroom.txt``
   * - duty_det
     - 0.1 mA
     - 3.2 uA (250 mVppd pad stand-in)
     - ``runs/duty_det_r1.txt``
   * - gearbox
     - about 1.5 mW
     - 0.042 mW in the lane deck
     - ``runs/energy_tt.txt``

IBIS-AMI model
--------------

``make ibis`` writes ``soartx.ibs`` and ``soartx_tx.ami`` under ``ibis/``, and ``make ami`` builds the
library ``soartx_tx.so`` from ``ami/soartx_tx.cpp`` with g++. The typical, minimum and maximum columns come
from the tt, ss and ff corners.

- Each leg is a switched current sink under its always-on 50 ohm termination, not a push-pull stage. The
  termination's current stands in both [Pullup] and [Pulldown], because pyibis-ami reads the output
  impedance from those slopes alone.
- The V-I and V-t tables and C_comp come from transistor benches with all three banks enabled and their 32
  units steered together, so the FFE hardware loads the pads while the equalisation is counted once, in
  the AMI taps.
- Each edge is given into two fixtures, 50 ohm to the 0.7 V termination supply and 50 ohm to ground,
  both from the same transistor deck and on one time axis. The pad capacitance is counted once, in C_comp.
- The only AMI input to set is ``tx_taps``, a String List of the 64 legal TAPS settings written as
  pre/main/post in units (``"1/21/10"``, the default, is the lane's setting at tt, and ``"0/31/0"`` is the
  FFE off). Each tap is the measured step response of one unit of its bank. GetWave applies the even/odd
  UI difference of the duty bench, with its sign.
- The model is NRZ, with Init_Returns_Impulse and GetWave_Exists.
- It is checked against the transistor lane at each corner by the rows ibis_parse (the .ibs through
  pyibis-ami's IBIS parser) and ami_vs_lane (the AMI eye against the transistor eye).

The library reads its tap weights and delays from the unit steps of the simulation corner (``corner_column``
and ``unit_reference`` follow the corner), rejects any tap setting outside the 64 with a message, and
returns the weights it used in its output parameters. A tap's level is the peak of its unit pulse,
u(t) - u(t - UI), and its delay the step's crossing of half that level. Its weight is its units times that
level over ``unit_reference``, the settled level of all 32 units steered together in the IBIS bench's 50 ohm
fixture, which is the level that the analog part of the .ibs switches. Init applies the FIR to the impulse with one UI of
latency, so the pre tap stays causal. GetWave applies the same FIR and then stretches the even unit
intervals by half of ``ui_diff`` and shrinks the odd ones by as much, so ``ui_diff`` is the even UI less
the odd one, bit 0 of the stimulus being even, as the duty bench measures it. It is +0.431, +0.486 and
-0.472 ps at tt, ss and ff, the worst of six seeds at +-3 ps (``runs/duty_dcc.txt``). The three values
stand once, in ``model/duty_residual.txt``, which the writer and the model bench's 17 dB estimate both
read, and a unit test holds them against the record's seed tables.

We chose one String List for the taps because it can hold only legal settings and each value names its
setting. Three separate ranges (the earlier ``tx_pre``, ``tx_main`` and ``tx_post``) admitted 1,152
combinations, and pre and post with main derived from them still admit pre 0 with post 0 (main 32). An
Integer index with labels would name no setting in the parameter string and needs the index table twice,
in the library and in the writer. pyibis-ami's configurator turns the list into a choice that refuses any
other value, and PyBERT sets it through the same configurator. PyBERT's optimiser sweeps only Range,
Boolean and contiguous Integer inputs, so it does not sweep ``tx_taps``. A board team that wants the best
setting steps through the 64 values.

The library also refuses inputs that no simulator should send, each with a message. Init refuses a null
``AMI_memory_handle`` pointer and then allocates nothing. It refuses a parameter string nested deeper than
32 lists, a ``tx_taps`` string spelt other than as the list spells it (a leading zero, a sign or a space),
a bit time that is not finite and positive, a sample interval that is not finite and positive, larger
than the bit time or smaller than a 1,048,576th of it, a row span (row_size times the sample interval)
that is not finite, a non-finite impulse sample, and unit steps whose half-level crossing lies a unit
interval or more from main's. It also refuses a tap weight that is not finite and an output impulse with
any non-finite sample, and a refused Init leaves the impulse row as it was given. GetWave returns 0 for a
negative size, a missing wave, a non-finite stimulus sample or a non-finite output sample, with the
message in its output parameters (``(soartx_tx (message "..."))``), and leaves the wave and its own
stimulus history unchanged. ``make ami-check`` builds the library with the address and
undefined-behaviour sanitisers and runs the AMI unit tests and a C++ driver of good and bad calls on that
build.

Three legal settings, 2/15/15, 3/15/14 and 3/14/15, have a main smaller than pre plus post, so their
low-frequency gain is inverted and the eye is closed. Init returns success for them with a message, for
example ``taps 3/14/15 give an inverted low-frequency gain, because main 14 is smaller than pre plus post
18``. Every other legal setting returns an empty message.

Measured against the transistor lane in the CI run of commit 0d7ab3d, each lane building its own one-corner
.ibs from its own IBIS bench, and comparing on the lane's ladder at the lane's own even/odd UI difference:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss
     - ff
   * - C_comp, sink off, 1 to 12.5 GHz
     - 167.8 fF
     - 174.4 fF
     - 161.2 fF
   * - sink current at Vpin = Vdd / R_leg
     - 8.123 mA / 49.99 ohm
     - 7.940 mA / 44.99 ohm
     - 8.448 mA / 54.99 ohm
   * - 20-80 % rise / fall into 50 ohm to 0.7 V
     - 7.57 / 6.76 ps
     - 8.13 / 7.60 ps
     - 7.72 / 6.88 ps
   * - pyibis-ami parser messages
     - 0
     - 0
     - 0
   * - IBIS-AMI eye (GetWave) / transistor eye, taps of the lane
     - 85.15 / 84.57 mVppd (1/21/10), 0.69 %
     - 78.73 / 77.82 mVppd (1/21/10), 1.17 %
     - 91.62 / 90.55 mVppd (1/21/10), 1.18 %

At ss with every wire load doubled the same comparison gives 77.95 against 76.91 mVppd (1.35 %). Each
tap's level is the peak of its unit pulse and ``unit_reference`` the steered level of all 32 units in the
fixture (design notes, IBIS-AMI model within 5 %, and ``runs/ami_vs_lane.txt``, where the model before that
change read 4.1 and 5.6 % high at tt and ss). The release copy under ``ibis/`` was written by ``make ibis``
in the same CI run and names its commit in its first line.

The .ibs lists C_comp by value, as the IBIS specification orders it (min the smallest, max the largest),
and says in [Notes] which corner gave each value. [C Comp Corner] gives the same values by corner. Every
other typ/min/max triple under [Model] follows the corners, typ tt, min ss and max ff, [Temperature Range]
included (25, 85 and 0 C, the min column holding the temperature of the slow corner). Vmeas is the leg's
mid swing, the mean of its high and low levels in the 50 ohm fixture to 0.7 V, given at typ under [Model]
and at each corner under [Model Spec], so that a tool which takes the output impedance at Vmeas reads it
where the sink operates. ``make ibis`` at commit 00c6ef3 gives Vmeas of 0.6005, 0.5870 and 0.6100 V at
tt, ss and ff, and pyibis-ami then reads 49.89 ohm a leg at tt, where it read 46.84 ohm at Vdd / 2
without Vmeas. On the .ami of the same run its configurator offers exactly the 64 settings, each gives
Init success and reports its three weights at typ, min and max (192 runs), and 1/21/11 is refused.

Rref = 50, Vref = 0.7 and Cref = 0 stand beside Vmeas and name the fixture that it was taken in, and
Rref_diff = 100 with Cref_diff = 0 give the same load across the pair. [Model Spec] repeats them at each
corner, because the fixture does not scale. [Notes] says that Vmeas also sets the pin voltage at which
pyibis-ami reads the output impedance. The [Diff Pin] row gives vdiff 0, because the I/O Buffer
Information Specification (section Component Description, keyword [Diff Pin], usage rules) keeps vdiff
for the threshold of Input and I/O pins and asks for 0 V on an output-only pair.

To use the model, point the simulator at ``soartx.ibs`` with ``soartx_tx.ami`` and the library beside it
(``Executable Linux_gcc_64``), terminate each leg with 50 ohm to 0.7 V at the far end as the first V-t
fixture does, and set ``tx_taps`` to the setting written to TAPS, for example ``"1/21/10"``.

Limits of use: the model is die-level with no package, pre-layout, and carries no crosstalk aggressors.
The duty error in GetWave is the worst of six mismatch seeds, not a distribution. With the sink on, the
pad capacitance is not flat with frequency (about 342 fF at 1 GHz falling to 202 fF at 11 GHz at tt),
and C_comp carries only the sink-off value, with the rest in the V-t tables. The taps carry each unit
pulse's peak and none of the slow tail that follows a lone bit, which is worth 0.2 to 1.3 mV of eye over
14 dB. pyibis-ami 10.1 reads the platform of the Executable line as three fields, so the file names
``Linux_gcc_64``.

Using the model in a board tool
-------------------------------

Each leg is a switched sink of ``i_switch`` under its 50 ohm termination ``R_leg`` to vdd, so the board
tool builds the analog part of the transmitter from the pull tables, C_comp and the V-t tables, and the
library adds the FFE and the duty error. The tool gives the transistor eye when it sees, at the corner in
use, an open-circuit differential amplitude of ``i_switch`` times ``R_leg`` behind ``2 R_leg``
differential, C_comp once on each leg, the edges of the V-t tables, and the lane's far-end load of 50 ohm
and 150 fF a leg. The values at each corner, with ``R_leg`` and ``i_switch`` read from the pull tables at
Vdd less a quarter of the swing, where the sink operates (``model.ami_tx.operating_point``):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - tt (typ)
     - ss (min)
     - ff (max)
   * - ``tx_taps`` of the lane
     - ``"1/21/10"``
     - ``"1/21/10"``
     - ``"1/21/10"``
   * - operating point of the pin
     - 0.599 V
     - 0.572 V
     - 0.625 V
   * - ``R_leg`` / ``i_switch``
     - 49.65 ohm / 8.105 mA
     - 44.72 ohm / 7.917 mA
     - 54.49 ohm / 8.427 mA
   * - vod = ``i_switch`` times ``R_leg``
     - 0.4024 V
     - 0.3541 V
     - 0.4592 V
   * - Vmeas ([Model Spec])
     - 0.5992 V
     - 0.5881 V
     - 0.6073 V
   * - C_comp a leg ([C Comp Corner])
     - 167.79 fF
     - 174.40 fF
     - 161.19 fF
   * - ``ui_diff`` (Format Corner)
     - +0.431 ps
     - +0.486 ps
     - -0.472 ps
   * - transistor eye (CI run of 0d7ab3d, ``runs/lane_ci.txt``)
     - 84.57 mVppd / 0.853 UI
     - 77.82 mVppd / 0.845 UI
     - 90.55 mVppd / 0.845 UI

The 14 dB channel is committed as ``channel/channel14.s4p`` (and the 17 dB one as ``channel17.s4p``),
written by ``python -m model.channel --write`` beside the ladders on a 100 MHz grid to 50 GHz. Ports 1 and
2 are inp and inn at the transmitter end, ports 3 and 4 outp and outn at the receiver end, so the through
paths are 1 to 3 and 2 to 4, as the file's comment lines state.

PyBERT
~~~~~~

``make pybert CORNER=tt`` (or ``ss``, ``ff``) runs PyBERT 11.2 headless with the model over the Touchstone
channel and measures the far-end waveform (``rx_in``) with the lane's own eye measurement, over the lane's
127 PRBS7 bits from an even bit. It writes the copy of the model that PyBERT loads into
``build/pybert/CORNER/model/``, from the release under ``ibis/`` or from the folder that ``PYBERT_RELEASE``
names (``build/ibis`` after ``make ibis``). A user can load that folder in PyBERT with the settings below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - Tx
     - IBIS, ``soartx.ibs`` of the copy, equalization IBIS-AMI with GetWave
   * - C_comp
     - the C_comp entry, twice the C_comp a leg of the corner (table above), in the typ column of [Model]
   * - AMI input
     - ``tx_taps`` of the corner (table above), set through PyBERT's AMI configurator
   * - vod
     - ``i_switch`` times ``R_leg`` of the corner (table above); PyBERT's symbols are plus and minus vod
   * - channel
     - ``channel14.s4p`` with renumber on
   * - Rx
     - native, rin 100 ohm, cin 0.15 pF (a leg), CTLE off, every DFE tap off
   * - noise
     - rn 0 and pn_mag 0
   * - simulation
     - 25 Gb/s, PRBS-7, nbits 1000; nspui, f_step and f_max at PyBERT's defaults (32, 10 MHz, 40 GHz)

The C_comp entry. PyBERT sets its source capacitance Cs to half the typ C_comp that pyibis-ami reads from
[Model] (``Cs = ccomp[0] / 2`` in ``PyBERT.calc_chnl_h``), and ``calc_G`` halves Cs again as the two pads in
series. The line therefore sees C_comp/4 differential instead of C_comp/2. Entering twice the pad's C_comp
(335.58, 348.80 and 322.38 fF at tt, ss and ff) makes PyBERT's Cs equal to the pad's C_comp, so the far end
sees the model's own capacitance. The bench stops unless pyibis-ami reads the entry and PyBERT reports Cs
equal to the pad's C_comp, which catches a PyBERT that no longer halves it. The entry lowers the eye by
2.42, 1.87 and 2.94 mV at tt, ss and ff.

A corner other than typ. PyBERT has no corner setting. Its analog model takes zout (the slope of the pull
tables at the Vmeas of [Model]) and C_comp from the typ column, and pyibis-ami skips [Model Spec] and
[C Comp Corner]. PyBERT leaves the AMI configurator's ``sim_corner`` at typ and does not show it, so the
Format Corner inputs ``corner_column``, ``unit_reference`` and ``ui_diff`` go out at their tt values. For ss
or ff we load a one-corner copy, which ``make pybert CORNER=ss`` writes:

- the corner's column of every [Model] table and range in typ, with NA in min and max;
- the C_comp entry of the corner in [Model] and [C Comp Corner], and the Vmeas of the corner from
  [Model Spec] in [Model] and in the typ column of [Model Spec];
- a [Notes] line naming the corner, in place of the release note on the columns;
- the corner's value in all three columns of every Format Corner input, ``ui_diff`` with its sign.

At tt the copy differs from the release by the C_comp entry alone. The bench checks the AMI_Init parameters
that PyBERT logs against ``tx_taps`` and the corner's Format Corner values, and stops on any difference.

Results of ``make pybert`` on commit d84e58e with the release copy under ``ibis/``, which ``make ibis``
wrote in the CI run of commit 0d7ab3d (``runs/pybert_tt.txt``, ``pybert_ss.txt``, ``pybert_ff.txt``). The
transistor eyes are those of the same CI run. The other rows and the studies below are ``python -m
measure.pybert_bench`` with the options that the records give, on commit 76622b7 and the release copy of
the CI run of f53aff7, which has the same pull tables, C_comp, Vmeas and AMI inputs and one V-t table an
edge (PyBERT reads no V-t table). The transistor eyes of both CI runs are the same. Eye heights are
in mVppd.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - model loaded and settings
     - tt
     - ss
     - ff
   * - copy as above (``make pybert``)
     - 88.38 (+4.51 %)
     - 82.16 (+5.57 %)
     - 93.47 (+3.23 %)
   * - copy without the C_comp entry (``make pybert`` before it)
     - 90.80 (+7.37 %)
     - 84.03 (+7.98 %)
     - 96.42 (+6.48 %)
   * - release files unchanged, every setting of tt (vod 0.4024 V)
     - 90.80 (+7.37 %)
     - 90.80 (+16.68 %)
     - 90.80 (+0.28 %)
   * - release files unchanged, the corner's vod
     -
     - 79.89 (+2.66 %)
     - 103.62 (+14.43 %)
   * - transistor eye
     - 84.57
     - 77.82
     - 90.55

The eye widths of ``make pybert`` are 0.881, 0.880 and 0.876 UI, with no bit errors, and every corner lies
within the 10 % aim. The unchanged files read close at ss and at ff with tt's vod only because errors
cancel. At ss, typ's zout (99.04 against 89.38 ohm differential) lowers the eye by 4.37 mV, about what the
C_comp halving and the ideal edge add. Going from the unchanged files at the corner's vod to the one-corner
copy, one change at a time, the C_comp entry moves the eye by -2.13 and -2.76 mV at ss and ff, the AMI
``sim_corner`` by +0.13 and -2.52 mV, the corner's C_comp by -0.10 and +0.46 mV, and the corner's zout by
+4.37 and -5.33 mV.

The error of ``make pybert`` by cause, each term from one change to the run or from the project's own
comparison (``model.ami_tx``, pyibis-ami with the V-t edges, on the same release copy and the lane's kind of
bits):

.. list-table::
   :header-rows: 1
   :widths: 34 30 12 12 12

   * - cause
     - sized by
     - tt
     - ss
     - ff
   * - ideal edge
     - ``make pybert`` against ``--edge``
     - +2.34 mV
     - +2.97 mV
     - +2.65 mV
   * - the model's own error
     - ``model.ami_tx`` against the transistor eye
     - +1.23 mV
     - +1.60 mV
     - +0.22 mV
   * - PyBERT's channel and Rx against the project's comparison
     - ``--edge`` against ``model.ami_tx``
     - +0.24 mV
     - -0.24 mV
     - +0.06 mV
   * - zout and C_comp from the typ column
     - none in the one-corner copy
     - 0
     - 0
     - 0
   * - total
     - ``make pybert`` against the transistor eye
     - +3.81 mV
     - +4.34 mV
     - +2.92 mV
   * - C_comp halved twice, without the entry
     - ``--released-c-comp`` against ``make pybert``
     - +2.42 mV
     - +1.87 mV
     - +2.94 mV

PyBERT has no Tx edge. Its IBIS transmitter is an ideal step behind Rs and Cs, and it reads neither [Ramp]
nor the V-t tables. The bench's ``--edge`` multiplies the corner's V-t edge (``model.ami_tx.edge``, the
sink's switching fraction) into the through paths of the channel. PyBERT builds the channel from SDD21 and
the reference impedance alone, so this equals a source with that edge, apart from the edge acting twice on
the small round-trip reflections. The edged channel reads 14.25, 14.32 and 14.34 dB at 12.5 GHz. The edge is
left out of the recipe, because it would need an edited channel file for every channel and corner. With the
edge in place, the C_comp halving is worth 3.22, 2.88 and 2.89 mV, so the terms depend on their order by up
to 1 mV.

The behaviours that move PyBERT's figure, each measured alone at tt on the model that ``make ibis`` wrote at
commit 3027837, before the C_comp entry (``runs/pybert_tt.txt``). They were not run again.

.. list-table::
   :header-rows: 1
   :widths: 62 20 18

   * - behaviour
     - eye height
     - move
   * - the settings above, without the C_comp entry
     - 91.38 mVppd
     -
   * - PyBERT's default vod of 1 V, not taken from the IBIS tables
     - 230.01 mVppd
     - +138.63 mV
   * - PyBERT's default Rx capacitance of 0.5 pF a leg
     - 66.81 mVppd
     - -24.57 mV
   * - no Vmeas, so zout is taken at Vdd/2, where the sink does not operate (93.68 ohm differential
       instead of 99.77)
     - 94.45 mVppd
     - +3.07 mV
   * - compared bits from an odd bit (GetWave stretches the even unit intervals)
     - 89.80 mVppd
     - -1.58 mV
   * - AMI_Init alone, without the duty error
     - 91.25 mVppd
     - -0.13 mV
   * - PyBERT's default noise (rn and pn_mag 10 mV)
     - 91.67 mVppd
     - +0.29 mV
   * - f_max 100 GHz, nspui 64, or the channel on a 10 MHz grid
     - 92.01, 91.57, 91.43 mVppd
     - +0.63, +0.19, +0.05 mV

A tool that builds the analog model from the IBIS tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- Output impedance. Take it from the slopes of [Pullup] and [Pulldown] at Vmeas, where both give
  ``R_leg``. At Vdd/2 the sink is out of that region and the [Pulldown] slope reads 43.6 ohm at tt, so a
  tool that ignores Vmeas reads 93.68 ohm differential against 99.63, and PyBERT's eye rises by 3.1 mV.
- Vmeas. It is the typ value under [Model] and each corner's value under [Model Spec]. A tool that reads
  [Model] alone, as pyibis-ami does, takes the tt value at every corner, so use [Model Spec] or a
  one-corner copy at ss and ff.
- C_comp. The [Model] row is listed by value, so its min column is the ff value and its max column the ss
  value. Take each corner's value from [C Comp Corner]. Count it once on each leg, pad to ground, which is
  C_comp/2 differential. The sink-on part of the pad capacitance is in the V-t tables.
- Termination. The 50 ohm termination is inside both pull tables and there are no clamp tables. Add no
  termination of your own on the die side, and take the sink's switched current as the difference of the
  two tables at the same pin voltage.
- Edges. Each edge has two V-t tables, 50 ohm to 0.7 V first and 50 ohm to ground second, on one time
  axis, so a tool that solves the pull-up and pull-down switching from two fixtures can use them as they
  stand. A tool that takes one table should take the 0.7 V one, which is the operating load, as
  ``model.ami_tx`` does. Into ground the low state pulls the pin to 0.17 to 0.19 V, where the sink is out
  of saturation, so that fixture's falling edge is slower. An ideal edge reads 2.34, 2.97 and 2.65 mV
  high at tt, ss and ff in PyBERT (section PyBERT).
- AMI inputs. Set ``tx_taps`` to one of the 64 listed settings, and ``corner_column``, ``unit_reference``
  and ``ui_diff`` to the corner in use, the last with its sign.

A tool that reads only the C_comp columns of [Model], or drops [Model Spec], gets the values below at each
corner (``make ibis IBIS_JOBS=1`` at commit c35d10a, ``runs/ibis_fixtures.txt``). The output impedance is
pyibis-ami's, a leg, on a one-corner copy of each column. Rref, Vref, Cref, Rref_diff and Cref_diff are the
same at every corner, so dropping [Model Spec] loses nothing of the reference load.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt (typ)
     - ss (min)
     - ff (max)
   * - C_comp, [C Comp Corner]
     - 167.79 fF
     - 174.40 fF
     - 161.19 fF
   * - C_comp, the column of [Model] alone
     - 167.79 fF
     - 161.19 fF (-7.6 %)
     - 174.40 fF (+8.2 %)
   * - Vmeas, [Model Spec] / [Model Spec] dropped
     - 0.5992 / 0.5992 V
     - 0.5881 / 0.5992 V
     - 0.6073 / 0.5992 V
   * - output impedance at the corner's Vmeas / at the tt Vmeas / without Vmeas
     - 49.52 / 49.52 / 47.05 ohm
     - 44.69 / 44.69 / 42.58 ohm
     - 54.67 / 53.98 / 50.72 ohm

The package is zero by intent. The model stands at the die pads, and the user's own package or board model
carries everything beyond them. A tool that puts its own default package in place of the zero R_pkg, L_pkg
and C_pkg adds one that this die does not have, and the converter of the design review's finding R36
doubled the typ edges that way. [Notes] says the same.

The project's own comparison (``model.ami_tx``, pyibis-ami with these rules and the V-t edges) gives 85.60,
77.87 and 90.87 mVppd at tt, ss and ff on the model of commit 3027837 and the lane's kind of bits, against
84.71, 73.71 and 91.46 mVppd on transistors (``runs/pybert_tt.txt``, ``pybert_ss.txt``, ``pybert_ff.txt``).
On the present model, on the lane's ladder at the lane's own even/odd UI difference, it gives 79.75 (at
0/21/11), 74.86 and 87.90 mVppd (``runs/ami_vs_lane.txt``).

What was not run
----------------

- Layout. The slice is pre-layout, nothing analog is drawn and no analog block is extracted. Wire loads
  are estimates, and the wire-load study doubles them. The lane takes the gearbox as the synthesised
  netlist, not the routed one.
- Noise. ngspice's devices are silent in transient, so no transistor run carries device noise.
- Error rate. 127 bits in a noiseless transient prove no low error rate. A rate from the model is an
  estimate with its stated jitter (0.4 ps rms random jitter and the duty residual, no voltage noise).
- Channels. The 14 and 17 dB channels are the project's own models, and no compliance with a standard is
  claimed.
- Mismatch outside the duty runs. The lane and the other benches run without mismatch.
- The logic on transistors. The lane drives the codes that the logic found on the model as fixed levels,
  and the DCC loop closes on the duty model only.
- Start-up at ff (``runs/startup_r3.txt``) and the lane at 28 Gb/s.
- The energy breakdown by block at ss and ff (``make energy`` ran at tt only).
- The items on ``signoff/pending`` besides the rows of the 2:1 tap mode:

  - ``review_lane_run_time``. The lane takes 2.1 CPU seconds a sent bit alone and 2.7 to 3.0 in a whole CI
    run, which took 48.2 minutes (CI run of 0d7ab3d), against the plan's one second a bit and 30 minutes,
    out of reach after the attempts recorded in the design notes (Run time, Lane cost).
  - ``review_ss_eye_ideal``. The ss eye is 95.2 % of an ideal Norton driver at the same taps, against the
    aim of 98 % (Driver banks).
  - ``ibis_golden_parser``. The IBIS golden parser is not on this machine.
- An outside IBIS-to-SPICE converter on the release with two V-t fixtures an edge. The project does not
  use one, so none was installed.

Plots
-----

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - picture
     - generator
     - run
   * - ``training_tt.png``
     - ``python -m model.train --trace``, then ``python -m doc.training_trace``, by hand
     - ``runs/training_tt.txt``
   * - ``channel_loss.png``
     - ``python -m model.channel --plot``
     - the channel model
   * - ``eye_tt.png``
     - ``measure.lane_measure --plot``, from ``benches/lane.tcl``
     - the tt lane of commit 1a06bb2, taps 1/21/10
   * - ``bathtub_17db.png``
     - ``python -m model.bathtub --plot``
     - ``runs/stretch_17db.txt``
