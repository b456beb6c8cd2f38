Design review findings
======================

Findings R1 to R9 were raised against the plan of geslice by three reviewers,
and R10 and R11 were found when the specification rows were simulated. R12 to
R19 come from a second review, R20 to R28 from a third, R29 to R33 from a
fourth review of the plan for cells of several stages, and R34 to R39 from a
review that measured the landed library, each given in its own section. Each finding led to
the change of the plan given as its fix. The last column names what covers the
fix at this commit.

.. list-table::
   :header-rows: 1
   :widths: 5 11 28 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker (3 of 3)
     - The first device bands put the NFET gate 0.18 um from the substrate tie
       pSD (pSD.j needs 0.30), the PFET gate 0.18 um inside the pSD edge
       (pSD.i needs 0.30) and the poly end caps 0.03 um from the tie Activ
       (Gat.d needs 0.07). The kit's KLayout deck flagged all three on a
       test cell drawn to those bands.
     - Gate bands of 0.48 to 1.44 um (nMOS) and 2.06 to 3.30 um (pMOS),
       limiting a single finger to 0.96 and 1.24 um.
     - Covered. The template test cell ``gs_tmplinv_1`` fills both bands, is
       drawn by the same code as the library cells and is signed off for drc
       and lvs by ``signoff/template.toml`` in CI. The derivation has unit
       tests in ``src/template.rs``.
   * - R2
     - blocker (2 of 3)
     - Flip-flop constraints in 7 x 7 tables with ten-step bisection need 24
       to 80 minutes a corner on two cores. A 30 % disturbance of the kit's
       1.6 ps setup time is finer than a 1 ps resolution.
     - 4 x 4 constraint tables, each bisection started from its neighbour with
       a narrow bracket, resolution of the larger of 0.2 ps and 2 %, all trials
       of an arc in one ngspice process, and a 15 minute budget measured on the
       kit's flip-flop first.
     - Not landed. The flip-flop and its constraint tables come later (pending
       row ``plan:cell:gs_dfrq_1``). One trial of the kit's flip-flop over
       3.5 ns with a 1 ps step took about 2.1 s at typ_1p20V_27C in
       ``tests/cases/review_ff_settling.sp``, about twice the plan's figure.
   * - R3
     - major (3 of 3)
     - Generators wrote into the committed view folders, so the rebuilt check
       compared a file with itself and a stale commit passed.
     - Signoff judges ``build/``, and the committed views are copies made by
       ``make views``.
     - Covered. Generators write only under ``build/``, and ``make views``
       copies into ``lef/``, ``spice/`` and ``verilog/``. CI does not run it,
       and the rebuilt check of signoff pairs each committed folder with its
       ``build/`` twin. In a clone whose ``cells/gs_invhs_1.toml`` was changed
       without ``make views``, ``make`` and ``signoff run signoff/geslice.toml
       --only rebuilt`` gave SIGNOFF FAIL on ``spice/gs_invhs_1.spice``
       (run of 2026-12-20).
   * - R4
     - major (2 of 3)
     - The internal-node term moves an absolute stack delay by 1.3 to 13 %,
       less than the Elmore model's error of 17 to 44 %. An absolute
       comparison cannot catch the fault that drops it.
     - The Elmore test compares the order penalty with R_outer x C_internal,
       sign and value within a factor of two, for two-high and three-high
       stacks.
     - Covered. ``tests/test_elmore_order.py`` compares the penalty of
       ``geslice elmore --tech sg13g2`` with ngspice for the reset NAND's
       two-high stack (1.01 ps against 1.46 ps) and a three-high stack
       (11.16 ps against 11.42 ps), pytest run of 2026-12-20. The fault
       ``elmore_no_internal_cap`` makes the estimate 0, and signoff's faults
       check shows it caught. The two-high case holds for the schematic's
       unmerged diffusion (reference manual, Estimator, Elmore model against
       ngspice).
   * - R5
     - major (1 of 3)
     - Locking the rows of all releases from the start holds release 1 at
       SIGNOFF OPEN until release 3 is done.
     - The lock holds only the rows of releases under way, and later rows
       join it when their work starts.
     - Covered. The lock holds only rows of release 1, and later rows stand in
       ``signoff/pending`` under ``plan:`` keys.
   * - R6
     - major, release 2 (1 of 3)
     - The routed check needs the tap and fill row cells in the block, but the
       flow places only kit fill cells.
     - The block places ``gs_tap_1`` by name and uses ``gs_fill_1`` and
       ``gs_fill_2`` as fill cells.
     - Not landed, release 2 (pending rows ``plan:cell:gs_tap_1``,
       ``plan:cell:gs_fill_1`` and ``plan:cell:gs_fill_2``).
   * - R7
     - major, release 3 (1 of 3)
     - Device constants fitted at (tt, 27 C) and (ss, 125 C) give a ring drift
       of -36.9 % where the ring drifts -3.0 % at tt and +0.7 % at ss. A signed
       figure against a maximum passes by its sign.
     - ``dco_drift`` is an absolute value at one process and supply, and the
       device constants are fitted at -40, 27, 125 and 150 C for tt and ss.
     - Partly covered. ``tech/devices.toml`` holds constants fitted by
       ``benches/devices.sp`` for tt at 1.20 V and ss at 1.08 V, each at -40,
       27, 125 and 150 C (run of 2026-12-20). The drift bench and its bound
       come with the ring in release 3 (pending row ``plan:spec:dco_drift``).
   * - R8
     - minor, release 3 (1 of 3)
     - The loop's best sizes did not reach the rebuilt library, and CI signed
       off the starting sizing that the loop must beat.
     - The loop writes ``cells/CELL.sizes.toml`` naming its run, which
       ``geslice size`` reads when present.
     - Not landed, release 3 (pending row ``plan:loop``).
   * - R9
     - minor (1 of 3)
     - A 0.16 um Metal1 wire on the rows at 0.42 or 3.36 um is 0.12 um from a
       0.44 um rail, where M1.b needs 0.18.
     - Horizontal Metal1 tracks inside a cell are 0.84 to 2.94 um.
     - Covered. ``src/template.rs`` derives the tracks from M1.b and the rails,
       with a unit test. The placement model routes on those six rows alone,
       and its strap and pin rows keep M1.b to the next row
       (``bridge/tests/test_place.py`` and the unit tests of
       ``src/place.rs``). Signoff's drc passes on all three drawn cells (run
       of 2026-12-20).
   * - R10
     - major
     - In a chain of identical stages the skew ratio reads 0.92 to 0.99 for
       both skews, because each favoured edge is driven by a slow edge.
     - The skew rows drive the cell with a 30 ps (20 to 80 %) ramp into four
       copies of itself.
     - Covered. ``benches/skew.sp`` is run by signoff on the netlists
       extracted with wire resistance and gave ``hs_edge`` 0.525 to 0.592 and
       ``ls_edge`` 0.659 to 0.721 over the three corners with the
       estimator's sizes (run of 2026-12-20, figures for each corner in the
       reference manual under Benches and specification rows).
       ``tests/test_skew_bench.py`` compares the schematic-level figures with
       the hand estimate of about 0.5 and checks that exchanged sizes give
       ratios above 1.
   * - R11
     - major
     - A bound of 0.95 on ``nand_fast_input`` fails a correct cell, which
       gives 0.95 to 0.96 at tt.
     - The bound is 1.0, which still fails the reversed stack (1.30 to 1.36)
       by 0.3.
     - Covered. ``benches/nand.sp`` on the netlist of ``gs_nand2rst_1``
       extracted with wire resistance gave ``nand_fast_input`` 0.887, 0.849
       and 0.948 at the typical, slow and fast corners, and the planted
       reversed stack gave 1.174 to 1.194 (signoff run of 2026-12-20).
       ``tests/test_nand_bench.py`` repeats the bench on the schematic and
       checks that the reversed stack reads above 1.0 at every corner.

Second review
-------------

A second reading of the plan and the specification raised R12 to R14. Each was
simulated on kit cells or plain devices at schematic level, by the decks in
``tests/cases/`` (runs of 2026-12-20), and each changed the specification. A
further reviewer worked the changed plan through with schematic-level ngspice
runs and found R15 to R19. The figures given for R15 and R16 are that
reviewer's and were not simulated again here.

.. list-table::
   :header-rows: 1
   :widths: 5 11 28 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - major
     - Nothing below 27 C was signed off or characterised, though the PLL runs
       from -40 C. In ``review_cold_ring.sp``, an 11-stage ring of
       ``sg13g2_inv_1`` at tt and 1.20 V moves -2.89 % at 125 C and +1.82 % at
       -40 C, and at ss and 1.08 V +0.81 % at 125 C and 0.00 % at -40 C. A
       drift judged at 125 C alone misses the cold side, and a block has no
       Liberty file for hold at -40 C.
     - The locked specification adds the kit's fast corner
       ``fast_1p32V_m40C`` (ff, 1.32 V, -40 C). ``dco_drift`` is the larger
       deviation from 27 C at -40 C and 125 C, ``tap_spread`` the larger of
       its values at both, and the loop is judged at both.
     - Partly covered. The lock holds the corner, and ``logic``, ``hs_edge``
       and ``ls_edge`` pass at ``fast_1p32V_m40C`` on the rc netlists (run of
       2026-12-20). ``lib/geslice_fast_1p32V_m40C.lib`` holds the cells at
       -40 C, and signoff's liberty and arcs checks pass on it.
       ``dco_drift`` and ``tap_spread`` are release 3 rows
       (``plan:spec:dco_drift``, ``plan:spec:tap_spread``).
   * - R13
     - major
     - ``trim_step`` named no edge. In ``review_trim_edges.sp`` a stage of the
       kit's inv_1 sizes with a 0.74 um nMOS switch to a 2 um by 0.5 um MOS
       load, in a 7-stage ring, adds 9.73 ps to its rising delay and -0.70 ps
       to its falling delay when TRIM goes to 1, because the load node idles
       near 0.6 V and the switch barely conducts on a falling Y. The ring
       period grows by 24.2 ps, 2.7 times the stage's own rise plus fall step,
       because the slower edge also slows the next stage.
     - ``trim_step`` is the relative period step of a 7-stage ring of the cell
       when one stage's TRIM goes from 0 to 1, in percent, from 0.5 to 2.0.
     - Partly covered. The row is in the lock. ``gs_dcotrim_1`` and its ring
       bench are not built (``geslice:spec:trim_step``,
       ``plan:cell:gs_dcotrim_1``). The bench is to be compared once with a
       second simulation of the stage's own edges.
   * - R14
     - major
     - A constraint trial that passes once Q reaches 90 % of its swing ends the
       bisection at the edge of capture failure. In
       ``review_ff_settling.sp``, ``sg13g2_dfrbpq_1`` at typ_1p20V_27C with
       4 fF has a clock-to-Q of 162 ps (rising Q) and 156 ps (falling Q) with
       relaxed setup. Capture fails below a setup of 91.75 and 94 ps, where
       clock-to-Q has grown to 402 and 560 ps, a push-out of 240 and 404 ps.
     - A setup, hold or recovery trial passes only when clock-to-Q stays
       within 10 % of its relaxed value and Q holds its new state to the end
       of the trial.
     - Not landed. The rule comes with the flip-flop's characterisation
       (``plan:case:ff_trial_settling``).
   * - R15
     - major
     - With the fast corner, ``nand_fast_input`` (max 1.0) read 1.029 for the
       notes' 1:3 nMOS proportion at ``fast_1p32V_m40C`` (0.962 at tt, 0.926
       at ss), and 1.002 in a second schematic run. At ff and 2 fF the delay
       follows the 30 ps ramp and the inner input's head start is lost. A 1:2
       proportion gave 0.984, but with equal pMOS the capacitance ratio then
       drops to about 1.33, below 1.4.
     - The row keeps its bound at every corner. The NAND is sized against
       schematic trials at all three corners before it is drawn, with margin
       at ff. If no sizing meets both rows, the row stays pending with the
       records of three attempts and the miss is reported.
     - Covered. The trials of the reference manual's NAND sizing trials page
       ran 17 sizings at the three corners. With both pMOS at 1.24 um,
       ``A=4/3``, ``7/5``, ``10/7`` and ``3/2`` each miss a row at the fast
       corner. ``A=3/2`` with the RESET_B pMOS widened to 2.48 um gave 0.949
       and 1.759 there on the schematic, and 0.948 and 1.794 after extraction
       (signoff run of 2026-12-20).
   * - R16
     - major
     - Three corners make the constraint line 1.5 times longer. Six 4 x 4
       tables need about 1,250 trials a corner at about 2 s, about 31 minutes
       on four cores, past the 15 minute budget, and CI reaches 69 minutes.
     - The relaxed clock-to-Q is simulated once for each clock slew, the
       bisection's step count follows from its tolerance, each point starts
       from its neighbour and each corner from the one before, and tables are
       4 x 4 only where the budget measured on the kit's flip-flop at three
       corners closes, else 3 x 3.
     - Not landed. The budget is to be measured on the kit's flip-flop before
       ``gs_dfrq_1`` is drawn (``plan:cell:gs_dfrq_1``). One trial over 3.5 ns
       took about 2.1 s at typ_1p20V_27C in the project's review run (R2).
   * - R17
     - major
     - A met removal leaves Q at its reset level, so the push-out rule of R14
       has no clock-to-Q to measure, and the missing value would stop the
       cell.
     - A removal trial passes when Q stays at its reset level, never moving
       more than 10 % of the swing, to the end of the trial.
     - Not landed (``plan:case:ff_trial_settling``).
   * - R18
     - minor
     - Extraction with wire resistance for every cell includes the tap and
       fill cells, which have no transistors and where Magic's resistance
       extraction can fail.
     - ``parasitics = "rc"`` for every cell with transistors, ``"c"`` for tap
       and fill cells, with the reason written.
     - Partly covered. ``signoff/geslice.toml`` and ``signoff/template.toml``
       set ``"rc"`` for their cells, and signoff's pex finds nine wire
       resistors in each (run of 2026-12-20). The tap and fill cells are not
       built yet (release 2).
   * - R19
     - minor
     - The plan called all three corners the kit's Liberty corners, but the
       kit's typical Liberty is at 25 C and the typical corner of the
       specification at 27 C.
     - The plan says so.
     - Nothing to build. Figures at ``typ_1p20V_27C`` are 2 C warmer than
       the kit's typical Liberty, which matters when the two are compared.

Third review
------------

Before the trim stage and the flip-flop were planned, the first three cells
were routed in a probe OpenROAD block of 84 instances, and probe cells of four
to twelve columns were run through the placement model and the kit's DRC and
LVS. These runs gave R20 to R25. A reviewer of the changed plan then found R26
to R28. The probe figures are those of the review and were not measured again
here.

.. list-table::
   :header-rows: 1
   :widths: 5 11 28 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R20
     - major
     - The probe block routed with every pin reached and no router
       violation, but the kit's DRC found V1.a and M2.c1 on
       ``gs_nand2rst_1``. Its LEF left out the two Via1 cuts that join Y's
       Metal1 to its Metal2, and the router's own Via1 on Y merged with one
       of them.
     - The LEF declares every Via1 cut and Metal2 shape, under its pin's port
       or under OBS.
     - Covered in the LEF. ``lef/gs_nand2rst_1.lef`` declares both cuts under
       Y, and signoff's lef check passes. ``tests/test_lef_cuts.py`` checks that
       every Via1 cut of each built GDS lies in a Via1 rectangle of the cell's
       LEF, and fails on a LEF with one cut taken out and on one that cannot
       be read. The routed check waits for the routed block
       (``geslice:routed``).
   * - R21
     - blocker for wider cells
     - Columns (0.51 um) and tracks (0.48 um) drift 30 nm a lane, and the
       model never checked it. AOI21 (6 columns) and NAND3 (8 columns) placed
       legally and failed M1.b at 0.125 to 0.155 um.
     - The model holds the x of every vertical Metal1 feature in nm and keeps
       M1.b wherever rows meet.
     - Covered by ``gs_tmpnand3hs_1`` (3 columns), ``gs_tmpnor2_1`` (4),
       ``gs_tmpaoi21ls_1`` (6), ``gs_tmpnand3_1`` (9) and ``gs_tmpnor3_1``
       (9), which pass drc, lvs, lef, pex and abutment in
       ``signoff/template.toml`` (run of 2026-12-20), and by
       ``draw::check_metal1`` on every drawn cell.
   * - R22
     - major
     - A Metal2 run may start from a one-contact nMOS station, and its strap
       and landing merge to 0.078 and 0.089 um2 (AOI21, NAND3), under M1.d.
     - A landing keeps M1.d together with its strap.
     - Covered by the same test cells, of which ``gs_tmpnor2_1``,
       ``gs_tmpaoi21ls_1`` and ``gs_tmpnand3_1`` use Metal2, and by the
       landing tests in ``bridge/tests/test_place.py``.
   * - R23
     - major
     - For a NOR3 (12 columns) z3 put C's pin and trunk past the cell's last
       lane, and the drawing refused the placement.
     - Every pin and trunk lies inside the cell's outline, in the model.
     - Covered in the model and by the outline tests, and by the NOR3 test
       cell ``gs_tmpnor3_1``, which places in 9 columns once signal straps may
       keep a run of their contacts.
   * - R24
     - major
     - z3 placed 6 to 12 columns in 71 to 107 s (two cores), returned unsat
       for an AOI22 after 151 s, and had not finished a NAND4 after 360 s.
     - Cells of more stages than one model holds are placed stage by stage,
       the AOI22's unsat is explained and mended, and ``make bench`` records
       each placement time.
     - Open. Each signal strap blocked every row of its contacts, so four
       nets with trunks in the bands (the AOI22's Y, n1, n2 and p3) found no
       free rows. Signal straps may now keep a run of their contacts, which
       placed the NOR3, but the AOI22 and NAND4 stay unsat (317.9 and 341.8 s,
       three placements on eight cores, 2026-12-20). A lane now has an owner
       for its station and one for its track on each row, which changes
       nothing before lane 14, where a strap and another net's pin first stand
       M1.b apart. Both cells stay unsat with it (370.6 and 387.3 s,
       2026-12-20). The rows a strap blocks would be the same for a wire as
       for a pin in both requests. A trial model in which a strap keeps only
       its trunk row's contact placed the AOI22 in 13 columns. Reading the
       two requests points to the stack nodes. Every device has two or more
       fingers, so n1 and n2 (and the NAND4's n3) lie on interleaved stations
       whose trunks overlap in lanes. The nMOS band has two rows, every
       contacted strap takes row 0, and the gate row holds the input trunks.
       A Metal2 escape needs a strap of two contacts, which takes row 1 as
       well. That reading was not confirmed by a solver run, because the
       unsat core of the AOI22 did not shrink within 25 minutes. Both stand
       in ``signoff/pending``, and ``make bench`` times every test cell.
   * - R25
     - blocker for the trim stage and the flip-flop
     - A cell source was one static gate, and the bridge refused a device
       whose gate is not an input. The trim stage's switch and load, a
       transmission gate, a latch and every multi-stage cell could not be
       written.
     - Sources list ``[[stage]]`` gates, clocked gates and ``[[device]]``
       entries, each fixed width with its reason.
     - Partly covered. ``[[device]]`` entries and ``internal`` nets are in
       the cell source (Cell sources page), and the placement model gives an
       internal net that drives a gate a contact and a gate-row trunk.
       ``gs_dcotrim_1`` passes drc, lvs, lef, pex, abutment, arcs and
       ``trim_step`` with its switch and load (signoff run of 2026-12-20).
       ``src/cell.rs`` tests refuse an entry on an unknown net, a name used
       twice and a width without a reason. ``[[stage]]`` gates and clocked
       gates come with ``gs_dfrq_1`` (``plan:cell:gs_dfrq_1``).
   * - R26
     - major
     - The placement budget of 5 minutes cannot close on the probe times, and
       a stage-by-stage fallback after a failed solve could only start after
       a full failed solve.
     - Stage-by-stage placement is chosen by a fixed rule, each cell's
       resource limit is set from ``make bench``, and a test cell that does
       not solve within it is a listed miss.
     - Partly covered. The placed test cells took 20.6 to 143.6 s, four at
       a time on eight cores, and each has the ``rlimit`` of twice its
       measured count. ``make template`` places them four at a time. The
       unsat cells are listed misses, and ``make template`` leaves them out.
       No cell has needed a fixed column order yet.
   * - R27
     - minor
     - Test cells signed off in the library's configuration would fail the
       routed and models checks and add about 2,800 table points to
       characterisation.
     - The test cells belong to the template configuration, run with
       ``--only drc,lvs,lef,pex,abutment``, and are no library cells.
     - Covered. ``signoff/template.toml`` holds ``gs_tmplinv_1`` and the
       five placed wide test cells, and ``make check`` runs it with those
       checks. The test cells have no Liberty and no Verilog view.
   * - R28
     - major, not shown on the built cell
     - If a row that catches a fault went pending, the fault could no longer
       be caught.
     - A fault's catcher must pass on the clean design. If a row it uses
       goes pending, the fault gets a catcher that passes at the corners
       where the row holds.
     - Covered. On the clean build every catcher passes at every corner:
       ``nand_cap_ratio`` reads 1.768 to 1.794 (at least 1.4) and
       ``nand_fast_input`` 0.849 to 0.948 (at most 1.0) over the three
       corners (signoff run of 2026-12-20), ``tests/test_elmore_order.py``
       passes, and ``make libcheck`` finds the skew edges hold in all three
       libraries. signoff's faults check passes each fault's command or item
       on a clean copy before it plants the fault, and catches all four.

Fourth review: cells of several stages
--------------------------------------

The plan for cells of several stages and for ``gs_dfrq_1`` was given, with the
specification, to a reviewer who worked the flip-flop's netlist through the
placement rules and simulated two flip-flop topologies with ngspice at three
process corners.

.. list-table::
   :header-rows: 1
   :widths: 5 11 28 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R29
     - blocker
     - With the reset only in the two clocked feedback gates, Q peaks at 0.41
       to 0.43 V (34 to 36 % of the swing) during reset with the clock
       running, against 0.011 to 0.045 V for ``sg13g2_dfrbpq_1``.
     - The reset gates the data in the input stage (a NAND of D and RESET_B)
       and forces both latches through devices that no clock gates.
     - Covered on the schematic. The flip-flop's trials (Flip-flop schematic
       trials) hold Q at 0.27 to 0.40 % of the swing during reset with the
       clock running at the three corners, and ``tests/test_dfrq_schematic.py``
       and ``tests/test_dfrq_source.py`` check it at typ on the trial netlist
       and on the schematic of ``cells/gs_dfrq_1.toml``. The layout is open
       (``plan:cell:gs_dfrq_1``).
   * - R30
     - blocker
     - Metal1 rows reserved across the cell for the clock phases and the
       reset cut every Metal1 path between the bands.
     - No row is reserved. The joining model routes the clock phases and the
       reset as ordinary nets.
     - Partly covered. The joining model reserves no row and routes every
       shared net as an ordinary net. The AND2 and the buffer test cells are
       joined and pass drc, lvs, lef, pex and abutment (2026-12-21). The
       latch test cell's joining is unsat with CLK_B, D_B, Q and Q_B not
       connected (``plan:case:gs_tmplatr_1``).
   * - R31
     - major
     - A column holding two gate nets leaves 0.04 um between a gate pad and
       the other net's poly, against Gat.b 0.18 um.
     - One gate net per column. A transmission gate's devices stand beside
       devices of the other kind on the same clock phase.
     - One gate net per column holds in the stage model as in the one-stage
       model, and ``bridge/tests/test_join.py`` keeps Gat.b across a joined
       pair in both orders. The transmission gate's pairing is open, because
       neither the latch nor the flip-flop places.
   * - R32
     - major
     - A stage placed alone may put a gate pad on the lane beside its edge
       gate, which comes 0.04 um from a neighbour's first gate after joining.
     - Each stage is placed as if the columns beyond its edges held gates.
     - Covered by ``bridge/tests/test_join.py``: a pair of inverters joined
       in both orders keeps every pad clear of the other stage's gates, where
       the same inverter placed alone puts its pad 70 nm from a neighbour's
       gate. The AND2 and the buffer test cells pass drc (2026-12-21).
   * - R33
     - major
     - The skew fault's build was ``make lib``, which with ``gs_dfrq_1`` in
       the library would repeat its placement and characterisation inside the
       faults check.
     - Each fault's build names the cells its patch touches, and ``make
       bench`` records the faults check's time.
     - Covered. The skew fault builds ``make lib-cells LIB_CELLS='gs_invhs_1
       gs_invls_1'``, the other faults build ``gs_nand2rst_1`` or the program
       alone, and signoff's faults check caught all four for their stated
       reasons in 169 s on eight cores (``--only faults``, 2026-12-21).
       ``make bench`` records the stage ``signoff-faults``.

Review of the landed library
----------------------------

A review measured the landed library from a clean clone, ran a transistor-level
copy of the routed block's ring, compared the cells with the kit's cells a
second time, built ten one-stage cells that the project had not seen and drew
eight mutants at random from the product code.

.. list-table::
   :header-rows: 1
   :widths: 5 11 28 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R34
     - major
     - The block report gave a trim step of 2.0 % for the ring, where a
       transistor-level run of the same routed ring gave 4.80 %. OpenSTA took
       both ``when`` arcs of a trim stage at the worse slews, and the Liberty
       tables miss the trimmed stage's slow falling tail.
     - The report times each TRIM state on its own arcs, and ``make
       block-report`` simulates the routed ring with ngspice at the three
       corners with every TRIM low, every TRIM high and one TRIM high. The
       step of a ring is taken from SPICE.
     - Covered by ``runs/block.csv`` of ``make block-report`` (2026-12-21):
       4.80, 4.36 and 5.32 % at typ, slow and fast in ngspice against 3.54 %
       in OpenSTA at typ. ``tests/test_block_ring.py`` fails the deck writer
       on a ring net missing from the SPEF and on a garbled SPEF line, each
       naming the file, and compares the routed ring with the trim bench. The
       block page and the datasheet of ``gs_dcotrim_1`` give both steps.
   * - R35
     - major
     - ``src/place.rs`` and ``src/draw.rs`` imported each other again, and so
       did ``src/effort.rs`` and ``src/elmore.rs``.
     - The Metal1 check runs where the cell is drawn, and the gate model
       lives in ``src/gate.rs``, which both estimator modules import.
     - Covered by ``tests/modules.rs``, which fails on any two modules of
       ``src/`` that name each other. The four library cells and six test
       cells built byte-identical GDS, LEF, sizes, placements and schematics
       before and after (``cmp``, 2026-12-21).
   * - R36
     - major
     - The skew fault's build was the whole library (R33).
     - Each fault's build names its cells.
     - Covered as R33.
   * - R37
     - minor
     - The NAND's datasheet called A the fast input, but RESET_B falls 4 %
       faster at the Liberty's 0.0966 ns and at the comparison's slews. The
       trim stage's purpose row was its slower edge, which TRIM barely moves.
       The README said that ``.ci/run`` runs ``make``.
     - The NAND's datasheet says that A is fast in the sense of logical
       effort and gives, at each corner, the input slews at which each
       input's fall is the faster. The trim stage's purpose row is the step of
       its delay between the TRIM states on the edge that moves more.
     - Covered by the datasheet tests in ``src/datasheet.rs`` (both orders of
       the two inputs' tables) and ``src/compare.rs`` (the step of either
       edge), and by the regenerated datasheets and ``runs/compare.csv``
       (2026-12-21).
   * - R38
     - major
     - A NOR3 LO-skew failed pSD.c at the cell's right edge, and an OAI21
       HI-skew failed M1.a where a Via1 landing met its strap only at a
       corner.
     - The width keeps pSD.c around the last pMOS diffusion, and the drawing
       runs a strap into its landing where the corner junction is under
       M1.a. The Metal1 check refuses a corner junction under M1.a.
     - Covered by the test cells ``gs_tmpnor3ls_1`` and ``gs_tmpoai21hs_1``,
       which pass drc, lvs, lef, pex and abutment in
       ``signoff/template.toml`` (2026-12-21), and by unit tests one
       nanometre each side of both limits. The library cells kept their GDS,
       and four test cells of eight or more columns took other placements of
       the same cost.
   * - R39
     - minor
     - A mutant that moved the first edge of the characteriser's decks
       changed ``fall_power`` by up to 13 % and was caught only by signoff's
       rebuilt check.
     - The internal energy of both edges is compared with a second
       transient within a factor of 1.05.
     - Covered for a 13 % change of ``rise_power`` or ``fall_power`` at the
       three entries of ``test_energy_of_both_edges`` in
       ``tests/test_char_figures.py``. The mutant itself is not caught by it.
       Its largest change is 0.024 fJ, and its 13 % lies at one entry near
       zero (0.00038 to 0.00033 fJ), which a second transient cannot resolve,
       so the rebuilt check remains what catches it.
