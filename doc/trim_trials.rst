Trim stage sizing trials
========================

``gs_dcotrim_1`` is a delay stage of the DCO that computes Y = !A. Its
inverter is the estimator's unskewed stage, an nMOS of 0.63 um and a pMOS of
1.24 um. An nMOS switch, whose gate is TRIM, joins Y to the internal net C,
and C carries a MOS load. The specification row ``trim_step``
(``trim.step_pct``, min 0.5 and max 2.0) bounds the step at every corner. The
step is the period of a 7-stage ring of the cell with the TRIM of one stage at 1
over the period with every TRIM at 0, minus 1, in percent.

The layout limits the choice. The cell is 2.88 um wide, which holds four gate
columns, and the inverter and the switch take one column each. Every gate is
0.13 um long with one finger per column. A drawn finger is at least 0.30 um
wide, because its diffusion must hold a contact (Cnt.a with Cnt.c on both
sides), and at most 0.96 um for an nMOS and 1.24 um for a pMOS. The trials
also ran narrower devices down to Act.a (0.15 um). An nMOS load needs a
diffusion break next to the source of the switch, so it has one finger. A pMOS
load can have two.

Trials
------

Each trial runs ``benches/trim.sp`` on the schematic of
``tests/cases/trim_trials.sp``, whose widths are parameters, with the kit's
``mos_tt``, ``mos_ss`` or ``mos_ff`` models at the supply and temperature of
the corner. An ``nMOS`` load has its gate on C and its drain, source and bulk
on VSS. A ``pMOS`` load has its gate on C and its drain, source and bulk on VDD.
Trials marked ``both`` carry an nMOS and a pMOS load on one gate column of C,
which crosses both rows. The nMOS is inverted while C is high and the pMOS
while C is low, so the load holds over the whole swing of C. Trials marked
``none`` have no load device, and the channel of the switch and its source
diffusion are the load, so C needs no wire.

Extraction adds wiring capacitance at Y and C, and some trials stand in for it
with capacitors from Y and C to VSS. The extracted ``gs_nand2rst_1``, which has
three columns, holds 0.86 fF of wiring on Y and 0.45 fF on its internal net,
so 0.75 fF on Y and 0.5 fF on C are taken as the expected case, and 0.5 / 0.25
fF and 1 / 0.75 fF bound it.

The table was made with ngspice-45 on 2026-12-20 by

.. code-block:: sh

   python3 tests/trim_trials.py

which needs ``PDK_ROOT`` and runs each trial and corner in its own folder with
the kit's ``.spiceinit`` and one ngspice thread, four at a time. The margins
are the smallest step of the three corners less 0.5 and 2.0 less the largest,
in percentage points. The last column gives the period of the ring with every
TRIM at 0 at ``typ_1p20V_27C`` and ``slow_1p08V_125C``. No trial failed to
simulate.

   =====  ====  ===========  ==============  ================  =================  ============  =============  =============  =======================  ======================
   trial  load  switch (um)  nMOS load (um)  pMOS load (um)    wiring Y / C (fF)  step typ (%)  step slow (%)  step fast (%)  margin to min / max (%)  period typ / slow (ps)
   =====  ====  ===========  ==============  ================  =================  ============  =============  =============  =======================  ======================
   1      nMOS  0.15         0.96            none              0 / 0              1.591         1.422          1.723          0.92 / 0.28              388.8 / 619.7
   2      nMOS  0.15         0.15            none              0 / 0              0.666         0.599          0.748          0.10 / 1.25              388.8 / 619.7
   3      nMOS  0.15         0.30            none              0 / 0              0.884         0.791          0.993          0.29 / 1.01              388.8 / 619.7
   4      nMOS  0.15         0.50            none              0 / 0              1.137         1.015          1.267          0.52 / 0.73              388.8 / 619.7
   5      nMOS  0.15         0.70            none              0 / 0              1.354         1.209          1.491          0.71 / 0.51              388.8 / 619.7
   6      nMOS  0.30         0.30            none              0 / 0              1.149         1.063          1.253          0.56 / 0.75              397.7 / 635.0
   7      nMOS  0.30         0.50            none              0 / 0              1.388         1.282          1.505          0.78 / 0.49              397.7 / 635.0
   8      nMOS  0.30         0.96            none              0 / 0              1.835         1.696          1.955          1.20 / 0.05              397.7 / 635.0
   9      nMOS  0.50         0.50            none              0 / 0              1.848         1.729          1.992          1.23 / 0.01              409.6 / 655.3
   10     nMOS  0.50         0.96            none              0 / 0              2.379         2.227          2.542          1.73 / -0.54             409.6 / 655.3
   11     pMOS  0.15         none            0.15              0 / 0              0.667         0.606          0.730          0.11 / 1.27              388.8 / 619.7
   12     pMOS  0.15         none            0.31              0 / 0              0.935         0.844          1.022          0.34 / 0.98              388.8 / 619.7
   13     pMOS  0.15         none            0.62              0 / 0              1.367         1.227          1.471          0.73 / 0.53              388.8 / 619.7
   14     pMOS  0.15         none            1.24              0 / 0              1.967         1.761          2.055          1.26 / -0.06             388.8 / 619.7
   15     pMOS  0.15         none            2.48 (2 fingers)  0 / 0              2.563         2.298          2.584          1.80 / -0.58             388.8 / 619.7
   16     pMOS  0.30         none            0.62              0 / 0              1.611         1.491          1.705          0.99 / 0.29              397.7 / 635.0
   17     pMOS  0.30         none            1.24              0 / 0              2.226         2.056          2.308          1.56 / -0.31             397.7 / 635.0
   18     pMOS  0.30         none            2.48 (2 fingers)  0 / 0              2.916         2.681          2.956          2.18 / -0.96             397.7 / 635.0
   19     none  0.15         none            none              0 / 0              0.399         0.369          0.435          -0.13 / 1.56             388.8 / 619.7
   20     none  0.30         none            none              0 / 0              0.709         0.664          0.764          0.16 / 1.24              397.7 / 635.0
   21     none  0.50         none            none              0 / 0              1.129         1.066          1.209          0.57 / 0.79              409.6 / 655.3
   22     none  0.96         none            none              0 / 0              2.026         1.921          2.161          1.42 / -0.16             437.0 / 701.9
   23     both  0.15         0.50            1.24              0 / 0              2.237         2.006          2.303          1.51 / -0.30             388.8 / 619.7
   24     both  0.15         0.96            2.48 (2 fingers)  0 / 0              2.802         2.530          2.739          2.03 / -0.80             388.8 / 619.7
   25     nMOS  0.15         0.30            none              1 / 0              0.767         0.685          0.868          0.19 / 1.13              455.6 / 728.9
   26     nMOS  0.15         0.30            none              0 / 1              1.648         1.503          1.735          1.00 / 0.27              388.8 / 619.7
   27     nMOS  0.15         0.30            none              1 / 1              1.466         1.338          1.559          0.84 / 0.44              455.6 / 728.9
   28     nMOS  0.15         0.50            none              1 / 0              0.995         0.886          1.118          0.39 / 0.88              455.6 / 728.9
   29     nMOS  0.15         0.50            none              0 / 1              1.800         1.635          1.886          1.14 / 0.11              388.8 / 619.7
   30     nMOS  0.15         0.50            none              1 / 1              1.613         1.465          1.709          0.97 / 0.29              455.6 / 728.9
   31     nMOS  0.30         0.30            none              1 / 0              1.001         0.924          1.099          0.42 / 0.90              464.5 / 744.1
   32     nMOS  0.30         0.30            none              0 / 1              1.892         1.779          1.966          1.28 / 0.03              397.7 / 635.0
   33     nMOS  0.30         0.30            none              1 / 1              1.681         1.581          1.761          1.08 / 0.24              464.5 / 744.1
   34     pMOS  0.15         none            0.31              1 / 0              0.810         0.731          0.891          0.23 / 1.11              455.6 / 728.9
   35     pMOS  0.15         none            0.31              0 / 1              1.691         1.542          1.767          1.04 / 0.23              388.8 / 619.7
   36     pMOS  0.15         none            0.31              1 / 1              1.505         1.374          1.586          0.87 / 0.41              455.6 / 728.9
   37     nMOS  0.15         0.15            none              0.75 / 0.5         1.031         0.943          1.119          0.44 / 0.88              438.9 / 701.7
   38     nMOS  0.15         0.30            none              0.75 / 0.5         1.188         1.080          1.290          0.58 / 0.71              438.9 / 701.7
   39     pMOS  0.15         none            0.15              0.75 / 0.5         1.036         0.951          1.111          0.45 / 0.89              438.9 / 701.7
   40     pMOS  0.15         none            0.31              0.75 / 0.5         1.231         1.122          1.318          0.62 / 0.68              438.9 / 701.7
   41     none  0.30         none            none              0.75 / 0           0.633         0.592          0.684          0.09 / 1.32              447.8 / 716.8
   42     none  0.50         none            none              0.75 / 0           1.011         0.954          1.086          0.45 / 0.91              459.7 / 737.1
   43     nMOS  0.15         0.30            none              0.5 / 0.25         1.035         0.936          1.140          0.44 / 0.86              422.2 / 674.4
   44     nMOS  0.15         0.30            none              1 / 0.75           1.317         1.200          1.416          0.70 / 0.58              455.6 / 728.9
   45     pMOS  0.15         none            0.31              0.5 / 0.25         1.081         0.982          1.168          0.48 / 0.83              422.2 / 674.4
   46     pMOS  0.15         none            0.31              1 / 0.75           1.358         1.239          1.443          0.74 / 0.56              455.6 / 728.9
   47     nMOS  0.15         0.22            none              0 / 0              0.771         0.692          0.867          0.19 / 1.13              388.8 / 619.7
   48     nMOS  0.15         0.22            none              0.75 / 0.5         1.106         1.009          1.202          0.51 / 0.80              438.9 / 701.7
   49     nMOS  0.15         0.22            none              0.5 / 0.25         0.941         0.853          1.036          0.35 / 0.96              422.2 / 674.4
   50     nMOS  0.15         0.22            none              1 / 0.75           1.246         1.138          1.339          0.64 / 0.66              455.6 / 728.9
   =====  ====  ===========  ==============  ================  =================  ============  =============  =============  =======================  ======================

The step grows with the width of the load and of the switch. The slow corner
gives the smallest step in every trial. The fast corner gives the largest in
every trial but trial 24, the widest load of the form ``both``, where the fast
step falls below the typical one. The fast step is 1.08 to 1.27 times the slow
one, and the ratio falls as the load grows. A wider switch also puts more drain
on Y and slows the ring with every TRIM at 0, by 2.3 % at 0.30 um, 5.3 % at 0.50 um and
12.4 % at 0.96 um.

Wiring moves the step more than the width of a small load does. With a switch
of 0.15 um and an nMOS load of 0.30 um, 1 fF on C raises the step at
``typ_1p20V_27C`` from 0.884 % to 1.648 %, while 1 fF on Y slows every stage
(389 ps to 456 ps) and lowers the step to 0.767 %. Widening that load from
0.15 um to 0.30 um raises the step by only 0.22 points. The design is therefore
chosen at the expected wiring and checked at both bounds.

Choice
------

The trials favour a switch of 0.15 um and an nMOS load of 0.22 um, which read
1.106 %, 1.009 % and 1.202 % at ``typ_1p20V_27C``, ``slow_1p08V_125C`` and
``fast_1p32V_m40C`` at the expected wiring. Neither width holds a contact, so
the drawn cell takes the narrowest contacted switch, 0.30 um, and the load was
set on the rc-extracted cell with the trim bench (``signoff sim
signoff/geslice.toml trim --corner CORNER``, 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Switch / nMOS load (um)
     - typ_1p20V_27C
     - slow_1p08V_125C
     - fast_1p32V_m40C
   * - 0.30 / 0.30
     - 0.925 %
     - 0.839 %
     - 1.017 %
   * - 0.30 / 0.50
     - 1.089 %
     - 0.988 %
     - 1.192 %

The cell takes the switch of 0.30 um and the nMOS load of 0.50 um, a margin of
0.49 points to the minimum and 0.81 points to the maximum. With every TRIM at 0
the extracted ring runs at 408.6 ps, 661.8 ps and 265.5 ps. The extracted
step lies below the schematic trial of the same switch and a 0.30 um load
(trial 6, 1.149 % at ``typ_1p20V_27C``), because the drawn Y is a trunk across
all four columns, whose wiring slows every stage.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Device
     - Width
     - Fingers
     - Connects
   * - nMOS A
     - 0.63 um
     - 1
     - Y to VSS
   * - pMOS A
     - 1.24 um
     - 1
     - Y to VDD
   * - nMOS switch ``MS``, gate TRIM
     - 0.30 um
     - 1
     - Y to C
   * - nMOS load ``ML``, gate C
     - 0.50 um
     - 1
     - drain, source and bulk to VSS

The switch is kept at the least width that the layout allows, because a wider
one slows the ring with every TRIM at 0 and lets more of the wiring on C into
the step. The nMOS load sits in the row of the switch, so C is a short wire
from the source of the switch to the next gate column, whereas a pMOS load
would take C across to the other row. The pMOS load of 0.15 um reads within
0.01 points of the nMOS load of the same width at the expected wiring. The form
with no load reaches 1.011 % at a switch of 0.50 um with the least spread
between corners, but it slows the ring with every TRIM at 0 by 4.7 % at the
expected wiring.

Check of the bench
------------------

``tests/test_trim_figures.py`` runs the trim bench and the chain deck
``tests/cases/trim_edges.sp`` at ``typ_1p20V_27C`` on
``build/extracted/gs_dcotrim_1.spice``, and fails while that file is missing.
In the chain every stage of the ring has the input edge and the load that it
has in the ring, and the sum of the seven stages' rise and fall delays predicts
each ring's period. The two must agree within 10 %. On the rc-extracted cell
the test was run on 2026-12-20 by

.. code-block:: sh

   cd tests
   python3 -m pytest -q -s test_trim_figures.py

and it read:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Bench
     - Chain
     - Unit
   * - Period, every TRIM at 0
     - 408.55
     - 408.40
     - ps
   * - Period, one TRIM at 1
     - 413.00
     - 412.85
     - ps
   * - Step
     - 1.089
     - 1.091
     - %

The trimmed stage's own rise plus fall delay grows by 2.00 ps, and the ring's
period by 4.45 ps, because the next stage is driven by the slower rising edge.
A bench that measured half a period would miss the chain by a factor of two. On the schematic of the trial design (switch 0.15 um,
load 0.22 um) the same test read 388.76 and 391.76 ps on the bench against
388.62 and 391.60 ps in the chain.
