Cell sources
============

Each cell is described by one TOML file, ``cells/CELL.toml``, whose stem is the
cell's name. The schematic, the placement request, the layout, the LEF and the
Verilog model are all written from it. A one-stage gate gives its function and
its pull-down network, and the estimator sizes the pull-down and its dual
pull-up (``doc/estimator.rst``). Devices outside the two networks, such as a
switch and a MOS load, are listed as ``[[device]]`` entries at fixed widths.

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
     - yes
     - output function over the inputs, such as ``!(A&RESET_B)``; it must
       equal the pull-down row by row of the truth table
   * - ``inputs``
     - yes
     - input ports in the schematic's order
   * - ``output``
     - yes
     - the output port
   * - ``pull_down``
     - yes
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
     - ``none``, ``hi`` (nMOS network halved) or ``lo`` (pMOS network halved)
   * - ``nearest_kit_cell``
     - yes
     - the ``sg13g2_stdcell`` cell that ``geslice compare`` measures beside it
   * - ``kit_pins``
     - no
     - ports of the kit cell that take other names, such as ``RESET_B = "B"``
   * - ``widen``
     - no
     - array of ``{input, kind, factor, reason}``: one input's devices of one
       kind grown past the estimator's width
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
       and ``reason``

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
