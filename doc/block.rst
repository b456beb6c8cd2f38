Routed block
============

``block/adpll_core.v`` is a small ADPLL core that places the library's cells in
a routed block on the ``ihp-sg13g2`` platform of OpenROAD-flow-scripts. Its
purpose is sign-off: ``signoff run signoff/geslice.toml`` routes nothing
itself, and its ``routed`` item checks that the block uses every row cell as
now drawn and passes the kit's DRC and LVS.

The oscillator is a ring of seven ``gs_dcotrim_1`` stages behind
``gs_nand2rst_1``, whose ``RESET_B`` input is the enable ``en`` and whose fast
input ``A`` takes the ring's feedback. The NAND and the seven trim stages
invert eight times, which would latch, so one ``gs_invhs_1`` closes the ring
with a ninth inversion. Each stage's ``TRIM`` comes from ``trim[6:0]``.

Two ``sg13g2_buf_1`` buffers take the ring's output. One clocks a synchronous
divider by 16 of four ``sg13g2_dfrbp_1`` flip-flops with XOR and AND glue, and
the other drives a delay line of eight stages that alternate ``gs_invls_1`` and
``gs_invhs_1``. Eight ``sg13g2_dfrbp_1`` flip-flops capture the line's outputs
on ``ref_clk``. Every flip-flop is reset by ``rst_n``.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - input
     - Reference clock that captures the line.
   * - ``rst_n``
     - input
     - Asynchronous reset of every flip-flop, active low.
   * - ``en``
     - input
     - Runs the ring when high and holds it when low. A fall is not retimed
       to the ring and can cut its last pulse short, and the divider can then
       miss that edge. Reset the divider with ``rst_n`` after a stop when its
       count matters.
   * - ``trim[6:0]``
     - input
     - ``TRIM`` of each trim stage, bit 0 on the stage after the NAND.
   * - ``div_out``
     - output
     - Ring output divided by 16 while ``en`` is high.
   * - ``taps[7:0]``
     - output
     - Line outputs captured on ``ref_clk``, bit 0 after the first stage.

Flow
----

.. code-block:: text

   make block          # check_views.py, then the flow into build/block
   make block-report   # timing at three corners and ngspice runs of the ring, runs/block-timing.txt and runs/block.csv

``make block`` depends on ``make lib`` and first runs ``block/check_views.py``
on the block's Verilog and the built views. It then runs the installed flow
(``FLOW_HOME``) with ``block/config.mk`` to the final ODB and GDS, on four
cores (``BLOCK_CORES``). The flow is started from ``build/block``, and its
work, results, logs, objects and reports folders all lie under it. The final
views are ``build/block/results/6_final.odb`` and ``6_final.gds``, which the
``[routed]`` table of ``signoff/geslice.toml`` names. The flow's own
``make lvs`` fails as installed and is not used.

``block/config.mk`` includes ``flow/geslice.mk``, the fragment that a design
of one's own includes as well (Using the cells in a design). It gives the flow
the library's LEF, GDS and Liberty as additional views and sets the cells
dont_use. The block points the fragment at the LEF and Liberty of ``build/``
in place of the committed copies, because the ``routed`` item compares the
block with the cells as now built.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Setting
     - Value
     - Reason
   * - ``CORE_UTILIZATION``
     - 55
     - A little under the lower of the two utilisations at which a probe
       block of the first three cells routed without violations (57 % and
       77 %).
   * - ``CORE_ASPECT_RATIO``, ``CORE_MARGIN``
     - 1, 4 um
     - The block's own power grid has no ring, so the margin only holds the
       pins.
   * - ``PLACE_DENSITY``
     - 0.70
     - Above the utilisation after synthesis, which is 64.5 % once the core
       is snapped to rows and sites.
   * - ``PDN_TCL``
     - ``block/pdn.tcl``
     - The platform's grid does not fit the core (below).
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - Fill without decap cells.
   * - ``DONT_USE_CELLS``
     - the four library cells, from the fragment
     - Synthesis and the resizer never pick them for glue.
   * - ``PRE_FLOORPLAN_TCL``
     - ``block/dont_touch.tcl``
     - Calls the fragment's ``geslice_protect``, then sets the two tap
       buffers and the ring's and line's nets dont_touch.

The library's cells are instantiated by name. ``geslice_protect`` joins the
rails and then sets every instance of a library cell dont_touch, and
``block/dont_touch.tcl`` adds the two tap buffers and the ring's and line's
nets, all before the floorplan's first timing repair. No resizer or clock tree
step resizes, swaps or buffers them. The fill cells are placed after
routing and are connected to ``VDD`` and ``VSS`` by the ``global_connect`` of
the flow's final report, which writes the final ODB.

Power grid
~~~~~~~~~~

The platform's grid sets TopMetal1 and TopMetal2 straps 75.6 um apart from an
offset of 13.6 um inside a ring. On this core of 38.9 um, pdngen refuses it
(PDN-0185, insufficient width for the straps). ``block/pdn.tcl`` keeps the
Metal1 rails of the rows and joins them with vertical TopMetal1 straps, 2.2 um
wide and 20 um apart, two of each net, which are also the block's power pins.
The tracks are the platform's (Metal1 at 0.48 um and Metal2 at 0.42 um pitch).

Timing constraints
~~~~~~~~~~~~~~~~~~

``block/constraint.sdc`` constrains the typical corner. The ring is a
combinational loop by design, and it is broken for timing at the NAND's ``A``
to ``Y`` arc with ``set_disable_timing``. The ``dco`` clock is created at the
output of the divider's tap buffer, not on the ring, because clock tree
synthesis buffers every net downstream of a clock source and would cut into
the ring and the line. Its period of 0.64 ns lies a little under the ring's
period with every ``TRIM`` low. The line is launched from its own tap buffer
by an input delay on that pin in the ``dco`` clock. The line is captured on
``ref_clk`` (20 ns), which has no phase relation to the ring, so the two clocks
are asynchronous groups and the line's paths are reported as unconstrained.
``en`` and ``rst_n`` are false paths, because ``rst_n`` is released while
``en`` holds the ring stopped.

The slow and fast corners are timed with the same SDC (Slow and fast corners,
below), so the ``dco`` period set for the typical corner applies at both.

Figures
-------

The figures are from the run of 2026-12-21, ``make all block`` on four cores
(``BLOCK_CORES=4``), followed by ``make block-report``. The flow gave the same
figures as in the run of 2026-12-20 (``make -o lib block BLOCK_CORES=4``), in
which it took 123.3 s on four cores. ``runs/block.csv`` holds the figures, and
``runs/block-timing.txt`` the timing. In the last ``make bench`` of 2026-12-21
the same stage took 117.9 s with a peak of 591 MB (``runs/ci-times.csv``),
inside its budget of 6 minutes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - Die area
     - 2228.8
     - um2
   * - Core area
     - 1322.7
     - um2
   * - Instance area, fill excluded
     - 979.8
     - um2
   * - Utilisation
     - 74.1
     - %
   * - Instances, fill excluded
     - 53
     -
   * - Fill cells
     - 103
     -
   * - Wire length
     - 825
     - um
   * - Worst setup slack at the typical corner (``dco``)
     - 0.055
     - ns
   * - Worst hold slack at the typical corner
     - 0.195
     - ns

The utilisation rises from 64.5 % after the floorplan to 74.1 % because the
flow adds ten port buffers, one buffer in placement and six clock tree
buffers.

The detailed router reached no violation in four iterations.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Iteration
     - Violations
     - Wire length (um)
   * - 0
     - 10
     - 818
   * - 1
     - 2
     - 819
   * - 2
     - 1
     - 822
   * - 3
     - 0
     - 825

The eight line stages take 0.2372 ns when the first stage's output falls,
each stage switching on its fast edge, and 0.4566 ns when it rises.

Slow and fast corners
~~~~~~~~~~~~~~~~~~~~~

The client's PLL must hold its timing from -40 C to 125 C, so ``make
block-report`` also times the routed block with ``block/corner_timing.tcl``
for setup at ``slow_1p08V_125C`` and for hold at ``fast_1p32V_m40C``. Each run
reads the kit's and the library's Liberty of its corner, the routed ODB, and
the flow's SDC and SPEF, and reports the worst path of each path group. The
flow's own figures above are at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 22 12 36 30

   * - Corner
     - Check
     - Kit Liberty
     - Library Liberty
   * - ``typ_1p20V_27C``
     - setup, hold
     - ``sg13g2_stdcell_typ_1p20V_25C.lib``
     - ``geslice_typ_1p20V_27C.lib``
   * - ``slow_1p08V_125C``
     - setup
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``
     - ``geslice_slow_1p08V_125C.lib``
   * - ``fast_1p32V_m40C``
     - hold
     - ``sg13g2_stdcell_fast_1p32V_m40C.lib``
     - ``geslice_fast_1p32V_m40C.lib``

The kit's files are read from the platform's ``lib`` folder under
``FLOW_HOME`` and the library's from ``build/lib``. The SPEF is extracted once,
by the flow at the typical corner with the platform's single OpenRCX model.
The same wire resistance and capacitance are therefore used at the slow and
fast corners, and only the cells follow the corner.

A Liberty file that is missing, cannot be parsed, lacks a cell of the block or
holds a library of another corner stops ``make block-report`` with the file
named. ``block/figures.py`` fails when a report lacks the section of its
corner, when a path's slack differs from its required and arrival times by
more than 0.2 ps, or when the least slack differs from OpenSTA's worst slack.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 16 16 22

   * - Corner
     - Check
     - Path group
     - Startpoint
     - Endpoint
     - Worst slack (ns)
   * - ``slow_1p08V_125C``
     - setup
     - ``dco``
     - ``count_reg1``
     - ``count_reg3``
     - -0.3026 (violated)
   * - ``slow_1p08V_125C``
     - setup
     - ``ref_clk``
     - ``tap_reg2``
     - ``taps[2]``
     - 15.3525
   * - ``fast_1p32V_m40C``
     - hold
     - ``dco``
     - ``count_reg0``
     - ``count_reg0``
     - 0.1282
   * - ``fast_1p32V_m40C``
     - hold
     - ``ref_clk``
     - ``tap_reg5``
     - ``taps[5]``
     - 4.2589

The figures are from ``make block-report`` of 2026-12-21 on the block of the
same date, which took 1 min 30 s in all with two ngspice runs at a time. Setup fails at ``slow_1p08V_125C`` by 0.303 ns on the divider's
path from ``count_reg1`` through ``count_carry3`` and ``count_toggle3`` to
``count_reg3``, whose data arrive at 0.967 ns against a required time of
0.665 ns. The ``dco`` period of 0.64 ns in ``block/constraint.sdc`` is set
under the ring's period at the typical corner and is used unchanged at the
slow corner. The path would meet setup at a period of 0.943 ns or more, and
the ring runs at 1.150 ns at ``slow_1p08V_125C`` with every ``TRIM`` low in
ngspice (Ring period and trim step, below). Whether the SDC sets a ``dco``
period for each corner is the client's decision, and the constraint has not
been changed. Hold is met at ``fast_1p32V_m40C``, with 0.128 ns on the
divider's first flip-flop, which feeds its own ``Q_N`` back to ``D``.

The two worst slacks were read a second time on 2026-12-21 with the standalone
OpenSTA 3.1.0 (``sta``) from the routed Verilog netlist (``6_final.v``) in place
of the ODB, with the same Liberty files, SDC and SPEF. It reported the same
paths with -0.3026 ns at ``slow_1p08V_125C`` and 0.1282 ns at
``fast_1p32V_m40C``. This check is not part of ``make block-report``.

Ring period and trim step
~~~~~~~~~~~~~~~~~~~~~~~~~

``make block-report`` gives the ring's period from static timing and from
ngspice, each with every ``TRIM`` low, with every ``TRIM`` high, and with only
the ``TRIM`` of ``ring_stage0`` (``trim[0]``) high. The step is the relative
change of the period from every ``TRIM`` low, in percent.

The static timing (``block/timing.tcl``) sums the Liberty arcs of the nine
stages at the routed slews and loads at ``typ_1p20V_27C``. OpenSTA takes a
pin's slew as the worse of the arcs that drive it, whatever their ``when``
conditions or the case analysis, so a ring timed with both arcs of
``gs_dcotrim_1`` sees the ``TRIM`` slews in every state. Each state is
therefore timed with the other state's ``A`` to ``Y`` edge disabled on each
trim stage. Copies of the typical Liberty in which ``gs_dcotrim_1`` holds only
the ``!TRIM`` or only the ``TRIM`` arc (``block/trim_liberty.py``, written
under ``build/block/trim_libs``) are timed as well, and ``block/figures.py``
fails unless they give the same periods within 0.1 ps.

``block/ring.py`` simulates the routed ring with ngspice. The deck holds the
extracted ``gs_nand2rst_1``, seven ``gs_dcotrim_1`` and ``gs_invhs_1``
(``build/extracted``), the two tap buffers from the kit's netlist with their
outputs open, and the resistance and capacitance of the nine ring nets from
``build/block/results/6_final.spef``, with each coupling capacitor taken to
ground. ``en`` rises at 100 ps from the operating point, and the period is
measured at ``ring_close/Y`` over 20 periods after the first eight. The nine
runs (three corners, three states) are kept in ``build/block/ring``, one
folder each, and run two at a time with one ngspice thread each.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 12 16 12

   * - Corner
     - Every ``TRIM`` low (ns)
     - Every ``TRIM`` high (ns)
     - Step (%)
     - ``trim[0]`` high (ns)
     - Step (%)
   * - ``typ_1p20V_27C``
     - 0.70829
     - 0.74229
     - 4.80
     - 0.71304
     - 0.67
   * - ``slow_1p08V_125C``
     - 1.14993
     - 1.20008
     - 4.36
     - 1.15694
     - 0.61
   * - ``fast_1p32V_m40C``
     - 0.46114
     - 0.48567
     - 5.32
     - 0.46454
     - 0.74
   * - Static timing, ``typ_1p20V_27C``
     - 0.6589
     - 0.6822
     - 3.54
     - 0.6622
     - 0.50

The ring's figures are from the run of 2026-12-21, ``make block-report`` on
the block above, which took 1 min 43 s in all with two ngspice runs at a time.
At ``typ_1p20V_27C`` a trimmed stage adds 4.86 ps to the period when every
``TRIM`` is high and 4.75 ps when only ``trim[0]`` is. The trim bench gives
4.45 ps for one stage of its unloaded ring of seven (Benches and
specification rows, Trim bench), and ``tests/test_block_ring.py`` compares the
two within a factor of 1.25.

The Liberty understates the step in the ring by a factor of about 1.36 at
``typ_1p20V_27C``, although its tables hold at their own input ramps and loads.
A trimmed stage's falling output has a slow tail, which delays the next stage's
rise more than a straight ramp of the same 20 % to 80 % slew would. The trim
step of the block is therefore taken from the ngspice runs. The static periods
are 7.0 % to 8.1 % shorter than the ngspice periods at ``typ_1p20V_27C``.

With each state on its own arcs, a trim stage takes 55.6 ps to 68.8 ps for
both edges together with every ``TRIM`` low, the NAND 98.6 ps and the closing
``gs_invhs_1`` 129.9 ps. The trim bench's ring runs at 408.55 ps at
``typ_1p20V_27C``, which is 58.4 ps a stage for both edges, near the low end
of that range.

``signoff run signoff/geslice.toml --only routed`` passed on the run of
2026-12-20, with 578 devices matched in LVS and no KLayout DRC violation.
