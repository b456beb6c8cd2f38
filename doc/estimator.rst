Estimator
=========

The estimator sizes every cell before it is placed. It follows two sets of
lecture notes: Microelectronics, Lecture 6: Combinational Circuits (logical
effort, input ordering, asymmetric and skewed gates, best P/N ratio) and ECE520
VLSI Design, Lecture 11: Combinational Static Logic (Elmore delay with internal
nodes, input ordering). ``src/gate.rs`` holds the gate model, ``src/effort.rs``
logical effort and path effort, ``src/elmore.rs`` the Elmore model and
``src/order.rs`` the input ordering. Sizes, logical effort, parasitic delay
and the path figures G, B, H, F and P are exact rationals. Only the stage
effort and the path delay, which hold an N-th root, are floating point.

Gate model
----------

A gate is written as the inverse of its pull-down network, a series-parallel
expression of its inputs in which ``&`` puts transistors in series and ``|``
in parallel (for example ``!(A&(B|C)|D&E)``). ``&`` binds more tightly than
``|``, and each input may appear once. The pull-up is the dual network.

The order of an expression is the order of the stacks. In the pull-down the
first factor of a series stack is placed next to the output and the last next
to VSS. The pull-up is built from VDD in the same order, so the last factor of
one of its stacks is next to the output. This is how the notes draw their
compound gates, and it gives their parasitic delays (7/3 for the AOI21, 4 for
the AOI22 and 16/3 for the complex AOI).

Sizes are given in units of the unit inverter's nMOS. The pull-down is sized
so that every conducting path has the resistance of one unit nMOS, and the
pull-up so that every path has the resistance of the unit inverter's pMOS,
whose width is the P/N ratio. A factor of a series stack gets a share of the
resistance in proportion to the number of transistors on its longest path,
which gives the notes' pMOS widths of 3 and 6 in the complex AOI.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Option
     - Sizing
   * - ``--skew hi``
     - The nMOS network is halved, which favours the rising output.
   * - ``--skew lo``
     - The pMOS network is halved, which favours the falling output.
   * - ``--asym A=4/3``
     - Input A's transistor in its series stack is set to 4/3. The other
       factors of that stack grow by one common factor so that the stack keeps
       its series resistance. A width that leaves the rest of the stack no
       resistance is refused.
   * - ``--pn 2``
     - P/N ratio of the unit inverter. Without it each process uses its
       equal-delay ratio m.
   * - ``--arrival B,A``
     - The inputs from the earliest to the latest. The stacks are ordered as
       described under Elmore delay and input ordering before the gate is
       sized.

Logical effort and parasitic delay
----------------------------------

The delay unit tau is the resistance of the unskewed inverter with equal rise
and fall delay (nMOS of one unit, pMOS of m units) times its input capacitance.
For each input and each output edge, g is the input capacitance times the
driving resistance of that edge over tau. This is the notes' definition, the
input capacitance compared with that of an unskewed inverter delivering the
same current on that edge. The parasitic delay p is the diffusion capacitance
on the output node times the same resistance over tau. The driving resistance
is taken with the other inputs at the levels that let the input switch the
output, and where several such levels exist, at the greatest resistance.

Diffusion capacitance is counted as in the notes' input ordering example, one
unit of capacitance per unit of width for each transistor terminal on a node,
and half of that on a node that only two series transistors share, because
such a node is one uncontacted diffusion between two gates. In the fitted
SG13G2 process an internal node also carries half the gate capacitance of
each transistor on it that conducts before and after the switch. This is the
channel charge that moves with the node's level, split evenly between source
and drain as in the linear region. The notes' process counts diffusion alone.

Path effort
-----------

A path is a list of stages, each a gate and the input that the path enters by.
G is the product of the stages' average logical effort, B the branching effort,
H the load over the path's input capacitance, F = GBH and P the sum of the
stages' average parasitic delay. The least delay is D = N F^(1/N) + P, reached
with every stage bearing the effort F^(1/N). ``geslice path mux`` evaluates the
notes' multiplexer, which must drive a load of 160 units from 16 units on each
input, as two NAND2 stages (``--design nand``) or as an AOI22 followed by an
inverter (``--design compound``).

Elmore delay and input ordering
-------------------------------

``src/elmore.rs`` takes the gate's transistors as resistors and its nodes as
capacitors. For an input arriving last, the other inputs are held at levels
that let it switch the output. Before the switch, every node takes the level
of the rail its conducting transistors join it to. A node joined to neither
rail is taken at the output's old level, which is the worse case. After the
switch, the conducting transistors joined to the output form a resistor
network to the new rail. The Elmore delay is the sum over the nodes that swing
of the resistance that the node's path to the rail shares with the output's
path, times the node's capacitance. The shared resistances are found by solving
the network's conductance equations exactly, so networks with parallel paths
through separate nodes need no tree. Where several held levels let the input
switch the output, the estimator takes the one with the greatest delay.

The order penalty of an input is its Elmore delay when it arrives last minus
the least such delay over all inputs of the gate, without load. In a series
stack the input next to the output has the least delay, because the nodes below
it were discharged through the other transistors before it switched. For a
two-high stack the penalty of the outer input is R_outer x C_internal, and for
a three-high stack R_outer (C_1 + C_2) + R_middle C_1, where C_1 is the node
next to the output.

``src/order.rs`` orders the stacks of a gate from the inputs' arrival order. In
every series stack of the pull-down the factor that holds the latest input is
placed next to the output. The pull-up's stacks are the pull-down's parallel
groups, and the factor holding the latest input is placed last, also next to
the output.

Commands
--------

``geslice effort`` prints a header and one line per input with g_u, g_d,
g_avg, p_u, p_d and p_avg as fractions. ``geslice path`` prints G, B, H, F,
P, N, the stage effort f and D. ``geslice elmore`` lists each transistor with
its drain, source and width, then one line for each output edge with the
parasitic delay of the input arriving last, the input with the least delay,
its delay and the penalty, all in units of tau.

.. code-block:: text

   $ geslice effort "!A" --skew hi
   input g_u g_d g_avg p_u p_d p_avg
   A 5/6 5/3 5/4 5/6 5/3 5/4

   $ geslice elmore "!(A&B)" --asym A=4/3 --last B
   device A nmos Y n1 4/3
   device B nmos n1 VSS 4
   device A pmos Y VDD 2
   device B pmos Y VDD 2
   edge last delay best best_delay penalty
   fall B 2 A 16/9 2/9
   rise B 8/3 A 16/9 8/9

With ``--tech sg13g2`` each command adds the figures of the fitted SG13G2
constants of ``tech/devices.toml`` (``--process`` and ``--temp`` choose the
fit, tt and 27 C by default). The widths are then given in um as well, and the
Elmore delays in ps.

The notes' figures
------------------

The unit tests in ``src/gate.rs``, ``src/effort.rs`` and ``src/elmore.rs``
reproduce these figures of the notes exactly (``cargo test``).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Notes' slide
     - Figures
   * - Skewed Gates, Catalog of Skewed Gates
     - HI-skew inverter g_u = 5/6, g_d = 5/3, g_avg = 5/4. LO-skew inverter
       4/3, 2/3 and 1. Unskewed, HI-skew and LO-skew NAND2 and NOR2.
   * - Asymmetric Gates
     - Reset NAND with A = 4/3 and reset = 4, g_A = 10/9, g_reset = 2,
       total 28/9.
   * - Compound Gates
     - g and p of the inverter, AOI21, AOI22 and complex AOI, with the pMOS
       widths 3 and 6 of the complex AOI.
   * - MUX Example, NAND Solution, Compound Solution
     - G = 16/9, F = 160/9, P = 4, f = 4.2 and D = 12.4 for the NAND design.
       G = 2, F = 20, P = 5, f = 4.5 and D = 14 for the compound design.
       D is computed as 12.433 and 13.944 and compared to the printed
       precision.
   * - Input Order
     - Parasitic delay of the falling NAND2 output 2 with the inner input
       last and 7/3 with the outer input last.
   * - Best P/N Ratio
     - The average delay of an inverter driving its copy is least at
       P/N = sqrt(m).

The P/N Ratios slide gives g_u = 1.15, g_d = 0.81 and g_avg = 0.98 for an
inverter with P/N = 1.414. ``geslice effort "!A" --pn 1.414`` gives
g_u = 2414/2121 (1.138), g_d = 1207/1500 (0.805) and g_avg = 0.971, which is
(2 + sqrt 2) / 3 for g_u. The slide's g_u and g_avg are not reproduced and
are not tested.

SG13G2 figures
--------------

The SG13G2 figures below were printed by ``geslice effort``, ``path`` and
``elmore`` with ``--tech sg13g2`` on 2026-12-20, from the tt, 27 C fit of
``tech/devices.toml`` (run ``geslice devices, ngspice-45, 2026-12-20``). The
notes' figures are no pass marks on SG13G2. They stand beside the SG13G2
figures for comparison.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Figure
     - Notes
     - SG13G2, tt, 27 C
   * - Equal-delay P/N ratio m
     - 2
     - 1.957
   * - P/N for least average delay, sqrt(m)
     - 1.414
     - 1.399
   * - Parasitic delay of the inverter
     - 1
     - 0.531
   * - tau
     - 3 RC
     - 7.36 ps
   * - HI-skew inverter g_u, g_d
     - 5/6, 5/3
     - 0.812, 1.623
   * - LO-skew inverter g_u, g_d
     - 4/3, 2/3
     - 1.377, 0.688
   * - NAND2 and NOR2 g
     - 4/3, 5/3
     - 1.377, 1.623
   * - Reset NAND g_A, g_reset, total
     - 10/9, 2, 28/9
     - 1.126, 2.130, 3.256
   * - Multiplexer, NAND design, G, P, D
     - 16/9, 4, 12.4
     - 1.895, 2.125, 10.83 (79.7 ps)
   * - Multiplexer, compound design, G, P, D
     - 2, 5, 14
     - 2.000, 2.656, 11.60 (85.4 ps)

SG13G2 gates are close to the notes in logical effort, because m is close
to 2 and the gate capacitance per um of the pMOS is 0.85 of the nMOS's. The
parasitic delay is about half of the notes', because a um of drain holds
about half the capacitance of a um of gate. The compound multiplexer is still
slower than the NAND design, by 7 % against the notes' 12 %.

The delays in ps are those of a step input. The FO4 delay of the unit
inverter, tau (4 + p), is 33.5 ps, against 37.5 ps simulated with a step and
49.7 ps with the 30 ps ramp of the benches (Device constants, Comparison with
simulation).

Cells sized by the estimator
----------------------------

``geslice size`` sizes every cell with the estimator on the tt, 27 C fit. The
unit pMOS is one full finger of the pMOS gate band (1.24 um), one width unit
is the unit nMOS of 1.24 um / m, and each width is rounded to 10 nm.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Rule
     - nMOS
     - pMOS
   * - ``gs_invhs_1``
     - ``--skew hi``
     - 1/2 unit, 0.32 um
     - m units, 1.24 um
   * - ``gs_invls_1``
     - ``--skew lo``
     - 1 unit, 0.63 um
     - m/2 units, 0.62 um

Both cells pass ``hs_edge`` and ``ls_edge`` at the three corners with these
sizes (Benches and specification rows).

Cells of several stages
-----------------------

Each stage of a cell of several stages is sized as a one-stage gate, unskewed,
at a drive that its load sets. A clocked stage is the static gate with its
clock nMOS and clock_bar pMOS as factors of the series stacks at the output
end, so a clocked inverter has a two-high stack of twice the unit widths in
each network. The unit
gate, whose every path has the unit inverter's resistance, drives four unit
inverters with a stage effort of 4 from each input, as a one-stage cell does.
A stage of drive s is the unit gate with every width times s.

The load of a stage is the sum of the gate widths, in unit nMOS widths, of
every device whose gate is on the stage's output or on a net that a
``[[device]]`` between two signal nets joins to it, because the stage charges
the far side of a transmission gate too. Where these nets hold the cell's
output, four unit inverters, 4 (1 + m) units, are added. A um of pMOS gate is
counted as a um of nMOS gate, as in the notes. In SG13G2 the pMOS has 0.85 of
the nMOS's gate capacitance per um. The drive is the load over 4 (1 + m), so
that every stage bears the stage effort 4. Equal effort in every stage is the
path method's condition for the least delay, and with it the path's input
capacitance is what the drive of its first stage comes to. The output stage of
a cell driving four unit inverters is the unit gate.

The stages are sized from the output back, each after every stage that reads
its output, because its load holds their widths. The least width of a stage
device is the least finger that takes a contact (Cnt.a with Cnt.c on both
sides, 0.30 um), because the drawing contacts the outer terminals of every
device. A stage whose drive would put a device below it is scaled up until its
narrowest device is at that width, and keeps its proportions. A stage marked
``feedback = true`` has every device at the least width and is not sized for a
load. It breaks the loop of a latch, whose forward and feedback stages read
each other's outputs, and a loop without a feedback stage is refused. Feedback
stages, reset devices and transmission gates grow past the least width only
through a ``widen`` entry or a ``[[device]]`` width, each with its reason.

``geslice size`` printed these sizes of the test cells of several stages on
2026-12-21, from the tt, 27 C fit of ``tech/devices.toml`` (m = 1.9571, unit
nMOS 0.634 um). Widths are in um, nMOS and pMOS.

.. list-table::
   :header-rows: 1
   :widths: 18 16 16 16 34

   * - Cell
     - Stage
     - Load, units
     - Drive
     - Widths
   * - ``gs_tmpbuf_1``
     - ``first``
     - 2.96
     - 0.473, raised from 0.250
     - 0.30, 0.59
   * -
     - ``second``
     - 11.83
     - 1.000
     - 0.63, 1.24
   * - ``gs_tmpand2_1``
     - ``nand``
     - 2.96
     - 0.250
     - 0.32 each, 0.31 each
   * -
     - ``inverter``
     - 11.83
     - 1.000
     - 0.63, 1.24
   * - ``gs_tmplatr_1``
     - ``clock``
     - 0.98
     - 0.473, raised
     - 0.30, 0.59
   * -
     - ``input``
     - 3.19
     - 0.270
     - 0.34 each, 0.33 each
   * -
     - ``feedback``
     - feedback
     - least width
     - 0.30 each
   * -
     - ``forward``
     - 12.78
     - 1.080
     - 0.68, 1.34

The latch's forward stage drives the feedback stage's two devices on Q
besides the four unit inverters, and its pMOS of 1.34 um is wider than one
finger of the pMOS band. The input stage's load is the forward stage's input,
reached through the transmission gate. The clock stage drives the
transmission gate's nMOS (0.32 um) and the feedback stage's clock_bar pMOS.

Elmore model against ngspice
----------------------------

The design review found the Elmore model's absolute delay 17 to 44 % off
ngspice, more than the internal-node term moves it, so the model is checked on
the order penalty instead, t(outer input last) minus t(inner input last).
``tests/test_elmore_order.py`` runs ``geslice elmore ... --tech sg13g2``,
checks that the decks ``tests/cases/elmore_nand2.sp`` and ``elmore_nand3.sp``
connect their stacks as the printed devices do, sizes them from the printed
widths, and simulates both orders at tt, 1.20 V and 27 C with
30 ps ramps into 2 fF. The inputs held high rise 1 ns before the last input.
The penalties must have the same sign and agree within a factor of two.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Stack
     - ngspice
     - Estimator
     - Ratio
   * - Reset NAND, A 0.845 um inner, B 2.534 um outer
     - 1.01 ps
     - 1.46 ps
     - 0.69
   * - NAND3, 1.901 um each
     - 11.16 ps
     - 11.42 ps
     - 0.98

The figures are from the pytest run of 2026-12-20. With diffusion alone on the
internal nodes the estimator gives 1.00 ps and 4.49 ps, and the three-high
stack reads 2.48 times the estimate, outside the factor of two. The charge
that the conducting transistors' channels draw from the internal nodes is
therefore part of the SG13G2 model.

The schematic decks give each device a full drain and source, as the
committed schematics do, where a drawn stack merges the diffusion between two
gates. In a one-off trial with a 0.65 um unit nMOS and half the diffusion on
each internal side, the NAND2 penalty was 0.32 ps, below half of the present
estimate. The two-high comparison therefore holds for the schematic's
diffusion and was not shown for a merged stack.

The fault ``tests/faults/elmore_no_internal_cap.patch`` drops the capacitance
of every internal node. The estimator then prints a penalty of 0, and the test
fails with "not within a factor of two". signoff's faults check plants it and
shows it caught.
