Design review findings
======================

Findings R1 to R9 were raised against the plan of geslice by three reviewers,
and R10 and R11 were found when the specification rows were simulated. Each led
to the change of the plan given as its fix. The last column names what covers
the fix at this commit.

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
     - Not landed. The test and its fault come with the estimator (pending row
       ``plan:fault:elmore_no_internal_cap``).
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
     - Not landed. The constants in ``tech/devices.toml`` are fitted only for
       the unit inverter at ``typ_1p20V_27C``. The fit at four temperatures
       comes with the estimator (pending row ``plan:devices:temperatures``).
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
       with a unit test, and signoff's drc passes on the drawn cells.
   * - R10
     - major
     - In a chain of identical stages the skew ratio reads 0.92 to 0.99 for
       both skews, because each favoured edge is driven by a slow edge.
     - The skew rows drive the cell with a 30 ps (20 to 80 %) ramp into four
       copies of itself.
     - Covered. ``benches/skew.sp`` is run by signoff on the extracted
       netlists and gave ``hs_edge`` 0.538 to 0.599 and ``ls_edge`` 0.641 to
       0.647 over the two corners (run of 2026-12-20).
       ``tests/test_skew_bench.py`` compares the schematic-level figures with
       the hand estimate of about 0.5 and checks that exchanged sizes give
       ratios above 1.
   * - R11
     - major
     - A bound of 0.95 on ``nand_fast_input`` fails a correct cell, which
       gives 0.95 to 0.96 at tt.
     - The bound is 1.0, which still fails the reversed stack (1.30 to 1.36)
       by 0.3.
     - Not landed. The NAND bench comes with ``gs_nand2rst_1`` (pending rows
       ``geslice:spec:nand_cap_ratio`` and ``geslice:spec:nand_fast_input``).

Cases from the second review
----------------------------

These cases were found by reading the plan. None of the parts they concern is
built, so each was checked by the shortest simulation that shows it, with kit
cells or plain devices at schematic level (decks in ``tests/cases/``, runs of
2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - Case
     - Failing case
     - Simulation
     - Rule and status
   * - 1
     - A setup or hold trial passes once Q reaches 90 % of its swing, however
       late. Bisection then ends at the edge of metastability and the
       constraint is optimistic.
     - ``review_ff_settling.sp``, ``sg13g2_dfrbpq_1`` at typ_1p20V_27C, 4 fF,
       setup swept from 200 to 85 ps. Clock-to-Q is 162 ps (rising Q) and
       156 ps (falling Q) with relaxed setup, and stays within 10 % down to
       130 and 120 ps. Capture fails below 91.75 and 94 ps, where clock-to-Q
       has grown to 402 and 560 ps. Q never reached 90 % and fell back. The
       case holds, with a push-out of hundreds of ps rather than tens.
     - A trial passes only if clock-to-Q stays within 10 % of its relaxed
       value and Q holds the right state to the end of the trial. Not built
       yet (pending row ``plan:case:ff_trial_settling``).
   * - 2
     - The range starts at -40 C, but nothing below 27 C is signed off.
       ``dco_drift`` against 27 C alone could pass a ring that drifts most when
       cold.
     - ``review_cold_ring.sp``, an 11-stage ring of ``sg13g2_inv_1``. At tt and
       1.20 V the frequency moves -2.89 % at 125 C and +1.82 % at -40 C. At ss
       and 1.08 V it moves +0.81 % at 125 C and 0.00 % at -40 C. For this ring
       the hot end deviates more, so the drift part of the case does not
       hold. The missing -40 C Liberty corner remains.
     - A -40 C corner for Liberty and the limits, and ``dco_drift`` as the
       largest deviation from 27 C over -40 and 125 C. The corners and rows are
       in the locked specification, which the project cannot change. Not
       built yet (pending row ``plan:case:cold_corner``).
   * - 3
     - ``trim_step`` names no edge, and a switched MOS load delays the two
       edges unequally. A bench on one edge can pass while the period step is
       wrong.
     - ``review_trim_edges.sp``, an inverter of the kit's inv_1 sizes with a
       0.74 um nMOS switch to a 2 um by 0.5 um MOS load, in a 7-stage ring.
       TRIM = 1 adds 9.73 ps to the rising delay and -0.70 ps to the falling
       delay, because the load node idles near 0.6 V and the switch barely
       conducts on a falling Y. The ring period grows by 24.2 ps, 2.7 times
       the stage's own rise plus fall step, because the slower edge also slows
       the next stage. The case holds in its direction, though not by the
       factor of three it gives.
     - ``trim_step`` is taken from the rising and falling delays in a periodic
       steady state with the next stage as load, and its bounds are set on the
       period step of the ring. Not built yet (pending row
       ``plan:case:trim_step_edges``). The row ``trim_step`` is not yet in the
       lock.
