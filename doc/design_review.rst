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
       and -26 (ss), and the sign at +-6 ps is right in both swap states at every corner. The logic bench
       cases stand under ``logic`` and ``duty_bench`` in ``signoff/pending``.
   * - R2
     - Four CML pairs of the CK12 path give about 4.5 ps sigma of UI difference, so a +-2 ps DCC range fails
       for a seed that adds +5 ps at ss.
     - high
     - ``cml_dcc`` is 7-bit signed with +-20 ps of UI difference at 0.31 ps a step.
     - DCC code curve in ``runs/dcc.txt``: +-23 ps at ss, +-30 ps at tt, monotonic over the codes run.
       The six-seed run stands under ``duty_bench``.
   * - R3
     - The word clock came through a receiver biased by the sequencer's first step, so with en low nothing
       ever ran.
     - high
     - The CML clock bias is on whenever the reference is present, ``en`` gates only the driver bias, and
       ``bias_gen`` gives ``bias_ok``.
     - Start-up transient ``runs/startup_r3.txt``: with en low, the word clock toggles 5.47 CK1 periods
       after the reference starts to ramp, at tt.
   * - R4
     - Trimming at main 31 and running at 3/21/8 leaves each selector's own duty error, and pulse-width
       distortion on 1010 reads as duty error.
     - high
     - Order driver bias, tap load, DCC, run. A TAPS or ffe_off write reruns the DCC. The loop reads both
       pattern phases and both comparator polarities, and the duty row is measured on PRBS7 at the run taps.
     - ``logic`` and ``duty_bench`` in ``signoff/pending``.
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
     - Block run ``runs/seldrv_r7.txt``: tau 6.00 ps at tt and 6.15 ps at ff. The de-emphasis row stands
       under ``launch_bench``; the driver's own check misses 9 dB at ss (8.96 dB).
   * - R8
     - A budget eye taken on PRBS7 repeats the model row, and is 21 to 30 % below the PRBS7 eye.
     - medium
     - The budget writes its two worst-case sequences, the lane sends them after PRBS7, and the budget row
       compares on those bits.
     - ``budget`` in ``signoff/pending``.
   * - R9
     - The plan's lane started at the 16 lanes, not at the parallel word.
     - medium
     - The gearbox enters the lane as its synthesised netlist on the kit's cells.
     - ``gearbox_in_lane`` in ``signoff/pending``. The lane now starts at the 16 lanes.
   * - R10
     - The CPU table left out the wire-load lane, the second launch point and the fault reruns.
     - medium
     - About 130 CPU minutes, near 20 minutes on 8 cores.
     - The CI log times each bench. The README gives the lane's run time.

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
     - The loop searches the DCC code at the run taps and again with the FFE off, and sets the mean of the two
       codes (weights 0.83, 0.13, 0.05). The residual budget carries the remaining selector skew.
     - ``review_dcc_selector_skew`` in ``signoff/pending`` (the DCC loop is not built yet).
   * - S2
     - V-t tables taken at 3/21/8 settle at 10 units, so a simulator that applies the AMI taps on top counts
       the FFE twice, and nothing compares the .ibs tables with the transistors.
     - high
     - V-I and V-t are recorded with all three banks enabled and all 32 units steered together, leaving the
       taps to the AMI library. The transmitter of the ami_vs_lane run is built only from values parsed from
       the .ibs file.
     - ``review_ibis_ffe_twice`` in ``signoff/pending`` (IBIS is not built yet).
   * - S3
     - 127 is odd, so over one PRBS7 period the two clock phases see different edges. The pad pole alone
       reads as about 1.1 ps of false UI difference.
     - high
     - duty_trim is measured over 254 consecutive bits, so that every PRBS7 edge occurs once on each phase.
     - ``review_duty_254_bits`` in ``signoff/pending`` (the duty bench is not built yet).

Findings that the plan already covered, confirmed by the first round: the tap latch table, the bit order,
return loss with the planned capacitance, output headroom, energy and the timing at the clock boundaries.
