NAND sizing trials
==================

``gs_nand2rst_1`` computes Y = !(A & RESET_B). Its nMOS stack holds A next to
the output and RESET_B next to VSS, and its two pMOS are in parallel. The
estimator sizes the stack with ``--asym A=a``: the nMOS of A is a times the
unit nMOS of 0.6336 um and that of RESET_B is a/(a - 1) times it, which keeps
the series resistance of a unit NAND2. Both pMOS are one full finger of
1.24 um. The notes' proportion of 1:3 is ``A=4/3``.

Two rows of the specification bound the cell at every corner:
``nand_fast_input`` (``nand.fast_ratio``, max 1.0) and ``nand_cap_ratio``
(``nand.cap_ratio``, min 1.4). Design review finding R15 showed that the 1:3
proportion misses ``nand_fast_input`` at ``fast_1p32V_m40C``, so the cell is
sized against schematic trials at all three corners before it is drawn.

Trials
------

Each trial runs ``benches/nand.sp`` on the schematic of
``tests/cases/nand_trials.sp``, whose widths are parameters, with the kit's
``mos_tt``, ``mos_ss`` or ``mos_ff`` models at the supply and temperature of
the corner. The nMOS widths come from ``geslice elmore`` on the cell's 10 nm
step. Some trials replace a pMOS width. A device wider than one finger of its
gate band (0.96 um nMOS, 1.24 um pMOS) is split into equal fingers (``ng``),
as a drawn cell must split it.

The table was made with ngspice-45 by

.. code-block:: sh

   cargo build --release --locked
   python3 tests/nand_trials.py

which needs ``PDK_ROOT`` and runs each trial and corner in its own folder with
the kit's ``.spiceinit`` and one ngspice thread. The margin of
``nand_fast_input`` is 1.0 less the largest ``fast_ratio`` of the three
corners, and that of ``nand_cap_ratio`` is the smallest ``cap_ratio`` over
1.4, less 1, both in percent. The last two columns give the delays of the
output at ``slow_1p08V_125C`` when A rises last (falling Y) and when A falls
(rising Y).

   ====  =====================  =====================  ==============  ===============  ===============  =============  ==============  ==============  =====================  =========================  ==========================
   asym  nMOS A / RESET_B (um)  pMOS A / RESET_B (um)  fast_ratio typ  fast_ratio slow  fast_ratio fast  cap_ratio typ  cap_ratio slow  cap_ratio fast  margin fast / cap (%)  Y fall, A last, slow (ps)  Y rise, A falls, slow (ps)
   ====  =====================  =====================  ==============  ===============  ===============  =============  ==============  ==============  =====================  =========================  ==========================
   4/3   0.84 / 2.53            1.24 / 1.24            0.944           0.894            1.033            1.606          1.585           1.628           -3.3 / 13.2            41.1                       39.4
   7/5   0.89 / 2.22            1.24 / 1.24            0.926           0.882            1.003            1.441          1.422           1.459           -0.3 / 1.6             40.9                       39.8
   10/7  0.91 / 2.11            1.24 / 1.24            0.919           0.877            0.991            1.382          1.365           1.399           0.9 / -2.5             40.9                       40.0
   3/2   0.95 / 1.90            1.24 / 1.24            0.915           0.878            0.979            1.308          1.295           1.321           2.1 / -7.5             40.7                       40.2
   8/5   1.01 / 1.69            1.24 / 1.24            0.897           0.865            0.948            1.264          1.257           1.271           5.2 / -10.2            40.9                       39.1
   4/3   0.84 / 2.53            0.62 / 1.24            0.913           0.853            0.997            2.221          2.192           2.250           0.3 / 56.6             37.3                       57.2
   7/5   0.89 / 2.22            0.84 / 1.24            0.906           0.857            0.981            1.744          1.722           1.765           1.9 / 23.0             38.6                       48.3
   7/5   0.89 / 2.22            0.62 / 1.24            0.895           0.841            0.967            1.972          1.948           1.996           3.3 / 39.1             37.2                       57.9
   3/2   0.95 / 1.90            0.84 / 1.24            0.896           0.853            0.956            1.573          1.558           1.589           4.4 / 11.3             38.4                       48.9
   3/2   0.95 / 1.90            0.62 / 1.24            0.885           0.838            0.943            1.771          1.754           1.788           5.7 / 25.3             37.1                       58.8
   7/5   0.89 / 2.22            1.24 / 2.48            0.895           0.847            0.970            1.888          1.865           1.910           3.0 / 33.2             42.9                       41.5
   3/2   0.95 / 1.90            1.24 / 1.86            0.901           0.860            0.965            1.501          1.485           1.518           3.5 / 6.1              41.1                       40.6
   3/2   0.95 / 1.90            1.24 / 2.48            0.885           0.844            0.949            1.742          1.725           1.759           5.1 / 23.2             42.7                       42.0
   3/2   0.95 / 1.90            0.84 / 2.48            0.867           0.820            0.929            2.095          2.075           2.115           7.1 / 48.2             40.4                       51.5
   8/5   1.01 / 1.69            1.24 / 1.86            0.883           0.848            0.934            1.464          1.455           1.474           6.6 / 3.9              41.3                       39.5
   8/5   1.01 / 1.69            1.24 / 2.48            0.868           0.832            0.921            1.713          1.704           1.722           7.9 / 21.7             42.9                       40.8
   5/3   1.06 / 1.58            1.24 / 2.48            0.858           0.825            0.906            1.630          1.621           1.638           9.4 / 15.8             42.9                       41.1
   ====  =====================  =====================  ==============  ===============  ===============  =============  ==============  ==============  =====================  =========================  ==========================

With both pMOS at the estimator's 1.24 um, no proportion meets both rows at
the fast corner. ``fast_ratio`` drops below 1.0 only from about ``A=10/7``
(0.991), where ``cap_ratio`` is already 1.365 at the slow corner, and ``A=7/5``
reads 1.003 with ``cap_ratio`` 1.422. The fast corner gives the largest
``fast_ratio`` in every trial, while ``cap_ratio`` moves by less than 3 %
between corners.

Both pMOS also set ``fast_ratio``. The pMOS of the input that arrives last
is still on during the input ramp and fights the stack. A narrower pMOS on A
therefore lowers ``fast_ratio`` and raises ``cap_ratio``, but slows the rising
output after A falls by 21 to 46 % (48.9 and 58.8 ps against 40.2 ps for
``A=3/2``). A wider pMOS on RESET_B lowers ``fast_ratio`` and raises
``cap_ratio`` as well, and costs about 2 ps on either edge of A.

Choice
------

The cell takes ``--asym A=3/2`` with the pMOS of RESET_B widened to two full
fingers.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Device
     - Width
     - Fingers
     - Connects
   * - nMOS A
     - 0.95 um
     - 1
     - Y to n1
   * - nMOS RESET_B
     - 1.90 um
     - 2
     - n1 to VSS
   * - pMOS A
     - 1.24 um
     - 1
     - Y to VDD
   * - pMOS RESET_B
     - 2.48 um
     - 2
     - Y to VDD

It reads ``fast_ratio`` 0.885, 0.844 and 0.949 and ``cap_ratio`` 1.742, 1.725
and 1.759 at ``typ_1p20V_27C``, ``slow_1p08V_125C`` and ``fast_1p32V_m40C``, a
margin of 5.1 % on ``nand_fast_input`` and 23.2 % on ``nand_cap_ratio``. At the
slow corner both edges of A stay within 2 ps of those of the estimator's
sizes. Capacitors of 0.3 fF and 0.6 fF added on each output, in place of
wiring, moved ``fast_ratio`` at the fast corner to 0.952 and 0.954.

``A=3/2`` is the largest proportion whose nMOS of A fits one finger of the
0.96 um band. Each of three poly columns can then carry one nMOS finger of
0.95 um and one pMOS finger of 1.24 um. ``A=8/5`` and ``A=5/3`` read more
margin on ``nand_fast_input`` (7.9 and 9.4 %), but they split A into two
fingers, add a poly column and raise the input capacitance of A, the input
that the cell favours. The margin keeps growing toward equal nMOS widths, so
it does not choose the proportion by itself. A narrower pMOS on A was not
taken, because it slows the rising output of the fast input.

The estimator sizes both pMOS at 1.24 um, so the wider pMOS of RESET_B is a
size of the cell and not of ``--asym``. The cell source states it in a
``[[widen]]`` entry with its reason, and ``geslice size`` applies it after the
estimator, so the generated schematic carries the chosen sizes.
