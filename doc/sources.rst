Cell sources
============

Each cell is described by one TOML file, ``cells/CELL.toml``, whose stem is the
cell's name. The schematic, the placement request, the layout, the LEF and the
Verilog model are all written from it. A one-stage gate gives its function and
its pull-down network, and the estimator sizes the pull-down and its dual
pull-up (``doc/estimator.rst``). A cell of several stages lists them as
``[[stage]]`` entries instead. Devices outside the networks, such as a switch,
a MOS load or a transmission gate, are listed as ``[[device]]`` entries at
fixed widths.

Keys
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - key
     - required
     - meaning
   * - ``name``
     - yes
     - cell name, equal to the file's stem
   * - ``about``
     - yes
     - one line for the Liberty and the datasheet
   * - ``function``
     - one stage
     - output function over the inputs, such as ``!(A&RESET_B)``; it must
       equal the pull-down row by row of the truth table
   * - ``inputs``
     - yes
     - input ports in the schematic's order
   * - ``output``
     - yes
     - the output port
   * - ``pull_down``
     - one stage
     - series-parallel expression of the pull-down network (``&`` series,
       ``|`` parallel)
   * - ``arrival``
     - no
     - inputs from the earliest to the latest; the latest is placed next to
       the output
   * - ``asym``
     - no
     - an input made narrower, in unit nMOS widths, with its stack's
       resistance kept, such as ``A=3/2``
   * - ``skew``
     - yes
     - ``none``, ``hi`` (nMOS network halved) or ``lo`` (pMOS network halved);
       ``none`` in a cell of several stages
   * - ``nearest_kit_cell``
     - yes
     - the ``sg13g2_stdcell`` cell that ``geslice compare`` measures beside it
   * - ``kit_pins``
     - no
     - ports of the kit cell that take other names, such as ``RESET_B = "B"``
   * - ``widen``
     - no
     - array of ``{input, kind, factor, reason}``: one input's devices of one
       kind grown past the estimator's width; in a cell of several stages
       each entry also names its ``stage``, and ``input`` is any net on the
       gates of that stage's devices
   * - ``rlimit``
     - no
     - z3's resource limit for the placement, a count set from the measured
       placement (``doc/placement.rst``)
   * - ``internal``
     - no
     - nets that are neither ports nor the estimator's stack nodes (``n1``,
       ``p2``), used by ``[[device]]`` entries
   * - ``[[device]]``
     - no
     - a device outside the gate's networks, with ``name``, ``kind``
       (``nmos`` or ``pmos``), ``gate``, ``drain``, ``source``, ``width_um``
       and ``reason``, and in a cell of several stages the ``stage`` it is
       placed with
   * - ``[[stage]]``
     - no
     - a stage of a cell of several stages (next section)
   * - ``clocked_on``, ``next_state``, ``clear``
     - no
     - the sequential function of a flip-flop as Liberty expressions of the
       inputs, such as ``clear = "!RESET_B"``; they are read and checked,
       and no view is written from them yet

Devices outside the gate networks
---------------------------------

A ``[[device]]`` entry is drawn at the gate length of Gat.a and at its
``width_um``, which must lie on the 10 nm step and be at least Act.a wide. Its
``reason`` says where the width comes from. The bulk of an nMOS is VSS and that
of a pMOS VDD. Every net of an entry must be a port or a net listed under
``internal``. An input may not sit on a drain or a source, an nMOS may not touch
VDD and a pMOS may not touch VSS, because the placement model keeps each
device's diffusion in its own band. A name of the estimator's form (``MN0``,
``MP1``) is refused. An internal net needs a drain or a source and one more
terminal. An input that the pull-down does not use must drive the gate of an
entry.

The placement model gives an internal net that drives a gate (the trim stage's
``C``) a gate contact and a trunk on the gate row, as it does an input, but no
pin. A source that breaks one of these rules stops ``geslice`` with the file and
the entry named, for example::

   in cell file tests/cases/trim_unknown_net.toml: [[device]] MS: source "D" is
   neither a port nor in key internal

The trim stage ``gs_dcotrim_1`` is the first cell with such entries. Its switch
``MS`` (nMOS, 0.30 um, gate TRIM, drain Y, source C) puts the MOS load ``ML``
(nMOS, 0.50 um, gate C, drain and source on VSS) onto the output. The widths
and their trials are in the Trim stage sizing trials page.

Cells of several stages
-----------------------

A cell of several stages lists its stages from left to right, which is the
order in which they are placed. It gives neither ``function`` nor
``pull_down``, nor ``arrival``, ``asym`` or ``sizes``, and its ``skew`` is
``none``. Every stage output other than the cell's output and every other net
between the stages is listed under ``internal``.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - key of ``[[stage]]``
     - required
     - meaning
   * - ``name``
     - yes
     - the stage's name, which prefixes its devices and stack nodes
   * - ``output``
     - yes
     - the net the stage drives, the cell's output or an internal net
   * - ``pull_down``
     - yes
     - series-parallel expression over the inputs and internal nets, as for
       a one-stage gate; the pull-up is its dual
   * - ``clock``, ``clock_bar``
     - no
     - a clocked stage, given both or neither: an nMOS on ``clock`` at the
       output end of the pull-down and a pMOS on ``clock_bar`` at the output
       end of the pull-up, so the stage drives its output only while
       ``clock`` is high and ``clock_bar`` low
   * - ``feedback``
     - no
     - ``true`` for a stage that holds a state against the forward path,
       such as a latch's feedback gate; its devices take minimum widths

A reset device that no clock gates, or a transmission gate, is a
``[[device]]`` entry whose ``stage`` key names the stage it is placed with. A
transmission gate is an nMOS and a pMOS entry between two internal nets. The
estimator names the devices of a stage's networks ``STAGE_MN0``,
``STAGE_MP0`` and so on, counted within the stage, and its stack nodes
``STAGE_n1``, ``STAGE_p2``. A port, an internal net or a ``[[device]]`` may
not take one of these names. ``geslice size`` writes each stage's network
devices and then its ``[[device]]`` entries, stage after stage. Each device in
``sizes.json`` carries a ``stage`` key, and a ``stages`` list gives every
stage's ``name``, ``output``, and ``clock`` and ``clock_bar`` where it has
them, in source order. A one-stage cell writes neither key.

Besides the rules of ``[[device]]`` entries above, a source of several stages
must keep to these rules, and ``geslice`` names the file and the entry of the
first one broken:

* every net of a stage is an input, the output or a net of ``internal``;
* no two stages drive the same output, and no stage drives an input;
* every net that a stage or a ``[[device]]`` gate reads is an input, a stage
  output or on the drain or source of a ``[[device]]``, and the cell's output
  is a stage output;
* a stage output drives at least one more terminal;
* ``clock`` and ``clock_bar`` are given together and differ;
* a ``[[device]]`` names one of the cell's stages;
* every loop of stages passes through a feedback stage.

The schematic lists each stage's devices under a comment that gives the stage
(``* stage feedback: Q_B = !Q while CLK is high and CLK_B low``). The Verilog
model of a combinational cell of several stages declares the internal nets
and writes one gate for each stage. A cell with a clocked stage, or with a
``[[device]]`` between signal nets, gets no Verilog model yet, and ``geslice
views`` stops with the stage or device named. Its model is to be written from
``clocked_on``, ``next_state`` and ``clear``.

The test cells of several stages are in ``tests/cases``:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - cell
     - stages, left to right
   * - ``gs_tmpbuf_1``
     - buffer, Y = A: ``first`` (A to A_B) and ``second`` (A_B to Y)
   * - ``gs_tmpand2_1``
     - AND2, X = A & B: ``nand`` (A and B to X_B) and ``inverter`` (X_B to
       X), which can share VSS and VDD across the joint
   * - ``gs_tmplatr_1``
     - the flip-flop's master half, a latch with an active-low reset that is
       transparent while CLK is low: ``clock`` (CLK to CLK_B), ``input``
       (``!(D&RESET_B)`` to D_B), ``feedback`` (Q to Q_B, clocked by CLK and
       CLK_B) and ``forward`` (Q_B to Q)

The latch's ``feedback`` stage holds the transmission gate ``MTN`` and
``MTP`` (gates CLK_B and CLK, between D_B and Q_B), which conducts while CLK
is low, and the reset device ``MR``, a pMOS from VDD to Q_B on RESET_B. While
RESET_B is low the input stage drives D_B high, so Q falls while the latch is
transparent, and ``MR`` pulls Q_B high, so Q falls while it holds. ``MR``
must overcome the feedback stage, which holds Q_B low while Q is 1, and its
width comes from the runs given in its reason. ``tests/test_latch_schematic.py``
runs the latch's schematic at typ_1p20V_27C with Q loaded by four unit
inverters and checks that Q follows D while CLK is low, holds while CLK is
high, is below 10 % of the supply 0.25 ns after RESET_B has fallen while the
latch holds Q at 1, and stays there while the clock runs with RESET_B low and
D high.
The same run without ``MR`` leaves Q at 1 through the hold, and the test
checks that this is caught.
