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
