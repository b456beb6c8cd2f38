Row template
============

A geslice cell is one CoreSite high and a whole number of site widths wide.
Both supply rails, both well ties and the two gate bands run across the full
cell width, which lets geslice cells abut each other and the kit's standard
cells in any order. ``src/template.rs`` derives each value from
``tech/rules.toml`` and fails when a rule cannot be met, and
``geslice template`` prints the result. Heights are given as y from the centre
of the VSS rail, and all shapes lie on the 0.005 um grid (SG13G2 Layout Rules
Rev. 0.4, section 3.1 Grid Rules).

Site, rails and ties
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Item
     - Value
     - Set by
   * - Row height
     - 3.78 um
     - IHP SG13G2 standard cell LEF, SITE CoreSite
   * - Cell width step
     - 0.48 um
     - IHP SG13G2 standard cell LEF, SITE CoreSite. IHP SG13G2 technology
       LEF, LAYER Metal2 PITCH is the same, which places pins on the vertical
       tracks.
   * - VSS and VDD rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD),
       full width
     - The rails of the IHP SG13G2 standard cell LEF
   * - Substrate tie Activ
     - -0.15 to 0.15 um, full width
     - One contact row. SG13G2 Layout Rules Rev. 0.4, section 5.14 Cont,
       rule Cnt.a (0.16) for the contact and rule Cnt.c (0.07) for its Activ
       enclosure
   * - Substrate tie pSD
     - -0.18 to 0.18 um, 0.03 um beyond each cell side
     - SG13G2 Layout Rules Rev. 0.4, section 5.10 pSD, rule pSD.c1 (0.03)
   * - NWell tie Activ
     - 3.63 to 3.93 um, full width
     - Cnt.a and Cnt.c as for the substrate tie. Its contacts start 0.10 um
       above the pSD edge at 3.60 um, which meets SG13G2 Layout Rules Rev. 0.4,
       section 5.14 Cont, rule Cnt.g1 (0.09).

The tie contacts are placed one a site, centred on x = 0.24 um + k x 0.48 um.
Because both ties run under the whole cell, rows need no tap cells.

Wells and gate bands
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Item
     - Value
     - Set by
   * - nMOS gate band
     - 0.48 to 1.44 um
     - Lower edge by SG13G2 Layout Rules Rev. 0.4, section 5.10 pSD, rule
       pSD.j (0.30) from the substrate tie pSD at 0.18 um. Upper edge by
       SG13G2 Layout Rules Rev. 0.4, section 5.1 NWell, rule NW.d (0.31) below
       the NWell edge.
   * - NWell
     - 1.75 to 4.17 um, 0.24 um beyond each cell side
     - Lower edge as in the kit's cell layouts. Upper edge and side overhang by
       SG13G2 Layout Rules Rev. 0.4, section 5.1 NWell, rule NW.e (0.24) over
       the NWell tie.
   * - pSD over the pMOS
     - 1.75 to 3.60 um, 0.03 um beyond each cell side
     - Lower edge at the NWell edge. Upper edge by SG13G2 Layout Rules
       Rev. 0.4, section 5.10 pSD, rule pSD.d1 (0.03) below the NWell tie at
       3.63 um.
   * - pMOS gate band
     - 2.06 to 3.30 um
     - Lower edge by SG13G2 Layout Rules Rev. 0.4, section 5.1 NWell, rule
       NW.c (0.31) from the NWell edge, which also meets pSD.i from the pSD
       edge at 1.75 um.
       Upper edge by SG13G2 Layout Rules Rev. 0.4, section 5.10 pSD, rule
       pSD.i (0.30) from the pSD edge at 3.60 um.
   * - pMOS diffusion at the cell ends
     - At least 0.15 um inside each cell side
     - SG13G2 Layout Rules Rev. 0.4, section 5.10 pSD, rule pSD.c (0.18) from
       the pSD edge 0.03 um past the side. The placement model sets the cell
       width from it (Placement model).
   * - Largest single finger
     - 0.96 um (nMOS), 1.24 um (pMOS)
     - The band heights
   * - Gate length
     - 0.13 um
     - SG13G2 Layout Rules Rev. 0.4, section 5.8 GatPoly, rule Gat.a (0.13)
   * - Poly end caps
     - 0.18 um, leaving 0.15 um to the tie Activ at each end
     - SG13G2 Layout Rules Rev. 0.4, section 5.8 GatPoly, rule Gat.c (0.18),
       and rule Gat.d (0.07) for the space to the tie Activ
   * - Gap between the bands
     - 0.62 um
     - Holds a gate contact, which needs 0.44 um. That is Cnt.a plus SG13G2
       Layout Rules Rev. 0.4, section 5.14 Cont, rule Cnt.e (0.14) on each
       side.

Metal1 tracks and pins
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Item
     - Value
     - Set by
   * - Horizontal Metal1 tracks
     - y = 0.84, 1.26, 1.68, 2.10, 2.52 and 2.94 um
     - IHP SG13G2 technology LEF, LAYER Metal1 PITCH (0.42). A wire of
       LAYER Metal1 WIDTH (0.16) on these rows keeps SG13G2 Layout Rules
       Rev. 0.4, section 5.16 Metal1, rule M1.b (0.18) to both 0.44 um rails.
   * - Vertical tracks
     - x = k x 0.48 um, 0 < k < n for a cell of n sites
     - IHP SG13G2 technology LEF, LAYER Metal2 PITCH (0.48)
   * - Pin width
     - 0.21 um, Metal1
     - SG13G2 Layout Rules Rev. 0.4, section 5.19 Via1, rule V1.a (0.19) plus
       rule V1.c (0.01) on each side
   * - Pin length
     - Two neighbouring horizontal tracks plus 0.145 um beyond each
     - Half of V1.a plus SG13G2 Layout Rules Rev. 0.4, section 5.19 Via1, rule
       V1.c1 (0.05)
   * - Bit pitch
     - 2.88 um
     - Six site widths

The Metal1 rows at 0.42 and 3.36 um are left out, because a 0.16 um wire there
would sit 0.12 um from a rail (review finding R9).

Single-column cells
-------------------

``gs_invhs_1``, ``gs_invls_1`` and the template test cell ``gs_tmplinv_1`` are
drawn as one poly column in three sites, 1.44 um wide, as the placement model
places them (``doc/placement.rst``). Both transistors share the gate, from 0.64
to 0.77 um, Cnt.f (0.11) from the contacts on either side and Gat.a (0.13)
long. Station 0 holds its contacts at 0.37 to 0.53 um and station 1 at 0.88 to
1.04 um, each one column at the Cnt.b spacing (0.18 um), centred in the Activ.
The output Y takes one station and the supplies the other, as the model
chooses. Each pin is 0.21 um wide on the track of its station's lane (0.48 or
0.96 um), and each supply strap is 0.20 um wide, from its rail to the row it
reaches, keeping the contacts that stay M1.b from the pins.

.. list-table::
   :header-rows: 1
   :widths: 18 22 10 10 20 20

   * - Cell
     - Sizing rule
     - nMOS W (um)
     - pMOS W (um)
     - Stations (Y, supplies) and pins
     - Supply contacts kept (nMOS, pMOS)
   * - ``gs_invhs_1``
     - HI-skew, unit pMOS, nMOS halved
     - 0.32
     - 1.24
     - Y on station 1, A's pin on track 1 over 1.26 and 1.68 um
     - 1 of 1, 3 of 3
   * - ``gs_invls_1``
     - LO-skew, unit nMOS, pMOS halved
     - 0.63
     - 0.62
     - Y on station 0, A's pin on track 2 over 1.26 and 1.68 um
     - 1 of 1, 1 of 1
   * - ``gs_tmplinv_1``
     - Fixed in ``tests/cases/gs_tmplinv_1.toml``
     - 0.96
     - 1.24
     - Y on station 0, A's pin on track 2 over 1.26 and 1.68 um
     - 1 of 2, 3 of 3

The sizes come from ``build/CELL/sizes.json``, written by ``geslice build``,
and the figures are those of the build of 2026-12-20. The gate length is
0.13 um in all three cells.

``gs_tmplinv_1`` fills both gate bands with single fingers, which puts the
band edges of the template at their limiting rules. It is signed off by
``signoff/template.toml``.

Sign-off
--------

``signoff run signoff/template.toml --only drc,lvs,lef,pex,abutment`` signs off
the test cells, and ``signoff run signoff/geslice.toml`` the library cells.
Both passed drc, lvs, lef, pex and abutment on every cell below in the runs
named in the table, and the library run also passed original. The areas are
signoff's ``area_um2`` figures of those runs. The template run of 2026-12-21
followed the pSD.c and M1.a mends of the placement model and the drawing
(Placement model), which gave the NOR3 LO-skew eleven sites and four other
test cells other placements of the same width. The library cells built on
2026-12-21 after the mends have GDS files byte-identical to a build from the
sources before them, so their run of 2026-12-20 stands.

.. list-table::
   :header-rows: 1
   :widths: 26 18 12 16 28

   * - Cell
     - Configuration
     - Sites
     - Area (um2)
     - Sign-off run
   * - ``gs_tmplinv_1``
     - template
     - 3
     - 5.4432
     - 2026-12-21
   * - ``gs_tmpnand3hs_1``
     - template
     - 5
     - 9.072
     - 2026-12-21
   * - ``gs_tmpnor2_1``
     - template
     - 6
     - 10.886
     - 2026-12-21
   * - ``gs_tmpaoi21ls_1``
     - template
     - 8
     - 14.515
     - 2026-12-21
   * - ``gs_tmpnand3_1``
     - template
     - 12
     - 21.773
     - 2026-12-21
   * - ``gs_tmpnor3_1``
     - template
     - 12
     - 21.773
     - 2026-12-21
   * - ``gs_tmpnor3ls_1``
     - template
     - 11
     - 19.958
     - 2026-12-21
   * - ``gs_tmpoai21hs_1``
     - template
     - 9
     - 16.33
     - 2026-12-21
   * - ``gs_tmpand2_1``
     - template
     - 7
     - 12.701
     - 2026-12-21
   * - ``gs_tmpbuf_1``
     - template
     - 5
     - 9.072
     - 2026-12-21
   * - ``gs_invhs_1``
     - library
     - 3
     - 5.4432
     - 2026-12-20
   * - ``gs_invls_1``
     - library
     - 3
     - 5.4432
     - 2026-12-20
   * - ``gs_nand2rst_1``
     - library
     - 5
     - 9.072
     - 2026-12-20
   * - ``gs_dcotrim_1``
     - library
     - 6
     - 10.886
     - 2026-12-20

The AND2 test cell ``gs_tmpand2_1`` and the buffer ``gs_tmpbuf_1`` are
placed in two stages and joined (Placement model). The AOI22 and NAND4 test
cells, and the latch test cell ``gs_tmplatr_1`` of four stages, are not placed
and stand in ``signoff/pending``.

The flip-flop ``gs_dfrq_1`` (eight stages, 31 transistors) has not been
placed, so its width in sites cannot yet be set beside the 27 sites of the
kit's ``sg13g2_dfrbpq_1``. The schematic trials estimate 18 columns and 21
sites before routing, and the placement model found one of its stages unsat
(Flip-flop schematic trials, Layout).
