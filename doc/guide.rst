Using the cells in a design
===========================

The library's row cells can be placed in a design of one's own on the
``ihp-sg13g2`` platform of OpenROAD-flow-scripts, beside the kit's standard
cells. The cells are instantiated by name in the design's Verilog. The flow
reads their LEF, GDS and Liberty views, and the fragment ``flow/geslice.mk``
gives it those views and keeps the flow from mapping glue onto the cells or
resizing, swapping and buffering their instances. The routed block of the
project (Routed block) is built this way.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - View
     - Files
     - Origin
   * - LEF
     - ``lef/CELL.lef``
     - committed
   * - Liberty
     - ``lib/geslice_typ_1p20V_27C.lib``, ``lib/geslice_slow_1p08V_125C.lib``,
       ``lib/geslice_fast_1p32V_m40C.lib``
     - committed
   * - GDS
     - ``build/gds/CELL.gds``
     - built by ``make library`` or ``make``
   * - Verilog model
     - ``verilog/CELL.v``
     - committed, for simulation only

The GDS is not committed. ``make library`` builds the program and draws every
cell into ``build/gds``. It needs Rust 1.95 (``rust-toolchain.toml``) and a
Python with ``bridge/requirements.txt`` installed (klayout for the GDS writer,
z3-solver for the placement model). On 2026-12-21, ``make library`` with
``CARGO_BUILD_JOBS=2`` took 108.1 s in a clone with no ``target`` folder and
the crates already fetched, of which the Rust build took 87 s, and 22.2 s once
the program was built. The machine was shared with
other jobs at a load of about 6 on 8 cores.

``make`` also extracts and characterises the cells at three corners and places
the row template's test cells. It needs the kit in ``PDK_ROOT``, ngspice and
``signoff`` as well, and takes several minutes. In ``make bench`` of
2026-12-21 on 8 cores, each corner's characterisation took 38 s to 49 s
(``runs/ci-times.csv``). A design needs only the GDS from either command,
and sign-off's ``rebuilt`` item holds the committed LEF and Liberty equal to
a fresh build.

Including the fragment
----------------------

A design's ``config.mk`` sets ``GESLICE_DIR`` to the root of the library's
clone and includes the fragment after its own Verilog and SDC settings:

.. code-block:: make

   export DESIGN_NAME = flow_line
   export PLATFORM = ihp-sg13g2
   export VERILOG_FILES = $(DESIGN_HOME)/src/flow_line.v
   export SDC_FILE = $(DESIGN_HOME)/src/constraint.sdc

   GESLICE_DIR ?= /path/to/geslice
   include $(GESLICE_DIR)/flow/geslice.mk

The fragment takes its list of cells from ``flow/cells.mk``, which the
project's ``Makefile`` reads as well. It sets the following variables.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Value
   * - ``ADDITIONAL_LEFS``
     - The LEF of every cell.
   * - ``ADDITIONAL_GDS``
     - The GDS of every cell.
   * - ``ADDITIONAL_LIBS``, ``ADDITIONAL_TYP_LIBS``
     - The typical Liberty. The platform builds its Liberty list
       (``LIB_FILES``) from ``ADDITIONAL_TYP_LIBS`` and ignores
       ``ADDITIONAL_LIBS``, which only synthesis reads.
   * - ``ADDITIONAL_SLOW_LIBS``, ``ADDITIONAL_FAST_LIBS``
     - The slow and fast Liberty. The flow reads them only when the design
       sets ``CORNERS``, which was not run here.
   * - ``DONT_USE_CELLS``
     - Every cell, added to the platform's list.
   * - ``PRE_FLOORPLAN_TCL``
     - ``flow/pre_floorplan.tcl``, unless the design sets its own.
   * - ``GESLICE_DIR``, ``GESLICE_CELLS``
     - Exported to the flow's scripts.

The views are taken from the variables below, which a design can set before
the include. The project's block sets ``GESLICE_LEF_DIR`` and the three
Liberty variables to the views in ``build/``, because sign-off compares the
routed block with the cells as now built.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variable
     - Default
   * - ``GESLICE_LEF_DIR``
     - ``$(GESLICE_DIR)/lef``
   * - ``GESLICE_GDS_DIR``
     - ``$(GESLICE_DIR)/build/gds``
   * - ``GESLICE_TYP_LIB``, ``GESLICE_SLOW_LIB``, ``GESLICE_FAST_LIB``
     - ``$(GESLICE_DIR)/lib/geslice_CORNER.lib``

The fragment stops make when a view that it names does not exist, before any
step of the flow runs. The message names the fragment and every missing file, here with
``GESLICE_GDS_DIR`` set to a folder ``/nowhere`` and with ``GESLICE_DIR``
standing for the clone's path:

.. code-block:: text

   GESLICE_DIR/flow/geslice.mk:21: *** missing library views: /nowhere/gs_invhs_1.gds /nowhere/gs_invls_1.gds /nowhere/gs_nand2rst_1.gds /nowhere/gs_dcotrim_1.gds (make in GESLICE_DIR builds the GDS into build/gds).  Stop.

Protecting the instances
------------------------

Without protection the flow swaps the cells with no error. Synthesis maps
glue inverters onto ``gs_invls_1``. In a run of ``tests/cases/flow_line`` on
2026-12-21 without ``DONT_USE_CELLS``, synthesis gave five ``gs_invls_1`` for
the four of the Verilog. Timing repair can also replace the skewed stages
with kit inverters and buffer the taps. Two settings prevent it.

``DONT_USE_CELLS`` keeps synthesis and the resizer from picking a library
cell for anything the design did not instantiate.

The hook ``flow/pre_floorplan.tcl`` runs before the floorplan's first repair
and calls ``geslice_protect`` from ``flow/protect.tcl``. The procedure sets
dont_touch on every instance whose master is a library cell, found by the
master's name. No resizer or clock tree step later resizes, swaps or buffers
such an instance. The procedure first connects ``VDD`` and ``VSS`` with
``global_connect``, because global connections skip dont_touch instances. In
the other order OpenROAD prints warning ODB-0383 for each instance, every
later ``global_connect`` skips it as well, and the flow runs on with the
cells' supply pins open. Beyond these warnings the flow reports nothing, and
LVS of the final GDS finds the open pins.

A design with a ``PRE_FLOORPLAN_TCL`` of its own calls the procedure from it:

.. code-block:: tcl

   source $::env(GESLICE_DIR)/flow/protect.tcl
   geslice_protect

   set_dont_touch [get_nets {line[*]}]

``geslice_protect`` takes an optional list of masters in place of
``GESLICE_CELLS`` and returns the number of instances that it protected,
which it also prints. Nets and kit cells that must stay as drawn (tap buffers,
the nets of a ring or a line) are set dont_touch by the design after the call,
as ``block/dont_touch.tcl`` does.

Power grid of a small core
--------------------------

The platform's grid (``PDN_TCL`` of the platform) lays TopMetal1 and TopMetal2
straps 75.6 um apart from an offset of 13.6 um inside a core ring, and
``CORE_MARGIN`` defaults to 17.5 um to hold the ring. On a core narrower than
this pitch, pdngen stops with PDN-0185 (insufficient width for the straps).
``block/pdn.tcl`` is a grid for such a core. It keeps the Metal1 rails of the
rows and joins them with TopMetal1 straps 2.2 um wide at a pitch of 20 um from
an offset of 5 um. It has no ring, and ``CORE_MARGIN`` can be 4 um:

.. code-block:: make

   export CORE_MARGIN = 4
   export PDN_TCL = $(GESLICE_DIR)/block/pdn.tcl

pdngen has built it on the block's core of 38.9 um and, in the floorplan of
the test below, on the core of ``tests/cases/flow_line``, 48.0 um wide and
41.6 um high.

Timing constraints
------------------

A ring oscillator is a combinational loop. OpenSTA breaks a loop at a place of
its own choosing, which can hide the paths that matter, so the loop is broken
at one known arc, normally the feedback input of the enable gate:

.. code-block:: tcl

   set_disable_timing -from A -to Y [get_cells ring_enable]

A clock taken from a ring is created on the output of a kit buffer that taps
the ring, not on a ring node. Clock tree synthesis buffers every net
downstream of a clock source and would otherwise cut into the ring.

A delay line started by an edge that has no phase relation to the capture
clock is not a timed path. The start is declared a false path, and the taps
are then reported as unconstrained endpoints:

.. code-block:: tcl

   set_input_delay 2.0 -clock clk [get_ports {start}]
   set_false_path -from [get_ports start]

When the line is launched by a clock of the design instead, as in the block,
the launch and capture clocks are declared asynchronous groups
(``set_clock_groups -asynchronous``) for the same reason.

Timing at the corners
---------------------

The flow times the design at the typical corner only, with the kit's
``typ_1p20V_25C`` Liberty and the library's ``typ_1p20V_27C``. Setup is
signed off at the slow corner with the kit's slow Liberty, and hold at the
fast corner with the kit's fast Liberty, each beside the library's Liberty of
the same corner. OpenSTA (``sta``) reads the routed netlist, the SDC and the
parasitics that the flow writes into its ``RESULTS_DIR`` (``results`` below),
with ``FLOW_HOME`` and ``GESLICE_DIR`` set in the environment:

.. code-block:: tcl

   set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
   set geslice $::env(GESLICE_DIR)/lib
   define_corners slow fast
   read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
   read_liberty -corner slow $geslice/geslice_slow_1p08V_125C.lib
   read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
   read_liberty -corner fast $geslice/geslice_fast_1p32V_m40C.lib
   read_verilog results/6_final.v
   link_design flow_line
   read_sdc results/6_final.sdc
   read_spef -corner slow results/6_final.spef
   read_spef -corner fast results/6_final.spef
   report_checks -path_delay max -corner slow
   report_checks -path_delay min -corner fast
   report_check_types -max_slew -max_capacitance -violators

Note that the flow extracts one SPEF with the platform's rules, and both
corners read the same parasitics. The period of a clock that stands for a
ring (the block's ``dco``) is set from the ring's period at the typical
corner. The
ring runs slower at the slow corner, and a setup check there needs the ring's
period at that corner, in a constraint file of its own. These commands were
run with ``sta`` on the routed block of 2026-12-21 to check that they read its
results.

Example and test
----------------

``tests/cases/flow_line`` is a design of the kind described here. A 12-stage
tapped delay line of ``gs_dcotrim_1``, ``gs_invls_1`` and ``gs_invhs_1``
starts from the port ``start``. A trim register of four kit flip-flops sets
the trim stages, and twelve kit flip-flops capture the taps on ``clk``. Its
``config.mk`` includes the fragment and uses ``block/pdn.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - ``clk``
     - input
     - Clock of the trim register and the capture flip-flops.
   * - ``rst_n``
     - input
     - Asynchronous reset of every flip-flop, active low.
   * - ``start``
     - input
     - Edge that runs down the line, asynchronous to ``clk``.
   * - ``trim_load``
     - input
     - Loads ``trim_in`` into the trim register.
   * - ``trim_in[3:0]``
     - input
     - ``TRIM`` of each trim stage, bit 0 on the first stage.
   * - ``taps[11:0]``
     - output
     - Line outputs captured on ``clk``, bit 0 after the first stage.
   * - ``early``
     - output
     - Inverse of ``taps[11]``, a glue inverter of kit cells.

``tests/test_flow_fragment.py`` runs it through synthesis and the floorplan
with the installed flow (``FLOW_HOME``, default ``/opt/orfs/flow``) on two
cores, from a temporary folder. On the floorplan ODB it checks that every
library instance of the Verilog is present with its master and no other
library instance exists, that each is dont_touch, and that each has ``VDD``
on the power net ``VDD`` and ``VSS`` on the ground net ``VSS``. The same run
with the hook's two steps in the reverse order (``tests/faults``, applied to a
copy of ``flow/``) must fail the supply check on both pins of all 12
instances and pass the other two. The file also checks the fragment's
variables and its error for a missing view. On 2026-12-21, ``python3 -m
pytest -q tests/test_flow_fragment.py`` ran its 13 tests in 41 s to 45 s
in three runs.
