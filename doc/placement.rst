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
track j + 1 at 0.48 (j + 1) um, so the two form lane j. A lane has two
positions, its station and its track, and two nets never take the same row of
the same position. Straps, and pins on their straps, take the station. Pins on
the track, Via1 landings and gate contacts beside a gate take the track. A gate
contact on the middle of a gate takes both positions of the lanes on both sides
of it, and a trunk takes both positions of every lane it spans, because a
horizontal wire crosses both. Every Metal1 feature of the cell takes some rows
of one lane:

* a signal strap over a run of neighbouring contacts of a station, on the
  rows that run comes within M1.b of, and on to its net's trunk row towards
  the gate row. The run holds every contact unless that blocks a row another
  net's trunk needs,
* a supply strap from its rail to the row it reaches. A strap that reaches
  less keeps fewer contacts (those clear of a pin on the next row), and it
  must keep one,
* a gate contact on the gate row, on a lane beside the input's run of columns
  where the next column is empty, on a lane inside the run, or on the middle of
  one of its gates, where its metal takes the lanes on both sides,
* a pin, on one track inside the cell, covering two rows with room for Via1,
* each net's trunk, one horizontal Metal1 segment on one row over the lanes of
  all its features. An input's trunk is on the gate row.

Pins reach 0.145 um beyond their rows, so pins of two nets keep a free row
between them wherever they come within M1.b in x, and a Via1 landing keeps
pins off its neighbouring rows in the same way. Where a strap cannot reach its
trunk in Metal1, it may run in Metal2 on the lane's track, from the contact row
deepest in the band to the trunk row, with a Via1 and a Metal1 landing at each
end. Its Metal1 then takes only the strap's own rows and the trunk row.

Exact geometry
--------------

Stations stand at 0.51 um and tracks at 0.48 um, so the x of a track feature
drifts 30 nm a lane against its station. The request therefore carries the x of
every station, track and gate in nm with the feature widths (strap 0.20 um, pin
0.21 um, gate contact metal 0.26 um, landing 0.29 um, gate pad 0.30 um), M1.b,
Gat.b, M1.d and the outline room (half of M1.b), all from ``src/place.rs``. The
model knows on which rows of which lane each feature stands, and keeps these
rules between every two features on a row:

* features of two nets are at least M1.b apart, at any width, also at the two
  positions of one lane,
* features of one net either overlap or are at least M1.b apart, because a
  narrower gap leaves a notch,
* the gate pads of two inputs, and a pad and another input's gate, are at
  least Gat.b apart,
* a Metal2 run starts only where its landing and strap together keep M1.d. A
  one-contact station gives 0.075 to 0.083 um2 and cannot start one,
* every feature lies half of M1.b inside the outline of the chosen width, and
  each trunk ends on features of its net on its row, which set its x.

Station j lies 30 (j - 1) nm right of its track, so the two positions of a
lane first hold features of two nets on one row on lane 14, where a strap and
a pin are 0.39 um apart between centres and 0.185 um apart between edges. A
gate contact beside a strap first fits on lane 15, and a landing on lane 16. On
the lanes before, a strap and a track feature of another net on one row always
overlap or come within M1.b, so the model gives such a lane one owner a row for
both positions. A request of fewer than 14 columns gives the same model as
with one owner a lane.

A pin is centred on its lane's track where the placement allows, and otherwise
on its own strap at the station. The reply gives each trunk's and pin's x in
nm, which the drawing uses. ``draw::check_metal1`` checks the drawn Metal1
again (M1.b between nets and as a notch, M1.d of each piece, the outline), and
``geslice place`` refuses a reply that breaks one of them.

Where a Metal2 run starts, its landing on the track and its strap on the
station overlap at a corner from lane 3 on, where the station lies 60 nm or
more right of the track. The union of two such rectangles narrows to the
diagonal of their overlap, which the kit's DRC measures against M1.a. The
OAI21 HI-skew test cell ``gs_tmpoai21hs_1`` has its output's landing on track 6
(2.735 to 3.025 um) over its strap on station 5 (2.90 to 3.10 um), 0.125 um
across and 0.03 um deep, 0.129 um along the diagonal. Where the diagonal is
under M1.a, the drawing runs the strap M1.a into its landing. That ends the
strap 55 nm past the centre of the landing's row, inside the rows the model
gave it, so no feature of the model moves. The check of the drawn Metal1 also
refuses two shapes of one net that meet at a corner under M1.a, without looking
for a third shape that might widen the junction.

Objective
---------

z3 minimises, in this order, the cell width in sites, the number of pins off
their tracks, the number of Metal2 runs, the contacts that signal straps leave
out, and the wire (the lanes each trunk spans and the rows each signal strap
climbs), and then maximises the contacts that the supply straps keep. The
width of a placement is the number of sites that holds its last station with
0.15 um of diffusion and 0.15 um of room beyond it, and no less than two more
than the columns, so that every pin track lies inside the cell. The room is
the larger of half of Act.b (0.105 um) and what a pMOS diffusion needs to stay
pSD.c (0.18 um) inside the pSD, which ends pSD.c1 (0.03 um) past the cell
side. Half of Act.b alone let the NOR3 LO-skew test cell ``gs_tmpnor3ls_1``
end its pMOS diffusion at 4.68 um in ten sites, 0.15 um inside the pSD. The
room applies to both rows because the model has one width for each count of
columns, so it takes a site more at 8 and 24 columns, where half of Act.b
would have left less than 0.15 um. The other counts up to 32 keep their
widths.

z3 runs with seed 1 and a resource limit of 2,000,000,000 steps, or the
``rlimit`` count of the cell source, in a context of its own, so the same request gives the same placement in one process and on
any machine. An unsat model is an error that names the cell. A model that
runs out of its resource limit is also an error naming the cell; the limit is
a count, never a time.

Cells of several stages
-----------------------

A cell whose ``sizes.json`` lists stages is placed stage by stage, from left
to right, and the stages are then joined. The request holds every device, the
stages in order with their devices and output, and ``wire_half`` (half of the
0.16 um Metal1 wire) in its geometry. Each stage may take the fuller row of
each of its gate nets and three empty columns, and the columns of the stages
add up to those of the request. ``bridge/join.py`` builds the request of each
stage from it and places the stages one after another with the model above,
each in a z3 context of its own with the seed and resource limit of the cell.

Each stage is placed on the lanes it takes in the cell, so its exact geometry
is that of the joined row. Its first station is the last station of the stage
on its left. The two stages share that station where it carries the supply of
its row on both sides. Otherwise the station stays empty on the right, which
leaves Act.b between the two diffusions. A supply strap of a shared station
reaches as far as the further of the two straps. Only the cell is rounded to
whole sites, from the width of its last stage.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Rule
     - Constraint in the stage's model
   * - Edge gates
     - The stage is placed as if the columns beyond both its edges held
       gates. No gate contact stands beside a gate on the first or the last
       lane of the stage, where the first gate of a neighbour would come
       within Gat.b of its pad (design review R32). A column holds one gate
       net, as in a one-stage cell (R31).
   * - Terminals
     - Every net that a stage shares with another stage, and every port of
       the cell in it, ends on a terminal: a pin on a track inside the stage,
       drawn as Metal1 without a pin shape where the net is no port, or where
       another stage already holds the port's pin.
   * - Features on the left
     - The Metal1 features, pins, landings and Metal2 runs of the stages
       already placed are fixed. The stage keeps M1.b and the notch rule to
       each of them on its rows, the pin and landing rules to their pins and
       landings, and their owners on its first lane.
   * - Leads
     - For a net shared with stages on either side, a lead keeps one row from
       the net's terminal to the edge lane on that side, both positions of
       every lane between, and the terminal is extended on its track to that
       row. A net of stages on both sides that the stage does not use gets a
       lead across the whole stage. A lead meets the lead of the stage on the
       left on the edge lane's track, with a jog between their rows. A lead
       that does not fit is left out, and the joining model then has to find
       its own way.

A stage maximises the leads it keeps before it minimises its width, and then
prefers a supply on its last station, so that the stage on its right can
share it. The rest of the objective is that of a one-stage cell.

The joining model connects the terminals of every net that two or more stages
share, the clock phases and the reset included. No row is reserved across the
cell (design review R30). A net runs in Metal1 along any row between the
tracks of neighbouring lanes, changes row on a lane's track where a Metal1 jog
fits, or through a Metal2 run between two landings on a lane's track, never on
the track of a cell pin. Every piece keeps M1.b to the features of the stages
and of the other nets on its rows, at the exact x of each, and the notch rule
to those of its own net. A landing keeps off the pins of the rows beside it,
and a Metal2 run keeps off the Metal2 of other nets on its track. Each used
point of a net reaches its first terminal through points nearer to it, so
every terminal is connected. z3 minimises the Metal1 pieces, with a Metal2
run counted as three, with seed 1 and the cell's resource limit. An unsat or
unknown joining is an error that names the cell and the nets that cannot be
joined even alone, or every net where only all of them together fail.

The reply of a cell of several stages adds its stages (name, columns, time in
ms and the z3 resource count), the terminals, the joining's Metal1 rectangles
(``wires``) and Metal2 runs (``runs``), and the joining's time, resource
count, nets and crossings. A crossing lists, for each net with metal in both
bands, the pieces that reach or pass the gate row: signal straps with the rows
they climb to their trunk, Metal2 runs from straps, pins, the joining's jogs
and Metal2 runs, and the poly of a column that holds both an nMOS and a pMOS
gate of the net. ``geslice place`` prints the stages, the joining and the
crossings, ``make bench`` records the time of each stage and of the joining
of a test cell in ``runs/ci-times.csv`` (rows ``place-CELL-STAGE`` and
``place-CELL-joining``), and ``draw::check_metal1`` with the drawing's other checks runs on
the joined cell before the placement is written. A cell of one stage gives
the same request, reply and drawing as before. The library cells rebuilt with
``make library`` on 2026-12-21 gave byte-identical placements and GDS files.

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
     - VSS and VDD on station 0, Y on station 1 with its pin on track 2 over
       rows 0 and 1, A's pin on track 1 over rows 1 and 2
   * - ``gs_invls_1``
     - 1
     - 1.44 um
     - 0
     - Y on station 0 with its pin on track 1 over rows 3 and 4, VSS and VDD
       on station 1, A's pin on track 2 over rows 1 and 2
   * - ``gs_tmpnand3hs_1``
     - 3
     - 2.40 um
     - 2
     - template test cell, one signal strap keeps fewer contacts
   * - ``gs_tmpnor2_1``
     - 4
     - 2.88 um
     - 1
     - template test cell, one signal strap keeps fewer contacts
   * - ``gs_tmpaoi21ls_1``
     - 6
     - 3.84 um
     - 1
     - template test cell
   * - ``gs_tmpnand3_1``
     - 9
     - 5.76 um
     - 2
     - template test cell, two nMOS fingers a device, one signal strap keeps
       fewer contacts
   * - ``gs_tmpnor3_1``
     - 9
     - 5.76 um
     - 0
     - template test cell, three pMOS fingers a device, six contacts left out
       of signal straps
   * - ``gs_tmpnor3ls_1``
     - 8
     - 5.28 um
     - 2
     - template test cell, LO-skew, its pMOS diffusion ending at station 8,
       one contact left out of a signal strap
   * - ``gs_tmpoai21hs_1``
     - 7
     - 4.32 um
     - 2
     - template test cell, HI-skew, both Y nMOS stations reach the Y trunk on
       row 5 through Metal2, the strap of station 5 run into its landing
   * - ``gs_tmpand2_1``
     - 5
     - 3.36 um
     - 0
     - template test cell of two stages. The NAND takes columns 0 to 2, with
       A's nMOS and pMOS in columns 0 and 1, because neither gate contact may
       stand beside a gate on the stage's edge lanes. It shares VSS on station
       3 with the inverter, whose nMOS is split into two fingers in columns 3
       and 4 and whose pMOS stands in column 4. The joining model runs X_B on
       row 4 from its terminal on track 1 to the inverter's on track 5, with a
       jog up from row 3 at each terminal
   * - ``gs_nand2rst_1``
     - 3
     - 2.40 um
     - 1
     - nMOS Y, A, n1, RESET_B, VSS, RESET_B, n1; pMOS Y, A, VDD, RESET_B, Y,
       RESET_B, VDD. The two n1 stations join on row 1 over the VSS station,
       whose strap keeps its lower contact. Y's nMOS station reaches the Y
       trunk on row 4 through Metal2, because A's gate contact takes row 2 of
       the same lane.

The exact-geometry model first mirrored both inverters and moved the Y pin of
``gs_nand2rst_1`` from track 3 over rows 3 and 4 to track 1 over rows 4 and 5.
With signal straps over runs of contacts, ``gs_invhs_1`` has its output on
station 1 again and ``gs_nand2rst_1`` is unchanged. Each of these placements is
one of several of equal cost. The views of the three cells were rebuilt with
``make views`` after each change (runs of 2026-12-20). The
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
``runs/ci-times.csv``. With signal straps over runs of contacts, four
placements at a time on eight cores (2026-12-20) took 18.1 s for
``gs_nand2rst_1`` (17,603,706 steps), 22.9 s for ``gs_tmpnand3hs_1``
(19,320,164), 20.6 s for ``gs_tmpnor2_1`` (24,466,205), 67.3 s for
``gs_tmpaoi21ls_1`` (71,221,847), 143.6 s for ``gs_tmpnand3_1`` (180,442,182)
and 127.1 s for ``gs_tmpnor3_1`` (184,203,565), against 6.9, 14.9, 12.7, 20.6
and 40.4 s before, when the NOR3 was unsat. Each test cell has an ``rlimit`` of
twice its count. ``make template`` places the test cells four at a time, and
in ``make bench`` of 2026-12-20 on eight cores the build of every library and
test cell took 159.3 s, inside the 5-minute line for placing, drawing and
extracting every cell (``runs/ci-times.csv``). With two owners on the lanes
from 14, the NOR3, whose request has 14 columns, places B's gate contact beside
its gates instead of on one of them, at the same cost, in 88,767,649 steps,
and its ``rlimit`` follows. The other eight placements and their step counts
are unchanged (four placements at a time on eight cores, 2026-12-20).
Signoff's drc, lvs, lef, pex and abutment checks pass on the six placed test
cells. The AOI22 and NAND4 test cells stay unsat, after 370.6 s (328,686,748
steps) and 387.3 s (324,497,667 steps) in that run, and stand in
``signoff/pending``. Their requests hold 14 and 18 columns, so only lane 14 of
the AOI22 and lanes 14 to 18 of the NAND4 have an owner for each position. The
rows near a strap would be the same rows for a 0.16 um wire as for a pin, for
every strap of both requests. A trial model in which a signal strap keeps only
the contact on its trunk row placed the AOI22 in 13 columns. The
exact-geometry tests in ``bridge/tests`` cover features one nanometre inside and outside M1.b in both orders, a landing at
and under M1.d, a feature past the outline, and a strap and another net's pin
on one lane, on either side of its station, placed at M1.b and refused one
nanometre inside it.

``bridge/tests/test_join.py`` places written cells of several stages: a pair
of inverters in both orders, in which no gate pad comes within Gat.b of the
other stage's gates and no pad beside a gate stands on a stage's edge lane,
while the same inverter placed as a cell of its own puts its pad on lane 0,
70 nm from the gate that a stage on its left would have there. It also joins
a pair that shares its supplies, places the same request twice with the same
result apart from the times, names n0 as the net that cannot be joined past a
middle stage whose straps, pins and contacts fill every row of a lane, names
a stage that is unsat, and refuses malformed stages. The tests of
``src/place.rs`` check the stages of the AND2's request and the stage that
holds each gate contact of a joined placement. ``tests/test_stage_cells.py``
sizes and places the three test cells of several stages with ``geslice``, and
the latch is an expected failure there, as a listed miss.

The template test cells of several stages are ``gs_tmpbuf_1`` (two
inverters), ``gs_tmpand2_1`` (a NAND2 and an inverter) and ``gs_tmplatr_1`` (a
latch of a clock inverter, a NAND input stage, a clocked feedback stage with a
transmission gate and a reset device, and a forward inverter). Built alone
with ``geslice build`` on 2026-12-21, the AND2's NAND placed in 2.5 s
(3,613,797 steps), its inverter in 1.4 s (1,714,170) and the joining in 0.1 s
(68,865). ``signoff run signoff/template.toml --only
drc,lvs,lef,pex,abutment`` passes on it and the eight other test cells
(2026-12-21). The buffer was first refused, because the estimator sized its
first stage under the 300 nm that a finger needs for a contact. The stages'
least width is now that finger, and built alone on 2026-12-21 the buffer
placed and joined in 7.0 s in five sites and passed the same five checks, as
did the AND2 again. The latch is not placed. With the feedback stage at the
least contacted finger and its reset device at 0.50 um, ``geslice build``
ran for 141.1 s on 2026-12-21 and the joining model was unsat, with CLK_B,
D_B, Q and Q_B not connected. It stands in ``signoff/pending``.
In ``make library template`` of 2026-12-21 (four placements at a time, run
with nice on eight cores), the library cells and the one-stage test cells
gave the same placements and GDS files as the sources before stages were
placed. The library cells, ``gs_tmplinv_1`` and ``gs_tmpnand3hs_1`` were
compared with the previous build of 2026-12-21, and the NOR2,
AOI21 LO-skew, NAND3, NOR3, NOR3 LO-skew and OAI21 HI-skew test cells with a
build of the same day by the sources before the stages.

The tests of ``src/place.rs`` fit seven columns in nine sites, which leaves
exactly pSD.c from the last pMOS diffusion to the pSD, and eight in eleven,
because ten would leave 0.15 um. Those of ``src/draw.rs`` leave a strap at a
corner overlap of 96 nm by 128 nm with its landing (0.160 um across) and run it
in at one nanometre less, and those of ``src/place.rs`` accept and refuse the
same two overlaps in both orders. In the build of 2026-12-21 (two placements at
a time on eight cores), with eleven sites for eight columns, the NOR3 LO-skew
placed in 78,625,884 steps and the OAI21 HI-skew in 250,526,073. Every test
cell request of eight or more columns changed with that entry.
``gs_tmpnand3hs_1`` kept its placement in 19,629,665 steps, and
``gs_tmpnor2_1`` (23,464,196 steps), ``gs_tmpaoi21ls_1`` (72,782,309),
``gs_tmpnand3_1`` (191,139,197) and ``gs_tmpnor3_1`` (113,268,406) returned
other placements of the same cost in every objective term. The ``rlimit`` of
each of these seven test cells is twice its count in that build, rounded up to
a multiple of 5,000,000, and each placed the same with it. The requests of the
library cells hold fewer than eight columns and are unchanged, and so are their
GDS files. Signoff's drc, lvs, lef, pex and abutment checks pass on the eight
placed test cells (run of 2026-12-21).

In the last ``make bench`` of 2026-12-21 on eight cores, which places one cell
at a time after the build, the build of every library and test cell took
208.5 s, inside the 8-minute line for placing, drawing and extracting (a run on
four cores was not made). The trim stage ``gs_dcotrim_1`` placed in 3.9 s, the
AOI22 and NAND4 stayed unsat after 162.3 s and 235.1 s, the latch's joining was
unsat after 77.3 s and the flip-flop's stage ``master_hold`` after 71.8 s
(``runs/ci-times.csv``).
