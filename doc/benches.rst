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

Second figures
--------------

signoff's arcs check simulates the delay and slew tables again, but judges
pin capacitance, internal energy and leakage only within a factor of 1.35 and
does not judge ``max_capacitance``. ``tests/test_char_figures.py`` therefore
compares one value of each of these kinds in the typical Liberty
(``build/lib/typ_1p20V_27C/geslice_typ_1p20V_27C.lib``) with a hand calculation
or a second simulation of the extracted netlist in ``build/extracted/``. A
missing Liberty or netlist fails the test with its path.

The second simulations run ``tests/cases/char_leakage.sp`` (a DC operating
point) and ``tests/cases/char_edges.sp`` (a transient). The test instantiates
the cell by the port order of its ``.subckt`` line, ties side inputs to a rail
and VSS to ground. ``char_edges.sp`` drives the input with a straight PWL ramp
whose 20 to 80 % time is the entry's slew, rising at 0.2 ns and falling at
15 ns, into a capacitor to ground. It prints the 20 to 80 % slew of each output
edge and the supply energy of the rising output's window and of the whole
cycle, each less the settled leakage over its windows.

.. list-table::
   :header-rows: 1
   :widths: 22 24 38 16

   * - Test
     - Liberty value
     - Second figure
     - Tolerance
   * - ``test_leakage_of_one_state``
     - ``leakage_power`` of ``gs_nand2rst_1`` with A and RESET_B high
     - vdd times the VDD current at the DC operating point
     - 1.05 either way
   * - ``test_rise_energy_of_one_entry``
     - ``rise_power`` of ``gs_invhs_1``, A to Y, at 0.0966 ns and 0.001 pF
     - vdd times the supply charge of the rising output, less the leakage and
       C\ :sub:`L` vdd\ :sup:`2`
     - 1.15 either way
   * - ``test_pin_capacitance_near_the_hand_sum``
     - ``capacitance`` of ``gs_nand2rst_1`` pin A
     - ``c_g_n_ff_um`` and ``c_g_p_ff_um`` of ``tech/devices.toml`` (tt,
       27 C) times the width of each device whose gate is on a piece of A
       (A, ``A__label0xt0``), plus every ``Cw`` between a piece of A and
       another net
     - 1.3 either way
   * - ``test_max_capacitance_at_the_slew_limit``
     - ``max_capacitance`` of ``gs_invls_1`` pin Y
     - The slower edge's slew at that load, driven with the largest input
       slew of the table
     - Equal to ``default_max_transition`` within 1.05, or at most 1.05
       times it where ``max_capacitance`` is the table's last load

The leakage is the same operating point of the same netlist, so the band
covers only rounding. The energy is the same integral of the supply current,
and the two simulations differ only in window, time step and leakage
correction. The entry has the smallest load, because at larger loads the
internal energy is a small difference of two large terms (at 0.0234 pF the
supply gives 37.2 fJ for 3.5 fJ of internal energy). At 0.001 pF the load's
C\ :sub:`L` vdd\ :sup:`2` is still 30 % of the supply energy, so a Liberty that
leaves it in reads 1.43 times too high. The falling output's energy is
negative at this entry, because the rising input couples charge back into VDD
through the pMOS, so exchanged edges fail too. The test checks both at its
entry before it compares.

The hand sum counts each gate and wire once and leaves out the Miller charge
through the gate-drain overlaps and the wiring to Y, which swings against the
input. The band is that of the NAND bench's capacitance check. It fails a
factor of two, and the test also checks that the hand sum of the cell's other
input (RESET_B, 1.89 times that of A) lies outside it, so that swapped pins are
caught. ``max_capacitance`` is interpolated linearly along the load axis,
where the slew grows almost linearly with the load, which the 1.05 band
covers.

The test reads the Liberty with a small reader of its own, which follows the
brace depth and matches statements by regular expressions. It stops with a
message on an unclosed group, string or comment, a statement that is no
attribute, a value that is no number, a table whose rows do not match its
indices, a missing or repeated attribute or group, a ``when`` that is not a
product of pins, and an entry that is not an index point. It is tested on a
sample in the project's layout, garbled in twelve ways and cut short in three
places, and on the built Liberty cut in half.

Development figures
~~~~~~~~~~~~~~~~~~~

The project's Liberty did not exist when the test was written. The figures
below come from development runs with ngspice-45 and signoff 1.6c.

The first run is of ``tests/test_char_figures.py`` with its constants pointed
at the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib`` (rev0.1.4), with the decks at
25 C, on kit cells extracted by ``signoff extract`` with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 10 20

   * - Figure (kit)
     - Liberty
     - Second figure
     - Ratio
     - Result
   * - Leakage of ``sg13g2_nand2_1``, A and B high
     - 164.8 pW
     - 157.0 pW
     - 1.049
     - Passes
   * - ``rise_power`` of ``sg13g2_inv_1`` at 0.0966 ns, 0.001 pF
     - 1.518 fJ
     - 3.769 fJ
     - 0.403
     - Fails, other convention
   * - ``capacitance`` of ``sg13g2_nand2_1`` A
     - 2.886 fF
     - 3.311 fF
     - 0.872
     - Passes, but B lies within the band
   * - ``capacitance`` of ``sg13g2_inv_1`` A
     - 2.867 fF
     - 3.206 fF
     - 0.894
     - Passes
   * - Slower slew of ``sg13g2_inv_1`` at 0.3 pF (its ``max_capacitance``)
     - 2.5074 ns limit
     - 1.449 ns
     - 0.578
     - Passes

The kit gives both edges about half of the cycle's internal energy. Its
``rise_power`` (1.518 fJ) and ``fall_power`` (1.429 fJ) of ``sg13g2_inv_1`` at
that entry lie near (3.769 - 0.596) / 2 = 1.587 fJ, while the project's
Liberty gives each edge its own energy. The inputs of ``sg13g2_nand2_1`` are
equal, so their hand sums (3.311 and 3.287 fF) cannot be told apart.

The second run is of the decks and the hand sum alone, at 27 C, on the
project's netlists extracted by ``signoff extract signoff/geslice.toml`` from
the layouts of commit 9f9480c. These are the figures that the Liberty values
will be compared with.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure (project, no Liberty)
     - Second figure
   * - Leakage of ``gs_nand2rst_1``, A and RESET_B high
     - 295.1 pW (the other three states 72.4 to 115.5 pW)
   * - Energy of ``gs_invhs_1`` at 0.0966 ns, 0.001 pF, rising output
     - 3.326 fJ (4.766 fJ with C\ :sub:`L` vdd\ :sup:`2` left in)
   * - Energy of ``gs_invhs_1`` at 0.0966 ns, 0.001 pF, falling output
     - -0.708 fJ
   * - Hand sum of ``gs_nand2rst_1`` A
     - 3.869 fF (gate 3.371 fF, wiring 0.498 fF)
   * - Hand sum of ``gs_nand2rst_1`` RESET_B
     - 7.326 fF
   * - Slower slew of ``gs_invls_1`` at 2.5074 ns in and 0.3 pF
     - 2.230 ns, rising (falling 1.303 ns)

A charge-over-swing transient of ``gs_nand2rst_1`` A at 0.0966 ns and
0.0234 pF with RESET_B high, from a development deck that was not kept, read
3.855 fF, 0.996 of the hand sum. At 2.5074 ns in and 0.3 pF the slower slew
is 2.205 ns for ``gs_invhs_1`` and 1.379 ns for ``gs_nand2rst_1`` with A
switching, so every cell is expected to reach the last load, and the test
takes its last-load branch. The other branch is covered only by
``test_max_capacitance_judge``.
