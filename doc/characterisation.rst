Characterisation
================

Each cell is characterised from the netlist that ``signoff extract
signoff/geslice.toml`` writes to ``build/extracted/CELL.spice``, which holds
the transistors of the layout with their wire resistance and capacitance. The
characteriser runs ngspice with the kit's models at each corner of the locked
specification and writes one Liberty library for each corner. The conventions
are those of the kit's ``sg13g2_stdcell`` Liberty, so a table compares with
the kit's entry by entry.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Corner
     - Process
     - Supply
     - Temperature
     - Library
   * - ``typ_1p20V_27C``
     - tt
     - 1.20 V
     - 27 C
     - ``lib/geslice_typ_1p20V_27C.lib``
   * - ``slow_1p08V_125C``
     - ss
     - 1.08 V
     - 125 C
     - ``lib/geslice_slow_1p08V_125C.lib``
   * - ``fast_1p32V_m40C``
     - ff
     - 1.32 V
     - -40 C
     - ``lib/geslice_fast_1p32V_m40C.lib``

The typical corner is at 27 C, where the kit's typical Liberty is at 25 C.
The corners are read from ``signoff/geslice.limits.toml``.

Commands
--------

.. code-block:: text

   make lib                                   # extract, characterise, write the Liberty and the Verilog models
   geslice char CELL ... [--corner CORNER]    # build/char/CORNER/CELL.json, every corner when none is named
   geslice lib CELL ...                       # build/lib/CORNER/geslice_CORNER.lib
   geslice views CELL                         # build/spice/CELL.spice and build/verilog/CELL.v
   geslice libcheck skew LIB                  # the skew edge check
   make libcheck                              # the skew edge check on all three libraries

``make views`` copies the three libraries into the committed ``lib/``, where
signoff's rebuilt check compares them with a fresh build.

Arcs and conditions
-------------------

An arc is an input together with a state of the other inputs in which that
input switches the output. The arcs are found from the cell's function by
truth table. The side inputs are held at their levels by DC sources. Where an
input has one such state, its timing group carries no condition. Where it has
several, each gets a timing group and an internal power group of its own,
with ``when`` and ``sdf_cond``. The inverters have one arc, and each input of
``gs_nand2rst_1`` has one arc with the other input high.

An input that gates only ``[[device]]`` entries of the cell source switches
the output in no state and has no arc. ``TRIM`` of ``gs_dcotrim_1`` is such
an input, so A has one arc for each TRIM state, under ``when "!TRIM"`` and
``when "TRIM"``. Any other input that switches the output in no state stops
the cell.

Such an input is characterised in a run of its own. In each state of the
other inputs, one transient drives it with a rising and a falling ramp at the
slew and load of the pin capacitance, with the output held. Its pin
capacitance is the larger over those states, because a pass switch draws a
different gate charge with its drain high and low. Its ``rise_power`` and
``fall_power`` are scalar energies of the input pin, one ``internal_power``
group for each state of the other inputs under ``when``, measured as the
arcs' energy without a load term. The Liberty pin has no timing group.

Simulation
----------

Every arc is characterised in one ngspice process, the leakage of a cell at a
corner in one more, and each input without an arc in one more. Each process has its own run folder under
``build/char/CORNER/CELL/``, a copy of the kit's ``.spiceinit`` and
``set num_threads=1``. A pool of ``GESLICE_JOBS`` workers (default: the core
count) runs the processes, with a progress bar on a terminal.

Inside an arc's deck, every point of the grid is one transient. The input is
driven by a straight ramp from rail to rail, whose 20 to 80 % time is the
index slew, so the whole ramp lasts the slew over 0.6. The input rises at
0.1 ns and falls one window later. Each edge's window lasts the ramp, plus
0.5 ns, plus 40 ns for each pF of load. The time step is the smaller of a
twentieth of the ramp and a four-hundredth of the window. A run is bounded by
these stop times and steps, and the runner only ends an ngspice process that
is still running after 30 minutes, as hung.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - ``cell_rise``, ``cell_fall``
     - Input at 50 % of the supply to output at 50 %.
   * - ``rise_transition``, ``fall_transition``
     - Output from 20 % to 80 % of the supply.
   * - ``rise_power``, ``fall_power``
     - Supply times the charge drawn from VDD over the edge's window, less
       the leakage of the state after the edge over the window, and for a
       rising output less the load's C\ :sub:`L` vdd\ :sup:`2`. In pJ.
   * - pin ``capacitance``
     - Charge drawn from the input's source over the window of each input
       edge, over the supply, at an input slew of 0.0966 ns and a load of
       0.0234 pF. ``rise_capacitance`` and ``fall_capacitance`` are the two
       edges, ``capacitance`` their mean. Where an input has several arcs, the
       larger value is taken.
   * - ``leakage_power``
     - Operating point in each input state: the supply times the VDD current,
       plus the power drawn by each input held high. The inputs' gate leakage
       is counted as the kit counts it. ``cell_leakage_power`` is the mean of
       the states.

An output that has not come within 1 % of the supply of its rail by the end
of a window, a failed measurement, an ngspice error line, a missing or
garbled value, or an input charge of the wrong sign stops the cell. The
error names the deck, and no result is written for that cell and corner.
Any failed cell fails the command, and ``geslice lib`` then finds no result
to read.

Under this convention the rise energy includes the charge of the cell's own
output node, and the fall energy can be negative at fast input ramps. The
rising input then pushes charge through the pMOS gate overlap back into VDD.
The sum of the two edges is the internal energy of a cycle. The kit splits the
cycle's energy about evenly between its edges, so single edges of the two
libraries do not compare, while their sums do.

Tables
------

The grid starts from the kit's 7 x 7 index: input slews of 0.0186, 0.0966,
0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns, and loads of 0.001, 0.0234, 0.039,
0.0648, 0.108, 0.18 and 0.3 pF. The midpoint of every segment on either axis
is simulated once as well, which makes a 13 x 13 grid of transients in each
arc's run. A midpoint becomes an index point where linear interpolation
between its neighbours misses the simulated value by more than 2 % in any
delay or transition table, at any load (or slew) of the kit's grid. All tables
of an arc share its index, and every entry of every table is a simulated
value.

``max_capacitance`` of an output is the largest load at which the slower of
its two output slews, with the input driven at the largest slew of the table
(2.5074 ns), stays within ``default_max_transition`` (2.5074 ns, the kit's
value at every corner). It is interpolated linearly along the loads of the
13 x 13 grid, and is 0.3 pF where the whole grid stays within the limit. An
output with several arcs takes the least of them. The load index ends at the
first load at or past ``max_capacitance``.

In the libraries of this release, the tables of the inverters hold 9 to 12
slews, because their delay passes near zero at the largest slews and the
smallest load, where 2 % of the value is a small step. Those of
``gs_nand2rst_1`` hold 8. Every table keeps the load midpoint 0.0122 pF and no
other. At ``slow_1p08V_125C`` the slower output slew of each skew stage
(falling for ``gs_invhs_1``, rising for ``gs_invls_1``) reaches the limit
inside the grid, and ``max_capacitance`` is 0.204 pF for ``gs_invhs_1`` and
0.222 pF for ``gs_invls_1``. Every other output holds 0.3 pF.

Verilog timing
--------------

``geslice views`` writes a specify block into each Verilog model, with one
path for each arc. Its rise and fall delays are ``cell_rise`` and
``cell_fall`` of the typical library at one table entry: the input slew of
0.0966 ns and the load index nearest to four times the related input's
capacitance. A comment above the block names the entry. An arc with several
``when`` groups takes the slowest of them for each edge. An input without an
arc, such as ``TRIM``, is a port of the model that its function does not
read, with no path. The model is not written when the typical library is
missing or lacks the cell, and ``geslice views CELL --schematic`` then writes
the schematic alone.

Skew edge check
---------------

``geslice libcheck skew LIB`` reads a Liberty file with the crate
``liberty-parser``. For every cell source with ``skew = "hi"``, ``cell_rise``
must lie below ``cell_fall`` at every entry of every timing group, and the
reverse for ``skew = "lo"``. Equal values fail. A failure names the cell and
each failing entry as a swapped edge. A skew cell missing from the library, a
missing table, tables of one group on different indexes and a file that
cannot be read also fail. ``make check`` runs the check on all three
libraries.

The fault ``tests/faults/skew_sizes_exchanged.patch`` makes the sizing halve
the pMOS network of a HI-skew cell and the nMOS network of a LO-skew cell.
signoff plants it, rebuilds the two skew cells alone with ``make lib-cells
LIB_CELLS='gs_invhs_1 gs_invls_1'`` and runs ``make libcheck``, which must
report a swapped edge. ``make lib-cells`` places, extracts and characterises
only the cells it names and merges them with the last characterisation of the
others, so a fault's build does not repeat the whole library. The faults check
took 169 s of wall time on eight cores for all four faults (``signoff run
signoff/geslice.toml --only faults``, 2026-12-21, beside other runs), and 90.5 s
as the stage ``signoff-faults`` of ``make bench`` (2026-12-21, eight cores).

Second figures
--------------

signoff's arcs check simulates the delay and slew tables again, but judges
pin capacitance, internal energy and leakage only within a factor of 1.35 and
does not judge ``max_capacitance``. ``tests/test_char_figures.py`` compares
values of each of these kinds with a hand calculation or a second simulation of
the extracted netlist, in decks of its own (``tests/cases/char_leakage.sp``, a
DC operating point, and ``tests/cases/char_edges.sp``, a transient with a
straight PWL ramp). A missing Liberty, power table or netlist fails the test,
and the error names the file.

.. list-table::
   :header-rows: 1
   :widths: 30 30 22 18

   * - Liberty value
     - Second figure
     - Values
     - Tolerance
   * - ``leakage_power`` of ``gs_nand2rst_1`` with A and RESET_B high, typical
     - Supply times the VDD current at an operating point with the inputs tied
       to VDD
     - 295.134 and 295.134 pW
     - 1.05 either way
   * - ``rise_power`` and ``fall_power`` at three entries, typical
     - Supply times the charge of each output edge's window, less the leakage,
       and for the rising output less C\ :sub:`L` vdd\ :sup:`2`
     - In the table below
     - 1.05 either way, of the same sign
   * - ``capacitance`` of ``gs_nand2rst_1`` pin A, typical
     - ``c_g_n_ff_um`` and ``c_g_p_ff_um`` of ``tech/devices.toml`` (tt, 27 C)
       times the width of each gate on A, plus every extracted ``Cw`` between
       a piece of A and another net
     - 3.802 fF and 3.849 fF (gate 3.371 fF, wiring 0.478 fF)
     - 1.3 either way
   * - ``max_capacitance`` of ``gs_invhs_1`` pin Y, slow
     - The slower output slew simulated at that load with a 2.5074 ns input
     - 0.204336 pF, falling slew 2.502 ns against the 2.5074 ns limit
     - 1.05 of the limit

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Arc
     - Entry
     - ``rise_power``, Liberty and transient
     - ``fall_power``, Liberty and transient
   * - ``gs_invhs_1``, A to Y
     - 0.0966 ns, 0.001 pF
     - 3.32616 and 3.3262 fJ
     - -0.709052 and -0.7079 fJ
   * - ``gs_invhs_1``, A to Y
     - 1.263 ns, 0.0234 pF
     - 4.64426 and 4.6436 fJ
     - 0.631769 and 0.6321 fJ
   * - ``gs_nand2rst_1``, A to Y with RESET_B high
     - 0.0966 ns, 0.0234 pF
     - 6.04398 and 6.0481 fJ
     - 0.327492 and 0.3281 fJ

The values are those of the libraries committed with this page and of the
test's decks, read on 21 December 2026 with the functions of
``tests/test_char_figures.py``. The transient's falling energy is its cycle
less its rising window, and its printed digits limit it to four decimals.

The energy decks differ from the characteriser's in their ramp source, window
(14.8 ns), time step (2 ps at most) and leakage correction, which uses the
settled supply current at the end of each window. At the three entries the two
agree within 0.2 %, so the band of 1.05 fails a change of 13 % in either
table. The falling output's energy is negative at fast ramps and positive
where the short-circuit current dominates, and entries of both signs are
taken. Leaving C\ :sub:`L` vdd\ :sup:`2` in and exchanging the edges both fall
outside the band, and the test checks both. The test's deck holds a side input
high from a source of its own, as the characteriser does. Tied to VDD instead,
the gate charge of RESET_B moved 1.08 fJ from the rising to the falling output
of ``gs_nand2rst_1`` at the entry above and left the cycle's energy unchanged.

The test takes no entry past 0.1 pF, where the internal energy is a small
difference of two large terms. The test's deck was also run at all 96 index
points of ``gs_invhs_1`` at the typical corner on 21 December 2026. It read
``fall_power`` within 0.008 fJ of the Liberty everywhere, and ``rise_power``
within 2.5 %. The largest differences lie at 0.18 and 0.3 pF, where the
Liberty reads lower (3.513 against 3.602 fJ at 0.4851 ns and 0.3 pF). The
characteriser's time step there is a four-hundredth of the window, 27 ps at
0.3294 ns and 0.3 pF, and the test's deck with that step read 3.505 fJ at that
entry, against 3.510 fJ in the Liberty and 3.595 fJ with its own step.

Entries close to the zero crossing of ``fall_power`` cannot be compared. At
0.4851 ns and 0.001 pF the Liberty holds 0.00038 fJ, which the test's deck
moves by about 0.001 fJ as its time step goes from 0.2 to 8 ps, and moving the
characteriser's first input edge from 0.1 to 0.2 ns changes it by 13 %.

The hand sum of pin capacitance leaves out the Miller charge through the
gate-drain overlaps and the wiring to Y, which is why its band is 1.3. It
still fails a factor of two, and the test also checks that the hand sum of the
other input (RESET_B, 1.89 times that of A) lies outside the band.
``max_capacitance`` is interpolated linearly along the load axis, where the
slew grows almost linearly with the load.

The test reads the Liberty with a small reader of its own, which stops on an
unclosed group, string or comment, a statement that is not an attribute, a
value that is not a number, a table whose rows do not match its index, a
missing or repeated attribute or group, and an entry that is not an index
point. It is tested on a sample in the project's layout, garbled in twelve
ways and cut short in three places, and on the built Liberty cut in half. A
missing file and a missing ``rise_power``, ``fall_power`` or ``internal_power``
group must fail with the file named.

Before the project's libraries existed, the test was run against the kit's
``sg13g2_stdcell_typ_1p20V_25C.lib`` on kit cells extracted by ``signoff
extract``, with its decks at 25 C. Leakage of ``sg13g2_nand2_1`` with both
inputs high read 164.8 pW in the kit's Liberty against 157.0 pW at the
operating point, and the input capacitance of ``sg13g2_inv_1`` 2.867 fF
against a hand sum of 3.206 fF. Its ``rise_power`` did not compare (1.518 fJ
against 3.769 fJ), because of the kit's split of the cycle's energy.

Datasheets
----------

``geslice datasheet CELL`` writes the datasheet ``doc/cells/CELL.rst`` and
its plot ``doc/cells/CELL.svg``, and ``make datasheets`` does so for every
cell. The command reads the cell source, the Liberty library of each corner
under ``build/lib/``, the cell's LEF under ``build/lef/`` and the two files
that ``geslice compare`` writes, ``runs/compare.csv`` and
``runs/compare-sweep.csv``. Neither ``make`` nor ``make check`` runs it, so
``make lib`` and ``make compare`` must come first.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Datasheet entry
     - Source
   * - Description and function
     - ``about`` and ``function`` of the cell source. The output pin's
       ``function`` in every library must agree.
   * - Area and width
     - Liberty ``area``, equal at every corner. The width in sites is the LEF
       ``SIZE`` width over 0.48 um, or the area over the row height where the
       LEF is absent. A LEF whose size does not give the Liberty area fails.
   * - Ports
     - Pin ``capacitance`` in fF and the output's ``max_capacitance`` at
       each corner.
   * - Delay, slew and energy
     - ``cell_rise``, ``cell_fall``, ``rise_transition`` and
       ``fall_transition`` in ps, ``rise_power`` and ``fall_power`` in fJ, of
       every timing group, at an input slew of 0.0966 ns and loads of 0.0234,
       0.0648 and 0.18 pF. These are index points of every table, and a table
       without one of them fails.
   * - Leakage
     - ``leakage_power`` of every ``when`` state and ``cell_leakage_power``,
       in pW.
   * - Comparison
     - Every row of ``runs/compare.csv`` for the cell at each corner, with the
       slew and load of its rows and the ``purpose`` row's note.
   * - Plot
     - Delay against load of ``runs/compare-sweep.csv``, one panel for each
       corner on a common delay scale, the cell in solid lines and the kit
       cell dashed.

A missing or garbled Liberty file, LEF or CSV file, a cell missing from a
library, a missing row for the cell or a corner, a missing ``purpose`` row
and a kit cell other than the source's ``nearest_kit_cell`` stop the command,
and the error names the file. Both files are built before either is written,
so a failed run leaves the previous datasheet in place.

Budget
------

``make bench`` records the time of each corner's characterisation in
``runs/ci-times.csv`` and the runs of each cell and corner in
``runs/char-runs.csv``. An inverter takes two ngspice runs at a corner (169
transients and two operating points), and ``gs_nand2rst_1`` three runs (338
transients and four operating points).
