Benches and specification rows
==============================

The specification rows of the library are judged by ngspice decks in
``benches/``. signoff runs each deck on the netlists that it extracts from the
layouts, at the three corners of the locked specification, and reads the
figures that the deck prints as ``name = value``.

.. list-table::
   :header-rows: 1
   :widths: 22 22 16 40

   * - Row
     - Figure
     - Deck
     - State
   * - ``hs_edge``
     - ``skew.hs_edge``
     - ``benches/skew.sp``
     - Passes at all three corners.
   * - ``ls_edge``
     - ``skew.ls_edge``
     - ``benches/skew.sp``
     - Passes at all three corners.
   * - ``nand_cap_ratio``
     - ``nand.cap_ratio``
     - none yet
     - Waits for ``gs_nand2rst_1``.
   * - ``nand_fast_input``
     - ``nand.fast_ratio``
     - none yet
     - Waits for ``gs_nand2rst_1``.
   * - ``trim_step``
     - ``trim.step_pct``
     - none yet
     - Waits for ``gs_dcotrim_1``.

Rows without a deck stand in ``signoff/pending``.

Skew bench
----------

``benches/skew.sp`` drives ``gs_invhs_1`` and ``gs_invls_1`` from one straight
ramp of 50 ps rail to rail, which is 30 ps from 20 to 80 % of the supply. Each
cell drives four copies of itself. Delays are taken between the 50 % points of
input and output. ``hs_edge`` is the rising over the falling output delay of
the HI-skew stage and ``ls_edge`` the falling over the rising output delay of
the LO-skew stage, so a stage that favours its edge gives a ratio below 1. A
chain of identical stages would not show the skew, because there each favoured
edge is driven by the slow edge of the stage before (review finding R10).

Halving one network of a balanced inverter doubles the resistance of that
edge, so the hand estimate of both ratios is 0.5. ``tests/test_skew_bench.py``
runs the same deck on the schematics at ``typ_1p20V_27C`` and checks both figures against that
estimate within a factor of 1.5, and checks that both ratios exceed 1 when the
sizes of the two cells are exchanged.

Wire resistance
~~~~~~~~~~~~~~~

The cells are extracted with wire resistance (``parasitics = "rc"`` in
``signoff/geslice.toml``), because they are characterised from the same
netlist. The table gives both skew rows with capacitance only and with wire
resistance, from two runs of ``signoff run signoff/geslice.toml`` (signoff
1.6c) of 2026-12-20 on the same layouts, which differed only in
``parasitics``. Those layouts had the interim sizes (nMOS 0.33 um in
``gs_invhs_1``, nMOS 0.65 um in ``gs_invls_1``), before the estimator sized
the stages.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - ``hs_edge``, c
     - ``hs_edge``, rc
     - ``ls_edge``, c
     - ``ls_edge``, rc
   * - ``typ_1p20V_27C``
     - 0.5990
     - 0.5977
     - 0.6470
     - 0.6470
   * - ``slow_1p08V_125C``
     - 0.5380
     - 0.5373
     - 0.6407
     - 0.6407
   * - ``fast_1p32V_m40C``
     - 0.6057
     - 0.6039
     - 0.7036
     - 0.7030

The two extractions agree within 0.3 %. Each cell is one poly column in three
sites, and Magic finds nine wire resistors in it. The largest in a signal path
is 18 ohm on Y, which is small against the on-resistance of the devices.
Cells with longer inner wiring, such as the flip-flop, are expected to show a
larger difference.

Figures of the estimator's sizes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the estimator's sizes (nMOS 0.32 um in ``gs_invhs_1``, nMOS 0.63 um and
pMOS 0.62 um in ``gs_invls_1``) the run of ``signoff run
signoff/geslice.toml`` (signoff 1.6c) of 2026-12-20 on the netlists extracted
with wire resistance gave the figures below. Both rows pass at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - ``hs_edge``
     - ``ls_edge``
   * - ``typ_1p20V_27C``
     - 0.5853
     - 0.6645
   * - ``slow_1p08V_125C``
     - 0.5247
     - 0.6594
   * - ``fast_1p32V_m40C``
     - 0.5924
     - 0.7207
