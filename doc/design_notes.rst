Design notes
============

Each design failure met on the way, with its cause and its fix. Block figures come from the block benches in
``benches/blocks`` and are recorded in ``runs/``. Lane figures name the lane run that gave them.

CML latch and selector
----------------------

- Starved tail on the first stack. An lvt data pair, a 10-fin lvt clock pair and a 20-fin lvt tail left
  the tail drain at 0.13 V at tt, so the latch drew 195 uA and swung 0.27 V. Every input sits near vdd, so
  the clock pair's gate-source voltage took the tail's headroom. A wider slvt clock switch fixed it.
- Low common source with an lvt data pair. The pair's gate-source voltage put the common source near
  0.24 V, leaving the tail about 0.17 V. An slvt data pair fixed it. It runs in triode when fully switched,
  which does no harm because the current still steers fully.
- Swing of 0.26 to 0.27 V at ss with 1.45 kohm loads. The ss to tt swing ratio was 0.76, from resistors
  10 % low, tail current 10 % down from DIBL at a 0.16 V drain, and 13 to 18 mV lost on the high level to
  leakage of the wide slvt devices at 85 C. A 40-fin clock switch, 28-fin data and cross pairs, a 22-fin
  tail and 1.55 kohm loads give 0.306 V at ss and 0.36 V at tt.
- Mislabelled delays in the first latch bench. Crossing indices were paired with the wrong edges and showed
  a 23 ps delay. Each measure is now tied to a named edge.
- ngspice takes no model name as a subcircuit parameter ("Undefined parameter").
- A ``.param`` in a deck overrode a value given to the block runner on its command line, so a late-data run
  that should have failed passed unchanged. The runner now puts command-line parameters after the deck.

Channel
-------

- A plain LC ladder of 822 sections of 2 ps, with loss every third section, matched the loss within
  0.15 dB to 30 GHz but took 352 s for 12 ns (about 24,000 elements and 10,000 nodes). Lossless coupled
  T lines now carry the inductance and capacitance, and the loss is lumped into cells between them.
- Equal 20 ps cells formed a grating with a notch at 25 GHz (28.0 dB against 23.8 dB). Cells of 10 ps
  cost about 150 s. The cells now average 20 ps with a seeded +-50 % spread of length, which holds the
  error within 0.5 dB to 30 GHz at 48 s for 12 ns.
- The leg-to-leg loss branches cost a third of the run time. They were moved to ground and scaled so that
  the differential mode stays exact. The common mode gets about 24 % too much dielectric loss in the ladder,
  while the scikit-rf network keeps the physical common mode.
- One Debye branch a decade left +-7 % ripple in the loss tangent (up to 0.35 dB). Seven branches from
  100 MHz to 100 GHz, fitted with real and imaginary parts weighted by their relative error, fixed it.
- A port renumbering before scikit-rf's mixed-mode conversion assumed another pairing and gave a wrong
  SDD21. scikit-rf already pairs inp, inn, outp, outn as wired, so the renumbering was removed and a test
  holds the result against the direct calculation.

Clock path
----------

- A 0.6 mA CK12 buffer driving ten clock inputs (1.0 to 2.4 fF each) plus 4 fF swung only 0.20 V and
  left a 13 ps UI error. ``cml_clkbuf`` has a ``scale`` parameter, and the tree drivers run at scale 2.
- The DCC was not monotonic at its major carry (code -1 to 0 fell by 0.23 ps). Switch current density
  differed between bits, the d-node wiring was the same for every bit, and one gate of each bit was driven
  harder than the other. Switch fins now equal source fins, the d-node wiring scales with the weight, and
  both gates of a bit are driven by like inverters sized with the weight.
- An AC-coupled ``cml2cmos`` gave 53 % duty, and after resizing its operating point failed because the
  chain had no defined DC state. It is now a DC-coupled pair with a mirror load.
- The first ``load_gen`` gave 25 ps of setup and released ld 33 ps before the next edge, eight gates after
  the CK6 fall. ck6 now clocks the flops directly as their inverted clock, and a NOR from the second flop's
  slave node drives ld.
- The first sizing gave +-16.4 ps of DCC range at ss and a tree swing of 0.262 V at code 63. A 13-fin unit
  diode, 96-fin pairs and 720 ohm loads a scale unit give +-23 ps and 0.289 V. The swing at ss at code 63
  stays below 0.30 V, and the DCC step (0.36 to 0.62 ps over corners) is coarser than the plan's 0.31 ps.
- The CK6 path repeats the CK12 stages, with its own DCC held at code 0, so the two trees track over
  corners (skew 3.3 to 6.2 ps). The slice therefore has five clock buffers and two DCCs, not four and one,
  and the tree draws 5.7 mA at tt.
- A DCC bench at ff at code -64 put its fifth rising edge past the end of the transient, and the failed
  measure was not caught. The transient is longer now, and the block runner fails on ``Error`` lines (its
  patterns used ``\b``, which is a backspace in Tcl, not a word boundary).

Driver and bias
---------------

- The copy amplifier of ``bias_gen`` ran out of headroom with an lvt pair, so the CML tails got 121 uA.
  An rvt input pair and an slvt cascode fixed it.
- A single-stage copy amplifier had 4.6 mV of offset, about 10 % of current in a copy device in triode.
  It is now two stages with 30 fF of Miller compensation (100 fF settled too slowly).
- A tail replica without the switch put the replica cascode's drain at 0.4 V against 0.2 V in the units,
  giving 175 uA a unit at ss. The replica now holds an on switch with its gate at vdd.
- Tails and cascodes at 6 to 9 uA a fin sat in deep triode at ss. 84-fin tails and 56-fin cascodes give
  250, 248 and 254 uA a unit at ss, tt and ff.
- bias_ok rose while vbc_drv was still at 0.3 V. 50 uA for the cascode bias, 100 fF on vbc_drv and an rvt
  pull-down raise its threshold.
- Resizing one switch of the pair from 10 to 14 fins left the other at 10, and the ss launch swing fell to
  295 mVppd with unequal levels. Both switches are 14 fins.
- A first pre-driver at 30 uA a fin behind a 0.35 V selector swing gave 0.21 V of pre-driver swing and an
  89.6 % current split at ss. 20 uA a fin, 0.4 V from the selector and 0.52 V loads give 99 % at ss.
- De-emphasis at main 21, post 11 is 8.96 dB at ss and 8.85 dB at ss with res_scale 1.1, against 9 dB.
  The first bit after a transition reaches 85 to 90 % of its level by the bit centre, because a 42-unit
  step settles through the pad pole (about 9 ps at ss) on top of the 6 ps pre-driver edge. 25 % more
  pre-driver current gained only 0.05 dB. This stays open with the launch bench.
- ``m=`` on an X instance of ``drv_unit`` had no effect. A segment of N units is one ``drv_unit`` with
  ``units=N``, which multiplies its fins and local wires. This is the same circuit as N units in parallel
  and takes 345 devices out of the lane.
- Device lines of the kit's p-type models named ``P...`` fail with "model type mismatch". Every OSDI device
  line starts with N. ngspice's ``.param`` has no ``round()``, so ``floor(x+0.5)`` is used.

Serialiser and duty detector
----------------------------

- ser4's clock-to-q was 29.9 ps at ff with a two-inverter clock buffer, under the 30 ps hold bound of the
  4:2 latch. Two more one-fin clock inverters give 40 to 43 ps at ff.
- The detector's trim ladder was not monotonic (-0.44 mV at the sign bit) with 100/50 kohm ladders and
  one-fin drivers, because the drivers' resistance adds to every 2R leg but not to the terminator. 400/200
  kohm ladders, three-fin drivers and each terminator returned through a matching device give a least step
  of 1.35 mV.
- A NAND set-reset latch straight on the strong-arm outputs held the previous decision for inputs several
  mV past the threshold, because it loaded the two outputs unequally by its own state. Equal inverters on
  both outputs, then a NOR latch, removed the hysteresis.
- A four-fin stand-in for the CML latch input underestimated the ser4 load. The real latch adds about 3 ps
  of clock-to-q at tt.
- The detector gain is 1.44 mV/ps at the comparator with a 250 mVppd pad stand-in, against the plan's
  2.5 mV/ps, which assumed 400 mVppd. It has not been measured with the real driver yet.

Lane
----

- The DC operating point of the whole lane did not converge once the channel was connected (gmin and
  source stepping both failed, and the transient operating point ran out of steps). Without the channel
  it converged. The lane now starts from power-up, with the supplies ramping over 100 ps from zero
  (``uic``) and the bench clocks starting at 200 ps.
- The first lane runs did not finish in 40 minutes. 600 ps took over 15 minutes with the kit's buffers on
  the 16 lanes and 25 s without them. The kit's extracted ``.sp`` netlist of the buffer carries milliohm
  resistors on attofarad nodes, which forces tiny steps at every edge. The bench buffers now come from the
  kit's CDL netlist of the same cell, without the extracted wiring.
- Per time step the lane costs about 40 ms with some 1,100 BSIM-CMG devices, so the run is set by the
  1 ps step over the 11 ns run. KLU is about a sixth faster than the default solver here.

Wire-load study at ss
---------------------

- With every wire load doubled the lane sends 8 wrong bits at ss and its latency grows from 58 to 62 UI,
  while the far-end eye stays electrically open. It passes at tt and ff. A block run
  (``benches/blocks/wireload_chain.sp``, ``runs/wireload_ss.txt``) places the fault at the ser4 to 4:2
  boundary. The ser4 outputs switch 147 to 151 ps after the CK6 edge that launched them, which leaves
  8.7 ps of setup to the first CML latch against the 40 ps budget, and 21 of 84 captures slip by one CK6
  period. Doubling the wires adds about 42 ps: 10 ps in ``cml2cmos`` on the CK6 CMOS wire, 14 ps in the
  ser4's one-fin clock inverters and 18 ps in its output stage driving 4 fF and the latch pair.
- The budget counts the ser4 delay from the CK6 edge, while the ser4 bench measured it from the ser4 clock
  pin. From the CK6 edge it is already 107 ps at ss with normal wires, over the 30 to 100 ps of the plan.
- Taking out the two delay inverters of the ser4 clock recovers 25 ps, but then ld clears only 46 ps
  before the ser4's internal edge and every word goes out as d0 d0 d1 d2. Those inverters hold the load
  timing at ss as well as the hold margin at ff.
- An lvt data path in the four registers (36 devices, clock chain unchanged) restores 14.7 ps (setup
  23.4 ps, no slips) in the block run, and the ser4 now uses it. ser16to4's clock-to-q at ff is 41 ps
  from the ser4 clock pin, so the 20 ps hold budget keeps its margin. Setup is still 16.6 ps short of the
  40 ps budget with doubled wires at ss, so an earlier ld release or a stronger ``cml2cmos`` output stage
  must follow. With it the lane at ss with doubled wires sends no wrong bit (eye 46.2 mVppd, latency
  58 UI), in the CI run of the commit that made the change.
- The block runner matched ngspice errors with ``\b``, which is a backspace in Tcl's regular expressions,
  so a failed ``meas`` passed silently. It now fails on every ``Error`` line. ``ser4_tran`` and
  ``ser16to4_tran`` measured a crossing in every bit window and relied on the failed measures of the windows
  where the bit repeats, which also kept stale values. They now read q at both ends of a window and measure
  only where it changes.
- With the gearbox and the larger ld gate the CI lane at ss with doubled wires (commit 1e28495) still
  sent 1 wrong bit of 127 and 2 on the worst-case sequences, and its eye was closed (-4.47 mVppd). Each
  wrong bit was full swing and equal to the bit sent 4 UI before, the mark of a first 4:2 latch that
  misses its setup and keeps the last q value. The chain deck, which now carries the real tap_align and
  the three seldrv cells, gave 18.1 ps of setup there against the 40 ps budget.
- Three changes bring it to 52.5 ps (``runs/timing_boundaries.txt``). ``cml2cmos`` has twice the tail
  and a larger output stage (10 ps, CK6 converter current 0.110 against 0.073 mA at tt). The ser4 clock
  chain is lvt and register 0, which drives q and qb, has wider master inverters, slave gates and output
  inverters (24 ps). The hold at ff with normal wires falls from 57.1 to 47.3 ps against 20 ps.
- The faster ser4 clock then loaded every word twice (d0 d0 d1 d2), with ld clearing 60 ps before the
  internal clock edge where the old cell had 70 ps. After ld falls each master input is rewritten from
  the next register's slave keeper, a 1-fin device behind two pass gates. Registers 1 to 3 now drive the
  shift path through a 2-fin buffer of the slave, and ldb is a 2-fin lvt inverter. Taking out the two
  delay inverters of the ser4 clock as well gave 74.9 ps of setup but still loaded twice (ld clear
  38.8 ps), so they stay.
- With the fix the lane at ss with doubled wires sends no wrong bit, with a 68.21 mVppd eye and 0.793 UI
  (``signoff sim`` of the lane at ss on the fixed cells, recorded in ``runs/timing_boundaries.txt``).
- In the wire-load study (``make wireload``, ``runs/wireload.txt``) the duty bench at ss with doubled
  wires left 1.086 ps after trim (seed 6 at +3 ps), against the 1 ps row, where normal wires leave
  0.866 ps. The residual follows the sign of the clock error at both loads (+0.35 to +1.09 ps at +3 ps,
  -0.32 to +0.51 ps at -3 ps with doubled wires), which points at the loop's end point rather than at
  mismatch, but the cause was not isolated and no fix was tried. It stands on ``signoff/pending``.
- In the same study the duty bench at ff with doubled wires stopped because seed 4's verifying transient
  at -3 ps (DCC code 33) found no operating point: gmin stepping, source stepping, a transient operating
  point and larger iteration limits all failed on node evp. The same deck fails with normal wires too, so
  the wires only moved the loop to that code. With 1 Tohm from every node to ground it converges, so the
  bench now runs such a run once more with that shunt and leaves every run that converges as it was. In
  the rerun seed 4 converged that way, but seed 3 at -3 ps (code 41) found no operating point with the
  shunt either, so the duty rows at ff with doubled wires are still not measured
  (``runs/wireload_reruns.txt``).
- The lane at ff with doubled wires did not finish within signoff's 75 minutes, nor in 68 CPU minutes
  when its prepared deck was run again by hand, against 33 CPU minutes with normal wires. Its transient
  costs more than twice as much there, and the cause was not studied. The ff lane was already the
  stiffest (Run time, below).
- On the settling DCC stage (commit 1a06bb2) the lane at ff with doubled wires again stopped at signoff's
  75 minutes, after about 73 CPU minutes of a 23.6 ns transient, while the tt lane of the same length took
  26 CPU minutes with either load. So the settling stage did not remove the cost, and no lane row is
  measured at that point. The model bench there chose 0/21/11 with a 72.26 mVppd worst-case eye, and the
  same deck was started again by hand with no time limit (``runs/wireload_ff.txt``). It was stopped after
  152.6 CPU minutes without an end, more than four times the 36.5 CPU minutes of the ff lane with
  normal wires in the CI run of commit 27a1be0. Why doubled wires cost so much more at ff than at tt was
  not found.

CML bias and DCC step
---------------------

- The CML swing followed res_scale, because bias_gen fed every CML tail from a plain mirror of the
  reference. With the three real seldrv clock inputs (123, 64 and 40 fins) on CK12 in place of cml_mux2
  stand-ins, the ss tree swung 0.300 V at code 0. bias_gen now sets vbn_cml with a loop around a
  half-scale latch replica whose load drop is held at 0.571 vdd, so I x R no longer moves with res_scale.
  The CK12 swing is 0.359 to 0.376 V at code 0 over corners, and the tree draws 6.16 mA at tt (5.66 before).
- A first replica target of 0.60 vdd raised a tt latch tail from 267 to 325 uA and still ran the loop out
  of range at ss. 0.571 vdd keeps the tt rise near 9 %. At ss the loop's source gate sits at 0.27 V,
  where little range is left.
- The replica loop runs from vdd alone, so the CML clock bias is up before the reference. vbn_cml
  overshoots 20 % at tt at power-up and settles within a few nanoseconds. The word clock starts 4.49 CK1
  periods after the reference ramp at tt and 5.53 at ss (``runs/startup_r3.txt``).
- With the replica the DCC's ps per code spread to 1.85 from ss to ff (0.350 to 0.650 ps), and the ff end
  code swung 0.289 V. Removing the slope capacitors did not help (1.74), and an lvt unit source with
  20 kohm corrected only to 1.20. The DAC unit current now comes from an 8-fin rvt with 15 kohm at its
  source. It follows vbn_cml less a threshold, so it rises where the DCC moves the clock least. The step
  is 0.323 to 0.372 ps over all 128 codes at ss, tt and ff, with the range at +-21.6 ps or more and the
  least tree swing 0.335 V (``make dcc-sweep``, ``runs/dcc.txt``).
- The residual budget of the 1 ps duty row is quantisation 0.19 ps, detector midpoint 0.3 ps, model
  0.3 ps and the selector skew left after the two-search mean, 0.16 ps at 3 sigma: 0.95 ps. It closes only
  if the loop rounds once. The first loop rounded each search and then their mean, which can add half a
  step, so it now keeps the flip sum of the run-tap search and rounds the eight flips once.

Logic
-----

- The 32-step LFSR written as a loop in ``always_comb``, reading and writing the same variable, drew
  Icarus's "constant selects in always_* processes are not fully supported" and a sensitivity on its own
  output. It is an automatic function behind a continuous assignment.
- cocotb 2.1's runner sets the simulator's PYTHONPATH from its own ``sys.path`` and drops one passed in
  ``extra_env``, so the first bench run could not import ``model``. The runner script puts the project
  root and the bench folder on ``sys.path`` before it starts.
- The first fixed-word check read the lanes before the new mode had passed the word register and the
  gearbox, and a steady word can be read from either lane of its pair. The check reads 16 lane words.
- A garbled parameter file reached every cocotb case and showed as 15 failures, not as a bench that could
  not run. The bench and ``model.train`` now read the parameters before they build, and exit 1 with the
  reason.
- ``en`` decoded from the sequencer state could glitch low on a CAL to RUN change (011 to 100). It is a
  flop. This was found by reading the RTL, not in simulation.

Model and budget
----------------

- The pad pulses were first taken against one steady level, read over the two slots before the first lone
  bit, where that bit's edge already starts. Every record carried an offset of up to 0.13 mV a unit, which
  looked like an unsettled pulse and left the summed pulse area 22 % under the steady level at ss. Each
  lone bit now has its own steady level, and the summed areas are checked against the steady level (within
  1 % at every corner).
- After a lone bit the driver's tail gates and vbc_drv recover over more than 16 UI, so the pad undershoots
  by up to 2 mV at ff. The records run to 14 UI and end within 0.9 % of the pre peak.
- With an even/odd UI difference the lane model first timed all three taps of bit k by slot k, while the
  pre and post selectors send it in slots k-1 and k+1.
- The stored far-end record ended about 115 cursors after the main peak, short of the PRBS7 period, and
  the budget missed 5.6 to 6.6 mV of worst-case ISI at ss. It is 480 UI now.
- The budget's cursors were first built from steps shifted by each selector's skew. The lone-bit pulses
  carry pulse-width distortion, so the summed step keeps a one-UI ripple, and two shifted steps turned it
  into alternating cursors that never decayed (12 to 13 mV of false ISI at ss). Bits more than 16 UI back
  take the unshifted pulse.
- The 32-bit worst-case sequences left 6 to 14 mV of ISI outside them, so the PRBS7 bits ahead decided
  part of the worst case. Each sequence is now the shortest that leaves under 3 % of the eye outside (129
  to 177 bits) and carries its own preamble.
- ngspice keeps a ``let`` vector in the plot of the analysis that made it, so a bisection whose loop ran
  ``tran`` lost its bounds ("RHS invalid"). The detector search carries its state in control variables.
- The DCC takes about four CK12 cycles to settle after a code step. The model's curve first changed code
  80 ps before its segment, and the duty bench's first curve settled two cycles, which biased each seed's
  curve toward the previous code and left the duty row at 1.012 ps at tt. Both now settle five cycles.
- The CK12 path widens a bench duty error by 2.7 (ss) to 4.0 (ff) at the pads, not the factor of 2 the
  plan assumed. A +3 ps clock error needs 8 to 12 ps of DCC correction. The duty bench measures the gain
  for each seed and sign.
- ``make budget`` ends with the budget as a table, each term in mV and UI. The timing column starts from
  the whole UI, and ISI takes it to the worst-case width. Half a tap unit was first counted in height
  alone. It also narrows the eye (0.006 UI at tt), so the budget now takes it from the width too, and the
  tt margin is +14.76 mV and +0.227 UI at 1,21,10 (``runs/budget_tt.txt``, Budget table).

Tap choice near a tie
---------------------

The budget ranked the 64 legal settings by worst-case eye and took the first. At tt, 1/21/10 and 0/21/11
lie within 0.2 mV of each other, and the lone-bit reference fix in ``model.blocks`` (section The ss eye
against an ideal driver) moved the first place from 1/21/10 (67.90 mV) to 0/21/11 (68.04 mV). The CI run
of commit cf57656 then ran the tt lane at 0/21/11, and the transistor eye at tt fell from 84.71 to
81.08 mVppd. A difference that small lies inside the budget's own error, so the worst-case eye alone
cannot rank the two settings.

The choice now works as follows:

- Every setting whose worst-case eye lies within the tie band of the best one is a candidate. The band is
  1.3 mV, the spread of the budget's error against the transistor eye on the worst-case sequences in the
  CI run of commit 27a1be0 (+0.55, +0.70 and +1.84 mV at tt, ss and ff).
- Among the candidates the largest lane model eye wins, on the PRBS7 bits that the model bench sends
  (64 bits of 1100, then 127 compared bits of PRBS7 and a tail of 32) over the line of the choice. The
  winner's lane model eye is the eye that the model bench reports.
- Equal lane model eyes go to the higher worst-case eye, then the wider eye, then the earlier setting in
  the legal order, so the order in which the settings are evaluated never matters.
- Outside the band the worst-case eye decides as before.

The model bench (14 dB, 17 dB and 28 Gb/s), ``make budget`` without TAPS and the duty bench all pass the
model bench's bits to ``model.budget --choose``, which refuses to choose without them. Each choice prints
the band, the candidates with both eyes and the first setting outside the band, ahead of the budget table
in ``make budget`` and after the figures in the model bench's log.

``make budget CORNER=tt`` and the model bench at tt on commit 216f0b1 (``runs/budget_tt.txt``, Tap choice
near a tie) gave the same choice:

==================  ================  ==================  ===================
line, rate          taps              worst-case eye      lane model eye
==================  ================  ==================  ===================
14 dB, 25 Gb/s      1/21/10, chosen   67.88 mV            83.93 mV
14 dB, 25 Gb/s      0/21/11           68.04 mV            81.72 mV
17 dB, 25 Gb/s      2/19/11, alone    46.73 mV            58.80 mV
14 dB, 28 Gb/s      2/20/10, chosen   56.05 mV            70.17 mV
14 dB, 28 Gb/s      1/20/11           56.82 mV            69.29 mV
==================  ================  ==================  ===================

At 25 Gb/s the lane model ranks the pair as the transistor lanes of the two CI runs did, and its
2.21 mV lead is about 14 times the 0.16 mV by which 0/21/11 leads on the worst-case eye. The next
setting, 2/21/9, lies 1.96 mV beyond the band's edge. At 28 Gb/s the rule moves the taps from 1/20/11 to
2/20/10. The transistor lane was not run at the new choice, and ss and ff were not run. The driver banks
are being redesigned, so these figures will move.

Lane
----

- The ff lane cost three times the tt lane. It took 8.9 Newton iterations a time point and rejected 880
  points against 3.3 and 2 at tt, so the number of points was not the cost. With gear integration it takes
  3.5 iterations a point and the eye moves 0.24 %, which fits trapezoidal ringing on stiff nodes. The lane
  runs gear with a 2 ps maximum step (eye within 0.3 % of the 1 ps trapezoidal lane at tt and ff). A 4 ps
  step moved the eye by 2.2 % (``runs/lane_runtime.txt``).
- The synthesised gearbox is 48 DFFASRHQNx1 with 32 INVx1, 32 NAND2x1, 16 OR2x2 and a TIEHIx1, 1,826
  devices. With its 32 word buffers the lane holds 2,958 devices against 1,046, and each Newton iteration
  costs about twice as much. With the budget's longer sequences a lane corner takes 25 to 35 CPU minutes.
- The lane's duty parameter was dead: lane.sp defined duty_ps=0 after the stimulus set it. duty_ps now
  comes only from the stimulus, and ngspice measures CK12 high minus low at the slice pins.
- The word-clock divider has no reset, so the word clock rises after one CK1 edge or the other. The bench
  changes the word half a CK1 period after a CK1 edge, so either phase captures a steady word, and the
  latency is 50 or 66 UI.
- At ss the far end matches the sent stream from bit 94 on, so the lead-in is 128 bits.
- ngspice's control language took ``>`` in ``let ... (a > b)`` as an output redirection. The boundary
  bench uses gt and lt.
- With the new wires on ck1cmos, ld and wck (review finding R15), ld setup to its loading ck6cmos edge
  fell from 48.2 to 23.8 ps at ss, and with every wire doubled the ss lane sent 19 wrong bits and its
  latency moved by one CK6 period. The ld nor was at minimum size, so with 3 fF of wire a leg doubled ld
  rose 7 ps after its loading edge, and the ser4s sent 36 wrong words of 84 in the wire-load chain. The
  nor and the stages that drive it are doubled: 24.3 ps of setup at ss with doubled wires and no wrong
  word, 104.6 ps of hold at ff (``runs/wireload_ss.txt``). The first try doubled only the nor and the fb
  stages, which left ld low for only 14.9 ps before the next edge.

Launch and return loss
----------------------

- In every launch run the last bit before a transition dips by 3 to 6 mV per pad, with FFE off too. Read
  there, the de-emphasis came out about 0.35 dB high at ss. The bench reads the steady level at the middle
  bit of each 8-bit run and prints the last-bit swing as well. The cause of the dip was not isolated.
- Without the far-end pad on the near-end pads (review finding R11) the de-emphasis at ss is 9.61 dB
  (9.50 dB at res_scale 1.1), where the old check gave 8.96 dB, with no circuit change.
- The detector trim bench ended on ``meas op``, which ngspice refuses, so it failed at every corner after
  printing good figures. It prints the detector current with ``let`` and ``print``.
- With the settling DCC stage, the fault that flips the post bank's polarity left the launch deck at tt
  without an operating point (gmin and source stepping and the transient start all failed), so the
  deemphasis row gave no value there and the fault check failed in the CI run of commit f4790b2. The same
  deck with 1 Tohm from every node to ground converged and read -10.00 dB. The launch bench now runs such
  a deck once more with that shunt (``spice::run_shunted``), as the duty bench does for its verifying
  transient, and prints ``rshunt = 1`` for the point. Without the patch no launch point needs it.

Duty bench
----------

- The first comparator decision after the operating point can differ from later ones near the flip
  (seed 3, trim 6 at tt). The trim search reads the second and third decisions and fails if they differ.
- A 4 ps maximum step lost 1.9 ps of a 6.3 ps UI difference and 2 ps lost 0.06 ps. The verifying
  transient runs at 1 ps, which is within 0.005 ps of 0.5 ps (``runs/duty_timestep.txt``).
- Pre or post alone, switched by the bank enables, settles its pad amplitude over about a nanosecond,
  because the tail gate of a large segment charges through a one-fin transmission gate. The bench measures
  the run taps with every bank on.
- Attempts on the duty row at tt: with two settle cycles and the nominal clock gain the worst seed gave
  1.012 ps, and every +3 ps residual came out positive and every -3 ps one negative, which pointed at the
  bench's seed model. With five settle cycles, codes at -48 and 48 and the clock gain measured per seed
  and sign, the worst is 0.555 ps (``runs/duty_tt.txt``).
- The first CI run of the bench stopped at ff: with seed 2 at -3 ps the CK12 path turns the clock error
  into -12.3 ps at the pads (gain 4.1), and with the seed's own -10.8 ps the 1010 reads keep their sign
  over the whole DCC range. The loop ended correctly in dcc_fail at code 63, which leaves -0.5 ps on PRBS7
  in the model, but the bench's flip-code report treated the missing flip as an error. It now prints
  whether each flip was found, and the verifying transient measures the end-stop code. The DCC range at
  ff (+-21.6 ps) is short of such a seed by about 1.5 ps. With the settling DCC stage the path gain falls
  and no seed ends in dcc_fail at any corner (DCC stage, and the CI run of commit f4790b2).
- In the CI run the verifying transient of seed 4 at ff found no operating point under KLU (timestep too
  small at the even stream input, with the branch currents diverging). The same deck without KLU converged,
  so the verifying transient uses the default solver. Seeds 4 to 6 at ff then gave 0.24, 0.04 and 0.36 ps,
  in runs of the changed bench outside signoff with the CI run's header and netlist.
- The worst residual at ss was 0.866 ps on the previous DCC stage, against the 0.95 ps of the budget and
  the 1 ps row. With the settling stage it is 0.486 ps (CI run of commit f4790b2).

Run time
--------

A whole signoff run must stay near 30 minutes on 8 cores. The lane (four runs, wire_scale 2 at ss among
them) and the duty bench (three corners) hold nearly all of its CPU, and the lane at ff is the longest
single run. We made these attempts:

- Gear integration with a 2 ps maximum step (earlier, ``runs/lane_runtime.txt``) cut the lane of the
  first commit to about 1.5 CPU seconds a UI. The gearbox then doubled the cost of each iteration, and
  the budget's 148-bit sequences lengthened the run to 512 to 576 bits: 3.0 to 4.0 CPU seconds a bit in
  the CI run of commit d490f4b (4.0 at ss and 5.3 at ff on a shared machine).
- Gear at 3 ps, alone and with reltol 2e-3, stopped with timestep too small at 4.39 ns (ss) and
  7.36 ns (ff), before the compared bits, so no eye could be read. ngspice named the word input w0, which
  was later found to be only the first node in matrix order (Lane cost, attempt 2). The lane stays at 2 ps.
- A gearbox of flops without reset (1,442 devices against 1,826) passed the logic bench and the gearbox
  to ser4 boundary, but the ff lane stopped at 6.728 ns (named at w0), also with 1 fF on each word net
  (``runs/lane_gearbox_noreset.txt``). It was dropped.
- The duty bench spent three quarters of each seed in its two verifying transients. Gear at 1 ps read
  0.055 ps low at ff against trapezoidal at 0.5 ps, and gear at 2 ps 0.24 ps low, so the transients stay
  trapezoidal at 1 ps. The bench now runs three seeds at a time at a lower priority than the lanes, which
  took a corner from 53 to 55 minutes of wall time to 20 to 23 when run alone (``runs/duty_runtime.txt``)
  and to 35 in the CI run, beside the lanes. Its CPU is unchanged.
- Shorter worst-case sequences would cut the lane most, but at 64 bits they hold 87 % of the ISI at ss
  and the model's eye on them rises 4 % above the 148-bit one, which would bend the budget comparison
  (``runs/budget_sequence_length.txt``). They stay.

The CI run of commit d490f4b took 40.5 minutes and 289 CPU minutes, against 59.6 minutes before. The CPU
alone needs 36 minutes on 8 cores, so the 30 minutes of the plan stay out of reach until the lane's cost
a bit falls. The item stays on ``signoff/pending`` (``review_lane_run_time``).

After the bench supply got its load (``rbench``, section "The lane at ff with doubled wires"), the ff
lane with normal wires took 56,181 iterations against 77,688 and 1 rejected point against 179, and
2,177 against 2,600 CPU seconds, while tt did not move. Because the stops at 2.5 and 3 ps had also named
``w0``, the ff deck of that run (commit a5cdc3b, normal wires) was run again by hand with the maximum step
at 2.5 and at 3 ps, one thread each. Both stopped again: at 2.234 ns with a 2.5 ps step ("timestep too
small", node w0) and at 2.901 ns with a 3 ps step, after five singular-matrix warnings on an internal node
of gearbox flop x89. So those stops have another cause than the bench supply, and the step stays at
2 ps.

The CI run of commit 0d7ab3d took 48.2 minutes and 305 CPU minutes, against 34.8 and 209 for the CI run of
f53aff7, with the same lane and duty decks and the same figures to the last printed digit. Its lane
transients took 1,446 to 1,613 CPU seconds (1,025 to 1,100 before) and its duty benches 45.8 to 48.6 CPU
minutes a corner (28.8 to 30.5). The ss lane run alone afterwards (``make lane CORNER=ss``, one ngspice
thread, nothing else on the machine) took 1,154 s for the same transient. So the machine ran about 10 %
slower than in the run of f53aff7, and full load added some 25 % on top. Nothing in the project changed
these figures, and the run-time row stays as recorded, now at 2.7 to 3.0 CPU seconds a sent bit in CI.

Stretch cases
-------------

- Over 17 dB the model bench first chose its taps by the PRBS7 eye and gave the eye at 1e-12 with the
  jitter alone. The taps now come from the budget on the 17 dB line over the 64 legal settings (2/19/11
  at every corner, the same as before), and the estimate carries the even/odd UI residual that the duty
  bench measured (0.555, 0.866 and 0.435 ps at tt, ss and ff in the CI run of commit d490f4b), with the
  worse of its two signs. The ss estimate fell from 48.28 to 46.71 mVppd (``runs/stretch_17db.txt``).
- The lane model reads 6.1 % above the transistor eye over 17 dB at ss (53.48 against 50.39 mVppd,
  ``runs/lane_17db.txt``), against 1.6 % over 14 dB. It stays within the 10 % of the model rows, but
  the 17 dB estimate at 1e-12 is likely to read high by a similar share. The cause was not studied.
- At 28 Gb/s the 25 Gb/s driver bench could not be reused as it stood, because its times were written
  for a 40 ps UI. It takes the UI as an argument, and at 25 Gb/s it writes the same files byte for byte.
  The detector deck has the 80 ps period written in and is not run at 28 Gb/s, since neither the budget
  nor the lane model reads it (``runs/rate_28g.txt``).
- At 14 GHz the CK12 path multiplies a clock duty error by 4.52 at ff (3.99 at 12.5 GHz) while the DCC
  reaches +19.8 ps, so the DCC range would likely fall short at ff at 28 Gb/s, as it already does for one
  seed at 25 Gb/s. This is read from the driver runs at 14 GHz. The duty bench was not run at 28 Gb/s.
- The ser4 to 4:2 boundary loses the whole 17.1 ps of the shorter CK6 period at 28 Gb/s, because the
  first 4:2 latch needs the same 4.5 to 5 ps before its edge at both rates. From the setup that the
  boundary bench gives at 25 Gb/s this leaves about 35 ps at ss with doubled wires, under the 40 ps
  budget but above the 5 to 11 ps that the latch needed at 25 Gb/s. This is arithmetic on the 25 Gb/s figures, not a run at 7 GHz.

Logic flow
----------

The logic (top ``soartx_logic``) goes through the stock OpenROAD flow for asap7 by ``tclsh flow/flow.tcl``,
the command of bench ``flow``. Synthesis reads the RTL with slang and maps on the slow libraries.
Placement, the clock trees and routing repair the slow and fast corners together. The final database is
then timed again in openroad (``flow/timing.tcl``) with each corner's libraries taken from the platform,
not from the design's own corner list, and ``measure.flow_report`` reads the figures. Every output stays in
the bench's run folder.

The constraints are in ``flow/constraint.sdc`` (ps and fF):

- ck1 (640 ps) and wck (1280 ps) are one synchronous family, because wck is ck1 divided by two in the
  slice. The clock tree bench measures each wck edge at the logic's pin against the ck1cmos rise that
  toggled the divider (``runs/wck_lag.txt``): the rise lags 68.86, 50.74 and 39.41 ps at ss, tt and ff,
  and the fall 61.58, 46.30 and 36.61 ps. wck carries the late lag of each edge as its source latency
  (rise 69 ps, fall 62 ps), and the early lag returns as hold uncertainty on wck to ck1 paths (35 ps
  from a rise, 31 ps from a fall), as the section on the word-clock spread at the ports explains. The
  80 ps setup uncertainty of wck to ck1 paths stays, and covers the late rise lag of 107.7 ps at ss with
  doubled wires.
- The gearbox's half select reads wck as data into the ck1 lane flops. OpenSTA times that path from the
  wck edge through its tree, so the lag above is what keeps its hold.
- Word-clock ports count from the mean wck arrival at the registers (``at_mean_arrival`` of signoff's
  SDC helper), since the host registers sit on a wck tree as well. The flow's repair after the tree is
  skipped, and ``flow/post_cts.tcl`` reads the constraints again on the built tree before it repairs.
- Lanes must settle within 238 ps of the ck1 edge (output delay 402 ps), because the ser4s load them
  337.8 ps after ck1cmos at ss with 100 ps of setup in the budget.
- rst_n has 200 ps from its synchroniser flop, because it also releases the ck1 lane flops.
- bias_ok and det_out keep a one-period bound into their synchronisers, with no hold check.
- A derate of 5 % early and late is set on cell and net delays. The bench reads it back from the delays
  of the worst setup paths at slow and hold paths at fast, timed with the derate and without it.

The final timing reads ``flow/constraint.sdc`` itself, not the flow's ``6_final.sdc``, so that a slip in
the flow's own settings is judged against the intended constraints. On the same database the two differed
by 0.04 ps of fast hold. It also names the worst setup and hold path at each corner.

The bench run of commit 0ff35df met every flow row (``runs/flow.txt``):

=====================  ==========
figure                 value
=====================  ==========
setup slack, slow      11.05 ps
hold slack, slow       44.40 ps
setup slack, fast      127.89 ps
hold slack, fast       6.43 ps
route violations       0
derate read back       5.00 %
standard cells         2,778
cell area              327.7 um2
=====================  ==========

The worst setup path at both corners is the lane output ``lane[15]`` from its flop. The worst hold path is
``source.word[18]`` into ``lanes.held[18]`` at slow, and the removal check of ``rst_n`` at
``lanes.held[17]`` at fast. The picture ``doc/plots/flow_routed.png`` is the flow's own
``final_routing`` image from that run, reduced to 640 pixels and 64 colours by ``flow/flow.tcl``.

- With the measured lags the slow setup slack fell from 19.32 to 11.05 ps on the ``lane[15]`` output path,
  which has no wck in it. The layouts differ, and the cause was not isolated.
- OpenSTA removes the early to late spread between two wck registers (40.66 ps on the worst such path at
  fast) but not on port budgets that count from a reference register, so every word-clock port carried
  about 30 ps of pessimistic hold. The repair after the tree inserted 302 hold buffers, where the earlier
  run had 227 repair buffers in all. The constraints have since lost that spread at the ports (Word-clock
  spread at the ports, below).
- A PathEnd used after ``sta::worst_slack`` crashed openroad (exit 139). ``flow/timing.tcl`` reads the
  slacks first.

Failures and attempts on the way:

1. The first constraints gave wck an early and a late source latency (30 and 100 ps) and timed the ports
   against the ideal clock. The inputs arrived ahead of a tree of about 200 ps at slow, so the repair after
   the tree inserted 504 hold buffers and stopped with RSZ-0060. wck then got one source latency and the
   port budgets followed the tree. With the budgets following the tree, the measured early and late
   latencies of both edges now route cleanly (302 hold buffers).
2. The first routed run missed setup by 9.52 ps at slow on the recovery of the ck1 lane flops, where
   rst_n had the 380 ps input budget of the other word-clock inputs and only half a word period to the
   next ck1 edge. rst_n has 200 ps.
3. With the lane budget raised from 395 to 402 ps, the lane outputs missed setup at slow by 14.76 ps
   after the repair at global routing. Larger sink clusters (24 sinks within 60 um), meant to take a
   buffer level out of the ck1 tree, left it at two levels. The run was stopped in detailed routing.
4. Without port buffers on the outputs, the lanes meet 402 ps with 19.32 ps to spare at slow. Each lane
   flop's own output inverter now drives the 4 fF load, where the port buffer had cost about 35 ps.

The flow takes about 15 minutes of wall time and 23 CPU minutes on 2 cores, against 6 minutes in the
plan. Detailed routing is 507 s of the 812 s, with about 400 violations after its first pass that clear
in three more. A lower utilisation and placement density (40 to 30 %, 0.60 to 0.45) did not shorten it
(16.4 against 14.4 minutes on a shared machine). The cause was not found.

The first layout fault left the early derate out of the constraints. The flow then routed cleanly with
every slack positive, because the faulted layout was built and judged under the same weakened
constraints, and only the derate read back showed the slip (0 %, row ``flow_derate``). The read back
stays as a guard. The second fault gave the flow's fast corner the slow libraries, so every repair saw two
slow corners. Timed with the platform's fast libraries, fast hold fell to -19.74 ps on 274 endpoints, all
from input ports (row ``flow_hold_fast``), with 128 hold buffers against 302. That miss came from the port
pessimism, and the fault was replaced (Word-clock spread at the ports, below). A port buffer on every
output (a misspelt ``BUFFER_PORTS_ARGS``) was tried before it and not caught: repair sized the lane paths
back and every row was met (slow setup 1.22 ps). Each fault run costs another flow run.

Duty model at the run's clock error
-----------------------------------

The duty bench builds each seed's duty model from two transients. The coarse transient takes main alone
at codes -64, 0 and 63 with no clock error (both 1010 phases at code 0), and phase a at code 0 with +3
and -3 ps for the clock gain of each sign. From it and the nominal skews the bench finds the code that
the loop is expected to reach for each clock error. The fine transient then measures, with that clock
error applied, main alone at the expected code and 8 codes either side, phase b at the expected code,
and the run taps on 1010 and on a split pattern. The seed's curve for that clock error is the three fine
codes and the coarse codes at least 4 codes outside them, the latter shifted by the secant gain from the
coarse curve to the fine centre. A window that would end within 4 codes of a range end is moved onto
that end, so a seed beyond the range still reads its end stop as measured and ends in dcc_fail.

The duty model carries the clock error at which its curve was measured (``dcc_clock_error_ps``) and adds
the clock gain only for the rest. At the run's own clock error the loop's reads near its end point are
transistor measurements at that error, with no superposition of a curve and a gain.

Pre and post skew come from the split pattern, 1110000 at the run taps. Every data change steps pre, main
and post one UI apart, each while the other two hold, and each step has a twin seven bits later on the
other clock phase with the same direction and the same bits before it. Main's steps are read at zero,
pre's and post's at the mid level of their own step, and odd less even gives each selector's UI
difference with the pulse width and the pattern memory cancelled. The loop reads 1010 at the run taps,
so the weighted sum of pre and post skew is taken from the 1010 run segments and the split pattern sets
post less pre. A tap without units keeps a skew of 0.

- Attempt 1. A run of the seed worker outside signoff (seed 6, ss, wire_scale 2, with the model bench's
  header and netlist, before commit ea3d763) centred the window from the nominal clock gain of
  ``model.blocks``, 2.75, where the seed's own secant gain is 3.35. At +3 ps the window was centred at
  code -7 and the loop ended at -11, 4 codes off. The coarse transient now measures each clock error at
  code 0.
- Attempt 2. The first signoff run (commit ea3d763) stopped on seed 2 at -3 ps, whose window (43 to 59)
  ended exactly 4 codes below the range end. The window rule kept it, and the curve dropped the coarse
  code 63 as too near, so the range was not covered. A coarse end code exactly 4 codes away is now kept.
- Attempt 3. With the fix (commit 3a7273a) the bench at ss with doubled wires leaves 1.0859 ps (seed 6 at
  +3 ps, rising edges), against the specification's 1 ps, the same as before. The residuals are +0.35 to
  +1.09 ps at +3 ps and -0.32 to +0.51 ps at -3 ps, the old ranges to their two decimals, and the loop's
  final code lay inside the measured window in all twelve runs (``runs/duty_wireload.txt``). The model's
  superposition was not the cause, and the skew split cannot be, because the loop reads 1010 only and the
  split moves just the model's PRBS7 estimate.

The residual splits into two parts, each measured. The loop ends at the mean of its run-tap and FFE-off
searches, which leaves +0.44 to +0.85 ps on the run-tap 1010 read for five of six seeds, about half of
their run-tap 1010 difference (+0.86 to +1.28 ps). On top of that, the PRBS7 UI difference less the 1010
run-tap read at the same code is +0.07 to +0.52 ps at +3 ps and -0.26 to -0.58 ps at -3 ps, in every
seed. This second part follows the sign of the clock error, and the split pattern shows it too (main
reads +0.40 to +1.37 ps above main alone on 1010 at +3 ps, and -1.05 to +0.09 ps at -3 ps). Patterns with
runs answer the clock error at the end point differently from 1010, which is all the loop reads. Where
in the slice this comes from was not isolated. The duty model reproduces the loop's reads, so it cannot move the end point, and the row stays missed at ss
with doubled wires by 0.086 ps. A DCC stage that settles (review finding R19) roughly halves the
correction, so the bench was run again on it at ss and ff with doubled wires (attempt 5).

- Attempt 4. At ff with doubled wires the bench now measures all twelve runs, where the wire-load study
  lost seed 3 at -3 ps to an operating point: 0.4388 ps worst (seed 2 at -3 ps, dcc_fail at code 63, the
  range shortfall of review finding R19), so the row is met there. Seed 4 at -3 ps needed the 1 Tohm
  shunt. At ff the two parts mostly cancel: the loop leaves +0.25 to +0.86 ps on the run-tap 1010 read,
  and PRBS7 reads 0.38 to 0.91 ps below 1010 at the run taps at both clock errors.

- Attempt 5. With the settling DCC (DCC stage, tree of commit 506795d) the bench at ss with doubled
  wires leaves 0.5226 ps (seed 6 at +3 ps), and the row is met there. Every run at +3 ps still reads
  positive (+0.06 to +0.52 ps), and the runs at -3 ps read -0.16 to +0.30 ps, so a lean to the sign of
  the clock error is left at half its size. At ff with doubled wires the same tree gives
  0.5059 ps (seed 1 at -3 ps) with no dcc_fail, and every verifying transient found its operating point
  without the 1 Tohm shunt (``runs/duty_wireload.txt``).

The coarse and fine transients take about 180 s a seed where the single curve took about 130 s, about 5
CPU minutes more a corner. The bench printed 60.8 CPU minutes at ss and 67.4 at ff with doubled wires,
on a machine running other jobs.

Lane cost
---------

The lane runs gear with a 2 ps maximum step and spends 87 % of its CPU evaluating the BSIM-CMG devices.
Its 2,982 devices give 11,963 circuit equations, because each device brings internal nodes. On commit
4f9898a the transient took 2,170 s at tt (4.0 s a sent bit, 3.65 Newton iterations a point) and 2,745 s
at ff (5.4 s a bit, 4.65 a point, 141 rejected points), with other parts' runs on the machine. We made
these attempts, each on a copy of the run folder that signoff left (``runs/lane_runtime.txt``):

1. Saving only the five vectors that the lane reads (v(farp), v(farn) and i(vsense) for the waveform,
   v(ck12p) and v(ck12n) for the CK12 measure). The run at tt and the signoff run at ff with the
   changed bench gave the same time points, iterations, eye and energy to the last digit. ngspice's size
   fell from about 1.48 GB to 65 MB, but the CPU did not move beyond the machine's spread. It is kept.
2. A 3 ps step stopped at ff at 2.90 ns, and 2.5 ps at 2.23 ns. The stop names w0 only because w0 is
   the first free node in the matrix: with the stimulus included last, the same run stopped at the same
   instant and named ck12p. The whole solution fails to converge, whatever the step cut, under Sparse as
   under KLU, with ten times the iteration limit, and with the step control by truncation error switched
   off. The node voltages at the stop place it in the gearbox flops at word-clock edges, where the
   floating inner nodes of their series stacks are coupled 90 to 170 mV beyond the rails while 16 or 32
   identical flops switch in one step. The run at 2 ps reaches the same voltages there, so they are the
   circuit's and not an artefact of the longer step. The word input was steady at both stops, so its PWL edges are not
   the cause. Why Newton fails from an accepted point was not found, so no maximum step above 2 ps ran
   through and the lane keeps 2 ps.
3. At ff the first 3 ns (power-up, bias settling, the divider's start and the first word-clock edges)
   take 28 % of the transient's CPU and 97 of its 141 rejected points, at 7.3 to 8.0 iterations a point
   against 4.1 later. Starting from node voltages saved by an earlier run (.ic) could save most of it,
   but the clocks and the word stream would have to start in step with that state, so it was not tried.
4. A third of the time points are the short steps after source breakpoints. ngspice restarts at a tenth
   of the step after each one, and the clock sources put one every 10 to 33 ps, which costs about 3,400
   of the 15,570 points at tt. Removing them would need clock edges without slope corners, so it was not
   tried.

The time points and iterations are unchanged, so the lane stays near 4 CPU seconds a bit at tt and
5.4 at ff on a loaded machine, far from the 8 minutes a corner that the soartx architecture gives it
(Corners, mismatch and CPU). Its cost is the gearbox's share of the device evaluations and the 2 ps
step, since the runs at 2.5 and 3 ps stopped in the gearbox flops.

DCC stage
---------

The DCC output never settled within a half period of CK12. It swung 0.168 to 0.190 V of its 0.35 V
I·R, so each edge started from a level that depended on the previous half period and the CK12 path
multiplied the clock duty error (about 2 from the pins to the pads at ff). ``cml_dcc`` now has a light
core stage that carries the offset DAC and a buffer that drives the 192-fin tree input. The range comes
from DAC current against settled edges, and the 14 fF slope capacitors are gone. The ports are
unchanged, so every deck that includes the cell follows.

The attempts, each run on the DCC sweep deck at codes -64, 0 and 63 (``runs/dcc.txt``, sizing steps):

1. A core of 1 kohm with a 26-fin tail and a 600 ohm buffer with a 48-fin pair gave +-30 to +-43 ps,
   but at the end codes the core leg that carries the whole DAC current swung only 0.14 to 0.15 V and
   the tree swing fell to 0.214 V at ss. Less DAC current (+-19 to +-27 ps) still left 0.278 V at ss,
   and the heavy leg rose slowly after each fall.
2. The slow rise came from the DAC. With slvt switches the d nodes sat above the low level of the heavy
   leg, so the switches left saturation and the d-node wiring (127 units of 0.15 fF) followed the leg.
   Smaller or lvt core pairs did not help, because the pair then did not steer on the receiver swing
   (0.19 to 0.23 V of core swing at code 0). rvt switches keep the d nodes below the heavy leg, and the
   tree swing at ss at -64 rose from 0.279 to 0.358 V. The range fell to +-13 to +-18 ps, because the
   slow d nodes had supplied part of it, and the DAC current was raised again.
3. A buffer of 800 ohm with a 32-fin tail saved 0.14 mA but settled only 86 % at ff. The buffer pair is
   now 128 fins, so it steers fully on the smaller half of the core swing at the end codes, with 520 ohm
   and a 46-fin tail (93.4 % at ff).
4. The unit bias kept its degenerated rvt source, but with 8.6 kohm instead of 15 kohm. With 15 kohm the
   range at ss was 1.35 times the ff range, because the core tail, not the edge rate, now sets how far
   an offset moves an edge. 6.5 kohm gave 0.93 and 8.2 kohm put the tt range at 22.48 ps, a mean step of
   0.354 ps.

``make dcc-sweep`` at ss, tt and ff (commit 19340d9) gives +-20.2 to +-21.7 ps of UI difference at a mean
step of 0.318 to 0.341 ps, monotonic over all 128 codes, with at least 0.354 V of tree swing. At code 0
the DCC output settles to 93.4 to 97.5 % of its settled swing and the core to 94.7 to 98.1 %. The duty
gain from the pins to the tree fell to 1.07, 1.13 and 1.22 at ss, tt and ff. These effects remain:

- The curve is less straight. The step grows from about 0.29 ps near code 0 to 0.41 to 0.43 ps at the
  end codes at ss and tt, because the shift that a settled edge gives for an offset grows faster than
  the offset. Within codes -40 to 40 the largest step is 0.365 ps.
- The ff range is +-20.2 ps, 0.2 ps above the plan's +-20 ps, because tt sets the upper bound through
  the 0.35 ps step and the ff range is 7 % below tt.
- The cell draws 1.03 mA at tt (0.68 mA before), 0.23 mA over the 0.8 mA of the plan, and the CK6 path
  carries a second copy at code 0.
- At the end codes one half period of the DCC output lasts about 30 ps, and there the core settles to
  only 83 to 90 % and the output to 91 to 95 %.

The duty bench at ff, ss and tt (``runs/duty_dcc.txt``) ends with no dcc_fail over the six seeds, where
seed 2 at -3 ps ran out of range at ff before. The worst residual is 0.472, 0.486 and 0.431 ps at ff, ss
and tt. The clock gain from duty_ps to the pads fell from about 4.0 to 2.43 to 2.55 at ff, and the codes
that the loop sets stay within -51 to +39. At ss every residual at +3 ps is still positive. The model
bench at ss gives a clock gain of 2.056 against 2.727 and a model eye of 75.42 mVppd
(``runs/model_ss.txt``). At the crossed corner of ff models with 0.665 V at 85 C the mean step is
0.418 ps, and the duty bench took 61.5 to 66.7 CPU minutes a corner against 45 to 47 before, on a fully
loaded machine.

IBIS-AMI model
--------------

Each leg is written as a switched sink under its termination, with the termination's current in both
pull tables. V-I, V-t and C_comp come from ``benches/model/ibis.sp`` with taps 3/21/8 and all 32 units
steered together, and the AMI library carries the taps. Failures on the way:

- A stepped-voltage transient for the V-I tables, with the clock running and the current averaged over
  two CK12 periods at each step, read 9.27 mA at Vpin = Vdd and drifted by up to 466 uA between the
  two periods. The cascode bias vbc_drv followed the pin between 0.25 and 0.63 V and did not settle
  within a 240 ps step. The tables are now a DC sweep with a static clock and a nodeset on every tap
  latch, and each point checks that the six latches are fully steered. The DC tables loaded by the
  fixture agree with the settled V-t levels within 0.06 to 0.8 mV at every corner.
- With the sink on, the pad capacitance is not flat (342 fF at 1 GHz falling to 202 fF at 11 GHz at
  tt), because the pad then sees the switches' source nodes and the slow bias. C_comp is taken with the
  sink off, where it is flat within 0.8 % from 1 to 12.5 GHz (162.3 fF tt, 169.5 fF ss, 155.3 fF ff),
  and the V-t tables carry the rest.
- pyibis-ami 10.1 reads the platform of an Executable line as three fields. ``Linux_gcc_x86_64`` closed
  the [Model] early and left [Algorithmic Model] outside it (two warnings and no library). The line
  reads ``Linux_gcc_64``, and a test that keeps the longer form is a listed miss.
- The pad pulses of the model bench are timed from the slot of the bit sent, while the library delays
  each tap from its own slot. A first trial with the pulses as they are put the pre tap 40 ps early and
  closed the eye (-13.5 mV). The writer now moves the pre step one UI later and the post step one UI
  earlier.
- signoff's corner header opens with ``* tt`` and the project's own with ``* corner tt``. The IBIS bench
  read only the second and stopped in the lane. It reads the corner from either form now.
- The settled unit steps (16 UI records) add up to 1.6 to 9 % less than the pad swing of the .ibs
  tables (186.6 against 198.5 mV at tt, 183.9 against 186.8 at ss, 193.5 against 212.8 at ff), because
  the pulse records end before the slow vbc_drv tail. The library scales its weights by the summed steps,
  so the AMI swing follows the .ibs tables.

On the tt lane of commit 1a06bb2 (run folder kept outside the repository) the one-corner model gave
0 parser messages and an AMI eye of 85.87 mVppd against 84.71 mVppd on transistors (1.38 %), with
weights -0.029, 0.663 and -0.312 at taps 1/21/10. The IBIS bench takes about 60 CPU seconds a corner and
runs beside the transistor lane.

Energy by block
---------------

``make energy`` runs the lane's deck with a 0 V sense in series with the supply of every block and
averages each current over the lane's window (``runs/energy_tt.txt``). The lane's bits, word, reset and
code sources moved from ``benches/lane.tcl`` into ``model::lane_stimulus``, so both benches build them in
one place. Fed with the taps, codes and worst-case sequences of the four lane runs of the CI run of commit
27a1be0, the procedure gave their stimulus lines and sent bits again exactly, so the lane's deck is
unchanged. At tt the blocks add up to 0.7507 pJ/bit against the lane's 0.7512 pJ/bit in the same run, and
the 16 uA left were not split further. Parts that no sense covers (the bench's word buffers, the clock
sources' gate charge and the charge held on the nets at the window's ends) are the likely sources.

IBIS-AMI model in outside tools
-------------------------------

The released model was made safe for the tools that board teams use (review findings R22 to R28).

- The three tap ranges of the .ami admitted 1,152 combinations, 64 of them legal, and an illegal one left
  the impulse unequalised without an error in pyibis-ami. The taps are now one String List ``tx_taps`` of
  the 64 settings. Pre and post with main derived were rejected, because they still express pre 0 with
  post 0 (main 32), and an Integer index was rejected, because its value names no setting and the index
  table would stand in both the library and the writer. Three legal settings have main below pre plus
  post (2/15/15, 3/15/14, 3/14/15, low-frequency swing of -2, -2 and -4 units). The budget ranks them with
  the rest, and at tt over 14 dB their eyes are closed (-14.40, -14.98 and -36.84 mV).
- A sample interval of 1e-300 s is finite, no larger than the bit time and gives a finite row span, yet a
  tap delay divided by it is about 4e289 and overflows the cast to long. The library takes at most
  1,048,576 samples a UI and refuses a tap crossing one UI or more from main's (the measured steps differ
  by -0.57 to +0.36 ps).
- GCC's ``-fsanitize=undefined`` leaves out float-cast-overflow, so the old library ran clean at
  1e-300 s. ``make ami-check`` adds float-cast-overflow and float-divide-by-zero. Preloading libasan alone
  into Python stopped at the first C++ throw ("CHECK failed ... real___cxa_throw"), and libstdc++ is
  preloaded as well.
- The synthetic corners of ``tests/test_ibis.py`` timed pre, main and post together, which put pre's
  crossing exactly one UI from main's, and the library now refuses that. The pyibis-ami test shifts pre
  and post one UI either side, as the bench records them.
- A GetWave sign test with one-sample edges read a 0.136-sample shift for 0.2155, an artefact of the time
  warp on a one-sample edge. With 10-sample ramps it reads +0.431 and -0.472 ps within 0.01 ps.
- pyibis-ami 10.1 skips [Model Spec] and [C Comp Corner], so Vmeas reaches it, and PyBERT, only as the
  [Model] subparameter. Both are written. At tt pyibis-ami's output impedance is 49.89 ohm a leg at
  Vmeas, against 46.84 ohm at Vdd/2 without it (``make ibis`` at commit 00c6ef3).
- The post step of the .ami held the last sample of its record for its final UI, and that sample carried
  the CK12 ripple, so post's settled level was 2.3, 5.8 and 1.6 % high at typ, min and max (6.0178
  against 5.6889 mV at min). It now holds the mean of the record's last UI.
- The IBIS specification's text was not at hand. The order rules of the test (C_comp by value,
  [Temperature Range] and [Model Spec] by corner) follow statements on the IBIS users' reflector, and the
  golden parser is not on this machine (``ibis_golden_parser`` in ``signoff/pending``).

PyBERT
------

PyBERT 11.2 has no corner setting. Its analog model takes zout and C_comp from the typ column, and it
sends the typ value of every Format Corner input, so ``make pybert`` loads a one-corner copy of the release
files at ss and ff. It reads zout at Vdd/2 unless Vmeas is given, halves C_comp twice (``Cs = ccomp[0] /
2`` and again in ``calc_G``), ignores [Ramp] and the V-t tables, and logs AMI_Init's output parameters as
empty because it decodes text that pyibis-ami has already decoded, so the bench reads the tap weights from
the GetWave log line.

- With the release copy of commit 216b2f8 PyBERT read the eye 11.0 to 11.4 % high at every corner (94.30,
  81.83 and 101.87 mVppd against 84.71, 73.71 and 91.46 on transistors). At tt, zout at Vdd/2 (93.68
  against 99.63 ohm), C_comp halved twice and the ideal edge account for 8.6 of the 9.6 mV. Vmeas in
  [Model] brought the model written at commit 00c6ef3 to +7.85, +5.64 and +5.34 %.
- GetWave stretches the even unit intervals and the PRBS7 period is odd, so the eye depends on the parity
  of the first compared bit (94.30 against 92.29 mVppd at tt). The bench starts on an even bit, as the
  lane's IBIS-AMI comparison does. Its latency search stays under one PRBS7 period, because PyBERT trims
  the channel delay and a longer search could slip by a period and flip the parity.
- A 100 MHz Touchstone grid to 50 GHz moves the eye by 0.04 % against a 10 MHz grid, so the committed
  copies of the channels use it (about 180 kB each).

PyBERT recipe
-------------

PyBERT 11.2 read the release copy of f53aff7 at +7.37, +7.98 and +6.48 % against the transistor eyes of the
same CI run. The recipe now undoes PyBERT's handling of C_comp, and we sized what is left by changing one
thing at a time in the PyBERT run (``runs/pybert_tt.txt``, ``pybert_ss.txt``, ``pybert_ff.txt``, commits
76622b7 and 4804f57).

- C_comp was halved twice. ``PyBERT.calc_chnl_h`` sets ``Cs = ccomp[0] / 2`` and ``calc_G`` halves Cs again
  as two pads in series, so the line saw C_comp/4 differential. The copy that ``make pybert`` loads now
  gives twice the pad's C_comp in typ, and the bench stops unless PyBERT reports Cs equal to the pad's
  C_comp. This lowered the eye by 2.42, 1.87 and 2.94 mV, to +4.51, +5.57 and +3.23 %.
- The ideal edge is the largest term left (+2.34, +2.97 and +2.65 mV). PyBERT has no Tx edge setting, so
  ``--edge`` multiplies the corner's V-t edge into the channel's through paths. It stays out of the recipe.
- The model's own error against the transistors, from ``model.ami_tx`` on the same copy, is +1.23, +1.60
  and +0.22 mV. PyBERT with the edge lies within 0.25 mV of that comparison at every corner.
- The unchanged release files at ss and ff give typ's zout, typ's C_comp and typ's AMI inputs. At the
  corner's vod they read +2.66 % at ss and +14.43 % at ff. The ss figure is close only because typ's zout
  (99.04 against 89.38 ohm) lowers the eye by 4.37 mV. With every setting of tt they read +16.68 % at ss.
- The bench read C_comp through ``model.ibis_file.read``, which takes exactly one V-t table per edge, so a
  second fixture per edge would have stopped ``make pybert``. It now reads [C Comp Corner] alone and
  reads the V-t tables only for ``--edge``.

Model and measurement
---------------------

The waveform readers and report writers moved from ``model/`` to ``measure/``, with their tests in
``tests/measure/``. ``measure`` may import ``model`` and never the other way round, which
``tests/test_model_imports.py`` holds. ``blocks.py`` and ``lane_model.py`` imported each other, because
``blocks.run`` needed the far-end pulses and the lane model's command line needed ``blocks.load``. The
pad-to-far-end transfer now stands in ``model/far_end.py``, which imports only the channel. The unused
``lane_model --compare-wave`` went with the move. The rl and launch benches at tt gave 10.078 dB and
388.44 mVppd with 9.705 dB after it (commit 31a1209), as in the CI run of commit 27a1be0.

The ss eye against an ideal driver
----------------------------------

An ideal Norton driver (250 uA units, 10 ps edges, the same pads, terminations and channel ladder at the
corner's passives) gives 85.88, 77.66 and 89.55 mVppd at tt, ss and ff, so the transistor lane is 98.6,
94.9 and 102.1 % of it (``runs/r29_ss_eye.txt``, commit 988f6b4). The first ideal deck held its currents
at the first slot's level from t = 0, so the line started charged and read 88.45, 79.92 and 92.15 mVppd.
At ss the 3.95 mV gap splits into the pads and unit current (3.1 mV, the same at tt), slower edges
(1.3 mV, from the switch pair's common source falling 47 mV at each edge and the tail drain from 93 to
72 mV), edge asymmetry (0.1 mV), the lane's duty residual (under 0.2 mV) and 0.9 mV beyond the linear model
that was not split. The droop of the released unit steps is mostly the CK12 ripple that each lone-bit
record kept, and the rest is each segment's tail gate,
kicked through its gate-drain capacitance at every edge and recharged through one single-fin
transmission gate (time constants of about 100, 420 and 950 ps for 2, 8 and 16 units). No cell was
changed, because the ss eye keeps 33.7 mV of margin.

Both model artefacts that this study found were fixed.

- ``model.blocks`` took each lone bit against a mean level, so every pad pulse kept the 25 GHz ripple of
  the pad difference, divided by twice the tap's bench units (0.110, 0.016 and 0.041 mV p-p a unit for pre,
  main and post at ss). Summed every UI into a step, a ripple of one UI's period grows by its own value at
  each UI. Each lone bit is now taken against the steady waveform of the CK12 period before it, repeated
  over the record. With it the model bench at ss (tree of commit b08bcca) gives a model eye of 75.28 mVppd
  against 75.42 before, with the same taps 0/21/11. At tt the budget's best setting moved from 1/21/10
  (67.90 mV) to 0/21/11 (68.04 mV), the two that lay within 0.2 mV of each other, so the tt lane now runs
  0/21/11.
- ``model.ibis.unit_steps`` held post's last sample for its final UI, which runs past the record, and that
  sample carried the ripple, so post's settled level was 2.3, 5.8 and 1.6 % high at typ, min and max. It
  now holds the mean of the record's last UI, which is free of a ripple of one UI's period.
- With both, the AMI eye on the lane's PRBS7 bits at ss and 0/21/11 (``make ibis`` at commit 551475f, then
  ``python -m model.ami_tx``) is 77.88 mVppd against 73.71 on transistors (+5.7 %), where the released model of commit 216b2f8 read 73.45 (-0.4 %). The earlier
  agreement leaned on post's high last sample. The remaining gap is in the IBIS path and not in the
  pulses, because the lane model on the same pulses reads 75.28 mVppd. A likely part is the library's
  scaling of the summed unit steps to the swing of the .ibs tables (1.6 % at ss), which stands in for
  the slow bias tail beyond the 16 UI records as if it were flat. It was not split further. The row
  ami_vs_lane holds 20 %.

IBIS-AMI model within 5 %
-------------------------

The AMI eye read 77.88 mVppd at ss against 73.71 on transistors (+5.7 %) and 4.1 % high at tt, where the
aim is 5 % at every corner. We split the difference into the comparison, the generator and what is left
between the AMI path and the lane model, one term at a time, each with the libraries themselves
(``runs/ami_vs_lane.txt``). Two generator errors and three comparison errors held it:

- ``unit_reference`` was the sum of the bench taps' unit steps at the end of their 16 UI records, while
  the analog part that each weight scales switches the full steered level of the .ibs tables. The two
  differ by 6.5, 2.0 and 10.1 % at tt, ss and ff, and every weight came out that much too large.
- Each tap's level was the mean of its unit step's last UI. A step built from lone-bit pulses adds up
  the slow tail of every pulse in the record, so it ends up to 15 % below the pulse's peak (pre at ff),
  unequally per tap. These low levels hid most of the first error at tt and ff. At ss, where the steps
  droop least, the first error showed.
- The AMI eye was read on the 1 ps sample grid, the transistor eye on 0.25 ps. The height falls by up to
  3 mV a ps about the eye's centre.
- GetWave applied the duty bench's worst mismatch seed (+0.486 ps at ss). The transistor lane has no
  mismatch, and the model predicts -0.035 ps for its trained DCC code.
- The AMI ran on the scikit-rf line, the lane on its ladder, which reads 0.3 to 0.8 mV lower.

The fix:

- The library takes each tap's level as the peak of its unit pulse, u(t) - u(t - UI), from the same
  table, and ``model.ibis`` writes ``unit_reference`` as the settled level of all 32 units in the IBIS
  fixture (``dc_high_v - dc_low_v``). Each weight is then units times the measured cursor of one unit over
  the level that the analog part switches. Nothing is fitted, and both numbers come from the .ami table
  and the IBIS bench.
- ``model.ami_tx`` reads the eye on the lane's 0.25 ps grid and takes ``--ladder`` (the channel's ladder,
  cascaded in Python from the values of the netlist, within 1e-9 of ngspice's .ac) and ``--ui-diff-ps``.
  The lane bench passes both, with the UI difference that ``model.train`` prints for the trained code.

The AMI eye then reads 79.75, 74.86 and 87.90 mVppd at tt, ss and ff against 81.08, 73.71 and 91.46 on
transistors (-1.6, +1.6 and -3.9 %), from the IBIS benches of ``make ibis`` and the recorded transistor
eyes. At ff most of what is left is the lane model's own shortfall on the ladder (2.3 mV), and 1.3 mV is
the slow tail after each lone bit, which the taps do not carry. A transistor lane at ss on the new code
read 73.71 mVppd again and its ami_vs_lane row 1.557 % (AMI eye 74.86 mVppd). On the release copy written
with the new ``unit_reference``, ``make pybert`` reads +4.7, +8.9 and +1.5 % at tt, ss and ff, within its
10 % aim, where it read +12.0 % at ss before.

Attempts on the tap level, emulated on the scikit-rf line at the model's Init (AMI eye against the lane
model on the same pulses, tt, ss and ff):

- As released, the last-UI level over the bench taps' sum of it: +3.2, +2.5 and +1.4 %.
- The last-UI level over the fixture level: -3.2, +0.4 and -7.9 %.
- The step's level at a fixed time from 1.25 to 15 UI after its slot, over the fixture level: -3.5 to
  +2.1, +0.5 to +1.8 and -8.2 to +0.7 %, not monotonic in the time chosen, because the steps overshoot
  and droop within their first UIs.
- The step's level 20 to 80 ps after its crossing, over the bench taps' sum of it: +1.8 to +3.4, +2.1 to
  +2.9 and +0.7 to +1.4 %, the first generator error again.
- The same levels over the fixture level, with the step's own drift after that point added as a tail:
  +1.0 to +3.8, +0.8 to +2.6 and -3.4 to +3.8 %. The result follows the point chosen, so it was dropped.
- The unit pulse peak over the bench taps' sum of peaks: +1.8, +2.1 and +1.3 %.
- The unit pulse peak over the fixture level: -0.3, +0.5 and -1.5 %, kept.

Driver headroom at ss
---------------------

The 14-fin switch of the old unit needed about 475 mV of gate-source voltage for 250 uA at ss, so its
source sat at 176 mV under the 650 mV pre-driver high level. The cascode and the tail shared what was
left and both ran in triode at rest (93 mV of tail drain against a saturation voltage of 122 mV, 83 mV
across the cascode against 153 mV). At each edge the common source fell to 126 mV and the tail current
dipped by 19 to 20 %. Each segment's tail gate was kicked through the tail's gate-drain capacitance and
recharged through one single-fin transmission gate whatever the segment's units.

The unit now has no cascode. The fix has four parts:

- The switch has 24 fins a unit (10.4 uA a fin), so its source sits at 271 mV at ss and the tail keeps
  157 mV over its saturation voltage at rest and 47 mV at the lowest point of an edge.
- Each segment's tail gate has 30 fF a unit to ground and a transmission gate and pull-down that scale
  with units (four fins a unit for the transmission gate). The gate dips by 2.7 mV at an edge and after a
  lone bit relaxes with a time constant of about 0.3 ns, where the old 16-unit segment took about 1 ns.
- The replica in ``bias_gen`` is one whole unit with its on switch (gate at vdd). A source follower
  shifts the switch drain down to the tail gate, so the switch keeps some drain voltage and the replica's
  common source follows the banks' across the corners. A second follower of the same size drives the
  banks, so their decoupling stays outside the loop. The PMOS copy and the reference diode are two-high
  stacks at 1.6 uA a fin, and the copy is sized for the 103 uA that the input loop leaves in the diode.
- ``bias_ok`` compares a copy of the bank bias current with a pull-up from the auxiliary bias. It used to
  sense the cascode bias, which is gone with ``vbc`` on ``drv_unit``, the banks, ``tx_driver``,
  ``tx_slice`` and ``bias_gen``.

The seldrv pre-driver was not resized. The larger switch load moved its edge from 6.00 to 6.65 ps at tt,
inside the 7 ps of the plan. Figures before and after, with the runs behind them, are in
``runs/driver_headroom.txt``. All of them are schematic figures at ss unless a corner is named.

.. list-table::
   :header-rows: 1

   * - figure
     - before (cf57656)
     - after (708a4ac)
   * - tail drain-source / saturation voltage at rest, driver bench
     - 93.0 / 122.1 mV
     - 271.0 / 113.9 mV
   * - the same at the lowest point of an edge
     - 71.1 / 118.4 mV
     - 158.9 / 112.4 mV
   * - cascode drain-source / saturation voltage at rest, and at an edge
     - 82.7 / 153.0 mV, 55.1 / 159.8 mV
     - no cascode
   * - least tail margin through the edges, launch deck at res_scale 1.1, FFE off
     - -43.7 mV
     - +29.1 mV
   * - tail current dip at a main edge, 16-unit segment
     - 19.3 to 20.0 %
     - 10.9 to 11.0 %
   * - main unit step droop over 450 ps, range / first to last
     - 2.6 / 0.7 %
     - 2.6 / 0.9 %
   * - unit current at ss, tt and ff (``bias_dc.sp``)
     - 250, 248, 254 uA
     - 247, 251, 258 uA
   * - transistor lane eye at ss / ideal driver at the same taps
     - 73.71 / 77.64 mVppd (94.9 %) at 0/21/11
     - 77.82 / 81.76 mVppd (95.2 %) at 1/21/10

The aim of 98 % of the ideal driver was not reached. The budget now picks 1/21/10 at ss, where the ideal
driver reads 81.76 mVppd against 77.64 at the old 0/21/11. On the same taps the lane model on the new pad
pulses reads 96.2 % of the ideal (94.0 % on the old ones), and the transistor lane sits 1.2 mV under its
own model. The units carry 1.2 % under 250 uA at ss, which accounts for about 1 mV.

What did not work:

- A quarter-unit diode replica (tail only) with a single PMOS copy gave 247, 264 and 281 uA at ss, tt
  and ff with a 20-fin switch. A unit's tail drain follows the pre-driver high level less the switch's
  gate-source voltage and sits 10 mV (ss) to 117 mV (ff) over the replica's, and a 20 nm tail turns that
  into up to 6 % of current. The copy's drain at vbn_drv, 70 to 190 mV under the diode's, added the rest.
  Stacking the copy and the diode brought it to 254, 266 and 278 uA, and the IBIS bench at ff then read
  9.076 mA at Vpin = Vdd, more than 10 % over 8 mA, so ``make ibis`` stopped.
- A PMOS cascode on the copy with its gate at vbn_drv left the copy in triode at ss (49 uA for 62.5 uA).
  A 2 kohm resistor under the copy to lift its drain gave 235, 254 and 271 uA.
- The old arrangement, the replica switch between the copy and a diode at its drain, put the replica
  tail's drain below its gate, the wrong way, and gave 268, 277 and 293 uA.
- A two-high unit tail halved the drain-voltage error (254, 262 and 270 uA), but its larger gate-drain
  capacitance kicked the tail gate by 8 mV at each edge, the current dip grew to 14.4 % and the main step
  drooped by 3.9 / 2.5 %.
- The first follower loop had the copy at 3.1 uA a fin, which at ss had only 0.28 V and carried about
  8 % too little. With followers at 15 uA the banks reached only 86 % of their current by 7.7 ns from
  power-up. The followers now run at about 120 uA each.
- 20 fF of decoupling on the switch pair's common source halved the tail's dip but slowed the common
  source's recovery, so the main step drooped by 6 % and the lane model eye (0/21/11, ladder) fell from
  76.38 to 73.67 mVppd.
- A 20-fin switch left the tail 33 mV over its saturation voltage at the lowest point of an edge, where
  24 fins with the same decoupling left 46 mV. 28 fins would have brought the pre-driver edge at tt to
  about 6.9 ps (an extrapolation, not run).
- The first 24-fin version had 20 fF of tail-gate decoupling behind a one-fin transmission gate a unit
  and a quarter-unit replica. Its transistor lane at ss read 77.13 mVppd against 81.13 from its own
  model (commit 7dac630). Powered up without an operating point, as the lane starts, its banks reached
  only 96.5 % of their current by 7.7 ns, when the first compared bit arrives at the far end, because a
  62.5 uA replica charged all the decoupling. With 60 fF a unit the main droop fell to 2.1 / 0.2 %, but
  the banks reached 33 % by 7.7 ns and the lane eye was 13.95 mVppd (commit 695c103). The whole-unit
  replica, its followers and the four-fin transmission gate bring the banks to 98.7 % at 5 ns and
  99.95 % at 7.7 ns at ss, where the old cell had 99.68 and 99.98 %.

In the CI run of commit f53aff7, with these cells, the budget's near-tie rule and the new AMI comparison
together, every binding row was met at the corners it names: launch swing 362.0 / 397.4 mVppd at ss,
de-emphasis 9.62 dB or more, return loss 9.35 dB or more (0.3 to 0.6 dB under the cascoded unit, because
the wider switches add drain capacitance at the pads), duty 0.490 ps at worst with no dcc_fail, energy
0.763 pJ/bit at tt (0.751 before), and the ss eye 77.82 mVppd with 0 errors. The lanes took 1,025 to
1,100 CPU seconds of ngspice for 512 to 544 sent bits, and the whole CI run 34.8 minutes.

AMI output guards
-----------------

The library checked each input on its own but never what it wrote, so finite inputs could still multiply
into infinities, and its tap reader took more spellings than the .ami lists. Init now checks the tap
weights and its own impulse, GetWave checks its stimulus and its output, and ``tx_taps`` must be spelt as
in the list. Every case below stands in ``tests/ami_driver.cpp`` and ``tests/test_ami_library.py`` with
its expected return and message, and ``make ami-check`` runs both on the sanitised build. The driver of
commit 57a29aa finds 312 failed checks and a 1,960-byte leak on the library of commit 5b5ce2c, and none on
its own. At commit 57a29aa ``make ami-check`` and ``make test`` pass with no sanitiser report
(``runs/ami_guards.txt``).

- Overflow in Init. A unit_reference of 1e-300 gives weights beyond 1e300, and a unit-step column scaled
  to 1e300 a main weight near 4.5e299. Both are finite, but times the 1/dt of an impulse they overflow,
  and Init returned success with infinite samples. An impulse alternating between +DBL_MAX and -DBL_MAX
  at 3/14/15 did the same, through the difference b - a of the linear interpolation. Init now builds the
  impulse in a row of its own and writes it back only if every sample is finite. Otherwise it returns 0
  with the first bad sample, their count and the three weights, and the caller's row is left as given. A
  weight that is itself not finite is refused before that, with its tap, units, level and
  unit_reference.
- Overflow in GetWave. A NaN or infinite stimulus sample went straight into the output, and a stimulus
  near DBL_MAX overflowed as in Init. GetWave now refuses a non-finite input sample by index before it
  touches its state. A non-finite output sample is refused after the call's samples are taken back off
  the stimulus history, so the wave and the model are unchanged and the next call continues as if the
  refused one had not been made.
- Spellings of ``tx_taps``. The reader took one or two digits a field, so ``"01/21/10"``, ``"00/31/00"``
  and ``"03/14/15"`` ran as the listed settings with an empty message. The list writes every field
  without a leading zero, and a two-character field that starts with 0 is now refused, with the string
  named in the message. The 64 settings have 144 such spellings. The tests generate all of them from
  the rule of the list and add signs, spaces, hex, an exponent, empty fields and a full-width digit.
- Null handle pointer. With a null AMI_memory_handle, Init allocated its model and had nowhere to hand it
  back, so every such call leaked 980 bytes. Init now checks the pointer first and returns 0 with a
  static message and an empty output string, having allocated nothing. The driver makes the call under
  LeakSanitizer.
- Inverted settings. 2/15/15, 3/15/14 and 3/14/15 are legal TAPS settings whose main is smaller than pre
  plus post. Pre and post subtract, so the settled level is inverted and the eye is closed, while Init
  returned an empty message. They stay in the list, because the logic accepts them, and Init now returns
  success with a message that names the setting, main and pre plus post. A unit test with steps of 1 mV
  a unit and a reference of 32 mV reads the sum of the Init impulse as (main - pre - post) / 32, below
  zero for all three. On the release copy of the .ami their weights add up to -0.056 to -0.123 at the
  three corners, and those of 1/16/15, 2/16/14 and 3/16/13, where main equals pre plus post, to +0.001
  to +0.006, so the rule on the units marks the same settings as the measured weights. A test holds the
  message against the sign of the weight sum for every listed setting at every corner of that copy.

The project's own readers of the model (``model.ami_tx.run_ami`` and the PyBERT bench) still stop on any
Init message, so they do not compare an eye at an inverted setting. The lane never runs one. Double close
and GetWave after close are caller errors that the library cannot see, and they are not tested.


Word-clock spread at the ports
------------------------------

wck lags ck1 at the logic's pins by 39 to 69 ps at its rise and 36 to 62 ps at its fall over ss and ff.
The constraints gave wck these as early and late source latencies. The word-clock ports count their
budgets from a reference register on the wck tree, and OpenSTA removes no reconvergence pessimism through
a reference pin, so each port check took the early latency at one end and the late one at the other. The
host registers hang on the same divider output, so those 30 ps were pessimism. They cost the intact run
most of its 302 hold buffers, and the layout fault (fast corner on the slow libraries) was caught only
through them, at input ports.

We looked for a latency per corner first. OpenSTA 3.1.0 takes no corner on ``set_clock_latency``, and its
``-min`` and ``-max`` act as ``-early`` and ``-late``, so neither carries the ss lag to the slow corner and
the ff lag to the fast one in the flow's single session.

The fix (commit 221100e):

- wck has its late lag as its only source latency (rise 69 ps, fall 62 ps).
- The early lag returns as hold uncertainty on wck to ck1 paths, 5 ps plus the spread of the launching
  edge (35 ps from a rise, 31 ps from a fall). The 80 ps setup uncertainty of the crossing stays.
- No path runs from ck1 to wck. One added later would need the spread on that side as well.

On one routed database the old and new constraints give the same half select (57.36 / 55.54 ps of hold
at fast for the wck rise and fall), the same register to register paths and the same setup. Every port
check gains 30 ps, and fast hold goes from -19.92 to +10.08 ps. The intact bench run of 221100e met every
row with 105 hold buffers (302 before), 2,576 cells and 312.7 um2:

=====================  ==========
figure                 value
=====================  ==========
setup slack, slow      18.98 ps
hold slack, slow       32.52 ps
setup slack, fast      130.68 ps
hold slack, fast       10.08 ps
route violations       0
derate read back       5.00 %
=====================  ==========

The worst setup path at both corners is now the ``lane[11]`` output, and the worst hold paths are word
inputs (``reg_write_data[24]`` at slow, ``reg_write_data[7]`` at fast). Without the spread the fast-corner
fault missed fast hold by only 0.76 ps, at two word inputs, while the worst register to register hold
kept 18.09 ps. It was dropped. Its replacement stops detailed routing after the second pass
(``DETAILED_ROUTE_END_ITERATION = 1``), as a setting for a quick look at the layout could be left in. The
router then ends with 23 violations (row ``flow_violations``), where the intact run clears them in four
passes. Every register to register hold at fast has 18 ps or more, and the repairs see both corners. No
candidate aimed at such a path was run. The runs are in ``runs/flow.txt``.

IBIS reference load and second fixture
--------------------------------------

The .ibs gave Vmeas without the load it was taken in, and each edge in one fixture only.

- Vmeas is the leg's mid swing in 50 ohm to 0.7 V, but no Rref, Vref or Cref said so, and a tool's
  default timing load put it at about 74 % of the swing (design review, R33). [Model] now gives Rref = 50, Vref = 0.7 and
  Cref = 0 beside Vmeas, with Rref_diff = 100 and Cref_diff = 0 for the pair, and [Model Spec] repeats them
  at each corner beside the corner's Vmeas. A note in [Notes] says that Vmeas also sets the point where
  pyibis-ami reads the output impedance.
- [Diff Pin] gave vdiff 0.1 on an output-only pair. The IBIS [Diff Pin] usage rules (Component
  Description) keep vdiff for the input threshold of Input and I/O pins and ask for 0 V on an output-only
  pair, so the row now reads 0. The rule was read in the specification's text as quoted on the IBIS
  reflector, because version 7.0's own text was not at hand.
- A converter that builds the analog buffer from the tables solves the pull-up and pull-down switching
  from two V-t tables per edge and stopped at the second [Rising Waveform] (design review, R36). The IBIS
  bench now runs its edge transient twice, with txp in 50 ohm to 0.7 V and in 50 ohm to ground. txn stays
  in its 0.7 V fixture in both, as in the V-I sweeps. Both tables of an edge are written on one time axis,
  from 10 ps ahead of the earliest edge start of either fixture and any corner, so a solver reads them
  aligned.
- The bench holds each fixture's settled levels to the pull tables on that fixture's load line within
  5 mV, and ``python -m model.ibis check`` (the last step of ``make ibis``) holds the first and last
  samples of every table and column of the written file to the same lines within 5 mV
  (``model.ibis_file.check_fixtures``). ``model.ami_tx`` picks the tables into 50 ohm to 0.7 V by their
  fixture and not by their place in the file.

Into ground the low state pulls the pin to 0.17 to 0.19 V, where the sink is in triode (about 6.8 of its
8 mA at tt). The falling edge there is slower, and its settled low level sits 0.2 to 2.5 mV under the DC
tables, against 0.3 to 0.4 mV over them into 0.7 V, probably because the clock runs in the transient and
not in the DC sweep. It settles into its band only 242 to 649 ps after the data change, inside the bench's
800 ps. Because the two tables of an edge share one time axis and end 2 UI after the latest settling, the
0.7 V falling table now runs to 739 ps instead of about 120 ps. The extra rows are flat, and
``model.ami_tx`` on the same bench results, PRBS7 twice at 1/21/10, moved by +0.01, -0.08 and +0.03 mV at
typ, min and max (``runs/ibis_fixtures.txt``).

.. list-table::
   :header-rows: 1

   * - figure, ``make ibis IBIS_JOBS=1`` at commit c35d10a
     - tt
     - ss
     - ff
   * - high / low level into 0.7 V, V-t (DC tables)
     - 0.6999 / 0.4986 V (0.7000 / 0.4984)
     - 0.6814 / 0.4950 V (0.6815 / 0.4946)
     - 0.7166 / 0.4984 V (0.7166 / 0.4980)
   * - high / low level into ground, V-t (DC tables)
     - 0.3499 / 0.1782 V (0.3499 / 0.1805)
     - 0.3499 / 0.1938 V (0.3500 / 0.1940)
     - 0.3499 / 0.1677 V (0.3500 / 0.1702)
   * - 20-80 % rise / fall into 0.7 V
     - 7.57 / 6.76 ps
     - 8.13 / 7.60 ps
     - 7.72 / 6.88 ps
   * - 20-80 % rise / fall into ground
     - 7.89 / 13.26 ps
     - 8.35 / 11.52 ps
     - 8.15 / 17.38 ps
   * - CPU of the second edge transient / whole IBIS bench
     - 25.0 / 65.7 s
     - 28.0 / 66.2 s
     - 24.6 / 61.9 s

A first version of the writer opened a note with the words "[Diff Pin] gives vdiff", and ``wrap`` cannot
carry a word onto the first line of a note, so that line opened a second [Diff Pin] keyword and the reader
refused the file. The note now starts with ordinary text.

pybis2spice was not run on the new file, because it is not a package that the project uses. The release
copy under ``ibis/`` still holds one table per edge until ``make ibis`` writes it again.
