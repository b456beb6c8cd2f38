Placement model
===============

``geslice place CELL`` turns the sized transistors of ``build/CELL/sizes.json``
into ``build/CELL/placement.json``. ``src/place.rs`` writes a JSON request
with the devices, their possible finger splits and what the row template
allows, and ``bridge/place.py`` builds a z3 model of it, optimises it and
returns the placement. ``geslice draw`` turns the placement into shapes.
The bridge checks the request and takes no design decision that the request
does not state.

Columns, fingers and diffusion
------------------------------

Gates stand in columns at a pitch of 0.51 um, the least that fits a contact
between two gates (Cnt.a, and Cnt.f on both sides of it). Between two columns,
and at both ends, lies a diffusion station, numbered from 0 at x = 0.45 um.
Each row (nMOS and pMOS) holds at most one finger in a column.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Decision
     - Constraint
   * - Finger count
     - A device may be split into the fewest fingers that fit its band
       (0.96 um nMOS, 1.24 um pMOS) or one more, each at least 0.30 um wide
       so that it takes a contact. Widths that do not divide on the 5 nm grid
       give the first fingers 5 nm more.
   * - Column and orientation
     - An unflipped finger has its source on the left. Two fingers in
       neighbouring columns of a row share the station between them, so their
       touching terminals must be the same net. Otherwise a column is left
       empty, which leaves exactly Act.b between the two diffusions.
   * - Gate net of a column
     - A column holds one gate net, so the poly of an nMOS and a pMOS finger
       of the same input runs straight through both bands. The columns of one
       input form one run, joined by a poly bar on the gate row.
   * - Stack order
     - The devices keep the drain and source nets that the estimator's input
       ordering gave them, so the inner transistor of a stack is always the
       one next to the output station.
   * - Contacts
     - A station is contacted unless it carries an internal node that no
       other station carries. A shared, uncontacted node adds no contact or
       metal capacitance.

Tracks and lanes
----------------

Metal1 runs on six horizontal rows, y = 0.84 to 2.94 um in steps of 0.42 um.
The rows at 0.42 and 3.36 um are left to the rails (design review R9). Row 2
(1.68 um) is the gate row, and rows 0 to 1 and 3 to 5 lie over the nMOS and
pMOS bands. Station j at x = 0.45 + 0.51 j um lies within 0.12 um of vertical
track j + 1 at 0.48 (j + 1) um, so the two form lane j. Every Metal1 feature
of the cell takes some rows of one lane, and two nets never take the same row
of the same lane:

* a strap over the contacts of a station, on the rows its contacts come
  within M1.b of, and on to its net's trunk row,
* a supply strap from its rail to the row it reaches. A strap that reaches
  less keeps fewer contacts (those clear of a pin on the next row), and it
  must keep one,
* a gate contact on the gate row, on a lane beside the input's run of columns
  where the next column is empty, on a lane inside the run, or on the middle of
  one of its gates, where its metal takes the lanes on both sides,
* a pin, on one track inside the cell, covering two rows with room for Via1,
* each net's trunk, one horizontal Metal1 segment on one row over the lanes of
  all its features. An input's trunk is on the gate row.

Pins reach 0.145 um beyond their rows, so pins of two nets on one lane keep a
free row between them, and a Via1 landing keeps other nets' pins off its
neighbouring rows. Where a strap cannot reach its trunk in Metal1, it may run
in Metal2 on the lane's track, from the contact row deepest in the band to
the trunk row, with a Via1 and a Metal1 landing at each end. Its Metal1 then
takes only the strap's own rows and the trunk row.

Objective
---------

z3 minimises, in this order, the cell width in sites, the number of Metal2
runs, and the wire (the lanes each trunk spans and the rows each signal strap
climbs), and then maximises the contacts that the supply straps keep. The
width of a placement is the number of sites that holds its last station with
0.15 um of diffusion and half of Act.b beyond it, and no less than two more
than the columns, so that every pin track lies inside the cell.

z3 runs with seed 1 and a resource limit of 2,000,000,000 steps in a context
of its own, so the same request gives the same placement in one process and on
any machine. An unsat model is an error that names the cell. A model that
runs out of its resource limit is also an error naming the cell; the limit is
a count, never a time.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 10 50

   * - Cell
     - Columns
     - Width
     - Metal2
     - Placement
   * - ``gs_invhs_1``
     - 1
     - 1.44 um
     - 0
     - VSS and VDD on station 0, Y on station 1 through every row with its
       pin over rows 1 and 2, A's pin on track 1 over rows 1 and 2, which
       keeps all three pMOS source contacts
   * - ``gs_invls_1``
     - 1
     - 1.44 um
     - 0
     - as ``gs_invhs_1``, with Y's pin over rows 3 and 4. Its 0.62 um pMOS
       holds one contact wherever the pin lies
   * - ``gs_nand2rst_1``
     - 3
     - 2.40 um
     - 1
     - nMOS Y, A, n1, RESET_B, VSS, RESET_B, n1; pMOS Y, A, VDD, RESET_B, Y,
       RESET_B, VDD. The two n1 stations join on row 1 over the VSS station,
       whose strap keeps its lower contact. Y's nMOS station reaches the Y
       trunk on row 4 through Metal2, because A's gate contact takes row 2 of
       the same lane.

Both inverters keep the width and pin tracks they had before the model. The
NAND's two RESET_B nMOS fingers of 0.95 um and its pMOS of 2.48 um in two
fingers fill three columns in five sites, one column and one site more than
``sg13g2_nand2_1`` (1.92 um), which has 0.74 um nMOS and 1.12 um pMOS. Signoff's drc, lvs, abutment, pex and lef
checks pass on all three cells (run of 2026-12-20).

Tests
-----

``bridge/tests/test_place.py`` runs the model on written requests: a series
pair that shares its node only with each finger turned towards the other, a
stack in both orders, the same request twice, a device split into two fingers,
a request with too few columns (unsat), too small a resource limit, and
malformed requests. ``src/draw.rs`` tests each cell's width against a count of
its columns. ``make bench`` records the time of each cell's placement in
``runs/ci-times.csv``. Its run of 2026-12-20 on eight cores placed
``gs_invhs_1`` in 1.1 s, ``gs_invls_1`` in 0.9 s and ``gs_nand2rst_1`` in
8.1 s.
