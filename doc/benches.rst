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
     - ``benches/nand.sp``
     - Passes at all three corners.
   * - ``nand_fast_input``
     - ``nand.fast_ratio``
     - ``benches/nand.sp``
     - Passes at all three corners.
   * - ``trim_step``
     - ``trim.step_pct``
     - ``benches/trim.sp``
     - Passes at all three corners.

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

NAND bench
----------

``benches/nand.sp`` drives two copies of ``gs_nand2rst_1``, each loaded with
2 fF, by straight ramps of 50 ps rail to rail. In the first, RESET_B is tied
high and A rises last. In the second, A is tied high and RESET_B rises last.
The tied input holds its level in the operating point, so the internal node
of the stack starts settled, and the ramps begin 200 ps later.
``fast_ratio`` is the falling output delay with A last over that with RESET_B
last, between 50 % points. ``cap_ratio`` is the charge drawn by the RESET_B
source over that drawn by the A source. Each charge is the mean over the
rising and the falling edge of the input, integrated in 1 ns windows, because
the two edges of RESET_B differ by about 3 %.

signoff runs the deck on the netlist of ``gs_nand2rst_1`` extracted with wire
resistance. The signoff run of 2026-12-20 gave

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - ``fast_ratio``
     - ``cap_ratio``
   * - ``typ_1p20V_27C``
     - 0.8868
     - 1.7807
   * - ``slow_1p08V_125C``
     - 0.8494
     - 1.7683
   * - ``fast_1p32V_m40C``
     - 0.9480
     - 1.7936

and the planted faults read 1.174 to 1.194 for ``fast_ratio`` with the stack
reversed and 0.571 to 0.580 for ``cap_ratio`` with the inputs swapped.

``tests/test_nand_bench.py`` runs the deck on the cell's schematic at the three
corners (sizes and trials in the NAND sizing trials page) and checks each
figure against a second estimate. The figures below were taken on the trial
schematic, which held the same widths with the RESET_B devices in two fingers.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Figure
     - Second estimate
     - Check
   * - ``cap_ratio``
     - Gate capacitance per um of ``tech/devices.toml`` (tt, 27 C) times the
       widths of each input, 2.00 for the trial sizes
     - Within a factor of 1.3 at ``typ_1p20V_27C`` (ngspice reads 1.742,
       because the devices of A carry more Miller charge), and outside it with
       A and RESET_B swapped (0.574)
   * - ``fast_ratio``
     - The same cell with RESET_B next to the output and A next to VSS
     - Below 1.0 as sized and above 1.0 reversed, at all three corners
   * - ``fast_ratio``
     - The estimator's order penalty, ``geslice elmore "!(A&RESET_B)"
       --asym A=3/2 --tech sg13g2 --last RESET_B`` (1.82 ps)
     - t(RESET_B last) - t(A last) within a factor of two at
       ``typ_1p20V_27C`` (2.72 ps), on the estimator's own sizes

The order penalty has no pMOS term, and the wider pMOS of RESET_B in the
trial sizes fights the stack through the RESET_B ramp. On those sizes the
difference reads 3.95 ps, so the penalty is compared on the estimator's
sizes with both pMOS at 1.24 um.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - ``fast_ratio``
     - ``cap_ratio``
     - ``fast_ratio``, reversed
     - A last, fall (ps)
   * - ``typ_1p20V_27C``
     - 0.885
     - 1.742
     - 1.234
     - 30.5
   * - ``slow_1p08V_125C``
     - 0.844
     - 1.725
     - 1.227
     - 42.7
   * - ``fast_1p32V_m40C``
     - 0.949
     - 1.759
     - 1.207
     - 24.0

Trim bench
----------

``benches/trim.sp`` holds two 7-stage rings of ``gs_dcotrim_1``. In the first
every TRIM is at 0, and in the second the TRIM of one stage is at the supply.
Each ring starts from ``.ic`` on six alternate outputs. A period is the time
from the 6th to the 26th rising edge at half the supply on the fourth output,
divided by 20, and ``step_pct`` is the second ring's period over the first
ring's, minus 1, in percent. The run lasts 24 ns, which holds at least 32
periods at the slow corner. The sizes and their trials are in the Trim stage
sizing trials page, with the second simulation, a chain of the cell whose
stage delays sum to each ring's period (``tests/test_trim_figures.py``).

The signoff runs of 2026-12-20 (``signoff sim signoff/geslice.toml trim``) on
the rc-extracted cell gave

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Period, every TRIM at 0 (ps)
     - Period, one TRIM at 1 (ps)
     - ``step_pct``
   * - ``typ_1p20V_27C``
     - 408.55
     - 413.00
     - 1.0893
   * - ``slow_1p08V_125C``
     - 661.80
     - 668.33
     - 0.98779
   * - ``fast_1p32V_m40C``
     - 265.45
     - 268.61
     - 1.1924
