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
