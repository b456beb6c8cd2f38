Flip-flop schematic trials
==========================

``gs_dfrq_1`` is a D flip-flop on the rising edge of CLK with an asynchronous
active-low reset (ports D, CLK, RESET_B and Q). Its nearest kit cell is
``sg13g2_dfrbpq_1``, which has 32 transistors and is 27 sites (12.96 um) wide.
The circuit and its sizes were chosen from schematic trials at the three
locked corners, run beside the kit's flip-flop, before the cell is placed.

Circuit
-------

The cell has 30 transistors in nine stages. A local inverter pair turns CLK
into the phases clkb and clkp. The input NAND gates D with RESET_B, and the
input inverter gives Dp = D & RESET_B. The master transmission gate passes Dp
to m while CLK is low. The master NAND drives mb = !(m & RESET_B), and the
master feedback, a clocked inverter from mb to m, holds m while CLK is high.
The slave transmission gate passes mb to s while CLK is high, the output
inverter drives Q = !s, and the slave feedback, a clocked inverter from Q to
s, holds s while CLK is low. On the rising clock Q follows D through the CLK
inverter, the clkb inverter, the slave gate and the output inverter.

While RESET_B is low, Db is high and Dp low. The RESET_B pMOS of the master
NAND (``MP_RM``) holds mb high, and its RESET_B nMOS opens the NAND's
pull-down. The slave's reset pMOS (``MP_RS``) holds s high, and a RESET_B nMOS
in series opens the slave feedback's pull-down. No clock gates either reset
pMOS, and no device that conducts during reset drives the opposite level, so
Q stays at 0 while the clock runs (design review finding R29). Both
transmission gates pass internal nets, and each of their devices can share a
column with a feedback device of the other kind on the same phase (see Layout
estimate).

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 10 28

   * - Device
     - Gate
     - Drain
     - Source
     - Bulk
     - Width (um)
     - Stage
   * - ``MN_CLKB``
     - CLK
     - clkb
     - VSS
     - VSS
     - 0.63
     - CLK inverter
   * - ``MP_CLKB``
     - CLK
     - clkb
     - VDD
     - VDD
     - 1.24
     - CLK inverter
   * - ``MN_CLKP``
     - clkb
     - clkp
     - VSS
     - VSS
     - 0.30
     - clkb inverter
   * - ``MP_CLKP``
     - clkb
     - clkp
     - VDD
     - VDD
     - 0.59
     - clkb inverter
   * - ``MN_D``
     - D
     - Db
     - n1
     - VSS
     - 0.45
     - input NAND, next to Db
   * - ``MN_RD``
     - RESET_B
     - n1
     - VSS
     - VSS
     - 0.45
     - input NAND
   * - ``MP_D``
     - D
     - Db
     - VDD
     - VDD
     - 0.62
     - input NAND
   * - ``MP_RD``
     - RESET_B
     - Db
     - VDD
     - VDD
     - 0.62
     - input NAND
   * - ``MN_DP``
     - Db
     - Dp
     - VSS
     - VSS
     - 0.63
     - input inverter
   * - ``MP_DP``
     - Db
     - Dp
     - VDD
     - VDD
     - 1.23
     - input inverter
   * - ``MN_TM``
     - clkb
     - Dp
     - m
     - VSS
     - 0.63
     - master gate, with the master feedback
   * - ``MP_TM``
     - clkp
     - Dp
     - m
     - VDD
     - 1.23
     - master gate, with the master feedback
   * - ``MN_M``
     - m
     - mb
     - n2
     - VSS
     - 0.96
     - master NAND, next to mb
   * - ``MN_RM``
     - RESET_B
     - n2
     - VSS
     - VSS
     - 0.96
     - master NAND
   * - ``MP_M``
     - m
     - mb
     - VDD
     - VDD
     - 1.24
     - master NAND
   * - ``MP_RM``
     - RESET_B
     - mb
     - VDD
     - VDD
     - 0.30
     - master NAND, the master's reset device
   * - ``MN_FM1``
     - clkp
     - m
     - f1
     - VSS
     - 0.30
     - master feedback, clock device
   * - ``MN_FM2``
     - mb
     - f1
     - VSS
     - VSS
     - 0.30
     - master feedback
   * - ``MP_FM1``
     - clkb
     - m
     - f2
     - VDD
     - 0.30
     - master feedback, clock device
   * - ``MP_FM2``
     - mb
     - f2
     - VDD
     - VDD
     - 0.30
     - master feedback
   * - ``MN_TS``
     - clkp
     - mb
     - s
     - VSS
     - 0.96
     - slave gate, with the slave feedback
   * - ``MP_TS``
     - clkb
     - mb
     - s
     - VDD
     - 1.24
     - slave gate, with the slave feedback
   * - ``MN_Q``
     - s
     - Q
     - VSS
     - VSS
     - 0.63
     - output inverter
   * - ``MP_Q``
     - s
     - Q
     - VDD
     - VDD
     - 1.24
     - output inverter
   * - ``MN_FS1``
     - clkb
     - s
     - g1
     - VSS
     - 0.30
     - slave feedback, clock device
   * - ``MN_FS2``
     - Q
     - g1
     - g2
     - VSS
     - 0.30
     - slave feedback
   * - ``MN_FS3``
     - RESET_B
     - g2
     - VSS
     - VSS
     - 0.30
     - slave feedback, in series in the pull-down only
   * - ``MP_FS1``
     - clkp
     - s
     - g3
     - VDD
     - 0.30
     - slave feedback, clock device
   * - ``MP_FS2``
     - Q
     - g3
     - VDD
     - VDD
     - 0.30
     - slave feedback
   * - ``MP_RS``
     - RESET_B
     - s
     - VDD
     - VDD
     - 0.30
     - slave feedback, the slave's reset device, no clock

Every device has a gate length of 0.13 um and one finger. The master is also
reset without ``MP_RM``, through the data path while CLK is low and through
the slave gate from ``MP_RS`` while CLK is high, but RESET_B then reaches Q
1.45 times slower with CLK high than with CLK low (see Check).

Two other circuits were tried. In the first (28 transistors, subcircuit
``dfrq_slave_m``), the input NAND drives the master gate directly, the master
has a plain inverter from m to mb and a clocked inverter from mb to m with
RESET_B in series and a reset pMOS on m, and the slave gate passes m. Only the
master's clocked inverter drives m while CLK is high, so the slave is driven
by a feedback device, and m, which holds the data, moves by up to 577 mV when
the slave gate opens, against 201 mV for the driven mb of the chosen
circuit. The second (30 transistors, ``dfrq_q_nand``)
follows the order of the kit's flip-flop with one output inverter. The slave
passes mb, and Q is driven from the slave's NAND output, a stage after s. The
chosen circuit puts the extra inversion before the master instead, so Q is one
inverter after s and the read node mb is always driven.

Trials
------

``tests/dfrq_trials.py`` writes a bench beside the netlist
``tests/cases/dfrq_trials.sp``, in which each circuit is a subcircuit whose
widths are parameters. The kit's flip-flop is its schematic from
``sg13g2_stdcell.spice`` of the kit, run in the same benches. Each bench runs
with the kit's ``mos_tt``, ``mos_ss`` or ``mos_ff`` models at the supply and
temperature of the corner, in a folder of its own with the kit's
``.spiceinit`` and one ngspice thread, two at a time. CLK, D and RESET_B are
straight ramps of 83.33 ps from rail to rail, which is 50 ps from 20 to 80 %,
the convention of the kit's Liberty. Delays, setup and hold are taken between
50 % points. Q drives four input capacitances of ``sg13g2_inv_1`` from the
kit's Liberty of each corner, 11.47 fF at ``typ_1p20V_27C`` (from the Liberty
at 25 C), 10.81 fF at ``slow_1p08V_125C`` and 12.23 fF at
``fast_1p32V_m40C``. Every transient has a largest time step of 2 ps.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Figures
   * - edges
     - Clock-to-Q of both Q edges, with D changing 800 ps before each edge.
       The capacitance of D as charge over swing, the mean of both D edges,
       with CLK high and with CLK low. The largest excursion of the node that
       the slave gate reads in the 450 ps after each capture edge.
   * - reset
     - Q is 1. RESET_B falls with CLK high in one instance and with CLK low
       in another, D stays high, and the clock runs for three more rising
       edges. RESET_B to Q, and the peak of Q from 50 ps before the first of
       those edges to the end.
   * - setup and hold
     - One ngspice run for each arc. A trial passes when clock-to-Q stays
       within 10 % of its relaxed value from the edges bench and Q holds its
       new state to the end of the trial (1.4 ns after the capture edge). The
       first trials check that the ends of the bracket (500 and -200 ps for
       setup, 400 and -400 ps for hold) pass and fail. The bisection then
       runs to the larger of 0.2 ps and 2 % of the value, in at most 14
       steps, and gives the passing end.
   * - feedback
     - At ``slow_1p08V_125C``, the clock devices of one latch's feedback are
       held on, as if the phases overlapped for a whole phase, and the
       feedback widths are multiplied by a factor. D changes while CLK is
       high, so the master is written as CLK falls and the slave as CLK
       rises. A latch is written when its node is within 10 % of its new
       rail at the end of each of three phases.

Setup is D's 50 % point before CLK's, and hold is D's after CLK's. The D edge
of an arc is the edge under test, so a hold trial with D rising captures 0
and Q falls.

The tables were made with ngspice-45 on 2026-12-21 by

.. code-block:: sh

   python3 tests/dfrq_trials.py

which needs ``PDK_ROOT`` and took about 10 minutes.

Path method
~~~~~~~~~~~

The clock-to-Q path of the rising Q edge has four stages: the CLK inverter,
the clkb inverter, the slave gate's nMOS on clkp in series with the two nMOS
of the master NAND, and the output inverter. The falling Q edge opens the
gate's pMOS on clkb, a stage earlier. The third stage is sized with its three
nMOS at one width, which gives g = 1.130 for clkp, and the pMOS of the gate
and of the NAND's m input at 2/3 m times that width, so both edges of s see
the same resistance. The other devices on clkb and clkp (the master gate and
both feedbacks) are fixed branch loads, and the load is four unit inverters
(11.35 fF). The constants are the fit at tt and 27 C.

At the best stage effort of 3.21 (for p_inv = 0.531):

.. code-block:: text

   =============================  =====  ========  =========  ============  ================
   stage, output                  g      Cin (fF)  Cout (fF)  stage effort  nMOS / pMOS (um)
   =============================  =====  ========  =========  ============  ================
   CLK inverter, clkb             1.000  1.55      4.96       3.21          0.35 / 0.68
   clkb inverter, clkp            1.000  1.31      4.19       3.21          0.29 / 0.57
   slave gate and master NAND, s  1.130  1.50      4.26       3.21          0.89 / 1.16
   output inverter, Q             1.000  3.54      11.35      3.21          0.79 / 1.55
   =============================  =====  ========  =========  ============  ================
   tau 7.36 ps, p_inv 0.531, best stage effort 3.21, f 3.21, G 1.130, B 12.77, H 7.34, F 105.9

With CLK on a unit inverter (2.84 fF):

.. code-block:: text

   =============================  =====  ========  =========  ============  ================
   stage, output                  g      Cin (fF)  Cout (fF)  stage effort  nMOS / pMOS (um)
   =============================  =====  ========  =========  ============  ================
   CLK inverter, clkb             1.000  2.84      6.90       2.43          0.63 / 1.24
   clkb inverter, clkp            1.000  2.14      5.19       2.43          0.48 / 0.93
   slave gate and master NAND, s  1.130  2.51      5.39       2.43          1.49 / 1.94
   output inverter, Q             1.000  4.67      11.35      2.43          1.04 / 2.04
   =============================  =====  ========  =========  ============  ================
   tau 7.36 ps, p_inv 0.531, best stage effort 3.21, f 2.43, G 1.130, B 7.73, H 4.00, F 34.9

The data path from D to m has two stages. The input NAND has the series
resistance of a unit NAND2 scaled to 1.4 fF on D, about the D capacitance of
``sg13g2_dfrbpq_1`` in the kit's typical Liberty (1.42 fF). The input inverter
drives m through the master gate, whose devices take the inverter's widths,
so the pair has twice an inverter's resistance (g = 2). Its load is the m
input of the master NAND and the drains of the master feedback (3.89 fF).

.. code-block:: text

   =================================  =====  ========  =========  ============  ================
   stage, output                      g      Cin (fF)  Cout (fF)  stage effort  nMOS / pMOS (um)
   =================================  =====  ========  =========  ============  ================
   input NAND, Db                     1.377  1.40      2.81       2.76          0.45 / 0.44
   input inverter and master gate, m  2.000  2.81      3.89       2.76          0.63 / 1.23
   =================================  =====  ========  =========  ============  ================
   F 7.64, f 2.76

Widths are rounded to 10 nm, and an nMOS under the contacted 0.30 um is raised
to it with its pMOS in proportion.

Sizing trials
~~~~~~~~~~~~~

Trial C3 is the chosen circuit as the netlist gives it. The other trials of
``gs_dfrq_1`` change the widths listed. C1 and C2 take the two path tables
above.

.. code-block:: text

   =====  ===============  ===========  =======================================================================================================================
   trial  subcircuit       transistors  widths that differ from the subcircuit (um)
   =====  ===============  ===========  =======================================================================================================================
   kit    sg13g2_dfrbpq_1  32           none
   A1     dfrq_slave_m     28           none
   A2     dfrq_slave_m     28           wnfm 0.96, wpfm 1.24
   B1     dfrq_q_nand      30           none
   C1     gs_dfrq_1        30           wnck1 0.35, wnck2 0.30, wnm 0.89, wnq 0.79, wnrm 0.89, wnts 0.89, wpck1 0.68, wpck2 0.59, wpm 1.16, wpq 1.55, wpts 1.16
   C2     gs_dfrq_1        30           wnck1 0.63, wnck2 0.48, wnm 1.49, wnq 1.04, wnrm 1.49, wnts 1.49, wpck1 1.24, wpck2 0.93, wpm 1.94, wpq 2.04, wpts 1.94
   C3     gs_dfrq_1        30           none
   C4     gs_dfrq_1        30           wnck1 0.34, wpck1 0.66
   C5     gs_dfrq_1        30           wnq 0.80, wpq 1.56
   C6     gs_dfrq_1        30           wnm 0.63, wnrm 0.63, wnts 0.63, wpm 0.83, wpts 0.83
   C7     gs_dfrq_1        30           wpd 0.44, wprd 0.44
   C8     gs_dfrq_1        30           wndp 0.42, wntm 0.42, wpd 0.44, wpdp 0.82, wprd 0.44, wptm 0.82
   C9     gs_dfrq_1        30           wndp 0.30, wntm 0.30, wpd 0.44, wpdp 0.59, wprd 0.44, wptm 0.59
   =====  ===============  ===========  =======================================================================================================================

The read node is m in ``dfrq_slave_m``, mb in the other two circuits and net4
in the kit's flip-flop. Q in reset is the largest peak of the reset bench over
the corners, in percent of the swing.

.. code-block:: text

   =====  =======================  =============  =============  ============================  ===============  ====================  ==============
   trial  Q rise / fall, typ (ps)  slow (ps)      fast (ps)      mean, typ / slow / fast (ps)  D cap, typ (fF)  read node moves (mV)  Q in reset (%)
   =====  =======================  =============  =============  ============================  ===============  ====================  ==============
   kit    192.1 / 182.7            289.5 / 279.1  132.8 / 129.0  187.4 / 284.3 / 130.9         1.73             209                   0.06
   A1     268.1 / 214.8            425.8 / 341.0  182.4 / 143.9  241.5 / 383.4 / 163.1         2.17             577                   0.49
   A2     208.2 / 173.7            319.3 / 267.1  144.6 / 121.0  190.9 / 293.2 / 132.8         2.17             456                   0.43
   B1     185.0 / 204.5            278.8 / 315.7  130.0 / 143.1  194.8 / 297.3 / 136.5         2.17             177                   0.04
   C1     183.9 / 169.4            281.0 / 256.8  128.8 / 119.2  176.6 / 268.9 / 124.0         2.16             213                   0.25
   C2     150.9 / 139.1            227.1 / 208.5  107.2 / 99.1   145.0 / 217.8 / 103.2         2.16             209                   0.33
   C3     171.3 / 153.5            258.2 / 230.8  120.4 / 108.7  162.4 / 244.5 / 114.6         2.16             201                   0.40
   C4     189.0 / 172.9            288.6 / 263.6  132.1 / 121.6  180.9 / 276.1 / 126.8         2.16             200                   0.26
   C5     166.4 / 148.8            250.8 / 222.5  117.1 / 105.5  157.6 / 236.6 / 111.3         2.16             208                   0.38
   C6     179.0 / 168.6            271.5 / 254.0  125.8 / 118.1  173.8 / 262.7 / 122.0         2.16             235                   0.38
   C7     171.3 / 153.5            258.2 / 230.7  120.4 / 108.7  162.4 / 244.4 / 114.6         1.83             201                   0.40
   C8     166.2 / 152.0            250.3 / 228.4  117.0 / 107.5  159.1 / 239.3 / 112.3         1.83             211                   0.42
   C9     163.3 / 151.2            245.9 / 227.2  115.2 / 106.9  157.3 / 236.5 / 111.0         1.83             217                   0.43
   =====  =======================  =============  =============  ============================  ===============  ====================  ==============

The first circuit misses the kit's clock-to-Q at every corner with its
feedback at 0.30 um (A1, 241.5 against 187.4 ps at typ). With the clocked
inverter widened to 0.96 / 1.24 um it is still 3.5 ps slower at typ (A2), and
m still moves by 456 mV. The kit's order (B1) is also slower than the kit, by
a stage between s and Q. Every trial of the chosen circuit is faster than the
kit at every corner. The path method with CLK on a unit inverter (C2) is the
fastest, 145.0 ps at typ, but seven of its devices take two fingers.

Setup and hold
~~~~~~~~~~~~~~

.. code-block:: text

   =====  ===============  ==============================  =========  =========================  ========================  ==========================
   trial  corner           clock-to-Q, Q rise / fall (ps)  mean (ps)  setup, D rise / fall (ps)  hold, D rise / fall (ps)  D cap, CLK high / low (fF)
   =====  ===============  ==============================  =========  =========================  ========================  ==========================
   kit    typ_1p20V_27C    192.1 / 182.7                   187.4      118.6 / 115.8              -53.1 / -25.4             1.71 / 1.73
   kit    slow_1p08V_125C  289.5 / 279.1                   284.3      204.7 / 191.0              -79.7 / -33.6             1.62 / 1.62
   kit    fast_1p32V_m40C  132.8 / 129.0                   130.9      78.9 / 69.3                -40.6 / -18.0             1.82 / 1.82
   C3     typ_1p20V_27C    171.3 / 153.5                   162.4      99.4 / 121.3               -50.0 / -69.5             2.16 / 2.16
   C3     slow_1p08V_125C  258.2 / 230.8                   244.5      166.4 / 193.8              -81.2 / -89.1             2.05 / 2.05
   C3     fast_1p32V_m40C  120.4 / 108.7                   114.6      65.2 / 80.3                -34.0 / -46.9             2.28 / 2.28
   C7     typ_1p20V_27C    171.3 / 153.5                   162.4      95.3 / 135.0               -46.1 / -82.8             1.83 / 1.83
   C7     slow_1p08V_125C  258.2 / 230.7                   244.4      158.2 / 218.4              -75.0 / -110.9            1.73 / 1.73
   C7     fast_1p32V_m40C  120.4 / 108.7                   114.6      62.5 / 89.8                -31.6 / -55.5             1.93 / 1.93
   C8     typ_1p20V_27C    166.2 / 152.0                   159.1      104.9 / 141.8              -42.2 / -82.8             1.83 / 1.83
   C8     slow_1p08V_125C  250.3 / 228.4                   239.3      174.6 / 234.8              -67.2 / -125.0            1.73 / 1.73
   C8     fast_1p32V_m40C  117.0 / 107.5                   112.3      68.0 / 93.9                -29.7 / -57.0             1.93 / 1.93
   C9     typ_1p20V_27C    163.3 / 151.2                   157.3      121.3 / 155.5              -42.2 / -84.4             1.83 / 1.83
   C9     slow_1p08V_125C  245.9 / 227.2                   236.5      202.0 / 259.4              -65.6 / -128.1            1.73 / 1.73
   C9     fast_1p32V_m40C  115.2 / 106.9                   111.0      76.2 / 102.1               -29.7 / -58.6             1.93 / 1.93
   =====  ===============  ==============================  =========  =========================  ========================  ==========================

Every hold of ``gs_dfrq_1`` is negative, because D passes the input NAND and
inverter before it reaches the master gate, and the gate closes one or two
inverter delays after CLK. The setup with D falling depends on the pull-up of
the input NAND. Its pMOS at 0.62 um (C3) instead of the 0.44 um of the path
method (C7) shortens that setup by 13.7 ps at typ and 24.6 ps at slow, and
raises the D capacitance from 1.83 to 2.16 fF at typ. Narrower input
inverters and master gates (C8, C9) lengthen both setups by more than they
shorten clock-to-Q, which they shorten by lighter loads on clkb and clkp.

The kit's figures are of its schematic. The trials did not run an extracted
netlist of either cell.

Reset with the clock running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. code-block:: text

   =====  ===============  ====================================  ====================  =================================
   trial  corner           Q peak, reset at CLK high / low (mV)  largest (% of swing)  RESET_B to Q, CLK high / low (ps)
   =====  ===============  ====================================  ====================  =================================
   kit    typ_1p20V_27C    0.7 / 0.7                             0.06                  248.4 / 239.4
   kit    slow_1p08V_125C  0.5 / 0.5                             0.05                  382.9 / 373.1
   kit    fast_1p32V_m40C  0.8 / 0.8                             0.06                  169.5 / 165.3
   C3     typ_1p20V_27C    4.1 / 4.1                             0.34                  189.2 / 196.4
   C3     slow_1p08V_125C  4.3 / 4.3                             0.40                  291.4 / 314.5
   C3     fast_1p32V_m40C  3.6 / 3.6                             0.27                  128.3 / 133.2
   A1     typ_1p20V_27C    5.0 / 5.0                             0.42                  189.5 / 199.5
   A1     slow_1p08V_125C  5.3 / 5.3                             0.49                  279.5 / 303.2
   A1     fast_1p32V_m40C  4.6 / 4.6                             0.35                  128.6 / 134.1
   =====  ===============  ====================================  ====================  =================================

Q stays under 0.5 % of the swing in every trial, well inside the 10 % that a
removal trial allows. The peaks of ``gs_dfrq_1`` are 3.6 to 4.3 mV, against
0.5 to 0.8 mV for the kit's flip-flop, whose Q is two inverters from its
slave node. RESET_B reaches Q 16 to 24 % sooner than in the kit's flip-flop,
through the 0.30 um slave reset pMOS and one inverter.

Feedback
~~~~~~~~

.. code-block:: text

   ======  ================================  ============================  ==============  ===============================  =============================  =============
   factor  master feedback nMOS / pMOS (um)  m at the ends of CLK low (V)  master written  slave feedback nMOS / pMOS (um)  s at the ends of CLK high (V)  slave written
   ======  ================================  ============================  ==============  ===============================  =============================  =============
   1       0.30 / 0.30                       1.08 / 0.00 / 1.08            yes             0.30 / 0.30                      0.00 / 1.08 / 0.00             yes
   1.5     0.45 / 0.45                       1.08 / 0.00 / 1.08            yes             0.45 / 0.45                      0.00 / 1.08 / 0.00             yes
   2       0.60 / 0.60                       1.08 / 0.00 / 1.08            yes             0.60 / 0.60                      0.00 / 1.08 / 0.00             yes
   2.5     0.75 / 0.75                       0.38 / 0.00 / 0.38            no              0.75 / 0.75                      0.00 / 1.08 / 0.00             yes
   3       0.90 / 0.90                       0.29 / 0.00 / 0.29            no              0.90 / 0.90                      0.00 / 0.56 / 0.00             no
   4       1.20 / 1.20                       0.23 / 0.00 / 0.23            no              1.20 / 1.20                      0.00 / 0.38 / 0.00             no
   6       1.80 / 1.80                       0.14 / 0.00 / 0.14            no              1.80 / 1.80                      0.71 / 1.08 / 0.71             no
   8       2.40 / 2.40                       0.11 / 0.00 / 0.11            no              2.40 / 2.40                      0.81 / 1.08 / 0.81             no
   ======  ================================  ============================  ==============  ===============================  =============================  =============

With the feedback at its sizes, each feedback is off while its latch is
written. At ``slow_1p08V_125C`` m crosses 50 % 170.5 ps after CLK falls and s
157.4 ps after CLK rises. Held on for the whole phase, the forward paths still
overwrite the master feedback up to twice its width and the slave feedback up
to 2.5 times. The master fails first, at 2.5 times, when it is written to 1,
where the input inverter's pMOS and the master gate raise m against the
feedback's two nMOS in series. The slave fails at 3 times, also when it is
written to 1. A latch that keeps its old level at one phase end holds it at
the next, so the later phase ends of a failing factor say little.

Choice
------

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Devices
     - nMOS / pMOS (um)
     - Reason
   * - CLK inverter
     - 0.63 / 1.24
     - A unit inverter, whose 2.84 fF is about the kit's CLK capacitance
       (2.77 fF in its typical Liberty), so a clock tree sees the load of the
       kit cell. The path method at the best stage effort asks for 0.35 /
       0.68 um, which is 18.5 ps slower at typ (C4 against C3). The benches
       drive CLK with a fixed ramp, so they do not charge the wider inverter
       for its load on the clock net.
   * - clkb inverter
     - 0.30 / 0.59
     - The path method's 0.29 / 0.57 um, raised to the contacted nMOS.
   * - slave gate, master NAND
     - 0.96 / 1.24
     - The path method's 0.89 / 1.16 um, raised to a full finger of each band,
       which adds no column. At 0.63 / 0.83 um (C6) clock-to-Q is 11.4 ps
       longer at typ.
   * - output inverter
     - 0.63 / 1.24
     - A unit inverter in one finger. The path method's 0.79 / 1.55 um needs
       a second pMOS finger and a column more for 4.8 ps at typ (C5). The path
       method with CLK on a unit inverter (C2) is 17.4 ps faster at typ with
       seven devices in two fingers, four of them nMOS, which need at least
       four more columns.
   * - input NAND
     - 0.45 / 0.62
     - The nMOS of the data path's NAND (1.4 fF on D). The pMOS is widened
       from 0.44 um for the setup with D falling, within the 2.5 fF bound on
       D.
   * - input inverter, master gate
     - 0.63 / 1.23
     - The data path method. Narrower devices lengthen the setup (C8, C9).
   * - feedback, reset devices
     - 0.30 / 0.30
     - The least width whose diffusion holds a contact (Cnt.a with Cnt.c on
       both sides), against Act.a of 0.15 um. The feedback trial shows twice
       that width would still be overwritten.

The RESET_B nMOS of the master NAND (0.96 um) is a device of the NAND's stack
and not a reset device. It keeps the stack's resistance for the rising Q
edge.

Layout estimate
---------------

Each device is one finger, because every width fits its band (0.96 um nMOS,
1.24 um pMOS). The estimate places the devices of four groups in columns of
one gate net: the clock inverters, the input NAND and inverter, the master
(gate, NAND and feedback) and the slave (gate, feedback and output inverter).
A column holds at most one nMOS and one pMOS finger. Neighbours in a row
share a diffusion station only where their touching nets are the same, and
otherwise a column is left empty. A device of a transmission gate shares its
column with a device of the other kind. ``tests/dfrq_trials.py`` searches every
column order and orientation within each group and every order of the
groups, and takes the fewest columns.

.. code-block:: text

   nMOS: MN_CLKB MN_CLKP gap MN_DP MN_RD MN_D - MN_TM MN_FM1 MN_FM2 MN_RM MN_M - MN_TS MN_FS1 MN_FS2 MN_FS3 MN_Q
   pMOS: MP_CLKB MP_CLKP gap MP_DP MP_RD MP_D MP_FM2 MP_FM1 MP_TM - MP_RM MP_M MP_FS2 MP_FS1 MP_TS - MP_RS MP_Q

The 30 fingers take 18 columns, 13 of two fingers, four of one (``-``) and
one empty (``gap``) between the clock inverters and the input stage. The
placement model's width rule (Placement model, Objective) puts the last
station at 0.45 + 0.51 x 18 = 9.63 um, and with 0.15 um of diffusion and 0.15
um of room beyond it the cell is 21 sites (10.08 um). That is 6 sites under
the kit's 27. The count holds no room for routing, and 27 sites leave room for
five more columns (23 columns give 26 sites). The placement model has not run
on the cell.

Cell source
-----------

``cells/gs_dfrq_1.toml`` writes the chosen circuit in the stage format
(Cell sources), left to right: ``clock`` (CLK to CLK_B), ``phase`` (CLK_B to
CLK_P), ``input`` (the NAND of D and RESET_B to D_B), ``data`` (D_B to D_P),
``master_hold`` (the clocked inverter from M_B to M, with the master
transmission gate), ``master`` (the NAND of M and RESET_B to M_B),
``slave_hold`` (the clocked NAND of Q and RESET_B to S, with the slave
transmission gate and the reset pMOS ``MP_RS``) and ``output`` (S to Q). It
has 31 transistors, one more than trial C3, because the slave hold stage is a
clocked NAND whose dual pull-up holds a RESET_B pMOS in parallel with that on
Q. The estimator sizes the stages, and ``widen`` entries and the transmission
gates' fixed widths give trial C3's widths, each with its reason. The output
inverter keeps the estimator's 0.68 and 1.34 um (C3 has 0.63 and 1.24 um), and
the master NAND's RESET_B pMOS is 0.86 um (C3 has 0.30 um), because at the
estimator's 0.43 um the reset reached Q 1.10 times slower with CLK high than
with CLK low.

``tests/test_dfrq_source.py`` writes the schematic from the source with
``geslice views --schematic`` and runs it in the trial decks at
``typ_1p20V_27C`` (2026-12-21). Its clock-to-Q is 170.0 ps (Q rising) and
152.6 ps (Q falling), a mean of 161.3 ps against the kit's 187.4 ps, and
RESET_B reaches Q in 140.2 ps with CLK high and 155.5 ps with CLK low. The
same test fails on a copy without the master NAND's RESET_B pMOS (284.1 ps
with CLK high). Without ``MP_RS`` the copy still passes, because the slave hold
stage's clocked RESET_B pMOS resets S while CLK is low, and only the reset with
CLK low slows, to 312.2 ps. That case is a listed miss in ``signoff/pending``.

Layout
------

The cell has not been placed. ``geslice build gs_dfrq_1`` of 2026-12-21 (seed
1, the default resource limit, one placement at a time on eight cores) found
the stage ``master_hold`` unsat after 83.1 s, with the master transmission
gate in that stage as the plan pairs it. With both transmission gates moved
into the stages that follow their hold stages, the stage ``master`` was unsat
after 102.9 s. The request of eight stages holds 52 columns of room, past the
32 that the bridge took before, and the bridge now takes 64. The width
against the kit's 27 sites is therefore not known, and ``plan:cell:gs_dfrq_1``
stays in ``signoff/pending`` with these figures.

Targets
-------

.. code-block:: text

   ===============  =====================================  ==========================  ====================  ======
   corner           target                                 bound                       gs_dfrq_1             result
   ===============  =====================================  ==========================  ====================  ======
   typ_1p20V_27C    clock-to-Q, mean of both Q edges       at most the kit's 187.4 ps  162.4 ps              met
   typ_1p20V_27C    D capacitance                          at most 2.5 fF              2.16 fF               met
   typ_1p20V_27C    hold, the larger of both D edges       at most 0 ps                -50.0 ps              met
   typ_1p20V_27C    Q during reset with the clock running  under 10% of the swing      0.34 %                met
   slow_1p08V_125C  clock-to-Q, mean of both Q edges       at most the kit's 284.3 ps  244.5 ps              met
   slow_1p08V_125C  D capacitance                          at most 2.5 fF              2.05 fF               met
   slow_1p08V_125C  hold, the larger of both D edges       at most 0 ps                -81.2 ps              met
   slow_1p08V_125C  Q during reset with the clock running  under 10% of the swing      0.40 %                met
   fast_1p32V_m40C  clock-to-Q, mean of both Q edges       at most the kit's 130.9 ps  114.6 ps              met
   fast_1p32V_m40C  D capacitance                          at most 2.5 fF              2.28 fF               met
   fast_1p32V_m40C  hold, the larger of both D edges       at most 0 ps                -34.0 ps              met
   fast_1p32V_m40C  Q during reset with the clock running  under 10% of the swing      0.27 %                met
   all              layout estimate                        at most 27 sites            18 columns, 21 sites  met
   ===============  =====================================  ==========================  ====================  ======

Every target is met on the schematic. The clock-to-Q of ``gs_dfrq_1`` is 12 to
14 % under the kit's at every corner. Its D capacitance is 0.43 to 0.46 fF
above the kit's. Its setup with D falling is 2.8 to 11.0 ps longer than the
kit's, and its setup with D rising 13.7 to 38.3 ps shorter. Wiring will add
capacitance to every node, so the figures are to be taken again on the
extracted cell.

Check
-----

``tests/test_dfrq_schematic.py`` runs the edges and reset benches on the chosen
sizing at ``typ_1p20V_27C``. Q must follow D on three rising edges (0, 1, 0),
stay under 10 % of the swing during reset with the clock running, and fall
after RESET_B with CLK high within 1.1 times its delay with CLK low, because
both latches are forced by devices that no clock gates. The test then
removes ``MP_RM`` from a copy of the netlist and expects the last check to
fail. It also checks the limits of each check one step either side, and that
a garbled Liberty or a netlist without the subcircuit fails with its file
named. It was run on 2026-12-21 by

.. code-block:: sh

   cd tests
   python3 -m pytest -q -s test_dfrq_schematic.py

and read:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Netlist
     - Q peak in reset
     - RESET_B to Q, CLK high
     - RESET_B to Q, CLK low
   * - as chosen
     - 4.1 mV
     - 189.2 ps
     - 196.4 ps
   * - without ``MP_RM``
     - 4.2 mV
     - 285.0 ps
     - 195.9 ps
