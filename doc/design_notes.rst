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
