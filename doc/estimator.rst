Estimator
=========

The estimator sizes every cell before it is placed. It follows two sets of
lecture notes: Microelectronics, Lecture 6: Combinational Circuits (logical
effort, input ordering, asymmetric and skewed gates, best P/N ratio) and ECE520
VLSI Design, Lecture 11: Combinational Static Logic (Elmore delay with internal
nodes, input ordering). ``src/effort.rs`` holds the gate model, logical effort
and path effort, ``src/elmore.rs`` the Elmore model and ``src/order.rs`` the
input ordering. Sizes, logical effort, parasitic delay and the path figures G,
B, H, F and P are exact rationals. Only the stage effort and the path delay,
which hold an N-th root, are floating point.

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
such a node is one uncontacted diffusion between two gates.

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
its width, then one line for each output edge with the parasitic delay of the
input arriving last, the input with the least delay, its delay and the
penalty, all in units of tau.

.. code-block:: text

   $ geslice effort "!A" --skew hi
   input g_u g_d g_avg p_u p_d p_avg
   A 5/6 5/3 5/4 5/6 5/3 5/4

   $ geslice elmore "!(A&B)" --asym A=4/3 --last B
   device A nmos 4/3
   device B nmos 4
   device A pmos 2
   device B pmos 2
   edge last delay best best_delay penalty
   fall B 2 A 16/9 2/9
   rise B 8/3 A 16/9 8/9

With ``--tech sg13g2`` each command adds the figures of the fitted SG13G2
constants of ``tech/devices.toml`` (``--process`` and ``--temp`` choose the
fit, tt and 27 C by default). The widths are then given in um as well, and the
Elmore delays in ps.
