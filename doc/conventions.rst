Netlist conventions
===================

Every leaf block is one ``.subckt`` in its own file under ``cells/``, with the ports in the order of the
table below. The levels above (``ser16to4``, ``ser4to2``, ``tap_align``, ``drv_bank``, ``tx_driver``,
``clock_tree``, ``tx_slice``) live in ``blocks/`` and are included by the benches, never listed in signoff.

Devices
-------

- Transistors are the kit's BSIM-CMG devices, named ``N...`` (the kit's OSDI devices take no other letter) (``nmos_lvt``, ``nmos_rvt``, ``nmos_slvt`` and
  the ``pmos_`` ones), with ``l=20n`` and the size in ``nfin``. Each size has its reason in a short comment
  beside the device (``$ ...``).
- Resistors are ideal, written ``{R*res_scale}``. Capacitors are ideal, written ``{C*cap_scale}``.
- Every local net of a cell carries ``{0.15f*wire_scale}`` to ``vss``. The long nets carry the plan's
  estimates at 0.2 fF/um times ``wire_scale``, placed at the level that owns the net: the CK12 tree 4 fF,
  the CK6 tree 3 fF, each selector to its bank 3 fF, the bank drains to each pad 4 fF, each ser4 output 2 fF.
- A segment of N driver units is one ``drv_unit`` with ``units=N``, which multiplies its fins and local wires.
- ``vdd``, ``res_scale``, ``cap_scale`` and ``wire_scale`` are global parameters that the corner's header
  sets. No cell sets them.

Signals
-------

- CML signals swing from ``vdd`` down by 0.35 V at tt, and by no less than 0.30 V at any corner.
- CMOS signals swing rail to rail.
- A latch is transparent while ``ckp`` is above ``ckn``. A selector passes ``a`` while ``ckp`` is above ``ckn``
  and ``b`` otherwise. An L latch is the same cell with its clock pins swapped.
- ``vbn`` (``vbn_cml`` of ``bias_gen``) biases CML tails. ``bias_gen`` holds a half-scale latch replica at
  0.571 vdd of load drop, so one ``nmos_lvt`` fin carries about 14 uA at tt, 17 uA at ss and 12.5 uA at ff
  at 0.35 V of drain, and the swing does not follow res_scale. The replica needs no reference current.
  Block benches that judge a CML swing include ``bias_gen``. Older block benches that make ``vbn`` with a
  diode-connected ``nmos_lvt`` of 20 fins fed by 250 uA match the lane only at tt, within about 10 %.
- ``duty_det`` drives ``out`` high when its first comparator input, plus the trim, is above the second.
  With ``swap`` high the first input is ``padn``, so the logic reads the sign as ``out`` xor ``swap``. The
  trim ``t5..t0`` is two's complement, (code + 0.5) x 1.5 mV on the first input.
- DCC and detector codes are CMOS levels. The DCC code ``c6..c0`` is two's complement, and a positive code
  lengthens the time for which ``outp`` is above ``outn``.

Subcircuit parameters: ``cml_clkbuf scale=1`` (current and width, the tree drivers run at 2),
``seldrv units=31`` (the number of switch pairs it drives), ``drv_unit units=1`` and ``duty_det dvt_a=0
dvt_b=0`` (threshold shifts of the comparator pair, for benches that force an offset).

Corners and runs
----------------

The corners are those of the specification's limits (tt, ss, ff), with ``res_scale``, ``cap_scale`` and
``wire_scale`` as their parameters. A block bench is a plain ngspice deck that includes cells through
``$ROOT/cells/...`` and is run by ``tclsh benches/block.tcl DECK CORNER [param=value]``. The script puts the
corner's header after the title line and any ``name=value`` given on its command line after the deck's own
parameters, runs ngspice with one thread in ``build/run/DECK-CORNER/``, fails on any ngspice error, and prints
every ``name = number`` line. A deck with a transient must print
``tran_end`` (``let tran_end = time[length(time)-1]`` then ``print tran_end``) so that a run which stopped
early fails.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
   * - ``ser4``
     - d0 d1 d2 d3 ld ck q qb vdd vss
   * - ``cml2cmos``
     - inp inn out vdd vss
   * - ``cml_clkbuf``
     - inp inn outp outn vbn vdd vss
   * - ``cml_dcc``
     - inp inn outp outn c0 c1 c2 c3 c4 c5 c6 vbn vdd vss
   * - ``cml_latch``
     - dp dn ckp ckn qp qn vbn vdd vss
   * - ``cml_mux2``
     - ap an bp bn ckp ckn yp yn vbn vdd vss
   * - ``seldrv``
     - ap an bp bn ckp ckn yp yn vbn vdd vss
   * - ``drv_unit``
     - dp dn en outp outn vbn vdd vss
   * - ``term_pad``
     - pad vdd vss
   * - ``bias_gen``
     - iref en vbn_cml vbn_drv bias_ok vdd vss
   * - ``duty_det``
     - padp padn swap cal t0 t1 t2 t3 t4 t5 clk out vdd vss
   * - ``load_gen``
     - ck1 ck6 ld wck vdd vss
