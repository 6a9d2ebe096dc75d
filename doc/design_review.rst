Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below came with a failing case worked by hand, and the plan was fixed
before the blocks were drawn up. A second round of cases came later, also from reading the plan and the
specification, with nothing simulated. No limit of the specification was eased by either round.

The last column names the test or run that covers each finding. Where the part is not built yet, it names
the key under which the case stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The detector pair offset (14 mV sigma, 5.7 ps at 2.5 mV/ps) pushes the plain flip of the DCC search
       out of range at +3 ps for a 1 sigma seed, so an in-range error ends in dcc_fail.
     - high
     - ``duty_det`` has a +-48 mV offset trim (6 bits, 1.5 mV) and a cal switch that gives both comparator
       inputs the same RC average. The loop nulls the offset before it searches the DCC.
     - Block run ``runs/duty_det_r1.txt``: with a 42 mV pair offset the trim flips at code -28 (tt, ff)
       and -26 (ss), and the sign at +-6 ps is right in both swap states at every corner. Logic bench cases
       ``detector_offset_plus_42mv`` and ``detector_offset_minus_42mv`` end dcc_done without dcc_fail (trim
       -28 and +28). The duty bench prints both flip codes for every seed and sign (``runs/duty_tt.txt``).
   * - R2
     - Four CML pairs of the CK12 path give about 4.5 ps sigma of UI difference, so a +-2 ps DCC range fails
       for a seed that adds +5 ps at ss.
     - high
     - ``cml_dcc`` is 7-bit signed with +-20 ps of UI difference at 0.31 ps a step.
     - All 128 codes at each corner in ``runs/dcc.txt`` (``make dcc-sweep``): +-20.2 ps or more with the
       settling stage of R19, monotonic. The duty bench prints the UI difference at code 0 for each seed.
       With the previous stage seed 2 at -3 ps ended in dcc_fail at ff. With the settling stage no seed
       ends in dcc_fail at any corner (CI run of f4790b2, README, Results).
   * - R3
     - The word clock came through a receiver biased by the sequencer's first step, so with en low nothing
       ever ran.
     - high
     - The CML clock bias is on whenever the reference is present, ``en`` gates only the driver bias, and
       ``bias_gen`` gives ``bias_ok``.
     - Start-up transient ``runs/startup_r3.txt``: with en low, the word clock toggles 4.49 CK1 periods
       after the reference starts to ramp at tt (5.47 with the earlier plain-mirror bias).
   * - R4
     - Trimming at main 31 and running at 3/21/8 leaves each selector's own duty error, and pulse-width
       distortion on 1010 reads as duty error.
     - high
     - Order driver bias, tap load, DCC, run. A TAPS or ffe_off write reruns the DCC. The loop reads both
       pattern phases and both comparator polarities, and the duty row is measured on PRBS7 at the run taps.
     - Logic bench cases ``taps_rewrite_after_done`` and ``ffe_off_after_done``. The duty bench runs on
       PRBS7 at the budget's taps with rising and falling edges apart, and seed 6 carries +14 mV on the main
       pre-driver pair (0.555 ps worst at tt, ``runs/duty_tt.txt``).
   * - R5
     - 170 bits less the channel flight, serialiser latency and history left fewer than 127 compared bits.
     - high
     - The lane's run length is its lead-in, 127 PRBS7 bits, the measured serial latency and the channel
       delay taken from the model's S21.
     - The lane prints ``latency_ui``, ``first_bit_ns``, ``last_bit_ns`` and ``bits_compared`` (58 UI and
       127 bits at tt, ss and ff). The measurement test ``test_run_one_bit_short`` gives 126 compared bits
       for a run one bit short.
   * - R6
     - A diode input at 0.35 to 0.45 V loses 7 to 9 % of the reference in the bench's 50 kohm shunt.
     - medium
     - ``bias_gen`` holds its input at 0.1 V or less.
     - Block run ``runs/bias_r6.txt`` at ss: 59.7 mV on the pin and 98.8 uA into it at res_scale 0.9,
       61.5 mV and 98.8 uA at 1.1.
   * - R7
     - With rvt switches and 2.7 mA of pre-drivers the main bank edge is 13 ps at tt and 17 ps at ff, so the
       de-emphasis falls below 9 dB.
     - high
     - slvt switches, 3.9 mA in the pre-drivers, edge budget 7 ps at tt and 9 ps at ff.
     - Block run ``runs/seldrv_r7.txt``: tau 6.00 ps at tt and 6.15 ps at ff. Launch bench
       (``runs/launch_signoff.txt``): 9.50 dB least, at ss with res_scale 1.1.
   * - R8
     - A budget eye taken on PRBS7 repeats the model row, and is 21 to 30 % below the PRBS7 eye.
     - medium
     - The budget writes its two worst-case sequences, the lane sends them after PRBS7, and the budget row
       compares on those bits.
     - ``make budget`` at tt and ss (``runs/budget_tt.txt``, ``runs/budget_ss.txt``): the worst-case eye at
       ss, 0/21/11, is 59.5 mVppd against the model's 73.4 mVppd on PRBS7. The lane sends both sequences
       and prints budget_eye_error_pct (9.96 % at ss, ``runs/lane_ss.txt``).
   * - R9
     - The plan's lane started at the 16 lanes, not at the parallel word.
     - medium
     - The gearbox enters the lane as its synthesised netlist on the kit's cells.
     - The lane includes the synthesised gearbox and prints its device count (2,958) and latency
       (``runs/lane_tt.txt``).
   * - R10
     - The CPU table left out the wire-load lane, the second launch point and the fault reruns.
     - medium
     - About 130 CPU minutes, near 20 minutes on 8 cores.
     - The README gives each bench's CPU time. The lane now takes 25 to 35 CPU minutes a corner and the
       duty bench about 52, so the whole run is over the plan's 20 minutes (``review_lane_run_time`` in
       ``signoff/pending``).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The DCC nulls the 1010 average, where main, post and pre weigh 0.66, 0.25 and 0.09. On PRBS data
       the crossing weights are 0.81, 0.13 and 0.05, so each selector's own clock error leaves about
       0.48 ps sigma of residual, which the residual budget omits.
     - high
     - The loop searches the DCC code at the run taps and again with the FFE off, and rounds the mean of
       the eight flip codes of both searches once (weights 0.83, 0.13, 0.05). The residual budget carries
       the remaining selector skew.
     - Logic bench cases ``selector_skew`` and ``single_rounding``. The residual budget with the selector
       term is 0.19 + 0.3 + 0.3 + 0.16 = 0.95 ps (design notes, clock path). The duty bench measures
       the residual on transistors with six seeds.
   * - S2
     - V-t tables taken at 3/21/8 settle at 10 units, so a simulator that applies the AMI taps on top counts
       the FFE twice, and nothing compares the .ibs tables with the transistors.
     - high
     - V-I and V-t are recorded with all three banks enabled and all 32 units steered together, leaving the
       taps to the AMI library. The transmitter of the ami_vs_lane run is built only from values parsed from
       the .ibs file.
     - ``benches/model/ibis.sp`` takes V-I, V-t and C_comp at 3/21/8 with every unit on one leg, and the
       AMI library scales its taps from the measured unit steps. The lane builds its transmitter from the
       parsed one-corner .ibs and the library, and the rows ibis_parse and ami_vs_lane judge it at every
       corner.
   * - S3
     - 127 is odd, so over one PRBS7 period the two clock phases see different edges. The pad pole alone
       reads as about 1.1 ps of false UI difference.
     - high
     - duty_trim is measured over 254 consecutive bits, so that every PRBS7 edge occurs once on each phase.
     - The duty bench measures 254 consecutive PRBS7 bits in each verifying transient. The measurement test
       ``test_254_bits_cancel_pattern_dependent_edges`` shows 127 bits reading a false difference.

Findings that the plan already covered, confirmed by the first round: the tap latch table, the bit order,
return loss with the planned capacitance, output headroom, energy and the timing at the clock boundaries.

Review of the first lane
------------------------

After the first transistor lane, one reviewer read the cells, blocks, lane deck, block benches and recorded
runs, ran one block bench at a crossed corner and ran the lane from a clean clone. Each finding was checked
against the files it names. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R11
     - The launch check hung the far-end 150 fF on the near-end pads, so de-emphasis read 8.96 dB at ss on
       about twice the pad capacitance.
     - high
     - The launch bench loads each pad with 50 ohm to the termination supply only. The far-end pad stays
       behind the channel, in the lane.
     - Launch bench at every corner and at ss with res_scale 0.9 and 1.1: 364.3 mVppd FFE off at ss, 9.50 dB
       least de-emphasis (``runs/launch_signoff.txt``).
   * - R12
     - bias_gen had no replica, so every CML swing followed res_scale. The CK12 tree swung 0.289 V at ss at
       DCC code 63, and the DCC and tree benches stood in for the seldrv clock inputs with cml_mux2 loads.
     - medium-high
     - bias_gen sets vbn_cml with a loop around a half-scale latch replica held at 0.571 vdd of load drop.
       The DCC and tree benches carry the three real seldrv.
     - ``make dcc-sweep``: least CK12 swing over all codes 0.335 / 0.361 / 0.348 V at ss / tt / ff, 0.334 V
       at ff models with 0.665 V and 85 C (``runs/dcc.txt``, ``runs/clock_tree.txt``).
   * - R13
     - The DCC step was 0.62 ps at ff against 0.31 ps planned, and monotonicity was run on 13 of 128 codes.
     - medium
     - The DAC unit current comes from a degenerated rvt source that tracks the corner, and the loop rounds
       the eight flips of its two searches once. Residual budget recomputed with S1.
     - All 128 codes at each corner: step 0.323 to 0.372 ps, monotonic, range +-21.6 ps or more
       (``runs/dcc.txt``). Duty bench over six seeds: 0.555 ps (tt), 0.866 ps (ss) and 0.435 ps (ff) worst.
   * - R14
     - lane.sp defined duty_ps=0 after the stimulus set it, so a +3 ps lane simulated 0 ps.
     - high
     - duty_ps is defined once, in the lane's stimulus. ngspice measures CK12 high minus low at the slice
       pins, and the lane fails if it differs from the setting by more than 0.5 ps.
     - Every lane run prints ck12_high_minus_low_ps = 6.000 at +3 ps (``runs/lane_tt.txt``).
   * - R15
     - The slice gave the gearbox no CK1-rate clock, and wck, det_out and ld had no next-stage loads.
     - medium
     - clock_tree exports ck1cmos with its wire to the gearbox. ld, wck and det_out carry their wires and
       loads.
     - Boundary bench ``gearbox_ser4``: 295.9 ps setup at ss and 316.0 ps at ff against 100 ps
       (``runs/lane_gearbox_ser4.txt``). In ``benches/timing.tcl`` of the wire-load study, 297.2 ps at ss
       and 318.6 ps at ff with doubled wires (``runs/wireload.txt``).
   * - R16
     - The ff lane took about 25 CPU minutes against 7 at tt.
     - medium
     - The cost was Newton iterations at ff (8.9 a point, 880 rejected points). The lane runs gear
       integration with a 2 ps step, which moves the eye 0.21 % at tt and 0.27 % at ff.
     - ``runs/lane_runtime.txt``. The gearbox and the budget's longer sequences then raised a corner to 3.0 to
       4.0 CPU seconds a bit (CI run of d490f4b, 40.5 minutes in all). Gear at 3 ps and a gearbox without reset
       both stopped on the word input (``runs/lane_gearbox_noreset.txt``), so the CPU target is not met
       (``review_lane_run_time`` in ``signoff/pending``).
   * - R17
     - ``make lane`` printed a met lane and exited 1.
     - medium
     - The lane's own failures (simulation, measurement, lead-in, duty) exit non-zero inside the bench.
       ``make lane`` passes ``signoff sim``'s own exit status through, runs the lane at normal wire load
       only, and with the IBIS-AMI model in the lane every row of the bench is measured.
     - ``make lane CORNER=ss`` in a clean clone of commit 216b2f8 exited 0 after 38 minutes, with every row
       of the bench met (ami_vs_lane 0.353 %, ibis_parse 0). ``tests/test_make_lane.py`` holds the exit
       status against a stand-in ``signoff``.
   * - R18
     - At ss valid data reached the far end only between bits 62 and 70 against a 64-bit lead-in.
     - high
     - The lead-in is 128 bits. The lane prints the first matching bit and fails when fewer than 16 bits
       before the compared window match those sent.
     - At ss the far end first matches at bit 94, 34 bits ahead of the window (``runs/lane_ss.txt``).
       Measurement tests on a short lead-in.

Review after the third landing
------------------------------

After the logic, model, corners and wire-load study landed, one reviewer read the cells, blocks, benches,
logic and run records and ran the DCC curve deck at ss with doubled wires, reading high minus low at each
stage of the CK12 path. Each finding was checked against the run records that it names. No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R19
     - The DCC output swung 0.168 to 0.190 V of its 0.35 V settled level, so the CK12 path multiplied the
       clock duty error (6.02 ps at the receiver became 9.42 ps after the DCC at ss with doubled wires,
       and the pad UI difference was 2.05 times the pin's high minus low at ff). Seed 2 at -3 ps at ff
       needed 23.1 ps against the 21.6 ps range and ended in dcc_fail.
     - high
     - ``cml_dcc`` has a light core stage that carries the offset DAC and a 128-fin buffer that drives the
       tree input. The range comes from DAC current on settled edges (rvt DAC switches, 8.6 kohm unit
       degeneration), and the slope capacitors are gone. The cell draws 1.03 mA at tt, 0.23 mA over the
       plan.
     - ``make dcc-sweep`` at ss, tt and ff (``runs/dcc.txt``): the DCC output settles to 97.5, 97.4 and
       93.4 % at code 0, range +-20.9, +-21.7 and +-20.2 ps, mean step 0.329, 0.341 and 0.318 ps, monotonic,
       tree swing 0.354 V or more, duty gain from the pins to the tree 1.07, 1.13 and 1.22. The duty bench
       in the CI run of commit f4790b2 ends with no dcc_fail over six seeds at any corner, with 0.431, 0.486
       and 0.472 ps at tt, ss and ff (``runs/duty_dcc.txt`` has the runs of the DCC stage on the
       duty bench before R20, which gave the same three figures).
   * - R20
     - With doubled wires at ss the duty bench left 1.086 ps (seed 6 at +3 ps), and the residual followed
       the sign of the clock error.
     - medium-high
     - The duty bench measures each seed's curve about the code that the loop is expected to reach, with
       the run's own clock error applied, and pre and post skew apart on a split pattern. On the old DCC
       cell the loop ended on the same codes and the row stayed at 1.0859 ps. The residual was half the
       difference between the run-tap and FFE-off searches, which the loop averages, plus PRBS7 less the
       1010 read at the run taps, which follows the sign. The settling DCC of R19 roughly halves the
       correction that the loop must make.
     - ``runs/duty_wireload.txt``: with both changes, 0.523 ps at ss with doubled wires (+0.06 to +0.52 ps
       at +3 ps, -0.16 to +0.30 ps at -3 ps, no dcc_fail), and ff with doubled wires in the same record.
   * - R21
     - Device evaluation took 83 to 85 % of the lane's CPU, and the gearbox and its word buffers held 63 %
       of the devices.
     - medium
     - The lane saves only the five vectors that its measures read (65 MB against 1.5 GB, with the same
       time points, iterations and eye). Gear at 2.5 and 3 ps stops at ff at word-clock edges inside the
       gearbox flops, where 16 or 32 flops switch in one step. w0 was only the first node in matrix
       order. No fix was found, so the lane stays at 2 ps.
     - ``runs/lane_runtime.txt`` (Lane cost with the gearbox). The lane's cost stays open as
       ``review_lane_run_time`` in ``signoff/pending``.

Checked and sound at that review: the DCC loop's successive approximation, the sequencer's handling of a
TAPS write during calibration and its time-outs, the 32-unit rule, the calibration time against its wait,
the DCC curve's interpolation, and the benches' honesty (no ideal element in cells or blocks, clocks and
data through 50 ohm, the CK12 duty measured at the pins).

Review of the flow and IBIS-AMI landings
----------------------------------------

After the flow, the fourth fault, the settling DCC stage and the IBIS-AMI model landed, four reviewers
worked side by side. One read the cells, benches, IBIS writer, AMI source and flow. One called the released
AMI library with bad and edge inputs under the address and undefined-behaviour sanitisers. One loaded the
released model in PyBERT 11.2 over the project's 14 dB channel written as Touchstone. One wrote its own
peak-distortion analysis on the budget's pulse responses. Each finding was checked against the run or
file that it names. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R22
     - The .ami gave tx_pre 0..3, tx_main 14..31 and tx_post 0..15 independently, 1,152 combinations of
       which 64 are legal. With 1/21/11 AMI_Init returned 0 and left the impulse unequalised, and
       pyibis-ami raised nothing, so a tap sweep read an unequalised channel without an error.
     - medium-high
     - One input, ``tx_taps``, a String List of the 64 legal settings written pre/main/post (default
       ``"1/21/10"``, FFE off ``"0/31/0"``). The library still checks the rule. The datasheet names the
       three settings whose main tap is smaller than pre plus post (2/15/15, 3/15/14 and 3/14/15, with an
       inverted low-frequency gain). The budget ranks them with the others, and over the 14 dB line at tt
       their eyes are closed and they rank 50th, 51st and 60th of 64.
     - ``tests/test_ibis.py``: every value of ``tx_taps`` at typ, min and max through pyibis-ami's
       AMIModel gives Init success and exactly the weights of that setting (192 runs), and 1/21/11,
       0/32/0 and 4/21/7 are refused.
   * - R23
     - With the early derate dropped, every real flow row passed and only the read-back derate (0 %) failed,
       because the faulted layout was built and judged under the same weakened constraints.
     - medium
     - The derate read back stays as a guard. The final timing reads the project's constraints, not the
       flow's copy of them. The fourth fault gives the flow's fast corner the slow libraries, a slip in the
       flow script, so every repair sees two slow corners.
     - The flow bench on the patched tree of commit 0ff35df gives fast hold -19.74 ps on 274 endpoints
       (row ``flow_hold_fast``), and the intact tree meets every flow row (``runs/flow.txt``). That fault
       was later replaced, because its miss came from port pessimism (R30).
   * - R24
     - C_comp read typ 162.28, min 169.51 and max 155.34 fF, out of the value order that the IBIS golden
       parser holds under [Model].
     - medium
     - C_comp is listed by value (typ tt, min ff, max ss), [Notes] names the corner of each value, and
       [C Comp Corner] gives the same values by corner. Every other triple under [Model] follows the corner
       order that IBIS gives it.
     - ``tests/test_ibis.py`` holds the order of every triple under [Model] in the written .ibs, for one
       corner and for three, with C_comp unequal in both orders. The IBIS golden parser is not on this
       machine, so the .ibs has not been through it (``ibis_golden_parser`` in ``signoff/pending``).
   * - R25
     - A parameter string nested 100,000 lists deep overflowed the stack of the library's reader. A sample
       interval of +inf or 1e-300 s passed the positive check and overflowed a float-to-integer cast. A NaN
       in the impulse and a negative GetWave size returned 1 with no message.
     - medium
     - The reader stops at 32 nested lists. Init refuses a bit time or sample interval that is not finite
       and positive, a sample interval larger than the bit time or smaller than a 1,048,576th of it, a row
       span that is not finite, a non-finite impulse sample and a tap crossing a unit interval or more from
       main's. GetWave refuses a negative size or a missing wave, with the message in its output
       parameters.
     - ``make ami-check`` (in CI): the library built with the address, undefined, float-cast-overflow and
       float-divide-by-zero sanitisers, a C++ driver of good and bad calls with leak detection, and the
       AMI unit tests on the same build. A copy with an off-by-one read, one that leaks in AMI_Close and the
       old library at 1e-300 s each stopped it with a sanitiser report.
   * - R26
     - The AMI's even/odd UI difference was written 0.431, 0.486 and 0.472 ps, though the ff worst case in
       the duty record is -0.472 ps, and the values were typed again in the model bench.
     - low
     - Signed values in one file, ``model/duty_residual.txt``, which the IBIS writer and the model bench's
       17 dB estimate both read.
     - ``tests/test_ibis.py`` holds each value and sign against the seed tables of ``runs/duty_dcc.txt``,
       and a GetWave test measures -0.472 ps on the duty bench's own even/odd reading.
   * - R27
     - The gearbox samples wck as data on ck1, and the constraints gave one 30 ps lag for the rising edge at
       both corners. The falling edge had no stated lag.
     - low
     - The clock tree bench measures both edges of wck against the ck1cmos rise that toggled the divider,
       and the constraints carry early and late latencies for each edge (rise 39 and 69 ps, fall 36 and
       62 ps). The flow record names the worst setup and hold path at each corner.
     - ``runs/wck_lag.txt`` (ss, tt and ff, and ss and ff with doubled wires), ``runs/flow.txt`` (commit
       0ff35df): the half select keeps 57.32 ps of fast hold on the rise and 55.69 ps on the fall.
   * - R28
     - PyBERT 11.2 showed 2.8 times the transistor eye with its own 1 V vod and only the typ corner, took
       zout at Vdd/2 where the sink does not operate and halved C_comp twice. Nothing in the model told a
       board team.
     - medium
     - Vmeas at the leg's mid swing under [Model] and in [Model Spec], a Touchstone copy of each channel
       with its port order stated, ``make pybert``, and a datasheet section on using the model in PyBERT
       and in a tool that reads the IBIS tables, with the settings that give the transistor eye and the
       size of each tool behaviour that moves it.
     - ``make pybert`` at tt, ss and ff on the release copy (``runs/pybert_tt.txt``, ``runs/pybert_ss.txt``,
       ``runs/pybert_ff.txt``).
   * - R29
     - An ideal Norton driver gave 86.69, 80.15 and 90.89 mVppd at tt, ss and ff against 84.71, 73.71 and
       91.46 on transistors, 92 % at ss, and the released unit steps drooped by 4 to 18 % over 450 ps.
     - low
     - No change in the cells, because the ss eye keeps 33.7 mV of margin. Measured like the lane (the
       ladder at rest, the lane's eye measure), the ideal driver gives 85.88, 77.66 and 89.55 mVppd, so the
       transistor lane is 98.6, 94.9 and 102.1 % of it, and 2.5 mV of the 6.4 mV came from a line charged
       at the start. Of the 3.95 mV left at ss, the pads and the unit current take 3.1 mV (the same at
       tt), slower edges 1.3 mV (the switch pair's common source falls 47 mV at each edge and the tail
       drain from 93 to 72 mV), edge asymmetry 0.1 mV and the lane's duty residual under 0.2 mV, and
       0.9 mV lies beyond the linear model. The droop is mostly the CK12 ripple that each lone-bit record
       keeps, divided by twice the tap's units and summed every UI (6, 3 and 4 % without it at ss). The rest
       is each segment's tail gate, kicked through its gate-drain capacitance at every edge and recharged
       through one single-fin transmission gate. Each lone bit is now taken against the steady waveform of
       the CK12 period before it, so the pulses and the unit steps carry no ripple, and post's rows past its
       record hold the mean of its last UI instead of its last sample, which was 2.3 to 5.8 % high.
     - ``runs/r29_ss_eye.txt`` (driver bench and ideal-driver deck at ss, lane-model terms at ss and tt,
       commit 988f6b4). ``tests/test_blocks.py`` holds the pulses free of a one-period ripple, and
       ``tests/test_ibis.py`` holds post's last UI at the record's mean.

Review of the IBIS-AMI trust landing
------------------------------------

After the IBIS-AMI model was made safe in outside tools, the layout got a new fault and the lane at ff with
doubled wires ended, four reviewers worked side by side. One read the bench fix, IBIS writer, AMI source,
flow constraints and the account of the ss eye, and ran DC sweeps of the driver tail and switch at ss. One
called the released library 189 ways under the address, undefined-behaviour and float-cast sanitisers. One
loaded the release in PyBERT 11.2 with its own settings. One converted the .ibs into an ngspice buffer with
an outside IBIS-to-SPICE converter. Each finding was checked against the file or run that it names. No
limit was eased. Where a finding is still open, the last column names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R30
     - The layout fault (the fast corner given the slow libraries) fails fast hold by 19.74 ps only at
       input ports, through the 30 ps early-to-late source-latency spread of the word clock that OpenSTA
       does not remove through a reference pin. Without it the faulted path has about +10 ps.
     - medium-high
     - wck now has its late lag alone as source latency and the early lag returns as hold uncertainty on
       wck to ck1 paths, edge by edge, so a port budget sees one latency at both ends while the gearbox's
       half select keeps its early and late lag. The intact flow needs 105 hold buffers in place of 302
       and keeps every row (hold 32.52 ps at slow, 10.08 ps at fast). Rerun on these constraints, the
       old fault missed fast hold by only 0.76 ps at two word inputs, so it was replaced by routing cut
       short after its second pass (``DETAILED_ROUTE_END_ITERATION = 1`` left in the flow script), which
       leaves 23 detailed-route violations.
     - ``runs/flow.txt`` (intact and faulted runs, the same database timed with and without the spread),
       the fault ``tests/faults/flow_route_cut_short.patch`` on the flow_violations row in CI
   * - R31
     - At ss the driver tail sat in triode at rest (93 mV of drain against a vdssat of 122 mV) and the
       cascode too (83 against 153 mV), so each edge cost about 20 % of the unit's current for its length
       and the unit steps drooped. Each segment's tail gate was recharged through one single-fin gate.
     - medium
     - The cascode is gone and the switch has 24 fins a unit, so the common source sits at 271 mV at ss
       and the tail keeps 46.5 mV over its vdssat at the worst point of an edge. The replica in
       ``bias_gen`` is a whole unit with its switch at vdd, whose tail gate a follower sets from the
       switch drain, so its tail's drain follows the banks' across the corners (246.5, 250.5 and 258.4 uA a
       unit at ss, tt and ff). Each segment's tail gate has 30 fF a unit
       of decoupling behind a transmission gate of four fins a unit.
     - ``runs/driver_headroom.txt`` (probe at ss before and after, launch deck at res_scale 1.1, lane at
       ss against the ideal driver, launch, rl and model rows), and every row of the CI run named in the
       README.
   * - R32
     - The AMI library gives Init success with non-finite samples for extreme table values, accepts
       two-digit tap strings and leaks on a null memory-handle pointer.
     - low-medium
     - Init builds the impulse in its own row and refuses it, with the first bad sample named, unless every
       sample is finite. GetWave refuses a non-finite stimulus or output and leaves the wave and its
       history as they were. A tap field is one or two digits with no leading zero, so exactly the
       listed spellings pass. A null memory-handle pointer is refused before anything is allocated. The
       three legal settings whose main is smaller than pre plus post (2/15/15, 3/15/14, 3/14/15) get
       success with a message that names the inverted low-frequency gain.
     - ``tests/ami_driver.cpp`` and ``tests/test_ami_library.py`` under ``make ami-check`` (sanitised,
       with the leak checker), ``runs/ami_guards.txt`` (the same driver on the old source gave 312
       failed checks and 980 bytes leaked a null-handle call)
   * - R33
     - The .ibs gives Vmeas without its reference load, and vdiff on an output-only pair.
     - low
     - [Model] gives Vref 0.7, Rref 50, Cref 0, Rref_diff 100 and Cref_diff 0 beside Vmeas, and [Model
       Spec] repeats them at each corner. [Diff Pin] gives vdiff 0, as IBIS asks of an output-only pair.
       [Notes] says that Vmeas also sets the point where pyibis-ami reads the output impedance.
     - ``tests/test_ibis.py`` on the written file, ``make ibis`` (release copy under ``ibis/``)
   * - R34
     - The project's own AMI comparison read 5.6 % above the transistor eye at ss and 4.1 % at tt, and
       PyBERT 7.9 to 12.0 % above with the datasheet's settings.
     - low
     - ``unit_reference`` was the sum of end-of-record step levels, 2 to 10 % under the level that the
       analog part switches, and each tap's level the mean of its step's last UI, up to 15 % low. The
       library now takes each tap's level as the peak of its unit pulse and the writer gives
       ``unit_reference`` as the steered level of all 32 units in the fixture. The comparison reads the
       eye on the lane's 0.25 ps grid, on the lane's own ladder and at the lane's own even/odd UI
       difference. Init gives success with a message for the settings whose low-frequency gain is
       inverted (see R32). PyBERT halves C_comp twice (``Cs = ccomp[0] / 2``, then again in
       ``calc_G``), so the datasheet's recipe (section PyBERT) enters twice the pad's C_comp, which lowers
       the eye by 1.9 to 2.9 mV, and ``make pybert`` stops unless PyBERT reports Cs equal to the pad's
       C_comp. A corner other than typ runs from a one-corner copy, because PyBERT reads the typ column
       alone. What remains is the ideal edge (2.3 to 3.0 mV) and the model's own error (0.2 to 1.6 mV).
     - ``runs/ami_vs_lane.txt``, the ami_vs_lane row of the CI run named in the README, ``make pybert`` on
       the release copy (``runs/pybert_*.txt``), ``make ami-check``
   * - R35
     - The budget chose 0/21/11 at tt where an earlier run chose 1/21/10, because the two lie within
       0.2 mV of each other, and the transistor eye moved by 4.3 %. The README and the pending list quoted
       runs that the code no longer reproduced.
     - low
     - A setting within 1.3 mV of the best worst-case eye (the spread of the budget's error against the
       transistor eye) is a candidate, and the lane model's PRBS7 eye decides among candidates. The
       README's table, its run-time paragraph, ``review_lane_run_time`` and the reference eyes of
       ``make pybert`` (``runs/lane_ci.txt``) come from one CI run, which the README names.
     - ``tests/test_budget.py`` (both orders, a setting just outside the band), ``runs/budget_tt.txt``,
       the CI run named in the README.
   * - R36
     - One V-t table an edge, so a converter that solves the switching coefficients from two fixtures an
       edge cannot build the buffer.
     - medium
     - The IBIS bench runs each edge twice at every corner, into 50 ohm to 0.7 V and into 50 ohm to
       ground, and writes both tables of an edge on one time axis, each naming its fixture. The bench
       stops unless each fixture's settled levels meet the pull tables on its load line within 5 mV, and
       ``make ibis`` checks the written file the same way (worst 2.26 mV). ``model.ami_tx`` takes the
       0.7 V tables by their fixture. The datasheet (A tool that builds the analog model from the IBIS
       tables) gives what a tool that reads only the C_comp columns or drops [Model Spec] gets at each
       corner, and says that the package is zero by intent. The outside converter was not run here.
     - ``tests/test_ibis.py`` and ``tests/test_ibis_file.py``, ``runs/ibis_fixtures.txt``, ``make ibis``
       (release copy under ``ibis/``)
   * - R37
     - On the 1010 pattern the loop trains on, mismatch can take the even/odd row past 1 ps, and the
       documents named no pattern.
     - low
     - The row names PRBS7 data at the run taps, and Calibration explains the 1010 read.
     - ``benches/duty.tcl``
