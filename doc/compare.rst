Comparison with the kit
=======================

Each cell is measured beside its nearest ``sg13g2_stdcell`` cell, named by
``nearest_kit_cell`` in its source. ``geslice compare`` extracts the kit cell
with ``signoff extract signoff/kit.toml``, which reads the kit's GDS and SPICE
and extracts them with wire resistance, as ``signoff/geslice.toml`` extracts
the library's cells. It then runs the characteriser's decks on both netlists at
every corner of the locked specification.

.. code-block:: text

   make compare                       # every cell of the library
   geslice compare CELL ...           # the rows of these cells, keeping those of the others

Both cells are driven by the same straight ramp and loaded by the same
capacitor. The load is four times the kit cell's input capacitance, measured
as charge over swing on the input of its first arc at 0.0966 ns and 0.0234 pF.
The ramp is the kit cell's own output slew at that load, the mean of its two
edges, found in three steps that start from a 0.0966 ns ramp and drive the kit
cell with the slew of the step before. A cell with a smaller input therefore
gains nothing from a lighter load.

Where the kit cell names a port differently, ``kit_pins`` in the cell source
gives its name (``gs_nand2rst_1`` has ``RESET_B = "B"``, the kit NAND's outer
input). The kit cell's arcs are the cell's arcs with its ports renamed, so a
kit cell of another function fails in its decks. An input that gates only
``[[device]]`` entries, such as ``TRIM`` of ``gs_dcotrim_1``, has no kit
port. The cell is compared in each of its states, and the figures of an arc
name that state, as in ``cell_rise:A when TRIM``. Each leakage state of the
cell is compared with the kit cell's state of the same levels without that
input.

Figures
-------

``runs/compare.csv`` holds one row for each cell, corner and figure, with the
run date, the value of both cells and their ratio (cell over kit), and the
slew and load of the row. ``runs/compare-sweep.csv`` holds the delay of each
output edge of both cells over the kit's seven loads at the same slew, which
the datasheets plot.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Figure
     - Unit
     - Meaning
   * - ``area``, ``width_sites``
     - um2, sites
     - From the cell's LEF and the kit's LEF.
   * - ``capacitance:PIN``
     - fF
     - Charge over swing of the input, mean of both edges.
   * - ``cell_rise:PIN``, ``cell_fall:PIN``
     - ps
     - Delay of each output edge, 50 % to 50 %.
   * - ``rise_transition:PIN``, ``fall_transition:PIN``
     - ps
     - Output slew from 20 to 80 %.
   * - ``delay:PIN``
     - ps
     - The slower of the two output edges.
   * - ``energy:PIN``
     - fJ
     - Energy drawn from VDD over one cycle of the input, the load's charge
       included.
   * - ``leakage:STATE``, ``leakage``
     - pW
     - Leakage in each input state, as the characteriser measures it, and
       the mean of the states.
   * - ``purpose``
     - ps
     - The figure the cell exists for: the rising delay of a HI-skew stage,
       the falling delay of a LO-skew stage, the delay of the input that
       rises last in a cell with an arrival order, and the delay with every
       input that gates only a ``[[device]]`` high in a trim stage.

The purpose figures of ``make compare`` of 2026-12-20, cell over kit:

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Cell
     - Figure
     - typ_1p20V_27C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - ``gs_invhs_1``
     - ``cell_rise:A`` against ``sg13g2_inv_1``
     - 0.921
     - 0.923
     - 0.921
   * - ``gs_invls_1``
     - ``cell_fall:A`` against ``sg13g2_inv_1``
     - 1.079
     - 1.081
     - 1.080
   * - ``gs_nand2rst_1``
     - ``cell_fall:A`` against ``sg13g2_nand2_1``
     - 0.757
     - 0.754
     - 0.753

The HI-skew stage rises 8 % faster than ``sg13g2_inv_1`` with 0.86 of its
input capacitance. The LO-skew stage falls 8 % slower than the kit inverter,
whose nMOS is 0.74 um against its 0.63 um, so its falling edge is favoured
against its own rising edge (``ls_edge``), not against the kit's. The NAND's
fast input is 24 % faster than the kit NAND at 1.15 times its input
capacitance, and its RESET_B input carries 2.18 times the kit's. The NAND is
five sites wide against four.

Second figures
--------------

``tests/test_compare_figures.py`` compares one delay of ``runs/compare.csv``
with the characterised Liberty and one energy with a hand product.

.. list-table::
   :header-rows: 1
   :widths: 30 34 20 16

   * - Figure
     - Second figure
     - Values
     - Tolerance
   * - ``cell_rise:A`` of ``gs_invhs_1``, typical
     - ``cell_rise`` of the typical Liberty, interpolated bilinearly at the
       row's slew (0.0503 ns) and load (0.0124 pF)
     - 59.99 and 60.00 ps
     - 1.05 either way, and the table's ``cell_fall`` lies outside it
   * - ``energy:A`` of ``gs_invhs_1``, typical
     - (load + output diffusion + output wiring) x vdd\ :sup:`2`, the
       diffusion from ``c_d_n_ff_um`` and ``c_d_p_ff_um`` of
       ``tech/devices.toml`` (tt, 27 C) and the wiring from the extracted
       ``Cw`` lines
     - 20.87 and 20.23 fJ
     - 1.3 either way, and twice the value or the output node alone lie
       outside it

The values are those of ``make compare`` and the libraries of 2026-12-20. The
hand product leaves out the short-circuit current and the input's coupling
through the gate overlaps.
